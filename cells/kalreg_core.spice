* kalreg_core
.include kalreg_ea.spice
.include kalreg_miller.spice
.include kalreg_aux.spice
.include kalreg_large_error.spice

* VDIS is the drain of the large-error path's discharge device. kalreg ties
* it to VOUT, and the aux-on loop bench to the true output while it moves
* the core's VOUT port apart, because VOUT here reaches only capacitors.
* RUN comes from the supply monitor, high once it has released PG. The
* large-error path's soft start times from its rising edge.
.subckt kalreg_core VDD VSS EN VREF VFB VOUT PG IB_EA IB_AUX VDIS RUN

XEA   VDD VSS EN VREF VFB PG IB_EA fb na vbp kalreg_ea
XLE   VDD VSS RUN IB_EA vbp fb na PG VDIS kalreg_large_error
XMIL  PG VOUT kalreg_miller
XAUX  VDD VSS VOUT PG IB_AUX kalreg_aux

* The lead capacitor adds the output's slope to NA, the copy of the first
* fold current that the class-AB boost and the large-error path compare. A
* rising output then turns the pull-down boost and path off before the fold
* node has come back from its clamp, so the recovery from a load step passes
* its level by a few mV only, and a falling output turns them on sooner. At
* rest both comparisons are off, so the small-signal loop does not see it.
XCNA  na   VOUT cap_cmim w=5.8u l=5.8u  ; 50 fF, 100 fF left VOUT 14 mV short at a release 200 ns after the step

.ends kalreg_core
