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
XCORE vdd 0 en vref vfb vout pgc ib_ea ib_aux kalreg_core
VINJ pg pgc dc 0 ac 1
IINJ 0 pgc dc 0 ac 0
XPASS vdd 0 en pg vout ib_min kalreg_pass
XDIV vout vfb 0 kalreg_divider
XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
XMON vdd 0 en vref pgc kalreg_supply_monitor
XCIEA ib_ea 0 cparasitic c=30f
XCIAUX ib_aux 0 cparasitic c=30f
XCIMIN ib_min 0 cparasitic c=60f

XTILE vout load 0 tile_load
ILOAD load 0 dc {iload}
RLEAK load 0 1meg

* OPERATING POINT
* gmin and source stepping fail from a cold start on the bias loop and the
* monitor's latch, and ngspice's transient fallback would then pick the state.
.nodeset v(vout)=0.9 v(vfb)=0.75 v(pg)={vdd-0.35} v(pgc)={vdd-0.35}
.nodeset v(xbias.nbias)=0.24 v(xbias.pbias)={vdd-0.49} v(xbias.pcascode)={vdd-0.63}
.nodeset v(xmon.hold)=0 v(xmon.hold_n)={vdd} v(xmon.in_range)={vdd} v(xmon.mid)=0
.nodeset v(xmon.tap)={0.742*vdd} v(xmon.out)=0.5 v(xmon.common)=0.49 v(xmon.ref_drain)={vdd-0.38}
.nodeset v(xmon.t1)={0.935*vdd} v(xmon.t2)={0.871*vdd} v(xmon.t3)={0.807*vdd} v(xmon.b1)={0.678*vdd} v(xmon.b2)={0.613*vdd}
.nodeset v(xmon.b3)={0.549*vdd} v(xmon.b4)={0.484*vdd} v(xmon.b5)={0.420*vdd} v(xmon.b6)={0.355*vdd} v(xmon.b7)={0.291*vdd}
.nodeset v(xmon.b8)={0.226*vdd} v(xmon.b9)={0.162*vdd} v(xmon.b10)={0.097*vdd} v(xmon.hys)={0.033*vdd}
.nodeset v(xcore.xea.fa)={vdd-0.4} v(xcore.xea.fb)={vdd-0.4} v(xcore.xea.sp)=0.5 v(xcore.xea.sn)=0.5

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
ac dec 40 10 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g

* Middlebrook's combination of the two return ratios
let tv = -ac1.v(pgc)/ac1.v(pg)
let ti = -(1 + ac2.i(vinj))/ac2.i(vinj)
let tloop = (tv*ti - 1)/(tv + ti + 2)
write loop.raw tloop
.endc
.end
