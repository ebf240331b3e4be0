* kalreg
.include kalreg_core.spice
.include kalreg_pass.spice
.include kalreg_divider.spice
.include kalreg_bias.spice
.include kalreg_supply_monitor.spice

.subckt kalreg VDD VSS VREF EN VOUT
XCORE VDD VSS EN VREF VFB VOUT PG IB_EA IB_AUX VOUT RUN kalreg_core
XPASS VDD VSS EN PG VOUT IB_MIN kalreg_pass
XDIV  VOUT VFB VSS kalreg_divider
XBIAS VDD VSS EN IB_EA IB_AUX IB_MIN kalreg_bias
XMON  VDD VSS EN VREF PG RUN kalreg_supply_monitor

* bias routes from the bias block to the core and the pass array
XCIEA IB_EA VSS cparasitic c=30f
XCIAUX IB_AUX VSS cparasitic c=30f
XCIMIN IB_MIN VSS cparasitic c=60f
* the supply monitor's release to the core
XCRUN RUN VSS cparasitic c=30f
.ends kalreg
