.. Generated from run .ci/run on a clean clone of commit 92691ec, 2026-12-26 by
   python3 -m kalreg.characteristics /tmp/tmp.q0gQRP5y8K/build/signoff/kalreg/spec/values.csv doc/characteristics.rst --run '.ci/run on a clean clone of commit 92691ec, 2026-12-26'
   Edit the generator, not this file.

Characteristics
===============

These are the figures of run .ci/run on a clean clone of commit 92691ec, 2026-12-26. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 105 C), slow_cold (ss, 1.14 V, 0 C), fast (ff, 1.32 V, 105 C), fast_cold (ff, 1.32 V, 0 C).
Minimum and maximum are taken over every corner, load and mismatch sample of a row, and typical
is the typ corner alone. The worst value is the one with the least margin to its limit. A unit
is given with the limit, and the last column tells which netlist the figure was simulated on.
Stretch rows are printed and gate nothing.

Extracted core means that kalreg_core was simulated from its extraction, and the other cells
from their schematics.

Specification
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - About
     - Limit
     - Minimum
     - Typical
     - Maximum
     - Worst at
     - Netlist
   * - function_typ
     - Regulated output after enable, whole regulator, typical
     - 0.864 to 0.936 V
     - 0.9012
     - 0.9012 to 0.9014
     - 0.9014
     - typ
     - extracted core
   * - function
     - Regulated output after enable, whole regulator, every corner
     - 0.864 to 0.936 V
     - 0.9011
     - 0.9012 to 0.9014
     - 0.9045
     - fast
     - extracted core
   * - output_accuracy
     - Output 0.9 V +-4% untrimmed, 0.1 to 20 mA
     - 0.864 to 0.936 V
     - 0.9011
     - 0.9012 to 0.9014
     - 0.9045
     - fast
     - extracted core
   * - output_accuracy_mismatch
     - Output 0.9 V +-4% untrimmed, 0.1 to 20 mA, every mismatch sample
     - 0.864 to 0.936 V
     - 0.8934
     - 0.8934 to 0.9094 (90 samples)
     - 0.9094
     - typ sample 23
     - extracted core
   * - phase_margin
     - Phase margin of the whole loop at 0.1, 2 and 20 mA
     - at least 45 deg
     - 76.11
     - 82.6 (iload=100u) to 95.36 (iload=2m)
     - 103
     - fast iload=100u
     - extracted core
   * - undershoot
     - Undershoot, 1 to 20 mA step with 10 ns edges
     - at most 150 mV
     - 100.3
     - 114.8
     - 142.1
     - slow
     - extracted core
   * - overshoot
     - Overshoot, 20 to 1 mA step with 10 ns edges
     - at most 150 mV
     - 106.4
     - 113.6
     - 144.7
     - fast
     - extracted core
   * - load_regulation
     - Load regulation, 0.1 to 20 mA, 1.14 V, slow and hot
     - at most 20 mV
     - 0.267
     - none at typ
     - 0.267
     - slow
     - extracted core
   * - quiescent_current
     - Quiescent supply current with no load
     - at most 150 uA
     - 120.9
     - 120.9
     - 120.9
     - typ
     - extracted core
   * - startup_time
     - Start-up from enable to within 2% of final
     - at most 10 us
     - 2.837
     - 3.906 to 4.056
     - 5.378
     - slow_cold
     - extracted core
   * - startup_overshoot
     - Output overshoot during start-up
     - at most 50 mV
     - 5.478e-06
     - 0.0004301 to 0.1342
     - 0.1482
     - slow
     - extracted core
   * - bias_startup
     - Beta-multiplier bias reaches 90% of its current after enable or a supply ramp
     - at most 5 us
     - 0.5981
     - 0.8235 to 0.9711
     - 1.333
     - slow_cold
     - extracted core
   * - model_agreement
     - Model undershoot against the transistors, 1 to 20 mA step
     - at most 20 %
     - 0.1907
     - 0.1907
     - 0.1907
     - typ
     - model, from block runs on the extracted core
   * - psrr (stretch)
     - PSRR at 1 MHz, 20 mA load, 1.2 V supply
     - at least 20 dB
     - -0.5753
     - -0.4698
     - -0.3423
     - slow vdd=1.2
     - extracted core
   * - output_noise (stretch)
     - Output noise 10 Hz to 1 MHz, estimate from .noise
     - at most 200 uV
     - 66.14
     - 70.72 to 75.95
     - 86.22
     - fast
     - extracted core

Project rows
------------

These rows hold cases of the design review that no row of the specification covers.

.. list-table::
   :header-rows: 1

   * - Row
     - About
     - Limit
     - Minimum
     - Typical
     - Maximum
     - Worst at
     - Netlist
   * - aux_idle
     - Aux current into PG while the output ramps at 0.4 mV/ns (review R4)
     - at most 50 nA
     - 4.139
     - 9.427
     - 13.28
     - fast_cold
     - extracted core
   * - aux_slope_sink
     - Aux slope gain, PG current over output slew, sink half at 10 mV/ns (review E1)
     - at least 40 pF
     - 41.47
     - 43.56
     - 45.46
     - fast
     - extracted core
   * - aux_slope_push
     - Aux slope gain, push half at 10 mV/ns (review E1)
     - at least 40 pF
     - 50.75
     - 54.55
     - 59.62
     - slow_cold
     - extracted core
   * - aux_idle_conductance
     - Conductance of the aux at PG at rest, both halves, PG from 0.4 V to VDD - 0.125 V (review E2)
     - at most 6 nS
     - 0.04654
     - 0.2797
     - 2.815
     - fast
     - extracted core
   * - aux_idle_current
     - Aux current into PG at rest over the same range, every mismatch sample (review E2)
     - at most 100 nA
     - 0.07434
     - 0.07434 to 0.07561 (30 samples)
     - 0.07561
     - typ sample 13
     - extracted core
   * - aux_on_margin
     - Phase margin at the pass gate with the aux held on by a 10 mV/ns slope, sink half at 20 mA and push half at 1 mA, least over the crossings from 10 MHz to 2 GHz (review S1)
     - at least 45 deg
     - 32.54
     - 41.4
     - 53.06
     - fast_cold
     - extracted core
   * - path_on_margin
     - Phase margin at the pass gate with the large-error path held on by a 40 mV error, both halves (review G1, F1)
     - at least 45 deg
     - no value in this run
     - no value in this run
     - no value in this run
     -
     -
   * - path_idle_current
     - Current of the large-error path into PG at rest, PG from 0.4 V to VDD - 0.125 V (review F2)
     - at most 20 nA
     - 0.001033
     - 0.0733
     - 17.61
     - fast
     - extracted core
   * - path_idle_conductance
     - Conductance of the large-error path at PG at rest over the same range (review F2)
     - at most 1 nS
     - 0.00227
     - 0.09944
     - 23.17
     - fast
     - extracted core
   * - startup_before_en
     - Output before enable, with no load and with the resistive start-up loads (review R6, D3)
     - at most 0.01 V
     - 2.872e-08
     - 1.671e-06 to 7.742e-06
     - 0.001461
     - fast
     - extracted core
   * - step_bounce
     - Bounce after the undershoot and after the overshoot, as a share of each (review R3, S1)
     - at most 33.3 %
     - 6.102e-06
     - 0.0001207 to 4.948
     - 4.948
     - typ
     - extracted core
   * - step_light_bounce
     - Bounce after a 0.1 to 2 mA step and back, as a share of each excursion (review E4)
     - at most 33.3 %
     - 1.738e-06
     - 0.001203 to 10.13
     - 18.02
     - fast
     - extracted core
   * - step_slow_undershoot
     - Undershoot, 1 <-> 20 mA step with 100 ns edges (review G1)
     - at most 150 mV
     - 124.5
     - 136.7
     - 159.4
     - slow
     - extracted core
   * - step_slow_overshoot
     - Overshoot, 1 <-> 20 mA step with 100 ns edges (review G1)
     - at most 150 mV
     - 108.5
     - 129.2
     - 168.8
     - slow
     - extracted core
   * - step_slow_bounce
     - Bounce after a 1 to 20 mA step with 100 ns edges and back, as a share of each excursion (review G1)
     - at most 33.3 %
     - 8.964e-06
     - 5.814e-05 to 10.38
     - 12.87
     - fast_cold
     - extracted core
   * - step_wide_undershoot
     - Undershoot, 0.1 <-> 20 mA step with 10 ns edges (review G2)
     - at most 150 mV
     - 116.8
     - 134
     - 167.4
     - slow
     - extracted core
   * - step_wide_overshoot
     - Overshoot, 0.1 <-> 20 mA step with 10 ns edges (review G2)
     - at most 150 mV
     - 128.6
     - 146.6
     - 193.7
     - fast
     - extracted core
   * - step_wide_bounce
     - Bounce after a 0.1 to 20 mA step and back, as a share of each excursion (review G2)
     - at most 33.3 %
     - 0.0002278
     - 0.0003088 to 2.507
     - 2.528
     - fast
     - extracted core
   * - step_recovery
     - Time from each load edge until the output stays within 1% (review S1)
     - at most 5 us
     - 0.1176
     - 0.1325 to 0.3531
     - 0.6586
     - slow
     - extracted core
   * - step_train_undershoot
     - Worst dip below the DC level over a train of 1 <-> 20 mA steps every 1 us (review D2)
     - at most 150 mV
     - 100.1
     - 114.7
     - 141.9
     - slow
     - extracted core
   * - step_train_overshoot
     - Worst rise above the DC level over the same train (review D2)
     - at most 150 mV
     - 109
     - 116.3
     - 144.4
     - fast
     - extracted core
   * - step_pulse_overshoot
     - Overshoot above the 1 mA level after a 1 -> 20 -> 1 mA pulse, 20 mA held 200, 250 or 300 ns (review H2)
     - at most 150 mV
     - 109.1
     - 117.4 (hold=200n) to 119 (hold=250n)
     - 146.9
     - fast hold=300n
     - extracted core
   * - ramp_function
     - Regulated output after a supply ramp of 10 us, 100 us or 1 ms with EN tied high, no load and 0.1 mA (review S2)
     - 0.864 to 0.936 V
     - 0.9013
     - 0.9014 (rload=1e9 tramp=100u) to 0.9014 (rload=9k tramp=10u)
     - 0.9045
     - fast rload=9k tramp=10u
     - extracted core
   * - ramp_overshoot
     - Output overshoot during a supply ramp of 10 us, 100 us or 1 ms with EN tied high, no load and 0.1 mA (review S2)
     - at most 50 mV
     - 0.0463
     - 0.1329 (rload=9k tramp=10u) to 10.97 (rload=1e9 tramp=100u)
     - 36.98
     - fast rload=1e9 tramp=10u
     - extracted core
   * - model_undershoot
     - Undershoot that the model predicts for the 1 to 20 mA step with 10 ns edges, from the block runs at each corner
     - at most 150 mV
     - 98.72
     - 114.6
     - 141.2
     - slow
     - model, from block runs on the extracted core
