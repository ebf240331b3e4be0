* kalreg ramp: supply ramps up in {tramp} with enable tied to it, load {rload}
.include cells/kalreg.spice
.include benches/tile_load.spice

* The rows ramp_function and ramp_overshoot set tramp to 10 us, 100 us and 1 ms
* and rload to 9 kohm (0.1 mA) and 1e9 ohm (no load) through signoff's at,
* which redefines both after this deck, so the run length and step follow them.
.param tramp=10u rload=9k

* SUPPLY RAMP, REFERENCE
VSUP vsup 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
REN vsup en 1k

XDUT vdd 0 vref en vout kalreg
XTILE vout load 0 tile_load
RL load 0 {rload}

* The run ends 20 us after a tenth of the ramp time past its end, so that the
* last 5% of it, where the final value is read, lies after the ramp. The
* largest step is a two-thousandth of the ramp, 5 ns for the 10 us ramp, and
* at most 100 ns: with 500 ns steps on the 1 ms ramp, ngspice stopped with
* 'timestep too small' where the supply monitor flips to release PG.
.csparam tstop={1u+1.1*tramp+20u}
.csparam tmax={min(tramp/2000, 100n)}

* The supply monitor's release stopped ngspice with 'timestep too small' on
* the 1 ms ramp at slow_cold and the 100 us ramp at fast once the core
* carried the lead capacitor at NA. The 100 Gohm shunts of the step benches
* let both through.
.option rshunt=1e11

.control
set num_threads=1
save v(vout) v(vdd)
tran 5n $&tstop 0 $&tmax
let vout = v(vout)
let vdd = v(vdd)
write ramp.raw vout vdd
.endc
.end
