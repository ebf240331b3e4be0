* regulator_flat: the blocks of kalreg placed in the deck itself
* signoff renames node sets on the core's inner nets to their extracted names
* only one instance below the deck, so benches that set them hold the blocks
* here and not inside an instance of kalreg. The lines match the kalreg
* subcircuit, which a test compares.
.include cells/kalreg_core.spice
.include cells/kalreg_pass.spice
.include cells/kalreg_divider.spice
.include cells/kalreg_bias.spice
.include cells/kalreg_supply_monitor.spice

XCORE vdd 0 en vref vfb vout pg ib_ea ib_aux vout run kalreg_core
XPASS vdd 0 en pg vout ib_min kalreg_pass
XDIV  vout vfb 0 kalreg_divider
XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
XMON  vdd 0 en vref pg run kalreg_supply_monitor
XCIEA ib_ea 0 cparasitic c=30f
XCIAUX ib_aux 0 cparasitic c=30f
XCIMIN ib_min 0 cparasitic c=60f
XCRUN run 0 cparasitic c=30f
