kalreg bias start-up
.include cells/kalreg_bias.spice

.param ramp = 0
.param ramp_time = 1u

* SUPPLY AND ENABLE
* The enable source sits on top of the supply. With ramp = 0 the supply holds
* and EN steps at 1 us. With ramp = 1 the supply ramps from 1 us over
* ramp_time and the enable step is zero, so EN is tied to the supply.
VSUPPLY supply 0 PULSE({vdd*(1-ramp)} {vdd} 1u {10n+ramp*(ramp_time-10n)} 10n 1 2)
RSUPPLY supply vdd 0.2
VENABLE enable_drive supply PULSE({-vdd*(1-ramp)} 0 1u 10n 10n 1 2)
RENABLE enable_drive en 1k

* BLOCK AND LOADS
XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
VMEAS ea_diode ib_ea 0
XLOADEA ea_diode ea_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1
VAUX aux_diode ib_aux 0
XLOADAUX aux_diode aux_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1
VMIN min_diode ib_min 0
XLOADMIN min_diode min_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1

.save v(en) v(vdd) i(vmeas) i(vaux) i(vmin) i(vsupply)

.control
set num_threads=1

* EN EDGE
tran 5n 10u
let iref = -i(vmeas)
let en = v(en)
* plain vector names in the raw files
settype notype iref en
write bias_en.raw iref en

* CURRENTS AT THE END OF THE EN RUN
let last = length(iref) - 1
let ib_ea_ua = 1e6 * iref[last]
let ib_aux_ua = -1e6 * i(vaux)[last]
let ib_min_ua = -1e6 * i(vmin)[last]
let ibias_ua = -1e6 * i(vsupply)[last] - ib_ea_ua - ib_aux_ua - ib_min_ua
if (ib_ea_ua > 0) & (ib_aux_ua > 0) & (ib_min_ua > 0) & (ibias_ua > 0)
  echo ibias_ua = $&ibias_ua
  echo ib_ea_ua = $&ib_ea_ua
  echo ib_aux_ua = $&ib_aux_ua
  echo ib_min_ua = $&ib_min_ua
else
  echo bias: the EN run ended without valid output currents
end

* SUPPLY RAMPS
* The row is judged on a 1 us ramp. The 10 us ramp is printed on its own,
* because the block needs 0.68 to 0.83 V of supply and that part of a 10 us
* ramp alone takes longer than the 5 us allowed.
alterparam ramp = 1
reset
tran 5n 10u
let iref = -i(vmeas)
let vdd = v(vdd)
settype notype iref vdd
write bias_ramp.raw iref vdd

alterparam ramp_time = 10u
reset
tran 5n 25u
let iref = -i(vmeas)
let vdd = v(vdd)
settype notype iref vdd
write bias_ramp10.raw iref vdd
.endc

.end
