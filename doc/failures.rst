Design failures
===============

Each entry is a design or bench failure met while building kalreg, with its
cause and the fix that went in.

Bias
----

- A plain beta multiplier spread IB_EA from -22% to +49% over the corners.
  The degeneration voltage came out 1.20 (ss) to 1.39 (ff) times VT ln 8, so
  process added to the PTAT slope and the rppd corner, and longer channels or
  deeper weak inversion changed nothing. A temperature-correction sink
  (XMN3, XMN4 and XRT1 to XRT8) takes the VGS of a small NMOS over rppd out
  of the diode branch, and the spread is now -4% to +8%. The current is flat
  rather than constant-gm, so weak-inversion gm in the amplifier falls
  roughly as 1/T.
- With EN low the block leaked 0.3 uA at fast, mostly through XMN2 with pbias
  held at VDD. A footer switch (XMFOOT) now opens the resistor returns, and
  the leakage is 18 nA.
- Longer NMOS switches leaked more: the footer leaked 45 nA at 0.5 um against
  6 nA at 0.13 um. Every EN switch now has minimum length.
- The first start-up injector (1 um by 0.5 um) kicked IB_EA to 55 to 65 uA,
  27 times its final value. A 0.15 um by 4 um injector gives no overshoot.
- With the supply ramped from zero over 10 us, start_us came out at 4.7 to
  7.1 us against the 5 us row. The block runs from 0.68 to 0.83 V of supply,
  and that part of a 10 us ramp alone takes longer than 5 us, whatever the
  circuit. The row is now judged on a 1 us ramp (1.0 to 1.3 us), and the
  10 us ramp is printed as ``start_ramp10_us``. The whole regulator's 10 us
  ramp is held by the ramp bench.

Supply monitor
--------------

- A single-stage comparator with a small NMOS pair, its gates at 0.75 V,
  ran in strong inversion with a gain near 12 and lagged the ramp, so PG was
  released at 1.06 to 1.09 V. A weak-inversion pair on a long tail and a
  second stage release it at 1.037 V on the 10 us ramp.
- A single 30 um pull-up PMOS with its gate at VDD leaked 25 nA into PG at
  fast. Two stacked devices with their middle node pulled to VSS once PG is
  released leave 0.66 nA.
- Holding PG within 50 mV of VDD at a 0.5 V supply and slow_cold needs a
  switch of 60 um or more, which leaks at least 1.3 nA into PG at fast. No
  fix was found. The 30 um switch holds from 0.55 V, which is below the
  0.68 V at which the bias starts, so the amplifier cannot pull PG down
  before the hold is firm.
- A deck parameter named ``ln`` clashed with ngspice's log function and was
  renamed.

Core
----

- A classic folded cascode had no PMOS headroom near VDD at ff and 105 C.
  Its gain fell below 5 at VDD - 0.17 V, and VOUT rose by 13 mV at 0.1 mA
  and 28 mV at no load. The amplifier now folds into bleed sources with a
  single-device pull-up, and the rise is 2.4 mV and 3.5 mV.
- Mirror fingers of 1 um against 2 um left no output-branch current at
  slow_cold, and the amplifier stuck with PG at 0 V. Every mirror finger now
  has the same width.
- Driving PG directly from a class-B aux pair leaked 60 to 100 nA per
  device at ff and 105 C. Clamping the pair harder raised the threshold to 3
  to 5 mV/ns and the undershoot to 160 to 200 mV. The output devices now
  reach PG through 3 pF coupling capacitors.
- 2 um long mirrors in the aux chain added about 5 ns of delay and 242 mV
  of undershoot. Short mirrors with a pre-supply current took it out.
- Weak-inversion NMOS bias units moved their current by 15% between 0.3 and
  0.8 V of drain voltage, and the source half idled at 13 uA at fast. The
  units are now 0.3 um by 8 um, with a separate weak-inversion diode for the
  pre-sink.
- The sink fired at enable when its tail came up before the pre-supply, and
  unbiased restore devices left the coupling nodes at the wrong rail. The
  tail now follows the PMOS reference, and the restore devices are gated
  from the rails.
- With a restore current of 0.08 uA the sink's coupling node was still
  depleted 13 us after the bench's 0 to 1 mA step, and the undershoot at
  slow was 246 mV in CI. At 0.26 to 0.59 uA the undershoot meets its row,
  but the slow return of that node stretches recovery past 5 us at slow,
  slow_cold and fast.
- core_gain with VOUT free read 53 dB at fast, because the pass device's
  gain multiplies the 1 nA that PG feeds into its gate. The bench holds
  VOUT in AC with 1 F and reads 62 dB.
- At slow_cold and fast_cold with 0.1 mA ngspice reaches core_gain's
  operating point only through its transient fallback, in which the 1 F
  kept VOUT at 0 V, so PG sat at ground and the bench gave no gain. The
  bench now finds the operating point with VOUT free and then pins VOUT
  at exactly that voltage with a source for the AC run. The two cold
  corners read 75.5 and 73.3 dB at 0.1 mA. The other runs are within
  0.2 dB of the 1 F hold, except slow at 0.1 mA, 79.9 dB then and 78.8 dB
  now (.ci/run on a clean clone of commit 0aa982b against signoff sim
  core_gain on the extracted core after commit 7f9f24d).

- The first class-AB boost took its thresholds from fixed currents, an NMOS
  of 4 um from IB for one half and a PMOS of 16 um from vbp for the other.
  They differed by two times, and at fast the pull-down half sank 0.18 uA
  at rest. The boost now compares the two fold currents in a 3:1 ratio, so
  its threshold follows the fold current at every corner.
- Boost output mirrors of 0.5 um length leaked up to 0.16 uA at fast with
  their gates at VSS. The limiter's cascode modulated that leakage with
  PG, which showed as a negative conductance at PG. The mirrors are now
  1 um long, and the leakage is below 0.1 uA.
- The boost's cap devices, sized like the limiter's diode, passed only 3.2
  of the 5 uA ceiling, because the boost mirror's drop degenerates them.
  They are 1.5 times wider.
- The amplifier's gain at PG was 42 dB at 0.1 mA at fast, where PG sits at
  VDD - 0.18 V and the pull-up's cascode has dropped out. A longer mirror
  made it worse (38 dB). A bleed of 2.75 uA, which leaves 0.25 uA in each
  fold diode and halves the output current, gives 60 dB there.

- The model gives PMOS fingers wider than about 15 um a much higher
  threshold (50 times less current at 60 um), so a 7.5 um diode mirrored
  into one 60 um finger gave the push half a slope gain of 2 pF. Every
  mirror finger of the aux is now 10 um or less and matches its diode.
- PMOS stacks from VDD to PG could not be held off at PG = VDD - 0.125 V.
  With 10 um fingers they added 12 to 270 nS at fast, whatever held their
  middle node. The push half now reaches PG through an 80 um NMOS switch
  whose gate sits at VSS at rest.
- A dead zone at the sense input, with the pre-supply above the tail, had
  the first diode swing 0.33 V before it conducted: 7 to 9 ns of delay,
  173 mV of undershoot at typ and ringing. The first mirror now keeps a
  standing current, and the dead zone sits at the output-gate clamp.
- The push switch driven by a plain inverter on the push gate closed about
  12 ns into the ramp at slow. A copy-current comparator now drives it
  through two inverters.
- Clamp and comparator edges coupled through gate overlap into IB and the
  PMOS reference and moved the pre-sink by more than the push half's
  standing current, so the switch chattered. The bias lines carry 0.6 pF
  decoupling capacitors.
- With the bias off the comparator floated, the switch closed while EN was
  low, and the push half fired a 56 uA pulse into PG as the bias started.
  An always-on weak pull-down (XMCR) holds it open.
- Current-source fingers of 0.5 um against a 2 um reference gave 20 to 25%
  more current. The aux uses common finger widths throughout.
- Series resistors of 2 to 8 kohm to stretch the sense time constant
  deepened the slow undershoot to 141 to 173 mV and did not damp the
  ring. They were taken out, and the push half's time constant stays at
  6 to 9 ns, below the planned 10 to 20 ns.
- A minimum-size push mirror had a threshold sigma of 0.59 mV/ns, with one
  sample at 0.05 mV/ns. 1 um by 0.5 um devices give 0.28 mV/ns.
- In an aux_block deck a ``>`` inside ``let`` is read as output redirection,
  and vectors made after a transient are gone after a later ``op``. The
  comparisons sit inside ``if``, and the ramp figures print first.

Whole regulator
---------------

- With EN tied to a supply that ramps over 10 us, the output overshot by
  57 mV at typ and 84 mV at fast (ramp bench, interim core), because the
  amplifier held PG near ground while VOUT followed VDD and then had to slew
  PG up by about 0.75 V. The supply monitor now holds PG at VDD until the
  supply passes about 1.04 V. The same bench then gave 3.5 mV at typ and
  52.1 mV at fast, and 48.9 mV at fast once the aux restore current was
  raised.
- In CI the core_gain bench gave no value at slow_cold. The operating point
  of its AC run failed, and ngspice's transient fallback left the amplifier
  off, so the gain read -172 dB. Node sets on VOUT, PG and VFB now bring
  both operating points to the regulating one (69.8 dB there).
- Before enable, the startup bench's 9 kohm load sat at 67 mV at fast,
  against the 10 mV that shows the output starts from ground. The pass
  array leaks several uA at 105 C with PG at VDD, and the minimum-current
  sink is off with the bias. No fix is in yet; an output discharge switch
  while EN is low is the usual one.
- The first step runs of the whole regulator gave 164 mV of undershoot and
  171 mV of overshoot at typ.
  The aux sizing of the current core gives 130 mV and 158 mV at typ, and
  the step still misses at slow, slow_cold and fast.

- The kit allows at most 5625 um2 for one MIM (MIM.g), so the 10 pF Cc of
  one 81.65 um square could not be drawn. It is now two plates of
  57.735 um.
- loop, psrr and noise found their operating point only through ngspice's
  transient fallback, and at slow_cold and 2 mA the loop bench linearised
  at VOUT = 0.896 V, a different state from the regulating one at
  0.901 V. gmin stepping stopped on singular matrices at the inner nodes
  of rppd chains in the monitor and the bias. Node sets for the bias loop,
  the monitor, the amplifier and the aux, and 100 Gohm shunts to ground,
  bring every corner at 2 and 20 mA to the regulating point without the
  fallback. At 0.1 mA at the cold corners the fallback is still taken.
- A node set on a node that a deck does not have stops ngspice with a
  syntax error, so the loop bench sets its split gate node apart from the
  shared hints.
- The core_gain bench still finds its operating point only through the
  fallback at 0.1 mA at slow_cold and fast_cold, where the 1 F that holds
  VOUT in AC keeps the fallback from settling and leaves PG at 0 V. With
  node sets taken from a converged solution it converges. Its 1 GH
  feedback inductor was replaced by a series source, which did not help.

- The amplifier's boost outputs were single devices. At slow and 0.1 mA
  their leakage, passed by the cap device whose gate follows PG through
  the limiter, made a negative conductance at PG larger than the mirrors'
  own, and the loop gain at DC changed sign (the loop bench read
  -180 degrees at 0.01 Hz). The outputs and their diodes are now stacked
  pairs. The core gain of 60.3 dB read at 0.1 mA at fast before the
  change had been lifted by that negative conductance. It is 52.9 dB.
- A second analysis in the same deck skips gmin and source stepping and
  goes straight to the transient fallback when its first iteration fails.
  Each analysis now follows a ``reset``, with load changes made through
  ``alterparam`` so that they survive it.
- The loop bench refused a genuine loop at slow and 0.1 mA, whose phase at
  10 Hz was already -138 degrees behind a dominant pole near 17 Hz. The
  sweep now starts at 0.01 Hz.
- The startup bench's disabled operating point at slow_cold failed even
  in the transient fallback. The bench now runs a short transient with EN
  low and no load, with the 100 Gohm shunts.

Measurement code
----------------

- A step window that ended at the next edge's midpoint failed with "vout
  does not settle within 1%", because vout had already moved there. Windows
  now end, and levels are taken, where the edge starts.
- ``let iload = i(il)`` on a current source fails in ngspice 45 with "no
  such function as i". The benches read load currents through a 0 V sense
  source.
- ngspice writes ``let`` vectors under names that follow their type
  (``v(vout)``, ``i(iload)``). The reader looks up ``name``, ``v(name)`` and
  ``i(name)``, and the bias bench sets ``settype notype``.
- A VDD ramp still rising at the end of a run moved the 5% trigger, because
  the final value is the mean of the last 5% of the run. Every ramp bench
  lets VDD settle well before that.
- Importing numpy took 0.87 s of CPU against 0.19 s with
  ``OPENBLAS_NUM_THREADS=1``, because it starts a thread on every core. The
  tests' subprocesses set it.

- The step measure took the level before an edge where the load current
  last sat within 1% of its lowest value. With a base load applied after
  start-up, that was the unloaded stretch before the base load. The edge
  now starts at the last flat sample before its midpoint.
- A figure that a deck echoes is not read when the bench also has a post
  script, so the startup bench writes its EN-low operating point to a raw
  file for the post script.

Benches
-------

- Once the core was simulated from its extraction, psrr, noise and
  dc_points stopped with ".nodeset syntax error" at every corner. signoff
  renames a node set on an inner net of the drawn core only one instance
  below the deck (``xcore.xea.fa`` becomes ``xcore.xea_fa``), and these
  benches reached the core through an instance of kalreg
  (``xdut.xcore.xea.fa``). The stretch rows they feed gate nothing, so the
  whole run still ended OPEN. They now hold the blocks in the deck
  (benches/regulator_flat.spice, which a test compares with the kalreg
  subcircuit), as loop does. At typ, psrr gives -0.34 dB and noise 74.4 and
  68.3 uVrms at 0.1 and 20 mA on the extracted core.

- A trial deck with two noise runs after an operating point and two
  transients stopped with "no such plot named noise1", because ngspice
  numbers plots across every analysis of a deck. The noise bench selects
  each density with ``setplot previous`` after its noise run.

- Once the supply monitor drove the large-error path's soft start (RUN),
  the disabled operating point of dc and of the step benches at slow_cold
  failed in gmin and source stepping and then in ngspice's transient
  fallback too ('timestep too small' at an inner node of the monitor's
  divider), where the fallback had found it before. These benches now
  carry the 100 Gohm shunts of the startup bench, and gmin stepping
  converges. The node set on the monitor's hold output, renamed RUN, had
  stopped loop, noise and psrr with a node set syntax error until
  benches/op_hints_open.spice named the new net. In .ci/run on a clean
  clone of commit 5fc40ff, 6 of the 15 path_on_loop runs did not reach the
  held state: the DC sweep of the hold current stopped with 'timestep too
  small' at typ at 0.1 and 1 mA (at 1.5 and 2.5 uA) and at slow_cold at
  0.1 mA, and VOUT jumped past 40 mV at slow at 0.1 and 20 mA and at
  slow_cold at 20 mA; the other 9 gave the negative DC loop gain that
  path_on_margin lists. core_gain's pinned operating point moved at typ
  and 20 mA. Both benches now tie the core's RUN to EN, where the
  monitor's RUN stands in every state they hold.

Planted faults
--------------

- The first circuit fault moved Cc's far end to VSS in the schematic of
  kalreg_core. Once the core was simulated from its extraction, the patch
  no longer changed the simulated circuit, and the fault run also lost the
  extracted names of the core's inner nets, so the loop bench's node sets on
  them stopped ngspice with a syntax error. A fault run names only the nets
  labelled in the top cell of the layout. The circuit fault now sits in the
  divider, which stays schematic, and fails output_accuracy on the dc
  bench, which sets no inner node of the core (0.826 V at typ and slow_cold,
  0.829 V at fast, from ``signoff sim`` on a patched copy).
- A second try crossed VREF and VFB at the core's inputs. The output then
  ran to a rail and the operating point at slow_cold failed to converge,
  which signoff counts as an error and not as a caught fault.

Model
-----

- The first aux model sensed the output's slope through one lag with a
  threshold. Fitted to the ramps, its lag came out near 10 ns, so it fired
  early and softly on the load step and never rang. Its undershoot at typ
  was 95.9 mV against 122.1 mV from the transistors, 21.5% apart, and the
  agreement row allows 20%. The transistors fire about 6 ns into the edge,
  slam PG down and ring for two cycles. The aux model now follows the
  circuit: the sense capacitor drives a common-gate input whose current
  grows exponentially with the dip of its source, the excess over the clamp
  charges the output gate, and the output conducts once that charge passes
  a threshold. Fitted to the same ramps, it gives 114.8 mV at typ (6.0%),
  and its first ring cycle lands on the transistors' (model bench at typ).
- The amplifier's output conductance was first taken as a derivative of
  the DC table of PG current, whose PG points lie about 50 mV apart. At
  slow and fast the derivative came out negative, and the modelled loop
  gain started near -175 deg. The small-signal figures now come from the
  AC runs at each load.
- Times that the step was sampled at held one point twice, where two
  sampling windows met. The edge finder of the step measure then took a
  sample in the middle of a 32 ns edge as the last flat one before it, and
  the sweep against edge time stopped. The time grid is rounded before
  duplicates are dropped.
- The layout script placed the via of the sink sense node at a fixed 20 um
  into its plate. A sense capacitor drawn smaller than 20 um left that node
  unconnected and failed LVS, so the planted half-area fault could not be
  extracted. The via now sits inside the plate for any size.
- In the first whole sign-off run with the model bench (make check on
  commit 47699fe), the bench failed
  at two corners with "Unknown model type pspnqs103va". The block runs of
  one condition start together from several threads, and each wrote the
  folder's .spiceinit, which loads the kit's compiled models, so an ngspice
  could start while another thread had just truncated it. The file is now
  written once for each folder, under a lock, and the transistor step shares
  the block runs' runner.
- The model finds the aux's sense capacitors as the cap_cmim devices on
  VOUT other than Cc. Once the lead capacitor from VOUT to NA was drawn, it
  found three and stopped at every corner (.ci/run on a clean clone of
  commit a110c0a), so both model rows gave no value and the planted
  sense-capacitor fault could not be judged. A capacitor on NA is now left
  to the core's table, through which the lead acts.

Aux-on loop
-----------

- The first aux-on loop deck set the current that feeds PG as a plain DC
  source. It then flowed in the operating point too, before the ramp held
  the aux on, so PG sat at 1.84 V and VOUT at -0.95 V for the whole run,
  and the loop gain read -22 dB at every frequency. The gate is now held at
  its operating point through a switch until 139.9 ns, and the feeding
  source steps to the held current as the switch opens.
- The next try kept the operating point of PG and the held current in
  ngspice vectors. After an AC or a transient run the current plot changes,
  so those vectors were no longer found, alterparam read an empty value and
  the hold pulled PG to the deck's default of 0.5 V. Both values now pass
  through ngspice variables (set), which outlive the plots.
- The model note above found the transistors ringing for two short cycles
  on the 1 to 20 mA edge. The aux-on loop run fits that ring: with the sink
  half on at 20 mA the loop at PG crosses 0 dB at 213 MHz with 3.0 degrees
  of margin at typ, and at fast and fast_cold it rings on by itself near
  210 MHz (.ci/run on a clean clone of commit 0aa982b). Cause: the aux
  current meets Rz in series with Cc at PG, so above their zero the aux
  loop stays flat at 22 to 30 dB until the sense pole, and crosses near
  200 MHz among the poles of Rz with the pass gate and of the two mirror
  nodes. Fix: Rz from 810 to 230 ohm, which takes the margin to 41.3
  degrees at typ in the row's bench (signoff run on a clean clone of
  commit f05866a) and leaves the undershoot at slow within 1.1 mV of
  where it was; fast and
  fast_cold stay below 45 degrees, and the row is recorded as out of reach
  after three attempts (doc/attempts/aux_on_margin_1.rst to _3.rst).
- Two of those attempts met the row and missed the undershoot: a 1 pF
  capacitor from each sense node to its mirror's input gave 55.6 degrees or
  more at every corner, but the undershoot at typ on the schematic rose
  from 101 to 162 mV,
  because that capacitor must charge through the different moves of its
  two ends before the mirror conducts; a resistor in series with the sense
  capacitors or a split sense bought margin only by delaying the aux.
- In that run the measure met the state that rings on by itself at fast
  with the message that the loop gain had the wrong sign, because the
  differences of the pulse runs from a ringing reference carry no loop
  gain. The measure now looks at the reference run first and reports a
  ring that grows as a margin below zero (the same raw files of that run,
  measured again with the new code).

Large-error path
----------------

- The first second tier clamped the larger fold copy at 0.5 uA. Its
  comparison node starts from ground and the clamped excess charged it with
  well under 1 uA, so the tier turned on about 80 ns after the edge began.
  Its translinear input device sat in moderate inversion at 20 mA, the gain
  there came out near 3700 in place of about 200, and the output rang in a
  limit cycle of about 300 ns and 70 mV. The clamp went, the input device
  is wide enough for weak inversion at 10 uA, and a 0.5 uA floor beside the
  replica sets the gain at light load (doc/attempts/load_edges_1.rst and
  _2.rst).
- The output discharge first took its copy from the first tier's pull-up
  node, whose 20 um stacks make it slow, and it turned on 60 to 100 ns
  after the edge. It now copies the second tier's own comparison node.
- A pull-up half twice as wide and a discharge mirror three times as wide
  took the overshoot with 100 ns edges at fast to 139.2 mV, but the output
  rang at 20 mA at typ. They were not kept.
- Moving the first tier's cap devices to the rail end of their stacks
  (review case G4) lowered core_gain at fast and 20 mA on the schematic
  from 60.3 to 56.4 dB, because the stacks no longer shield PG from the cap
  devices' drains. Fixed-gate cascodes on PG above both stacks gave
  69.2 dB at 2 mA and 59.7 dB at 20 mA, but at 0.1 mA the bench's pinned
  operating point landed on another state, with PG at 0.92 V. Holders on
  the stacks' middle nodes gave 43 dB at 0.1 mA. Neither was kept, and
  core_gain stays listed in signoff/pending.
- The path's idle conductance at PG is 11.8 nS at fast against 1 nS
  (path_idle bench on the schematic), 4.4 nS over most of the PG range.
  At rest the pull-up comparison node sits 36 mV below VDD, where the
  1.5 I_b source carries the other side's 0.5 I_a in triode, so the
  0.13 um output stack leaks. Output stacks of 0.5 um made it worse
  (35 nA and 13.9 nS), for a reason not traced yet, and were not kept.
  Open in signoff/pending.
- On the extracted core VOUT rang at about 2.7 MHz and 70 mV peak to peak
  for 2 us after every edge up to 20 mA at typ (29.9% bounce with 100 ns
  edges), and on the schematic for 1.5 us. Saving the fold nodes showed
  the cause. A fold node whose pair side falls below the bleed current cuts
  its diode off and rises to VDD, and after the error reverses it needs
  hundreds of ns to come back. Meanwhile the second tier reads that fold
  current as zero and stays on past zero error, and the two halves take
  turns. Fix: a clamp on each fold node, biased from a replica of the
  fold diode at a quarter of its density, which holds the node within
  about 0.12 V of its rest voltage (a copy of the step_slow deck at typ
  on the schematic with the fold nodes saved; doc/attempts/load_edges_4.rst).
- With the pull-down half held on, the path_on_loop bench finds the loop
  gain at PG negative at DC (-180 degrees at 0.01 Hz) at every load at typ
  and at 0.1 and 1 mA at fast. The pass replicas of the first tier's
  limiter and of the second tier sit in the core with their gates on PG,
  so while either tier conducts there is a local positive feedback at PG,
  stronger at DC than the saturated amplifier's own output conductance.
  Broken at the core's PG port, that loop stays inside the driver and the
  loop gain carries a pole in the right half-plane, which the measure
  refuses. In copies of the bench with both replica gates moved to the
  pass side of the break (ngspice runs outside signoff, schematic), the
  DC sign is positive at every load. Those copies also showed the fold
  saturation above as a held-on fault: before the clamps the pull-down half
  kept 1 degree at fast and 0.1 mA and 10 degrees at 1 mA, and with them
  59 and 97 degrees. At typ and 0.1 mA it keeps 16 degrees with the 0.5 uA
  floor beside the replica, 30 with a third of it and 40 with none, so
  most of the lag there comes from the amplifier and the first tier held
  at 40 mV of error rather than from the second tier. Open in
  signoff/pending.
- A release from 1 to 0.1 mA with 100 ns edges at fast (step_edge on the
  schematic, before the clamps) rang for three cycles near 4 MHz with
  13.9% bounce. With the clamps and the wider discharge, the release from
  20 to 0.1 mA in 10 ns at fast rings for about 1.5 us within 12 mV.
- With the fold clamps in, startup_overshoot read 54.7 mV at slow_cold
  against 50 mV (startup bench on the schematic). At start-up the error is
  the whole output voltage, and as PG falls the replica lifts the pull-down
  half's gain, so the half slammed PG down and VOUT rose to 0.9 V in about
  100 ns and overshot. With that half's output held off the overshoot was
  0.03 mV, and capping the replica current at about 8 uA did not help
  (56.2 mV). A soft start now holds the pull-down half off after enable
  until a 1.5 pF capacitor has charged, 5.9 us at fast and 9.7 us at
  slow_cold, after the main loop has finished the start-up (copies of the
  startup deck on the schematic, the figures of this note alike). A first delay
  of about 4 us at slow_cold released the half during the start-up and
  gave 20.5 mV. A second of 16.6 us was longer than the product needs.
- Doubling the discharge copy on the pull-up comparison node raised the
  overshoot with 100 ns edges at slow from 164.6 to 177.3 mV, because its
  gates slow that node. The discharge device itself was made three times
  as wide instead.
- In the first full run with the path, the aux-on loop bench gave no
  figure at any corner (loop gain phase -126 degrees at 10 MHz). That
  bench ramps the core's VOUT port apart from the true output, on the
  grounds that the port reaches only capacitors, and the discharge device
  had its drain on that port. It now has a core port of its own, VDIS,
  tied to VOUT in kalreg and to the true output in the bench. With that,
  the bench reads the sink half again (41.2 degrees at typ, .ci/run on a
  clean clone of commit 4d1989a), but with the push half held on at 1 mA
  the loop rings by itself near 5 MHz at slow and fast, where the path's
  pull-up half conducts too. Open in signoff/pending.
- The path_on_loop bench first bisected each half's hold current over
  14 operating points, each from a cold start, which took 7 to 12 minutes
  a run on the extracted core. A full make check in the working tree was
  still in its fault runs after 55 minutes and was stopped. A DC sweep of the hold current, each point started from the last,
  now finds it, and one operating point checks it.
- A version of the model that simulated the second tier apart from the
  core's table, with a state of its own behind the fold pole, depended on
  the solver: the 10 ns step at typ read 115.2 mV with LSODA and 190.8 mV
  with BDF, and at slow LSODA did not finish within the bench's 20 minutes.
  It was not kept. The model carries the path through the core's table.
- The soft start timed from enable, with its capacitor charged from the
  path's bias. With EN tied high to a slow supply ramp the bias starts long
  before the supply monitor releases PG near 1.025 V, so the soft start had
  timed out by the release. VFB was then still near zero, and the live
  pull-down half swung PG down: on the 1 ms ramp at typ with 0.1 mA (a copy
  of the ramp deck with PG saved) PG fell from 1.017 to 0.64 V within
  0.3 us of the release, and VOUT rose to 0.939 V and rang. VOUT overshot by 59.8 mV
  at fast with no load and 51.9 mV at fast with 0.1 mA (100 us ramp),
  58.9 mV with 1 ms, 52.4 mV at fast_cold and 51.9 mV at slow, against
  50 mV, and one transient stopped with 'timestep too small' at the
  release. The ramp bench had held only a 10 us ramp, where the soft
  start still held at the release. Fix: the monitor's hold signal leaves
  it as a port, RUN, high once PG is released, and drives the soft start's
  reset in place of EN, so the timing starts at the release whatever the
  ramp. The slower ramps now overshoot by at most 13.2 mV and the 10 us
  ramp is unchanged (signoff sim of the ramp bench at the five corners on
  the extracted core, before and after the change, 2026-12-25).
- A release to 1 mA 200 to 300 ns after a 1 to 20 mA step overshot by 161.7
  mV at fast and 156.1 mV at slow against 150 mV (step_pulse bench, signoff
  sim at the five corners on the extracted core, 2026-12-25). The step and
  the step train had released only after 15 us and 1 us at 20 mA. Saving the
  currents into PG on the schematic showed the cause. The aux takes the
  first dip, and the pull-down half of the path turns on about 50 ns later
  and drives the recovery at about 1 mV/ns. It stays on for another 20 to 30
  ns after VOUT has passed its level, because the first fold node must come
  back from its clamp at a fraction of its 0.25 uA, so VOUT rose about 20 mV
  past its level and came back only after several hundred ns. A release in
  that window starts 18 to 24 mV high with PG still low. Fix: a 50 fF
  capacitor from VOUT to NA, the copy of the first fold current that the
  boost and the path compare. A rising output then turns both pull-down
  stages off before the fold node has recovered, and a falling one turns
  them on sooner. At rest both comparisons are off, and the loop's phase
  margin moved by at most 0.5 degrees (loop bench, same runs). With it the
  same runs give at most 146.9 mV (fast, 300 ns), the undershoot with 100 ns
  edges falls by 6.7 to 9.7 mV, the aux-on loop no longer rings by itself at
  slow and fast, and the step train's overshoot rises by up to 4.4 mV,
  because its releases no longer meet the dip that followed the recovery's
  overshoot. 100 fF left VOUT 14 mV short of its level at the 200 ns release
  on the schematic and was not taken. With the capacitor, two transients of
  the ramp bench stopped with 'timestep too small' at the monitor's release
  (1 ms at slow_cold with 0.1 mA, 100 us at fast with no load), and that
  bench now carries the 100 Gohm shunts of the step benches.
