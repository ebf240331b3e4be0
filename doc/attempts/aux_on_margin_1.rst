aux_on_margin, attempt 1: a shorter Rz
======================================

Row: the phase margin at PG with the aux held on by a 10 mV/ns slope, sink
half at 20 mA and push half at 1 mA, at least 45 degrees (project row, the
design review's case S1).

Where it missed: with Rz drawn 6 um long (810 ohm) the sink half at 20 mA
kept 3.0 degrees at 213 MHz at typ, 15.5 at slow and 8.8 at slow_cold, and
at fast and fast_cold the loop rang by itself (.ci/run on a clean clone of
commit 0aa982b, extracted core).

Analysis: the aux current reaches PG, where Rz in series with Cc leads to
VOUT. Above Rz and Cc's zero (20 MHz at 810 ohm) PG looks like Rz, so the
aux loop is nearly flat at G Rz gm / C_L (22 to 30 dB over the corners)
until the sense pole near 30 MHz, and it crosses 0 dB near 200 MHz, where
the pole of Rz with the pass-gate capacitance, the two mirror nodes and the
sense pole leave no phase. A shorter Rz lowers that flat gain and moves the
lead of Rz and Cc up towards the crossing.

How it was judged: an AC analysis of the same opened loop as the row's
bench, in which the currents that a 10 mV/ns slope drives through the two
sense capacitors are given as 10 uA DC sources at the sense nodes, PG is
held at its operating point through a switch and 1 H, and Middlebrook's two
injections give the loop gain. On the extracted core of commit 0528ebd at
typ it gave 2.8 degrees at 213 MHz where the row's bench gave 3.0 degrees
at 213 MHz (signoff sim aux_on_loop at typ on that commit). That deck was a
working copy and is not kept. The margins below are its figures on the
extracted core, with Rz's length edited in the extracted netlist or drawn.

Rz length, and the margin at typ / slow / slow_cold / fast / fast_cold:

- 6 um, 810 ohm: 2.8 / 14.7 / 9.3 / 0.4 / rings
- 4.5 um: 12.3 at typ; 3 um, 420 ohm: 24.1 at typ
- 1.5 um, 230 ohm: 42.1 / 53.3 / 48.2 / 38.4 / 33.9
- 1 um, 164 ohm (drawn): 47.3 / 56.8 / 53.5 / 42.4 / 39.9
- 0.8 um, 138 ohm: 48.5 / 57.3 / 54.8 / 43.0 / 41.4
- 0.4 um: 48.0 at typ, 41.7 at fast, 41.3 at fast_cold
- Rz shorted: 37.7 at typ, 31.6 at fast, 29.7 at fast_cold, as the lead of
  Rz and Cc is lost

No length reaches 45 degrees at fast_cold. The undershoot pays for a short
Rz at slow, where the aux's kick of I Rz at PG is what turns the pass
device on first (signoff sim step at each corner, and step_train at slow):

- schematic, 810 / 230 / 138 ohm: 109.4 / 100.6 / 105.1 mV at typ and
  123.3 / 126.7 / 134.7 mV at slow
- extracted core, 230 ohm drawn: 114.8 mV at typ, 142.2 at slow, 100.1 at
  fast_cold; step train at slow 143.1 (810 ohm: 122.1, 141.1 and 142.8 in
  .ci/run on commit 5164453)
- extracted core, 164 ohm drawn: 116.5 at typ, 145.4 at slow; step train at
  slow 146.1, against the specification's 150 mV

Kept: 230 ohm, which leaves the undershoot at slow within about 1 mV of
810 ohm and takes the margin from 3 to 42 degrees at typ; the row still
misses at fast and fast_cold. The runs' folders are not kept.
