* kalreg noise: output noise density at 0.1 and 20 mA
.include cells/kalreg.spice
.include benches/tile_load.spice

* SUPPLY, REFERENCE, ENABLE
* the reference and its 10 kohm are kept noiseless, so the figure is the regulator's own
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VREFS vrefs 0 dc 0.75 ac 1
RREF vrefs vref 10k noisy=0
VENS ens 0 {vdd}
REN ens en 1k

XDUT vdd 0 vref en vout kalreg
XTILE vout load 0 tile_load
ILOAD load 0 dc 100u
RLEAK load 0 1meg

* OPERATING POINT
* gmin and source stepping fail from a cold start on the bias loop and the
* monitor's latch, and ngspice's transient fallback would then pick the state.
.nodeset v(vout)=0.9 v(xdut.vfb)=0.75 v(xdut.pg)={vdd-0.35}
.nodeset v(xdut.xbias.nbias)=0.24 v(xdut.xbias.pbias)={vdd-0.49} v(xdut.xbias.pcascode)={vdd-0.63}
.nodeset v(xdut.xmon.hold)=0 v(xdut.xmon.hold_n)={vdd} v(xdut.xmon.in_range)={vdd} v(xdut.xmon.mid)=0
.nodeset v(xdut.xmon.tap)={0.742*vdd} v(xdut.xmon.out)=0.5 v(xdut.xmon.common)=0.49 v(xdut.xmon.ref_drain)={vdd-0.38}
.nodeset v(xdut.xmon.t1)={0.935*vdd} v(xdut.xmon.t2)={0.871*vdd} v(xdut.xmon.t3)={0.807*vdd} v(xdut.xmon.b1)={0.678*vdd} v(xdut.xmon.b2)={0.613*vdd}
.nodeset v(xdut.xmon.b3)={0.549*vdd} v(xdut.xmon.b4)={0.484*vdd} v(xdut.xmon.b5)={0.420*vdd} v(xdut.xmon.b6)={0.355*vdd} v(xdut.xmon.b7)={0.291*vdd}
.nodeset v(xdut.xmon.b8)={0.226*vdd} v(xdut.xmon.b9)={0.162*vdd} v(xdut.xmon.b10)={0.097*vdd} v(xdut.xmon.hys)={0.033*vdd}
.nodeset v(xdut.xcore.xea.fa)={vdd-0.4} v(xdut.xcore.xea.fb)={vdd-0.4} v(xdut.xcore.xea.sp)=0.5 v(xdut.xcore.xea.sn)=0.5

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "noise: the operating point does not regulate, no density written"
  quit 1
end
noise v(vout) vrefs dec 20 10 1meg
setplot previous
write noise_light.raw onoise_spectrum

alter iload dc = 20m
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
if abs(vout_op - 0.9) gt 0.045
  echo "noise: the operating point does not regulate at 20 mA, no density written"
  quit 1
end
noise v(vout) vrefs dec 20 10 1meg
setplot previous
write noise_heavy.raw onoise_spectrum
.endc
.end
