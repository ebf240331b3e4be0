.. Generated from run signoff run on a clean clone of commit f05866a by
   python3 -m kalreg.model_table build/run_f05866a/spec/model build/run_f05866a/spec/values.csv doc/model_figures.rst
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
     - 114.7
     - 141.3
     - 112.2
     - 132.2
     - 98.7
   * - Undershoot, 1 to 20 mA in 10 ns (mV), transistors (row undershoot)
     - 114.8
     - 142.2
     - 113
     - 133.5
     - 100.1
   * - Overshoot, 20 to 1 mA in 10 ns (mV), model
     - 103
     - 126.4
     - 107.4
     - 102.7
     - 81.56
   * - Overshoot, 20 to 1 mA in 10 ns (mV), transistors (row overshoot)
     - 113.7
     - 134.2
     - 110.5
     - 145.2
     - 106.6
   * - Recovery to 1% (us), model
     - 0.2499
     - 0.5984
     - 0.3226
     - 0.4874
     - 0.2063
   * - Phase margin at 0.1 mA (deg), model
     - 70.12
     - 71.99
     - 72.86
     - 70.81
     - 70.37
   * - Phase margin at 2 mA (deg), model
     - 82.58
     - 84.37
     - 83.84
     - no figure, loop gain negative at DC
     - 80.91
   * - Phase margin at 20 mA (deg), model
     - 84.34
     - 86.35
     - 85.63
     - 84.72
     - 82.31
   * - Error budget, sum of magnitudes (mV), model
     - 16.04
     - 14.47
     - 16.22
     - 19.34
     - 19.61
   * - Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms), model
     - 73.04
     - 82.19
     - 73.02
     - 77.36
     - 64.2
   * - Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms), transistors (row output_noise)
     - 74.78
     - 84.21
     - 74.22
     - 80.23
     - 66.35
   * - Aux slope gain at 10 mV/ns, sink half (pF), model
     - 40.06
     - 32.8
     - 36.86
     - 39.17
     - 46.7
   * - Aux slope gain at 10 mV/ns, push half (pF), model
     - 45.31
     - 38.82
     - 45.29
     - 41.48
     - 48.67
