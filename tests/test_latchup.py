import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "latchup.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def gds(path, shapes, cells=1):
    """A layout of boxes in um, as (layer, x1, y1, x2, y2), in one or more top cells."""
    layout = db.Layout()
    layout.dbu = 0.005
    for k in range(cells):
        cell = layout.create_cell(f"top{k}")
        for layer, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def run(path, *args):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *args], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(number) for name, number in figures.items()}, result.stdout + result.stderr


def test_near_device_passes_with_its_distance(tmp_path):
    # a 2 x 2 um N+Activ whose far corner is 15 um right and 2 um above the tie's edge
    path = gds(tmp_path / "near.gds", tie(0, 0) + [(ACTIV, 14, 0, 16, 2)])
    code, figures, _ = run(path)
    assert code == 0
    assert figures["far_parts"] == 0
    assert figures["worst_um"] == pytest.approx((15 ** 2 + 1 ** 2) ** 0.5, abs=0.1)


def test_far_device_fails_and_names_its_place(tmp_path):
    path = gds(tmp_path / "far.gds", tie(0, 0) + [(ACTIV, 30, 0, 32, 1)])
    code, figures, output = run(path)
    assert code == 1
    assert figures["far_parts"] == 1
    assert figures["worst_um"] == pytest.approx(31, abs=0.1)
    assert "(30.000, 0.000) to (32.000, 1.000)" in output


def test_each_part_of_a_tall_shape_is_judged(tmp_path):
    # A 40 um tall N+Activ whose foot touches the tie's reach: the kit deck's
    # shape-wise test passes it, but its upper 20 um is too far.
    path = gds(tmp_path / "tall.gds", tie(0, 0) + [(ACTIV, 2, 0, 3, 41)])
    code, figures, output = run(path)
    assert code == 1
    # the top corner is 2 um right of and 40 um above the tie's corner
    assert figures["worst_um"] == pytest.approx((2 ** 2 + 40 ** 2) ** 0.5, abs=0.2)
    assert "to (3.000, 41.000)" in output


@pytest.mark.parametrize("order", [(12, 18), (18, 12)])
def test_worst_is_the_furthest_in_either_order(tmp_path, order):
    first, second = order
    devices = [(ACTIV, 1 + first, 0, 2 + first, 1), (ACTIV, 0, 1 + second, 1, 2 + second)]
    path = gds(tmp_path / "two.gds", tie(0, 0) + devices)
    code, figures, _ = run(path)
    assert code == 0
    assert figures["worst_um"] == pytest.approx(19, abs=0.1)


def test_device_in_nwell_and_tie_in_nwell_do_not_count(tmp_path):
    # The only p+ region sits in an NWell, so it is no substrate tie.
    shapes = tie(0, 0) + [(NWELL, -2, -2, 3, 3), (ACTIV, 10, 0, 11, 1)]
    code, _, output = run(gds(tmp_path / "well.gds", shapes))
    assert code == 2 and "no substrate tie" in output
    shapes = tie(0, 0) + [(NWELL, 28, -2, 34, 4), (ACTIV, 30, 0, 32, 1), (ACTIV, 5, 0, 6, 1)]
    code, figures, _ = run(gds(tmp_path / "pmos.gds", shapes))
    assert code == 0 and figures["worst_um"] == pytest.approx(5, abs=0.1)


def test_limit_is_twenty_microns(tmp_path):
    code, _, _ = run(gds(tmp_path / "19.gds", tie(0, 0) + [(ACTIV, 1, 0, 20, 1)]))
    assert code == 0
    code, _, _ = run(gds(tmp_path / "21.gds", tie(0, 0) + [(ACTIV, 1, 0, 22, 1)]))
    assert code == 1


def test_missing_file_fails(tmp_path):
    code, _, _ = run(tmp_path / "none.gds")
    assert code == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    code, _, _ = run(path)
    assert code == 2


def test_nothing_to_judge_fails(tmp_path):
    code, _, output = run(gds(tmp_path / "empty.gds", tie(0, 0)))
    assert code == 2 and "no N+Activ" in output


def test_two_top_cells_need_a_name(tmp_path):
    path = gds(tmp_path / "two_tops.gds", tie(0, 0) + [(ACTIV, 5, 0, 6, 1)], cells=2)
    code, _, output = run(path)
    assert code == 2 and "--top" in output
    code, _, _ = run(path, "--top", "top1")
    assert code == 0
