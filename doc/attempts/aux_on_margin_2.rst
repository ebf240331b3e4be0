aux_on_margin, attempt 2: lead capacitors in the sense path
===========================================================

Row: the phase margin at PG with the aux held on by a 10 mV/ns slope, at
least 45 degrees (project row, the design review's case S1).

Where it missed after attempt 1: 38.4 degrees at fast and 33.9 at
fast_cold with Rz at 230 ohm.

Analysis: at the crossing the sense pole and the two mirror nodes take 80
to 110 degrees. A capacitor that carries the sense current past the common
gate adds a zero to the aux's own response.

Changes tried, each with Rz at 230 ohm, judged by the AC analysis of
attempt 1 and by signoff sim step on the schematic:

- 1 pF from each sense node to its mirror's input (sn to dn, sp to dp):
  59.9 / 67.4 / 63.6 / 58.6 / 55.6 degrees at typ / slow / slow_cold /
  fast / fast_cold on the extracted core, the row met. But the undershoot
  at typ rose to 162.1 mV and the step train's to 163.1 mV, against the
  specification's 150 mV; with Rz at 810 ohm the same capacitors gave
  164.4 mV. The capacitor must be charged through the difference between
  the moves of the mirror input and the sense node before the mirror
  conducts: about 0.12 pC for a difference of 120 mV, some 10 ns of the
  10 uA sense current by that estimate (not measured on its own).
- 0.2 pF from VOUT to each mirror's input: 46.8 / 55.6 / 50.5 / 45.9 /
  41.3 degrees on the schematic; undershoot 131.8 mV at typ and 164.0 mV at
  slow.

Result: the row can be met this way only by missing the undershoot row of
the specification. Reverted. The runs' folders are not kept.
