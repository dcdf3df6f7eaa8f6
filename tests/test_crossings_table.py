import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
SCRIPT = ROOT / "crossings" / "table.py"

sys.path.insert(0, str(ROOT / "crossings"))
import table  # noqa: E402


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASE / "runs", runs)
    return runs


def run(runs, out, *corners):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--config", str(CASE / "crossings.toml"), "--runs", str(runs),
         "--started", str(runs / "started"), "--out", str(out), *(corners or ("slow", "fast"))],
        capture_output=True, text=True)


def figure_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        if line.startswith("| ") and len(cells) == 6 and cells[0] not in ("figure", "corner"):
            rows[cells[0]] = cells[1:]
    return rows


def test_known_answer(tmp_path):
    out = tmp_path / "crossings.md"
    result = run(CASE / "runs", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (CASE / "expected.md").read_text()
    rows = figure_rows(out.read_text())
    assert rows["loop_pm hg=0"] == ["≥ 60", "deg", "schematic", "70.25", "80"]
    assert rows["servo_leak"][:2] == ["≤ 100", "fA"]
    assert rows["startup (stretch)"][4] == "0.2"
    assert "2025-01-01 00:00 UTC" in out.read_text()
    assert "4 cells" in out.read_text()


def test_value_below_minimum_is_marked():
    rows = figure_rows(table.build(CASE / "crossings.toml", CASE / "runs", ["slow", "fast"], "then")[0])
    assert rows["loop_pm hg=1"][3] == "✗ 55.5"


def test_value_above_maximum_is_marked():
    rows = figure_rows(table.build(CASE / "crossings.toml", CASE / "runs", ["slow", "fast"], "then")[0])
    assert rows["servo_leak"][3:] == ["30.12", "✗ 150.5"]


def test_missing_value_gives_first_error():
    rows = figure_rows(table.build(CASE / "crossings.toml", CASE / "runs", ["slow", "fast"], "then")[0])
    assert rows["loop_pm hg=1"][4] == "no value: Transient op failed, timestep too small"
    assert rows["startup (stretch)"][3].startswith("no value: doAnalyses: TRAN:  Timestep too small")
    assert "see build" not in rows["startup (stretch)"][3]


def garble(runs):
    shutil.copy(CASE / "garbled.csv", runs / "fast" / "spec" / "values.csv")


def remove(runs):
    (runs / "slow" / "spec" / "values.csv").unlink()


@pytest.mark.parametrize("spoil, message", [(garble, "values.csv"), (remove, "missing")])
def test_bad_values_file_fails(tmp_path, spoil, message):
    runs = copy_runs(tmp_path)
    spoil(runs)
    out = tmp_path / "crossings.md"
    result = run(runs, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_unfinished_run_fails(tmp_path):
    runs = copy_runs(tmp_path)
    log = runs / "fast.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("signoff sim exit")))
    with pytest.raises(table.TableError, match="did not finish"):
        table.build(CASE / "crossings.toml", runs, ["slow", "fast"], "then")


def test_wrong_header_fails(tmp_path):
    runs = copy_runs(tmp_path)
    values = runs / "slow" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where", "name,where", 1))
    with pytest.raises(table.TableError, match="header"):
        table.build(CASE / "crossings.toml", runs, ["slow", "fast"], "then")


def test_unknown_corner_fails():
    with pytest.raises(table.TableError, match="no corner"):
        table.build(CASE / "crossings.toml", CASE / "runs", ["slow", "warm"], "then")
