kalreg aux ramp: idle current into PG during a start-up ramp
.include cells/kalreg_bias.spice
.include cells/kalreg_aux.spice

* SUPPLY, ENABLE AND BIAS
* The bias starts within about 1.5 us of enable, well before the ramp.
VSUP vsup 0 {vdd}
RSUP vsup VDD 0.2
VENS ens 0 pwl(0 0 1u 0 1.01u {vdd})
REN ens EN 1k
XBIAS VDD 0 EN IB_EA IB IB_MIN kalreg_bias
XLOADEA IB_EA IB_EA 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLOADMIN IB_MIN IB_MIN 0 0 sg13_lv_nmos w=2u l=1u ng=1

* PG HELD AT 0.6 V
VPG pgs 0 0.6
VIPG pgs PG 0

* OUTPUT RAMP 0.4 mV/ns
VRAMP vr 0 PWL(0 0 5u 0 7.25u 0.9 8.25u 0.9)
RRAMP vr VOUT 10

XAUX VDD 0 VOUT PG IB kalreg_aux

.save v(VOUT) i(VIPG)
.control
set num_threads=1
tran 1n 8.25u 0 2n
let ipg = -i(VIPG)
let vout = v(VOUT)
write aux.raw ipg vout
.endc
.end
