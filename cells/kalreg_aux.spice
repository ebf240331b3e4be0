* kalreg_aux
.subckt kalreg_aux VDD VSS VOUT PG IB

* BIAS
* Every PMOS source repeats the 2 um by 4 um finger of XMR1 at 0.25 uA, and
* every NMOS source repeats the 1 um by 4 um finger of XMB at 1 uA, so the
* standing currents below are set by finger counts.
XMB   IB    IB    VSS   VSS sg13_lv_nmos w=1u l=4u ng=1  ; sinks IB
XMR0  vrp   IB    VSS   VSS sg13_lv_nmos w=1u l=4u ng=1  ; 1 uA into the PMOS reference
XMR1  vrp   vrp   VDD   VDD sg13_lv_pmos w=8u l=4u ng=4  ; PMOS reference, 0.25 uA per finger
XMR2  vtn   vrp   VDD   VDD sg13_lv_pmos w=8u l=4u ng=4  ; 1 uA into the sink tail reference
XMR3  vtn   vtn   VSS   VSS sg13_lv_nmos w=1u l=4u ng=1  ; sink tail reference
XMR4  vcgn  vrp   VDD   VDD sg13_lv_pmos w=8u l=4u ng=4  ; 1 uA through the sink common-gate replica
XMR5  vcgn  vcgn  vln   VSS sg13_lv_nmos w=2u l=0.5u ng=1  ; replica of XMCN at the same density
XMR6  vln   vln   VSS   VSS sg13_lv_nmos w=4u l=1u ng=1  ; puts the sink sense node at 0.18 to 0.30 V
XMR7  vcgp  IB    VSS   VSS sg13_lv_nmos w=1u l=4u ng=1  ; 1 uA through the push common-gate replica
XMR8  vcgp  vcgp  vlp   VDD sg13_lv_pmos w=4u l=0.5u ng=1  ; replica of XMCP at the same density
XMR9  vlp   vlp   VDD   VDD sg13_lv_pmos w=8u l=1u ng=1  ; puts the push sense node 0.27 to 0.42 V below VDD

* The sink tail comes from the PMOS side and the push pre-sink from IB, so
* at enable each pre-source comes up ahead of its tail and neither half fires.

* SINK HALF
* The common-gate input carries 3 uA and its pre-supply 2.75 uA, so the
* mirror diode XMDN stands at 0.1 to 0.2 uA and stays fast. XMLN holds GN at
* VSS until the mirror delivers more than its 24 to 30 uA, a sense current
* near 2 uA, which is 1.6 to 2.2 mV/ns at VOUT. Both output devices then
* follow GN. At rest XMHN holds their middle node at VDD, so the device on
* PG sits with its gate 0.4 V or more below both its source and drain.
XCSN  VOUT  sn    cap_cmim w=26u l=26u  ; 1 pF sense capacitor
XMTN  sn    vtn   VSS   VSS sg13_lv_nmos w=3u l=4u ng=3  ; 3 uA tail, 1/gm of the input 10 to 14 kohm
XMCN  dn    vcgn  sn    VSS sg13_lv_nmos w=6u l=0.5u ng=3  ; common gate, weak inversion
XMPN  dn    vrp   VDD   VDD sg13_lv_pmos w=22u l=4u ng=11  ; 2.75 uA pre-supply, long for matching
XMDN  dn    dn    VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; small, keeps dn fast
XMXN  gn    dn    VDD   VDD sg13_lv_pmos w=10u l=0.13u ng=10  ; current gain 10
XMLN  gn    IB    VSS   VSS sg13_lv_nmos w=9u l=1u ng=3  ; clamp, carries the 3 to 5 uA of XMXN at rest
XMGN1 gn    gn    gnx   VSS sg13_lv_nmos w=5u l=0.13u ng=1  ; stacked diode, one finger of the output stack
XMGN2 gnx   gn    VSS   VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMKN1 PG    gn    midn  VSS sg13_lv_nmos w=30u l=0.13u ng=6  ; current gain 6, 0.4 mA at 10 mV/ns
XMKN2 midn  gn    VSS   VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMHN  midn  gn    VDD   VDD sg13_lv_pmos w=0.15u l=1u ng=1  ; holds midn at VDD while GN is low

* PUSH HALF
* The mirror of the sink half, except at PG. A PMOS from VDD cannot be held
* off at PG = VDD - 0.125 V: its gate can sit only 0.125 V above its source,
* and any PMOS path able to deliver 0.4 mA at slow then adds 5 nS or more at
* fast. The output therefore reaches PG through the NMOS switch XMSW, whose
* gate sits at VSS at rest. A comparator on GP closes it as soon as GP
* leaves VDD, ahead of the output current.
XCSP  VOUT  sp    cap_cmim w=26u l=26u  ; 1 pF sense capacitor
XMTP  sp    vrp   VDD   VDD sg13_lv_pmos w=24u l=4u ng=12  ; 3 uA tail
XMCP  dp    vcgp  sp    VDD sg13_lv_pmos w=12u l=0.5u ng=3  ; common gate, weak inversion
XMPP  dp    IB    VSS   VSS sg13_lv_nmos w=3u l=4u ng=3  ; pre-sink, leaves 0.1 to 0.4 uA in XMDP
XMDP  dp    dp    VSS   VSS sg13_lv_nmos w=1u l=0.5u ng=1  ; 0.5 um long, 8 % mirror mismatch against about 40 % at 0.13 um
XMXP  gp    dp    VSS   VSS sg13_lv_nmos w=10u l=0.5u ng=10  ; current gain 10
XMLP  gp    vrp   VDD   VDD sg13_lv_pmos w=40u l=0.5u ng=10  ; clamp, holds GP at VDD below 1.5 to 1.9 mV/ns
XMGP  gp    gp    VDD   VDD sg13_lv_pmos w=5u l=0.13u ng=1  ; diode, one finger of the output
XMKP  mo    gp    VDD   VDD sg13_lv_pmos w=35u l=0.13u ng=7  ; current gain 7
XMSW  mo    gs    PG    VSS sg13_lv_nmos w=80u l=0.2u ng=8  ; switch to PG, 0.2 um gives the most current at slow
XMCC  cc    gp    VDD   VDD sg13_lv_pmos w=10u l=0.13u ng=2  ; copy of twice the diode
XMCS  cc    IB    VSS   VSS sg13_lv_nmos w=1u l=4u ng=1  ; 1 uA, the copy trips at about 4 uA out of XMKP
XMCR  cc    VDD   VSS   VSS sg13_lv_nmos w=0.15u l=10u ng=1  ; keeps the switch open while the bias is off
XMI1P cb    cc    VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI1N cb    cc    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P gs    cb    VDD   VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; drives the 80 um switch gate
XMI2N gs    cb    VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1

* DECOUPLING
* The clamp and comparator edges couple into the bias lines through gate
* overlap. Without these the coupled step moved the standing current of
* XMDP by more than itself, and the switch chattered at the threshold.
XCDIB IB    VSS   cap_cmim w=20u l=20u  ; 0.6 pF each
XCDRP vrp   VDD   cap_cmim w=20u l=20u
XCDTN vtn   VSS   cap_cmim w=20u l=20u
XCDCN vcgn  VSS   cap_cmim w=20u l=20u
XCDCP vcgp  VDD   cap_cmim w=20u l=20u

.ends kalreg_aux
