* kalreg_ea
.subckt kalreg_ea VDD VSS EN INN INP OUT IB

* BIAS
XMB0  IB   IB   VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMBP  vbp  IB   VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMPB  vbp  vbp  VDD VDD sg13_lv_pmos w=2u l=8u ng=2
XMPN  vbnc vbp  VDD VDD sg13_lv_pmos w=2u l=8u ng=2
XMNC  vbnc vbnc VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMBC  vbpc IB   VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMPC  vbpc vbpc VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* INPUT PAIR
XMT1  sp   IB   VSS VSS sg13_lv_nmos w=3u l=1u ng=3
XMT2  sn   IB   VSS VSS sg13_lv_nmos w=3u l=1u ng=3
XRD1  sp   smid VSS rppd w=0.5u l=28u
XRD2  smid sn   VSS rppd w=0.5u l=28u
XM1   fa   INP  sp  VSS sg13_lv_nmos w=20u l=2u ng=2
XM2   fb   INN  sn  VSS sg13_lv_nmos w=20u l=2u ng=2

* BLEED SOURCES
XMS1  fa   vbp  VDD VDD sg13_lv_pmos w=5u l=8u ng=5
XMS2  fb   vbp  VDD VDD sg13_lv_pmos w=5u l=8u ng=5

* FO2u DIODES AND MIRRORS
XMDA  fa   fa   VDD VDD sg13_lv_pmos w={2*2u} l=2u ng=2
XMDB  fb   fb   VDD VDD sg13_lv_pmos w={2*2u} l=2u ng=2
XMPU  up   fa   VDD VDD sg13_lv_pmos w={3*2u} l=2u ng=3
XMLB  nd   fb   VDD VDD sg13_lv_pmos w={3*2u} l=2u ng=3

XMCU  OUT  vbpc up  VDD sg13_lv_pmos w=4u l=1u ng=1

* PULL-DO2u MIRROR
XMNC1 nd   vbnc x1  VSS sg13_lv_nmos w=2u l=2u ng=1
XMN1  x1   nd   VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMNC2 OUT  vbnc x2  VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2  x2   nd   VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* PULL-UP WHILE DISABLED
XMEN  OUT  EN   VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1

.ends kalreg_ea
