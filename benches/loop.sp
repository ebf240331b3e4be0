* kalreg loop: loop gain at the pass gate by double injection, at {iload}
.include cells/kalreg_core.spice
.include cells/kalreg_pass.spice
.include cells/kalreg_divider.spice
.include cells/kalreg_bias.spice
.include cells/kalreg_supply_monitor.spice
.include benches/tile_load.spice

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 {vdd}
REN ens en 1k

* REGULATOR OPENED AT THE PASS GATE
* the injection source sits between the core's PG and the array's gate, so
* the main loop and the local loops through Cc and the aux all cross it
XCORE vdd 0 en vref vfb vout pgc ib_ea ib_aux vout run kalreg_core
.param vac = 1 iac = 0
VINJ pg pgc dc 0 ac {vac}
IINJ 0 pgc dc 0 ac {iac}
XPASS vdd 0 en pg vout ib_min kalreg_pass
XDIV vout vfb 0 kalreg_divider
XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
XMON vdd 0 en vref pgc run kalreg_supply_monitor
XCIEA ib_ea 0 cparasitic c=30f
XCIAUX ib_aux 0 cparasitic c=30f
XCIMIN ib_min 0 cparasitic c=60f
XCRUN run 0 cparasitic c=30f

XTILE vout load 0 tile_load
ILOAD load 0 dc {iload}
RLEAK load 0 1meg

* OPERATING POINT
.include benches/op_hints_open.spice
.nodeset v(pgc)={vdd-0.35}

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "loop: the operating point does not regulate, no loop gain written"
  quit 1
end

* VOLTAGE, THEN CURRENT INJECTION
reset
ac dec 20 0.01 1g
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 0.01 1g

* Middlebrook's combination of the two return ratios
let tv = -ac1.v(pgc)/ac1.v(pg)
let ti = -(1 + ac2.i(vinj))/ac2.i(vinj)
let tloop = (tv*ti - 1)/(tv + ti + 2)
write loop.raw tloop
.endc
.end
