* kalreg aux_on_loop: loop gain at the pass gate while the aux is held on
.include cells/kalreg_core.spice
.include cells/kalreg_pass.spice
.include cells/kalreg_divider.spice
.include cells/kalreg_bias.spice
.include cells/kalreg_supply_monitor.spice
.include benches/tile_load.spice

* The aux fires only while VOUT moves, so no operating point holds it on,
* and ngspice has no small-signal analysis about a point of a transient.
* The core's VOUT port therefore sees VOUT plus a steady ramp: the sense
* capacitors and Cc then carry the currents that a steady 10 mV/ns slope
* gives them, while every small-signal change of VOUT still reaches the
* core in full. The core's VOUT port reaches no transistor, only capacitor
* plates and the body terminal of Rz (the kalreg_miller and kalreg_aux
* cells), for which the kit's rppd model has no diode. The large-error
* path's discharge device has its own port, VDIS, on the true VOUT. By the end of a run
* the ramp has moved that port 3.3 V from VOUT. The pass gate is fed the steady current
* that this state draws (measured with the gate held, run A), and a short
* voltage pulse (run V) and a current pulse (run I) at the loop's break
* give the two return ratios of Middlebrook's method over the
* frequencies of the aux loop, each against a run with no pulse (run R).

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 {vdd}
REN ens en 1k

.param iload = 20m slope = -10e6 holdon = 0 pghold = 0.5 ibal = 0 vpulse = 0 ipulse = 0 vac = 0 iac = 0

* REGULATOR OPENED AT THE PASS GATE, CORE'S VOUT PORT ON THE RAMP
XCORE vdd 0 en vref vfb vcs pgc ib_ea ib_aux vout run kalreg_core
VSLOPE vcs vout pwl(0 0 20n 0 1.02u {slope*1u})
VINJ pg pgc dc 0 ac {vac} pulse(0 {vpulse} 150n 20p 20p 60p 1)
VIINJ 0 iinj 0
IINJ iinj pgc dc 0 ac {iac} pulse(0 {ipulse} 150n 20p 20p 60p 1)
* the gate is held until 139.9 ns, and from 140 ns IBAL gives what the hold gave
SHOLD pgc phold hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e13
VHOLDC hold 0 pwl(0 {holdon} 139.9n {holdon} 140n 0)
VHOLD phold 0 {pghold}
IBAL vdd pgc pwl(0 0 139.9n 0 140n {ibal})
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
.nodeset v(pgc)={vdd-0.35} v(vcs)=0.9

.control
set num_threads=1

* METHOD CHECK, AUX AT REST, 20 mA
* The pulses with no ramp must give the loop gain that the AC analysis
* gives at the same operating point.
op
let vout_op = v(vout)
let pg_op = v(pgc)
set pgop = "$&pg_op"
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "aux_on_loop: the operating point does not regulate at 20 mA, no loop gain written"
  quit 1
end
alterparam vac = 1
reset
ac dec 20 1meg 2g
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 1meg 2g
let tv = -ac1.v(pgc)/ac1.v(pg)
let ti = -(1 + ac2.i(vinj))/ac2.i(vinj)
let tloop = (tv*ti - 1)/(tv + ti + 2)
write aux_rest_ac.raw tloop
alterparam iac = 0
alterparam slope = 0
alterparam pghold = $pgop
alterparam holdon = 1
alterparam ibal = 0
alterparam vpulse = 0
alterparam ipulse = 0
reset
tran 20p 139.9n 0 20p
let ihold = 0
meas tran ihold find i(vhold) at=139.9n
let ibal_a = -ihold
set ibal = "$&ibal_a"
let hold_ua = 1e6 * ibal_a
echo "rest_hold_ua = $&hold_ua"
alterparam ibal = $ibal
reset
tran 20p 350n 0 20p
write aux_rest_r.raw v(pg) v(pgc) i(vinj) i(viinj)
alterparam vpulse = 5m
reset
tran 20p 350n 0 20p
write aux_rest_v.raw v(pg) v(pgc) i(vinj) i(viinj)
alterparam vpulse = 0
alterparam ipulse = 50u
reset
tran 20p 350n 0 20p
write aux_rest_i.raw v(pg) v(pgc) i(vinj) i(viinj)

* SINK HALF ON, 20 mA, THE CORE SEES VOUT FALL AT 10 mV/ns
* the state just after the 1 to 20 mA edge
alterparam slope = -10e6
alterparam pghold = $pgop
alterparam holdon = 1
alterparam ibal = 0
alterparam vpulse = 0
alterparam ipulse = 0
reset
tran 20p 139.9n 0 20p
let ihold = 0
meas tran ihold find i(vhold) at=139.9n
let ibal_a = -ihold
set ibal = "$&ibal_a"
let hold_ua = 1e6 * ibal_a
echo "sink_hold_ua = $&hold_ua"
alterparam ibal = $ibal
reset
tran 20p 350n 0 20p
write aux_sink_r.raw v(pg) v(pgc) i(vinj) i(viinj)
alterparam vpulse = 5m
reset
tran 20p 350n 0 20p
write aux_sink_v.raw v(pg) v(pgc) i(vinj) i(viinj)
alterparam vpulse = 0
alterparam ipulse = 50u
reset
tran 20p 350n 0 20p
write aux_sink_i.raw v(pg) v(pgc) i(vinj) i(viinj)

* PUSH HALF ON, 1 mA, THE CORE SEES VOUT RISE AT 10 mV/ns
* the state just after the 20 to 1 mA edge
alterparam iload = 1m
alterparam holdon = 0
alterparam slope = 0
reset
op
let vout_op = v(vout)
let pg_op = v(pgc)
set pgop = "$&pg_op"
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "aux_on_loop: the operating point does not regulate at 1 mA, no loop gain written"
  quit 1
end
alterparam slope = 10e6
alterparam pghold = $pgop
alterparam holdon = 1
alterparam ibal = 0
alterparam vpulse = 0
alterparam ipulse = 0
reset
tran 20p 139.9n 0 20p
let ihold = 0
meas tran ihold find i(vhold) at=139.9n
let ibal_a = -ihold
set ibal = "$&ibal_a"
let hold_ua = -1e6 * ibal_a
echo "push_hold_ua = $&hold_ua"
alterparam ibal = $ibal
reset
tran 20p 350n 0 20p
write aux_push_r.raw v(pg) v(pgc) i(vinj) i(viinj)
alterparam vpulse = 5m
reset
tran 20p 350n 0 20p
write aux_push_v.raw v(pg) v(pgc) i(vinj) i(viinj)
alterparam vpulse = 0
alterparam ipulse = 50u
reset
tran 20p 350n 0 20p
write aux_push_i.raw v(pg) v(pgc) i(vinj) i(viinj)
.endc
.end
