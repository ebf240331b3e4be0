* kalreg path_on_loop: loop gain at the pass gate with the large-error path held on, at {iload}
.include cells/kalreg_core.spice
.include cells/kalreg_pass.spice
.include cells/kalreg_divider.spice
.include cells/kalreg_bias.spice
.include cells/kalreg_supply_monitor.spice
.include benches/tile_load.spice

* The large-error path conducts while a static error stands at VOUT, so an
* operating point holds it on and the AC analysis about that point is exact.
* IHOLD pushes a DC current into the core's PG, which the amplifier must sink
* (pull-down half on, VOUT low); a negative value makes it source (pull-up
* half on, VOUT high). An ideal current source leaves the loop gain unchanged.

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 {vdd}
REN ens en 1k

.param ihold = 0 vac = 1 iac = 0

* REGULATOR OPENED AT THE PASS GATE
* The core's RUN is tied to EN, where the monitor's RUN stands in every state
* of this bench. With RUN on the monitor's latch, the DC sweep of the hold
* current stopped with 'timestep too small' at 2.5 uA at typ.
XCORE vdd 0 en vref vfb vout pgc ib_ea ib_aux vout en kalreg_core
VINJ pg pgc dc 0 ac {vac}
IINJ 0 pgc dc 0 ac {iac}
IHOLD 0 pgc dc {ihold}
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

.save v(vout) v(pg) v(pgc) i(vinj)

* OPERATING POINT
.include benches/op_hints_open.spice
.nodeset v(pgc)={vdd-0.35}

.control
set num_threads=1

* PLAIN OPERATING POINT
* A failed op leaves a plot of empty vectors, so each VOUT read starts from
* a value that no solution gives and is refused if it is still there.
op
let vout_now = -1e3
let vout_now = v(vout)
if vout_now lt -100
  echo "path_on_loop: no operating point without a hold current"
  quit 1
end
set vout_op = "$&vout_now"
echo "vout_op_v = $vout_op"
if abs(vout_now - 0.9) gt 0.045
  echo "path_on_loop: the operating point does not regulate, no loop gain written"
  quit 1
end

* HOLD SEARCH AND LOOP GAIN, PULL-DOWN HALF THEN PULL-UP HALF
* A DC sweep of the hold current, each point started from the one before,
* finds where VOUT has moved by 40 mV. An operating point at that current is
* then checked and the loop gain is taken about it. A half that does not
* move VOUT by 40 mV within 50 uA has no such state.
set sign = 1
foreach half pulldown pullup
  alterparam ihold = 0
  reset
  let stop = $sign * 50e-6
  let step = $sign * 0.5e-6
  dc IHOLD 0 $&stop $&step
  let offset = $sign * ($vout_op - v(vout))
  let found = -1
  meas dc found when offset=0.04 cross=1
  if found eq -1
    echo "path_on_loop: VOUT moves less than 40 mV at every hold current up to 50 uA ($half half)"
    quit 1
  end
  set hold = "$&found"
  alterparam ihold = $hold
  reset
  op
  let vout_now = -1e3
  let vout_now = v(vout)
  if vout_now lt -100
    echo "path_on_loop: op failed at a hold current of $hold A ($half half)"
    quit 1
  end
  let offset_mv = 1e3 * $sign * ($vout_op - vout_now)
  let hold_ua = 1e6 * abs($hold)
  echo "hold_{$half}_ua = $&hold_ua"
  echo "offset_{$half}_mv = $&offset_mv"
  if abs(offset_mv - 40) gt 2
    echo "path_on_loop: VOUT jumps past 40 mV to $&offset_mv mV at $&hold_ua uA, no state holds the $half half at 40 mV"
    quit 1
  end

  * voltage, then current injection at the hold point
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 20 0.01 1g
  let tv = -v(pgc)/v(pg)
  set voltage_plot = "$curplot"
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 0.01 1g

  * Middlebrook's combination of the two return ratios
  let tv = {$voltage_plot}.tv
  let ti = -(1 + i(vinj))/i(vinj)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  write path_{$half}.raw tloop
  set sign = -1
end
.endc
.end
