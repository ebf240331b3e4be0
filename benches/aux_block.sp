kalreg aux block: slope gain, time constant and threshold
.include cells/kalreg_bias.spice
.include cells/kalreg_aux.spice

* SUPPLY, ENABLE AND BIAS
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VENS ens 0 pwl(0 0 1u 0 1.01u {vdd})
REN ens en 1k
XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
XLOADEA ib_ea ib_ea 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLOADMIN ib_min ib_min 0 0 sg13_lv_nmos w=2u l=1u ng=1
VIB ib_aux ib 0
VIDD vdd vdd_aux 0
XAUX vdd_aux 0 vout pg ib kalreg_aux

* OUTPUT RAMPS
* 10 mV/ns down at 10 us and up at 12 us, 5 mV/ns at 14 and 16 us, 3 mV/ns
* at 18 and 20 us. The 10 mV/ns ramps give the slope gain and the time
* constant, and the line through the 3 and 5 mV/ns currents gives the
* turn-on threshold.
VOUTS vo 0 pwl(0 0.9 10u 0.9 10.06u 0.3 12u 0.3 12.06u 0.9 14u 0.9 14.1u 0.4 16u 0.4 16.1u 0.9
+ 18u 0.9 18.15u 0.45 20u 0.45 20.15u 0.9)
ROUT vo vout 10

* PG held at 0.55 V, the middle of the gate travel at slow
VPG pgs 0 0.55
VIPG pgs pg 0

.options abstol=1e-14
.save i(vipg) i(vidd) i(vib) v(vsup)

.control
set num_threads=1

* RAMPS
tran 0.1n 22u 0 1n
let isink = i(vipg)
let ipush = -i(vipg)
let iabs = abs(i(vipg))
let iaux = i(vidd) + i(vib)

* A failed measure keeps the value it had, so every one starts at -1.
let i_rest = -1
let i_s10 = -1
let i_p10 = -1
let i_s5 = -1
let i_p5 = -1
let i_s3 = -1
let i_p3 = -1
let t_s63 = -1
let t_p63 = -1
let linger1 = -1
let linger2 = -1
let linger3 = -1
let linger4 = -1
let linger5 = -1
let linger6 = -1
meas tran i_rest avg iaux from=9u to=9.9u
meas tran i_s10 avg isink from=10.055u to=10.06u
meas tran i_p10 avg ipush from=12.055u to=12.06u
meas tran i_s5 avg isink from=14.095u to=14.1u
meas tran i_p5 avg ipush from=16.095u to=16.1u
meas tran i_s3 avg isink from=18.145u to=18.15u
meas tran i_p3 avg ipush from=20.145u to=20.15u
meas tran linger1 max iabs from=10.16u to=11.9u
meas tran linger2 max iabs from=12.16u to=13.9u
meas tran linger3 max iabs from=14.2u to=15.9u
meas tran linger4 max iabs from=16.2u to=17.9u
meas tran linger5 max iabs from=18.25u to=19.9u
meas tran linger6 max iabs from=20.25u to=21.9u

* A first-order lag answers a ramp with 63 % of its end current after one
* time constant, so that time, counted from the start of the ramp, is taken
* as the time constant. It includes the delay through the dead zone.
let lvl = 0.632 * i_s10
meas tran t_s63 when isink=$&lvl rise=1 from=10u to=10.06u
let lvl = 0.632 * i_p10
meas tran t_p63 when ipush=$&lvl rise=1 from=12u to=12.06u

* RAMP FIGURES
if (i_s10 > i_s5) & (i_p10 > i_p5) & (i_s5 > i_s3) & (i_p5 > i_p3) & (i_s3 >= 0) & (i_p3 >= 0)
  let g_sink_pf = 1e12 * i_s10 / 10e6
  let g_push_pf = 1e12 * i_p10 / 10e6
  let thr_sink_mv_ns = 5 - 2 * i_s5 / (i_s5 - i_s3)
  let thr_push_mv_ns = 5 - 2 * i_p5 / (i_p5 - i_p3)
  echo g_sink_pf = $&g_sink_pf
  echo g_push_pf = $&g_push_pf
  echo thr_sink_mv_ns = $&thr_sink_mv_ns
  echo thr_push_mv_ns = $&thr_push_mv_ns
else
  echo aux_block: no current into PG on a ramp, or less on the faster one
end
if (t_s63 > 10u) & (t_p63 > 12u)
  let tau_sink_ns = 1e9 * (t_s63 - 10u)
  let tau_push_ns = 1e9 * (t_p63 - 12u)
  echo tau_sink_ns = $&tau_sink_ns
  echo tau_push_ns = $&tau_push_ns
else
  echo aux_block: the 10 mV/ns response never reached 63 % of its end value
end
let linger = linger1
if linger2 > linger
  let linger = linger2
end
if linger3 > linger
  let linger = linger3
end
if linger4 > linger
  let linger = linger4
end
if linger5 > linger
  let linger = linger5
end
if linger6 > linger
  let linger = linger6
end
if (linger1 >= 0) & (linger2 >= 0) & (linger3 >= 0) & (linger4 >= 0) & (linger5 >= 0) & (linger6 >= 0)
  let linger_na = 1e9 * linger
  echo linger_na = $&linger_na
else
  echo aux_block: no current after a ramp
end
if i_rest > 1e-6
  let idd_ua = 1e6 * i_rest
  echo idd_ua = $&idd_ua
else
  echo aux_block: no supply current at rest
end

.endc

.end
