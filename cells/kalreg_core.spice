* kalreg_core
.include kalreg_ea.spice
.include kalreg_miller.spice
.include kalreg_aux.spice

.subckt kalreg_core VDD VSS EN VREF VFB VOUT PG IB_EA IB_AUX

XEA   VDD VSS EN VREF VFB PG IB_EA kalreg_ea
XMIL  PG VOUT kalreg_miller
XAUX  VDD VSS VOUT PG IB_AUX kalreg_aux

.ends kalreg_core
