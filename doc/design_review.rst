Design review
=============

The plan was reviewed before any design work by reading it against the
requirements, with no simulation. Each fault below was worked through a
concrete case and the plan carries its fix. A second reading of the plan
added the two cases marked S1 and S2. No limit was eased for any of them.

The last column names the bench, row or run that now covers the case. Where
nothing covers it yet, the column says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An aux pair idling at microamps loads PG with 0.8 to 5.6 uS, so the
       gain at PG falls to 2 to 25 and VOUT moves 14 to 160 mV over the load
       range at slow. Its random imbalance alone moves VOUT by 34 to 48 mV.
     - serious
     - Class-B aux idling below 50 nA. Every device on PG counts in the
       60 dB, and the aux imbalance counts in the random budget.
     - Rows ``load_regulation`` (dc at slow) and ``output_accuracy_mismatch``;
       project row ``core_gain`` (core_gain bench, amplifier gain at PG with
       the aux connected, at least 60 dB at every corner).
   * - R2
     - A nulling zero placed near 2 f_u needs Rz near 24 kohm, whose pole
       with C_PG lands near 2 MHz under the local loops' crossover, for 30
       to 37 degrees at the pass gate.
     - serious
     - Rz of 1 to 3 kohm, 1/(2 pi Rz C_PG) above 25 MHz, and the margin
       taken at the pass gate as the least over every 0 dB crossing.
     - Row ``phase_margin`` (loop bench at 0.1, 2 and 20 mA, every corner);
       the two-crossing case in ``tests/test_measure.py``.
   * - R3
     - A sense corner at 3 f_u gives only 20 to 50 uA of gate current within
       a 10 ns edge and 185 to 290 mV of undershoot.
     - serious
     - Sense time constant of 10 to 20 ns and a slope gain of 20 to 30 pF,
       pair poles above 400 MHz.
     - Rows ``undershoot`` and ``overshoot``; ``bounce_mv`` and ``bounce_pct``
       printed by the step bench, with the project row ``step_bounce``.
   * - R4
     - Below its corner the aux acts as 12 to 40 pF of extra Miller
       capacitance, so start-up takes 11 to 17 us.
     - serious
     - Class-B threshold near 2 mV/ns, above the 0.4 mV/ns start-up ramp,
       and at least 5 uA of amplifier slew current.
     - Row ``startup_time`` at both loads; project row ``aux_idle`` (aux_ramp
       bench, under 50 nA into PG at a 0.4 mV/ns ramp, every corner).
   * - R5
     - With the amplifier's top at VDD - 0.2 V the array carries 0.1 to 1 mA
       at ff and 105 C, so VOUT floats up at no load.
     - serious
     - PG reaches VDD - 50 mV at fast with no load, and I_min exceeds three
       times the array's current at that gate voltage.
     - Row ``output_accuracy`` at fast and fast_cold; ``vout_noload_v``
       printed by the dc bench at every corner. The amplifier needs PG at
       VDD - 0.125 V with no load at fast rather than VDD - 50 mV, and
       there it holds VOUT at 0.904 V.
   * - R6
     - A load current source that is on before enable drags VOUT to -0.6 to
       -0.9 V, so start-up is measured from a forward-biased junction.
     - serious
     - The startup bench loads the output with a resistor (45 ohm for
       20 mA, 9 kohm for 0.1 mA).
     - startup bench, ``vout_before_en_v`` (project row ``startup_before_en``,
       within 10 mV of ground), held since the output discharge of D3.
   * - R7
     - The mismatch row names every corner, and CI draws samples only at
       typical.
     - moderate
     - No change in CI. ``make mc`` records 200 samples of dc and loop at
       typ, slow_cold and fast.
     - ``make mc``, recorded in doc/mismatch.rst with the run that made it.
   * - S1
     - At fast and 20 mA, just after the step, the loop through Cs, the pair
       and the pass device crosses near 130 MHz with about 22 degrees left,
       so it can ring while the aux is on. The loop bench sees the aux at
       rest and passes.
     - serious
     - Project rows on the step's bounce (at most a third of the
       excursion) and recovery (within 1% in 5 us) at every corner, and a
       loop run with the aux held on, judged as a project row at 45 degrees.
     - Project rows ``step_bounce``, ``step_recovery`` and
       ``aux_on_margin`` (bench ``aux_on_loop``). The aux fires only while
       VOUT moves, so the bench holds it on by feeding the core's VOUT port
       with VOUT plus a steady 10 mV/ns ramp, feeds PG the steady current
       that this state draws, and takes Middlebrook's loop gain at PG from
       a voltage and a current pulse, each against a run with no pulse. With
       the aux at rest the same method agrees with the AC analysis within
       0.2 dB and 1.5 degrees from 10 MHz to 2 GHz at every corner. The
       case holds: with the sink half on at 20 mA the margin is 3.0 degrees
       at 213 MHz at typ, 15.5 at slow and 8.8 at slow_cold, and at fast
       and fast_cold the loop rings on by itself near 210 MHz (.ci/run on a
       clean clone of commit 0aa982b, extracted core). The push half on at
       1 mA stays below 0 dB over the band. The cause is Rz: the aux
       current meets it in series with Cc at PG, so the aux loop stays
       flat near 25 dB up to the sense pole. With Rz from 810 to 230 ohm
       (commit f05866a) the margin is 41.3 degrees at 165 MHz at typ,
       52.8 at slow, 47.0 at slow_cold, 37.4 at fast and 32.5 at
       fast_cold (signoff run on a clean clone of that commit, extracted
       core), and the undershoot at slow moved from 141.1 to 142.2 mV.
       The row still misses at fast and fast_cold, and three recorded
       attempts (doc/attempts/aux_on_margin_1.rst to _3.rst) found no
       setting that meets it there and keeps the undershoot at slow, so
       it stands in ``signoff/pending`` as out of reach.
   * - S2
     - Power-up with EN high at fast and 0.1 mA. Below 0.9 V the amplifier
       holds PG near ground, so VOUT follows VDD and overshoots by about
       0.2 V once the supply passes the set point.
     - serious
     - Keep PG pulled to VDD until the supply nears its range, then
       release it as after an enable edge. The core holds a supply monitor
       (kalreg_supply_monitor) that compares 11/15 of VDD with VREF and
       releases PG at about 1.025 V on a 100 us ramp, below the 1.14 V of
       the range.
     - ramp bench, project rows ``ramp_function`` and ``ramp_overshoot``
       (at most 50 mV, every corner). The monitor bench prints the
       threshold under ``signoff sim``, and ``signoff run`` skips it because
       no row uses it.
       The overshoot is at most 37.0 mV (.ci/run on a clean clone of
       commit 92691ec).

Review of the first whole regulator
-----------------------------------

The first whole regulator in transistors was read cell by cell and run
outside CI: the step with PG and the aux's coupling nodes saved, a train of
steps, and dc, loop, step, startup and ramp at four crossings of process,
supply, temperature and passives. Cases D1 to D8 came from that reading.
The changed plan was then read once more against the same failure kinds,
which gave E1 to E4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Load release from 20 to 1 mA overshoots by 157 to 175 mV, because
       the aux's push side peaks 17 to 20 ns after the edge.
     - serious
     - The aux drives PG directly from class-B mirrors (see D2), so the
       push side turns the pass device off within the edge.
     - Row ``overshoot`` at every corner; ``make crossings``.
   * - D2
     - A train of 1 to 20 mA steps every 1 us walks VOUT down to 0.67 V at
       slow. The aux reached PG through 3 pF couplings that gave their
       charge back, and the amplifier moved PG at about 60 mV/us.
     - serious
     - The aux drives PG directly and keeps its charge. The amplifier has
       an error-driven class-AB boost of up to 5 uA at PG.
     - step_train bench with the project rows ``step_train_undershoot``
       and ``step_train_overshoot``; project row ``step_recovery``.
   * - D3
     - With EN low the pass array's leakage lifts the disabled output to
       67 mV at fast into 9 kohm, and further with no load.
     - moderate
     - An output discharge device in kalreg_pass, on while EN is low.
     - Project row ``startup_before_en``, which also holds the startup
       bench's operating point with EN low and no load.
   * - D4
     - The supply monitor sat inside kalreg_core, which the drawn core must
       not hold.
     - moderate
     - kalreg_supply_monitor is a leaf at the top level. kalreg_core holds
       kalreg_ea, kalreg_miller and kalreg_aux only.
     - LVS of the drawn core in ``signoff/kalreg_core.toml``.
   * - D5
     - core_gain and aux_ramp biased their blocks from ideal sources.
     - moderate
     - Both benches instantiate kalreg_bias.
     - The benches themselves.
   * - D6
     - loop, psrr and noise reached their operating point only through
       ngspice's transient fallback. At slow_cold and 2 mA that state was
       a different one (VOUT 0.896 V against 0.901 V).
     - moderate
     - Node sets for the bias loop, the monitor and the amplifier, and
       100 Gohm shunts so that gmin stepping converges
       (``benches/op_hints_open.spice``). The benches that use them hold
       the blocks in the deck, so the node sets also reach the extracted
       core.
     - The run logs of loop, psrr and noise hold no transient operating
       point at any corner.
   * - D7
     - The README called the amplifier a folded cascode.
     - minor
     - It is named as what it is: an NMOS pair folded into PMOS mirrors
       with a cascoded output.
     - README.
   * - D8
     - PSRR at 1 MHz and 20 mA is under 1 dB against the 20 dB stretch row.
     - minor (stretch)
     - None yet. The supply-rejection path is later work.
     - Stretch row ``psrr``, printed as a miss.
   * - E1
     - The undershoot floor is a charge balance at PG,
       (C_PG + Cc) dV_PG / (Cc + G). At a slope gain G of 20 pF it is
       130 mV at slow before any delay.
     - serious
     - G of at least 40 pF on both aux halves at slow, with the pair's
       poles near 1 GHz.
     - Rows ``undershoot`` and ``overshoot``; the aux_block bench prints G
       and tau for each half.
   * - E2
     - With direct drive, a dead zone that opens under mismatch becomes a
       DC current into PG, and a class-B half that idles at 50 nA at
       minimum length loads PG with 60 to 120 nS.
     - serious
     - Each dead zone holds 5 sigma of its own mismatch. At rest each
       half adds at most 3 nS at PG at fast.
     - Project row ``core_gain`` at 0.1, 2 and 20 mA; the aux's idle
       current over mismatch samples (project row and ``make mc``).
   * - E3
     - A load-adaptive amplifier bias that gives 5 uA after a release
       stands at 95 uA at 20 mA, and the gain at PG falls to 20 to 28 dB.
     - serious
     - No adaptive bias. The boost compares the two fold currents in a 3:1
       ratio, so it is off at rest and the standing current at PG stays
       that of the base mirrors.
     - Row ``load_regulation``; project rows ``core_gain`` and
       ``step_recovery``.
   * - E4
     - The class-AB expansion at light load pushes the loop's crossing
       above the pass device's pole (1.3 MHz at 0.1 mA, fast).
     - serious
     - A replica of the pass array at 1/128 limits the boost, less 1 uA,
       so it is near zero at 0.1 mA and reaches 5 uA from about 0.8 mA.
     - step_light bench (0.1 to 2 mA) with the project row
       ``step_light_bounce``; rows ``ramp_overshoot`` and
       ``startup_overshoot``.

Review of the built macro
-------------------------

The macro that met every binding row was read again around each load edge,
with edges of 30 ns to 1 us, a release to light load, a short and a supply
step, before the next steps were planned. The plan for those steps was then
read once against the same failure kinds. The cases below are the ones that
the large-error path and the output discharge answer. The short, the supply
step and the internal reference have their own later work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - After the aux's spike VOUT sits 70 to 100 mV low for about 100 ns
       and recovers at 0.5 mV/ns, the first boost tier's 5 uA over Cc.
       With 100 ns edges the aux holds the output's slope at its threshold
       for the whole edge, and the step reaches 172 mV at typ.
     - serious
     - A second boost tier, kalreg_large_error, comparing the fold
       currents 2:1, with a slope that follows the pass current through a
       replica. Clamps keep the fold nodes out of cut-off, so the tier
       lets go when the error reverses, and a soft start holds its
       pull-down half off until the start-up is over.
     - Project rows ``step_slow_undershoot``, ``step_slow_overshoot`` and
       ``step_slow_bounce`` at every corner; ``make edges`` for edges of
       10 ns to 10 us (doc/edges.rst, run on commit 4d1989a). Not met
       at slow and fast, see ``signoff/pending`` and the four records of
       doc/attempts/.
   * - G2
     - A release from 20 mA to a light load overshoots past 150 mV at slow
       and fast, because the pass device can only stop sourcing and the
       charge left on C_L goes through the light load alone.
     - serious
     - A discharge device at VOUT (x120) driven by a copy of the pull-up
       half's excess, which is zero at rest whatever the offsets.
     - Project rows ``step_wide_undershoot``, ``step_wide_overshoot`` and
       ``step_wide_bounce`` (0.1 to 20 mA, 10 ns edges) at every corner.
       Not met yet at fast, see ``signoff/pending``.
   * - G4
     - At 0.1 mA at the slow crossings and in 23 of 600 mismatch samples
       the loop gain at DC changes sign, because the first tier's cap
       device sat on PG with its gate following PG through the limiter.
     - serious
     - The cap devices sit at the rail end of each boost stack. No device
       on PG has a gate that follows PG.
     - Row ``phase_margin`` at 0.1 mA; ``make mc`` and
       ``make crossings-extracted`` still to be re-run on this design
       (``signoff/pending``).
   * - F1
     - A large-error path of fixed slope (1.4 to 2 mS) puts the loop's
       crossing at 5 to 6 MHz at 0.1 mA, above the pass device's pole,
       with 11 to 13 degrees.
     - serious
     - The path's slope is the excess times the replica current over a
       0.5 uA reference, about 7 at 0.1 mA, 12 at 1 mA and 114 at 20 mA
       times the excess's own slope, sized for 2 pi Cc p2 / 1.7 at each
       load with the 3:1 comparison of the first version. Held on at typ
       and 0.1 mA, the loop still crosses near 1.6 to 1.8 MHz, above p2
       (doc/failures.rst, section Large-error path).
     - Project row ``path_on_margin`` (path_on_loop bench: the path held
       on by a 40 mV error at 0.1, 1 and 20 mA, both halves, every
       corner). The pull-up half is read at every load. The pull-down
       half's loop gain is negative at DC, because the replica follows PG,
       so no margin is read for it yet (``signoff/pending``).
   * - F2
     - A window comparator at VFB reads the amplifier's offset as error
       and would conduct at rest in a 3 to 5 sigma sample.
     - serious
     - The path compares the two fold currents in a 3:1 ratio, which are
       equal at rest for any input offset.
     - Project rows ``path_idle_current`` (at most 20 nA) and
       ``path_idle_conductance`` (at most 1 nS) on the path_idle bench,
       with the amplifier balanced and PG swept from 0.4 V to
       VDD - 0.125 V, at every corner. The conductance is not met at fast
       yet, and the path's idle current over mismatch in ``make mc`` is
       still to be recorded (both in ``signoff/pending``).
   * - H1
     - Ramps of 100 us or 1 ms, EN high, overshot 60 mV: the soft start
       had ended before the monitor released PG.
     - serious
     - Soft start held reset until the monitor's release (RUN).
     - Rows ``ramp_function``, ``ramp_overshoot`` over three ramps.
   * - H2
     - A release 200 ns after a 1 to 20 mA step overshot 162 mV at fast.
     - minor
     - A 50 fF lead from VOUT into NA ends the pull-down boost and path
       before the recovery overshoots.
     - Row ``step_pulse_overshoot``.
