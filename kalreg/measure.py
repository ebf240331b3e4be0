import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A raw file or a waveform that yields no trustworthy figure."""


# RAW FILES

@dataclass
class Plot:
    """One plot of an ngspice raw file."""

    title: str
    name: str
    names: list
    vectors: dict
    points: int
    complex: bool

    def get(self, name):
        """The vector called name, v(name) or i(name), as ngspice names let vectors by their type."""
        name = name.lower()
        for key in (name, f"v({name})", f"i({name})"):
            if key in self.vectors:
                return self.vectors[key]
        raise MeasureError(f"no vector {name} in plot '{self.name}' (it has {', '.join(self.names)})")


def read_plots(path):
    """Every plot of an ngspice raw file, binary or ascii, real or complex."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not data.strip():
        raise MeasureError(f"{path} is empty")

    plots, position = [], 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
    return plots


def read_raw(path):
    """The first plot of an ngspice raw file (read_plots gives all of them)."""
    return read_plots(path)[0]


def _read_plot(data, position, path):
    fields, names = {}, []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            if line.strip():
                raise MeasureError(f"{path}: garbled header line '{line[:60]}'")
            continue
        if key in ("values", "binary"):
            break
        if key == "variables":
            count = _header_count(fields, "no. variables", path)
            rest = value.split()
            for index in range(count):
                if not rest:
                    end = data.find(b"\n", position)
                    if end < 0:
                        raise MeasureError(f"{path}: variable list ends early")
                    rest = data[position:end].decode("latin-1").split()
                    position = end + 1
                if len(rest) < 3 or rest[0] != str(index):
                    raise MeasureError(f"{path}: garbled variable line {index}")
                names.append(rest[1].lower())
                rest = []
            continue
        fields[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in fields:
            raise MeasureError(f"{path}: header has no '{required}' field")
    count = _header_count(fields, "no. variables", path)
    points = _header_count(fields, "no. points", path)
    if len(names) != count or count < 1:
        raise MeasureError(f"{path}: header lists {len(names)} variables, not {count}")
    is_complex = "complex" in fields["flags"].lower().split()

    if key == "binary":
        table, position = _binary_values(data, position, points, count, is_complex, path)
    else:
        table, position = _ascii_values(data, position, points, count, is_complex, path)

    vectors = {}
    for index, name in enumerate(names):
        column = table[:, index]
        if index == 0 and is_complex:
            column = column.real.copy()
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{path}: vector {name} holds NaN or infinity")
        vectors[name] = column
    plot = Plot(fields.get("title", ""), fields["plotname"], names, vectors, points, is_complex)
    return plot, position


def _header_count(fields, key, path):
    text = fields.get(key)
    if text is None:
        raise MeasureError(f"{path}: header has no '{key}' field")
    try:
        number = int(text.split()[0])
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: '{key}' is '{text}', not a count") from None
    if number < 0:
        raise MeasureError(f"{path}: '{key}' is negative")
    return number


def _binary_values(data, position, points, count, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(data) - position < size:
        raise MeasureError(f"{path}: truncated, {len(data) - position} bytes of data where the header promises {size}")
    raw = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        table = (raw[0::2] + 1j * raw[1::2]).reshape(points, count)
    else:
        table = raw.reshape(points, count).copy()
    position += size
    _expect_next_plot(data, position, path)
    return table, position


def _ascii_values(data, position, points, count, is_complex, path):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = data[position:].split(b"\n")
    used = 0
    tokens = []
    for row in range(points):
        while len(tokens) < count + 1:
            if used == len(lines):
                raise MeasureError(f"{path}: truncated, {row} of {points} points in the data")
            line = lines[used].decode("latin-1")
            used += 1
            if line.startswith("Title:"):
                raise MeasureError(f"{path}: truncated, {row} of {points} points in the data")
            tokens += line.split()
        if tokens[0] != str(row):
            raise MeasureError(f"{path}: garbled data, point {row} is labelled '{tokens[0][:20]}'")
        for index, token in enumerate(tokens[1:count + 1]):
            table[row, index] = _ascii_number(token, is_complex, path, row)
        tokens = tokens[count + 1:]
    if tokens:
        raise MeasureError(f"{path}: garbled data after point {points - 1}")
    position += sum(len(line) + 1 for line in lines[:used])
    position = min(position, len(data))
    _expect_next_plot(data, position, path)
    return table, position


def _ascii_number(token, is_complex, path, row):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise MeasureError(f"{path}: garbled data, '{token[:30]}' at point {row} is not a number") from None


def _expect_next_plot(data, position, path):
    rest = data[position:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise MeasureError(f"{path}: garbled, {len(rest)} bytes after the data that start no plot")


# WAVEFORM HELPERS

def _check_time(time, values=()):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    for vector in values:
        if len(vector) != len(time):
            raise MeasureError("vectors of different lengths")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("a vector holds NaN or infinity")
    return time


def _clip(time, values, start, stop):
    """Samples within [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    picked = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return times, picked


def _mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], because ngspice steps are uneven."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    times, picked = _clip(time, values, start, stop)
    return float(np.sum((picked[1:] + picked[:-1]) * np.diff(times)) / 2 / (stop - start))


def _tail(start, stop, share):
    return stop - share * (stop - start), stop


def _enters_for_good(times, deviation, band):
    """First time after which |deviation| stays within band, interpolated."""
    outside = np.abs(deviation) > band
    if not outside.any():
        return float(times[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(times) - 1:
        return None
    target = math.copysign(band, deviation[last])
    step = deviation[last + 1] - deviation[last]
    return float(times[last] + (target - deviation[last]) / step * (times[last + 1] - times[last]))


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level upward (or downward), interpolated."""
    time = _check_time(time, [signal])
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    turns = np.flatnonzero(above[1:] != above[:-1])
    turns = turns[above[turns + 1] == rising]
    fraction = (level - signal[turns]) / (signal[turns + 1] - signal[turns])
    return time[turns] + fraction * (time[turns + 1] - time[turns])


def edges(time, signal, rising=True):
    """Times where signal crosses the midpoint of its low and high levels, interpolated."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high <= low:
        return np.array([])
    return crossings(time, signal, (low + high) / 2, rising)


def _edge_start(time, signal, middle):
    """The last flat sample before the edge whose midpoint lies at middle.

    The edge is the run of moving samples that ends at the midpoint. A level that the load held
    earlier (no load before a base current) must not count as this edge's start.
    """
    low, high = float(np.min(signal)), float(np.max(signal))
    stop = int(np.searchsorted(time, middle))
    # Any change above rounding counts as moving, because a 10 us edge moves the load by less
    # than 1e-4 of its span in one 1 ns step, and ngspice steps far finer near a corner.
    moving = np.abs(np.diff(signal[:stop + 1])) > 1e-9 * (high - low)
    flat = np.flatnonzero(~moving[:stop])
    return float(time[flat[-1] + 1]) if len(flat) else float(time[0])


def first_above(time, signal, share=0.05):
    """First time that signal exceeds share of its final value (mean of the last 5% of the run)."""
    time = _check_time(time, [signal])
    signal = np.asarray(signal, dtype=float)
    final = _mean(time, signal, *_tail(time[0], time[-1], 0.05))
    if final <= 0:
        raise MeasureError(f"final value {final:.6g} is not positive")
    level = share * final
    above = np.flatnonzero(signal > level)
    if len(above) == 0:
        raise MeasureError(f"never exceeds {share:.0%} of its final value")
    index = int(above[0])
    if index == 0:
        return float(time[0])
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def _first_edge(time, signal, rising, name, after=None):
    found = edges(time, signal, rising)
    if after is not None:
        found = found[found > after]
    if len(found) == 0:
        where = "" if after is None else f" after {after:.6g} s"
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge of {name}{where}")
    return float(found[0])


# LOOP GAIN

@dataclass
class Margins:
    pm_deg: float
    ugf_hz: float
    n_cross: int
    gm_db: float | None


def phase_margin(frequency, loop):
    """Least phase margin over every 0 dB crossing of a loop gain that is positive and large at low frequency.

    Also gives the lowest crossing as the unity-gain frequency, the number of crossings and the gain
    margin (None when the phase never reaches -180 deg above that crossing). A loop whose phase at
    the lowest frequency lies more than 90 deg from 0 is refused as one of the wrong sign.
    """
    frequency = np.asarray(frequency).real.astype(float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(loop) != len(frequency):
        raise MeasureError("loop gain needs at least two points and one value a frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasureError("loop gain holds NaN, infinity or zero")

    decibels = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # A loop of the wrong sign starts near 180 deg and would pass with a margin 180 deg too large.
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not near 0: check the sign of the loop gain")
    logf = np.log10(frequency)

    above = decibels > 0
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if len(crossings) == 0:
        raise MeasureError(f"loop gain never crosses 0 dB ({decibels.min():.1f} to {decibels.max():.1f} dB)")
    margins, places = [], []
    for index in crossings:
        fraction = decibels[index] / (decibels[index] - decibels[index + 1])
        place = logf[index] + fraction * (logf[index + 1] - logf[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180 + angle)
        places.append((index, place, angle))

    index, place, angle = places[0]
    gain_margin = _gain_margin(decibels, phase, index, angle)
    return Margins(float(min(margins)), float(10 ** place), len(crossings), gain_margin)


def _gain_margin(decibels, phase, index, angle):
    """-20 log10 |T| where the phase first reaches -180 deg, from the crossing just after sample index."""
    if angle <= -180:
        return 0.0
    angles = np.concatenate(([angle], phase[index + 1:]))
    gains = np.concatenate(([0.0], decibels[index + 1:]))
    reached = np.flatnonzero(angles <= -180)
    if len(reached) == 0:
        return None
    at = int(reached[0])
    fraction = (-180 - angles[at - 1]) / (angles[at] - angles[at - 1])
    return float(-(gains[at - 1] + fraction * (gains[at] - gains[at - 1])))


# LOOP GAIN FROM PULSES

def spectrum(time, values, frequency):
    """The Fourier integral of a waveform on a uniform time grid, at each frequency, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    step = time[1] - time[0]
    return np.array([np.trapezoid(values * np.exp(-2j * np.pi * f * time), dx=step) for f in frequency])


def pulse_loop(reference, voltage_run, current_run, frequency, step=5e-12, before=1e-9):
    """Middlebrook's loop gain at a break from a voltage and a current pulse, each against a run with no pulse.

    The voltage run has a pulse in series at the break (v(pg) - v(pgc)), the current run a pulse into
    pgc, which it records as i(viinj). The three runs are the same circuit up to the pulse, so each
    difference from the reference is the linear response to its pulse about the state of the reference
    run. The window starts `before` ahead of the first pulse and ends with the shortest run.
    """
    runs = (reference, voltage_run, current_run)
    for run in runs:
        _check_time(run.get("time").real)
    injected = current_run.get("i(viinj)").real
    pulse = voltage_run.get("pg").real - voltage_run.get("pgc").real
    starts = []
    for run, signal, name in ((current_run, injected, "current"), (voltage_run, pulse, "voltage")):
        peak = np.max(np.abs(signal))
        if not peak > 0:
            raise MeasureError(f"the {name} run holds no pulse")
        starts.append(run.get("time").real[np.argmax(np.abs(signal) > 0.01 * peak)])
    start = min(starts) - before
    stop = min(run.get("time").real[-1] for run in runs)
    if stop - start < 50e-9:
        raise MeasureError(f"the runs leave {1e9 * (stop - start):.3g} ns after the pulses, 50 ns or more are needed")
    grid = np.arange(start, stop, step)

    def on_grid(run, name):
        return np.interp(grid, run.get("time").real, run.get(name).real)

    def response(run, name):
        return spectrum(grid, on_grid(run, name) - on_grid(reference, name), frequency)

    tv = -response(voltage_run, "pgc") / response(voltage_run, "pg")
    through = response(current_run, "i(vinj)")
    ti = -(spectrum(grid, on_grid(current_run, "i(viinj)"), frequency) + through) / through
    return (tv * ti - 1) / (tv + ti + 2)


# LOAD STEP

def droop(time, vout, iload):
    """Undershoot and overshoot (mV) of a load step and back, and bounce (mV), recovery (us) and ripple (mV) after each edge."""
    time = _check_time(time, [vout, iload])
    vout = np.asarray(vout, dtype=float)
    iload = np.asarray(iload, dtype=float)
    before = 0.5e-6

    rise = _first_edge(time, iload, True, "iload")
    falls = edges(time, iload, False)
    if len(falls) and falls[0] < rise:
        raise MeasureError("iload falls before it rises, so it is not the current drawn by the load")
    fall = _first_edge(time, iload, False, "iload", after=rise)
    later = edges(time, iload, True)
    later = later[later > fall]
    end = _edge_start(time, iload, later[0]) if len(later) else float(time[-1])

    # Levels are taken before an edge starts to move, and windows end there, because the output
    # already moves during an edge. The peak is sought from the edge's start, because on an edge of
    # microseconds the output dips early and then follows the load. Recovery still counts from the midpoint.
    figures = {"undershoot_mv": 0.0, "overshoot_mv": 0.0, "bounce_mv": [], "recovery_us": [], "ripple_mv": []}
    windows = (("undershoot_mv", time[0], rise, _edge_start(time, iload, fall)), ("overshoot_mv", rise, fall, end))
    for name, earliest, middle, stop in windows:
        start = _edge_start(time, iload, middle)
        if start - before < earliest or stop <= middle:
            raise MeasureError(f"less than {before * 1e6:g} us of level before the edge of iload at {middle:.6g} s, or none after it")
        level = _mean(time, vout, start - before, start)
        times, values = _clip(time, vout, middle, stop)
        _, moved = _clip(time, vout, start, stop)
        settled = _mean(time, vout, *_tail(middle, stop, 0.2))
        if name == "undershoot_mv":
            peak = int(np.argmin(moved))
            depth = level - moved[peak]
            bounce = moved[peak:].max() - settled
        else:
            peak = int(np.argmax(moved))
            depth = moved[peak] - level
            bounce = settled - moved[peak:].min()
        entered = _enters_for_good(times, values - settled, 0.01 * abs(settled))
        if entered is None:
            raise MeasureError(f"vout does not settle within 1% after the edge of iload at {middle:.6g} s")
        tail = times >= _tail(middle, stop, 0.2)[0]
        figures[name] = depth * 1e3
        figures["bounce_mv"].append(max(bounce, 0.0) * 1e3)
        figures["recovery_us"].append((entered - middle) * 1e6)
        figures["ripple_mv"].append(float(np.ptp(values[tail])) * 1e3)
    return figures


def pulse(time, vout, iload, before=0.5e-6):
    """Overshoot (mV) after a short load pulse above the light-load level ahead of it, how far vout stands above that level at the release (mV), and the hold (ns).

    The pulse is one rise and one fall of iload. The light-load level is the mean of vout over before
    ahead of the rising edge, and the run must settle back within 1% of it after the falling edge.
    """
    time = _check_time(time, [vout, iload])
    vout = np.asarray(vout, dtype=float)
    iload = np.asarray(iload, dtype=float)
    rises, falls = edges(time, iload, True), edges(time, iload, False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"iload has {len(rises)} rising and {len(falls)} falling edges, not one pulse")
    start = _edge_start(time, iload, rises[0])
    release = _edge_start(time, iload, falls[0])
    if start - before < time[0]:
        raise MeasureError(f"less than {before * 1e6:g} us of level before the pulse")
    level = _mean(time, vout, start - before, start)
    times, values = _clip(time, vout, release, float(time[-1]))
    if _enters_for_good(times, values - level, 0.01 * abs(level)) is None:
        raise MeasureError("vout does not settle back within 1% of its level before the pulse")
    return {"overshoot_mv": (values.max() - level) * 1e3, "release_mv": (values[0] - level) * 1e3,
            "hold_ns": (release - start) * 1e9}


def train(time, vout, iload, before=0.5e-6, least=12):
    """Worst excursion (mV) below and above the DC level of the load that each edge of a step train leads to.

    The light-load level is the mean of vout over before ahead of the first edge, and the heavy-load
    level the mean over the last before of the run, which must end on a heavy plateau. Each window runs
    from the start of one edge to the start of the next.
    """
    time = _check_time(time, [vout, iload])
    vout = np.asarray(vout, dtype=float)
    iload = np.asarray(iload, dtype=float)
    marks = sorted([(float(t), True) for t in edges(time, iload, True)] + [(float(t), False) for t in edges(time, iload, False)])
    if len(marks) < least:
        raise MeasureError(f"{len(marks)} edges of iload, need at least {least}")
    if not marks[0][1] or any(a[1] == b[1] for a, b in zip(marks, marks[1:])):
        raise MeasureError("iload edges do not alternate from a first rise")
    if marks[-1][1] is False:
        raise MeasureError("the run does not end on a heavy-load plateau")
    starts = [_edge_start(time, iload, middle) for middle, _ in marks]
    if starts[0] - before < time[0] or time[-1] - marks[-1][0] < 4 * before:
        raise MeasureError("too little level before the first edge or after the last")
    light = _mean(time, vout, starts[0] - before, starts[0])
    heavy = _mean(time, vout, time[-1] - before, time[-1])
    below, above = [], []
    for index, (middle, rising) in enumerate(marks):
        stop = starts[index + 1] if index + 1 < len(marks) else float(time[-1])
        _, values = _clip(time, vout, starts[index], stop)
        level = heavy if rising else light
        below.append((level - values.min()) * 1e3)
        above.append((values.max() - level) * 1e3)
    return {"undershoot_mv": max(below), "overshoot_mv": max(above), "edges": len(marks),
            "light_v": light, "heavy_v": heavy, "below_mv": below, "above_mv": above}


# START-UP

def settling(time, vout, trigger, band=0.02):
    """Final value (V), settling time into +-band of it (us) and overshoot above it (mV) after trigger."""
    time = _check_time(time, [vout])
    vout = np.asarray(vout, dtype=float)
    if not time[0] <= trigger < time[-1]:
        raise MeasureError(f"trigger {trigger:.6g} s lies outside the run")
    final = _mean(time, vout, *_tail(time[0], time[-1], 0.05))
    times, values = _clip(time, vout, trigger, time[-1])
    entered = _enters_for_good(times, values - final, band * abs(final))
    if entered is None:
        raise MeasureError(f"vout does not settle within {band:.0%} of {final:.6g} V")
    overshoot = max(values.max() - final, 0.0)
    return final, (entered - trigger) * 1e6, overshoot * 1e3


def start_time(time, current, trigger, share=0.9):
    """Time in us from trigger until current reaches share of its final value and stays there."""
    time = _check_time(time, [current])
    current = np.asarray(current, dtype=float)
    if not time[0] <= trigger < time[-1]:
        raise MeasureError(f"trigger {trigger:.6g} s lies outside the run")
    final = _mean(time, current, *_tail(time[0], time[-1], 0.05))
    if final <= 0:
        raise MeasureError(f"final current {final:.6g} A is not positive")
    times, values = _clip(time, current, trigger, time[-1])
    low = np.flatnonzero(values < share * final)
    if len(low) == 0:
        return 0.0, final
    last = int(low[-1])
    if last == len(values) - 1:
        raise MeasureError(f"current ends below {share:.0%} of its final value")
    fraction = (share * final - values[last]) / (values[last + 1] - values[last])
    reached = times[last] + fraction * (times[last + 1] - times[last])
    return float(reached - trigger) * 1e6, final


# DC PLATEAUS

@dataclass
class Plateau:
    level: float
    vout: float
    idd: float
    start: float
    stop: float


def plateaus(time, vout, iload, idd, share=0.05):
    """Intervals where iload holds one level for share of the run, sorted by level, with mean vout and idd over their last 20%."""
    time = _check_time(time, [vout, iload, idd])
    vout, iload, idd = (np.asarray(vector, dtype=float) for vector in (vout, iload, idd))
    shortest = share * (time[-1] - time[0])
    found, first = [], 0
    for index in range(1, len(time) + 1):
        if index < len(time) and abs(iload[index] - iload[first]) <= max(1e-6, 0.01 * abs(iload[first])):
            continue
        start, stop = time[first], time[index - 1]
        if stop - start >= shortest and stop > start:
            window = _tail(start, stop, 0.2)
            found.append(Plateau(_mean(time, iload, start, stop), _mean(time, vout, *window),
                                 _mean(time, idd, *window), float(start), float(stop)))
        first = index
    return sorted(found, key=lambda plateau: (plateau.level, plateau.start))


def load_regulation(volts):
    """Span of output voltages, in mV."""
    volts = np.asarray(volts, dtype=float)
    if len(volts) < 2 or not np.all(np.isfinite(volts)):
        raise MeasureError("load regulation needs two or more finite voltages")
    return float(volts.max() - volts.min()) * 1e3


def worst(pairs, greatest=False):
    """The (label, value) pair of least value, or of greatest; a tie goes to the label that sorts first."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no values to pick from")
    if any(not math.isfinite(value) for _, value in pairs):
        raise MeasureError("a value to pick from is NaN or infinite")
    sign = -1 if greatest else 1
    return min(pairs, key=lambda pair: (sign * pair[1], str(pair[0])))


# SPECTRA

def _covers(frequency, low, high):
    slack = 1e-9
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise MeasureError(f"data cover {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not {low:.6g} to {high:.6g} Hz")


def _check_frequency(frequency, values):
    frequency = np.asarray(frequency).real.astype(float)
    if len(frequency) < 2 or len(values) != len(frequency):
        raise MeasureError("a spectrum needs at least two points and one value a frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a spectrum holds NaN or infinity")
    return frequency


def _loglog(frequency, values, at):
    index = int(np.clip(np.searchsorted(frequency, at), 1, len(frequency) - 1))
    f0, f1 = frequency[index - 1], frequency[index]
    v0, v1 = values[index - 1], values[index]
    if v0 <= 0 or v1 <= 0:
        return float(np.interp(at, frequency, values))
    fraction = math.log(at / f0) / math.log(f1 / f0)
    return float(math.exp(math.log(v0) + fraction * math.log(v1 / v0)))


def integrated_noise(frequency, density, low=10.0, high=1e6):
    """Rms noise in V from a density in V/sqrt(Hz), integrated from low to high."""
    density = np.abs(np.asarray(density))
    frequency = _check_frequency(frequency, density)
    _covers(frequency, low, high)
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([_loglog(frequency, density, low)], density[inside], [_loglog(frequency, density, high)])) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(points)) / 2))


def gain_at(frequency, response, at):
    """|response| in dB at frequency at, interpolated log-log."""
    magnitude = np.abs(np.asarray(response))
    frequency = _check_frequency(frequency, magnitude)
    _covers(frequency, at, at)
    value = _loglog(frequency, magnitude, min(max(at, frequency[0]), frequency[-1]))
    if value <= 0:
        raise MeasureError(f"response is zero at {at:.6g} Hz")
    return 20 * math.log10(value)


def bandwidth(frequency, response, drop=3.0):
    """Gain at the lowest frequency in dB, and the first frequency where the gain is drop dB below it."""
    magnitude = np.abs(np.asarray(response))
    frequency = _check_frequency(frequency, magnitude)
    if np.any(magnitude <= 0):
        raise MeasureError("response is zero somewhere")
    decibels = 20 * np.log10(magnitude)
    target = decibels[0] - drop
    below = np.flatnonzero(decibels <= target)
    if len(below) == 0:
        raise MeasureError(f"gain never falls {drop:g} dB below {decibels[0]:.6g} dB")
    index = int(below[0])
    fraction = (target - decibels[index - 1]) / (decibels[index] - decibels[index - 1])
    logf = math.log10(frequency[index - 1]) + fraction * math.log10(frequency[index] / frequency[index - 1])
    return float(decibels[0]), 10 ** logf


# SUBCOMMANDS

def _dc(plots, options):
    plot = plots[0]
    found = plateaus(plot.get("time"), plot.get("vout"), plot.get("iload"), plot.get("idd"))
    # Take any level under 10 uA as no load, because the load's shunt resistor also draws current from VOUT.
    idle = [plateau for plateau in found if abs(plateau.level) < 10e-6]
    loaded = [plateau for plateau in found if abs(plateau.level) >= 10e-6]
    if not idle:
        raise MeasureError("no plateau at zero load")
    if len(loaded) < 2:
        raise MeasureError(f"{len(loaded)} loaded plateaus, need two or more")
    idle = min(idle, key=lambda plateau: plateau.start)
    figures = [("vout_v", plateau.vout) for plateau in loaded]
    figures.append(("load_reg_mv", load_regulation([plateau.vout for plateau in loaded])))
    figures.append(("vout_noload_v", idle.vout))
    figures.append(("iq_ua", abs(idle.idd) * 1e6))
    return figures, []


def _loop(plots, options):
    plot = plots[0]
    margins = phase_margin(plot.get("frequency"), plot.get("tloop"))
    figures = [("pm_deg", margins.pm_deg), ("ugf_hz", margins.ugf_hz), ("n_cross", margins.n_cross)]
    notes = []
    if margins.gm_db is None:
        notes.append("gm_db: the phase never reaches -180 deg above the unity-gain frequency")
    else:
        figures.append(("gm_db", margins.gm_db))
    return figures, notes


def _step(plots, options):
    plot = plots[0]
    found = droop(plot.get("time"), plot.get("vout"), plot.get("iload"))
    depths = (found["undershoot_mv"], found["overshoot_mv"])
    if min(depths) <= 0:
        raise MeasureError(f"vout shows no droop (undershoot {depths[0]:.6g} mV, overshoot {depths[1]:.6g} mV)")
    figures = [("undershoot_mv", depths[0]), ("overshoot_mv", depths[1])]
    for name in ("bounce_mv", "recovery_us", "ripple_mv"):
        figures += [(name, value) for value in found[name]]
    figures += [("bounce_pct", 100 * bounce / depth) for bounce, depth in zip(found["bounce_mv"], depths)]
    return figures, []


def _step_train(plots, options):
    plot = plots[0]
    found = train(plot.get("time"), plot.get("vout"), plot.get("iload"))
    return [("train_undershoot_mv", found["undershoot_mv"]), ("train_overshoot_mv", found["overshoot_mv"]),
            ("train_edges", found["edges"]), ("train_light_v", found["light_v"]), ("train_heavy_v", found["heavy_v"])], []


def _step_pulse(plots, options):
    plot = plots[0]
    found = pulse(plot.get("time"), plot.get("vout"), plot.get("iload"))
    return [("pulse_overshoot_mv", found["overshoot_mv"]), ("pulse_release_mv", found["release_mv"]),
            ("pulse_hold_ns", found["hold_ns"])], []


def _startup(plots, options):
    *runs, disabled = plots
    time = _check_time(disabled.get("time"), [disabled.get("vout"), disabled.get("en")])
    if np.max(disabled.get("en")) > 0.1:
        raise MeasureError("the last file must be a run with EN low throughout")
    figures = [("vout_before_en_v", abs(_mean(time, disabled.get("vout"), *_tail(time[0], time[-1], 0.2))))]
    for plot in runs:
        time, vout = plot.get("time"), plot.get("vout")
        trigger = _first_edge(time, plot.get("en"), True, "en")
        final, settle, overshoot = settling(time, vout, trigger)
        if trigger - 1e-6 < time[0]:
            raise MeasureError("less than 1 us of run before en rises")
        before = abs(_mean(time, vout, trigger - 1e-6, trigger))
        figures += [("vout_v", final), ("t_settle_us", settle), ("overshoot_mv", overshoot), ("vout_before_en_v", before)]
    return figures, []


def _ramp(plots, options):
    time = plots[0].get("time")
    final, settle, overshoot = settling(time, plots[0].get("vout"), first_above(time, plots[0].get("vdd")))
    return [("ramp_vout_v", final), ("ramp_settle_us", settle), ("ramp_overshoot_mv", overshoot)], []


def _bias(plots, options):
    enable, ramp, slow_ramp = plots
    time = enable.get("time")
    after_enable, iref = start_time(time, enable.get("iref"), _first_edge(time, enable.get("en"), True, "en"))
    after_ramps = []
    for plot in (ramp, slow_ramp):
        time = plot.get("time")
        after_ramps.append(start_time(time, plot.get("iref"), first_above(time, plot.get("vdd")))[0])
    figures = [("start_us", after_enable), ("start_us", after_ramps[0]), ("start_ramp10_us", after_ramps[1])]
    return figures + [("iref_ua", iref * 1e6)], []


def _psrr(plots, options):
    plot = plots[0]
    supply = plot.get("vdd")
    if np.any(supply == 0):
        raise MeasureError("vdd carries no AC stimulus")
    return [("psrr_db", -gain_at(plot.get("frequency"), plot.get("vout") / supply, 1e6))], []


def _noise(plots, options):
    return [("vn_uvrms", integrated_noise(plot.get("frequency"), plot.get("onoise_spectrum")) * 1e6) for plot in plots], []


def _gain(plots, options):
    gain, corner = bandwidth(plots[0].get("frequency"), plots[0].get("h"))
    return [("gain_db", gain), ("f3db_hz", corner)], []


def _aux(plots, options):
    plot = plots[0]
    vout, current = plot.get("vout"), plot.get("ipg")
    time = _check_time(plot.get("time"), [vout, current])
    moved = np.flatnonzero(np.abs(vout - vout[0]) > 1e-3)
    if len(moved) == 0:
        raise MeasureError("vout never leaves its initial value by 1 mV")
    index = int(moved[0])
    start = time[0]
    if index:
        away = np.abs(vout[index - 1:index + 1] - vout[0])
        start = time[index - 1] + (1e-3 - away[0]) / (away[1] - away[0]) * (time[index] - time[index - 1])
    _, currents = _clip(time, current, start, time[-1])
    return [("idle_na", float(np.abs(currents).max()) * 1e9)], []


# The aux-on loop is read from 10 MHz, where the 215 ns after the pulse still hold the main loop's
# slower part, to 2 GHz, and the pulse method must agree with the AC analysis there with the aux at rest.
AUX_LOOP_BAND = (10e6, 2e9)
AUX_LOOP_AGREE = (1.0, 5.0)


def _settles(reference, voltage_run, half, floor=1e-3):
    """Refuse a state that rings on by itself: no loop gain describes it, and its margin is below zero.

    The reference run has no pulse. From 1 ns before the voltage run's pulse to the end, the swing of
    v(pgc) about its mean in the second half of that window may not exceed the first half's and the floor.
    """
    pulse = voltage_run.get("pg").real - voltage_run.get("pgc").real
    start = voltage_run.get("time").real[np.argmax(np.abs(pulse) > 0.01 * np.max(np.abs(pulse)))] - 1e-9
    time, gate = reference.get("time").real, reference.get("pgc").real
    stop = time[-1]
    middle = (start + stop) / 2
    swings = []
    for low, high in ((start, middle), (middle, stop)):
        inside = gate[(time >= low) & (time <= high)]
        if len(inside) < 10:
            raise MeasureError(f"the reference run with the {half} half on has too few points after the hold opens")
        swings.append(float(np.max(inside) - np.min(inside)))
    if swings[1] > max(swings[0], floor):
        inside = (time >= middle) & (time <= stop)
        wave = gate[inside] - np.mean(gate[inside])
        turns = np.count_nonzero(np.diff(np.sign(wave)) != 0)
        raise MeasureError(f"with the {half} half on, the loop rings on by itself with no pulse: v(pgc) swings "
                           f"{1e3 * swings[0]:.3g} mV and then {1e3 * swings[1]:.3g} mV, near {turns / 2 / (stop - middle) / 1e6:.0f} MHz, "
                           f"so its margin is below zero")


def _aux_loop(plots, options):
    rest_ac = plots[0]
    frequency = np.logspace(math.log10(AUX_LOOP_BAND[0]), math.log10(AUX_LOOP_BAND[1]), 84)
    ac_frequency = rest_ac.get("frequency").real
    _covers(ac_frequency, *AUX_LOOP_BAND)
    ac = rest_ac.get("tloop")
    ac = np.interp(frequency, ac_frequency, ac.real) + 1j * np.interp(frequency, ac_frequency, ac.imag)
    rest = pulse_loop(*plots[1:4], frequency)
    apart_db = float(np.max(np.abs(20 * np.log10(np.abs(rest) / np.abs(ac)))))
    apart_deg = float(np.max(np.abs(np.degrees(np.angle(rest / ac)))))
    if apart_db > AUX_LOOP_AGREE[0] or apart_deg > AUX_LOOP_AGREE[1]:
        raise MeasureError(f"with the aux at rest the pulses give a loop gain {apart_db:.3g} dB and {apart_deg:.3g} deg "
                           f"from the AC analysis, more than {AUX_LOOP_AGREE[0]} dB or {AUX_LOOP_AGREE[1]} deg")
    figures = [("rest_apart_db", apart_db), ("rest_apart_deg", apart_deg)]
    notes, margins = [], []
    for half, runs in (("sink", plots[4:7]), ("push", plots[7:10])):
        _settles(runs[0], runs[1], half)
        loop = pulse_loop(*runs, frequency)
        highest = float(np.max(20 * np.log10(np.abs(loop))))
        figures.append((f"peak_{half}_db", highest))
        if highest < 0:
            # Below 0 dB over the whole band there is no crossing there, so no margin to take.
            notes.append(f"{half} half on: the loop gain stays below 0 dB from {AUX_LOOP_BAND[0]:.3g} to {AUX_LOOP_BAND[1]:.3g} Hz "
                         f"(at most {highest:.1f} dB), no crossing there")
            figures.append((f"n_cross_{half}", 0))
            continue
        found = phase_margin(frequency, loop)
        margins.append(found.pm_deg)
        figures += [(f"pm_{half}_deg", found.pm_deg), (f"ugf_{half}_hz", found.ugf_hz), (f"n_cross_{half}", found.n_cross)]
    if margins:
        figures.append(("pm_on_deg", min(margins)))
    return figures, notes


def _path_loop(plots, options):
    figures, margins = [], []
    for half, plot in zip(("pulldown", "pullup"), plots):
        try:
            found = phase_margin(plot.get("frequency"), plot.get("tloop"))
        except MeasureError as error:
            raise MeasureError(f"{half} half on: {error}") from None
        margins.append(found.pm_deg)
        figures += [(f"pm_{half}_deg", found.pm_deg), (f"ugf_{half}_hz", found.ugf_hz), (f"n_cross_{half}", found.n_cross)]
    figures.append(("pm_on_deg", min(margins)))
    return figures, []


COMMANDS = {
    "dc": (_dc, ["dc.raw"]),
    "loop": (_loop, ["loop.raw"]),
    "step": (_step, ["step.raw"]),
    "step_train": (_step_train, ["step_train.raw"]),
    "step_pulse": (_step_pulse, ["step_pulse.raw"]),
    "startup": (_startup, ["startup_light.raw", "startup_heavy.raw", "startup_off.raw"]),
    "ramp": (_ramp, ["ramp.raw"]),
    "bias": (_bias, ["bias_en.raw", "bias_ramp.raw", "bias_ramp10.raw"]),
    "psrr": (_psrr, ["psrr.raw"]),
    "noise": (_noise, ["noise_light.raw", "noise_heavy.raw"]),
    "gain": (_gain, ["gain.raw"]),
    "aux": (_aux, ["aux.raw"]),
    "aux_loop": (_aux_loop, ["aux_rest_ac.raw"] + [f"aux_{state}_{run}.raw" for state in ("rest", "sink", "push") for run in "rvi"]),
    "path_loop": (_path_loop, ["path_pulldown.raw", "path_pullup.raw"]),
}


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def _load(name, notes):
    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / name
    plots = read_plots(path)
    if len(plots) > 1:
        notes.append(f"{name} holds {len(plots)} plots, and only the first is measured")
    return plots[0]


def main(arguments=None):
    parser = _Parser(prog="python3 -m kalreg.measure")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("files", nargs="*")
    command, notes = "", []
    try:
        options = parser.parse_args(arguments)
        command = options.command
        run, defaults = COMMANDS[command]
        files = options.files or defaults
        if len(files) != len(defaults):
            raise MeasureError(f"takes {len(defaults)} raw files ({' '.join(defaults)}), got {len(files)}")
        plots = [_load(name, notes) for name in files]
        # Every figure is checked below, so a division that goes wrong needs no warning of its own.
        with np.errstate(divide="ignore", invalid="ignore"):
            figures, more = run(plots, options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"kalreg.measure {command}: {error}" if command else f"kalreg.measure: {error}", file=sys.stderr)
        return 2

    for note in notes + more:
        print(f"# {note}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
