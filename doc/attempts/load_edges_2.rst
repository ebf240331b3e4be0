Load edges, attempt 2: an unclamped excess and a gain floor
===========================================================

Rows: as in attempt 1.

Change: the clamp went, so the tier's input is the fold-current excess over
its whole range (about 6.9 nA per mV at VOUT past the first 20 mV, where
the smaller fold current falls to zero faster). The translinear input device
is wide enough to stay in weak inversion at 10 uA, and a 0.5 uA floor
current beside the replica keeps the gain at about 7 at 0.1 mA, 12 at 1 mA
and 114 at 20 mA, which holds the tier's slope under 2 pi Cc p2 / 1.7 at
each load. The comparison and loop devices at the output are 0.13 um long,
so their nodes are small.

Result: with 100 ns edges the undershoot fell to 140.5 mV at typ, 165.6 mV
at slow and 164.4 mV at fast, and the ring at 20 mA was gone. The
overshoot stayed at 170.5, 190.4 and 177.2 mV. The 0.1 to 20 mA step kept
153.1 mV of undershoot at slow and 178.9 mV of overshoot at fast.

Analysis: the remaining undershoot forms during the edge. The fold nodes
take about 40 ns to swing, so the tier is late by that much, and at the
start of the edge the pass current, and with it the tier's gain, is still
that of 1 mA. A release is the harder case: PG must move fastest near the
end of the edge, where the pass current is lowest, and there the replica
holds the tier's slope at its low-current value.

How it was judged: the working copy of attempt 1, at typ, slow and fast.
