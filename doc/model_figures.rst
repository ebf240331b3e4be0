.. Generated from run .ci/run on a clean clone of commit 0aa982b by
   python3 -m kalreg.model_table build/ci_run/spec/model build/ci_run/spec/values.csv doc/model_figures.rst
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
     - 114.8
     - 139.3
     - 113.8
     - 131.1
     - 100.7
   * - Undershoot, 1 to 20 mA in 10 ns (mV), transistors (row undershoot)
     - 122.1
     - 141.1
     - 117.8
     - 137.3
     - 115.9
   * - Overshoot, 20 to 1 mA in 10 ns (mV), model
     - 97.87
     - 123.1
     - 104.1
     - 90.67
     - 79.42
   * - Overshoot, 20 to 1 mA in 10 ns (mV), transistors (row overshoot)
     - 113.1
     - 130.6
     - 115.5
     - 140.6
     - 102.8
   * - Recovery to 1% (us), model
     - 0.2862
     - 0.6658
     - 0.3736
     - 0.5253
     - 0.2523
   * - Phase margin at 0.1 mA (deg), model
     - 71.08
     - 72.9
     - 73.91
     - 71.5
     - 71.13
   * - Phase margin at 2 mA (deg), model
     - 83.55
     - 85.28
     - 84.88
     - no figure, loop gain negative at DC
     - 81.67
   * - Phase margin at 20 mA (deg), model
     - 85.22
     - 87.08
     - 86.51
     - 85.4
     - 83.02
   * - Error budget, sum of magnitudes (mV), model
     - 16.04
     - 14.47
     - 16.22
     - 19.34
     - 19.61
   * - Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms), model
     - 72.7
     - 81.83
     - 72.69
     - 77.08
     - 63.98
   * - Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms), transistors (row output_noise)
     - 74.37
     - 83.78
     - 73.83
     - 79.89
     - 66.07
   * - Aux slope gain at 10 mV/ns, sink half (pF), model
     - 40.05
     - 32.79
     - 36.85
     - 39.17
     - 46.7
   * - Aux slope gain at 10 mV/ns, push half (pF), model
     - 45.3
     - 38.81
     - 45.28
     - 41.47
     - 48.66
