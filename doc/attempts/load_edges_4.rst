Load edges, attempt 4: fold clamps, an earlier turn-on and a wider discharge
===========================================================================

Rows: as in attempt 1.

Change: three changes on the design of attempt 3.

- Each fold node has a clamp. A fold node whose pair side fell below the
  bleed current cut its diode off and rose to VDD, and it needed hundreds
  of ns to return once the error reversed. The second tier, which reads
  the fold currents, then stayed on past zero error, and on the extracted
  core VOUT rang at about 2.7 MHz and 70 mV peak to peak for 2 us at
  20 mA at typ, with 100 ns and with 10 ns edges (29.9% bounce). A PMOS
  on each fold node now holds it near where its diode carries a quarter of
  its rest current, biased from a replica of the diode and the clamp.
- The second tier compares the fold currents 2:1 instead of 3:1, so it
  turns on at two thirds of the error.
- The discharge device at VOUT is three times as wide (x120).

Result, on the schematic, step_slow deck at each corner with the tier's
nodes saved:

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot (mV)
     - Overshoot (mV)
   * - typ
     - 129.3
     - 126.2
   * - slow
     - 151.4
     - 164.6
   * - fast (before the wider discharge)
     - 150.0
     - 153.5

The ring is gone at every corner run. The 0.1 to 20 mA step gives
153.1 mV of undershoot at slow and 172.9 mV of overshoot at fast, and
after the release at fast VOUT rings for about 1.5 us within 12 mV at
4 MHz.

Also tried: a pull-down output 1.5 times as wide with no floor current
beside the replica (171.7 mV at slow), a pull-up output and discharge
twice as wide (169.9 mV of overshoot at slow), a discharge copy twice as
wide (177.3 mV, because the copy's gates slow the pull-up comparison node)
and output stacks of three devices against leakage (160.9 mV at slow).
None was kept.

Analysis: the tier still turns on 60 to 70 ns after a 100 ns edge starts,
because the input pair's differential current grows by only about 7 nA
per mV of error at VOUT and the comparison node must first rise by a
threshold. The undershoot at slow now misses by about 1 mV on the
schematic, and the extracted core adds about 15 mV. A faster sense of the
error, ahead of the fold nodes, is the next step.

How it was judged: copies of the step_slow and step_wide decks that signoff
sim wrote for the schematic at each corner, with the cells edited and the
tier's nodes saved (ngspice 45, one thread). The figures on the extracted
core are in signoff/pending.
