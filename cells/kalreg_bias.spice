* kalreg_bias
.subckt kalreg_bias VDD VSS EN IB_EA IB_AUX IB_MIN

* BETA MULTIPLIER
* 1 uA in each branch at typical. The pair runs in weak inversion, so the
* current is set by a few VT across the degeneration resistor.
* unit device, weak inversion at 1 uA, 2 um long for matching
XMN1 nbias nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=1
* eight units of XMN1 (K = 8)
XMN2 pcascode nbias degeneration VSS sg13_lv_nmos w=32u l=2u ng=8

* PMOS MIRROR
* unit of 1 uA, 2 um long so the branch ratio barely moves with VDS
XMP1 left pbias VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* cascode, four times the unit's W/L so its VSG stays below the unit's
XMP1C nbias pcascode left VDD sg13_lv_pmos w=4u l=1u ng=1
* diode branch, the same two sizes
XMP2 right pbias VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP2C pbias pcascode right VDD sg13_lv_pmos w=4u l=1u ng=1

* RESISTORS
* unit rppd of 0.5 um by 156 um, 79 kohm at typical
* degeneration, two units, sized for 1 uA a branch at typical
XRB1 degeneration rb1 VSS rppd w=0.5u l=156u
XRB2 rb1 footer VSS rppd w=0.5u l=156u
* three units between the mirror and cascode gates, 0.14 V at typical, which
* leaves about 0.2 V across every mirror unit
XRC1 pbias rc1 VSS rppd w=0.5u l=156u
XRC2 rc1 rc2 VSS rppd w=0.5u l=156u
XRC3 rc2 pcascode VSS rppd w=0.5u l=156u

* TEMPERATURE CORRECTION
* The pair alone gives a PTAT current that spreads from -21% to +47% over the
* corners. XMN4 draws the VGS of XMN3 over XRT1 to XRT8 out of the diode
* branch. That current is largest when cold and at slow process, where it
* raises the branch current most, and the spread falls to -4% to +8%.
* half a unit, 0.5 uA into XMN3
XMP3 ctat_mid pbias VDD VDD sg13_lv_pmos w=1u l=2u ng=1
* cascode in the same ratio as in the branches
XMP3C ctat_drive pcascode ctat_mid VDD sg13_lv_pmos w=2u l=1u ng=1
* small, so its VGS at 0.5 uA falls by about 0.65 mV/K
XMN3 ctat_drive ctat VSS VSS sg13_lv_nmos w=1u l=1u ng=1
* follower, short and wide enough for 0.5 uA at a low VGS
XMN4 pbias ctat_drive ctat VSS sg13_lv_nmos w=2u l=0.5u ng=1
* eight units, 0.42 uA at typical
XRT1 ctat rt1 VSS rppd w=0.5u l=156u
XRT2 rt1 rt2 VSS rppd w=0.5u l=156u
XRT3 rt2 rt3 VSS rppd w=0.5u l=156u
XRT4 rt3 rt4 VSS rppd w=0.5u l=156u
XRT5 rt4 rt5 VSS rppd w=0.5u l=156u
XRT6 rt5 rt6 VSS rppd w=0.5u l=156u
XRT7 rt6 rt7 VSS rppd w=0.5u l=156u
XRT8 rt7 footer VSS rppd w=0.5u l=156u

* OUTPUTS
* whole mirror units behind each pin, cascoded like the branches
* IB_EA, two units
XMPE ea_mid pbias VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMPEC IB_EA pcascode ea_mid VDD sg13_lv_pmos w=8u l=1u ng=2
* IB_AUX, one unit
XMPA aux_mid pbias VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMPAC IB_AUX pcascode aux_mid VDD sg13_lv_pmos w=4u l=1u ng=1
* IB_MIN, five units
XMPM min_mid pbias VDD VDD sg13_lv_pmos w=10u l=2u ng=5
XMPMC IB_MIN pcascode min_mid VDD sg13_lv_pmos w=20u l=1u ng=5

* START-UP
* weak pull-up, 0.15 um by 100 um, so it draws under 0.1 uA once running
XMSU start en_n VDD VDD sg13_lv_pmos w=0.15u l=100u ng=1
* same size as XMN1, so it sinks far more than the pull-up when the loop runs
XMSS start nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=1
* narrow and long, so the kick stays small and IB_EA does not overshoot
XMSI pbias start nbias VSS sg13_lv_nmos w=0.15u l=4u ng=1
* reset with EN low, a minimum-length switch like those below
XMSR start en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ENABLE
* The NMOS switches use minimum length, where the halo implant gives them the
* highest threshold. At 0.5 um and 1 um they leaked several times more at ff
* and 105 C.
* inverter, small because it drives only switch gates
XMIP en_n EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMIN en_n EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* off rails for the loop, small because they only hold nodes
XMPOFF pbias EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMNOFF nbias en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNOFF2 ctat_drive en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* The resistors return through XMFOOT, which opens with EN low. Without it
* XMN2 alone leaks about 0.23 uA at ff and 105 C with pbias held at VDD.
* wide, so it drops under 1 mV
XMFOOT footer EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* WIRE LOADS
XCNB nbias VSS cparasitic c=5f
XCPB pbias VSS cparasitic c=10f
XCPC pcascode VSS cparasitic c=10f
XCDG degeneration VSS cparasitic c=3f
XCCT ctat VSS cparasitic c=3f
XCCD ctat_drive VSS cparasitic c=2f
XCST start VSS cparasitic c=2f
XCEN en_n VSS cparasitic c=3f
XCFT footer VSS cparasitic c=5f
XCLF left VSS cparasitic c=1f
XCRT right VSS cparasitic c=1f
XCCM ctat_mid VSS cparasitic c=1f
XCEM ea_mid VSS cparasitic c=1f
XCAM aux_mid VSS cparasitic c=1f
XCMM min_mid VSS cparasitic c=1f

.ends kalreg_bias
