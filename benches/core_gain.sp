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
* VAC drives the amplifier input in series with the divider, so the loop stays
* closed at DC, and 1 F holds VOUT in AC. With VOUT free the pass device's gain
* would multiply the small current that PG feeds into its gate.
XCORE vdd 0 en vref vfb vout pg ib_ea ib_aux kalreg_core
XPASS vdd 0 en pg vout ib_min kalreg_pass
XDIV vout vfbd 0 kalreg_divider
XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
XMON vdd 0 en vref pg kalreg_supply_monitor
XCIEA ib_ea 0 cparasitic c=30f
XCIAUX ib_aux 0 cparasitic c=30f
XCIMIN ib_min 0 cparasitic c=60f
XTILE vout load 0 tile_load
ILOAD load 0 dc {iload}
RLEAK load 0 1meg
VAC vfb vfbd dc 0 ac 1
CHOLD vout 0 1

* OPERATING POINT
.include benches/op_hints_open.spice

.control
set num_threads=1
op
let pgop = v(pg)
echo "pg_op_v = $&pgop"

* A second solve that starts from the first one skips gmin and source
* stepping and falls back to a transient, so each analysis starts afresh.
reset
ac dec 10 0.1 1e6
let h = v(pg)/v(vfb)
write gain.raw h
.endc
.end
