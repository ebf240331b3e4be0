* kalreg step_edge: {ilo} to {ihi} and back with {edge} edges
.include cells/kalreg.spice
.include benches/tile_load.spice
.param ilo=1m ihi=20m edge=10n

* SUPPLY, REFERENCE, ENABLE
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 0.75
RREF vrefs vref 10k
VENS ens 0 pwl(0 0 1u 0 1.01u {vdd})
REN ens en 1k

XDUT vdd 0 vref en vout kalreg
XTILE vout load 0 tile_load

* LOAD STEP
* the base load is applied after start-up, because a current source
* that is on before enable pulls the output below ground
* every level holds for 15 us after its edge ends, so that a 10 us edge
* settles before the next one, and the run ends 15 us after the last edge
* signoff sim --at redefines ilo, ihi and edge after this deck, and ngspice
* takes a parameter's last definition everywhere, so tfall and tstop follow it
.param trise=28u tfall={trise+edge+15u}
.csparam tstop={tfall+edge+15u}
VIL load ild 0
ILOAD ild 0 pwl(0 0 12u 0 12.01u {ilo} {trise} {ilo} {trise+edge} {ihi} {tfall} {ihi} {tfall+edge} {ilo})
RLEAK load 0 1meg

* The disabled operating point has many nodes between off devices, and gmin
* stepping needs the 100 Gohm shunts there, as in the startup bench.
.option rshunt=1e11

.control
set num_threads=1
save v(vout) i(vil)
* steps held to 5 ns, as in the step_slow deck
tran 1n $&tstop 0 5n
let vout = v(vout)
let iload = i(vil)
write step_edge.raw vout iload
.endc
.end
