* kalreg_aux
.subckt kalreg_aux VDD VSS VOUT PG IB

* BIAS
* NMOS bias units are 0.3 um by 8 um (0.5 uA each) because wide NMOS in weak
* inversion moves its current by 15 % with drain voltage and would upset the
* small differences that set the dead zone.
XMB   IB    IB    VSS   VSS sg13_lv_nmos w=0.6u l=8u ng=2  ; sinks IB, two units
XMR0  vrp   IB    VSS   VSS sg13_lv_nmos w=0.6u l=8u ng=2  ; 1 uA into the PMOS reference
XMR1  vrp   vrp   VDD   VDD sg13_lv_pmos w=4u l=4u ng=2  ; PMOS reference, 0.5 uA per finger
XMR2  vcgp  IB    VSS   VSS sg13_lv_nmos w=0.6u l=8u ng=2  ; 1 uA through the source-half replica
XMR3  vcgp  vcgp  vtop  VDD sg13_lv_pmos w=2u l=1u ng=1  ; replica of the source-half common gate
XMR4  vtop  vtop  VDD   VDD sg13_lv_pmos w=8u l=1u ng=1  ; wide, leaves 0.3 V for the source-half tail
XMR5  vcgn  vrp   VDD   VDD sg13_lv_pmos w=4u l=4u ng=2  ; 1 uA through the sink-half replica
XMR6  vcgn  vcgn  vbot  VSS sg13_lv_nmos w=1u l=1u ng=1  ; replica of the sink-half common gate
XMR7  vbot  vbot  VSS   VSS sg13_lv_nmos w=2u l=4u ng=2  ; sets the sink-half sense node near 0.35 V
XMR8  voffn vrp   VDD   VDD sg13_lv_pmos w=2u l=4u ng=1  ; 0.5 uA
XMR9  voffn voffn VSS   VSS sg13_lv_nmos w=1u l=0.5u ng=1  ; weak inversion, so the clamp below holds GN within 60 mV of ground
XMR10 voffp IB    VSS   VSS sg13_lv_nmos w=0.3u l=8u ng=1  ; 0.5 uA
XMR11 voffp voffp VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1  ; weak inversion, same for GP
XMR12 vpren vrp   VDD   VDD sg13_lv_pmos w=2u l=4u ng=1  ; 0.5 uA
XMR13 vpren vpren VSS   VSS sg13_lv_nmos w=2u l=2u ng=1  ; low saturation voltage for the pre-sink
XMR14 vtail vrp   VDD   VDD sg13_lv_pmos w=2u l=4u ng=1  ; 0.5 uA, tail follows the PMOS reference at start-up
XMR15 vtail vtail VSS   VSS sg13_lv_nmos w=0.3u l=8u ng=1
XMR16 vcas  vrp   VDD   VDD sg13_lv_pmos w=2u l=4u ng=1  ; 0.5 uA
XMR17 vcas  vcas  vcs1  VSS sg13_lv_nmos w=0.3u l=8u ng=1  ; two diodes, about 0.8 V for the pre-sink cascode
XMR18 vcs1  vcs1  VSS   VSS sg13_lv_nmos w=1u l=1u ng=1

* SINK HALF
* Cs feeds a common-gate input biased at 2 uA. A PMOS pre-supply carries 1.5 uA
* of it, so the mirror diode idles at 0.5 uA and the threshold set by the
* clamp at GN is reached near 1 mV/ns.
XCSN  VOUT  csn   cap_cmim w=26u l=26u  ; 1 pF sense capacitor
XRSN  csn   sn    VSS rppd w=0.5u l=0.5u  ; 0.4 kohm, keeps the sense node away from the plate
XMTN  sn    vtail VSS   VSS sg13_lv_nmos w=1.2u l=8u ng=4  ; 2 uA tail, sense resistance 17 kohm
XMCN  dp    vcgn  sn    VSS sg13_lv_nmos w=4u l=1u ng=4  ; common gate, same density as its replica
XMEP  dp    vrp   VDD   VDD sg13_lv_pmos w=6u l=4u ng=3  ; 1.5 uA pre-supply
XMDP  dp    dp    VDD   VDD sg13_lv_pmos w=0.5u l=0.2u ng=1  ; small, the pole at dp sits near 300 MHz once active
XMXP  gn    dp    VDD   VDD sg13_lv_pmos w=2.5u l=0.2u ng=5  ; current gain 5
XMFN  gn    voffn VSS   VSS sg13_lv_nmos w=9u l=0.5u ng=9  ; 4.5 uA clamp against about 2.8 uA at rest
XMGN  gn    gn    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum width, GN swings to 0.8 V at 0.3 mA
XMSK  xn    gn    VSS   VSS sg13_lv_nmos w=2.1u l=0.13u ng=14  ; current gain 14, 0.3 mA at slow and cold
XMUN  xn    VSS   VDD   VDD sg13_lv_pmos w=0.15u l=40u ng=1  ; restore of 0.08 to 0.18 uA, on without bias so xn starts at VDD
XCN   PG    xn    cap_cmim w=44.7u l=44.7u  ; 3 pF coupling, blocks the output leakage from PG

* SOURCE HALF
XCSP  VOUT  csp   cap_cmim w=26u l=26u  ; 1 pF sense capacitor
XRSP  csp   sp    VSS rppd w=0.5u l=0.5u
XMTP  sp    vrp   VDD   VDD sg13_lv_pmos w=8u l=4u ng=4  ; 2 uA tail
XMCP  dn    vcgp  sp    VDD sg13_lv_pmos w=8u l=1u ng=4  ; common gate, same density as its replica
XMEC  dn    vcas  en    VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; holds the pre-sink drain near its reference
XMEN  en    vpren VSS   VSS sg13_lv_nmos w=6u l=2u ng=3  ; 1.6 uA pre-sink
XMDN  dn    dn    VSS   VSS sg13_lv_nmos w=0.3u l=1u ng=1  ; 1 um long to keep dn above the pre-sink knee
XMYN  gp    dn    VSS   VSS sg13_lv_nmos w=1.5u l=1u ng=5  ; current gain 5
XMFP  gp    voffp VDD   VDD sg13_lv_pmos w=24u l=0.5u ng=12  ; 6 uA clamp, threshold above 1 mV/ns at ff
XMGP  gp    gp    VDD   VDD sg13_lv_pmos w=0.4u l=0.2u ng=1
XMSR  xs    gp    VDD   VDD sg13_lv_pmos w=5.6u l=0.2u ng=14  ; current gain 14
XMUS  xs    VDD   VSS   VSS sg13_lv_nmos w=0.15u l=40u ng=1  ; restore of 0.3 to 0.65 uA, above the PMOS leakage at ff
XCS   PG    xs    cap_cmim w=44.7u l=44.7u  ; 3 pF coupling

* WIRE LOADS
XCW1  sn    VSS cparasitic c=3f
XCW2  dp    VSS cparasitic c=2f
XCW3  gn    VSS cparasitic c=2f
XCW4  xn    VSS cparasitic c=5f
XCW5  sp    VSS cparasitic c=3f
XCW6  dn    VSS cparasitic c=2f
XCW7  gp    VSS cparasitic c=2f
XCW8  xs    VSS cparasitic c=5f
XCW9  vrp   VSS cparasitic c=10f
XCW10 vcgn  VSS cparasitic c=5f
XCW11 vcgp  VSS cparasitic c=5f

.ends kalreg_aux
