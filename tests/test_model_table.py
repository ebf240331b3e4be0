import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT)]

from kalreg import model_table  # noqa: E402

LOG = ROOT / "tests/cases/model_bench.log"
VALUES = ROOT / "tests/cases/model_values.csv"


def bench_folder(tmp_path, corners):
    for corner in corners:
        (tmp_path / corner).mkdir()
        shutil.copy(LOG, tmp_path / corner / "command.log")
    return tmp_path


def test_table_of_five_corners(tmp_path):
    folder = tmp_path / "model"
    folder.mkdir()
    bench_folder(folder, model_table.CORNERS)
    out = tmp_path / "model.rst"
    assert model_table.main([str(folder), str(VALUES), str(out), "--run", "test"]) == 0
    text = out.read_text()
    assert "Generated from run test" in text
    assert "     - 114.8" in text and "     - 122.1" in text and "     - 141.1" in text
    assert "     - 74.37" in text and "     - 68.26" not in text


def test_missing_corner_fails(tmp_path, capsys):
    folder = tmp_path / "model"
    folder.mkdir()
    bench_folder(folder, model_table.CORNERS[:4])
    assert model_table.main([str(folder), str(VALUES), str(tmp_path / "model.rst"), "--run", "test"]) == 2
    assert "fast_cold/command.log is missing" in capsys.readouterr().err
