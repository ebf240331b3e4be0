import argparse
import csv
import math
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted",
            "extracted core": "extracted core", "configured": "configured"}


class TableError(Exception):
    """A values file or a configuration that can't be read."""


@dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list
    values: list = field(default_factory=list)
    bench: str = ""

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins, default=0.0)


@dataclass
class Value:
    number: float
    corner: str
    where: str
    netlist: str

    @property
    def condition(self):
        """The where text less its corner: 'iload=2m', 'sample 10001' or ''."""
        return self.where[len(self.corner):].lstrip(", ")


# READING

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def spec_rows(path, corners):
    rows = []
    for index, entry in enumerate(read_toml(path).get("spec", []), 1):
        name = entry.get("name")
        if not name:
            raise TableError(f"{path}: [[spec]] row {index} has no name")
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None and not entry.get("stretch"):
            raise TableError(f"{path}: row {name} has neither min nor max")
        # Mismatch rows without corners of their own run at the typical corner alone, as signoff runs them.
        wanted = entry.get("corners") or (["typ"] if entry.get("samples") else list(corners))
        rows.append(Row(name, entry.get("about", ""), entry.get("unit", ""), low, high, bool(entry.get("stretch")), wanted,
                        bench=str(entry.get("figure", "")).split(".")[0]))
    return rows


def read_corners(path):
    corners = {}
    for index, entry in enumerate(read_toml(path).get("corner", []), 1):
        if not entry.get("name"):
            raise TableError(f"{path}: [[corner]] {index} has no name")
        corners[entry["name"]] = entry
    if not corners:
        raise TableError(f"{path} has no [[corner]]")
    return corners


def drawn_cells(path):
    return [entry["name"] for entry in read_toml(path).get("cell", []) if entry.get("layout")]


def read_values(path, corners, netlists=NETLISTS):
    """{row name: [Value]} from the values.csv of a signoff run, with the netlist words put as netlists says."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the first line must be the columns {','.join(COLUMNS)}")

    found = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise TableError(f"{path} line {number}: {len(line)} fields, not {len(COLUMNS)}")
        row, where, value, _, netlist = (cell.strip() for cell in line)
        try:
            value = float(value)
        except ValueError:
            raise TableError(f"{path} line {number}: value '{value[:30]}' of {row} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: value of {row} is {value}")
        corner = next((name for name in corners if where == name or where.startswith((name + " ", name + ","))), None)
        if corner is None:
            raise TableError(f"{path} line {number}: '{where[:40]}' starts with no corner of {', '.join(corners)}")
        if netlist not in netlists:
            raise TableError(f"{path} line {number}: netlist '{netlist[:30]}' is none of {', '.join(netlists)}")
        found.setdefault(row, []).append(Value(value, corner, where, netlists[netlist]))
    return found


# SUMMARIES

def number(value):
    return f"{value:.4g}"


def limit(row):
    if row.low is not None and row.high is not None:
        text = f"{number(row.low)} to {number(row.high)}"
    elif row.low is not None:
        text = f"at least {number(row.low)}"
    elif row.high is not None:
        text = f"at most {number(row.high)}"
    else:
        return "none"
    return f"{text} {row.unit}".strip()


def typical(values):
    """The typ value, or the range of several with the condition at each end where one is given."""
    chosen = [value for value in values if value.corner == "typ"]
    if not chosen:
        return "none at typ"
    if len(chosen) == 1:
        return number(chosen[0].number)
    least = min(chosen, key=lambda value: value.number)
    greatest = max(chosen, key=lambda value: value.number)
    if least.number == greatest.number:
        return number(least.number)
    samples = [value for value in chosen if value.condition.startswith("sample")]
    if samples:
        return f"{number(least.number)} to {number(greatest.number)} ({len(samples)} samples)"
    ends = []
    for value in (least, greatest):
        ends.append(number(value.number) + (f" ({value.condition})" if value.condition else ""))
    return " to ".join(ends)


def summary(row):
    values = row.values
    worst = min(values, key=lambda value: row.margin(value.number))
    netlists = ", ".join(dict.fromkeys(value.netlist for value in values))
    if row.bench == "model":
        netlists = f"model, from block runs on the {netlists}"
    return {
        "minimum": number(min(value.number for value in values)),
        "typical": typical(values),
        "maximum": number(max(value.number for value in values)),
        "worst": worst.where if row.low is not None or row.high is not None else "no limit",
        "netlist": netlists,
    }


# WRITING

HEADINGS = ["Row", "About", "Limit", "Minimum", "Typical", "Maximum", "Worst at", "Netlist"]


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append(f"   * - {HEADINGS[0]}")
    lines += [f"     - {heading}" for heading in HEADINGS[1:]]
    for row in rows:
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if row.values:
            found = summary(row)
            cells = [found["minimum"], found["typical"], found["maximum"], found["worst"], found["netlist"]]
        else:
            # signoff writes no value for a row that failed to run, nor for one the run left out
            cells = ["no value in this run", "no value in this run", "no value in this run", "", ""]
        lines.append(f"   * - {name}")
        lines += [f"     - {cell}".rstrip() for cell in [row.about, limit(row), *cells]]
    return lines


def write(path, run, command, corners, specification, project):
    described = ", ".join(f"{name} ({entry.get('process', '?')}, {entry.get('vdd', '?')} V, {entry.get('temp', '?')} C)"
                          for name, entry in corners.items())
    core = []
    if any(value.netlist == "extracted core" for row in specification + project for value in row.values):
        core = ["Extracted core means that kalreg_core was simulated from its extraction, and the other cells",
                "from their schematics.", ""]
    lines = [
        f".. Generated from run {run} by",
        f"   {command}",
        "   Edit the generator, not this file.",
        "",
        "Characteristics",
        "===============",
        "",
        f"These are the figures of run {run}. The corners are {described}.",
        "Minimum and maximum are taken over every corner, load and mismatch sample of a row, and typical",
        "is the typ corner alone. The worst value is the one with the least margin to its limit. A unit",
        "is given with the limit, and the last column tells which netlist the figure was simulated on.",
        "Stretch rows are printed and gate nothing.",
        "",
        *core,
        "Specification",
        "-------------",
        "",
        *table(specification),
        "",
        "Project rows",
        "------------",
        "",
        "These rows hold cases of the design review that no row of the specification covers.",
        "",
        *table(project),
        "",
    ]
    short = []
    for row in specification + project:
        measured = {value.corner for value in row.values}
        missing = [corner for corner in row.corners if corner not in measured]
        if row.values and missing:
            short.append(f"- {row.name}: no value at {', '.join(missing)}")
    if short:
        lines += ["Rows that this run measured at fewer corners than the row names:", "", *short, ""]
    Path(path).write_text("\n".join(lines))


# COMMAND LINE

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m kalreg.characteristics")
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("out", type=Path, help="the reStructuredText file to write")
    parser.add_argument("--run", required=True, help="name of the run, written into the file")
    parser.add_argument("--limits", type=Path, default=Path("signoff/kalreg.limits.toml"))
    parser.add_argument("--config", type=Path, default=Path("signoff/kalreg.toml"))
    parser.add_argument("--schematic", action="store_true", help="the run was made with signoff sim --schematic")
    options = parser.parse_args(arguments)
    command = " ".join(["python3 -m kalreg.characteristics", shlex.join(arguments)])

    try:
        corners = read_corners(options.limits)
        specification = spec_rows(options.limits, corners)
        project = spec_rows(options.config, corners)
        rows = {row.name: row for row in specification + project}
        if len(rows) < len(specification) + len(project):
            raise TableError(f"{options.limits} and {options.config} name a row twice")
        # signoff writes schematic for a row whenever one cell of its bench has no layout, and the pass
        # array, divider, bias and monitor never have one. Only a --schematic run leaves the core undrawn.
        netlists = dict(NETLISTS)
        if drawn_cells(options.config) and not options.schematic:
            netlists["schematic"] = "extracted core"
        values = read_values(options.values, corners, netlists)
        unknown = [name for name in values if name not in rows]
        if unknown:
            raise TableError(f"{options.values}: rows {', '.join(unknown)} are in neither {options.limits} nor {options.config}")
        for name, found in values.items():
            rows[name].values = found
        write(options.out, options.run, command, corners, specification, project)
    except TableError as error:
        print(f"kalreg.characteristics: {error}", file=sys.stderr)
        return 2

    missing = [name for name, row in rows.items() if not row.values]
    print(f"{options.out}: {len(rows) - len(missing)} rows from {options.values}, {len(missing)} with no value in this run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
