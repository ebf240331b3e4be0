* kalreg_ea
.subckt kalreg_ea VDD VSS EN INN INP OUT IB FB NA VBP

* BIAS
XMB0  IB   IB   VSS VSS sg13_lv_nmos w=2u l=1u ng=2  ; sinks IB, 1 um fingers are the NMOS unit
XMBP  vbp  IB   VSS VSS sg13_lv_nmos w=1u l=1u ng=1  ; one unit, 1 uA into the PMOS reference
XMPB  vbp  vbp  VDD VDD sg13_lv_pmos w=2u l=8u ng=2  ; PMOS reference, 0.5 uA per finger, long for matching
XMPN  vbnc vbp  VDD VDD sg13_lv_pmos w=2u l=8u ng=2  ; 1 uA into the NMOS cascode bias
XMNC  vbnc vbnc VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1  ; narrow, sets the pull-down cascode gate
XMBC  vbpc IB   VSS VSS sg13_lv_nmos w=1u l=1u ng=1  ; 1 uA into the pull-up cascode bias
XMPC  vbpc vbpc VDD VDD sg13_lv_pmos w=1u l=2u ng=1  ; leaves 0.14 to 0.18 V across the pull-up

* INPUT PAIR
* The tail is split and the sources are joined through 29 kohm, so the pair
* gm is set mostly by rppd and the unity-gain frequency holds over corners.
XMT1  sp   IB   VSS VSS sg13_lv_nmos w=3u l=1u ng=3  ; 3 uA per side
XMT2  sn   IB   VSS VSS sg13_lv_nmos w=3u l=1u ng=3
XRD1  sp   smid VSS rppd w=0.5u l=28u  ; half of the source degeneration
XRD2  smid sn   VSS rppd w=0.5u l=28u
XM1   fa   INP  sp  VSS sg13_lv_nmos w=20u l=2u ng=2  ; 40 um2 for offset, weak inversion for headroom
XM2   fb   INN  sn  VSS sg13_lv_nmos w=20u l=2u ng=2

* FOLD NODES
* The bleed sources take 2.75 of the 3 uA, so only 0.25 uA per side reaches the
* output mirrors. This keeps the output conductance, and the error near VDD, small.
XMS1  fa   vbp  VDD VDD sg13_lv_pmos w=5.5u l=8u ng=5  ; bleed, 2.75 uA, long for matching
XMS2  fb   vbp  VDD VDD sg13_lv_pmos w=5.5u l=8u ng=5
XMDA  fa   fa   VDD VDD sg13_lv_pmos w=4u l=2u ng=2  ; fold diode, short enough for a fold pole near 10 MHz
XMDB  fb   fb   VDD VDD sg13_lv_pmos w=4u l=2u ng=2

* FOLD CLAMPS
* A fold node whose pair side falls below the bleed current cuts its diode
* off and rises to VDD, and it takes hundreds of ns to come back once the
* error reverses. The large-error path then stayed on past zero error and
* VOUT rang at 20 mA. Each clamp holds its fold node near where the diode
* carries a quarter of its rest current, from a replica of diode and clamp.
XMCA  VSS  vcl  fa  VDD sg13_lv_pmos w=1u l=1u ng=1  ; clamp, a few nA at rest
XMCB  VSS  vcl  fb  VDD sg13_lv_pmos w=1u l=1u ng=1
XMCR  cr   cr   VDD VDD sg13_lv_pmos w=16u l=2u ng=8  ; fold diode replica at a quarter of its density
XMCS  vcl  vcl  cr  VDD sg13_lv_pmos w=1u l=1u ng=1  ; clamp replica
XMCT  vcl  IB   VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; about 0.25 uA

* OUTPUT
* The pull-up is a single mirror device under a low-headroom cascode. Near VDD
* the cascode drops out first and the mirror device alone keeps a gain of 75
* at VDD - 0.17 V (ff, 105 C), where a folded PMOS cascode kept less than 5.
XMPU  up   fa   VDD VDD sg13_lv_pmos w=6u l=2u ng=3  ; mirror gain 1.5 into PG
XMCU  OUT  vbpc up  VDD sg13_lv_pmos w=4u l=1u ng=1  ; pull-up cascode
XMLB  nd   fb   VDD VDD sg13_lv_pmos w=6u l=2u ng=3  ; mirror gain 1.5 into the pull-down
XMNC1 nd   vbnc x1  VSS sg13_lv_nmos w=2u l=2u ng=1  ; pull-down cascode, reference side
XMN1  x1   nd   VSS VSS sg13_lv_nmos w=2u l=4u ng=1  ; pull-down mirror, long for output resistance
XMNC2 OUT  vbnc x2  VSS sg13_lv_nmos w=2u l=2u ng=1  ; keeps PG free down to 0.3 V
XMN2  x2   nd   VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* CLASS-AB BOOST
* Copies of the two fold currents are compared at kd and ku in a 3:1 ratio, so
* a boost mirror turns on only once one fold current exceeds three times the
* other. The loop holds I_a and I_b equal at rest, so the standing current at
* OUT stays that of the base mirrors at every load and corner.
XMLA  na   fa   VDD VDD sg13_lv_pmos w=2u l=2u ng=1  ; half of I_a into the NMOS copy
XMNA  na   na   VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMKDB kd   fb   VDD VDD sg13_lv_pmos w=2u l=2u ng=1  ; half of I_b
XMKDA kd   na   VSS VSS sg13_lv_nmos w=3u l=2u ng=3  ; against 1.5 I_a
XMKDD kd   kd   kds VSS sg13_lv_nmos w=1u l=1u ng=1  ; stacked diode, like the output below
XMKDE kds  kd   VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMPDB OUT  kd   kc  VSS sg13_lv_nmos w=10u l=1u ng=5  ; pull-down boost, x10
XMPDS kc   kd   kcs VSS sg13_lv_nmos w=10u l=1u ng=5  ; stacked, see below
XMPDC kcs  vlimn VSS VSS sg13_lv_nmos w=2u l=1u ng=1  ; caps it at the limiter current
XMKUA ku   na   VSS VSS sg13_lv_nmos w=1u l=2u ng=1  ; half of I_a
XMKUB ku   fb   VDD VDD sg13_lv_pmos w=6u l=2u ng=3  ; against 1.5 I_b
XMKUD ku   ku   kus VDD sg13_lv_pmos w=2u l=1u ng=1  ; stacked diode
XMKUE kus  ku   VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMPUB OUT  ku   kp  VDD sg13_lv_pmos w=20u l=1u ng=10  ; pull-up boost, x10
XMPUS kp   ku   kps VDD sg13_lv_pmos w=20u l=1u ng=10
XMPUC kps  vlimp VDD VDD sg13_lv_pmos w=4u l=1u ng=2  ; caps it at the limiter current

* The boost outputs are stacked pairs, and the cap devices sit at the rail end
* of each stack. A cap device on PG, its gate following PG through the
* limiter, turned the stack's leakage into a negative conductance at PG at
* slow and 0.1 mA, and the loop gain at DC changed sign.

* BOOST LIMITER
* A replica of the pass array at 1/128 sets the boost ceiling, less 1 uA and
* at most 5 uA, so the expansion stays small below about 0.5 mA, where the
* pass device's pole is low, and reaches 5 uA from about 0.8 mA.
XMLC  rs   vbp  VDD VDD sg13_lv_pmos w=12u l=8u ng=12  ; 6 uA ceiling
XMRP  vlimn OUT rs  VDD sg13_lv_pmos w=10u l=0.13u ng=2  ; two fingers of the pass unit
XMLS  vlimn IB  VSS VSS sg13_lv_nmos w=1u l=1u ng=1  ; takes the first 1 uA
XMLD  vlimn vlimn VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMLM  vlimp vlimn VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMLP  vlimp vlimp VDD VDD sg13_lv_pmos w=4u l=1u ng=2

* PULL-UP WHILE DISABLED
XMEN  OUT  EN   VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1  ; holds the pass device off, leaks pA when EN is high

.ends kalreg_ea
