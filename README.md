# kalreg

kalreg is a capacitor-less LDO hard macro for the 0.9 V core rail of an accelerator tile on IHP SG13G2. It regulates from a 1.14 to 1.32 V supply over 0 to 105 C and holds a 1 to 20 mA load step within 150 mV with only 300 pF of on-chip decoupling. The main loop is a Miller-compensated amplifier (an NMOS pair folded into PMOS mirrors with a cascoded output and an error-driven class-AB boost) driving a PMOS pass array. An auxiliary loop senses dv/dt at the output and sinks or sources pass-gate current directly, only during fast edges.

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
 VDD, VREF ─ supply monitor ─ holds PG at VDD until VDD is in range
```

The drawn core (kalreg_ea, kalreg_miller and kalreg_aux) is placed by `layout/kalreg_core.py` and simulated from its extraction in every bench. The pass array, divider, bias and supply monitor stay schematic.

## Results

RESULTS_PLACEHOLDER

## Getting started

The machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command. On a fresh machine these two commands set up the Python packages and run the main job, then the tests and the sign-off exactly as CI does:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make typ
bash .ci/run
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
| `make mc` | 200 mismatch samples of the output, phase margin and aux idle current at typ, slow_cold and fast, written to doc/mismatch.rst |
| `make crossings` | dc, loop, step, step_train, startup and ramp at four crossings, from benches/crossings.toml |
| `make model FROM=1m TO=20m EDGE=10n CORNER=slow` | the Python model's predictions at one corner (undershoot, overshoot, recovery, phase margins, error budget, output noise), from block runs made at that corner on the extracted core |
| `make sweeps` | the model's sweeps for the datasheet (undershoot against edge time and the aux's time constant and slope gain, phase margin against load), written to doc/model_sweeps.png |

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
| `doc/` | the design review, design failures, crossings, mismatch record and the layout picture |

The IHP models come with the kit. ngspice, the kit and `signoff` are taken from the machine, and `.ci/run` fails at once where one of them is missing.
