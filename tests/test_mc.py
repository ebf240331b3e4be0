import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]

from kalreg import mc  # noqa: E402

FIGURE = mc.Figure("loop", "pm_deg", "Phase margin", "deg", low=45.0, at="iload=100u,2m")


def sample(root, name, text, post=True):
    folder = root / "spec" / "loop" / name
    folder.mkdir(parents=True)
    (folder / ("post.log" if post else "run.log")).write_text(text)


def test_statistics_and_failures(tmp_path):
    margins = [60.0, 50.0, 44.0, 70.0]
    for index, margin in enumerate(margins, 1):
        sample(tmp_path, f"typ_iload_2m_sample_{index}", f"# note\npm_deg = {margin}\nugf_hz = 1e6\n")
    sample(tmp_path, "fast_iload_2m_sample_1", "pm_deg = 10\n")
    record = mc.collect(tmp_path, FIGURE, "typ")
    stats = mc.summary(record)
    assert stats["count"] == 4
    assert stats["mean"] == pytest.approx(56.0)
    assert stats["sigma"] == pytest.approx(11.4310, abs=1e-3)
    assert (stats["least"], stats["greatest"]) == (44.0, 70.0)
    assert stats["failures"] == 1
    assert record.outside() == [44.0]


def test_upper_limit_counts_each_side():
    record = mc.Record(mc.Figure("dc_points", "vout_v", "Output", "V", low=0.864, high=0.936), "typ", [0.9, 0.94, 0.86, 0.9])
    assert sorted(record.outside()) == [0.86, 0.94]


def test_sample_without_figure_is_a_failure(tmp_path):
    sample(tmp_path, "typ_sample_1", "pm_deg = 60\n")
    sample(tmp_path, "typ_sample_2", "ngspice stopped\n")
    record = mc.collect(tmp_path, FIGURE, "typ")
    assert record.missing == ["typ_sample_2"]
    assert mc.summary(record)["failures"] == 1


def test_run_log_is_read_where_no_post_script_ran(tmp_path):
    sample(tmp_path, "typ_sample_1", "Doing analysis\npm_deg = 61.5\n", post=False)
    assert mc.collect(tmp_path, FIGURE, "typ").values == [61.5]


def test_corner_names_do_not_mix(tmp_path):
    sample(tmp_path, "slow_sample_1", "pm_deg = 50\n")
    sample(tmp_path, "slow_cold_sample_1", "pm_deg = 70\n")
    sample(tmp_path, "slow_cold_iload_2m_sample_1", "pm_deg = 80\n")
    assert mc.collect(tmp_path, FIGURE, "slow").values == [50.0]
    assert mc.collect(tmp_path, FIGURE, "slow_cold").values == [80.0, 70.0]


@pytest.mark.parametrize("text, words", [("pm_deg = abc\n", "does not end in a number"), ("pm_deg = nan\n", "is nan")])
def test_garbled_figure_fails(tmp_path, text, words):
    sample(tmp_path, "typ_sample_1", text)
    with pytest.raises(mc.MismatchError, match=words):
        mc.collect(tmp_path, FIGURE, "typ")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(mc.MismatchError, match="no runs of loop"):
        mc.collect(tmp_path, FIGURE, "typ")
    sample(tmp_path, "fast_sample_1", "pm_deg = 60\n")
    with pytest.raises(mc.MismatchError, match="no samples of loop at typ"):
        mc.collect(tmp_path, FIGURE, "typ")
