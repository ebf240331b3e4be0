core_gain, attempt 2: a bleed at the fold
=========================================

Row: the amplifier's gain at PG with the aux connected, at least 60 dB, at
0.1, 2 and 20 mA (kalreg_core, review cases R1 and E2).

Change tried: a bleed of 2.75 uA at each fold node (commit 7c608c4), which
leaves 0.25 uA in each fold diode and halves the output current, so the
output devices stand further from their edge of saturation.

Result: 60 dB at fast and 0.1 mA on the schematic of that commit. With
the class-AB boost and its limiter added later the same point reads
52.9 dB on the schematic and 53.5 dB on the extracted core (.ci/run on a
clean clone of commit 5164453 and of commit 0aa982b, and signoff sim
core_gain after commit 7f9f24d). Kept, as the best
figure.

Record: commit 7c608c4, doc/failures.rst (Amplifier) and signoff/pending.
