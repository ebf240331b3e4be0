Load edges, attempt 1: a second boost tier clamped at 0.5 uA
=============================================================

Rows: undershoot and overshoot at most 150 mV for the 1 to 20 mA step with
100 ns edges (``step_slow_undershoot``, ``step_slow_overshoot``) and for the
0.1 to 20 mA step with 10 ns edges (``step_wide_undershoot``,
``step_wide_overshoot``), project rows for the design review's cases G1 and
G2.

Before: 168.0 mV of undershoot and 188.0 mV of overshoot with 100 ns edges
at typ, 190.4 and 199.8 mV at slow, 187.5 and 198.3 mV at fast; 0.1 to
20 mA with 10 ns edges gave 152.8 mV of undershoot at slow and 191.7 mV of
overshoot at fast.

Change: a second tier of the class-AB boost compared the fold currents in
the same 3:1 ratio as the first, with the larger fold copy clamped at
0.5 uA, and multiplied the excess by a replica of the pass current in a
translinear loop of four devices.

Result: the tier turned on about 80 ns after the edge began, because its
comparison node starts from ground and the clamped excess charges it with
well under 1 uA. Its translinear input device sat in moderate inversion at
20 mA, so the gain there came out near 3700 in place of the planned 200.
At 20 mA the output then rang in a limit cycle of about 300 ns period and
70 mV amplitude, and the 100 ns undershoot stayed at 172 mV at typ.

How it was judged: a working copy of the step deck on the schematic, with
the load step at 10 us and a 18 us run, at typ, slow and fast. That deck is
not kept. The same deck gave the figures under Before, within 0.1 mV of the
step bench on the schematic at typ.
