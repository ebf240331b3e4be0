* kalreg step_train: 1 <-> 20 mA load steps every 1 us, 10 ns edges
.include cells/kalreg.spice
.include benches/tile_load.spice

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 pwl(0 0 1u 0 1.01u {vdd})
REN ens en 1k

XDUT vdd 0 vref en vout kalreg
XTILE vout load 0 tile_load

* LOAD TRAIN
* 1 mA from 8 us, then thirteen edges from 20 us, one every 1 us, and a last
* 20 mA plateau of 8 us for the heavy-load DC level
VIL load ild 0
ILOAD ild 0 pwl(0 0 8u 0 8.01u 1m 20u 1m
+ 20.01u 20m 21u 20m 21.01u 1m 22u 1m 22.01u 20m 23u 20m 23.01u 1m
+ 24u 1m 24.01u 20m 25u 20m 25.01u 1m 26u 1m 26.01u 20m 27u 20m 27.01u 1m
+ 28u 1m 28.01u 20m 29u 20m 29.01u 1m 30u 1m 30.01u 20m 31u 20m 31.01u 1m
+ 32u 1m 32.01u 20m)
RLEAK load 0 1meg

* The disabled operating point has many nodes between off devices, and gmin
* stepping needs the 100 Gohm shunts there, as in the startup bench.
.option rshunt=1e11

.control
set num_threads=1
save v(vout) i(vil)
tran 1n 40u
let vout = v(vout)
let iload = i(vil)
write step_train.raw vout iload
.endc
.end
