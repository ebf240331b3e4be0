import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from kalreg.measure import MeasureError, edges, plateaus, read_plots

CORNERS = ("typ", "slow", "slow_cold", "fast", "fast_cold")
LOADS = (("100u", "0.1 mA"), ("2m", "2 mA"), ("20m", "20 mA"))
SIZE = (6, 3.5)  # inches
DPI = 100
LARGEST = 100_000  # bytes


class CurveError(Exception):
    """A run that lacks a file, a vector or the points that a curve needs."""


# READING THE RUN

def spec_folder(run_folder):
    """The folder that holds one folder a bench: RUN_FOLDER/spec, or RUN_FOLDER itself when it has no spec."""
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise CurveError(f"no run folder {run_folder}")
    spec = run_folder / "spec"
    return spec if spec.is_dir() else run_folder


def vectors(root, bench, where, name, *names):
    path = root / bench / where / name
    if not (root / bench / where).is_dir():
        raise CurveError(f"no run of {bench} at {where} ({path.parent} is missing)")
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    plot = read_plots(path)[0]
    if plot.points < 2:
        raise CurveError(f"{path}: plot '{plot.name}' holds {plot.points} points, too few to draw")
    try:
        return [plot.get(vector) for vector in names]
    except MeasureError as error:
        raise CurveError(f"{path}: {error}") from None


def psrr_where(root):
    """The psrr bench runs at typ, or at typ with the row's vdd appended to the folder's name."""
    bench = root / "psrr"
    if (bench / "typ").is_dir() or not bench.is_dir():
        return "typ"
    found = sorted(path.name for path in bench.iterdir() if path.name.startswith("typ_vdd_"))
    if len(found) != 1:
        raise CurveError(f"{bench} holds {len(found)} folders named typ_vdd_*, need exactly one (or typ)")
    return found[0]


def new_figure(rows=1, columns=1, **options):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, columns, **options)


def _decibels(values, where):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise CurveError(f"{where}: the response is zero somewhere, so it has no value in dB")
    return 20 * np.log10(magnitude)


# CURVES

def load_step(root, corners):
    figure, axes = new_figure(1, 2)
    for corner in corners:
        time, vout, iload = vectors(root, "step", corner, "step.raw", "time", "vout", "iload")
        rises = edges(time, iload, True)
        if len(rises) == 0:
            raise CurveError(f"step at {corner}: iload has no rising edge")
        falls = edges(time, iload, False)
        falls = falls[falls > rises[0]]
        if len(falls) == 0:
            raise CurveError(f"step at {corner}: iload does not fall after it rises")
        for axis, edge in zip(axes, (rises[0], falls[0])):
            inside = (time >= edge - 0.5e-6) & (time <= edge + 2.5e-6)
            if np.count_nonzero(inside) < 2:
                raise CurveError(f"step at {corner}: too few points around the edge at {edge * 1e6:.3g} us")
            axis.plot((time[inside] - edge) * 1e6, vout[inside], linewidth=0.9, label=corner)

    for axis, title in zip(axes, ("1 to 20 mA", "20 to 1 mA")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from the edge (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(fontsize=7)
    return figure


def loop_gain(root, corners):
    figure, (gain, phase) = new_figure(2, 1, sharex=True)
    for load, label in LOADS:
        where = f"typ_iload_{load}"
        frequency, loop = vectors(root, "loop", where, "loop.raw", "frequency", "tloop")
        gain.semilogx(frequency, _decibels(loop, f"loop at {where}"), linewidth=0.9, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), linewidth=0.9, label=label)

    gain.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7, title="typ", title_fontsize=7)
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    return figure


def psrr(root, corners):
    where = psrr_where(root)
    frequency, vout, vdd = vectors(root, "psrr", where, "psrr.raw", "frequency", "vout", "vdd")
    if np.any(vdd == 0):
        raise CurveError(f"psrr at {where}: vdd carries no AC stimulus")

    figure, axis = new_figure()
    axis.semilogx(frequency, -_decibels(vout / vdd, f"psrr at {where}"), linewidth=0.9, label="20 mA, typ")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    return figure


def noise(root, corners):
    figure, axis = new_figure()
    for name, label in (("noise_light.raw", "0.1 mA"), ("noise_heavy.raw", "20 mA")):
        frequency, density = vectors(root, "noise", "typ", name, "frequency", "onoise_spectrum")
        axis.loglog(frequency, np.abs(density) * 1e9, linewidth=0.9, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.legend(fontsize=7, title="typ", title_fontsize=7)
    axis.grid(alpha=0.3, which="both")
    return figure


def output_load(root, corners):
    figure, axis = new_figure()
    for corner in corners:
        time, vout, iload, idd = vectors(root, "dc", corner, "dc.raw", "time", "vout", "iload", "idd")
        # Plateaus under 10 uA are no load, as in measure.py, and have no place on a log axis.
        loaded = [plateau for plateau in plateaus(time, vout, iload, idd) if abs(plateau.level) >= 10e-6]
        if len(loaded) < 2:
            raise CurveError(f"dc at {corner}: {len(loaded)} loaded plateaus, need two or more")
        axis.semilogx([plateau.level * 1e3 for plateau in loaded], [plateau.vout for plateau in loaded],
                      marker="o", markersize=3, linewidth=0.9, label=corner)
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("VOUT (V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    return figure


CURVES = {
    "load_step.png": load_step,
    "loop.png": loop_gain,
    "psrr.png": psrr,
    "noise.png": noise,
    "output_load.png": output_load,
}


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kalreg.curves")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("--run", required=True, help="name of the run, printed in each picture's footer")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the load step and output curves, comma-separated (default: all five)")
    options = parser.parse_args(arguments)
    corners = [corner for corner in options.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        parser.error(f"--corners takes names from {', '.join(CORNERS)}, got '{options.corners}'")

    # Every curve is drawn before any file is written, so a failed run leaves no fresh half set.
    figures = {}
    try:
        root = spec_folder(options.run_folder)
        with np.errstate(divide="ignore", invalid="ignore"):
            for name, draw in CURVES.items():
                figure = draw(root, corners)
                figure.text(0.995, 0.01, f"made by kalreg/curves.py from run {options.run}",
                            ha="right", va="bottom", fontsize=6, color="0.4")
                figure.tight_layout(rect=(0, 0.04, 1, 1))
                figures[name] = figure
        options.out_folder.mkdir(parents=True, exist_ok=True)
        for name, figure in figures.items():
            path = options.out_folder / name
            figure.savefig(path)
            if path.stat().st_size >= LARGEST:
                raise CurveError(f"{path} takes {path.stat().st_size} bytes, more than {LARGEST}")
    except (CurveError, MeasureError) as error:
        print(f"kalreg.curves: {error}", file=sys.stderr)
        return 2

    for name in figures:
        print(options.out_folder / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
