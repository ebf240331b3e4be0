* kalreg dc: output and supply current on load plateaus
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

* LOAD PLATEAUS
* 0, 0.1, 2 and 20 mA, 15 us each after start-up
VIL load ild 0
ILOAD ild 0 pwl(0 0 20u 0 20.01u 100u 35u 100u 35.01u 2m 50u 2m 50.01u 20m)
RLEAK load 0 1meg

* The disabled operating point has many nodes between off devices, and gmin
* stepping needs the 100 Gohm shunts there, as in the startup bench.
.option rshunt=1e11

.control
set num_threads=1
save v(vout) i(vil) i(vsup)
tran 10n 65u
let vout = v(vout)
let iload = i(vil)
let idd = -i(vsup)
write dc.raw vout iload idd
.endc
.end
