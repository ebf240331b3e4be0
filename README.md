# kalreg

kalreg is a capacitor-less LDO hard macro for the 0.9 V core rail of an accelerator tile on IHP SG13G2. It regulates from a 1.14 to 1.32 V supply over 0 to 105 C and holds a 1 to 20 mA load step within 150 mV with only 300 pF of on-chip decoupling. The main loop is a Miller-compensated amplifier (an NMOS pair folded into PMOS mirrors with a cascoded output and an error-driven class-AB boost) driving a PMOS pass array. An auxiliary loop senses dv/dt at the output and sinks or sources pass-gate current directly, only during fast edges. A large-error path, a second tier of the class-AB boost, reads the amplifier's fold-current imbalance and drives PG with a slope that follows the pass current through a replica, and sinks current at VOUT while the output stands high after a release. It is off at rest whatever the input pair's offset.

```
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
```

The drawn core (kalreg_ea, kalreg_large_error, kalreg_miller and kalreg_aux) is placed by `layout/kalreg_core.py` and simulated from its extraction in every bench. The pass array, divider, bias and supply monitor stay schematic.

## Results

These figures come from `.ci/run` on a clean clone of commit 92691ec (2026-12-26, 51.4 minutes on 8 cores, with kalreg_core simulated from its extraction and the other blocks from their schematics), which runs `signoff run` on signoff/kalreg.toml and on signoff/kalreg_core.toml. The model's figures come from its block runs on the extracted core in the same run, and the amplifier's gain at PG from the logs of that run's core_gain bench. Both configurations ended in SIGNOFF OPEN, on the rows listed in signoff/pending, so neither is signed off. The datasheet (doc/datasheet.rst) holds every row at every corner.

| Row | Limit | typ | Worst of the five corners | Status |
|---|---|---|---|---|
| Output voltage, 0.1 to 20 mA | 0.864 to 0.936 V | 0.9011 to 0.9014 V | 0.9045 V at fast | met |
| Output voltage, 30 mismatch samples | 0.864 to 0.936 V | 0.8934 to 0.9094 V | (typ only) | met |
| Phase margin at 0.1, 2 and 20 mA | at least 45 deg | | 76.1 deg at fast, 0.1 mA | met |
| Undershoot, 1 to 20 mA in 10 ns | at most 150 mV | 114.8 mV | 142.1 mV at slow | met |
| Overshoot, 20 to 1 mA in 10 ns | at most 150 mV | 113.6 mV | 144.7 mV at fast | met |
| Step train, undershoot and overshoot | at most 150 mV | | 141.9 mV at slow, 144.4 mV at fast | met |
| Overshoot after a 1 -> 20 -> 1 mA pulse, 20 mA held 200, 250 or 300 ns (project row, review H2) | at most 150 mV | 117.4 to 119.0 mV | 146.9 mV at fast (300 ns) | met |
| Recovery to 1% after each edge | at most 5 us | | 0.66 us at slow | met |
| Load regulation, 0.1 to 20 mA (slow) | at most 20 mV | | 0.27 mV | met |
| Quiescent current (typ) | at most 150 uA | 120.9 uA | | met |
| Start-up time | at most 10 us | | 5.4 us at slow_cold | met |
| Start-up overshoot | at most 50 mV | | 0.15 mV at slow | met |
| Overshoot on supply ramps of 10 us, 100 us and 1 ms with EN tied high, no load and 0.1 mA (project row, review S2, H1) | at most 50 mV | 11.0 mV | 37.0 mV at fast (10 us, no load); 12.7 mV at fast_cold on the slower ramps | met |
| Bias start-up | at most 5 us | | 1.3 us at slow_cold | met |
| Model agreement, undershoot (typ) | at most 20% | 0.19% | | met |
| Undershoot predicted by the model (project row) | at most 150 mV | 114.6 mV | 141.2 mV at slow | met |
| PSRR at 1 MHz, 20 mA (stretch) | at least 20 dB | | -0.58 dB at slow | not met |
| Output noise, 10 Hz to 1 MHz (stretch) | at most 200 uV | | 86.2 uV at fast | met |
| Undershoot, 1 <-> 20 mA with 100 ns edges (project row, review G1) | at most 150 mV | 136.7 mV | 159.4 mV at slow, 154.8 mV at fast | not met |
| Overshoot, 1 <-> 20 mA with 100 ns edges (project row, review G1) | at most 150 mV | 129.2 mV | 168.8 mV at slow | not met |
| Undershoot, 0.1 <-> 20 mA with 10 ns edges (project row, review G2) | at most 150 mV | 134.0 mV | 167.4 mV at slow, 156.7 mV at fast | not met |
| Overshoot, 0.1 <-> 20 mA with 10 ns edges (project row, review G2) | at most 150 mV | 146.6 mV | 193.7 mV at fast, 163.1 mV at slow | not met |
| Bounce on both of those steps (project rows) | at most 33.3% | | 12.9% at fast_cold | met |
| Large-error path, idle current into PG (project row, review F2) | at most 20 nA | 0.07 nA | 17.6 nA at fast | met |
| Large-error path, idle conductance at PG (project row, review F2) | at most 1 nS | 0.10 nS | 23.2 nS at fast | not met |
| Phase margin with the large-error path held on (project row, review F1) | at least 45 deg | | no figure at any corner | not met |
| Amplifier gain at PG, core alone | at least 60 dB | 64.7 to 69.5 dB | 56.0 dB at fast, 20 mA, and no figure at fast, 0.1 mA | not met, out of reach (three attempts) |
| Phase margin at PG with the aux held on (project row, review S1) | at least 45 deg | 41.4 deg at 164 MHz, sink half on at 20 mA | 32.5 deg at fast_cold, 37.5 deg at fast | not met, out of reach (three attempts) |

Every other project row (aux slope gain and idle current, bounce, start-up before enable, regulated output after a supply ramp) is met at every corner in the same run. The large-error path takes the 1 <-> 20 mA step with 100 ns edges at typ from 172.2 and 190.0 mV (make slow-edge on commit f05866a) to 136.7 and 129.2 mV, but it turns on 60 to 70 ns after a 100 ns edge starts, so the slow-edge and wide-step rows still miss at slow and fast after four attempts (doc/attempts/load_edges_1.rst to _4.rst). The held-on margin of the path has no figure, because the pass replicas in the core make the loop gain at PG negative at DC with its pull-down half on (signoff/pending and doc/failures.rst).

## Getting started

The machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 or later and the `signoff` command. On a fresh clone `make typ` alone sets up the Python packages (from requirements.txt into build/venv, the first time only) and runs the main job; `make check` does the same set-up, then the tests and the sign-off exactly as CI does (`bash .ci/run` runs it on a clean machine):

```
make typ
make check
```

| Command | Does |
|---|---|
| `make typ` | dc, loop, startup and step on the whole regulator at typical |
| `make corner C=slow_cold` | the same benches at one corner |
| `make test` | the pytest cases of the measurement code |
| `make check` | `make test`, `make layout`, `make rules`, then `signoff run` on every configuration in `signoff/` (the README's test command, run by `.ci/run`) |
| `make layout` | draws the core into build/gds/kalreg_core.gds (never committed) |
| `make rules` | the project's own measure of LU.b and the wide-line spacing on the drawn core |
| `make pex` | extracts the core and runs loop, step and step_train at typical on it |
| `make mc` | 200 mismatch samples of the output, phase margin and aux idle current at typ, slow_cold and fast, with kalreg_core from its extraction, written to doc/mismatch.rst |
| `make crossings` | dc, loop, step, step_train, startup and ramp at four crossings on the schematic, from benches/crossings.toml |
| `make crossings-extracted` | the same runs with kalreg_core from its extraction |
| `make model FROM=1m TO=20m EDGE=10n CORNER=slow` | the Python model's predictions at one corner (undershoot, overshoot, recovery, phase margins, error budget, output noise), from block runs made at that corner on the extracted core |
| `make datasheet RUN=build/signoff/kalreg RUN_NAME="..."` | the datasheet's characteristics table, model table and curves from a finished `signoff run`, written to doc/ |
| `make sweeps` | the model's sweeps for the datasheet (undershoot against edge time and the aux's time constant and slope gain, phase margin against load), written to doc/model_sweeps.png |
| `make edges` | undershoot, overshoot and bounce of 1 <-> 20 mA steps with edges from 10 ns to 10 us and of steps between 0.1, 1, 5 and 20 mA, at the five corners on the extracted core, written to doc/edges.rst and doc/edges.png |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). `signoff run signoff/kalreg.toml` runs every bench at the five locked corners and the mismatch samples, and holds each figure to the specification. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending` with its reason, and CI prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top level `kalreg` |
| `benches/` | plain ngspice decks, one for each bench, and the tile load |
| `kalreg/measure.py` | the measurement code run as each bench's post script |
| `kalreg/model.py`, `kalreg/blocks.py` | the Python model and the block runs that give its figures |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `layout/` | the core's layout script, the own rule script and the picture script |
| `tests/` | pytest cases, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design failures, crossings, mismatch record, the attempt records of rows out of reach (doc/attempts/) and the layout picture |

The IHP models come with the kit. ngspice, the kit and `signoff` are taken from the machine, and `.ci/run` fails at once where one of them is missing.
