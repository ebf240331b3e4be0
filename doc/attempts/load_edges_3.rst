Load edges, attempt 3: a discharge path at VOUT
===============================================

Rows: as in attempt 1.

Change: a copy of the pull-up half's excess, ten times that of the
translinear loop's third device, drives an NMOS mirror of 40 that sinks
current at VOUT while the output stands high. The excess is zero at rest
whatever the input offset, so the path adds only its leakage at rest.
A first version hung the copy on the first boost tier's pull-up node, whose
20 um stacks make it slow, and it turned on 60 to 100 ns after the edge;
the copy now comes from the second tier's comparison node.

Result: with 100 ns edges the overshoot fell to 159.3 mV at typ, 179.4 mV
at slow and 160.6 mV at fast, with the undershoot of attempt 2. The 0.1 to
20 mA step kept 176.1 mV of overshoot at fast. A pull-up half twice as wide
and a discharge mirror three times as wide gave 139.2 mV with 100 ns
edges at fast but a ring at 20 mA at typ, so they were not kept.

Analysis: the discharge path and the tier both wait for the fold nodes, so
the overshoot peak forms in the first 40 to 60 ns, before either acts. A
faster sense needs a wider fold-node bandwidth, which the amplifier's
standing current budget does not give today, or a sense of VOUT that does
not pass through the amplifier, with a threshold that clears the static
error and the offsets at 5 sigma.

How it was judged: the working copy of attempt 1, at typ, slow and fast.
The figures on the extracted core are in signoff/pending.
