* kalreg step_wide: 0.1 to 20 to 0.1 mA load step with 10 ns edges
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
* the 0.1 mA base load is applied after start-up, because a current source
* that is on before enable pulls the output below ground
VIL load ild 0
ILOAD ild 0 pwl(0 0 12u 0 12.01u 100u 25u 100u 25.01u 20m 40u 20m 40.01u 100u)
RLEAK load 0 1meg

* The disabled operating point has many nodes between off devices, and gmin
* stepping needs the 100 Gohm shunts there, as in the startup bench.
.option rshunt=1e11

.control
set num_threads=1
save v(vout) i(vil)
* Steps are held to 5 ns, not 1 ns as in the step deck. The solver still
* shortens them around every edge, and on the step deck at typ (extracted
* core) this moved undershoot and overshoot by under 0.5 mV at a third of
* the run time.
tran 1n 55u 0 5n
let vout = v(vout)
let iload = i(vil)
write step_wide.raw vout iload
.endc
.end
