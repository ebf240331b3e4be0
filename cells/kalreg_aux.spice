* kalreg_aux
.subckt kalreg_aux VDD VSS VOUT PG IB

* BIAS
* NMOS bias units are 0.3 um by 8 um (0.5 uA each). Wide NMOS in weak
* inversion here moves its current by 15 % with drain voltage, which would
* upset the small current differences that set the dead zones.
XMB   IB    IB    VSS   VSS sg13_lv_nmos w=0.6u l=8u ng=2  ; sinks IB, two units
XMR0  vrp   IB    VSS   VSS sg13_lv_nmos w=0.6u l=8u ng=2  ; 1 uA into the PMOS reference
XMR1  vrp   vrp   VDD   VDD sg13_lv_pmos w=4u l=4u ng=2  ; PMOS reference, 0.5 uA per finger
XMR2  vcgp  IB    VSS   VSS sg13_lv_nmos w=0.6u l=8u ng=2  ; 1 uA through the source-half replica
XMR3  vcgp  vcgp  vtop  VDD sg13_lv_pmos w=2u l=1u ng=1  ; replica of the source-half common gate
XMR4  vtop  vtop  VDD   VDD sg13_lv_pmos w=8u l=1u ng=1  ; wide, leaves 0.3 to 0.45 V across the source-half tail
XMR5  vcgn  vrp   VDD   VDD sg13_lv_pmos w=4u l=4u ng=2  ; 1 uA through the sink-half replica
XMR6  vcgn  vcgn  vbot  VSS sg13_lv_nmos w=1u l=1u ng=1  ; replica of the sink-half common gate
XMR7  vbot  vbot  VSS   VSS sg13_lv_nmos w=2u l=4u ng=2  ; puts the sink-half sense node at 0.30 to 0.39 V
XMR8  voffn vrp   VDD   VDD sg13_lv_pmos w=2u l=4u ng=1  ; 0.5 uA
XMR9  voffn voffn VSS   VSS sg13_lv_nmos w=1u l=0.5u ng=1  ; weak inversion, the GN clamp then rests below 65 mV
XMR10 voffp IB    VSS   VSS sg13_lv_nmos w=0.3u l=8u ng=1  ; 0.5 uA
XMR11 voffp voffp VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1  ; weak inversion, the GP clamp then rests within 30 mV of VDD
XMR12 vpren vrp   VDD   VDD sg13_lv_pmos w=2u l=4u ng=1  ; 0.5 uA
XMR13 vpren vpren VSS   VSS sg13_lv_nmos w=2u l=2u ng=1  ; low saturation voltage for the pre-sink
XMR14 vtail vrp   VDD   VDD sg13_lv_pmos w=2u l=4u ng=1  ; 0.5 uA
XMR15 vtail vtail VSS   VSS sg13_lv_nmos w=0.3u l=8u ng=1  ; sink-half tail reference
XMR16 vcas  vrp   VDD   VDD sg13_lv_pmos w=2u l=4u ng=1  ; 0.5 uA
XMR17 vcas  vcas  vcs1  VSS sg13_lv_nmos w=0.3u l=8u ng=1  ; two diodes, 0.64 to 0.92 V for the pre-sink cascode
XMR18 vcs1  vcs1  VSS   VSS sg13_lv_nmos w=1u l=1u ng=1

* The sink tail, pre-supply and clamp all follow the PMOS reference, so
* they rise together when the bias starts.

* SINK HALF
* Each half senses VOUT through its own Cs into a common-gate input biased at
* 2 uA. A pre-supply carries 1.5 uA of it, so the mirror diode idles at
* 0.5 uA and the current gain of 5 leaves GN clamped until the sense current
* exceeds the clamp margin.
XCSN  VOUT  csn   cap_cmim w=26u l=26u  ; 1 pF sense capacitor
XRSN  csn   sn    VSS rppd w=0.5u l=0.5u  ; 0.4 kohm between the plate and the sense node
XMTN  sn    vtail VSS   VSS sg13_lv_nmos w=1.2u l=8u ng=4  ; 2 uA tail, 1/gm of the input 20 to 29 kohm
XMCN  dp    vcgn  sn    VSS sg13_lv_nmos w=4u l=1u ng=4  ; common gate, same density as its replica
XMEP  dp    vrp   VDD   VDD sg13_lv_pmos w=6u l=4u ng=3  ; 1.5 uA pre-supply
XMDP  dp    dp    VDD   VDD sg13_lv_pmos w=0.5u l=0.2u ng=1  ; small, keeps the dp node fast at 0.5 uA
XMXP  gn    dp    VDD   VDD sg13_lv_pmos w=2.5u l=0.2u ng=5  ; current gain 5
XMFN  gn    voffn VSS   VSS sg13_lv_nmos w=9u l=0.5u ng=9  ; 4.5 uA clamp against about 2.8 uA at rest
XMGN  gn    gn    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum width, GN swings high and the output stays small
XMSK  xn    gn    VSS   VSS sg13_lv_nmos w=2.1u l=0.13u ng=14  ; current gain 14, about 0.2 mA at 10 mV/ns
XMUN  xn    VSS   VDD   VDD sg13_lv_pmos w=0.15u l=12u ng=1  ; restore of 0.26 to 0.59 uA, on without bias so xn starts at VDD

* The output reaches PG through 3 pF, so its leakage never sets a DC current
* into PG. The charge it moves returns through the restore device over a few
* microseconds, and the amplifier takes it up.
XCN   PG    xn    cap_cmim w=44.7u l=44.7u  ; 3 pF coupling

* SOURCE HALF
XCSP  VOUT  csp   cap_cmim w=26u l=26u  ; 1 pF sense capacitor
XRSP  csp   sp    VSS rppd w=0.5u l=0.5u  ; 0.4 kohm
XMTP  sp    vrp   VDD   VDD sg13_lv_pmos w=8u l=4u ng=4  ; 2 uA tail
XMCP  dn    vcgp  sp    VDD sg13_lv_pmos w=8u l=1u ng=4  ; common gate, same density as its replica
XMEC  dn    vcas  en    VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; holds the pre-sink drain near its reference
XMEN  en    vpren VSS   VSS sg13_lv_nmos w=6u l=2u ng=3  ; 1.6 uA pre-sink
XMDN  dn    dn    VSS   VSS sg13_lv_nmos w=0.3u l=1u ng=1  ; 1 um long, holds the rest current of GP steady at ff
XMYN  gp    dn    VSS   VSS sg13_lv_nmos w=1.5u l=1u ng=5  ; current gain 5
XMFP  gp    voffp VDD   VDD sg13_lv_pmos w=24u l=0.5u ng=12  ; 6 uA clamp, keeps the 0.4 mV/ns start-up ramp idle at ff
XMGP  gp    gp    VDD   VDD sg13_lv_pmos w=0.4u l=0.2u ng=1  ; diode of the output mirror
XMSR  xs    gp    VDD   VDD sg13_lv_pmos w=5.6u l=0.2u ng=14  ; current gain 14
XMUS  xs    VDD   VSS   VSS sg13_lv_nmos w=0.15u l=40u ng=1  ; restore of 0.3 to 0.65 uA, above the output leakage at ff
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
