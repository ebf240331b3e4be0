import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT)]

from kalreg import characteristics  # noqa: E402


def run(values, out, *more):
    command = [sys.executable, "-m", "kalreg.characteristics", str(values), str(out), "--run", "case run",
               "--limits", "signoff/kalreg.limits.toml", "--config", "signoff/kalreg.toml", *more]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def rows(text):
    """{first cell: other cells} for every row of every list-table."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[len("   * - "):]]
            found[current[0]] = current
        elif line.startswith("     -") and current is not None:
            current.append(line[len("     - "):])
    return {name: cells[1:] for name, cells in found.items()}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    out = tmp_path_factory.mktemp("table") / "characteristics.rst"
    done = run(CASES / "values.csv", out)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def test_header_names_command_and_run(table):
    first = table.splitlines()[:3]
    assert first[0] == ".. Generated from run case run by"
    assert first[1].strip().startswith("python3 -m kalreg.characteristics ")
    assert "--run 'case run'" in first[1] and "values.csv" in first[1]


def test_minimum_typical_maximum_and_worst(table):
    found = rows(table)
    assert found["undershoot"] == ["Undershoot, 1 to 20 mA step with 10 ns edges", "at most 150 mV",
                                   "80", "92.5", "131", "slow_cold", "extracted core"]
    assert found["phase_margin"][1:] == ["at least 45 deg", "47.5", "58.25 (iload=20m) to 71.5 (iload=100u)", "71.5",
                                         "slow_cold iload=20m", "extracted"]
    assert found["output_accuracy"][1:] == ["0.864 to 0.936 V", "0.868", "0.9", "0.93", "slow_cold", "extracted core"]
    assert found["output_accuracy_mismatch"][3:6] == ["0.897 to 0.905 (2 samples)", "0.905", "typ sample 10002"]
    assert found["step_recovery"][3] == "0.3 to 0.42"


def test_stretch_and_missing_rows(table):
    found = rows(table)
    assert found["psrr (stretch)"][-1] == "extracted core"
    assert found["overshoot"][2:5] == ["no value in this run"] * 3
    assert found["ramp_overshoot"][2:5] == ["no value in this run"] * 3
    assert "- phase_margin: no value at slow, fast, fast_cold" in table
    assert "output_accuracy_mismatch: no value" not in table


def test_every_row_is_listed(table):
    found = rows(table)
    corners = characteristics.read_corners(ROOT / "signoff/kalreg.limits.toml")
    for path in ("signoff/kalreg.limits.toml", "signoff/kalreg.toml"):
        for row in characteristics.spec_rows(ROOT / path, corners):
            assert (f"{row.name} (stretch)" if row.stretch else row.name) in found


def test_schematic_run_keeps_its_word(tmp_path):
    out = tmp_path / "characteristics.rst"
    assert run(CASES / "values.csv", out, "--schematic").returncode == 0
    found = rows(out.read_text())
    assert found["undershoot"][-1] == "schematic"
    assert found["phase_margin"][-1] == "extracted"


def test_malformed_line_fails(tmp_path):
    done = run(CASES / "values_malformed.csv", tmp_path / "out.rst")
    assert done.returncode == 2
    assert done.stderr.strip() == f"kalreg.characteristics: {CASES / 'values_malformed.csv'} line 3: value '120.25 mV' of undershoot is not a number"
    assert not (tmp_path / "out.rst").exists()


@pytest.mark.parametrize("line, words", [
    ("undershoot,typ,92.5,mV\n", "4 fields, not 5"),
    ("undershoot,tepid,92.5,mV,schematic\n", "starts with no corner"),
    ("undershoot,typ,nan,mV,schematic\n", "is nan"),
    ("undershoot,typ,92.5,mV,spice\n", "netlist 'spice'"),
    ("gain,typ,92.5,dB,schematic\n", "rows gain are in neither"),
])
def test_garbled_lines_fail(tmp_path, line, words):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text() + line)
    done = run(values, tmp_path / "out.rst")
    assert done.returncode == 2
    assert words in done.stderr and "Traceback" not in done.stderr


def test_missing_values_file_fails(tmp_path):
    done = run(tmp_path / "values.csv", tmp_path / "out.rst")
    assert done.returncode == 2 and "cannot read" in done.stderr
