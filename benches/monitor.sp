kalreg supply monitor on a 10 us supply ramp with EN tied high
.include cells/kalreg_supply_monitor.spice

* SUPPLY RAMP, REFERENCE, ENABLE
VSUP vsup 0 pwl(0 0 10u {vdd} 15u {vdd})
RSUP vsup supply 0.2
VIDD supply vdd 0
VREFS vrefs 0 0.75
RREF vrefs vref 10k
REN vsup en 1k
XMON vdd 0 en vref pg run kalreg_supply_monitor

* AMPLIFIER SINK ON PG
ISINK 0 sink_gate 20u
XMSD sink_gate sink_gate 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMS pg sink_gate 0 0 sg13_lv_nmos w=2u l=1u ng=1
XCPG pg 0 cap_cmim w=44.72u l=44.72u

* LEAKAGE COPY
* A second monitor sits at a steady supply with PG forced to 0.6 V, so the
* operating point gives its released leakage without touching the ramp.
VLSUP leak_vdd 0 {vdd}
RLEN leak_vdd leak_en 1k
RLREF vrefs leak_vref 10k
XLEAK leak_vdd 0 leak_en leak_vref leak_pg leak_run kalreg_supply_monitor
VLPG leak_force 0 0.6
VLMEAS leak_force leak_pg 0

.save v(vdd) v(pg) i(vidd) i(vlmeas)

.control
set num_threads=1

* RELEASED LEAKAGE
op
let leak_na = 1e9 * abs(i(vlmeas))
echo leak_na = $&leak_na

* RAMP
tran 10n 15u
let vdd = v(vdd)
let pg = v(pg)
* plain vector names in the raw file
settype notype vdd pg
write monitor.raw vdd pg

* A failed measure keeps the value it had, so every one starts at -1.
let gap = vdd - pg
let t_low = -1
let t_high = -1
let t_release = -1
let t_hold = -1
let hold_drop = -1
let release_v = -1
let hold_from_v = -1
let final_gap = -1
let imon = -1
meas tran t_low when vdd=0.5 rise=1
meas tran t_high when vdd=0.95 rise=1
meas tran hold_drop max gap from=t_low to=t_high
meas tran t_hold when gap=0.05 fall=last to=t_high
meas tran hold_from_v find vdd at=t_hold
meas tran t_release when gap=0.1 rise=last
meas tran release_v find vdd at=t_release
meas tran final_gap find gap at=14.9u
meas tran imon find i(vidd) at=14.9u

* FIGURES
let hold_drop_mv = 1000 * hold_drop
let imon_ua = 1e6 * imon
if (t_high > 0) & (hold_drop > 0)
  echo hold_drop_mv = $&hold_drop_mv
else
  echo monitor: no hold window in the ramp
end
if (t_hold > 0) & (hold_from_v > 0)
  echo hold_from_v = $&hold_from_v
else
  echo monitor: PG never came within 50 mV of VDD
end
if (t_release > t_high) & (final_gap > 0.1) & (release_v > 0)
  echo release_v = $&release_v
else
  echo monitor: PG was not released above 0.95 V
end
if imon_ua > 0
  echo imon_ua = $&imon_ua
else
  echo monitor: no supply current at the end of the ramp
end
.endc

.end
