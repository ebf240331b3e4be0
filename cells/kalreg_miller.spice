* kalreg_miller
.subckt kalreg_miller PG VOUT
XRZ  PG  mid VOUT rppd w=2u l=6u
XCC  mid VOUT cap_cmim w=81.65u l=81.65u
XCM  mid VOUT cparasitic c=20f
.ends kalreg_miller
