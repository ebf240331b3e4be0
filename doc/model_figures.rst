.. Generated from run .ci/run on a clean clone of commit 5fc40ff, 2026-12-25 by
   python3 -m kalreg.model_table /tmp/ci/main/build/signoff/kalreg/spec/model /tmp/ci/main/build/signoff/kalreg/spec/values.csv doc/model_figures.rst
   Edit the generator, not this file.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
     - fast_cold
   * - Undershoot, 1 to 20 mA in 10 ns (mV), model
     - 114.6
     - 141.2
     - 112
     - 132.1
     - 98.73
   * - Undershoot, 1 to 20 mA in 10 ns (mV), transistors (row undershoot)
     - 114.8
     - 142.1
     - 113.2
     - 133.3
     - 100.3
   * - Overshoot, 20 to 1 mA in 10 ns (mV), model
     - 103.8
     - 126.9
     - 110.7
     - 104
     - 82.17
   * - Overshoot, 20 to 1 mA in 10 ns (mV), transistors (row overshoot)
     - 113.6
     - 134.1
     - 110.5
     - 144.7
     - 106.4
   * - Recovery to 1% (us), model
     - 0.1753
     - 0.3306
     - 0.09863
     - 0.533
     - 0.0636
   * - Phase margin at 0.1 mA (deg), model
     - 75.47
     - no figure, loop gain negative at DC
     - 77.81
     - no figure, loop gain negative at DC
     - 76.06
   * - Phase margin at 2 mA (deg), model
     - 85.13
     - 85.22
     - 86.06
     - 80.77
     - 85.01
   * - Phase margin at 20 mA (deg), model
     - 86.43
     - 86.91
     - 87.33
     - 82.5
     - 86.09
   * - Error budget, sum of magnitudes (mV), model
     - 15.14
     - 13.91
     - 15.1
     - 18.64
     - 16.96
   * - Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms), model
     - 74.67
     - 83.35
     - 75.27
     - 82.55
     - 68.95
   * - Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms), transistors (row output_noise)
     - 75.96
     - 85.17
     - 76.1
     - 86.34
     - 70.23
   * - Aux slope gain at 10 mV/ns, sink half (pF), model
     - 40.1
     - 32.86
     - 36.9
     - 39.23
     - 46.73
   * - Aux slope gain at 10 mV/ns, push half (pF), model
     - 45.39
     - 38.92
     - 45.38
     - 41.56
     - 48.73
