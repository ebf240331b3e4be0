import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tests" / "cases")]

import rule_cases as cases  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"
LINE = re.compile(r"(\S+)\s+.+?: (.+)")
JUDGED = re.compile(r"(?:(?:worst|smallest) (\d+\.\d{3}) um|no [^,]+)(?:, limit \S+ um)?, violations (\d+), (pass|FAIL)")


def run(gds, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def report(done):
    """Map each rule to (figure or None, violations) from the printed lines; None when not judged."""
    assert done.returncode in (0, 1), done.stderr
    found = {}
    for line in done.stdout.splitlines():
        matched = LINE.fullmatch(line)
        assert matched, f"stray output line: {line}"
        rule, verdict = matched.groups()
        if verdict.endswith("not judged"):
            found[rule] = None
            continue
        judged = JUDGED.fullmatch(verdict)
        assert judged, f"unparsed verdict: {line}"
        figure, violations, status = judged.groups()
        assert (status == "pass") == (violations == "0")
        found[rule] = (None if figure is None else float(figure), int(violations))
    assert set(found) == {"LU.b", *cases.SPACING_RULES}
    return found


def failure(done, words):
    assert done.returncode == 2
    assert done.stdout == ""
    message = done.stderr.strip()
    assert message and "\n" not in message and "Traceback" not in message
    assert words in message
    return message


def check(found, expected):
    for rule, (figure, violations) in expected.items():
        assert found[rule] is not None, f"{rule} not judged"
        assert found[rule][1] == violations, rule
        if figure is None:
            assert found[rule][0] is None, rule
        else:
            assert found[rule][0] == pytest.approx(figure, abs=5e-4), rule


# LU.B

@pytest.mark.parametrize("make, argument", [
    (cases.tie_in_line, 19.9),
    (cases.tie_in_line, 20.1),
    (cases.tie_diagonal, 1.0),
    (cases.tie_diagonal, 1.005),
    (cases.tie_both_ends, 39.8),
    (cases.tie_both_ends, 40.2),
])
def test_tie_distance(tmp_path, make, argument):
    boxes, (worst, violations) = make(argument)
    done = run(cases.draw(tmp_path / "case.gds", boxes))
    found = report(done)
    check(found, {"LU.b": (worst, violations)})
    assert done.returncode == (1 if violations else 0)
    assert found["M1.e"] == (None, 0) and found["M2.e"] is None and found["TM2.bR"] is None


def test_tie_in_child_cell_and_wells_ignored(tmp_path):
    boxes, expected, child = cases.tie_and_wells()
    done = run(cases.draw(tmp_path / "case.gds", boxes, child))
    check(report(done), {"LU.b": expected})
    assert done.returncode == 0


def test_no_tie_fails(tmp_path):
    failure(run(cases.draw(tmp_path / "case.gds", cases.no_tie())), "no substrate tie")


# WIDE-LINE SPACING

@pytest.mark.parametrize("kind", ["at_limit", "under_limit", "both_wide", "narrow", "short_run"])
@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "TopMetal2"])
def test_wide_spacing(tmp_path, layer, kind):
    boxes, expected = cases.spacing_case(layer, kind)
    done = run(cases.draw(tmp_path / "case.gds", boxes + cases.background()))
    found = report(done)
    check(found, expected)
    check(found, {"LU.b": (4.0, 0)})
    others = [rule for rule in cases.SPACING_RULES if rule not in expected and found[rule] is not None]
    assert all(found[rule][1] == 0 for rule in others)
    assert done.returncode == (1 if kind in ("under_limit", "both_wide") else 0)


@pytest.mark.parametrize("space", [0.6, 0.599])
@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_very_wide_spacing(tmp_path, layer, space):
    boxes, expected = cases.very_wide_case(layer, space)
    done = run(cases.draw(tmp_path / "case.gds", boxes + cases.background()))
    check(report(done), expected)
    assert done.returncode == (0 if space >= 0.6 else 1)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_very_wide_at_threshold(tmp_path, layer):
    boxes, expected = cases.very_wide_at_threshold(layer)
    done = run(cases.draw(tmp_path / "case.gds", boxes + cases.background()))
    check(report(done), expected)
    assert done.returncode == 0


# INPUTS

def test_missing_file(tmp_path):
    failure(run(tmp_path / "absent.gds"), "cannot read")


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    failure(run(path), "cannot read")


def test_truncated_file(tmp_path):
    boxes, _ = cases.tie_in_line(19.9)
    path = cases.draw(tmp_path / "case.gds", boxes)
    path.write_bytes(path.read_bytes()[:-40])
    failure(run(path), "cannot read")


def test_missing_activ(tmp_path):
    boxes = [("Metal1", 0, 0, 5, 0.2)]
    failure(run(cases.draw(tmp_path / "case.gds", boxes)), "Activ (1/0) has no shapes")


def test_missing_metal1(tmp_path):
    boxes, _ = cases.tie_in_line(19.9)
    boxes = [box for box in boxes if box[0] != "Metal1"]
    failure(run(cases.draw(tmp_path / "case.gds", boxes)), "Metal1 (8/0) has no shapes")


def test_top_cell_choice(tmp_path):
    boxes, _ = cases.tie_in_line(20.1)
    path = cases.draw(tmp_path / "case.gds", boxes, extra_top="OTHER")
    failure(run(path), "2 top cells (OTHER, TOP)")
    failure(run(path, "--cell", "NOPE"), "no cell NOPE")
    check(report(run(path, "--cell", "TOP")), {"LU.b": (20.1, 1)})
