import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kalreg.toml"
LIMITS = ROOT / "signoff" / "kalreg.limits.toml"
BENCH = "step_edge"
LIMIT_MV = 150.0
BOUNCE_LIMIT_PCT = 33.3
SWEEP = ("1m", "20m")
EDGES = ("10n", "30n", "100n", "300n", "1u", "3u", "10u")
LOADS = ("100u", "1m", "5m", "20m")
PAIR_EDGE = "10n"
FIGURES = ("undershoot_mv", "overshoot_mv", "bounce_pct")
SIZE = (7, 4.5)  # inches
DPI = 100

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SUMMARY_LINE = re.compile(rf"^{BENCH} (?P<where>[^:]+): (?P<rest>.*)$")
FIGURE_ITEM = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$")


class EdgeError(Exception):
    """A run that failed, printed no figure or can't be read."""


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise EdgeError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def engineering(seconds):
    """10n -> '10 ns', 1u -> '1 us'."""
    for unit, scale in (("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale:
            return f"{seconds / scale:g} {unit}"
    return f"{seconds * 1e12:g} ps"


# CASES

@dataclass(frozen=True)
class Case:
    ilo: str
    ihi: str
    edge: str

    @property
    def tag(self):
        return f"ilo_{self.ilo}_ihi_{self.ihi}_edge_{self.edge}"

    @property
    def title(self):
        low, high = (spice_number(value) * 1e3 for value in (self.ilo, self.ihi))
        return f"{low:g} <-> {high:g} mA, {engineering(spice_number(self.edge))} edges"

    @property
    def swept(self):
        return (self.ilo, self.ihi) == SWEEP

    def at(self):
        return {"ilo": self.ilo, "ihi": self.ihi, "edge": self.edge}


def cases(edges=EDGES, pairs=None):
    """The edge sweep of 1 <-> 20 mA, then every pair of LOADS at 10 ns edges but the sweep's own."""
    if pairs is None:
        pairs = [pair for pair in combinations(LOADS, 2) if pair != SWEEP]
    return [Case(*SWEEP, edge) for edge in edges] + [Case(low, high, PAIR_EDGE) for low, high in pairs]


def read_corners(path=LIMITS):
    try:
        with open(path, "rb") as stream:
            entries = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EdgeError(f"cannot read the corners from {path}: {error}") from None
    names = [entry.get("name") for entry in entries]
    if not names or not all(names):
        raise EdgeError(f"{path} holds no named [[corner]]")
    return names


# RUNNING

def command(case, corner, folder, schematic=False):
    words = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    for name, value in case.at().items():
        words += ["--at", f"{name}={value}"]
    return words + (["--schematic"] if schematic else [])


def paths(out, case, corner):
    """The run's own folder, and the files that keep what signoff printed and its exit status."""
    base = Path(out) / case.tag
    return base / corner, base / f"{corner}.log", base / f"{corner}.status"


def simulate(points, out, jobs, schematic):
    # Longest edges first, so that the slowest runs do not start last.
    order = sorted(points, key=lambda point: -spice_number(point[0].edge))

    def one(point):
        case, corner = point
        folder, log, status = paths(out, case, corner)
        log.parent.mkdir(parents=True, exist_ok=True)
        status.unlink(missing_ok=True)
        with open(log, "w") as stream:
            try:
                code = subprocess.run(command(case, corner, folder, schematic), cwd=ROOT, stdout=stream,
                                      stderr=subprocess.STDOUT).returncode
            except OSError as error:
                stream.write(f"signoff sim did not start: {error}\n")
                code = 127
        status.write_text(f"{code}\n")
        print(f"edges: {case.title} at {corner}: signoff sim exited with {code}", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, order))


# READING

def _where(text):
    words = text.split()
    found = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise EdgeError(f"'{text}' is not a corner followed by NAME=VALUE settings")
        found[name] = value
    return words[0], found


def _values(text):
    try:
        values = [float(part) for part in text.split("..")]
    except ValueError:
        raise EdgeError(f"'{text}' is neither a number nor a range") from None
    if len(values) > 2 or not all(math.isfinite(value) for value in values):
        raise EdgeError(f"'{text}' is neither a number nor a range")
    return values


def read_printed(text, case, corner):
    """Undershoot and overshoot (mV) and the larger bounce (%) from the line that signoff sim printed for the run."""
    lines = [match for match in map(SUMMARY_LINE.match, text.splitlines()) if match]
    if len(lines) != 1:
        raise EdgeError(f"{len(lines)} lines for bench {BENCH} in what signoff printed, not one")
    where, settings = _where(lines[0]["where"])
    if where != corner or settings != case.at():
        raise EdgeError(f"the line is for '{lines[0]['where']}', not for {corner} with {case.at()}")

    figures = {}
    for item in lines[0]["rest"].split(", "):
        match = FIGURE_ITEM.match(item.strip())
        if match:
            figures[match.group(1)] = _values(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise EdgeError(f"no {', '.join(missing)} in '{lines[0].group(0)[:200]}'")
    for name in ("undershoot_mv", "overshoot_mv"):
        if len(figures[name]) != 1:
            raise EdgeError(f"{name} is a range, not one value")
    return {"undershoot_mv": figures["undershoot_mv"][0], "overshoot_mv": figures["overshoot_mv"][0],
            "bounce_pct": max(figures["bounce_pct"])}


def netlist(text):
    """'schematic' when signoff printed that kalreg_core ran from its schematic, else 'extracted'."""
    for line in text.splitlines():
        if line.startswith("Not a sign-off.") and "Schematic of " in line:
            cells = line.split("Schematic of ", 1)[1].split(";")[0]
            return "schematic" if "kalreg_core" in [cell.strip() for cell in cells.split(",")] else "extracted"
    raise EdgeError("signoff printed no closing line naming the netlists")


def collect(out, points):
    """{(case, corner): figures} and the netlist words, or EdgeError listing every run that failed."""
    results, netlists, problems = {}, set(), []
    for case, corner in points:
        _, log, status = paths(out, case, corner)
        label = f"{case.title} at {corner}"
        try:
            code = status.read_text().strip()
            text = log.read_text(errors="replace")
        except OSError as error:
            problems.append(f"{label}: no run in {log.parent} ({error.strerror})")
            continue
        if code != "0":
            problems.append(f"{label}: signoff sim exited with {code} (see {log})")
            continue
        try:
            results[(case, corner)] = read_printed(text, case, corner)
            netlists.add(netlist(text))
        except EdgeError as error:
            problems.append(f"{label}: {error} (see {log})")
    if problems:
        raise EdgeError(f"{len(problems)} of {len(points)} runs gave no figures:\n  " + "\n  ".join(problems))
    return results, netlists


# REPORT

def over_limit(results, cases, corners):
    """Every undershoot and overshoot above 150 mV, in the order of the tables."""
    found = []
    for case in cases:
        for corner in corners:
            figures = results.get((case, corner))
            if figures is None:
                continue
            for name, word in (("undershoot_mv", "Undershoot"), ("overshoot_mv", "Overshoot")):
                if figures[name] > LIMIT_MV:
                    found.append(f"{word}, {case.title}, {corner}: {figures[name]:.1f} mV")
    return found


def _table(case, corners, results):
    lines = [f".. list-table:: {case.title}", "   :header-rows: 1", "",
             "   * - Corner", "     - Undershoot (mV)", "     - Overshoot (mV)", "     - Bounce (%)"]
    for corner in corners:
        figures = results[(case, corner)]
        lines += [f"   * - {corner}", f"     - {figures['undershoot_mv']:.1f}", f"     - {figures['overshoot_mv']:.1f}",
                  f"     - {figures['bounce_pct']:.1f}"]
    return lines + [""]


def report(results, cases, corners, run, netlists, picture):
    source = {frozenset({"extracted"}): "kalreg_core simulated from its extraction and the other blocks from their schematics",
              frozenset({"schematic"}): "every block simulated from its schematic"}.get(
        frozenset(netlists), "kalreg_core simulated from its extraction in some runs and from its schematic in others")
    note = (f"Run: {run}. Every case ran the step_edge bench once at each corner through ``signoff sim``, with {source}. "
            "The load steps from the lower current to the higher one and back, with both edges of the same length, and "
            "every level holds for 15 us after its edge ends. Undershoot and overshoot are taken from the output's level "
            "before each edge, and the bounce is the larger of the two, as a share of its excursion. We hold both "
            f"excursions to {LIMIT_MV:g} mV and the bounce to {BOUNCE_LIMIT_PCT:g} %.")
    lines = [
        "Load edges",
        "==========",
        "",
        ".. This file is generated by kalreg/edges.py (make edges). Edit the generator, not this file.",
        "",
        *textwrap.wrap(note, width=100),
        "",
        "Edge time, 1 <-> 20 mA",
        "----------------------",
        "",
    ]
    for case in (case for case in cases if case.swept):
        lines += _table(case, corners, results)
    lines += [f".. figure:: {picture.name}", "",
              "   Undershoot and overshoot of the 1 <-> 20 mA step against edge time, one line a corner.", ""]
    pairs = [case for case in cases if not case.swept]
    if pairs:
        lines += ["Load pairs, 10 ns edges", "-----------------------", ""]
        for case in pairs:
            lines += _table(case, corners, results)
    lines += [f"Over {LIMIT_MV:g} mV", "-" * len(f"Over {LIMIT_MV:g} mV"), ""]
    found = over_limit(results, cases, corners)
    lines += [f"- {item}" for item in found] if found else ["No undershoot or overshoot exceeds the limit in this run."]
    return "\n".join(lines) + "\n"


def draw(results, cases, corners, run, picture):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 2, sharey=True)
    swept = sorted((case for case in cases if case.swept), key=lambda case: spice_number(case.edge))
    for axis, name, word in zip(axes, ("undershoot_mv", "overshoot_mv"), ("undershoot", "overshoot")):
        axis.set_xscale("log")
        axis.set_xlim(5, 2e4)
        for corner in corners:
            points = [(spice_number(case.edge) * 1e9, results[(case, corner)][name]) for case in swept if (case, corner) in results]
            if points:
                axis.plot(*zip(*points), marker="o", markersize=3, linewidth=0.9, label=corner)
        axis.axhline(LIMIT_MV, color="red", linewidth=0.8, linestyle="--", label=f"{LIMIT_MV:g} mV")
        axis.set_ylim(bottom=0)
        axis.set_xlabel("edge time (ns)")
        axis.set_ylabel(f"{word} (mV)")
        axis.grid(alpha=0.3, which="both")
    axes[1].legend(fontsize=7)
    figure.text(0.01, 0.01, f"generated by kalreg/edges.py (make edges) from {run}", ha="left", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(picture, metadata={"Description": f"generated by kalreg/edges.py (make edges) from {run}"})


# COMMAND LINE

def _pairs(text):
    if text == "none":
        return []
    pairs = []
    for item in text.split(","):
        low, colon, high = item.partition(":")
        if not colon or low not in LOADS or high not in LOADS or spice_number(low) >= spice_number(high):
            raise EdgeError(f"'{item}' is not LOW:HIGH with two of {', '.join(LOADS)}, the lower first")
        pairs.append((low, high))
    return pairs


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kalreg.edges")
    parser.add_argument("--run", required=True, help="name of the run, for the note and the picture")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "edges")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "edges.rst")
    parser.add_argument("--corner", help="corners, with commas between them (default: all five)")
    parser.add_argument("--edge", help=f"edges of the 1 <-> 20 mA sweep, with commas between them (default: {','.join(EDGES)})")
    parser.add_argument("--pairs", help="load pairs as LOW:HIGH with commas between them, or none (default: every pair)")
    parser.add_argument("--schematic", action="store_true", help="kalreg_core from its schematic")
    parser.add_argument("--report-only", action="store_true", help="read the runs already in --out")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs takes 1 or more")

    try:
        known = read_corners()
        corners = options.corner.split(",") if options.corner else known
        unknown = [corner for corner in corners if corner not in known]
        if unknown:
            raise EdgeError(f"unknown corner {', '.join(unknown)}; the corners are: {', '.join(known)}")
        edges = options.edge.split(",") if options.edge else list(EDGES)
        for edge in edges:
            spice_number(edge)
        chosen = cases(edges, _pairs(options.pairs) if options.pairs else None)
        points = [(case, corner) for case in chosen for corner in corners]
        if not options.report_only:
            simulate(points, options.out, options.jobs, options.schematic)
        results, netlists = collect(options.out, points)
        picture = options.doc.with_suffix(".png")
        options.doc.parent.mkdir(parents=True, exist_ok=True)
        draw(results, chosen, corners, options.run, picture)
        options.doc.write_text(report(results, chosen, corners, options.run, netlists, picture))
    except EdgeError as error:
        print(f"kalreg.edges: {error}", file=sys.stderr)
        return 2

    for item in over_limit(results, chosen, corners):
        print(f"edges: over {LIMIT_MV:g} mV: {item}")
    print(options.doc)
    print(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
