* kalreg dc_points: output at 0.1, 2 and 20 mA from operating points
.include benches/regulator_flat.spice
.include benches/tile_load.spice

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 {vdd}
REN ens en 1k

XTILE vout load 0 tile_load
.param ipoint = 100u
ILOAD load 0 dc {ipoint}
RLEAK load 0 1meg

* OPERATING POINT
.include benches/op_hints_open.spice

.control
set num_threads=1
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
alterparam ipoint = 2m
reset
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
alterparam ipoint = 20m
reset
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
.endc
.end
