* kalreg_aux
.subckt kalreg_aux VDD VSS VOUT PG IB

* BIAS
XMBA  IB   IB   VSS VSS sg13_lv_nmos w=0.6u l=8u ng=2
XMRS  ra   IB   VSS VSS sg13_lv_nmos w=0.6u l=8u ng=2
XMRB  ra   ra   VDD VDD sg13_lv_pmos w=4u l=4u ng=2
XMRT  vpa  IB   VSS VSS sg13_lv_nmos w=0.6u l=8u ng=2
XMRA  vpa  vpa  re  VDD sg13_lv_pmos w=2u l=1u ng=1
XMRE  re   re   VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMRQ  vna  ra   VDD VDD sg13_lv_pmos w=4u l=4u ng=2
XMRC  vna  vna  rb  VSS sg13_lv_nmos w=1u l=1u ng=1
XMRD  rb   rb   VSS VSS sg13_lv_nmos w=2u l=4u ng=2
XMRF  vof  ra   VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMFR  vof  vof  VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMRG  vop  IB   VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1
XMGR  vop  vop  VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMRN  vtn  ra   VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMTD  vtn  vtn  VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1
XMRH  vcn  ra   VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMRI  vcn  vcn  ri  VSS sg13_lv_nmos w=0.3u l=8u ng=1
XMRJ  ri   ri   VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMRK  vcp  IB   VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1
XMRL  vcp  vcp  rl  VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMRM  rl   rl   VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* SINK HALF
XCSN  VOUT csn  cap_cmim w=24.5u l=24.5u
XRSN  csn  sn   VSS rppd w=0.5u l=0.5u
XMTN  sn   vtn  VSS VSS sg13_lv_nmos w={4*0.3u} l=8u ng=4
XMCN  dp   vna  sn  VSS sg13_lv_nmos w={4*1u} l=1u ng=4
XMEP  dp   ra   VDD VDD sg13_lv_pmos w={3*2u} l=4u ng=3
XMDP  dp   dp   VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XMXP  xp   dp   VDD VDD sg13_lv_pmos w={5*0.5u} l=0.2u ng=5
XMXC  gn   vcp  xp  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMFN  gn   vof  VSS VSS sg13_lv_nmos w={11*1u} l=0.5u ng=11
XMGN  gn   gn   VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMSK  PG   gn   VSS VSS sg13_lv_nmos w={10*0.6u} l=0.13u ng=10

* SOURCE HALF
XCSP  VOUT csp  cap_cmim w=24.5u l=24.5u
XRSP  csp  sp   VSS rppd w=0.5u l=0.5u
XMTP  sp   ra   VDD VDD sg13_lv_pmos w={4*2u} l=4u ng=4
XMCP  dn   vpa  sp  VDD sg13_lv_pmos w={4*2u} l=1u ng=4
XMEC  dn   vcn  en  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMEN  en   IB   VSS VSS sg13_lv_nmos w={3*0.3u} l=8u ng=3
XMDN  dn   dn   VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XMYN  yn   dn   VSS VSS sg13_lv_nmos w={5*0.3u} l=1u ng=5
XMYC  gp   vcn  yn  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMFP  gp   vop  VDD VDD sg13_lv_pmos w={13*2u} l=0.5u ng=13
XMGP  gp   gp   VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=1
XMSR  PG   gp   VDD VDD sg13_lv_pmos w={10*1.2u} l=0.3u ng=10

.ends kalreg_aux
