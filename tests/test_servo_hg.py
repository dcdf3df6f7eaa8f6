import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import servo_hg  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "servo_hg.py"


# MARGIN
def test_margin_known_answer():
    # outputs 0.181 and 0.931 V in a swing of 0.098 to 0.995 V: 64 mV at the top
    assert servo_hg.margin_mv(0.181, 0.931, 0.098, 0.995) == pytest.approx(64.0, abs=1e-9)


def test_margin_takes_the_nearer_end_in_both_orders():
    near_bottom = servo_hg.margin_mv(0.150, 0.700, 0.100, 1.000)
    assert near_bottom == pytest.approx(50.0)
    assert servo_hg.margin_mv(0.700, 0.150, 0.100, 1.000) == pytest.approx(50.0)
    near_top = servo_hg.margin_mv(0.400, 0.970, 0.100, 1.000)
    assert near_top == pytest.approx(30.0)
    assert servo_hg.margin_mv(0.970, 0.400, 0.100, 1.000) == pytest.approx(30.0)


def test_margin_outside_the_swing_is_negative():
    assert servo_hg.margin_mv(0.050, 0.600, 0.100, 1.000) == pytest.approx(-50.0)


def test_empty_swing_fails():
    with pytest.raises(servo_hg.BenchError):
        servo_hg.margin_mv(0.4, 0.6, 1.0, 0.1)


# LOG PARSING
def test_figures_keeps_the_last_value_of_each_name():
    log = "hp_v = -0.75\nnoise = 3\nhp_v = -0.7512\nswing_hi_v = 0.9966\n"
    assert servo_hg.figures(log, ("hp_v", "swing_hi_v")) == {"hp_v": -0.7512, "swing_hi_v": 0.9966}


def test_figures_ignores_names_it_was_not_asked_for():
    assert servo_hg.figures("top_p = 9.97e-01\n", ("swing_hi_v",)) == {}


@pytest.mark.parametrize("line", ["hp_v = nan", "hp_v = ", "hp_v = volts", "hp_v = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(servo_hg.BenchError):
        servo_hg.figures(line + "\n", ("hp_v",))


def test_fatal_lines_catch_a_stopped_run():
    log = "Warning: source stepping failed\nError: timestep too small; time = 6.0e-4\n"
    assert servo_hg.fatal_lines(log) == ["Error: timestep too small; time = 6.0e-4"]
    assert servo_hg.fatal_lines("Warning: True gmin stepping failed\n") == []


def test_outside_signoff_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
