* kalreg_large_error
.subckt kalreg_large_error VDD VSS RUN IB VBP FB NA PG VOUT

* PULL-DOWN HALF
* The fold currents are compared again, in a 2:1 ratio where the first
* boost tier uses 3:1, so that this tier turns on at two thirds of the
* first tier's error.
* The excess, zero at rest whatever the input offset, feeds a
* translinear loop of devices 1 to 4. Device 4 then carries the excess times
* the replica current over the 0.5 uA reference, so the slope at PG follows
* the pass current. The excess itself is bounded by the fold currents, which
* caps the output.
XMRR  rr   PG   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; pass replica, about 1/2100
XMTA  rr   rr   VSS  VSS sg13_lv_nmos w=10u l=0.5u ng=2  ; loop device 1, wide to stay in weak inversion at 10 uA
XMTP  rr   VBP  VDD  VDD sg13_lv_pmos w=1u l=8u ng=1  ; 0.5 uA floor, as for 1 mA of pass current
XMTB  td   rr   ts   VSS sg13_lv_nmos w=20u l=0.5u ng=4  ; loop device 2, twice device 1
XMTF  ts   td   VSS  VSS sg13_lv_nmos w=1u l=1u ng=1  ; holds device 2 at the reference
XMTR  td   VBP  VDD  VDD sg13_lv_pmos w=1u l=8u ng=1  ; 0.5 uA reference
XMTK1 tb   FB   VDD  VDD sg13_lv_pmos w=2u l=2u ng=1  ; half of I_b
XMTK3 tb   NA   VSS  VSS sg13_lv_nmos w=2u l=2u ng=2  ; against I_a
XMTC1 tb   tb   tcx  VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; loop device 3, carries the excess, short for a small node
XMTC2 tcx  tb   ts   VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTO1 PG   tb   tox  VSS sg13_lv_nmos w=3u l=0.13u ng=1  ; loop device 4, three times device 3, stacked against leakage
XMTO2 tox  tb   VSS  VSS sg13_lv_nmos w=3u l=0.13u ng=1

* SOFT START
* RUN is the supply monitor's release, low while the monitor holds PG at
* VDD: while EN is low, and on a supply ramp with EN tied high until the
* supply reaches about 1.025 V. RUN rises about 40 ns after an enable edge.
* The timing capacitor stays empty while RUN is low, and from its rising
* edge the pull-down half stays off until the capacitor has charged, 5.9 us
* at fast and 9.6 us at slow_cold, by when the main loop has finished the
* start-up. At a release the error is the whole output voltage, and the
* replica lifts the half's gain as PG falls, so a live half would slam PG
* down and VOUT would overshoot.
* The pull-up half and the discharge stay live, because they only act on
* an overshoot.
XMSI1 run_n RUN VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMSI2 run_n RUN VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSR  hold run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; empties the capacitor while RUN is low
XMSC  hold VBP  VDD  VDD sg13_lv_pmos w=0.5u l=22u ng=1  ; about 0.1 uA
XCSH  hold VSS  cap_cmim w=32u l=32u  ; 1.5 pF
XMSJ1 ready_n hold VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1  ; long enough to keep the crossbar current small on the slow input
XMSJ2 ready_n hold VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMSG  tb   ready_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; holds the pull-down comparison node low

* PULL-UP HALF
XMUA  ua   rr   VSS  VSS sg13_lv_nmos w=5u l=0.5u ng=1  ; half the replica current
XMUB  ua   ua   VDD  VDD sg13_lv_pmos w=8u l=0.5u ng=2  ; loop device 1
XMUC  ud   ua   us   VDD sg13_lv_pmos w=16u l=0.5u ng=4  ; loop device 2, twice device 1
XMUF  us   ud   VDD  VDD sg13_lv_pmos w=8u l=0.5u ng=2  ; holds device 2 at the reference, also feeds the discharge
XMUR  ud   IB   VSS  VSS sg13_lv_nmos w=1u l=4u ng=1  ; 0.25 uA reference
XMUK1 ub   FB   VDD  VDD sg13_lv_pmos w=4u l=2u ng=2  ; I_b
XMUK2 ub   NA   VSS  VSS sg13_lv_nmos w=1u l=2u ng=1  ; against half of I_a
XMUD1 ub   ub   ucx  VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; loop device 3, carries the excess, short for a small node
XMUD2 ucx  ub   us   VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMUO1 PG   ub   uox  VDD sg13_lv_pmos w=3u l=0.13u ng=1  ; loop device 4, three times device 3, stacked against leakage
XMUO2 uox  ub   VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1

* OUTPUT DISCHARGE
* A copy of the pull-up excess sinks current at VOUT while the output stands
* high, so the charge that a release leaves on the load capacitance does not
* have to leave through a light load alone.
XMDC1 dg   ub   dgx  VDD sg13_lv_pmos w=10u l=0.13u ng=2  ; ten times the excess of device 3
XMDC2 dgx  ub   us   VDD sg13_lv_pmos w=10u l=0.13u ng=2
XMDD  dg   dg   VSS  VSS sg13_lv_nmos w=1u l=0.3u ng=1
XMDO  VOUT dg   VSS  VSS sg13_lv_nmos w=120u l=0.3u ng=24  ; x120, leaks nA at rest

.ends kalreg_large_error
