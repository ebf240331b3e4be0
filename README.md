# kalreg

kalreg is a capacitor-less LDO hard macro for the 0.9 V core rail of an accelerator tile on IHP SG13G2. It regulates from a 1.14 to 1.32 V supply over 0 to 105 C and holds a 1 to 20 mA load step within 150 mV with only 300 pF of on-chip decoupling. The main loop is a Miller-compensated folded-cascode amplifier driving a PMOS pass array, and an auxiliary loop senses dv/dt at the output and pushes or pulls the pass gate only during fast edges.

```
 VDD ──────────────┬─────────────────────────────┬──────────────┐
                   │                        ┌────┴─────┐        │
 VREF ─ 10 kΩ ─(−)┌┴──────────┐   PG        │ pass     │        │
                  │ EA folded ├──────┬──────┤ PMOS     │  VOUT  │
           VFB ─(+)│ cascode  │      │      │ array    ├────┬───┼── Rwire ── tile load
                  └┬──────────┘   Rz─Cc ────┴──┬───────┘    │   │
                   │               │           │ min-current│   │
                   │  aux: Cs ─ push-pull ─────┤ sink       │   │
                   │   (senses VOUT, drives PG)│            │   │
 EN ─ bias (beta multiplier + start-up) ───────┘   divider 1:5 (VFB = 5/6 VOUT)
```

RESULTS_TABLE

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
| `make check` | `make test`, then `signoff run` on every configuration in `signoff/` (the README's test command, run by `.ci/run`) |
| `make layout`, `make pex`, `make mc`, `make model` | not built yet, listed in `signoff/pending` |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). `signoff run signoff/kalreg.toml` runs every bench at the five locked corners and the mismatch samples, and holds each figure to the specification. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending` with its reason, and CI prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top level `kalreg` |
| `benches/` | plain ngspice decks, one for each bench, and the tile load |
| `kalreg/measure.py` | the measurement code run as each bench's post script |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design failures |
