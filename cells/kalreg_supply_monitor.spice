* kalreg_supply_monitor
.subckt kalreg_supply_monitor VDD VSS EN VREF PG RUN

* DIVIDER
* The tap is 11/15 of VDD while PG is held and 11.5/15.5 once it is released.
* On a 100 us ramp the monitor releases at 1.025 V and holds again at 1.011 V
* at every corner. The ratio is set by unit count, so the thresholds barely
* move over the corners.
* unit rppd of 0.5 um by 156 um, 1 uA through 15.5 units at typical
XRT1 VDD t1 VSS rppd w=0.5u l=156u
XRT2 t1 t2 VSS rppd w=0.5u l=156u
XRT3 t2 t3 VSS rppd w=0.5u l=156u
XRT4 t3 tap VSS rppd w=0.5u l=156u
XRB1 tap b1 VSS rppd w=0.5u l=156u
XRB2 b1 b2 VSS rppd w=0.5u l=156u
XRB3 b2 b3 VSS rppd w=0.5u l=156u
XRB4 b3 b4 VSS rppd w=0.5u l=156u
XRB5 b4 b5 VSS rppd w=0.5u l=156u
XRB6 b5 b6 VSS rppd w=0.5u l=156u
XRB7 b6 b7 VSS rppd w=0.5u l=156u
XRB8 b7 b8 VSS rppd w=0.5u l=156u
XRB9 b8 b9 VSS rppd w=0.5u l=156u
XRB10 b9 b10 VSS rppd w=0.5u l=156u
XRB11 b10 hys VSS rppd w=0.5u l=156u
* half a unit, a 14 mV hysteresis step at VDD
XRH hys foot VSS rppd w=0.5u l=78u
* shorts XRH while held, 2.1 to 2.4 kohm on, about 5% of XRH
XMHYS hys hold foot VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* COMPARATOR
* pair, weak inversion at 0.4 uA so that 0.13 V keeps it saturated at
* VDD = 1.0 V, and 8 um2 for a small offset
XM1 ref_drain VREF common VSS sg13_lv_nmos w=4u l=2u ng=1
XM2 out tap common VSS sg13_lv_nmos w=4u l=2u ng=1
* tail, two long units with the gate at VREF, 0.4 uA each at typical
XMT1 common VREF foot VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMT2 common VREF foot VSS sg13_lv_nmos w=0.15u l=20u ng=1
* mirror, moderate inversion so its drop leaves the pair its headroom
XP1 ref_drain ref_drain VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XP2 out ref_drain VDD VDD sg13_lv_pmos w=4u l=2u ng=1
* second stage, the W/L of XP1 so it balances one tail unit with out at
* ref_drain, and short to keep out light
XP3 in_range out VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* one tail unit straight to VSS, so in_range sits low (hold) with EN low
* and at any supply too low for the pair
XM3 in_range VREF VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
* minimum size, it only holds out at VDD with EN low
XPEN out EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* footer for the divider and the tail, wide so it drops under 1 mV
XMFOOT foot EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* BUFFER
* small, it drives XI2 and XMHYS only
XI1P hold in_range VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XI1N hold in_range VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* drives 27 um2 of switch gate. Its output is also the port RUN, high once
* PG is released, which keeps the large-error path's soft start reset while
* the monitor holds PG.
XI2P RUN hold VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XI2N RUN hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* HOLD SWITCH
* XMB is stacked on XMA, and XMPD pulls their middle to VSS once PG is
* released. The channel of XMB is then reverse biased from the PG side and
* only its junction leaks into PG, 0.66 nA at fast with PG at 0.6 V. A single
* 30 um pull-up with its gate at VDD leaks 25 nA there.
* header, twice XMB so that it takes the smaller share of the drop
XMA mid RUN VDD VDD sg13_lv_pmos w=60u l=0.3u ng=10
* 30 um at 0.3 um, the length with the most current at VSG = 0.5 V and
* slow_cold. It holds PG within 50 mV of VDD against 20 uA from VDD = 0.55 V
* at slow_cold. It is no wider because every micron adds 22 pA of leakage
* into PG at fast.
XMB PG RUN mid VDD sg13_lv_pmos w=30u l=0.3u ng=6
* weak, so it cannot drain PG while XMB turns off, and still enough to hold
* mid within 3 mV of VSS against the leakage of XMA at fast
XMPD mid RUN VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1

* WIRE LOADS
XCTAP tap VSS cparasitic c=10f
XCREF ref_drain VSS cparasitic c=3f
XCOUT out VSS cparasitic c=3f
XCCM common VSS cparasitic c=2f
XCIR in_range VSS cparasitic c=3f
XCHD hold VSS cparasitic c=3f
XCHN RUN VSS cparasitic c=20f
XCMID mid VSS cparasitic c=10f
XCFT foot VSS cparasitic c=5f
XCHY hys VSS cparasitic c=2f

.ends kalreg_supply_monitor
