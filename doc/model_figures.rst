.. Generated from run .ci/run on a clean clone of commit 92691ec, 2026-12-26 by
   python3 -m kalreg.model_table /tmp/tmp.q0gQRP5y8K/build/signoff/kalreg/spec/model /tmp/tmp.q0gQRP5y8K/build/signoff/kalreg/spec/values.csv doc/model_figures.rst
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
     - 98.72
   * - Undershoot, 1 to 20 mA in 10 ns (mV), transistors (row undershoot)
     - 114.8
     - 142.1
     - 113.2
     - 133.3
     - 100.3
   * - Overshoot, 20 to 1 mA in 10 ns (mV), model
     - 104
     - 126.7
     - 112.6
     - 103.1
     - 84.6
   * - Overshoot, 20 to 1 mA in 10 ns (mV), transistors (row overshoot)
     - 113.6
     - 134.1
     - 110.4
     - 144.7
     - 106.4
   * - Recovery to 1% (us), model
     - 0.1874
     - 0.3054
     - 0.0931
     - 0.5311
     - 0.2096
   * - Phase margin at 0.1 mA (deg), model
     - 75.56
     - no figure, loop gain negative at DC
     - 77.88
     - no figure, loop gain negative at DC
     - 76.15
   * - Phase margin at 2 mA (deg), model
     - 85.22
     - 85.29
     - 86.13
     - 80.53
     - 85.1
   * - Phase margin at 20 mA (deg), model
     - 86.5
     - 86.96
     - 87.4
     - 82.26
     - 86.18
   * - Error budget, sum of magnitudes (mV), model
     - 15.14
     - 13.91
     - 15.1
     - 18.64
     - 16.96
   * - Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms), model
     - 74.64
     - 83.32
     - 75.25
     - 82.59
     - 68.93
   * - Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms), transistors (row output_noise)
     - 75.95
     - 85.16
     - 76.1
     - 86.22
     - 70.22
   * - Aux slope gain at 10 mV/ns, sink half (pF), model
     - 40.11
     - 32.87
     - 36.9
     - 39.24
     - 46.74
   * - Aux slope gain at 10 mV/ns, push half (pF), model
     - 45.39
     - 38.92
     - 45.38
     - 41.57
     - 48.73
