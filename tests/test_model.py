import json
import math
import sys
from pathlib import Path

import control
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

from kalreg import model  # noqa: E402
from model_cases import DECAP, MILLER, WIRE, figures  # noqa: E402


# LOOP

def test_two_pole_loop_margin():
    gain, first, second = 1000.0, 2 * math.pi * 1e3, 2 * math.pi * 1e6
    loop = control.tf([gain * first * second], [1, first + second, first * second])
    crossing = math.sqrt((math.sqrt((first ** 2 + second ** 2) ** 2 + 4 * ((gain * first * second) ** 2 - (first * second) ** 2))
                          - (first ** 2 + second ** 2)) / 2)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    found = model.loop_margins(loop)
    assert found.pm_deg == pytest.approx(expected, abs=0.2)
    assert found.ugf_hz == pytest.approx(crossing / (2 * math.pi), rel=0.01)


# LOAD STEP

def test_step_without_aux_droops_by_charge_over_capacitance():
    plant = model.Plant(figures())
    start, stop, hold = 1e-3, 1.1e-3, 0.3e-6
    time, vout, _ = plant.step(start, stop, 1e-9, aux=False, before=0.2e-6, hold=hold, after=0.1e-6)
    level = vout[time < 0.2e-6].mean()
    assert level - vout.min() == pytest.approx((stop - start) * hold / (DECAP + WIRE + MILLER), rel=0.01)


# ERROR BUDGET

def test_budget_sums_magnitudes():
    found = model.budget({"systematic_mv": 1.0, "random_3sigma_mv": 20.0, "load_regulation_mv": -3.0,
                          "supply_drift_mv": 2.0, "temperature_drift_mv": -4.0}, 36.0)
    assert found["total_mv"] == pytest.approx(30.0)
    assert found["within"]
    assert not model.budget({"systematic_mv": 30.0, "random_3sigma_mv": 7.0}, 36.0)["within"]


# BAD INPUT

def run(arguments, capsys):
    status = model.main(arguments)
    return status, capsys.readouterr().err


def test_unknown_corner_lists_the_corners(capsys):
    status, message = run(["predict", "--corner", "nokit_corner"], capsys)
    assert status != 0
    assert "unknown corner 'nokit_corner'" in message and "typ" in message and "fast_cold" in message


def test_from_not_below_to(capsys):
    status, message = run(["predict", "--corner", "typ", "--from", "20m", "--to", "1m"], capsys)
    assert status != 0 and "must be at least 0 and below TO" in message


def test_negative_edge(capsys):
    status, message = run(["predict", "--corner", "typ", "--edge=-10n"], capsys)
    assert status != 0 and "EDGE" in message


def test_garbled_current(capsys):
    status, message = run(["predict", "--corner", "typ", "--to", "twenty"], capsys)
    assert status != 0 and "'twenty' is not" in message


def test_missing_block_figure(tmp_path, capsys):
    saved = figures()
    del saved["aux"]["push"]["limit_a"]
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(saved))
    status, message = run(["predict", "--corner", "typ", "--figures", str(path)], capsys)
    assert status != 0 and "aux.push.limit_a" in message


def test_missing_block(tmp_path, capsys):
    saved = figures()
    del saved["noise"]
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(saved))
    status, message = run(["predict", "--corner", "typ", "--figures", str(path)], capsys)
    assert status != 0 and "'noise' is missing" in message


def test_bench_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    status, message = run(["bench"], capsys)
    assert status != 0 and "SIGNOFF_HEADER is not set" in message
