import argparse
import re
import sys
from pathlib import Path

from kalreg.characteristics import TableError as CharacteristicsError
from kalreg.characteristics import read_values

CORNERS = ("typ", "slow", "slow_cold", "fast", "fast_cold")
# title, the model bench's figure, and the sign-off row that gives the transistors' figure
ROWS = (
    ("Undershoot, 1 to 20 mA in 10 ns (mV)", "undershoot_model_mv", "undershoot"),
    ("Overshoot, 20 to 1 mA in 10 ns (mV)", "overshoot_model_mv", "overshoot"),
    ("Recovery to 1% (us)", "recovery_model_us", None),
    ("Phase margin at 0.1 mA (deg)", "pm_model_100ua_deg", None),
    ("Phase margin at 2 mA (deg)", "pm_model_2ma_deg", None),
    ("Phase margin at 20 mA (deg)", "pm_model_20ma_deg", None),
    ("Error budget, sum of magnitudes (mV)", "budget_model_mv", None),
    ("Output noise, 10 Hz to 1 MHz at 0.1 mA (uVrms)", "noise_model_uvrms", "output_noise"),
    ("Aux slope gain at 10 mV/ns, sink half (pF)", "aux_sink_gain_pf", None),
    ("Aux slope gain at 10 mV/ns, push half (pF)", "aux_push_gain_pf", None),
)


class TableError(Exception):
    """A model bench log that is missing or lacks a figure."""


def figures(log):
    if not log.is_file():
        raise TableError(f"{log} is missing")
    text = log.read_text()
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    if not found:
        raise TableError(f"{log} holds no figure")
    found["notes"] = re.findall(r"(?m)^model bench: no phase margin at (\S+) mA, (.*)$", text)
    return found


def measured(values, corners):
    """{(row, corner): value} from a signoff run's values.csv, the first value of a row at a corner,
    which for output_noise is the one at 0.1 mA."""
    try:
        rows = read_values(values, corners)
    except CharacteristicsError as error:
        raise TableError(str(error)) from None
    first = {}
    for row, found in rows.items():
        for value in found:
            first.setdefault((row, value.corner), value.number)
    return first


def table(folder, values, corners):
    runs = {corner: figures(folder / corner / "command.log") for corner in corners}
    rows = measured(values, corners)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for title, model, row in ROWS:
        lines.append(f"   * - {title}, model")
        for corner in corners:
            if model in runs[corner]:
                lines.append(f"     - {float(runs[corner][model]):.4g}")
            elif model.startswith("pm_model_") and runs[corner]["notes"]:
                lines.append("     - no figure, loop gain negative at DC")
            else:
                raise TableError(f"the model bench at {corner} printed no {model}")
        if row is None:
            continue
        lines.append(f"   * - {title}, transistors (row {row})")
        for corner in corners:
            if (row, corner) not in rows:
                raise TableError(f"{values} has no {row} at {corner}")
            lines.append(f"     - {rows[(row, corner)]:.4g}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kalreg.model_table")
    parser.add_argument("folder", type=Path, help="the model bench's folder of a signoff run (spec/model)")
    parser.add_argument("values", type=Path, help="values.csv of the same run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--run", required=True)
    options = parser.parse_args(arguments)
    try:
        lines = table(options.folder, options.values, CORNERS)
    except TableError as error:
        print(f"kalreg.model_table: {error}", file=sys.stderr)
        return 2
    head = [f".. Generated from run {options.run} by", "   python3 -m kalreg.model_table "
            f"{options.folder} {options.values} {options.out}", "   Edit the generator, not this file.", ""]
    options.out.write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
