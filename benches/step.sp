* kalreg step: 1 to 20 to 1 mA load step with 10 ns edges
.include cells/kalreg.spice
.include benches/tile_load.spice

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 pwl(0 0 1u 0 1.01u {vdd})
REN ens en 1k

XDUT vdd 0 vref en vout kalreg
XTILE vout load 0 tile_load

* LOAD STEP
* the 1 mA base load is applied after start-up, because a current source
* that is on before enable pulls the output below ground
VIL load ild 0
ILOAD ild 0 pwl(0 0 12u 0 12.01u 1m 25u 1m 25.01u 20m 40u 20m 40.01u 1m)
RLEAK load 0 1meg

* The disabled operating point has many nodes between off devices, and gmin
* stepping needs the 100 Gohm shunts there, as in the startup bench.
.option rshunt=1e11

.control
set num_threads=1
save v(vout) i(vil)
tran 1n 55u
let vout = v(vout)
let iload = i(vil)
write step.raw vout iload
.endc
.end
