"""The loop gain from pulse runs (measure.pulse_loop), on a memoryless loop whose answer is known in closed form.

The loop: the core side is a source of -a times v(pg) behind Ro, the pass side a resistor Rl from pg
to ground, so the loop gain is a Rl / (Rl + Ro) at every frequency. i(vinj) runs from pg to pgc
through the series source, as ngspice gives it. Each run adds the same slow drift,
which the reference run must take away, and each run has its own uneven time grid.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]

from kalreg import measure  # noqa: E402

A, RO, RL = 9.0, 2e3, 1e3
GAIN = A * RL / (RL + RO)
FREQUENCY = np.logspace(7, 9, 9)


def _pulse(time, height, start=150e-9):
    return np.interp(time, [start, start + 20e-12, start + 80e-12, start + 100e-12], [0, height, height, 0])


def _grid(seed, stop=350e-9):
    steps = np.random.default_rng(seed).uniform(5e-12, 20e-12, size=int(stop / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def _plot(time, **vectors):
    drift = 0.1 + 1e5 * time
    data = {"time": time}
    for name, values in vectors.items():
        data[name] = values + (drift if name in ("v(pg)", "v(pgc)") else 0)
    return measure.Plot("synthetic", "tran", list(data), data, len(time), False)


def _reference(seed=1):
    time = _grid(seed)
    zero = np.zeros_like(time)
    return _plot(time, **{"v(pg)": zero, "v(pgc)": zero, "i(vinj)": zero, "i(viinj)": zero})


def _voltage_run(height=5e-3, seed=2):
    time = _grid(seed)
    pg = _pulse(time, height) / (1 + A + RO / RL)
    zero = np.zeros_like(time)
    return _plot(time, **{"v(pg)": pg, "v(pgc)": pg - _pulse(time, height), "i(vinj)": -pg / RL, "i(viinj)": zero})


def _current_run(height=50e-6, seed=3):
    time = _grid(seed)
    injected = _pulse(time, height)
    node = injected / ((1 + A) / RO + 1 / RL)
    return _plot(time, **{"v(pg)": node, "v(pgc)": node, "i(vinj)": -node / RL, "i(viinj)": injected})


def test_memoryless_loop_gain():
    loop = measure.pulse_loop(_reference(), _voltage_run(), _current_run(), FREQUENCY)
    assert np.allclose(loop, GAIN, rtol=2e-3, atol=0)


def test_pulse_size_does_not_matter():
    loop = measure.pulse_loop(_reference(), _voltage_run(height=1e-3), _current_run(height=200e-6), FREQUENCY)
    assert np.allclose(loop, GAIN, rtol=2e-3, atol=0)


def test_run_without_a_pulse_fails():
    with pytest.raises(measure.MeasureError, match="no pulse"):
        measure.pulse_loop(_reference(), _voltage_run(), _reference(), FREQUENCY)


def test_too_short_a_window_fails():
    short = _voltage_run()
    keep = short.vectors["time"] <= 170e-9
    cut = {name: values[keep] for name, values in short.vectors.items()}
    with pytest.raises(measure.MeasureError, match="50 ns or more"):
        measure.pulse_loop(_reference(), measure.Plot("cut", "tran", list(cut), cut, int(keep.sum()), False),
                           _current_run(), FREQUENCY)


def _ringing_reference(growth):
    time = _grid(4)
    ring = 1e-3 * np.sin(2 * np.pi * 200e6 * time) * np.exp(growth * np.clip(time - 140e-9, 0, None))
    zero = np.zeros_like(time)
    return _plot(time, **{"v(pg)": ring, "v(pgc)": ring, "i(vinj)": zero, "i(viinj)": zero})


def test_a_ring_that_grows_is_refused():
    with pytest.raises(measure.MeasureError, match="rings on by itself"):
        measure._settles(_ringing_reference(5e6), _voltage_run(), "sink")


def test_a_ring_that_dies_away_passes():
    measure._settles(_ringing_reference(-2e7), _voltage_run(), "sink")
