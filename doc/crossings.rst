Crossings
=========

Beyond the five locked corners, we run the whole regulator at four
crossings that the supply, temperature and passive ranges allow. The
configuration is ``benches/crossings.toml``, which includes the project's
configuration and adds the corners, so CI keeps its five.

Run: ``make crossings`` (``signoff sim`` on the schematic) and ``make
crossings-extracted`` (the same runs with kalreg_core from its
extraction), both on commit f05866a, 2026-12-24. Each cell gives the
schematic's figure, then the extracted core's.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.14 V, 105 C, bcs
     - ss, 1.14 V, 105 C, bcs
     - ff, 1.32 V, 0 C, wcs
     - ss, 1.32 V, 0 C, wcs
   * - Output, 0.1 to 20 mA (V)
     - 0.9038 to 0.9042; 0.9038 to 0.9042
     - 0.9012 to 0.9013; 0.9011 to 0.9013
     - 0.9001 to 0.9003; 0.9001 to 0.9003
     - 0.9001; 0.9001
   * - Quiescent current (uA)
     - 125.1; 125.6
     - 132.8; 133.1
     - 105.4; 105.6
     - 110.9; 111.2
   * - Phase margin, 0.1 / 2 / 20 mA (deg)
     - 75.8 / 97.0 / 101.7; 75.7 / 97.0 / 101.7
     - no figure / 96.8 / 104.5; no figure / 96.9 / 104.5
     - 86.7 / 94.4 / 89.9; 87.4 / 94.4 / 89.8
     - no figure / 94.3 / 90.6; no figure / 94.3 / 90.5
   * - Undershoot / overshoot (mV)
     - 125.5 / 120.8; 142.2 / 135.1
     - 132.3 / 131.7; 148.3 / 144.1
     - 83.2 / 86.0; 96.4 / 103.7
     - 91.1 / 90.8; 104.4 / 104.3
   * - Step train, worst below / above (mV)
     - 126.1 / 118.8; 143.4 / 133.4
     - 132.4 / 133.0; 148.7 / 145.5
     - 83.1 / 87.1; 96.3 / 105.6
     - 91.2 / 91.1; 108.2 / 104.5
   * - Recovery within 1% (us)
     - 0.29 to 0.46; 0.41 to 0.47
     - 0.27 to 0.31; 0.28 to 0.32
     - 0.55 to 0.63; 0.54 to 0.75
     - 0.60 to 0.72; 0.58 to 0.84
   * - Start-up time (us)
     - 2.6 to 2.7; 2.6 to 2.8
     - 3.2 to 3.5; 3.2 to 3.5
     - 3.6 to 4.0; 3.6 to 4.0
     - 4.3 to 4.9; 4.3 to 4.9
   * - Supply ramp overshoot (mV)
     - 2.7; 3.6
     - 3.0; 4.2
     - 10.0; 11.4
     - 3.2; 4.1

The extracted core's wiring adds 15 to 17 mV to the undershoot at the two
hot crossings. At ss, 1.14 V, 105 C with bcs passives the extracted core
leaves 1.7 mV to the specification's 150 mV on the undershoot and 1.3 mV
on the step train, the least margin in these runs. The same two benches
on the extracted core of commit 0528ebd, with Rz at 810 ohm, gave 146.6
mV of undershoot and 147.3 mV on the step train there, and 139.3 and
139.8 mV of overshoot (signoff sim step step_train at ff, 1.14 V, 105 C
and ss, 1.14 V, 105 C with bcs passives), so the shorter Rz of commit
f05866a costs about 1.5 mV of undershoot and 5 mV of overshoot at that
crossing.

Every figure holds its row except the phase margin at 0.1 mA at the two
slow crossings. There the loop bench reads -179 degrees at 0.01 Hz, so the
loop gain at DC has changed sign and no margin can be taken. The same
appears in 23 of the 600 mismatch samples at 0.1 mA over three corners
(doc/mismatch.rst, make mc on commit 3dd2408), and at
slow and 0.1 mA before the amplifier's boost outputs were stacked. The
cause is a negative conductance at PG at light load, from leakage that the
boost limiter modulates with PG. The case stays open in
``signoff/pending``. The transient benches at the same crossings (step,
step train, start-up and ramp) show no sign of it.
