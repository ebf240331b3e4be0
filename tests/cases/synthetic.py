import math

import numpy as np


# LOOP GAINS

def two_pole_loop():
    """Poles at 100 Hz and 1 MHz, and A0 chosen so that |T| = 1 at exactly 1 MHz."""
    frequency = np.logspace(0, 9, 361)
    crossing, dominant, second = 1e6, 100.0, 1e6
    gain = math.hypot(1, crossing / dominant) * math.hypot(1, crossing / second)
    loop = gain / ((1 + 1j * frequency / dominant) * (1 + 1j * frequency / second))
    margin = 180 - math.degrees(math.atan(crossing / dominant)) - math.degrees(math.atan(crossing / second))
    return frequency, loop, {"pm_deg": margin, "ugf_hz": crossing, "n_cross": 1, "gm_db": None}


def three_pole_loop():
    """Three poles at 1 MHz and A0 = 4: |T| = 1 where (1 + x^2)^1.5 = 4, and -180 deg at x = sqrt(3) where |T| = 1/2."""
    frequency = np.logspace(3, 9, 1201)
    pole, gain = 1e6, 4.0
    loop = gain / (1 + 1j * frequency / pole) ** 3
    ratio = math.sqrt(4 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(ratio))
    return frequency, loop, {"pm_deg": margin, "ugf_hz": ratio * pole, "n_cross": 1, "gm_db": 20 * math.log10(2)}


def two_crossing_loop():
    """Falls through 0 dB, peaks back above it and falls through again with less margin.

    Gain and phase are straight in log frequency between knots that lie on the grid, so
    interpolation gives exact answers: crossings at 10^(23/6), 10^5.25 (upward) and 10^6.25 Hz
    with 85, 67.5 and 25 deg of margin, and -180 deg at 10^(41/6) Hz, where the gain is -35/3 dB.
    """
    decades = np.linspace(0, 9, 181)
    gain = np.interp(decades, [0, 1, 3.5, 4, 5, 5.5, 6, 7, 9], [60, 60, 10, -5, -5, 5, 5, -15, -55])
    phase = np.interp(decades, [0, 1, 4, 5, 6, 6.5, 7, 9], [0, -10, -100, -100, -150, -160, -190, -250])
    loop = 10 ** (gain / 20) * np.exp(1j * np.radians(phase))
    return 10 ** decades, loop, {"pm_deg": 25.0, "ugf_hz": 10 ** (23 / 6), "n_cross": 3, "gm_db": 35 / 3}


# LOAD STEP

RIPPLE_PERIOD = 100e-9


def _ramps(time, knots):
    return np.interp(time, [t for t, _ in knots], [v for _, v in knots])


def load_step(flip=False, repeat=False, unloaded=False):
    """1 to 20 mA at 5 us and back at 12 us (midpoints of 10 ns edges), with a dip, a bounce and late ripple.

    After the rise vout falls 80 mV below 0.900 V, rings 20 mV above its settled 0.895 V and
    re-enters 1% of it for good 421 ns after the edge. After the fall it rises 60 mV above 0.895 V,
    rings 12 mV below its settled 0.900 V and re-enters for good after 300 ns. The last 1.4 us before
    the fall and the last 1.6 us before 20 us carry a ripple of 1 mV peak to peak. flip mirrors vout
    about 0.9 V, and repeat adds a second rise at 20 us, which must end the window after the fall.
    unloaded starts the run with no load and vout at 0.905 V until the 1 mA base load at 1 us, a level
    that must not be taken for the one before the rise.
    """
    rise, fall, end = 5e-6, 12e-6, 20e-6
    iload_knots = [(0, 1e-3), (rise - 5e-9, 1e-3), (rise + 5e-9, 20e-3), (fall - 5e-9, 20e-3), (fall + 5e-9, 1e-3), (end, 1e-3)]
    vout_knots = [
        (0, 0.900), (rise, 0.900), (rise + 20e-9, 0.820), (rise + 200e-9, 0.915), (rise + 600e-9, 0.895),
        (fall, 0.895), (fall + 20e-9, 0.955), (fall + 200e-9, 0.888), (fall + 600e-9, 0.900), (end, 0.900)]
    last = end
    if repeat:
        last = end + 10e-6
        iload_knots[-1:] = [(end - 5e-9, 1e-3), (end + 5e-9, 20e-3), (last, 20e-3)]
        vout_knots += [(end + 20e-9, 0.820), (end + 200e-9, 0.915), (end + 600e-9, 0.895), (last, 0.895)]
    if unloaded:
        iload_knots[:1] = [(0, 0.0), (1e-6 - 5e-9, 0.0), (1e-6 + 5e-9, 1e-3)]
        vout_knots[:1] = [(0, 0.905), (1e-6, 0.905), (1.5e-6, 0.900)]
    time = np.arange(0, last + 0.5e-9, 1e-9)
    iload = _ramps(time, iload_knots)
    vout = _ramps(time, vout_knots)

    for start, stop in ((rise, fall), (fall, end)):
        tail = (time >= stop - 0.2 * (stop - start)) & (time <= stop)
        vout[tail] += 0.5e-3 * np.sin(2 * np.pi * (time[tail] - start) / RIPPLE_PERIOD)
    if flip:
        vout = 1.8 - vout

    expected = {
        "undershoot_mv": 80.0, "overshoot_mv": 60.0,
        "bounce_mv": [20.0, 12.0], "recovery_us": [0.421, 0.300],
        "ripple_mv": [1.0, 1.0], "bounce_pct": [25.0, 20.0],
    }
    return {"time": time, "vout": vout, "iload": iload}, expected


def slow_step():
    """1 to 20 mA over 10 us from 5 us and back over 10 us from 30 us, sampled every 1 ns.

    Each 1 ns sample moves the load by less than 1e-4 of its span. On the rise vout dips 16 mV below
    0.900 V 300 ns after the edge starts, follows the load 4.5 mV low and settles at 0.8995 V. On the
    fall it peaks 10 mV above 0.8995 V 300 ns after the edge starts, follows 4 mV high and settles
    at 0.900 V. Both peaks lie well before the edges' midpoints, and neither is followed by a bounce.
    """
    time = np.arange(0, 55e-6 + 0.5e-9, 1e-9)
    iload = _ramps(time, [(0, 1e-3), (5e-6, 1e-3), (15e-6, 20e-3), (30e-6, 20e-3), (40e-6, 1e-3), (55e-6, 1e-3)])
    vout = _ramps(time, [
        (0, 0.900), (5e-6, 0.900), (5.3e-6, 0.884), (6e-6, 0.895), (15e-6, 0.895), (16e-6, 0.8995),
        (30e-6, 0.8995), (30.3e-6, 0.9095), (31e-6, 0.9035), (40e-6, 0.9035), (41e-6, 0.900), (55e-6, 0.900)])
    return {"time": time, "vout": vout, "iload": iload}, {"undershoot_mv": 16.0, "overshoot_mv": 10.0, "bounce_mv": [0.0, 0.0]}


def load_pulse(unsettled=False):
    """1 to 20 mA at 5 us and back after 200 ns (edge starts, 10 ns edges), sampled every 1 ns.

    vout stands at 0.902 V at 1 mA. It dips 100 mV on the rise and has recovered to 0.915 V when the
    load falls, then peaks at 1.042 V 30 ns later, 140 mV above its level, and settles back to 0.902 V
    by 7 us. unsettled leaves it 20 mV high to the end of the run.
    """
    rise, fall = 5e-6, 5.2e-6
    time = np.arange(0, 12e-6 + 0.5e-9, 1e-9)
    iload = _ramps(time, [(0, 1e-3), (rise, 1e-3), (rise + 10e-9, 20e-3), (fall, 20e-3), (fall + 10e-9, 1e-3), (time[-1], 1e-3)])
    final = 0.922 if unsettled else 0.902
    vout = _ramps(time, [(0, 0.902), (rise, 0.902), (rise + 20e-9, 0.802), (fall, 0.915), (fall + 30e-9, 1.042),
                         (7e-6, final), (time[-1], final)])
    return {"time": time, "vout": vout, "iload": iload}, {"pulse_overshoot_mv": 140.0, "pulse_release_mv": 13.0, "pulse_hold_ns": 200.0}


def step_train(dips=((1, 120.0), (4, 90.0)), peaks=((2, 70.0), (5, 110.0)), edges=13):
    """1 <-> 20 mA every 1 us from 3 us, ending on a 20 mA plateau, with dips and peaks of known size.

    The DC level is 0.902 V at 1 mA and 0.898 V at 20 mA. A rising edge k in dips pulls vout that far
    below 0.898 V for 50 ns, and a falling edge k in peaks lifts it that far above 0.902 V. Edges are
    numbered from 0, so the rises are the even ones.
    """
    first, light, heavy = 3e-6, 0.902, 0.898
    last = first + (edges - 1) * 1e-6
    time = np.arange(0, last + 5e-6 + 0.5e-9, 1e-9)
    knots, vout = [(0, 1e-3)], np.full_like(time, light)
    for index in range(edges):
        middle = first + index * 1e-6
        low, high = (1e-3, 20e-3) if index % 2 == 0 else (20e-3, 1e-3)
        knots += [(middle - 5e-9, low), (middle + 5e-9, high)]
        after = time >= middle
        vout[after] = heavy if index % 2 == 0 else light
    knots.append((time[-1], knots[-1][1]))
    for index, depth in dips:
        middle = first + index * 1e-6
        vout += np.interp(time, [middle, middle + 20e-9, middle + 70e-9, middle + 200e-9], [0, -depth, -depth, 0]) * 1e-3
    for index, height in peaks:
        middle = first + index * 1e-6
        vout += np.interp(time, [middle, middle + 20e-9, middle + 70e-9, middle + 200e-9], [0, height, height, 0]) * 1e-3
    expected = {"train_undershoot_mv": max(depth for _, depth in dips), "train_overshoot_mv": max(height for _, height in peaks),
                "train_edges": edges, "train_light_v": light, "train_heavy_v": heavy}
    return {"time": time, "vout": vout, "iload": _ramps(time, knots)}, expected


# START-UP

def start_up(order, trigger=2e-6, final=0.9, tau=1e-6, before=-3e-3):
    """A first-order or second-order (zeta 0.5) rise to final after EN's midpoint at trigger."""
    time = np.arange(0, 40e-6 + 0.5e-9, 2e-9)
    en = np.interp(time, [0, trigger - 5e-9, trigger + 5e-9, time[-1]], [0, 0, 1.2, 1.2])
    after = np.clip(time - trigger, 0, None)
    if order == 1:
        rise = 1 - np.exp(-after / tau)
    else:
        zeta, omega = 0.5, 1 / tau
        damped = omega * math.sqrt(1 - zeta ** 2)
        rise = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    vout = before + (final - before) * rise
    expected = {"vout_v": final, "vout_before_en_v": abs(before)}
    if order == 1:
        # 2% of final is reached when the remaining (final - before) e^(-t/tau) equals 0.02 final
        expected["t_settle_us"] = tau * math.log((final - before) / (0.02 * final)) * 1e6
        expected["overshoot_mv"] = 0.0
    else:
        expected["overshoot_mv"] = (final - before) * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) * 1e3
    return {"time": time, "vout": vout, "en": en}, expected


# DC STAIRCASE

def staircase():
    """Plateaus of 10 us in the order 0, 2 mA, 0.1 mA, 20 mA with 10 ns edges, each settling from a 5 mV kick."""
    levels = [(0.0, 0.905), (2e-3, 0.899), (0.1e-3, 0.903), (20e-3, 0.891)]
    quiescent = 80e-6
    time = np.arange(0, 40e-6 + 0.5e-9, 5e-9)
    knots = [(0.0, 0.0)]
    vout = np.zeros_like(time)
    for index, (current, volts) in enumerate(levels):
        start = index * 10e-6
        if index:
            knots += [(start - 5e-9, levels[index - 1][0]), (start + 5e-9, current)]
        inside = time >= start
        vout[inside] = volts - 5e-3 * np.exp(-(time[inside] - start) / 0.3e-6)
    knots.append((time[-1], levels[-1][0]))
    iload = _ramps(time, knots)
    expected = {"vout_v": [0.903, 0.899, 0.891], "load_reg_mv": 12.0, "vout_noload_v": 0.905, "iq_ua": 80.0}
    return {"time": time, "vout": vout, "iload": iload, "idd": quiescent + iload}, expected


# BIAS START-UP

def bias_start(by_enable, tau=1e-6, current=10e-6, ramp=10e-6):
    """iref rising as 1 - exp(-t/tau) after EN's midpoint or after VDD passes 5% of 1.2 V."""
    time = np.arange(0, 30e-6 + 0.5e-9, 5e-9)
    if by_enable:
        trigger = 2e-6
        control = np.interp(time, [0, trigger - 5e-9, trigger + 5e-9, time[-1]], [0, 0, 1.2, 1.2])
    else:
        ramp_start = 1e-6
        control = np.interp(time, [0, ramp_start, ramp_start + ramp, time[-1]], [0, 0, 1.2, 1.2])
        trigger = ramp_start + 0.05 * ramp
    iref = current * (1 - np.exp(-np.clip(time - trigger, 0, None) / tau))
    vectors = {"time": time, "iref": iref, ("en" if by_enable else "vdd"): control}
    return vectors, {"start_us": tau * math.log(10) * 1e6, "iref_ua": current * 1e6}


# NOISE

def flat_noise(density, low=1.0, high=1e7):
    frequency = np.logspace(math.log10(low), math.log10(high), 71)
    return frequency, np.full_like(frequency, density)
