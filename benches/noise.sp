* kalreg noise: output noise density at 0.1 and 20 mA
.include benches/regulator_flat.spice
.include benches/tile_load.spice

* SUPPLY, REFERENCE, ENABLE
* the reference and its 10 kohm are kept noiseless, so the figure is the regulator's own
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 dc 0.75 ac 1
RREF vrefs vref 10k noisy=0
VENS ens 0 {vdd}
REN ens en 1k

XTILE vout load 0 tile_load
.param inoise = 100u
ILOAD load 0 dc {inoise}
RLEAK load 0 1meg

* OPERATING POINT
.include benches/op_hints_open.spice

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "noise: the operating point does not regulate, no density written"
  quit 1
end
reset
noise v(vout) vrefs dec 20 10 1meg
setplot previous
write noise_light.raw onoise_spectrum

alterparam inoise = 20m
reset
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "noise: the operating point does not regulate at 20 mA, no density written"
  quit 1
end
reset
noise v(vout) vrefs dec 20 10 1meg
setplot previous
write noise_heavy.raw onoise_spectrum
.endc
.end
