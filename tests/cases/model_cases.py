import numpy as np

from kalreg.blocks import VOUT, VREF

DECAP = 300e-12
WIRE = 1e-12
MILLER = 1e-15


def figures(transconductance=1e-6, fold_pole=1.0):
    """Block figures of a regulator whose pass array is a 10 mS transconductor with no drain dependence,
    whose amplifier is a linear transconductor and whose aux never acts."""
    gates = np.linspace(0.2, 1.1, 91)
    outputs = np.linspace(0.5, 1.2, 15)
    current = np.array([[10e-3 * (1.0 - gate) for _ in outputs] for gate in gates])
    errors = np.linspace(-0.1, 0.1, 201)
    core = np.array([[transconductance * error for error in errors] for _ in gates])
    quiet = {"gain_pf": 0.0, "slope_gain_f": 0.0, "threshold_v_s": 1e9, "tau_s": 1e-9, "limit_a": 0.0,
             "sense_parasitic_f": 1e-13, "tail_a": 1e-6, "slope_voltage_v": 0.035, "dead_a": 1.0, "gain": 0.0,
             "charge_c": 1e-9}
    frequency = np.logspace(1, 6, 51)
    return {
        "corner": "typ", "vdd": 1.2, "temp": 27.0,
        "passives": {"rz_ohm": 1e3, "cc_f": MILLER, "sense_f": [1e-12, 1e-12], "decap_f": DECAP},
        "tile": {"rail_ohm": 0.25, "wire_f": WIRE},
        "divider": {"ratio": VREF / VOUT, "current_a": 0.0},
        "pass": {"pg_v": gates.tolist(), "vout_v": outputs.tolist(), "current_a": current.tolist(),
                 "gates_v": [0.99, 0.9, 0.8, 0.0], "cgg_f": [1e-12] * 4, "cgd_f": [0.0] * 4, "cdd_f": [0.0] * 4},
        "core": {"error_v": errors.tolist(), "pg_v": gates.tolist(), "current_a": core.tolist(),
                 "gates_v": [0.99, 0.9, 0.8, 0.0], "fold_pole_hz": [fold_pole] * 4, "pg_cap_f": [0.0] * 4,
                 "gm_s": [transconductance] * 4, "go_s": [1e-9] * 4},
        "aux": {"sink": dict(quiet), "push": dict(quiet)},
        "offset": {"pairs": [], "gm_input": 1e-5, "avt": {}, "beta": {}, "divider_sigma": 0.0},
        "noise": {"frequency": frequency.tolist(), "amplifier_v": [1e-8] * 51, "divider_v": [0.0] * 51},
        "drift": {"supply": 0.0, "temperature": 0.0},
    }
