kalreg aux idle: load of the aux on PG at rest
.include cells/kalreg_bias.spice
.include cells/kalreg_aux.spice

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2

* BLOCK AT REST
* EN tied high, so that an operating point and a DC sweep of PG give the
* idle load.
XBIAS2 vdd 0 vdd idle_ib_ea idle_ib_aux idle_ib_min kalreg_bias
XLOADEA2 idle_ib_ea idle_ib_ea 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLOADMIN2 idle_ib_min idle_ib_min 0 0 sg13_lv_nmos w=2u l=1u ng=1
VIB2 idle_ib_aux idle_ib 0
XIDLE vdd 0 idle_vout idle_pg idle_ib kalreg_aux
VOUT2 idle_vout 0 0.9
VPG2 idle_pg 0 0.55

.options abstol=1e-14
.save i(vpg2) i(vib2) v(vsup)

.control
set num_threads=1
* IDLE
* The operating point of the copy must be the biased one.
op
let ib_on = i(vib2)
let top = v(vsup) - 0.125
set pg_top = $&top
if ib_on < 0.5e-6
  echo aux_block: the idle copy is not biased at its operating point
else
  dc VPG2 0.4 1.2 0.005
  let g_pg = abs(deriv(i(vpg2)))
  let i_pg = abs(i(vpg2))
  let g_max = -1
  let i_max = -1
  meas dc g_max max g_pg from=0.4 to=$pg_top
  meas dc i_max max i_pg from=0.4 to=$pg_top
  if (g_max >= 0) & (i_max >= 0)
    let g_idle_ns = 1e9 * g_max
    let i_idle_na = 1e9 * i_max
    echo g_idle_ns = $&g_idle_ns
    echo i_idle_na = $&i_idle_na
  else
    echo aux_block: no idle sweep of PG
  end
end
.endc

.end
