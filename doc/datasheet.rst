kalreg datasheet
================

kalreg is a capacitor-less low-dropout regulator hard macro for the 0.9 V
core rail of an accelerator tile on IHP SG13G2. It regulates from a 1.14 to
1.32 V supply over 0 to 105 C and holds a 1 to 20 mA load step with 10 ns
edges within 150 mV, with only the tile's 300 pF of on-chip decoupling on
its output.

Two loops share the pass gate (PG). The main loop is a Miller-compensated
two-stage amplifier: an NMOS input pair folded into PMOS mirrors with a
cascoded output and an error-driven class-AB boost, driving a PMOS pass
array through Rz and Cc. The auxiliary loop senses the output's slope
through a small capacitor on each side and sinks or pushes PG current
directly, only during fast edges. It is idle at rest, so it costs neither
quiescent current nor DC accuracy.

Block diagram
-------------

::

   VDD ──────────────┬─────────────────────────────┬──────────────┐
                     │                        ┌────┴─────┐        │
   VREF ─ 10 kΩ ─(−)┌┴──────────┐   PG        │ pass     │        │
                    │ EA, class-├──────┬──────┤ PMOS     │  VOUT  │
             VFB ─(+)│ AB boost │      │      │ array    ├────┬───┼── Rwire ── tile load
                    └┬──────────┘   Rz─Cc ────┴──┬───────┘    │   │
                     │               │           │ min-current│   │
                     │  aux: Cs ─ class-B pair ──┤ sink,      │   │
                     │   (senses VOUT, drives PG)│ discharge  │   │
   EN ─ bias (beta multiplier + start-up) ───────┘   divider 1:5 (VFB = 5/6 VOUT)
   VDD, VREF ─ supply monitor ─ holds PG at VDD until VDD reaches 1.025 V

The drawn core holds the amplifier (kalreg_ea), the large-error path
(kalreg_large_error), the Miller network (kalreg_miller) and the aux loop
(kalreg_aux). The large-error path is a second tier of the amplifier's
class-AB boost. It compares the amplifier's two fold currents 2:1, so it is
off at rest whatever the input pair's offset, and while one fold current
exceeds twice the other it drives PG with the excess times a replica of the
pass current, and sinks current at VOUT while the output stands high. Each
fold node has a clamp that keeps it out of cut-off, so the path lets go as
soon as the error reverses. A 50 fF capacitor from VOUT to the copy of the
first fold current that the boost and the path compare turns both pull-down
stages off while the output is still rising back after a load step, so VOUT
passes its 20 mA level by at most 5.8 mV on the way up (slow, step bench in
the named run). The pass array
(kalreg_pass), the divider, the bias and the supply monitor are schematic
blocks of the same macro.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.14 to 1.32 V
   * - VSS
     - ground
     - substrate and return
   * - VREF
     - input
     - 0.75 V reference, from a source of up to 10 kOhm; draws no DC current
   * - EN
     - input
     - static CMOS level referred to VDD; high enables the regulator
   * - VOUT
     - output
     - 0.9 V regulated output; discharged to VSS while EN is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD (V)
     - 1.14
     - 1.2
     - 1.32
   * - Temperature (C)
     - 0
     - 27
     - 105
   * - Load current (mA)
     - 0
     -
     - 20
   * - Load edge, 1 to 20 mA (ns), see below
     - 10
     -
     - 30, then from 300
   * - Output decoupling (pF, cap_cmim on the tile)
     -
     - 300
     -
   * - Tile rail to the load point
     -
     - 0.25 Ohm and 20 pF
     -

The step rows hold for 10 ns edges, as the specification asks, and make
edges (doc/edges.rst, make edges on commit 4d1989a, before the soft start
and the lead capacitor at NA) found undershoot and overshoot within 150 mV
at every corner for 1 to 20 mA steps with edges of 10 and 30 ns and of
300 ns to 10 us, and for steps between 0.1 and 5 mA, 1 and 5 mA and 5 and
20 mA with 10 ns edges. The sweep has not been repeated on the present
design. Two cases miss on it (.ci/run on a clean clone of commit 92691ec).
With 100 ns edges the undershoot reaches 159.4 mV at slow and 154.8 mV at
fast and the overshoot 168.8 mV at slow, because the aux stays below its
threshold there and the large-error path turns on 60 to 70 ns after the
edge starts. A step from 0.1 to 20 mA and back with 10 ns edges overshoots
by 193.7 mV at fast and 163.1 mV at slow, and undershoots by 167.4 mV at
slow and 156.7 mV at fast. The sweep has two edge times a decade, so edges
between 30 and 300 ns other than 100 ns were not run and must be taken as
missing too.

.. figure:: edges.png

   Undershoot and overshoot of the 1 to 20 mA step against edge time
   (make edges on commit 4d1989a).

The single-step rows hold each load level for about 13 us or more, and
the step train changes the load every 1 us. The pulse row releases the
load to 1 mA 200, 250 or 300 ns after a 1 to 20 mA step, and the output
overshoots by at most 146.9 mV, at fast with the 300 ns hold (.ci/run on
a clean clone of commit 92691ec). Holds outside 200 to 300 ns are not
part of any row.

With EN low the bias stops, PG is held at VDD, VOUT is discharged to VSS
and the supply draws leakage only. The supply monitor holds PG at VDD
until EN is high and the supply reaches about 1.025 V, below the 1.14 V
of the operating range (on a 100 us ramp, as the monitor's schematic
notes; 1.023 V on the 1 ms ramps at typ and fast in copies of the ramp
deck with RUN saved), and then releases it. The large-error path's
pull-down half stays off from that release until its soft start has timed
out, 5.9 us at fast and 9.6 us at slow_cold (copies of the startup deck
that signoff sim wrote for the schematic, with the timing node saved), so
a load step in that window is held by the main loop and the aux alone.
After an enable edge the release follows EN by about 40 ns (the same
copies, 31 ns at fast and 39 ns at slow_cold). With EN tied
high, supply ramps of 10 us, 100 us and 1 ms, with no load and with
0.1 mA, overshoot the output by at most 37.0 mV at any corner, the 10 us
ramp at fast with no load, and the slower ramps by at most 12.7 mV
(.ci/run on a clean clone of commit 92691ec, 2026-12-26). At fast_cold
with no load, VOUT rings at about 2.2 MHz by up to 16 mV from its 1 us
running mean from about 4 us before the end of the 100 us ramp until about
4 us after it (VOUT of the same run). The cause is not traced yet.

Electrical characteristics
--------------------------

The table below holds every row of the specification and every project
row, from the named sign-off run at the five corners. Rows that name fewer
corners in the specification (load regulation at slow, quiescent current
at typ) are still listed at every corner that the run simulated. Figures of
the whole regulator come from the extracted core with the other blocks as
schematics. Rows whose figure comes from the model say so.

.. include:: characteristics.rst

PSRR is a stretch row and is not met. With no supply-rejection path, PG
does not follow VDD, and the pass device passes supply ripple almost
unattenuated at 1 MHz.

The model against the transistors
---------------------------------

The Python model (``kalreg/model.py``) takes every figure from block runs
that its bench makes at the same corner on the extracted core: the pass
array's current table and capacitances, the core's current into PG
against input error and PG, its transconductance, output conductance,
fold pole and PG capacitance, the aux's response to output ramps, Cc, Rz,
the sense capacitors and the decoupling as valued at the corner, the
amplifier's matched pairs with the kit's mismatch coefficients, and the
.noise densities of the amplifier and the divider. The step is integrated
in time with the aux loop, the amplifier's slew and the pass array's
large-signal current. The large-error path enters through the core's
current into PG against input error, because the core's block run holds
it, so the model gives the path its static transfer and the amplifier's
fold pole but no lag of its own. The lead capacitor at NA acts only on the
comparisons of the boost and the path, and the model leaves it out. The
transistor step runs in the same bench.

.. include:: model_figures.rst

With Rz at 810 Ohm the transistors rang for two short cycles on the
rising edge and the model, which reproduced only the first, read 6% low at
typ. With Rz at 229 Ohm the output recovers from its first dip without a
second one at typ, and the model's undershoot agrees with the transistors'
within 0.19% at typ in the named run. The locked agreement row allows 20%.
With 100 ns edges the model reads low, because the path turns on later in
the transistors than through the fold pole alone.

Curves
------

Every curve below is drawn by a committed script from the named run, and
says so in its footer.

.. image:: load_step.png

.. image:: loop.png

.. image:: psrr.png

.. image:: noise.png

.. image:: output_load.png

The sweeps below are too long for transistors and come from the model at
typ (``make sweeps`` at typ on commit f05866a). Undershoot is lowest,
near 99 mV, for edges of 18 to 32 ns. Faster edges beat the aux's firing
delay. Slower edges keep the output's slope near the aux's threshold, so
the main loop carries the step and the undershoot reaches 148.4 mV at
100 ns, where the transistors give 172.2 mV. The aux's time constant
moves the undershoot by about 5 mV over a factor of two either way. Half
the slope gain raises it by 12 mV and a quarter by 40 mV. The phase
margin falls to 55.9 deg with no load, where only the 50 uA
minimum-current sink keeps the pass
device's gm up.

.. image:: model_sweeps.png

Design choices
--------------

Values at typ in this section come from the model bench's block runs in the
sign-off run named in the characteristics table, on the extracted core.

- Device flavour. Every device is sg13_lv. The 3.3 V devices need more
  gate voltage than a 1.14 V supply leaves.
- Input-pair polarity. The pair is NMOS, because a PMOS pair at 0.75 V
  needs a supply above about 0.75 + 0.45 + 0.15 = 1.35 V. It runs in weak inversion with source
  degeneration, 2 x 20 um by 2 um, for offset and headroom.
- Amplifier topology. The pair folds into PMOS mirrors of gain 1.5 into a
  cascoded output, because a textbook folded cascode drops out when PG must
  sit close to VDD at fast and no load. An error-driven class-AB boost
  raises the current at PG to +4.9 and -5.0 uA at typ and 2 mA for large
  errors, and a replica of
  the pass current at 1/128 limits the boost at light load.
- Cc and Rz. Cc is two 5 pF cap_cmim plates (10.0 pF at typ, 9.0 to
  11.0 pF over the corners), which sets the main loop's unity gain. Rz is
  one rppd of 2 um by 1.5 um (229 Ohm at typ, 210 to 249 Ohm over the
  corners). Rz also sets the aux loop: the aux current at PG meets Rz in
  series with Cc, so the aux loop's gain near its crossing grows with Rz.
  At 810 Ohm the loop with the aux on kept 3.0 degrees at typ and rang by
  itself at fast; at 229 Ohm it keeps 32.5 to 52.8 degrees over the
  corners, and a shorter Rz would add margin only by raising the undershoot
  at slow (doc/attempts/aux_on_margin_1.rst). Below 1/gm of the pass device
  at light load, Rz leaves a right half-plane zero at 1/(2 pi Cc (1/gm -
  Rz)), about 140 MHz by that formula with 1/gm at 340 Ohm (0.1 mA, 105
  C), far above the main loop's unity gain.
- Sense capacitors and time constant. Each aux half senses through a 1 pF
  cap_cmim (1.02 pF at typ, 0.92 to 1.12 pF over the corners) into a
  common-gate input. The model's fit to the aux's ramp runs puts the
  threshold at 1.29 mV/ns (sink) and 0.96 mV/ns (push) at typ, and the
  output's time constant once it has fired at 0.52 and 0.45 ns.
- Slope gain. The charge balance at PG asks for at least 40 pF of slope
  gain on each side. With PG held at 0.55 V (the aux_block bench), the
  aux drives 41.5 to 45.5 pF (sink) and 50.8 to 59.6 pF (push) times a
  10 mV/ns slope into PG over the five corners. At the operating point of
  a 1 mA load, where the sink half starts on a rising load edge, the model
  bench finds 40.1 pF at typ and 32.8 pF at slow, with current limits of
  0.91 mA (sink) and 1.11 mA (push) at typ.
- Minimum current and pass array. The pass array is 16 units of 80 um at
  0.13 um, 1.28 mm in all, so PG sits at 0.40 V at slow_cold and 20 mA in the
  model bench's block runs and the amplifier's output keeps its headroom.
  A 50 uA sink on VOUT, sized against the array's leakage at ff and 105 C,
  keeps the light-load gm up and the output in regulation with no
  load.

Mismatch and crossings
----------------------

The records below predate the large-error path, the fold clamps and the
soft start, and have not been repeated on the present design.

Over 200 mismatch samples at each of typ, slow_cold and fast (make mc on
commit 3dd2408, with kalreg_core from its extraction), the output stayed
within 0.8857 to 0.9130 V at 0.1, 2 and 20 mA, against the
specification's 0.864 to 0.936 V, the phase margin stayed within 71.8 to
100.7 degrees where it could be taken, and the aux's idle current into PG
stayed below 1 nA. This range does not hold for the present design, on
which some samples at fast and 0.1 mA keep less than 45 degrees of phase
margin (a finding from outside the recorded runs, as make mc has not been
repeated). The phase margin could not be taken in 23 of the 600 samples
at 0.1 mA (8 at slow_cold, 15 at fast), where the loop gain changes sign
at DC. The model's error budget, from the kit's mismatch
coefficients and the drawn areas, puts the random offset at 13.8 mV (3
sigma) at typ, against a measured sigma of 3.9 mV over the samples.
Details are in the mismatch record.

At the four crossings of process, supply, temperature and passives (make
crossings and make crossings-extracted on commit f05866a, on the
schematic and on the extracted core), every row held except the phase
margin at 0.1 mA at the two slow crossings, for the same DC sign change.
The step rows hold with the least room at ss, 1.14 V, 105 C with bcs
passives on the extracted core: 148.3 mV of undershoot and 148.7 mV on
the step train against 150 mV. Details are in the crossings record.

Layout
------

The drawn core occupies 20808 um2 (173.67 by 119.8 um) and passes the kit's DRC and an LVS
match in the named sign-off run. The picture is drawn from the GDS by
layout/plot.py. The pass array, the divider, the bias and the supply
monitor are not drawn yet.

.. image:: layout.png

Open items
----------

Every item below is listed in signoff/pending with its figures from the
named run.

- The large-error path misses the 100 ns edge rows at slow and fast
  (159.4 mV of undershoot at slow, 168.8 mV of overshoot at slow) and the
  0.1 to 20 mA step rows at slow and fast (up to 193.7 mV of overshoot at
  fast), after four recorded attempts (doc/attempts/).
- The path's margin with it held on has no figure, because the pass
  replicas in the core make the loop gain at PG negative at DC with the
  pull-down half on. Its idle conductance at PG is 23.2 nS at fast
  against 1 nS.
- The amplifier's gain at PG is 56.0 dB at fast and 20 mA against the
  60 dB of its row, and has no figure at fast and 0.1 mA.
- The loop at PG with the aux's sink half held on at 20 mA has 41.4
  degrees at typ, 37.5 at fast and 32.5 at fast_cold (project row
  aux_on_margin, at least 45 degrees). With the push half held on at 1 mA
  the loop gain stays below 0 dB at every corner.
- PSRR at 1 MHz is near 0 dB against the stretch row's 20 dB.
- The loop gain at 0.1 mA changed sign at DC at the slow crossings and in
  some mismatch samples before the first tier's cap devices moved to the
  rail end of their stacks. The mismatch and crossing runs have not been
  repeated since.
- The whole CI took 51.4 minutes on 8 cores against a 30 minute target.
