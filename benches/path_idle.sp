* kalreg path_idle: load of the large-error path on PG at rest
.include cells/kalreg_bias.spice
.include cells/kalreg_ea.spice
.include cells/kalreg_large_error.spice

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2

* AMPLIFIER AT BALANCE
* Both inputs sit on one node, so the fold currents are equal, as the loop
* holds them at rest. The amplifier's own output is held apart from the
* path's, at the same voltage, so only the path's current is read.
XBIAS vdd 0 vdd ib_ea ib_aux ib_min kalreg_bias
XLOADAUX ib_aux ib_aux 0 0 sg13_lv_nmos w=1u l=4u ng=1
XLOADMIN ib_min ib_min 0 0 sg13_lv_nmos w=2u l=1u ng=1
VIN vin 0 0.75
XEA vdd 0 vdd vin vin eaout ib_ea fb na vbp kalreg_ea
VEAOUT eaout 0 {pg}
XPATH vdd 0 vdd ib_ea vbp fb na pathpg vout kalreg_large_error
VPATH pathpg 0 {pg}
VOUTS vout 0 0.9
.param pg = 0.55

.options abstol=1e-14
.save i(vpath) v(vsup) v(fb) v(na)

.control
set num_threads=1
* IDLE
* The operating point must be the biased one, with both fold copies on.
op
let na_on = v(na)
let top = v(vsup) - 0.125
set pg_top = $&top
if na_on < 0.1
  echo path_idle: the amplifier is not biased at its operating point
else
  dc VPATH 0.4 1.2 0.005
  let g_pg = abs(deriv(i(vpath)))
  let i_pg = abs(i(vpath))
  let g_max = -1
  let i_max = -1
  meas dc g_max max g_pg from=0.4 to=$pg_top
  meas dc i_max max i_pg from=0.4 to=$pg_top
  if (g_max >= 0) & (i_max >= 0)
    let g_path_ns = 1e9 * g_max
    let i_path_na = 1e9 * i_max
    echo g_path_ns = $&g_path_ns
    echo i_path_na = $&i_path_na
  else
    echo path_idle: no idle sweep of PG
  end
end
.endc

.end
