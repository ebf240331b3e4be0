import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import control
import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import fsolve, least_squares
from scipy.signal import lsim

from kalreg import blocks
from kalreg.blocks import LOADS, VOUT, VREF
from kalreg.measure import MeasureError, bandwidth, droop, integrated_noise, phase_margin

ROOT = blocks.ROOT
LIMITS = ROOT / "signoff/kalreg.limits.toml"
ACCURACY = 0.04 * VOUT           # the specification's +-4% window
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """Bad input, or a block figure the model needs and did not get."""


# INPUT

def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def quantity(text, unit):
    """A number with an optional SI prefix and unit, as in 20m, 10n or 10ns."""
    match = re.fullmatch(rf"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumk]?){unit}?\s*", str(text))
    if not match:
        raise ModelError(f"'{text}' is not a {unit or 'number'} (write e.g. 20m or 10n)")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[match.group(2)]
    return float(match.group(1)) * scale


def check_step(start, stop, edge):
    if not 0 <= start < stop:
        raise ModelError(f"FROM ({start * 1e3:g} mA) must be at least 0 and below TO ({stop * 1e3:g} mA)")
    if stop > 25e-3:
        raise ModelError(f"TO ({stop * 1e3:g} mA) lies beyond the pass array's table, which ends near 25 mA")
    if not 0 < edge <= 1e-6:
        raise ModelError(f"EDGE ({edge * 1e9:g} ns) must be above 0 and at most 1000 ns")


# BLOCK FIGURES

REQUIRED = {
    "corner": (), "vdd": (), "temp": (), "passives": ("rz_ohm", "cc_f", "sense_f", "decap_f"),
    "tile": ("rail_ohm", "wire_f"), "divider": ("ratio", "current_a"),
    "pass": ("pg_v", "vout_v", "current_a", "gates_v", "cgg_f", "cgd_f", "cdd_f"),
    "core": ("error_v", "pg_v", "current_a", "gates_v", "fold_pole_hz", "pg_cap_f", "gm_s", "go_s"),
    "aux": ("sink", "push"), "offset": ("pairs", "gm_input", "avt", "beta", "divider_sigma"),
    "noise": ("frequency", "amplifier_v", "divider_v"), "drift": ("supply", "temperature"),
}
AUX = ("gain_pf", "slope_gain_f", "threshold_v_s", "tau_s", "limit_a", "sense_parasitic_f", "tail_a",
       "slope_voltage_v", "dead_a", "gain", "charge_c")


def check_figures(figures):
    """Every block figure the model reads, or a ModelError that names the missing one."""
    for block, names in REQUIRED.items():
        if block not in figures:
            raise ModelError(f"block figure '{block}' is missing from the run")
        for name in names:
            if not isinstance(figures[block], dict) or name not in figures[block]:
                raise ModelError(f"block figure '{block}.{name}' is missing from the run")
    for side in ("sink", "push"):
        for name in AUX:
            if name not in figures["aux"][side]:
                raise ModelError(f"block figure 'aux.{side}.{name}' is missing from the run")
    return figures


# PLANT

class Plant:
    """The regulator at one corner, as equations over the block figures."""

    def __init__(self, figures):
        check_figures(figures)
        self.figures = figures
        self.vdd = figures["vdd"]
        passives, tile = figures["passives"], figures["tile"]
        self.rz, self.cc, self.decap = passives["rz_ohm"], passives["cc_f"], passives["decap_f"]
        self.rail, self.wire = tile["rail_ohm"], tile["wire_f"]
        self.ratio = figures["divider"]["ratio"]
        self.divider_current = figures["divider"]["current_a"]

        table = figures["pass"]
        self.pass_current = RegularGridInterpolator(
            (np.asarray(table["pg_v"]), np.asarray(table["vout_v"])), np.asarray(table["current_a"]),
            bounds_error=False, fill_value=None)
        self.pass_gates = np.asarray(table["gates_v"])
        core = figures["core"]
        self.core_current = RegularGridInterpolator(
            (np.asarray(core["pg_v"]), np.asarray(core["error_v"])), np.asarray(core["current_a"]),
            bounds_error=False, fill_value=None)
        self.core_gates = np.asarray(core["gates_v"])
        self.aux = figures["aux"]

    def by_gate(self, gates, values, gate):
        order = np.argsort(gates)
        return float(np.interp(gate, np.asarray(gates)[order], np.asarray(values)[order]))

    def caps(self, gate):
        table = self.figures["pass"]
        cgg, cgd, cdd = (self.by_gate(self.pass_gates, table[name], gate) for name in ("cgg_f", "cgd_f", "cdd_f"))
        core = self.figures["core"]
        return cgg - cgd + self.by_gate(self.core_gates, core["pg_cap_f"], gate), cgd, cdd - cgd

    def fold_pole(self, gate):
        return self.by_gate(self.core_gates, self.figures["core"]["fold_pole_hz"], gate)

    def delivered(self, gate, vout):
        return float(self.pass_current((gate, vout)))

    def driven(self, gate, error):
        return float(self.core_current((gate, error)))

    # DC

    def operating_point(self, load):
        """PG and VOUT where the pass array feeds load and the divider, and the amplifier drives no current."""
        def balance(unknowns):
            gate, vout = unknowns
            fed = self.delivered(gate, vout) - load - vout * self.divider_current / VOUT
            return [fed * 1e3, self.driven(gate, self.ratio * vout - VREF) * 1e6]

        guess = [self.by_gate(LOADS, self.pass_gates, load), VOUT]
        solution, _, found, message = fsolve(balance, guess, full_output=True)
        if found != 1 or max(abs(value) for value in balance(solution)) > 1e-6:
            raise ModelError(f"no DC operating point at {load * 1e3:g} mA: {message}")
        return float(solution[0]), float(solution[1])

    def small_signal(self, load):
        gate, vout = self.operating_point(load)
        step = 1e-3
        gm_pass = -(self.delivered(gate + step, vout) - self.delivered(gate - step, vout)) / (2 * step)
        gds_pass = -(self.delivered(gate, vout + step) - self.delivered(gate, vout - step)) / (2 * step)
        core = self.figures["core"]
        gm_core = self.by_gate(self.core_gates, core["gm_s"], gate)
        go_core = self.by_gate(self.core_gates, core["go_s"], gate)
        return {"gate": gate, "vout": vout, "gm_pass": gm_pass, "gds_pass": gds_pass,
                "gm_core": gm_core, "go_core": go_core, "fold_pole": self.fold_pole(gate)}

    # MAIN LOOP

    def state_space(self, load):
        """Linear model at load: states PG, the Rz-Cc node, VOUT, the load point and the fold current.

        The input is a voltage added at the amplifier's VFB input, the output is VFB.
        """
        point = self.small_signal(load)
        cg, cgd, cd = self.caps(point["gate"])
        capacitance = np.array([
            [cg + cgd, 0.0, -cgd, 0.0],
            [0.0, self.cc, -self.cc, 0.0],
            [-cgd, -self.cc, self.decap + cd + cgd + self.cc, 0.0],
            [0.0, 0.0, 0.0, self.wire]])
        gz, gr = 1 / self.rz, 1 / self.rail
        conductance = np.array([
            [gz + point["go_core"], -gz, 0.0, 0.0],
            [-gz, gz, 0.0, 0.0],
            [point["gm_pass"], 0.0, point["gds_pass"] + self.divider_current / VOUT + gr, -gr],
            [0.0, 0.0, -gr, gr]])
        inverse = np.linalg.inv(capacitance)
        pole = 2 * math.pi * point["fold_pole"]

        # fold current i' = pole (gm vfb - i), with vfb = ratio VOUT + input
        a = np.zeros((5, 5))
        a[:4, :4] = -inverse @ conductance
        a[:4, 4] = inverse[:, 0]
        a[4, 2] = pole * point["gm_core"] * self.ratio
        a[4, 4] = -pole
        b = np.zeros((5, 1))
        b[4, 0] = pole * point["gm_core"]
        c = np.zeros((1, 5))
        c[0, 2] = self.ratio
        return control.ss(a, b, c, np.zeros((1, 1))), point

    def open_loop(self, load):
        system, point = self.state_space(load)
        a, b, c, d = system.A, system.B, system.C, system.D
        # break the loop: the amplifier sees only the input, the tap is the output
        a = a.copy()
        a[4, 2] = 0.0
        return control.ss(a, b, c, d), point

    def margins(self, load):
        open_loop, _ = self.open_loop(load)
        try:
            return loop_margins(-open_loop)
        except MeasureError as error:
            raise ModelError(f"loop gain at {load * 1e3:g} mA: {error}") from None

    # LOAD STEP IN TIME

    def aux_output(self, name, charge):
        side = self.aux[name]
        return min(side["gain"] * max(charge - side["charge_c"], 0.0) / side["tau_s"], side["limit_a"])

    def aux_state(self, name, dip, charge, toward):
        """Derivatives of the sense dip and the output gate charge of one aux half (see aux_response)."""
        side = self.aux[name]
        sense = self.figures["passives"]["sense_f"][0 if name == "sink" else 1]
        excess = side["tail_a"] * (math.exp(min(dip / side["slope_voltage_v"], 40.0)) - 1)
        ddip = (sense * toward - excess) / (sense + side["sense_parasitic_f"])
        dcharge = excess - side["dead_a"] - max(charge - side["charge_c"], 0.0) / side["tau_s"]
        return ddip, (max(dcharge, 0.0) if charge <= 0 else dcharge)

    def step(self, start, stop, edge, aux=True, before=2e-6, hold=8e-6, after=8e-6, states=False):
        """VOUT against time for the load going start -> stop -> start with edges of edge."""
        rise, fall = before, before + hold
        times = [0.0, rise, rise + edge, fall, fall + edge, fall + after]
        levels = [start, start, stop, stop, start, start]

        def load(time):
            return float(np.interp(time, times, levels))

        gate, vout = self.operating_point(start)
        error0 = self.ratio * vout - VREF
        state0 = [gate, gate, vout, vout - self.rail * start, self.driven(gate, error0), 0.0, 0.0, 0.0, 0.0]

        def derivatives(time, state):
            vg, vx, vo, vl, fold, sink_dip, push_dip, sink_charge, push_charge = state
            cg, cgd, cd = self.caps(vg)
            pushed = self.aux_output("push", push_charge) - self.aux_output("sink", sink_charge) if aux else 0.0
            into_pg = fold + pushed - (vg - vx) / self.rz
            into_x = (vg - vx) / self.rz
            into_out = self.delivered(vg, vo) - vo * self.divider_current / VOUT - (vo - vl) / self.rail
            into_load = (vo - vl) / self.rail - load(time)
            capacitance = np.array([
                [cg + cgd, 0.0, -cgd],
                [0.0, self.cc, -self.cc],
                [-cgd, -self.cc, self.decap + cd + cgd + self.cc]])
            dv = np.linalg.solve(capacitance, [into_pg, into_x, into_out])
            pole = 2 * math.pi * self.fold_pole(vg)
            dfold = pole * (self.driven(vg, self.ratio * vo - VREF) - fold)
            sink_ddip, sink_dcharge = self.aux_state("sink", sink_dip, max(sink_charge, 0.0), -dv[2])
            push_ddip, push_dcharge = self.aux_state("push", push_dip, max(push_charge, 0.0), dv[2])
            return [dv[0], dv[1], dv[2], into_load / self.wire, dfold, sink_ddip, push_ddip, sink_dcharge, push_dcharge]

        end = times[-1]
        grid = np.unique(np.round(np.concatenate([
            np.linspace(0, end, 4001), np.linspace(rise - 0.2e-6, rise + 1.5e-6, 3001),
            np.linspace(fall - 0.2e-6, fall + 1.5e-6, 3001)]), 13))
        grid = grid[(grid >= 0) & (grid <= end)]
        result = solve_ivp(derivatives, (0, end), state0, method="LSODA", t_eval=grid,
                           max_step=max(edge / 4, 0.5e-9), rtol=1e-6, atol=1e-9)
        if not result.success:
            raise ModelError(f"the step did not integrate: {result.message}")
        if states:
            return result.t, result.y
        return result.t, result.y[2], np.array([load(time) for time in result.t])

    def step_figures(self, start, stop, edge, aux=True):
        time, vout, current = self.step(start, stop, edge, aux)
        try:
            found = droop(time, vout, current)
        except MeasureError as error:
            raise ModelError(f"the modelled step gives no figure: {error}") from None
        return {"undershoot_mv": found["undershoot_mv"], "overshoot_mv": found["overshoot_mv"],
                "recovery_us": max(found["recovery_us"])}

    # ERROR BUDGET

    def random_offset(self):
        """One sigma of the output error from the amplifier's matched pairs and the divider.

        A pair's threshold and current-factor sigmas give a current error gm dVth and I dbeta. It is
        referred to the input through the pair's transconductance Gin (the current of one input
        device per volt on one input), so a fold current error counts 1 / (2 Gin). A tail error
        reaches the fold through the degeneration R, where gm R = gm / Gin - 2.
        """
        offset = self.figures["offset"]
        gin = offset["gm_input"]
        squares = 0.0
        for pair in offset["pairs"]:
            areas = math.sqrt(1 / pair["area_a_um2"] + 1 / pair["area_b_um2"])
            current = math.hypot(offset["avt"][pair["model"]] * areas * pair["gm"],
                                 offset["beta"][pair["model"]] * areas * pair["id"])
            if pair["role"] == "input":
                referred = current / pair["gm"]
            elif pair["role"] == "tail":
                degeneration = pair["input_gm"] / gin - 2
                referred = current * degeneration / (degeneration + 2) / (2 * gin)
            elif pair["role"] == "fold":
                referred = current / (2 * gin)
            else:
                referred = current / (1.5 * 2 * gin)
            squares += referred ** 2
        amplifier = math.sqrt(squares) / self.ratio
        divider = offset["divider_sigma"] * VOUT
        return math.hypot(amplifier, divider)

    def budget(self):
        light, heavy = self.operating_point(100e-6)[1], self.operating_point(20e-3)[1]
        nominal = self.operating_point(2e-3)[1]
        drift = self.figures["drift"]
        terms = {"systematic_mv": (nominal - VOUT) * 1e3,
                 "random_3sigma_mv": 3 * self.random_offset() * 1e3,
                 "load_regulation_mv": abs(light - heavy) * 1e3,
                 "supply_drift_mv": drift["supply"] * 1e3,
                 "temperature_drift_mv": drift["temperature"] * 1e3}
        return budget(terms, ACCURACY * 1e3)

    # NOISE

    def output_noise(self, load):
        """Output noise density of the closed loop from the amplifier's and the divider's densities at VFB."""
        noise = self.figures["noise"]
        frequency = np.asarray(noise["frequency"])
        system, _ = self.state_space(load)
        closed = control.ss(system.A, system.B, np.array([[0, 0, 1, 0, 0]]), np.zeros((1, 1)))
        gain = np.abs(np.asarray(control.frequency_response(closed, 2 * math.pi * frequency).complex).ravel())
        density = gain * np.hypot(np.asarray(noise["amplifier_v"]), np.asarray(noise["divider_v"]))
        return frequency, density


def margin_or_reason(plant, load):
    """The modelled phase margin at load, or why there is none.

    Where the amplifier's output conductance at PG comes out negative, the modelled loop gain is
    negative at DC and no margin can be taken (signoff/pending, light-load-dc-sign).
    """
    try:
        return plant.margins(load).pm_deg
    except ModelError as error:
        point = plant.small_signal(load)
        if point["go_core"] < 0:
            return f"the amplifier's conductance at PG is {point['go_core'] * 1e9:.2f} nS, so the loop gain is negative at DC"
        raise error


def loop_margins(loop, low=1.0, high=1e9):
    """Phase margin of a loop gain given as a python-control system, on 100 points a decade."""
    frequency = np.logspace(math.log10(low), math.log10(high), int(100 * math.log10(high / low)) + 1)
    response = control.frequency_response(loop, 2 * math.pi * frequency)
    return phase_margin(frequency, np.asarray(response.complex).ravel())


def budget(terms, limit):
    """Terms of the DC error in mV, their worst-case sum and whether it stays within +-limit."""
    total = sum(abs(value) for value in terms.values())
    return {**terms, "total_mv": total, "limit_mv": limit, "within": total <= limit}


def drift_of(plant, other):
    """Change of the 2 mA output between plant and the same corner at another supply or temperature."""
    return Plant(other).operating_point(2e-3)[1] - plant.operating_point(2e-3)[1]


# FIGURES FROM BLOCK RUNS

def aux_response(side, sense, step, toward):
    """Aux current of one half on an even time grid, for the output slope toward that half (V/s).

    The sense capacitor drives the common-gate input, whose excess current grows exponentially
    with the dip w of its source: (Cs + Cp) w' = Cs dV/dt - It (exp(w / nUT) - 1). The excess over
    the clamp current charges the output gate, which conducts once its charge passes a threshold
    and then leaks away through the output diode with time constant tau. The output is the diode
    current times the gain, up to the current limit.
    """
    capacitance = sense + side["sense_parasitic_f"]
    tail, slope_voltage = side["tail_a"], side["slope_voltage_v"]
    drain = tail / capacitance
    level, charge = 1.0, 0.0
    out = np.empty(len(toward))
    for index, rate in enumerate(toward):
        # exact over one step for y = exp(-w / nUT), which obeys a linear equation
        rise = (sense * rate + tail) / capacitance
        if abs(rise) > 1e-3:
            level = drain / rise + (level - drain / rise) * math.exp(-rise * step / slope_voltage)
        else:
            level += drain * step / slope_voltage
        level = max(level, 1e-12)
        excess = tail * (1 / level - 1)
        above = max(charge - side["charge_c"], 0.0)
        charge = max(charge + step * (excess - side["dead_a"] - above / side["tau_s"]), 0.0)
        out[index] = min(side["gain"] * max(charge - side["charge_c"], 0.0) / side["tau_s"], side["limit_a"])
    return out


FIT = (("sense_parasitic_f", 1e-15, 300, 1, 5000), ("tail_a", 1e-6, 3, 0.3, 30), ("slope_voltage_v", 1e-3, 35, 10, 200),
       ("dead_a", 1e-6, 3, 0, 100), ("gain", 1.0, 60, 1, 2000), ("tau_s", 1e-9, 1, 0.05, 20), ("charge_c", 1e-15, 10, 0, 1000))


def aux_figures(time, ipg, vout, windows, cc, rz, side, sense):
    """Aux figures of one half, fitted to its PG current on the output ramps.

    The Cc branch's own current and the resting current are taken out first, and the figures are
    those of aux_response that come closest to what is left over every ramp.
    """
    step = 0.05e-9
    grid = np.arange(time[0], time[-1], step)
    v = np.interp(grid, time, vout)
    i = np.interp(grid, time, ipg)
    _, branch, _ = lsim(([cc, 0.0], [rz * cc, 1.0]), v - v[0], grid)
    first = windows[0][2]
    rest = np.mean(i[(grid > 0.5 * first) & (grid < 0.95 * first)])
    sign = -1 if side == "sink" else 1
    # i(VPG) is the current the core drives into PG, and the Cc branch draws Cc dVOUT/dt less its lag
    current = sign * ((i - rest) - branch)
    toward = sign * np.gradient(v, grid)
    spans = [(grid >= start - 5e-9) & (grid <= start + duration + 60e-9) for _, _, start, duration in windows]
    limit = float(current.max())

    def trial(x):
        found = {name: value * scale for (name, scale, *_), value in zip(FIT, x)}
        found["limit_a"] = limit
        return found

    def misfit(x):
        figures = trial(x)
        return np.concatenate([(aux_response(figures, sense, step, toward[span]) - current[span]) * 1e6 for span in spans])

    fit = least_squares(misfit, [start for _, _, start, _, _ in FIT], bounds=([low for *_, low, _ in FIT], [high for *_, high in FIT]),
                        diff_step=1e-3)
    ten = [window for window in windows if window[1] == 10e6]
    if not fit.success or not ten:
        raise ModelError(f"the aux {side} half fits no response to its ramps: {fit.message}")
    figures = trial(fit.x)
    _, rate, start, duration = ten[0]
    end = (grid > start + duration - 1e-9) & (grid <= start + duration)
    figures.update({"gain_pf": float(np.mean(current[end])) / rate * 1e12,
                    "threshold_v_s": figures["dead_a"] / sense, "slope_gain_f": figures["gain"] * sense,
                    "misfit_a": float(np.sqrt(np.mean(fit.fun ** 2))) * 1e-6})
    return figures


def tile_figures():
    text = (ROOT / "benches/tile_load.spice").read_text()
    rail = re.search(r"(?m)^RRAIL\s+\S+\s+\S+\s+(\S+)", text)
    wire = re.search(r"(?m)^XCW\s+.*c=(\S+)", text)
    decaps = re.findall(r"(?m)^(XCD\d+)\s+VOUT\s+VSS\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text)
    if not rail or not wire or not decaps:
        raise ModelError("benches/tile_load.spice lacks RRAIL, XCW or the decap")
    return {"rail_ohm": blocks.size(rail.group(1)), "wire_f": blocks.size(wire.group(1))}, decaps


def kit_mismatch():
    """AVT (V um) and current-factor sigma (um) of the lv devices, and the rppd sheet sigma, from the kit."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    text = (models / "sg13g2_moslv_mismatch.lib").read_text()
    found = {}
    for model in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            match = re.search(rf"sg13g2_lv_{model}_{name}_mm\s*=\s*(\S+)", text)
            if not match:
                raise ModelError(f"the kit's mismatch file has no sg13g2_lv_{model}_{name}_mm")
            found[(model, name)] = float(match.group(1))
    resistors = (models / "resistors_mod_mismatch.lib").read_text()
    block = re.search(r"(?s)\.subckt rppd .*?\.ends rppd", resistors)
    sheet = re.search(r"(?<!n)smm_rsh\s*=\s*([0-9.]+)", block.group(0)) if block else None
    if not sheet:
        raise ModelError("the kit's resistor mismatch file has no smm_rsh for rppd")
    avt = {f"sg13_lv_{model}": found[(model, "delvto")] for model in ("nmos", "pmos")}
    beta = {f"sg13_lv_{model}": found[(model, "factuo")] for model in ("nmos", "pmos")}
    return avt, beta, float(sheet.group(1)) / 100


def divider_sigma(sheet):
    """Relative sigma of the divider ratio, each unit's sheet sigma scaled by its area."""
    _, lines = blocks.subcircuit(ROOT / "cells/kalreg_divider.spice", "kalreg_divider")
    units = [(nodes, params) for _, nodes, params in blocks.instances(lines, "rppd")]
    top = [params for nodes, params in units if nodes[0] == "VOUT"]
    bottom = [params for nodes, params in units if nodes[0] != "VOUT"]
    if len(top) != 1 or not bottom:
        raise ModelError("the divider is not one top unit over a chain of bottom units")

    def sigma(params):
        area = blocks.size(params["w"]) * blocks.size(params["l"]) * 1e12
        return sheet / math.sqrt(area)

    ratio = len(bottom) / (len(bottom) + 1)
    chain = math.sqrt(sum(sigma(params) ** 2 for params in bottom)) / len(bottom)
    return (1 - ratio) * math.hypot(sigma(top[0]), chain)


def gather(header, netlist, folder, corner, progress=blocks.report, jobs=4, runner=None):
    """Every block figure of the model at one corner, from block runs made now."""
    runner = runner or blocks.Runner(header, Path(netlist), Path(folder), progress)
    here = blocks.Condition(corner["name"], float(corner["vdd"]), float(corner["temp"]))
    supply = blocks.Condition("other_supply", blocks.SUPPLIES[0] if here.vdd > 1.2 else blocks.SUPPLIES[1], here.temp)
    heat = blocks.Condition("other_temperature", here.vdd, blocks.TEMPERATURES[0] if here.temp > 50 else blocks.TEMPERATURES[1])

    tile, decaps = tile_figures()
    tables = blocks.parallel([lambda c=c: blocks.pass_table(runner, c) for c in (here, supply, heat)]
                             + [lambda: blocks.passives(runner, here, decaps)], jobs)
    passes, passive = tables[:3], tables[3]
    divider = blocks.divider_op(runner, here)
    loads = [load + divider["current_a"] for load in LOADS]
    gates = [blocks.gate_for(table, load) for table in passes for load in loads]
    grid = np.linspace(min(gates) - 0.12, min(max(gates) + 0.15, here.vdd - 0.12), 10)
    corner_gates = gates[:4]
    first = blocks.parallel(
        [lambda c=c: blocks.core_table(runner, c, grid) for c in (here, supply, heat)]
        + [lambda: blocks.pass_caps(runner, here, corner_gates),
           lambda: blocks.amplifier_op(runner, here, corner_gates[2])], jobs)
    cores, caps, (pairs, gm_input) = first[:3], first[3], first[4]
    feedback = [VREF + blocks.balance(cores[0], gate)[0] for gate in corner_gates]
    points = list(zip(corner_gates, feedback))
    second = blocks.parallel(
        [lambda: blocks.core_ac(runner, here, points),
         lambda: blocks.aux_ramps(runner, here, points[1][0], points[1][1], "sink"),
         lambda: blocks.aux_ramps(runner, here, points[3][0], points[3][1], "push"),
         lambda: blocks.noise(runner, here, points[2][0], points[2][1])], jobs)
    responses, sink, push, noise = second

    # small-signal figures come from the AC runs at each load, because the DC table's PG steps
    # are too coarse for a derivative
    fold, pg_cap, transconductance, conductance = [], [], [], []
    for response in responses:
        frequency, gm = response["frequency"], response["gm"]
        transconductance.append(float(np.real(gm[0])))
        conductance.append(float(np.real(response["ypg"][0])))
        try:
            fold.append(bandwidth(frequency, gm)[1])
        except MeasureError as error:
            raise ModelError(f"no fold pole in the amplifier's transconductance: {error}") from None
        at = int(np.argmin(np.abs(frequency - 1e5)))
        omega = 2 * math.pi * frequency[at]
        branch = 1j * omega * passive["cc_f"] / (1 + 1j * omega * passive["rz_ohm"] * passive["cc_f"])
        pg_cap.append(max(float(np.imag(response["ypg"][at] - branch)) / omega, 0.0))

    avt, beta, sheet = kit_mismatch()
    offset_pairs = []
    for first_name, second_name, role in blocks.PAIRS:
        a, b = pairs[first_name], pairs[second_name]
        offset_pairs.append({"role": role, "model": a["model"], "area_a_um2": a["area_um2"],
                             "area_b_um2": b["area_um2"], "gm": a["gm"], "id": a["id"], "input_gm": pairs["XM1"]["gm"]})
    figures = {
        "corner": corner["name"], "vdd": here.vdd, "temp": here.temp,
        "passives": {"rz_ohm": passive["rz_ohm"], "cc_f": passive["cc_f"], "decap_f": passive["decap_f"],
                     "sense_f": passive["sense_f"]},
        "tile": tile, "divider": divider,
        "pass": {**{key: np.asarray(value).tolist() for key, value in passes[0].items()}, "gates_v": corner_gates,
                 **{name: [entry[name] for entry in caps] for name in ("cgg_f", "cgd_f", "cdd_f")}},
        "core": {"error_v": cores[0]["error_v"].tolist(), "pg_v": cores[0]["pg_v"].tolist(),
                 "current_a": cores[0]["current_a"].tolist(), "gates_v": corner_gates,
                 "fold_pole_hz": fold, "pg_cap_f": pg_cap, "gm_s": transconductance, "go_s": conductance},
        "aux": {"sink": aux_figures(*sink, passive["cc_f"], passive["rz_ohm"], "sink", passive["sense_f"][0]),
                "push": aux_figures(*push, passive["cc_f"], passive["rz_ohm"], "push", passive["sense_f"][1])},
        "offset": {"pairs": offset_pairs, "gm_input": gm_input, "avt": avt, "beta": beta,
                   "divider_sigma": divider_sigma(sheet)},
        "noise": {key: np.asarray(value).tolist() for key, value in noise.items()},
    }
    figures["drift"] = {"supply": 0.0, "temperature": 0.0}
    plant = Plant(figures)
    for name, index in (("supply", 1), ("temperature", 2)):
        other = {**figures, "pass": {**figures["pass"], **{key: np.asarray(value).tolist() for key, value in passes[index].items()}},
                 "core": {**figures["core"], "current_a": cores[index]["current_a"].tolist(),
                          "error_v": cores[index]["error_v"].tolist(), "pg_v": cores[index]["pg_v"].tolist()}}
        figures["drift"][name] = drift_of(plant, other)
    return figures


# PREDICTIONS

def predict(figures, start, stop, edge):
    plant = Plant(figures)
    found = {"corner": figures["corner"], "step": plant.step_figures(start, stop, edge)}
    found["phase_margin_deg"] = {f"{load * 1e3:g} mA": margin_or_reason(plant, load) for load in (100e-6, 2e-3, 20e-3)}
    found["budget"] = plant.budget()
    noise = {}
    for load in (100e-6, 20e-3):
        frequency, density = plant.output_noise(load)
        noise[f"{load * 1e3:g} mA"] = integrated_noise(frequency, density) * 1e6
    found["noise_uvrms"] = noise
    point = plant.small_signal(2e-3)
    error = np.asarray(figures["core"]["error_v"])
    swing = [plant.driven(point["gate"], value) for value in error]
    found["blocks"] = {"gm_core": point["gm_core"], "ro_core": 1 / point["go_core"], "fold_pole": point["fold_pole"],
                       "slew_source": max(swing), "slew_sink": -min(swing), "gm_pass": point["gm_pass"],
                       "aux": figures["aux"], "passives": figures["passives"]}
    return found


def show(found, start, stop, edge, file=sys.stdout):
    step = found["step"]
    lines = [f"kalreg model at {found['corner']}, load {start * 1e3:g} -> {stop * 1e3:g} mA with {edge * 1e9:g} ns edges",
             f"  undershoot         {step['undershoot_mv']:8.1f} mV",
             f"  overshoot          {step['overshoot_mv']:8.1f} mV",
             f"  recovery to 1%     {step['recovery_us']:8.3f} us"]
    for load, margin in found["phase_margin_deg"].items():
        if isinstance(margin, str):
            lines.append(f"  phase margin       no figure at {load}: {margin}")
        else:
            lines.append(f"  phase margin       {margin:8.1f} deg at {load}")
    terms = found["budget"]
    lines.append("  error budget")
    for name in ("systematic_mv", "random_3sigma_mv", "load_regulation_mv", "supply_drift_mv", "temperature_drift_mv"):
        lines.append(f"    {name[:-3].replace('_', ' '):22s} {terms[name]:8.2f} mV")
    verdict = "within" if terms["within"] else "OUTSIDE"
    lines.append(f"    {'sum of magnitudes':22s} {terms['total_mv']:8.2f} mV, {verdict} +-{terms['limit_mv']:.0f} mV")
    for load, value in found["noise_uvrms"].items():
        lines.append(f"  output noise       {value:8.1f} uVrms, 10 Hz to 1 MHz at {load}")
    parts = found["blocks"]
    passives = parts["passives"]
    lines += ["  block figures at 2 mA",
              f"    amplifier Gm {parts['gm_core'] * 1e6:.1f} uS, output resistance {parts['ro_core'] / 1e6:.0f} Mohm, "
              f"fold pole {parts['fold_pole'] / 1e6:.2f} MHz, slew current +{parts['slew_source'] * 1e6:.1f} / "
              f"-{parts['slew_sink'] * 1e6:.1f} uA",
              f"    pass array gm {parts['gm_pass'] * 1e3:.1f} mS; Cc {passives['cc_f'] * 1e12:.2f} pF, Rz {passives['rz_ohm']:.0f} ohm, "
              f"sense {passives['sense_f'][0] * 1e12:.2f} and {passives['sense_f'][1] * 1e12:.2f} pF"]
    for side in ("sink", "push"):
        aux = parts["aux"][side]
        lines.append(f"    aux {side}: {aux['gain_pf']:.1f} pF at 10 mV/ns, threshold {aux['threshold_v_s'] / 1e6:.2f} mV/ns, "
                     f"time constant {aux['tau_s'] * 1e9:.2f} ns, limit {aux['limit_a'] * 1e3:.2f} mA")
    print("\n".join(lines), file=file)


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ModelError(message)


def header_for(corner):
    """Model libraries of the kit for a corner, as signoff writes them for a deck."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner.get("process", "tt")
    passive = {"res": "res", "cap": "cap", "hbt": "hbt"}
    lines = [f"* {corner['name']}", f".lib {kit}/cornerMOSlv.lib mos_{process}", f".lib {kit}/cornerMOShv.lib mos_{process}"]
    for key, library in (("res", "RES"), ("cap", "CAP"), ("hbt", "HBT")):
        lines.append(f".lib {kit}/corner{library}.lib {passive[key]}_{corner.get(key, 'typ')}")
    lines += [f".lib {kit}/cornerDIO.lib dio_{process}", f".include {kit}/sg13g2_bondpad.lib",
              ".option seed=1 method=gear reltol=1e-4", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def netlist_for(folder, extracted):
    """The library cells with the core from its extraction."""
    if not Path(extracted).is_file():
        raise ModelError(f"{extracted} is missing; run 'signoff extract signoff/kalreg_core.toml kalreg_core' first")
    text = [Path(extracted).read_text()]
    for cell in ("kalreg_pass", "kalreg_divider", "kalreg_bias", "kalreg_supply_monitor"):
        text.append((ROOT / f"cells/{cell}.spice").read_text())
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


def command_predict(options):
    known = corners()
    if options.corner not in known:
        raise ModelError(f"unknown corner '{options.corner}'; the corners are: {', '.join(known)}")
    start, stop, edge = quantity(options.start, "A"), quantity(options.stop, "A"), quantity(options.edge, "s")
    check_step(start, stop, edge)
    if options.check:
        return
    if options.figures:
        try:
            figures = json.loads(Path(options.figures).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{options.figures}: {error}") from None
    else:
        folder = ROOT / "build/model" / options.corner
        netlist = netlist_for(folder, ROOT / options.extracted)
        figures = gather(header_for(known[options.corner]), netlist, folder, known[options.corner], jobs=options.jobs)
        (folder / "figures.json").write_text(json.dumps(figures))
    show(predict(figures, start, stop, edge), start, stop, edge)


def command_bench(options):
    """The model bench under signoff: block runs and the model's figures at one corner, and at typ the transistor step."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set; the bench runs under signoff")
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "temp": float(os.environ["SIGNOFF_TEMP"])}
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"]) / "blocks"
    runner = blocks.Runner(header, Path(os.environ["SIGNOFF_NETLIST"]), folder, blocks.report)
    here = blocks.Condition(corner["name"], corner["vdd"], corner["temp"])
    start, stop, edge = 1e-3, 20e-3, 10e-9

    # The agreement row holds at typ alone, and the step bench gives the transistors' undershoot at
    # every corner, so the transistor step runs here only at typ.
    compare = corner["name"] == "typ"
    jobs = [lambda: gather(header, os.environ["SIGNOFF_NETLIST"], folder, corner, jobs=3, runner=runner)]
    if compare:
        jobs.append(lambda: blocks.regulator_step(runner, here))
    results = blocks.parallel(jobs, 2)
    figures = results[0]
    (folder / "figures.json").write_text(json.dumps(figures))
    plant = Plant(figures)
    model = plant.step_figures(start, stop, edge)
    if compare:
        try:
            spice = droop(*results[1])
        except MeasureError as error:
            raise ModelError(f"transistor step: {error}") from None
        agreement = abs(model["undershoot_mv"] - spice["undershoot_mv"]) / spice["undershoot_mv"] * 100
    aux = figures["aux"]
    print(f"undershoot_model_mv = {model['undershoot_mv']:.4g}")
    print(f"overshoot_model_mv = {model['overshoot_mv']:.4g}")
    if compare:
        print(f"undershoot_spice_mv = {spice['undershoot_mv']:.4g}")
        print(f"overshoot_spice_mv = {spice['overshoot_mv']:.4g}")
        print(f"agreement_pct = {agreement:.4g}")
    print(f"recovery_model_us = {model['recovery_us']:.4g}")
    print(f"aux_sink_gain_pf = {aux['sink']['gain_pf']:.4g}")
    print(f"aux_push_gain_pf = {aux['push']['gain_pf']:.4g}")
    for name, load in (("100ua", 100e-6), ("2ma", 2e-3), ("20ma", 20e-3)):
        margin = margin_or_reason(plant, load)
        if isinstance(margin, str):
            print(f"model bench: no phase margin at {load * 1e3:g} mA, {margin}")
        else:
            print(f"pm_model_{name}_deg = {margin:.4g}")
    print(f"budget_model_mv = {plant.budget()['total_mv']:.4g}")
    frequency, density = plant.output_noise(100e-6)
    print(f"noise_model_uvrms = {integrated_noise(frequency, density) * 1e6:.4g}")


def sweeps(figures, picture, run):
    """Undershoot against edge time, the aux's time constant and slope gain, and phase margin against load."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plant = Plant(figures)
    edges = np.logspace(0, 2, 9) * 1e-9
    by_edge = [plant.step_figures(1e-3, 20e-3, edge)["undershoot_mv"] for edge in edges]
    scales = np.array([0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0])
    by_tau, by_gain = [], []
    for scale in scales:
        for name, store in (("tau_s", by_tau), ("gain", by_gain)):
            changed = json.loads(json.dumps(figures))
            for side in ("sink", "push"):
                changed["aux"][side][name] *= scale
            store.append(Plant(changed).step_figures(1e-3, 20e-3, 10e-9)["undershoot_mv"])
    loads = np.concatenate(([0.0], np.logspace(-4, math.log10(20e-3), 12)))
    margins = [margin if not isinstance(margin, str) else math.nan
               for margin in (margin_or_reason(plant, load) for load in loads)]

    figure, axes = plt.subplots(1, 3, figsize=(9, 3), dpi=100)
    axes[0].semilogx(edges * 1e9, by_edge, "o-")
    axes[0].set_xlabel("edge time (ns)")
    axes[0].set_ylabel("undershoot (mV)")
    axes[1].plot(scales, by_tau, "o-", label="time constant")
    axes[1].plot(scales, by_gain, "s-", label="slope gain")
    axes[1].set_xlabel("aux figure / as drawn")
    axes[1].legend(fontsize=8)
    axes[2].plot(loads * 1e3, margins, "o-")
    axes[2].set_xlabel("load (mA)")
    axes[2].set_ylabel("phase margin (deg)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    for axis in axes[:2]:
        axis.axhline(150, color="grey", linewidth=0.8)
    figure.text(0.01, 0.01, f"model, not transistors: made by kalreg/model.py sweep from {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(picture)
    return {"edges_ns": (edges * 1e9).tolist(), "by_edge_mv": by_edge, "scales": scales.tolist(),
            "by_tau_mv": by_tau, "by_gain_mv": by_gain, "loads_ma": (loads * 1e3).tolist(), "margins_deg": margins}


def command_sweep(options):
    known = corners()
    if options.corner not in known:
        raise ModelError(f"unknown corner '{options.corner}'; the corners are: {', '.join(known)}")
    folder = ROOT / "build/model" / options.corner
    netlist = netlist_for(folder, ROOT / options.extracted)
    figures = gather(header_for(known[options.corner]), netlist, folder, known[options.corner], jobs=options.jobs)
    found = sweeps(figures, options.picture, options.run)
    for key, values in found.items():
        print(f"{key}: " + " ".join(f"{value:.4g}" for value in values))


def main(arguments=None):
    parser = Parser(prog="python3 -m kalreg.model")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    predict_parser = commands.add_parser("predict", help="predictions at one corner")
    predict_parser.add_argument("--corner", required=True)
    predict_parser.add_argument("--from", dest="start", default="1m")
    predict_parser.add_argument("--to", dest="stop", default="20m")
    predict_parser.add_argument("--edge", default="10n")
    predict_parser.add_argument("--figures", help="block figures saved by an earlier run, in place of new block runs")
    predict_parser.add_argument("--extracted", default="build/extracted/kalreg_core.spice")
    predict_parser.add_argument("--jobs", type=int, default=4)
    predict_parser.add_argument("--check", action="store_true", help="check the arguments and stop")
    commands.add_parser("bench", help="the model bench, run by signoff")
    sweep_parser = commands.add_parser("sweep", help="the datasheet's model sweeps at one corner")
    sweep_parser.add_argument("--corner", default="typ")
    sweep_parser.add_argument("--picture", default="doc/model_sweeps.png")
    sweep_parser.add_argument("--run", required=True, help="the run's name for the picture's footer")
    sweep_parser.add_argument("--extracted", default="build/extracted/kalreg_core.spice")
    sweep_parser.add_argument("--jobs", type=int, default=4)
    try:
        options = parser.parse_args(arguments)
        if options.command == "predict":
            command_predict(options)
        elif options.command == "sweep":
            command_sweep(options)
        else:
            command_bench(options)
    except (ModelError, blocks.BlockError) as error:
        print(f"kalreg.model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
