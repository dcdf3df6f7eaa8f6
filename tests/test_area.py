import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "area.py"
CASES = ROOT / "tests" / "cases" / "area"


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(number) for name, number in figures.items()}, result.stderr


def test_known_answer():
    code, figures, _ = run(CASES / "small.spice", "--top", "top", "--cell", "logic=100")
    assert code == 0
    # two units of a 10 x 10 um MIM with 0.6 um margins
    assert figures["mim_um2"] == pytest.approx(2 * 11.2 * 11.2, abs=1)
    # two 2 x 1 um transistors with 0.5 um margins, and the logic given by area
    assert figures["mos_um2"] == pytest.approx(2 * 3 * 2 + 100, abs=1)
    # a straight rppd and a three-strip rhigh (b = 2) in each unit
    assert figures["res_um2"] == pytest.approx(2 * (1 + 3) * 1.5 * 10, abs=1)


def test_missing_cell_fails():
    code, _, error = run(CASES / "missing.spice", "--top", "top")
    assert code != 0 and "nothing" in error


def test_garbled_value_fails():
    code, _, error = run(CASES / "garbled.spice", "--top", "top")
    assert code != 0 and "ten" in error


def test_missing_file_fails(tmp_path):
    code, _, _ = run(tmp_path / "none.spice", "--top", "top")
    assert code != 0


def test_drawn_cell_counts_as_laid_out(tmp_path):
    size = tmp_path / "unit.size"
    size.write_text("20 5\n")
    code, figures, _ = run(CASES / "small.spice", "--top", "top", "--cell", "logic=100", "--drawn", f"unit={size}")
    assert code == 0
    # both units take their 20 x 5 um layout, and nothing of theirs is estimated
    assert figures["drawn_um2"] == pytest.approx(2 * 100, abs=1)
    assert figures["mim_um2"] == 0
    assert figures["mos_um2"] == pytest.approx(100, abs=1)
    assert figures["area_mm2"] == pytest.approx(300e-6, abs=1e-6)


@pytest.mark.parametrize("text", ["20\n", "20 x5\n", "0 5\n", ""])
def test_garbled_size_fails(tmp_path, text):
    size = tmp_path / "unit.size"
    size.write_text(text)
    code, _, error = run(CASES / "small.spice", "--top", "top", "--cell", "logic=100", "--drawn", f"unit={size}")
    assert code != 0 and "unit.size" in error


def test_missing_size_fails(tmp_path):
    code, _, error = run(CASES / "small.spice", "--top", "top", "--cell", "logic=100",
                         "--drawn", f"unit={tmp_path / 'none.size'}")
    assert code != 0 and "none.size" in error
