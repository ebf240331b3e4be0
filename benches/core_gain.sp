* kalreg core_gain: amplifier gain at PG with the aux loop connected, at {iload}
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

* REGULATOR WITH ITS OUTPUT HELD IN AC
* VAC drives the amplifier input in series with the divider. With VOUT free the
* pass device's gain would multiply the small current that PG feeds into its
* gate, so VOUT is held for the AC run: first the operating point is found with
* VOUT free, then VHOLD pins VOUT at exactly that voltage, which leaves the
* operating point where it was and holds VOUT at every frequency. (A 1 F hold
* served before, but where ngspice reaches the operating point only by its
* transient fallback, the 1 F kept VOUT at 0 V and PG went to ground.)
* The core's RUN is tied to EN, where the monitor's RUN stands in every state
* of this bench. With RUN on the monitor's latch, pinning VOUT moved the
* operating point at typ and 20 mA.
XCORE vdd 0 en vref vfb vout pg ib_ea ib_aux vout en kalreg_core
XPASS vdd 0 en pg vout ib_min kalreg_pass
XDIV vout vfbd 0 kalreg_divider
XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
XMON vdd 0 en vref pg run kalreg_supply_monitor
XCIEA ib_ea 0 cparasitic c=30f
XCIAUX ib_aux 0 cparasitic c=30f
XCIMIN ib_min 0 cparasitic c=60f
XCRUN run 0 cparasitic c=30f
XTILE vout load 0 tile_load
ILOAD load 0 dc {iload}
RLEAK load 0 1meg
VAC vfb vfbd dc 0 ac 1
.param vhold = 0.9 rhold = 1e15
VHOLD vh 0 dc {vhold}
RHOLD vout vh {rhold}

* OPERATING POINT
.include benches/op_hints_open.spice

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "core_gain: the operating point does not regulate, no gain written"
  quit 1
end
set vop = "$&vout_op"

* VOUT PINNED AT ITS OPERATING POINT
alterparam vhold = $vop
alterparam rhold = 1m
reset
op
let pgop = v(pg)
echo "pg_op_v = $&pgop"
let held = v(vout) - $vop
if abs(held) gt 1e-6
  echo "core_gain: VOUT moved when it was pinned, no gain written"
  quit 1
end

* A second solve that starts from the first one skips gmin and source
* stepping and falls back to a transient, so each analysis starts afresh.
reset
ac dec 10 0.1 1e6
let h = v(pg)/v(vfb)
write gain.raw h
.endc
.end
