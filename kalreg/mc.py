import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kalreg.toml"
CORNERS = ("typ", "slow_cold", "fast")
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
SAMPLE_FOLDER = re.compile(r"^(?P<where>.+)_sample_(?P<index>\d+)$")


class MismatchError(Exception):
    """A sample folder or a figure that can't be read."""


@dataclass
class Figure:
    bench: str
    name: str
    label: str
    unit: str
    low: float | None = None
    high: float | None = None
    at: str | None = None
    limit_from: str = "the specification"


# what make mc records: the output at three loads, the margin at three loads and the aux's idle current
FIGURES = [
    Figure("dc_points", "vout_v", "Output, 0.1, 2 and 20 mA", "V", low=0.864, high=0.936),
    Figure("loop", "pm_deg", "Phase margin, 0.1, 2 and 20 mA", "deg", low=45.0, at="iload=100u,2m,20m"),
    Figure("aux_idle", "i_idle_na", "Aux current into PG at rest", "nA", high=100.0, limit_from="the project's budget (0.1 uA at 3 sigma)"),
]


@dataclass
class Record:
    figure: Figure
    corner: str
    values: list = field(default_factory=list)
    missing: list = field(default_factory=list)

    def outside(self):
        figure = self.figure
        return [value for value in self.values
                if (figure.low is not None and value < figure.low) or (figure.high is not None and value > figure.high)]


# READING THE RUNS

def sample_figures(folder):
    """Every 'name = number' line that a sample printed, from post.log where the bench has a post script, else run.log."""
    folder = Path(folder)
    post = folder / "post.log"
    source = post if post.exists() else folder / "run.log"
    try:
        text = source.read_text(errors="replace")
    except OSError as error:
        raise MismatchError(f"cannot read {source}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MismatchError(f"{source}: '{line.strip()[:60]}' does not end in a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{source}: {match.group(1)} is {value}")
        found.setdefault(match.group(1), []).append(value)
    return found


def collect(folder, figure, corner):
    """The figure over every sample folder of bench at corner (all 'at' points), and the samples that gave none."""
    bench_folder = Path(folder) / "spec" / figure.bench
    if not bench_folder.is_dir():
        raise MismatchError(f"no runs of {figure.bench} in {folder}")
    record = Record(figure, corner)
    # a point of a sweep is named CORNER_PARAMETER_VALUE, and corner names hold underscores too
    swept = figure.at.split("=")[0] if figure.at else None
    for path in sorted(bench_folder.iterdir()):
        match = SAMPLE_FOLDER.match(path.name)
        if not match or not (match["where"] == corner or (swept and match["where"].startswith(f"{corner}_{swept}_"))):
            continue
        values = sample_figures(path).get(figure.name)
        if values:
            record.values += values
        else:
            record.missing.append(path.name)
    if not record.values and not record.missing:
        raise MismatchError(f"no samples of {figure.bench} at {corner} in {folder}")
    return record


def summary(record):
    values = np.asarray(record.values, dtype=float)
    if len(values) == 0:
        return {"count": 0, "mean": math.nan, "sigma": math.nan, "least": math.nan, "greatest": math.nan,
                "failures": len(record.missing)}
    return {"count": len(values), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)) if len(values) > 1 else 0.0,
            "least": float(values.min()), "greatest": float(values.max()),
            "failures": len(record.outside()) + len(record.missing)}


# RUNNING

def simulate(samples, jobs, out, only=None):
    for figure in FIGURES:
        if only and figure.bench not in only:
            continue
        command = ["signoff", "sim", CONFIG, figure.bench, "--corner", ",".join(CORNERS), "--samples", str(samples),
                   "-j", str(jobs), "--out", str(out / figure.bench)]
        if figure.at:
            command += ["--at", figure.at]
        print("mc:", " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT)
        # 1 is a row missed or a sample without a figure, which the report records; 2 and up is an error
        if done.returncode not in (0, 1):
            raise MismatchError(f"'{' '.join(command)}' exited with {done.returncode}")


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


# REPORT

def _number(value):
    if not math.isfinite(value):
        return "none"
    return f"{value:.4g}"


def write_report(records, samples, run, path, picture):
    lines = [
        "Mismatch",
        "========",
        "",
        ".. This file is generated by kalreg/mc.py (make mc). Edit the generator, not this file.",
        "",
        f"{run}. Each corner ran {samples} fixed-seed mismatch samples of the regulator through",
        "``signoff sim``, with kalreg_core simulated from its extraction and the other blocks from",
        "their schematics. The output comes from the dc_points bench (operating points at",
        "0.1, 2 and 20 mA), the margin from the loop bench at the same loads, and the aux's idle",
        "current from the aux_idle bench. A sample that printed no figure counts as a failure.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Corner",
        "     - Limit",
        "     - Count",
        "     - Mean",
        "     - Sigma",
        "     - Least",
        "     - Greatest",
        "     - Failures",
    ]
    for record in records:
        figure, stats = record.figure, summary(record)
        limit = " to ".join(f"{bound:g}" for bound in (figure.low, figure.high) if bound is not None)
        if figure.low is None:
            limit = f"at most {figure.high:g}"
        elif figure.high is None:
            limit = f"at least {figure.low:g}"
        lines += [
            f"   * - {figure.label} ({figure.unit})",
            f"     - {record.corner}",
            f"     - {limit}, {figure.limit_from}",
            f"     - {stats['count']}",
            f"     - {_number(stats['mean'])}",
            f"     - {_number(stats['sigma'])}",
            f"     - {_number(stats['least'])}",
            f"     - {_number(stats['greatest'])}",
            f"     - {stats['failures']}",
        ]
    failed = [(record, value) for record in records for value in record.outside()]
    missing = [(record, name) for record in records for name in record.missing]
    lines.append("")
    if failed or missing:
        lines.append("Failures:")
        lines.append("")
        lines += [f"- {record.figure.label} at {record.corner}: {value:.4g} {record.figure.unit}" for record, value in failed]
        lines += [f"- {record.figure.label} at {record.corner}: no figure from {name}" for record, name in missing]
    else:
        lines.append("No sample fell outside its limit, and every sample printed its figure.")
    lines += ["", f".. figure:: {picture.name}", "", "   Histograms of the same samples, one panel a figure.", ""]
    path.write_text("\n".join(lines))


def draw(records, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = list(dict.fromkeys(record.figure.name for record in records))
    fig, axes = plt.subplots(1, len(figures), figsize=(3.2 * len(figures), 2.6))
    axes = np.atleast_1d(axes)
    for axis, name in zip(axes, figures):
        for record in (record for record in records if record.figure.name == name):
            if record.values:
                axis.hist(record.values, bins=30, histtype="step", label=record.corner)
            for bound in (record.figure.low, record.figure.high):
                if bound is not None:
                    axis.axvline(bound, color="red", linewidth=0.8)
        unit = next(record.figure.unit for record in records if record.figure.name == name)
        axis.set_xlabel(f"{name} ({unit})")
        axis.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(picture, dpi=80)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kalreg.mc")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mc")
    parser.add_argument("--report-only", action="store_true", help="read the runs already in --out")
    parser.add_argument("--only", choices=[figure.bench for figure in FIGURES], action="append",
                        help="simulate only this bench, and read the others from --out")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "mismatch.rst")
    options = parser.parse_args(arguments)
    if options.samples < 2 or options.jobs < 1:
        parser.error("--samples takes 2 or more and --jobs 1 or more")
    try:
        if not options.report_only:
            simulate(options.samples, options.jobs, options.out, options.only)
        records = [collect(options.out / figure.bench, figure, corner) for figure in FIGURES for corner in CORNERS]
        stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d")
        run = f"Run: make mc on commit {commit()}, {stamp}"
        picture = options.doc.with_suffix(".png")
        draw(records, picture)
        write_report(records, options.samples, run, options.doc, picture)
    except MismatchError as error:
        print(f"kalreg.mc: {error}", file=sys.stderr)
        return 2
    for record in records:
        stats = summary(record)
        print(f"{record.figure.bench}.{record.figure.name} {record.corner}: {stats['count']} samples, "
              f"mean {stats['mean']:.4g}, sigma {stats['sigma']:.3g}, {stats['least']:.4g} to {stats['greatest']:.4g}, "
              f"{stats['failures']} failures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
