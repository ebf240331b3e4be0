import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT)]

from kalreg import edges  # noqa: E402

SLOW_EDGE = edges.Case("1m", "20m", "100n")
CORNERS = ["typ", "slow"]


def printed(name):
    return (CASES / name).read_text()


# READING

def test_reads_the_printed_line():
    found = edges.read_printed(printed("edges_printed.log"), SLOW_EDGE, "slow")
    assert found == {"undershoot_mv": 172.18, "overshoot_mv": 98.52, "bounce_pct": 15.888}
    assert edges.netlist(printed("edges_printed.log")) == "extracted"


def test_line_of_another_run_fails():
    with pytest.raises(edges.EdgeError, match="not for typ"):
        edges.read_printed(printed("edges_printed.log"), SLOW_EDGE, "typ")
    with pytest.raises(edges.EdgeError, match="not for slow"):
        edges.read_printed(printed("edges_printed.log"), edges.Case("1m", "20m", "10n"), "slow")


@pytest.mark.parametrize("name, words", [
    ("edges_no_overshoot.log", "no overshoot_mv"),
    ("edges_failed_post.log", "no undershoot_mv, overshoot_mv, bounce_pct"),
])
def test_missing_figure_fails(name, words):
    with pytest.raises(edges.EdgeError, match=words):
        edges.read_printed(printed(name), SLOW_EDGE, "slow")


def test_garbled_value_fails():
    text = printed("edges_printed.log").replace("overshoot_mv=98.52", "overshoot_mv=9x8.52")
    with pytest.raises(edges.EdgeError, match="neither a number nor a range"):
        edges.read_printed(text, SLOW_EDGE, "slow")


def test_no_line_fails():
    with pytest.raises(edges.EdgeError, match="0 lines for bench step_edge"):
        edges.read_printed("Not a sign-off. Schematic of kalreg_core; runs in x\n", SLOW_EDGE, "slow")


def _store(out, case, corner, log, status):
    _, log_path, status_path = edges.paths(out, case, corner)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    log_path.write_text(log)
    if status is not None:
        status_path.write_text(f"{status}\n")


def test_collect_lists_every_failed_run(tmp_path):
    good, failed, missing = edges.Case("1m", "20m", "100n"), edges.Case("1m", "20m", "1u"), edges.Case("1m", "20m", "3u")
    _store(tmp_path, good, "slow", printed("edges_printed.log"), 0)
    _store(tmp_path, failed, "slow", printed("edges_printed.log").replace("edge=100n", "edge=1u"), 1)
    _store(tmp_path, missing, "slow", "", None)
    with pytest.raises(edges.EdgeError) as error:
        edges.collect(tmp_path, [(good, "slow"), (failed, "slow"), (missing, "slow")])
    message = str(error.value)
    assert message.startswith("2 of 3 runs gave no figures")
    assert "1 us edges at slow: signoff sim exited with 1" in message
    assert "3 us edges at slow: no run" in message

    results, netlists = edges.collect(tmp_path, [(good, "slow")])
    assert results[(good, "slow")]["undershoot_mv"] == 172.18
    assert netlists == {"extracted"}


# CASES AND COMMANDS

def test_numbers_and_titles():
    assert edges.spice_number("100u") == pytest.approx(1e-4)
    assert edges.spice_number("10n") == pytest.approx(1e-8)
    assert edges.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(edges.EdgeError):
        edges.spice_number("10x")
    assert edges.Case("100u", "5m", "10n").title == "0.1 <-> 5 mA, 10 ns edges"
    assert edges.Case("1m", "20m", "10u").title == "1 <-> 20 mA, 10 us edges"


def test_cases_cover_the_sweep_and_every_other_pair():
    chosen = edges.cases()
    swept = [case for case in chosen if case.swept]
    pairs = [(case.ilo, case.ihi) for case in chosen if not case.swept]
    assert [case.edge for case in swept] == ["10n", "30n", "100n", "300n", "1u", "3u", "10u"]
    assert pairs == [("100u", "1m"), ("100u", "5m"), ("100u", "20m"), ("1m", "5m"), ("5m", "20m")]
    assert all(case.edge == "10n" for case in chosen if not case.swept)


def test_command_sets_every_parameter(tmp_path):
    words = edges.command(edges.Case("100u", "5m", "10n"), "fast", tmp_path / "run")
    assert words[:4] == ["signoff", "sim", "signoff/kalreg.toml", "step_edge"]
    text = " ".join(words)
    assert "--corner fast" in text and "-j 1" in text and "--samples 0" in text
    assert "--at ilo=100u --at ihi=5m --at edge=10n" in text
    assert "--schematic" not in text
    assert edges.command(edges.Case("1m", "20m", "10n"), "typ", tmp_path, schematic=True)[-1] == "--schematic"


# REPORT

def _results():
    sweep = [edges.Case("1m", "20m", edge) for edge in ("10n", "100n")]
    pair = edges.Case("100u", "1m", "10n")
    results = {
        (sweep[0], "typ"): {"undershoot_mv": 114.8, "overshoot_mv": 113.7, "bounce_pct": 9.8},
        (sweep[0], "slow"): {"undershoot_mv": 150.0, "overshoot_mv": 149.9, "bounce_pct": 12.0},
        (sweep[1], "typ"): {"undershoot_mv": 151.2, "overshoot_mv": 190.0, "bounce_pct": 7.5},
        (sweep[1], "slow"): {"undershoot_mv": 172.2, "overshoot_mv": 120.0, "bounce_pct": 2.8},
        (pair, "typ"): {"undershoot_mv": 40.0, "overshoot_mv": 35.0, "bounce_pct": 3.0},
        (pair, "slow"): {"undershoot_mv": 45.0, "overshoot_mv": 155.5, "bounce_pct": 4.0},
    }
    return sweep + [pair], results


def test_every_figure_over_the_limit_is_listed():
    chosen, results = _results()
    assert edges.over_limit(results, chosen, CORNERS) == [
        "Undershoot, 1 <-> 20 mA, 100 ns edges, typ: 151.2 mV",
        "Overshoot, 1 <-> 20 mA, 100 ns edges, typ: 190.0 mV",
        "Undershoot, 1 <-> 20 mA, 100 ns edges, slow: 172.2 mV",
        "Overshoot, 0.1 <-> 1 mA, 10 ns edges, slow: 155.5 mV",
    ]


def test_report_tables_and_list(tmp_path):
    chosen, results = _results()
    text = edges.report(results, chosen, CORNERS, "case run", {"extracted"}, tmp_path / "edges.png")
    lines = text.splitlines()
    assert lines[3].startswith(".. This file is generated by kalreg/edges.py")
    assert "Run: case run." in text and "from its extraction" in text
    table = lines.index(".. list-table:: 1 <-> 20 mA, 100 ns edges")
    assert lines[table + 7:table + 11] == ["   * - typ", "     - 151.2", "     - 190.0", "     - 7.5"]
    assert "- Undershoot, 1 <-> 20 mA, 100 ns edges, slow: 172.2 mV" in lines
    assert "- Overshoot, 0.1 <-> 1 mA, 10 ns edges, slow: 155.5 mV" in lines
    assert not any("150.0 mV" in line or "149.9 mV" in line for line in lines)


def test_report_without_a_miss_says_so(tmp_path):
    chosen, results = _results()
    calm = {key: {**value, "undershoot_mv": 100.0, "overshoot_mv": 90.0} for key, value in results.items()}
    text = edges.report(calm, chosen, CORNERS, "case run", {"schematic"}, tmp_path / "edges.png")
    assert "No undershoot or overshoot exceeds the limit in this run." in text
    assert "from its schematic" in text


def test_report_only_run_writes_both_files(tmp_path):
    out, doc = tmp_path / "runs", tmp_path / "doc" / "edges.rst"
    case = edges.Case("1m", "20m", "100n")
    _store(out, case, "slow", printed("edges_printed.log"), 0)
    arguments = ["--run", "case run", "--out", str(out), "--doc", str(doc), "--corner", "slow", "--edge", "100n",
                 "--pairs", "none", "--report-only"]
    assert edges.main(arguments) == 0
    assert "- Undershoot, 1 <-> 20 mA, 100 ns edges, slow: 172.2 mV" in doc.read_text()
    header = doc.with_suffix(".png").read_bytes()[:24]
    width, height = struct.unpack(">II", header[16:24])
    assert (width, height) == (700, 450)


def test_report_only_run_without_a_figure_fails(tmp_path, capsys):
    out, doc = tmp_path / "runs", tmp_path / "doc" / "edges.rst"
    _store(out, edges.Case("1m", "20m", "100n"), "slow", printed("edges_no_overshoot.log"), 0)
    arguments = ["--run", "case run", "--out", str(out), "--doc", str(doc), "--corner", "slow", "--edge", "100n",
                 "--pairs", "none", "--report-only"]
    assert edges.main(arguments) == 2
    assert "no overshoot_mv" in capsys.readouterr().err
    assert not doc.exists() and not doc.with_suffix(".png").exists()


@pytest.mark.parametrize("program, code", [(["cat", str(CASES / "edges_printed.log")], 0), (["false"], 2),
                                            (["cat", str(CASES / "edges_failed_post.log")], 2), (["no-such-program"], 2)])
def test_runs_that_fail_make_the_driver_fail(tmp_path, monkeypatch, program, code):
    monkeypatch.setattr(edges, "command", lambda *arguments: program)
    doc = tmp_path / "doc" / "edges.rst"
    arguments = ["--run", "case run", "--out", str(tmp_path / "runs"), "--doc", str(doc), "--corner", "slow",
                 "--edge", "100n", "--pairs", "none", "--jobs", "1"]
    assert edges.main(arguments) == code
    assert doc.exists() == (code == 0)
