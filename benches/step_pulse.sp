* kalreg step_pulse: 1 to 20 to 1 mA load pulse, 20 mA held {hold}, 10 ns edges
.include cells/kalreg.spice
.include benches/tile_load.spice

* The row step_pulse_overshoot sets hold to 200, 250 and 300 ns through
* signoff's at, which redefines it after this deck, so the falling edge and
* the run length follow it.
.param hold=200n

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 pwl(0 0 1u 0 1.01u {vdd})
REN ens en 1k

XDUT vdd 0 vref en vout kalreg
XTILE vout load 0 tile_load

* LOAD PULSE
* 20 mA is held from the start of the rising edge to the start of the
* falling one, so the release comes while VOUT still recovers from the step
* the base load is applied after start-up, as in the step bench
.param trise=25u tfall={trise+hold}
.csparam tstop={tfall+15u}
VIL load ild 0
ILOAD ild 0 pwl(0 0 12u 0 12.01u 1m {trise} 1m {trise+10n} 20m {tfall} 20m {tfall+10n} 1m)
RLEAK load 0 1meg

* The disabled operating point has many nodes between off devices, and gmin
* stepping needs the 100 Gohm shunts there, as in the startup bench.
.option rshunt=1e11

.control
set num_threads=1
save v(vout) i(vil)
tran 1n $&tstop 0 2n
let vout = v(vout)
let iload = i(vil)
write step_pulse.raw vout iload
.endc
.end
