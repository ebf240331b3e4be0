import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kalreg.measure import MeasureError, read_plots

ROOT = Path(__file__).resolve().parent.parent
LOADS = (100e-6, 1e-3, 2e-3, 20e-3)
VREF = 0.75
VOUT = 0.9
TEMPERATURES = (0.0, 105.0)
SUPPLIES = (1.14, 1.32)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BlockError(Exception):
    """A block run that failed or gave no usable figure."""


# RUN FOLDER

@dataclass
class Condition:
    """Supply and temperature of a set of block runs, on the corner's models."""

    name: str
    vdd: float
    temp: float


@dataclass
class Runner:
    header: str
    netlist: Path
    folder: Path
    progress: object = print
    decks: list = field(default_factory=list)

    def __post_init__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.lock = threading.Lock()
        self.ready = set()

    def place(self, condition):
        """The folder of one condition's runs, with the kit's compiled models loaded by its .spiceinit."""
        folder = self.folder / condition.name
        # Runs of one condition start together from several threads, and one of them must never
        # read a .spiceinit that another is still writing, so it is written once, under the lock.
        with self.lock:
            if folder not in self.ready:
                folder.mkdir(parents=True, exist_ok=True)
                kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
                lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
                lines += [f"osdi {kit / name}" for name in OSDI]
                (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
                self.ready.add(folder)
        return folder

    def header_for(self, condition):
        """The corner's header with the supply and temperature of condition."""
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={condition.vdd:g}", self.header)
        text = re.sub(r"(?m)^\.temp .*$", f".temp {condition.temp:g}", text)
        if f".param vdd={condition.vdd:g}" not in text or f".temp {condition.temp:g}" not in text:
            raise BlockError("the corner header has no '.param vdd=' or '.temp' line to set")
        return text

    def run(self, name, condition, body, includes=()):
        """Writes NAME.sp for condition and runs it in batch; returns its log."""
        folder = self.place(condition)
        deck = folder / f"{name}.sp"
        text = [f"kalreg model block run {name} at {condition.name}", self.header_for(condition),
                f".include {self.netlist}"]
        text += [f".include {path}" for path in includes]
        deck.write_text("\n".join(text + [body, ".end", ""]))
        self.progress(f"block run {name} at {condition.name}: {condition.vdd:g} V, {condition.temp:g} C")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        failed = [line for line in log.splitlines() if re.match(r"\s*(Error|error)\b", line)]
        if result.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"ngspice exit {result.returncode}"
            raise BlockError(f"block run {name} at {condition.name} failed: {reason} (see {folder / name}.log)")
        self.decks.append(deck)
        return log

    def plots(self, name, condition):
        path = self.folder / condition.name / name
        try:
            return read_plots(path)
        except (MeasureError, OSError) as error:
            raise BlockError(f"{path}: {error}") from None


def echoed(log, name):
    """The number that a deck printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)", log)
    if not found:
        raise BlockError(f"a block run printed no {name}")
    return float(found[-1])


# DEVICE LINES

DEVICE = re.compile(r"^(?P<name>[xX]\S*)\s+(?P<rest>.*)$")


def subcircuit(path, name):
    """Device lines of one .subckt in a netlist, with continuation lines joined."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt") and line.split()[1].lower() == name.lower():
            inside = True
            ports = line.split()[2:]
            continue
        if not inside:
            continue
        if line.lower().startswith(".ends"):
            return ports, lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line.split(";")[0].strip())
    raise BlockError(f"{path}: no subcircuit {name}")


def flattened(path, name, nodes=None, prefix=""):
    """Device lines of one .subckt with the netlist's own subcircuits expanded in place.

    Inner nodes take the instance path as a prefix (XMIL.mid), ports take the outer node.
    """
    ports, lines = subcircuit(path, name)
    _, defined = subcircuit_names(path)
    outer = dict(zip(ports, nodes or ports))
    found = []
    for line in lines:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        connected = [outer.get(node, node if node == "0" else prefix + node) for node in plain[:-1]]
        if words[0].lower().startswith("x") and plain and plain[-1].lower() in defined:
            found += flattened(path, plain[-1], connected, f"{prefix}{words[0]}.")[1]
        else:
            found.append(" ".join([words[0], *connected, *words[1 + len(connected):]]))
    return ports, found


def subcircuit_names(path):
    names = re.findall(r"(?mi)^\.subckt\s+(\S+)", Path(path).read_text())
    return path, {name.lower() for name in names}


def instances(lines, model):
    """(name, nodes, parameters) of every instance of model."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = [word for word in words[1:] if "=" in word]
        plain = [word for word in words[1:] if "=" not in word]
        if plain and plain[-1].lower() == model:
            values = dict(word.split("=", 1) for word in params)
            found.append((words[0], plain[:-1], {key.lower(): value for key, value in values.items()}))
    return found


def size(value):
    """A SPICE number with its scale suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", value.strip().lower())
    if not match:
        raise BlockError(f"'{value}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# PASSIVES OF THE CORE

def passives(runner, condition, decaps):
    """Rz, Cc and the sense capacitors, found in the core's netlist by what they connect, and the tile's decap, valued at the corner.

    The lead capacitor from VOUT to NA acts only through the large-error comparisons, which the model
    takes from the core's table, so it is left out.
    """
    ports, lines = flattened(runner.netlist, "kalreg_core")
    for port in ("PG", "VOUT"):
        if port not in ports:
            raise BlockError(f"kalreg_core has no port {port}")
    resistors = instances(lines, "rppd")
    capacitors = instances(lines, "cap_cmim")
    zero = [item for item in resistors if "PG" in item[1][:2]]
    if len(zero) != 1:
        raise BlockError(f"{len(zero)} rppd devices on PG, expected exactly one (Rz)")
    middle = [node for node in zero[0][1][:2] if node != "PG"][0]
    miller = [item for item in capacitors if set(item[1]) == {middle, "VOUT"}]
    sense = [item for item in capacitors if "VOUT" in item[1] and not {middle, "na"} & set(item[1])]
    if not miller:
        raise BlockError("no cap_cmim between Rz and VOUT (Cc)")
    if len(sense) != 2:
        raise BlockError(f"{len(sense)} cap_cmim devices on VOUT besides Cc, expected the two sense capacitors")

    # one copy of each device between its own test nodes, its value taken from a 1 MHz AC run
    body = ["VR r0 0 dc 1", f"XRZ r0 0 0 rppd {' '.join(f'{k}={v}' for k, v in zero[0][2].items())}"]
    tile = [(name, ["VOUT", "VSS"], {"w": w, "l": l}) for name, w, l in decaps]
    groups = {"cc": miller, "cs1": sense[:1], "cs2": sense[1:], "decap": tile}
    for group, items in groups.items():
        body.append(f"V{group} {group} 0 dc 0 ac 1")
        for index, (_, _, params) in enumerate(items):
            body.append(f"X{group}{index} {group} 0 cap_cmim {' '.join(f'{k}={v}' for k, v in params.items())}")
    body += [".control", "op", "let rz = -1 / i(vr)", 'echo "rz = $&rz"', "ac lin 1 1meg 1meg"]
    for group in groups:
        body += [f"let c{group} = imag(i(v{group})) / (-2 * pi * 1e6)", f'echo "c_{group} = $&c{group}"']
    body += [".endc"]
    log = runner.run("passives", condition, "\n".join(body))
    return {"rz_ohm": echoed(log, "rz"), "cc_f": echoed(log, "c_cc"), "decap_f": echoed(log, "c_decap"),
            "sense_f": [echoed(log, "c_cs1"), echoed(log, "c_cs2")]}


def divider_op(runner, condition):
    """Ratio and current of kalreg_divider at 0.9 V."""
    body = f"""VD vd 0 {VOUT}
XDIV vd vtap 0 kalreg_divider
.control
op
let ratio = v(vtap) / {VOUT}
let current = -i(vd)
echo "ratio = $&ratio"
echo "current = $&current"
.endc"""
    log = runner.run("divider", condition, body)
    return {"ratio": echoed(log, "ratio"), "current_a": echoed(log, "current")}


# PASS ARRAY

BIAS = """XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
XLEA ib_ea ib_ea 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLAUX ib_aux ib_aux 0 0 sg13_lv_nmos w=1u l=4u ng=1
.nodeset v(xbias.nbias)=0.24 v(xbias.pbias)={vdd-0.49} v(xbias.pcascode)={vdd-0.63}
.option rshunt=1e11"""


def pass_table(runner, condition):
    """Current that kalreg_pass delivers into VOUT against PG and VOUT, its minimum-current sink included."""
    body = f"""VSUP vdd 0 {{vdd}}
VEN en 0 {{vdd}}
VPG pg 0 0.6
VOUT vout 0 {VOUT}
XPASS vdd 0 en pg vout ib_min kalreg_pass
{BIAS}
.control
dc vpg 0 {condition.vdd:g} 2m vout 0.6 1.05 0.05
let iout = i(vout)
let pgv = v(pg)
let vov = v(vout)
write pass_dc.raw iout pgv vov
.endc"""
    runner.run("pass_dc", condition, body)
    plot = runner.plots("pass_dc.raw", condition)[0]
    pg, vout, current = plot.get("pgv"), plot.get("vov"), plot.get("iout")
    gate = np.unique(np.round(pg, 6))
    drain = np.unique(np.round(vout, 6))
    if len(gate) * len(drain) != len(current):
        raise BlockError("pass_dc: the sweep is not a full grid")
    return {"pg_v": gate, "vout_v": drain, "current_a": current.reshape(len(drain), len(gate)).T}


def gate_for(table, load, vout=VOUT):
    """PG at which the pass array delivers load into vout."""
    column = int(np.argmin(np.abs(table["vout_v"] - vout)))
    current = table["current_a"][:, column]
    order = np.argsort(current)
    if not current.min() < load < current.max():
        raise BlockError(f"the pass array cannot deliver {load * 1e3:g} mA at {vout:g} V")
    return float(np.interp(load, current[order], table["pg_v"][order]))


def pass_caps(runner, condition, gates):
    """Gate, gate-drain and drain capacitance of kalreg_pass at each load's PG, from 1 MHz AC runs."""
    body = [f"VSUP vdd 0 {{vdd}}", "VEN en 0 {vdd}", "VPG pg 0 dc 0.6 ac 0", f"VOUT vout 0 dc {VOUT} ac 0",
            "XPASS vdd 0 en pg vout ib_min kalreg_pass", BIAS, ".control"]
    for index, gate in enumerate(gates):
        body += [f"alter vpg dc = {gate:.6f}", "alter vpg acmag = 1", "alter vout acmag = 0", "ac lin 1 1meg 1meg",
                 "let cgg = imag(i(vpg)) / (-2 * pi * 1e6)", f'echo "cgg_{index} = $&cgg"',
                 "let cgd = imag(i(vout)) / (2 * pi * 1e6)", f'echo "cgd_{index} = $&cgd"',
                 "alter vpg acmag = 0", "alter vout acmag = 1", "ac lin 1 1meg 1meg",
                 "let cdd = imag(i(vout)) / (-2 * pi * 1e6)", f'echo "cdd_{index} = $&cdd"']
    body.append(".endc")
    log = runner.run("pass_ac", condition, "\n".join(body))
    return [{"cgg_f": echoed(log, f"cgg_{index}"), "cgd_f": echoed(log, f"cgd_{index}"),
             "cdd_f": echoed(log, f"cdd_{index}")} for index in range(len(gates))]


# AMPLIFIER AND AUX, AS DRAWN

CORE = f"""VSUP vdd 0 {{vdd}}
VEN en 0 {{vdd}}
VREF vref 0 {VREF}
XCORE vdd 0 en vref vfb vout pg ib_ea ib_aux vout en kalreg_core
XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias
XLMIN ib_min ib_min 0 0 sg13_lv_nmos w=2u l=1u ng=1
.nodeset v(xbias.nbias)=0.24 v(xbias.pbias)={{vdd-0.49}} v(xbias.pcascode)={{vdd-0.63}}
.option rshunt=1e11"""


def core_table(runner, condition, gates):
    """Current that kalreg_core drives into PG against the input error, at PG held at each of gates."""
    body = [CORE, "VFB vfb 0 0.75", f"VOUT vout 0 {VOUT}", "VPG pg 0 0.6", ".control"]
    for index, gate in enumerate(gates):
        body += [f"alter vpg dc = {gate:.6f}", "dc vfb 0.675 0.825 0.5m", "let ipg = i(vpg)", "let vin = v(vfb)",
                 f"write core_dc_{index}.raw ipg vin"]
    body.append(".endc")
    runner.run("core_dc", condition, "\n".join(body))
    errors, currents = None, []
    for index in range(len(gates)):
        plot = runner.plots(f"core_dc_{index}.raw", condition)[0]
        errors = plot.get("vin") - VREF
        currents.append(plot.get("ipg"))
    return {"error_v": errors, "pg_v": np.asarray(gates), "current_a": np.array(currents)}


def balance(table, gate):
    """Input error at which the core drives no current into PG held at gate, and its slope there."""
    current = np.array([np.interp(gate, table["pg_v"], column) for column in table["current_a"].T])
    signs = np.flatnonzero(np.diff(np.sign(current)) != 0)
    if len(signs) != 1:
        raise BlockError(f"the core's PG current crosses zero {len(signs)} times over the input sweep at PG {gate:.3f} V")
    at = int(signs[0])
    error = table["error_v"]
    zero = error[at] - current[at] * (error[at + 1] - error[at]) / (current[at + 1] - current[at])
    return float(zero), current


def core_ac(runner, condition, points):
    """Short-circuit transconductance and PG admittance of kalreg_core over frequency at each (PG, VFB)."""
    body = [CORE, "VFB vfb 0 dc 0.75 ac 0", f"VOUT vout 0 dc {VOUT} ac 0", "VPG pg 0 dc 0.6 ac 0", ".control"]
    for index, (gate, feedback) in enumerate(points):
        body += [f"alter vpg dc = {gate:.6f}", f"alter vfb dc = {feedback:.7f}",
                 "alter vfb acmag = 1", "alter vpg acmag = 0", "ac dec 20 1k 1g", "let gm = i(vpg)",
                 f"write core_gm_{index}.raw gm",
                 "alter vfb acmag = 0", "alter vpg acmag = 1", "ac dec 20 1k 1g", "let ypg = -i(vpg)",
                 f"write core_y_{index}.raw ypg"]
    body.append(".endc")
    runner.run("core_ac", condition, "\n".join(body))
    results = []
    for index in range(len(points)):
        gm = runner.plots(f"core_gm_{index}.raw", condition)[0]
        admittance = runner.plots(f"core_y_{index}.raw", condition)[0]
        results.append({"frequency": np.real(gm.get("frequency")), "gm": gm.get("gm"), "ypg": admittance.get("ypg")})
    return results


SLOPES = (3e6, 5e6, 10e6, 40e6)
SWING = 0.15
REST = 0.8e-6


def ramp_source(side):
    """PWL of VOUT: ramps of SWING at each of SLOPES, down for the sink half and up for the push half."""
    sign = -1 if side == "sink" else 1
    points, start, windows = [(0.0, VOUT)], REST, []
    for slope in SLOPES:
        duration = SWING / slope
        far = VOUT + sign * SWING
        points += [(start, VOUT), (start + duration, far), (start + duration + 100e-9, far),
                   (start + duration + 400e-9, VOUT)]
        windows.append((side, slope, start, duration))
        start += REST
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"pwl({text})", windows, start


def aux_ramps(runner, condition, gate, feedback, side):
    """PG current of kalreg_core, with PG and VFB held, while VOUT ramps at several slopes."""
    source, windows, end = ramp_source(side)
    body = [CORE, f"VFB vfb 0 {feedback:.7f}", f"VPG pg 0 {gate:.6f}", f"VOUT vout 0 {source}", ".control",
            f"tran 0.1n {end:.6g} 0 0.5n", "let ipg = i(vpg)", "let vo = v(vout)", f"write aux_{side}.raw ipg vo", ".endc"]
    runner.run(f"aux_{side}", condition, "\n".join(body))
    plot = runner.plots(f"aux_{side}.raw", condition)[0]
    return plot.get("time"), plot.get("ipg"), plot.get("vo"), windows


# OFFSET OF THE AMPLIFIER

# matched pairs of the amplifier and where their error enters: at the input, in the tails under
# the degeneration, in the fold currents, or in the output current after the mirror gain of 1.5
PAIRS = (("XM1", "XM2", "input"), ("XMT1", "XMT2", "tail"), ("XMS1", "XMS2", "fold"),
         ("XMDA", "XMPU", "fold"), ("XMDB", "XMLB", "fold"), ("XMN1", "XMN2", "output"))


def amplifier_op(runner, condition, gate):
    """gm and drain current of the amplifier's matched devices, and its input-pair transconductance."""
    _, lines = subcircuit(ROOT / "cells/kalreg_ea.spice", "kalreg_ea")
    devices = {}
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for name, _, params in instances(lines, model):
            devices[name.upper()] = (model, size(params["w"]), size(params["l"]))
    body = [f"VSUP vdd 0 {{vdd}}", "VEN en 0 {vdd}", f"VREF vref 0 {VREF}", f"VFB vfb 0 {VREF}",
            f"VPG pg 0 {gate:.6f}", "XEA vdd 0 en vref vfb pg ib_ea fb na vbp kalreg_ea",
            "XBIAS vdd 0 en ib_ea ib_aux ib_min kalreg_bias",
            "XLMIN ib_min ib_min 0 0 sg13_lv_nmos w=2u l=1u ng=1",
            "XLAUX ib_aux ib_aux 0 0 sg13_lv_nmos w=1u l=4u ng=1",
            ".nodeset v(xbias.nbias)=0.24 v(xbias.pbias)={vdd-0.49} v(xbias.pcascode)={vdd-0.63}", ".control", "op"]
    names = sorted({name for pair in PAIRS for name in pair[:2]})
    for name in names:
        if name not in devices:
            raise BlockError(f"kalreg_ea has no device {name}")
        model = devices[name][0]
        probe = f"@n.xea.{name.lower()}.n{model}"
        body += [f"let gm_{name} = {probe}[gm]", f'echo "gm_{name} = $&gm_{name}"',
                 f"let id_{name} = abs({probe}[ids])", f'echo "id_{name} = $&id_{name}"']
    # a second operating point 1 mV up gives the pair's transconductance with its degeneration
    body += [f"alter vfb dc = {VREF + 1e-3}", "op", "let i1 = @n.xea.xm1.nsg13_lv_nmos[ids]",
             'echo "id_up = $&i1"', ".endc"]
    _, defined = subcircuit_names(runner.netlist)
    extra = [] if "kalreg_ea" in defined else [ROOT / "cells/kalreg_ea.spice"]
    log = runner.run("ea_op", condition, "\n".join(body), includes=extra)
    found = {name: {"model": devices[name][0], "area_um2": devices[name][1] * devices[name][2] * 1e12,
                    "gm": echoed(log, f"gm_{name}"), "id": echoed(log, f"id_{name}")} for name in names}
    return found, abs(echoed(log, "id_up") - found["XM1"]["id"]) / 1e-3


# NOISE

def noise(runner, condition, gate, feedback):
    """Input-referred noise density of the amplifier as drawn, and the divider's noise at VFB."""
    body = [CORE, f"VFB vfb 0 dc {feedback:.7f} ac 1", f"VOUT vout 0 dc {VOUT}", f"VPG hold 0 {gate:.6f}",
            "RPG hold pg 1k noisy=0", "XDIV vd vtap 0 kalreg_divider", f"VD vd 0 dc {VOUT} ac 1",
            ".control", "noise v(pg) vfb dec 10 10 1meg", "setplot previous", "let vin = inoise_spectrum",
            "write noise_ea.raw vin", "noise v(vtap) vd dec 10 10 1meg", "setplot previous",
            "let vdiv = onoise_spectrum", "write noise_div.raw vdiv", ".endc"]
    runner.run("noise", condition, "\n".join(body))
    amplifier = runner.plots("noise_ea.raw", condition)[0]
    divider = runner.plots("noise_div.raw", condition)[0]
    return {"frequency": np.real(amplifier.get("frequency")), "amplifier_v": np.real(amplifier.get("vin")),
            "divider_v": np.real(divider.get("vdiv"))}


# TRANSISTOR STEP

def regulator_step(runner, condition):
    """The step bench's own deck, with kalreg built from the cells in the netlist."""
    top = (ROOT / "cells/kalreg.spice").read_text()
    match = re.search(r"(?ms)^\.subckt kalreg .*?^\.ends kalreg\b", top)
    if not match:
        raise BlockError("cells/kalreg.spice has no subcircuit kalreg")
    lines = (ROOT / "benches/step.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip() == ".include cells/kalreg.spice":
            body.append(match.group(0))
        elif line.startswith(".include "):
            body.append(f".include {ROOT / line.split()[1]}")
        elif line.strip().lower() != ".end":
            body.append(line)
    if match.group(0) not in body:
        raise BlockError("benches/step.sp no longer includes cells/kalreg.spice")
    runner.run("step", condition, "\n".join(body))
    plot = runner.plots("step.raw", condition)[0]
    return plot.get("time"), plot.get("vout"), plot.get("iload")


def parallel(jobs, workers):
    """Runs the callables of jobs at most workers at a time; returns their results in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def report(message):
    # One write a line: print writes the text and its newline apart, and block runs report from threads.
    sys.stderr.write(message + "\n")
    sys.stderr.flush()
