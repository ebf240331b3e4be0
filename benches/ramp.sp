* kalreg ramp: supply ramps up in 10 us with enable tied to it, 0.1 mA load
.include cells/kalreg.spice
.include benches/tile_load.spice

* SUPPLY RAMP, REFERENCE
VSUP vsup 0 pwl(0 0 1u 0 11u {vdd})
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
REN vsup en 1k

XDUT vdd 0 vref en vout kalreg
XTILE vout load 0 tile_load
RL load 0 9k

.control
set num_threads=1
save v(vout) v(vdd)
tran 5n 30u
let vout = v(vout)
let vdd = v(vdd)
write ramp.raw vout vdd
.endc
.end
