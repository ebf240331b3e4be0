import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import rawfile  # noqa: E402
import synthetic  # noqa: E402
from kalreg import curves  # noqa: E402


def write(root, bench, where, name, vectors, plotname="Transient Analysis"):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    return rawfile.write_raw(folder / name, vectors, plotname)


def make_run(root, corners=curves.CORNERS):
    step, _ = synthetic.load_step()
    dc, _ = synthetic.staircase()
    for corner in corners:
        write(root, "step", corner, "step.raw", step)
        write(root, "dc", corner, "dc.raw", dc)

    frequency, loop, _ = synthetic.two_pole_loop()
    for load, _ in curves.LOADS:
        write(root, "loop", f"typ_iload_{load}", "loop.raw", {"frequency": frequency + 0j, "tloop": loop}, "AC Analysis")
    vout = 0.1 * (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 1e7)
    write(root, "psrr", "typ_vdd_1.2", "psrr.raw", {"frequency": frequency + 0j, "vout": vout, "vdd": np.ones_like(vout)}, "AC Analysis")
    frequency, density = synthetic.flat_noise(50e-9)
    for name in ("noise_light.raw", "noise_heavy.raw"):
        write(root, "noise", "typ", name, {"frequency": frequency, "onoise_spectrum": density}, "Noise Spectral Density Curves")
    return root


def run(*arguments):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "kalreg.curves", *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def failure(done):
    assert done.returncode == 2
    message = done.stderr.strip()
    assert message.startswith("kalreg.curves: ") and "\n" not in message and "Traceback" not in message
    return message


def test_every_curve_is_drawn(tmp_path):
    out = tmp_path / "out"
    done = run(make_run(tmp_path / "run"), out, "--run", "synthetic")
    assert done.returncode == 0, done.stderr
    for name in curves.CURVES:
        picture = out / name
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 0 < picture.stat().st_size < curves.LARGEST


def test_missing_raw_file_fails(tmp_path):
    root = make_run(tmp_path / "run")
    (root / "spec" / "noise" / "typ" / "noise_heavy.raw").unlink()
    message = failure(run(root, tmp_path / "out", "--run", "synthetic"))
    assert "noise_heavy.raw is missing" in message
    assert not (tmp_path / "out").exists()


def test_missing_vector_fails(tmp_path):
    root = make_run(tmp_path / "run")
    frequency, _, _ = synthetic.two_pole_loop()
    write(root, "loop", "typ_iload_2m", "loop.raw", {"frequency": frequency + 0j, "tv": frequency + 1j}, "AC Analysis")
    assert "no vector tloop" in failure(run(root, tmp_path / "out", "--run", "synthetic"))


def test_empty_plot_fails(tmp_path):
    root = make_run(tmp_path / "run")
    write(root, "dc", "fast", "dc.raw", {"time": [0.0], "vout": [0.9], "iload": [0.0], "idd": [1e-4]})
    assert "too few to draw" in failure(run(root, tmp_path / "out", "--run", "synthetic"))


def test_absent_corner_fails_unless_left_out(tmp_path):
    root = make_run(tmp_path / "run", corners=("typ", "slow", "fast"))
    assert "slow_cold" in failure(run(root, tmp_path / "out", "--run", "synthetic"))
    done = run(root, tmp_path / "out", "--run", "synthetic", "--corners", "typ,slow,fast")
    assert done.returncode == 0, done.stderr


def test_unknown_corner_is_refused(tmp_path):
    done = run(make_run(tmp_path / "run"), tmp_path / "out", "--run", "synthetic", "--corners", "typ,slowcold")
    assert done.returncode == 2 and "--corners" in done.stderr
