import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"


def run(drc="route_drc.rpt", log="route.log", slow="sta_slow.log", fast="sta_fast.log"):
    paths = [CASES / name if isinstance(name, str) else name for name in (drc, log, slow, fast)]
    command = [sys.executable, str(SCRIPT), "--drc", paths[0], "--route-log", paths[1],
               "--slow", paths[2], "--fast", paths[3]]
    result = subprocess.run(list(map(str, command)), capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(number) for name, number in figures.items()}, result.stderr


def test_known_answer():
    code, figures, _ = run()
    assert code == 0
    # hold is the worst check at both corners, and the report holds six shorts
    assert figures == {"slack_slow_ns": 0.2882, "slack_fast_ns": 0.1222, "route_violations": 6}


def test_clean_route_has_an_empty_report():
    code, figures, _ = run(drc="route_drc_clean.rpt", log="route_clean.log")
    assert code == 0 and figures["route_violations"] == 0


def test_corners_stay_apart():
    code, figures, _ = run(slow="sta_fast.log", fast="sta_slow.log")
    assert code == 0
    assert figures["slack_slow_ns"] == 0.1222 and figures["slack_fast_ns"] == 0.2882


@pytest.mark.parametrize("slow, fast", [("sta_setup_worst.log", "sta_slow.log"), ("sta_slow.log", "sta_setup_worst.log")])
def test_setup_can_be_the_worst(slow, fast):
    code, figures, _ = run(slow=slow, fast=fast)
    assert code == 0
    worst = {"sta_setup_worst.log": -0.3125, "sta_slow.log": 0.2882}
    assert figures["slack_slow_ns"] == worst[slow] and figures["slack_fast_ns"] == worst[fast]


def test_unrouted_nets_add_to_violations():
    code, figures, _ = run(slow="sta_unrouted.log", fast="sta_unrouted.log")
    assert code == 0 and figures["route_violations"] == 6 + 2


def test_unrouted_counts_must_agree():
    code, figures, error = run(slow="sta_unrouted.log", fast="sta_fast.log")
    assert code != 0 and not figures and "unrouted" in error


def test_report_and_log_must_agree():
    code, figures, error = run(log="route_clean.log")
    assert code != 0 and not figures and "counts 0" in error


@pytest.mark.parametrize("name", ["drc", "log", "slow", "fast"])
def test_missing_file_fails(tmp_path, name):
    code, figures, error = run(**{name: tmp_path / "none"})
    assert code != 0 and not figures and "cannot read" in error


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "route_drc.rpt"
    lines = (CASES / "route_drc.rpt").read_text().splitlines()
    lines[4] = "\tbbox = (44.5050, 32.0000) on Layer Metal2"
    report.write_text("\n".join(lines) + "\n")
    code, figures, error = run(drc=report)
    assert code != 0 and not figures and ":5:" in error


@pytest.mark.parametrize("old, new, says", [
    ("hold_slack_ns 0.1222", "hold_slack_ns", "cannot read"),
    ("hold_slack_ns 0.1222", "hold_slack_ns 0,1222", "cannot read"),
    ("hold_slack_ns 0.1222", "", "no hold_slack_ns"),
    ("setup_slack_ns 19.7602", "setup_slack_ns 1e+30", "nothing was timed"),
    ("setup_slack_ns 19.7602", "setup_slack_ns inf", "nothing was timed"),
    ("unrouted_nets 0", "unrouted_nets 0\nunrouted_nets 0", "twice"),
    ("unrouted_nets 0", "unrouted_nets -1", "cannot read"),
])
def test_garbled_timing_fails(tmp_path, old, new, says):
    log = tmp_path / "sta_fast.log"
    text = (CASES / "sta_fast.log").read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    code, figures, error = run(fast=log)
    assert code != 0 and not figures and says in error
