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

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no layout extracted yet) and comes from one run: `bash .ci/run` on a clean clone of commit 52bf978 ("Core gain bench node sets"), which ran `signoff run signoff/kalreg.toml` over the five locked corners and 30 mismatch samples of dc at typical and ended in SIGNOFF OPEN. The model and the extracted core are not built yet, so no figure comes from them.

| Row | Limit | typ | Worst over the corners | Status |
|---|---|---|---|---|
| Output after enable (function) | 0.864 to 0.936 V | 0.899 V | 0.893 V (slow_cold) | met |
| Output, 0.1 to 20 mA | 0.864 to 0.936 V | 0.901 V | 0.899 to 0.903 V | met |
| Output, 30 mismatch samples at typ | 0.864 to 0.936 V | | 0.892 to 0.907 V | met |
| Phase margin at 0.1, 2 and 20 mA | at least 45 deg | 76.8 deg | 75.5 deg (fast_cold, 0.1 mA) | met |
| Undershoot, 1 to 20 mA, 10 ns edges | at most 150 mV | 109.7 mV | 143.1 mV (slow) | met |
| Overshoot, 20 to 1 mA | at most 150 mV | 157.5 mV | 170.7 mV (slow, fast) | missed at typ, slow and fast |
| Load regulation at slow | at most 20 mV | | 2.2 mV | met |
| Quiescent current at typ | at most 150 uA | 108.3 uA | | met |
| Start-up time, 0.1 and 20 mA | at most 10 us | 5.0 us | 6.2 us (slow_cold) | met |
| Start-up overshoot | at most 50 mV | 0.3 mV | 2.4 mV (slow) | met |
| Bias start-up, EN edge and 1 us ramp | at most 5 us | 0.97 us | 1.33 us (slow_cold) | met |
| Model agreement | at most 20% | | | not built |
| PSRR at 1 MHz, 20 mA (stretch) | at least 20 dB | 0.3 dB | -0.03 dB (slow) | missed |
| Output noise, 10 Hz to 1 MHz (stretch) | at most 200 uV | 76.4 uV | 86.6 uV (slow) | met |

The project's own rows hold cases of the design review (doc/design_review.rst).

| Row | Limit | typ | Worst over the corners | Status |
|---|---|---|---|---|
| Amplifier gain at PG with the aux connected | at least 60 dB | 70.7 dB | 62.2 dB (fast) | met |
| Aux current into PG at a 0.4 mV/ns ramp | at most 50 nA | 2.5 nA | 47.1 nA (fast) | met |
| Output before enable | at most 10 mV | 0.4 mV | 67 mV (fast) | missed at fast |
| Bounce after each step, share of its depth | at most 33.3% | 0.20% | 0.70% (slow) | met |
| Recovery to within 1% after each edge | at most 5 us | 4.8 us | 5.49 us (slow_cold) | missed at slow_cold and fast |
| Output after a 10 us supply ramp, EN high | 0.864 to 0.936 V | 0.901 V | 0.901 to 0.903 V | met |
| Overshoot during that ramp | at most 50 mV | 0.003 mV | 48.9 mV (fast) | met |

Every unmet row stands in `signoff/pending` with its figure and reason.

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

The IHP models come with the kit. ngspice, the kit and `signoff` are taken from the machine, and `.ci/run` fails at once where one of them is missing.
