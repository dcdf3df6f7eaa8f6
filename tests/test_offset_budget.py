import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "offset_budget.py"

spec = importlib.util.spec_from_file_location("offset_budget", SCRIPT)
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

KIT = """
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
"""

BASE = -1.0e-5


def kit(tmp_path):
    models = tmp_path / "pdk" / budget.MODELS
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(KIT)
    (models / "sg13g2_moshv_mismatch.lib").write_text(KIT)
    return tmp_path / "pdk"


def record(slopes):
    """Steps of every group with no effect, except the slopes given by path."""
    devices, steps = {}, []
    for _, path, _ in budget.GROUPS:
        model = "sg13_hv_nmos" if path == "xservo.xm1p" else "sg13_lv_pmos"
        devices[path] = [model, 1000.0, 20.0, 1.0] if path == "xservo.xm1p" else [model, 4.0, 2.0, 1.0]
        slope = slopes.get(path, 0.0)
        steps.append([f"{path}.n{model}", "delvto", 1e-4, BASE + slope * 1e-4])
        steps.append([f"{path}.n{model}", "factuo", 1.001, BASE])
    for _, element, _ in budget.CAPACITORS:
        steps.append([element, "capacitance", 1e-15, BASE])
    return {"base": BASE, "steps": steps, "devices": devices, "unit_f": 1e-13}


def report(tmp_path, data):
    path = tmp_path / "steps.json"
    path.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, str(SCRIPT), "--pdk", str(kit(tmp_path)), "report", str(path)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ") for line in result.stdout.splitlines()
            if line.startswith("| ") and not line.startswith("| group")}
    return result.returncode, figures, rows, result.stderr


def test_known_answer(tmp_path):
    code, figures, rows, _ = report(tmp_path, record({"xservo.xm1p": 800.0, "xservo.xm2xa": -130.0}))
    assert code == 0
    # 800 V/V on a 1000 x 20 um hv NMOS (7 mV um) and -130 V/V on a 4 x 2 um lv PMOS
    # (2.2 mV um), each a pair, over the gain of 100
    pair = 800.0 * 0.007 / math.sqrt(20000) * math.sqrt(2) / 100
    load = 130.0 * 0.0022 / math.sqrt(8) * math.sqrt(2) / 100
    assert float(figures["sigma_in_rss"]) == pytest.approx(math.hypot(pair, load), rel=1e-4)
    assert float(rows["servo input pair"][5]) == pytest.approx(800, rel=1e-3)
    assert float(rows["servo loads"][5]) == pytest.approx(-130, rel=1e-3)
    assert list(rows)[:2] == ["servo loads", "servo input pair"]


def test_garbled_offset_fails(tmp_path):
    data = record({})
    data["steps"][3][3] = "-1.2.3e-3"
    code, _, _, error = report(tmp_path, data)
    assert code != 0 and "-1.2.3e-3" in error


def test_missing_group_fails(tmp_path):
    data = record({})
    data["steps"] = [step for step in data["steps"] if not step[0].startswith("xota.xmtop_p")]
    code, _, _, error = report(tmp_path, data)
    assert code != 0 and "xota.xmtop_p" in error


LOG = """odc_base = -1.36077E-05
step xservo.xm1p.nsg13_hv_nmos
odc xservo.xm1p.nsg13_hv_nmos delvto 0.0001 0.0001 = 0.0825189
step xchin.x2.nsg13_lv_nmos
odc xchin.x2.nsg13_lv_nmos delvto 0.0001 0.0001 = -1.36483E-05
"""


def test_log_known_answer():
    base, steps = budget.read_log(LOG)
    assert base == pytest.approx(-1.36077e-5)
    assert steps[("xservo.xm1p.nsg13_hv_nmos", "delvto")] == pytest.approx((1e-4, 0.0825189))


@pytest.mark.parametrize("broken, reason", [
    (LOG.replace("odc_base = -1.36077E-05\n", ""), "unstepped"),
    (LOG.replace("delvto 0.0001 0.0001 = 0.0825189", "delvto 0.0001 0 = 0.0825189"), "read back"),
    (LOG.replace("odc xchin.x2.nsg13_lv_nmos", "Error: measure odc failed\nodc xchin.x2.nsg13_lv_nmos"), "failed"),
    (LOG.replace("= 0.0825189", "= nan"), "nan"),
    (LOG.replace("odc xchin.x2.nsg13_lv_nmos delvto 0.0001 0.0001 = -1.36483E-05\n", ""), "no offset"),
])
def test_broken_log_fails(broken, reason):
    with pytest.raises(budget.BudgetError, match=reason):
        budget.read_log(broken)


def test_failed_step_is_named():
    broken = LOG.replace("odc xchin.x2.nsg13_lv_nmos", "Error: Transient op failed, timestep too small\nodc xchin.x2.nsg13_lv_nmos")
    base, steps, failed = budget.parse_log(broken)
    assert failed == "xchin.x2.nsg13_lv_nmos"
    assert list(steps) == [("xservo.xm1p.nsg13_hv_nmos", "delvto")]


DRAWS = """@n.xdut.xservo.xm1p.nsg13_hv_nmos[delvto] = -5.863926497e-05
@n.xdut.xservo.xm1n.nsg13_hv_nmos[delvto] = 6.6631135893e-05
odc_sample = -0.111838
"""


def test_draws_known_answer():
    draws, odc = budget.read_draws(DRAWS)
    assert draws["xservo.xm1p.nsg13_hv_nmos"]["delvto"] - draws["xservo.xm1n.nsg13_hv_nmos"]["delvto"] == pytest.approx(
        -125.27e-6, rel=1e-4)
    assert odc == pytest.approx(-0.111838)


@pytest.mark.parametrize("broken", [DRAWS.replace("6.6631135893e-05", "6.66.3e-05"), DRAWS.replace("odc_sample", "odc")])
def test_broken_draws_fail(broken):
    with pytest.raises(budget.BudgetError):
        budget.read_draws(broken)
