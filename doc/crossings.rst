Crossings
=========

Beyond the five locked corners, we run the whole regulator at four
crossings that the supply, temperature and passive ranges allow. The
configuration is ``benches/crossings.toml``, which includes the project's
configuration and adds the corners, so CI keeps its five.

Run: ``make crossings`` (``signoff sim`` on the schematic) on commit
aeb01d2, 2026-12-24. The core blocks carried no estimated wire loads in
that commit, because the drawn core is simulated from its extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.14 V, 105 C, bcs
     - ss, 1.14 V, 105 C, bcs
     - ff, 1.32 V, 0 C, wcs
     - ss, 1.32 V, 0 C, wcs
   * - Output, 0.1 to 20 mA (V)
     - 0.9038 to 0.9042
     - 0.9012 to 0.9013
     - 0.9001 to 0.9003
     - 0.9001
   * - Quiescent current (uA)
     - 125.1
     - 132.8
     - 105.4
     - 110.9
   * - Phase margin, 0.1 / 2 / 20 mA (deg)
     - 75.7 / 93.0 / 91.9
     - no figure / 92.7 / 95.2
     - 86.0 / 89.4 / 77.1
     - no figure / 89.3 / 78.0
   * - Undershoot / overshoot (mV)
     - 128.2 / 115.7
     - 136.3 / 139.1
     - 100.1 / 84.6
     - 102.8 / 108.6
   * - Step train, worst below / above (mV)
     - 129.0 / 113.5
     - 136.8 / 138.6
     - 100.2 / 84.8
     - 109.3 / 108.2
   * - Recovery within 1% (us)
     - 0.33 to 0.49
     - 0.30 to 0.40
     - 0.56 to 0.70
     - 0.62 to 0.90
   * - Start-up time (us)
     - 2.6 to 2.8
     - 3.2 to 3.5
     - 3.6 to 4.0
     - 4.3 to 4.9
   * - Supply ramp overshoot (mV)
     - 2.0
     - 2.4
     - 9.3
     - 3.1

Every figure holds its row except the phase margin at 0.1 mA at the two
slow crossings. There the loop bench reads -179 degrees at 0.01 Hz, so the
loop gain at DC has changed sign and no margin can be taken. The same
appears in 17 of 600 mismatch samples at 0.1 mA (doc/mismatch.rst), and at
slow and 0.1 mA before the amplifier's boost outputs were stacked. The
cause is a negative conductance at PG at light load, from leakage that the
boost limiter modulates with PG. The case stays open in
``signoff/pending``. The transient benches at the same crossings (step,
step train, start-up and ramp) show no sign of it.
