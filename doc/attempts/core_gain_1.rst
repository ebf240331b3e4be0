core_gain, attempt 1: longer mirrors
====================================

Row: the amplifier's gain at PG with the aux connected, at least 60 dB, at
0.1, 2 and 20 mA (kalreg_core, review cases R1 and E2).

Where it misses: fast, 0.1 mA. PG then sits at VDD - 0.18 V, and the
pull-up's cascode of the amplifier's output leaves saturation, so the
output resistance at PG falls.

Change tried: the amplifier's mirrors drawn 4 um long, for more output
resistance.

Result: 38.4 dB at fast and 0.1 mA on the schematic, worse than before
(42 dB); the longer devices need more headroom, which is what the cascode
lacks there. Reverted.

Record: doc/failures.rst (Amplifier, "The amplifier's gain at PG was 42
dB") and signoff/pending, written by the session that made the runs; the
runs' folders are not kept.
