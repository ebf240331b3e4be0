* kalreg startup: enable edge into a resistive load of 20 mA, then 0.1 mA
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

* resistive load, so the output sits at ground before enable
RL load 0 45

* The disabled operating point has many nodes between off devices, and gmin
* stepping needs the 100 Gohm shunts there as in the AC benches.
.option rshunt=1e11

.control
set num_threads=1

* DISABLED, NO LOAD
* EN stays low for this first microsecond. Only the output discharge holds
* VOUT down against the pass array's leakage here.
alter RL 1e9
save v(vout) v(en)
tran 5n 0.9u
let vout = v(vout)
let en = v(en)
write startup_off.raw vout en
alter RL 45

tran 5n 16u
let vout = v(vout)
let en = v(en)
write startup_heavy.raw vout en
alter RL 9k
tran 5n 16u
let vout = v(vout)
let en = v(en)
write startup_light.raw vout en
.endc
.end
