* op_hints_open: node sets and shunts for the operating point of decks that hold the blocks of kalreg at the top
* gmin and source stepping fail from a cold start on the bias loop and the
* monitor's latch, and ngspice's transient fallback would then pick the state.
* The 100 Gohm shunts give the rppd chains' inner nodes a path during gmin
* stepping; they move VOUT by under 0.1 mV.
.option rshunt=1e11
.nodeset v(vout)=0.9 v(vfb)=0.75 v(pg)={vdd-0.35}
.nodeset v(xbias.nbias)=0.24 v(xbias.pbias)={vdd-0.49} v(xbias.pcascode)={vdd-0.63}
.nodeset v(xmon.hold)=0 v(run)={vdd} v(xmon.in_range)={vdd} v(xmon.mid)=0
.nodeset v(xmon.tap)={0.742*vdd} v(xmon.out)=0.5 v(xmon.common)=0.49 v(xmon.ref_drain)={vdd-0.38}
.nodeset v(xmon.t1)={0.935*vdd} v(xmon.t2)={0.871*vdd} v(xmon.t3)={0.807*vdd} v(xmon.b1)={0.678*vdd} v(xmon.b2)={0.613*vdd}
.nodeset v(xmon.b3)={0.549*vdd} v(xmon.b4)={0.484*vdd} v(xmon.b5)={0.420*vdd} v(xmon.b6)={0.355*vdd} v(xmon.b7)={0.291*vdd}
.nodeset v(xmon.b8)={0.226*vdd} v(xmon.b9)={0.162*vdd} v(xmon.b10)={0.097*vdd} v(xmon.hys)={0.033*vdd}
.nodeset v(xcore.xea.fa)={vdd-0.4} v(xcore.fb)={vdd-0.4} v(xcore.xea.sp)=0.5 v(xcore.xea.sn)=0.5
.nodeset v(xcore.xea.kd)=0 v(xcore.xea.ku)={vdd} v(xcore.na)=0.25 v(xcore.xea.nd)=0.28
.nodeset v(xcore.xaux.gn)=0 v(xcore.xaux.gp)={vdd} v(xcore.xaux.gs)=0 v(xcore.xaux.cc)=0 v(xcore.xaux.cb)={vdd} v(xcore.xaux.midn)={vdd} v(xcore.xaux.mo)={vdd}
.nodeset v(xcore.xea.kcs)=0 v(xcore.xea.kps)={vdd} v(xcore.xea.kds)=0 v(xcore.xea.kus)={vdd} v(xcore.xea.vlimn)=0.2 v(xcore.xea.vlimp)={vdd-0.3}
.nodeset v(xcore.xle.tb)=0 v(xcore.xle.ub)={vdd} v(xcore.xle.dg)=0 v(xcore.xle.hold)={vdd} v(xcore.xle.ready_n)=0 v(xcore.xle.run_n)=0 v(xcore.xea.cr)={vdd-0.33} v(xcore.xea.vcl)={vdd-0.8}
