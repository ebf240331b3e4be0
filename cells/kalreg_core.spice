* kalreg_core
.include kalreg_ea.spice
.include kalreg_miller.spice
.include kalreg_aux.spice

.subckt kalreg_core VDD VSS EN VREF VFB VOUT PG IB_EA IB_AUX

XEA   VDD VSS EN VREF VFB PG IB_EA kalreg_ea
XMIL  PG VOUT kalreg_miller
XAUX  VDD VSS VOUT PG IB_AUX kalreg_aux

* WIRE LOADS
XCPG  PG    VSS cparasitic c=30f  ; amplifier, Miller and aux taps
XCOUT VOUT  VSS cparasitic c=20f  ; sense and Miller plates to the output pin
XCFB  VFB   VSS cparasitic c=5f
XCREF VREF  VSS cparasitic c=5f

.ends kalreg_core
