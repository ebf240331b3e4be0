import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import rawfile  # noqa: E402
import synthetic  # noqa: E402
from kalreg import measure  # noqa: E402


def run(folder, *arguments):
    # One BLAS thread, as signoff runs post scripts, because numpy otherwise starts a thread on every core at import
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "kalreg.measure", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("# "):
            continue
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line: {line}"
        found.setdefault(name, []).append(float(value))
    return found


def failure(done):
    assert done.returncode == 2
    assert done.stdout == ""
    message = done.stderr.strip()
    assert message and "\n" not in message and "Traceback" not in message
    return message


# LOOP GAIN

def test_two_pole_margin():
    frequency, loop, expected = synthetic.two_pole_loop()
    margins = measure.phase_margin(frequency, loop)
    assert margins.pm_deg == pytest.approx(expected["pm_deg"], abs=0.05)
    assert margins.ugf_hz == pytest.approx(expected["ugf_hz"], rel=1e-3)
    assert margins.n_cross == 1
    assert margins.gm_db is None


def test_three_pole_margins():
    frequency, loop, expected = synthetic.three_pole_loop()
    margins = measure.phase_margin(frequency, loop)
    assert margins.pm_deg == pytest.approx(expected["pm_deg"], abs=0.05)
    assert margins.ugf_hz == pytest.approx(expected["ugf_hz"], rel=1e-3)
    assert margins.gm_db == pytest.approx(expected["gm_db"], abs=0.01)


def test_least_margin_over_every_crossing(tmp_path):
    frequency, loop, expected = synthetic.two_crossing_loop()
    rawfile.write_raw(tmp_path / "loop.raw", {"frequency": frequency + 0j, "tloop": loop}, "AC Analysis")
    found = figures(run(tmp_path, "loop", "loop.raw"))
    assert found["pm_deg"] == [pytest.approx(expected["pm_deg"], abs=1e-6)]
    assert found["ugf_hz"] == [pytest.approx(expected["ugf_hz"], rel=1e-5)]
    assert found["n_cross"] == [3]
    assert found["gm_db"] == [pytest.approx(expected["gm_db"], abs=1e-4)]


def test_loop_of_wrong_sign_fails():
    frequency, loop, _ = synthetic.two_pole_loop()
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin(frequency, -loop)


def _write_halves(folder, pulldown, pullup):
    for half, (frequency, loop) in (("pulldown", pulldown), ("pullup", pullup)):
        rawfile.write_raw(folder / f"path_{half}.raw", {"frequency": frequency + 0j, "tloop": loop}, "AC Analysis")


@pytest.mark.parametrize("weak_half", ["pulldown", "pullup"])
def test_path_loop_takes_the_weaker_half(tmp_path, weak_half):
    weak_frequency, weak_loop, weak = synthetic.three_pole_loop()
    strong_frequency, strong_loop, strong = synthetic.two_pole_loop()
    loops = {weak_half: (weak_frequency, weak_loop)}
    strong_half = "pullup" if weak_half == "pulldown" else "pulldown"
    loops[strong_half] = (strong_frequency, strong_loop)
    _write_halves(tmp_path, loops["pulldown"], loops["pullup"])

    found = figures(run(tmp_path, "path_loop", "path_pulldown.raw", "path_pullup.raw"))
    assert found[f"pm_{weak_half}_deg"] == [pytest.approx(weak["pm_deg"], abs=0.05)]
    assert found[f"pm_{strong_half}_deg"] == [pytest.approx(strong["pm_deg"], abs=0.05)]
    assert found[f"ugf_{weak_half}_hz"] == [pytest.approx(weak["ugf_hz"], rel=1e-3)]
    assert found[f"ugf_{strong_half}_hz"] == [pytest.approx(strong["ugf_hz"], rel=1e-3)]
    assert found["pm_on_deg"] == [pytest.approx(weak["pm_deg"], abs=0.05)]


def test_path_loop_least_over_every_crossing(tmp_path):
    frequency, loop, expected = synthetic.two_crossing_loop()
    _write_halves(tmp_path, synthetic.two_pole_loop()[:2], (frequency, loop))
    found = figures(run(tmp_path, "path_loop"))
    assert found["pm_pullup_deg"] == [pytest.approx(expected["pm_deg"], abs=1e-6)]
    assert found["n_cross_pullup"] == [3]
    assert found["pm_on_deg"] == [pytest.approx(expected["pm_deg"], abs=1e-6)]


@pytest.mark.parametrize("spoil, words", [
    (lambda loop: -loop, "pullup half on: loop gain phase"),
    (lambda loop: loop / 1e6, "pullup half on: loop gain never crosses 0 dB"),
])
def test_path_loop_without_a_margin_fails(tmp_path, spoil, words):
    frequency, loop, _ = synthetic.two_pole_loop()
    _write_halves(tmp_path, (frequency, loop), (frequency, spoil(loop)))
    assert words in failure(run(tmp_path, "path_loop"))


def test_path_loop_missing_half_fails(tmp_path):
    frequency, loop, _ = synthetic.two_pole_loop()
    rawfile.write_raw(tmp_path / "path_pulldown.raw", {"frequency": frequency + 0j, "tloop": loop}, "AC Analysis")
    message = failure(run(tmp_path, "path_loop"))
    assert "cannot read" in message and "path_pullup.raw" in message


# LOAD STEP

@pytest.mark.parametrize("binary", [True, False])
def test_step_figures(tmp_path, binary):
    vectors, expected = synthetic.load_step()
    rawfile.write_raw(tmp_path / "step.raw", vectors, binary=binary)
    found = figures(run(tmp_path, "step"))
    assert found["undershoot_mv"] == [pytest.approx(expected["undershoot_mv"], abs=0.01)]
    assert found["overshoot_mv"] == [pytest.approx(expected["overshoot_mv"], abs=0.01)]
    assert found["bounce_mv"] == pytest.approx(expected["bounce_mv"], abs=0.01)
    assert found["recovery_us"] == pytest.approx(expected["recovery_us"], abs=0.002)
    assert found["ripple_mv"] == pytest.approx(expected["ripple_mv"], abs=0.01)
    assert found["bounce_pct"] == pytest.approx(expected["bounce_pct"], abs=0.05)


def test_second_step_ends_the_window():
    vectors, expected = synthetic.load_step(repeat=True)
    found = measure.droop(vectors["time"], vectors["vout"], vectors["iload"])
    assert found["overshoot_mv"] == pytest.approx(expected["overshoot_mv"], abs=0.01)
    assert found["bounce_mv"] == pytest.approx(expected["bounce_mv"], abs=0.01)
    assert found["recovery_us"] == pytest.approx(expected["recovery_us"], abs=0.002)


def test_step_level_is_taken_on_the_base_load():
    vectors, expected = synthetic.load_step(unloaded=True)
    found = measure.droop(vectors["time"], vectors["vout"], vectors["iload"])
    assert found["undershoot_mv"] == pytest.approx(expected["undershoot_mv"], abs=0.01)
    assert found["overshoot_mv"] == pytest.approx(expected["overshoot_mv"], abs=0.01)


def test_slow_edge_peaks_before_its_midpoint():
    vectors, expected = synthetic.slow_step()
    found = measure.droop(vectors["time"], vectors["vout"], vectors["iload"])
    assert found["undershoot_mv"] == pytest.approx(expected["undershoot_mv"], abs=0.01)
    assert found["overshoot_mv"] == pytest.approx(expected["overshoot_mv"], abs=0.01)
    assert found["bounce_mv"] == pytest.approx(expected["bounce_mv"], abs=0.01)


def test_flipped_step_differs():
    vectors, expected = synthetic.load_step(flip=True)
    found = measure.droop(vectors["time"], vectors["vout"], vectors["iload"])
    # The mirrored dip lies above 0.9 V, so only the mirrored bounce (15 mV) counts as undershoot.
    assert found["undershoot_mv"] == pytest.approx(15.0, abs=0.01)
    assert found["overshoot_mv"] == pytest.approx(7.0, abs=0.01)
    assert found["bounce_mv"] != pytest.approx(expected["bounce_mv"], abs=1)


def test_step_with_load_current_of_wrong_sign_fails(tmp_path):
    vectors, _ = synthetic.load_step()
    vectors["iload"] = -vectors["iload"]
    rawfile.write_raw(tmp_path / "step.raw", vectors)
    assert "falls before it rises" in failure(run(tmp_path, "step"))


# STEP TRAIN

@pytest.mark.parametrize("command, make", [("step_train", synthetic.step_train), ("step_pulse", synthetic.load_pulse)])
def test_train_and_pulse_figures(tmp_path, command, make):
    vectors, expected = make()
    rawfile.write_raw(tmp_path / f"{command}.raw", vectors)
    found = figures(run(tmp_path, command))
    for name, value in expected.items():
        assert found[name] == [pytest.approx(value, abs=0.01)]


def test_step_train_worst_edge_in_both_orders():
    for dips, peaks in ((((0, 40.0), (6, 130.0)), ((1, 20.0), (9, 60.0))), (((0, 130.0), (6, 40.0)), ((1, 60.0), (9, 20.0)))):
        vectors, _ = synthetic.step_train(dips=dips, peaks=peaks)
        found = measure.train(vectors["time"], vectors["vout"], vectors["iload"])
        assert found["undershoot_mv"] == pytest.approx(130.0, abs=0.01)
        assert found["overshoot_mv"] == pytest.approx(60.0, abs=0.01)


def test_step_train_dip_counts_below_and_not_above():
    vectors, _ = synthetic.step_train(dips=((2, 0.0),), peaks=((3, 0.0),))
    vectors["vout"] = 1.8 - vectors["vout"]
    found = measure.train(vectors["time"], vectors["vout"], vectors["iload"])
    # mirrored about 0.9 V the light level sits below the heavy one, so every edge now moves 4 mV the other way
    assert found["undershoot_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["overshoot_mv"] == pytest.approx(4.0, abs=0.01)


def test_step_train_too_short_fails(tmp_path):
    vectors, _ = synthetic.step_train(edges=7)
    rawfile.write_raw(tmp_path / "step_train.raw", vectors)
    assert "need at least 12" in failure(run(tmp_path, "step_train"))


def test_step_train_ending_light_fails():
    vectors, _ = synthetic.step_train(edges=12)
    with pytest.raises(measure.MeasureError, match="heavy-load plateau"):
        measure.train(vectors["time"], vectors["vout"], vectors["iload"])


# LOAD PULSE

def test_step_pulse_unsettled_fails():
    vectors, _ = synthetic.load_pulse(unsettled=True)
    with pytest.raises(measure.MeasureError, match="does not settle back"):
        measure.pulse(vectors["time"], vectors["vout"], vectors["iload"])


def test_step_pulse_needs_one_pulse():
    vectors, _ = synthetic.step_train()
    with pytest.raises(measure.MeasureError, match="not one pulse"):
        measure.pulse(vectors["time"], vectors["vout"], vectors["iload"])


# WORST-CASE PICKS

def test_worst_pick_in_both_orders():
    pairs = [("typ", 52.0), ("slow", 47.5), ("fast", 61.0), ("fast_cold", 49.0)]
    for order in (pairs, pairs[::-1]):
        assert measure.worst(order) == ("slow", 47.5)
        assert measure.worst(order, greatest=True) == ("fast", 61.0)
    tied = [("slow", 3.0), ("fast", 3.0)]
    assert measure.worst(tied) == measure.worst(tied[::-1]) == ("fast", 3.0)


# START-UP

def test_startup_figures(tmp_path):
    light, light_expected = synthetic.start_up(order=1)
    heavy, heavy_expected = synthetic.start_up(order=2)
    for name, vectors in (("startup_light.raw", light), ("startup_heavy.raw", heavy)):
        rawfile.write_raw(tmp_path / name, vectors)
    off_time = np.linspace(0, 0.9e-6, 91)
    off = {"time": off_time, "vout": -0.0042 + 0.01 * np.exp(-off_time / 50e-9), "en": np.zeros_like(off_time)}
    rawfile.write_raw(tmp_path / "startup_off.raw", off)

    found = figures(run(tmp_path, "startup"))
    assert found["vout_v"] == pytest.approx([0.9, 0.9], abs=1e-6)
    assert found["t_settle_us"][0] == pytest.approx(light_expected["t_settle_us"], abs=0.005)
    assert found["overshoot_mv"] == pytest.approx([0.0, heavy_expected["overshoot_mv"]], abs=0.05)
    assert found["vout_before_en_v"] == pytest.approx([0.0042, 0.003, 0.003], abs=2e-6)


def test_startup_needs_the_disabled_run_last(tmp_path):
    light, _ = synthetic.start_up(order=1)
    for name in ("startup_light.raw", "startup_heavy.raw", "startup_off.raw"):
        rawfile.write_raw(tmp_path / name, light)
    assert "EN low throughout" in failure(run(tmp_path, "startup"))


def test_supply_ramp_figures(tmp_path):
    ramp, expected = synthetic.start_up(order=2, trigger=1.5e-6)
    del ramp["en"]
    ramp["vdd"] = np.interp(ramp["time"], [0, 1e-6, 11e-6], [0, 0, 1.2])
    assert measure.first_above(ramp["time"], ramp["vdd"]) == pytest.approx(1.5e-6, abs=1e-12)
    rawfile.write_raw(tmp_path / "ramp.raw", ramp)

    found = figures(run(tmp_path, "ramp", "ramp.raw"))
    assert found["ramp_vout_v"] == [pytest.approx(0.9, abs=1e-6)]
    # zeta 0.5, tau 1 us: past the first peak at 3.63 us, inside the 2% envelope at 8.1 us
    assert 3.63 < found["ramp_settle_us"][0] < 8.1
    assert found["ramp_overshoot_mv"] == [pytest.approx(expected["overshoot_mv"], abs=0.05)]
    assert found["ramp_overshoot_mv"][0] > 1.0


def test_bias_start(tmp_path):
    enable, expected = synthetic.bias_start(by_enable=True)
    ramp, _ = synthetic.bias_start(by_enable=False, ramp=1e-6)
    slow_ramp, slow_expected = synthetic.bias_start(by_enable=False, tau=3e-6)
    rawfile.write_raw(tmp_path / "bias_en.raw", enable)
    rawfile.write_raw(tmp_path / "bias_ramp.raw", ramp)
    rawfile.write_raw(tmp_path / "bias_ramp10.raw", slow_ramp)
    found = figures(run(tmp_path, "bias"))
    assert found["start_us"] == pytest.approx([expected["start_us"]] * 2, abs=0.005)
    assert found["start_ramp10_us"] == [pytest.approx(slow_expected["start_us"], abs=0.005)]
    assert found["iref_ua"] == [pytest.approx(expected["iref_ua"], rel=1e-6)]


def test_aux_idle_current(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    vout = np.interp(time, [0, 2e-6, 10e-6], [0.9, 0.9, 0.9 + 0.4e-3 * 8])
    ipg = np.where(time < 2.5e-6, 1e-6, 20e-9)
    rawfile.write_raw(tmp_path / "aux.raw", {"time": time, "ipg": ipg, "vout": vout})
    assert figures(run(tmp_path, "aux"))["idle_na"] == [pytest.approx(20.0)]


# DC

def test_plateaus_and_load_regulation(tmp_path):
    vectors, expected = synthetic.staircase()
    found = measure.plateaus(vectors["time"], vectors["vout"], vectors["iload"], vectors["idd"])
    assert [plateau.level for plateau in found] == pytest.approx([0, 0.1e-3, 2e-3, 20e-3], abs=1e-9)
    assert measure.load_regulation([0.903, 0.891, 0.899]) == pytest.approx(12.0)

    rawfile.write_raw(tmp_path / "dc.raw", vectors)
    printed = figures(run(tmp_path, "dc", "dc.raw"))
    assert printed["vout_v"] == pytest.approx(expected["vout_v"], abs=1e-6)
    assert printed["load_reg_mv"] == [pytest.approx(expected["load_reg_mv"], abs=1e-3)]
    assert printed["vout_noload_v"] == [pytest.approx(expected["vout_noload_v"], abs=1e-6)]
    assert printed["iq_ua"] == [pytest.approx(expected["iq_ua"], abs=1e-3)]


def test_dc_without_zero_load_fails(tmp_path):
    vectors, _ = synthetic.staircase()
    vectors["iload"] = vectors["iload"] + 1e-3
    rawfile.write_raw(tmp_path / "dc.raw", vectors)
    assert "zero load" in failure(run(tmp_path, "dc"))


# SPECTRA

def test_flat_noise(tmp_path):
    frequency, density = synthetic.flat_noise(50e-9)
    assert measure.integrated_noise(frequency, density) == pytest.approx(50e-9 * math.sqrt(1e6 - 10), rel=1e-9)
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.integrated_noise(frequency[frequency > 100], density[frequency > 100])

    for name, level in (("noise_light.raw", 20e-9), ("noise_heavy.raw", 100e-9)):
        rawfile.write_raw(tmp_path / name, {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, level)},
                          "Noise Spectral Density Curves")
    found = figures(run(tmp_path, "noise"))
    assert found["vn_uvrms"] == pytest.approx([20e-3 * math.sqrt(1e6 - 10), 100e-3 * math.sqrt(1e6 - 10)], rel=1e-9)


def test_gain_and_psrr(tmp_path):
    frequency = np.logspace(0, 9, 721)
    response = 10 / (1 + 1j * frequency / 1e5)
    gain, corner = measure.bandwidth(frequency, response)
    assert gain == pytest.approx(20, abs=1e-6)
    assert corner == pytest.approx(1e5 * math.sqrt(10 ** 0.3 - 1), rel=2e-3)
    assert measure.gain_at(frequency, response, 1e6) == pytest.approx(20 - 10 * math.log10(101), abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(frequency, response, 2e9)

    vdd = np.full_like(response, 2.0)
    rawfile.write_raw(tmp_path / "psrr.raw", {"frequency": frequency + 0j, "vout": vdd * 0.05, "vdd": vdd}, "AC Analysis")
    assert figures(run(tmp_path, "psrr"))["psrr_db"] == [pytest.approx(-20 * math.log10(0.05), abs=1e-4)]


# BROKEN INPUT

def _truncated(folder):
    vectors, _ = synthetic.load_step()
    path = rawfile.write_raw(folder / "step.raw", vectors)
    path.write_bytes(path.read_bytes()[:-800])


def _truncated_ascii(folder):
    vectors, _ = synthetic.load_step()
    path = rawfile.write_raw(folder / "step.raw", vectors, binary=False)
    path.write_text(path.read_text()[:-5000])


def _garbled_number(folder):
    vectors, _ = synthetic.load_step()
    path = rawfile.write_raw(folder / "step.raw", vectors, binary=False)
    lines = path.read_text().split("\n")
    lines[40] = "\t8.2O0000000000000e-01"
    path.write_text("\n".join(lines))


def _garbled_header(folder):
    vectors, _ = synthetic.load_step()
    path = rawfile.write_raw(folder / "step.raw", vectors)
    path.write_bytes(path.read_bytes().replace(b"No. Points: ", b"No. Points: x", 1))


def _empty(folder):
    (folder / "step.raw").write_bytes(b"")


def _missing_vector(folder):
    vectors, _ = synthetic.load_step()
    del vectors["iload"]
    rawfile.write_raw(folder / "step.raw", vectors)


@pytest.mark.parametrize("spoil, words", [
    (_truncated, "truncated"), (_truncated_ascii, "truncated"), (_garbled_number, "not a number"),
    (_garbled_header, "not a count"), (_empty, "empty"), (lambda folder: None, "cannot read"),
    (_missing_vector, "no vector iload"),
])
def test_broken_raw_file_fails(tmp_path, spoil, words):
    spoil(tmp_path)
    assert words in failure(run(tmp_path, "step"))


# NGSPICE OUTPUT

DECK = """* raw reader check
V1 a 0 dc 0 pulse(0 1 1n 1n 1n 5n 10n) ac 1
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 0.1n 50n
let vout = v(b)
write {folder}/tran.raw vout v(a)
set filetype=ascii
write {folder}/tran_ascii.raw vout v(a)
ac dec 10 1k 1g
write {folder}/ac_ascii.raw v(b)
set filetype=binary
write {folder}/ac.raw v(b)
.endc
.end
"""


def test_reader_on_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the raw reader"
    (tmp_path / "check.sp").write_text(DECK.format(folder=tmp_path))
    subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path, capture_output=True, timeout=120, check=True)

    tran, tran_ascii = measure.read_raw(tmp_path / "tran.raw"), measure.read_raw(tmp_path / "tran_ascii.raw")
    assert tran.names == ["time", "v(vout)", "v(a)"] and not tran.complex
    assert tran.points == len(tran.get("time")) > 100
    assert tran.get("time")[-1] == pytest.approx(50e-9)
    assert tran.get("vout") == pytest.approx(tran_ascii.get("vout"), abs=1e-12)
    assert tran.get("a").max() == pytest.approx(1.0)

    ac, ac_ascii = measure.read_raw(tmp_path / "ac.raw"), measure.read_raw(tmp_path / "ac_ascii.raw")
    assert ac.complex and ac.get("frequency").dtype == float
    assert ac.get("frequency")[[0, -1]] == pytest.approx([1e3, 1e9])
    expected = 1 / (1 + 1j * 2 * np.pi * ac.get("frequency") * 1e-9)
    assert np.abs(ac.get("b") - expected).max() < 1e-9
    assert np.abs(ac_ascii.get("b") - expected).max() < 1e-9


def test_flat_regulator_matches_the_top_level():
    def instances(text, start=None):
        lines = text.splitlines()
        if start:
            lines = lines[next(i for i, line in enumerate(lines) if line.startswith(start)) + 1:]
            lines = lines[:next(i for i, line in enumerate(lines) if line.startswith(".ends"))]
        return [line.split() for line in lines if line.startswith("X")]

    top = instances((ROOT / "cells/kalreg.spice").read_text(), ".subckt kalreg ")
    flat = instances((ROOT / "benches/regulator_flat.spice").read_text())
    rename = {"VDD": "vdd", "VSS": "0", "VREF": "vref", "EN": "en", "VOUT": "vout"}
    assert [[rename.get(word, word.lower()) for word in line] for line in top] == [[word.lower() for word in line] for line in flat]
