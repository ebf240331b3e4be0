kalreg core: amplifier gain at PG with the aux loop connected
.include cells/kalreg_core.spice
.include cells/kalreg_pass.spice
.include cells/kalreg_divider.spice
.include cells/kalreg_bias.spice
.include cells/kalreg_supply_monitor.spice

* SUPPLY, REFERENCE AND ENABLE
VSUP vsup 0 {vdd}
RSUP vsup VDD 0.2
VREFS vrefs 0 0.75
RREF vrefs VREF 10k
VENS ens 0 {vdd}
REN ens EN 1k

* BIAS AND SUPPLY MONITOR
XBIAS VDD 0 EN IB_EA IB_AUX IB_MIN kalreg_bias
XMON VDD 0 EN VREF PG kalreg_supply_monitor

* CORE, PASS DEVICE AND DIVIDER
XCORE VDD 0 EN VREF VFB VOUT PG IB_EA IB_AUX kalreg_core
XPASS VDD 0 EN PG VOUT IB_MIN kalreg_pass
XDIV VOUT vfbd 0 kalreg_divider
ILOAD VOUT 0 {iload}

* LOOP BROKEN FOR AC
* The 1 GH inductor closes the loop at DC so the operating point is the
* regulating one, and the 1 F capacitor drives the amplifier input in AC.
* VOUT is held in AC by 1 F. Otherwise the pass device, with its gain into
* the current-source load, multiplies the small current that its gate draws
* from PG, and the figure no longer describes the amplifier.
LDC vfbd VFB 1e9
CAC vin VFB 1
VAC vin 0 dc 0 ac 1
CHOLD VOUT 0 1

* The operating point of the AC run failed at slow_cold without these, and
* ngspice's transient fallback then left the amplifier off.
.nodeset v(VOUT)=0.9 v(VFB)=0.75 v(PG)={vdd-0.4}

.save v(PG) v(VFB) v(VOUT)
.control
set num_threads=1
op
let pgop = v(PG)
echo "pg_op_v = $&pgop"
ac dec 10 0.1 1e6
let h = v(PG)/v(VFB)
write gain.raw h
.endc
.end
