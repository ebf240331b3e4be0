* tile_load
.subckt tile_load VOUT LOAD VSS

* DECAP
* 32 cap_cmim squares of 79.06 um, 9.375 pF each at typical, 300 pF in all
XCD1 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD2 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD3 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD4 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD5 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD6 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD7 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD8 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD9 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD10 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD11 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD12 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD13 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD14 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD15 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD16 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD17 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD18 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD19 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD20 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD21 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD22 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD23 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD24 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD25 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD26 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD27 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD28 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD29 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD30 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD31 VOUT VSS cap_cmim w=79.06u l=79.06u
XCD32 VOUT VSS cap_cmim w=79.06u l=79.06u

* RAIL TO THE LOAD POINT
RRAIL VOUT LOAD 0.25
XCW LOAD VSS cparasitic c=20p

.ends tile_load
