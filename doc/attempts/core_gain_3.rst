core_gain, attempt 3: the cascode's bias from its own diode
===========================================================

Row: the amplifier's gain at PG with the aux connected, at least 60 dB, at
0.1, 2 and 20 mA (kalreg_core, review cases R1 and E2).

Change tried: the pull-up cascode's gate biased from a diode of 4 um or
8 um length, so that the cascode keeps its drain-source margin with PG at
VDD - 0.18 V.

Result: with the 4 um diode 58.2 dB at 0.1 mA and 61.3 dB at 2 mA; with
the 8 um diode 62.0 dB at 0.1 mA and 57.4 dB at 2 mA (fast, schematic).
The bias that lifts the light-load point takes the headroom that 2 mA
needs, so no single diode holds both loads. Reverted.

Analysis: at fast and 0.1 mA the amplifier must hold PG within 0.18 V of
VDD, while at 2 and 20 mA PG sits 0.3 to 0.7 V lower. One cascoded
pull-up cannot keep both of its devices saturated over that range at 1.32
V, and the lengths that raise its resistance cost the headroom. Meeting
the row needs another output stage, for which the next design step is
open.

Record: signoff/pending, written by the session that made the runs; the
runs' folders are not kept.
