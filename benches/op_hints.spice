* op_hints: node sets and shunts for the operating point of decks that hold kalreg as xdut
* gmin and source stepping fail from a cold start on the bias loop and the
* monitor's latch, and ngspice's transient fallback would then pick the state.
* The 100 Gohm shunts give the rppd chains' inner nodes a path during gmin
* stepping; they move VOUT by under 0.1 mV.
.option rshunt=1e11
.nodeset v(vout)=0.9 v(xdut.vfb)=0.75 v(xdut.pg)={vdd-0.35}
.nodeset v(xdut.xbias.nbias)=0.24 v(xdut.xbias.pbias)={vdd-0.49} v(xdut.xbias.pcascode)={vdd-0.63}
.nodeset v(xdut.xmon.hold)=0 v(xdut.xmon.hold_n)={vdd} v(xdut.xmon.in_range)={vdd} v(xdut.xmon.mid)=0
.nodeset v(xdut.xmon.tap)={0.742*vdd} v(xdut.xmon.out)=0.5 v(xdut.xmon.common)=0.49 v(xdut.xmon.ref_drain)={vdd-0.38}
.nodeset v(xdut.xmon.t1)={0.935*vdd} v(xdut.xmon.t2)={0.871*vdd} v(xdut.xmon.t3)={0.807*vdd} v(xdut.xmon.b1)={0.678*vdd} v(xdut.xmon.b2)={0.613*vdd}
.nodeset v(xdut.xmon.b3)={0.549*vdd} v(xdut.xmon.b4)={0.484*vdd} v(xdut.xmon.b5)={0.420*vdd} v(xdut.xmon.b6)={0.355*vdd} v(xdut.xmon.b7)={0.291*vdd}
.nodeset v(xdut.xmon.b8)={0.226*vdd} v(xdut.xmon.b9)={0.162*vdd} v(xdut.xmon.b10)={0.097*vdd} v(xdut.xmon.hys)={0.033*vdd}
.nodeset v(xdut.xcore.xea.fa)={vdd-0.4} v(xdut.xcore.xea.fb)={vdd-0.4} v(xdut.xcore.xea.sp)=0.5 v(xdut.xcore.xea.sn)=0.5
.nodeset v(xdut.xcore.xea.kd)=0 v(xdut.xcore.xea.ku)={vdd} v(xdut.xcore.xea.na)=0.25 v(xdut.xcore.xea.nd)=0.28
.nodeset v(xdut.xcore.xaux.gn)=0 v(xdut.xcore.xaux.gp)={vdd} v(xdut.xcore.xaux.gs)=0 v(xdut.xcore.xaux.cc)=0 v(xdut.xcore.xaux.cb)={vdd} v(xdut.xcore.xaux.midn)={vdd} v(xdut.xcore.xaux.mo)={vdd}
.nodeset v(xdut.xcore.xea.kcs)=0 v(xdut.xcore.xea.kps)={vdd} v(xdut.xcore.xea.kds)=0 v(xdut.xcore.xea.kus)={vdd} v(xdut.xcore.xea.vlimn)=0.2 v(xdut.xcore.xea.vlimp)={vdd-0.3}
