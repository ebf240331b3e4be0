* kalreg psrr: supply rejection at 20 mA
.include benches/regulator_flat.spice
.include benches/tile_load.spice

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 dc {vdd} ac 1
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 {vdd}
REN ens en 1k

XTILE vout load 0 tile_load
ILOAD load 0 dc 20m
RLEAK load 0 1meg

* OPERATING POINT
.include benches/op_hints_open.spice

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "psrr: the operating point does not regulate, no response written"
  quit 1
end
reset
ac dec 20 1k 100meg
let vout = v(vout)
let vdd = v(vdd)
write psrr.raw vout vdd
.endc
.end
