aux_on_margin, attempt 3: a slower or a split sense
===================================================

Row: the phase margin at PG with the aux held on by a 10 mV/ns slope, at
least 45 degrees (project row, the design review's case S1).

Where it missed after attempt 1: 38.4 degrees at fast and 33.9 at
fast_cold with Rz at 230 ohm.

Analysis: the aux loop crosses near the sense pole times its flat gain. A
slower sense pole lowers the crossing below the mirror poles; a larger
sense current makes the mirror nodes faster for the same slope gain.

Changes tried, judged by the AC analysis of attempt 1 on the schematic
(which read 3 to 5 degrees above the extracted core at the settings tried on both) and
by signoff sim step on the schematic, each with Rz at 138 ohm:

- 2 kohm in series with each sense capacitor: 55.5 degrees at typ, 49.4 at
  fast_cold; undershoot 120.0 mV at typ against 105.1 mV without it.
- 5 kohm: 59.9 at typ, 54.3 at fast_cold; undershoot 138.1 mV at typ.
- Sense capacitors of 2 pF with the first mirror at 5 in place of 10 and
  the common-gate devices twice as wide, the same slope gain: 55.3 at typ,
  63.6 at slow, 48.4 at fast_cold; undershoot 120.2 mV at typ and 153.4 mV
  at slow, against the specification's 150 mV.
- A capacitor of 1 to 4 pF across Rz, with Rz at 810 or 420 ohm: 13.6 to
  26.5 degrees at typ and 5.4 to 18.8 at fast_cold, worse than Rz alone.

Result: each change that slows the sense gains margin only by delaying the
aux, and the undershoot pays more than the specification leaves at slow.
Reverted. The runs' folders are not kept.

With attempts 1 and 2 this shows the row out of reach for this aux with
the undershoot row held: the aux loop's flat gain G Rz gm / C_L, which the
undershoot needs at slow, is about 3 dB above typ and 7 dB above slow at
fast and fast_cold, where the pass device's gm is higher, and no setting found keeps 45 degrees there.
The row stands in signoff/pending with its best figure.
