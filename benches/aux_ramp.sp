kalreg aux ramp: idle current into PG during a start-up ramp
.include cells/kalreg_aux.spice

* SUPPLY AND BIAS
VSUP vsup 0 {vdd}
RSUP vsup VDD 0.2
IBAUX VDD IB 1u

* PG HELD AT 0.6 V
VPG pgs 0 0.6
VIPG pgs PG 0

* OUTPUT RAMP 0.4 mV/ns
VRAMP vr 0 PWL(0 0 1u 0 3.25u 0.9 4.25u 0.9)
RRAMP vr VOUT 10

XAUX VDD 0 VOUT PG IB kalreg_aux

.save v(VOUT) i(VIPG)
.control
set num_threads=1
tran 1n 4.25u 0 2n
let ipg = -i(VIPG)
let vout = v(VOUT)
write aux.raw ipg vout
.endc
.end
