import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"
CASE = ROOT / "tests" / "cases" / "logic_bench"

sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def run(*args, env=None, folder=None):
    environment = dict(os.environ if env is None else env)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(result):
    return [line for line in result.stdout.splitlines() if " = " in line]


# KNOWN ANSWERS
def test_clean_log_has_no_failures():
    assert logic_bench.failures((CASE / "clean.log").read_text()) == 0


def test_every_count_is_added():
    # 3 mismatches, 2 unknowns, 1 hole and 4 unknowns in the reset test
    assert logic_bench.failures((CASE / "faulty.log").read_text()) == 10


@pytest.mark.parametrize("first, second", [("faulty.log", "clean.log"), ("clean.log", "faulty.log")])
def test_logs_add_in_either_order(first, second):
    result = run("--log", CASE / first, "--log", CASE / second)
    assert result.returncode == 0, result.stderr
    assert figures(result) == ["failures = 10"]


# BAD INPUT
@pytest.mark.parametrize("name", ["garbled.log", "crashed.log", "idle.log", "absent.log"])
def test_bad_log_fails(name):
    result = run("--log", CASE / name)
    assert result.returncode != 0
    assert figures(result) == []


def test_second_summary_fails(tmp_path):
    log = tmp_path / "twice.log"
    text = (CASE / "clean.log").read_text()
    log.write_text(text + text)
    result = run("--log", log)
    assert result.returncode != 0
    assert figures(result) == []


def test_bad_log_among_good_fails():
    result = run("--log", CASE / "clean.log", "--log", CASE / "garbled.log")
    assert result.returncode != 0
    assert figures(result) == []


# COMPILE AND RUN
def stub_run(tmp_path, bench, dut=CASE / "stub_dut.v", env=None):
    return run("--models", CASE / "models", "--dut", dut, "--bench", bench, env=env, folder=tmp_path)


@needs_icarus
def test_stub_bench_is_read(tmp_path):
    result = stub_run(tmp_path, CASE / "summary_tb.sv")
    assert result.returncode == 0, result.stderr
    assert figures(result) == ["failures = 10"]
    assert (tmp_path / "dut0" / "run.log").is_file()


@needs_icarus
@pytest.mark.parametrize("bench", ["broken_tb.sv", "silent_tb.sv", "fatal_tb.sv", "absent_tb.sv"])
def test_failed_run_prints_nothing(tmp_path, bench):
    result = stub_run(tmp_path, CASE / bench)
    assert result.returncode != 0
    assert figures(result) == []


@needs_icarus
def test_missing_dut_fails(tmp_path):
    result = stub_run(tmp_path, CASE / "summary_tb.sv", dut=CASE / "absent.v")
    assert result.returncode != 0
    assert figures(result) == []


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = stub_run(tmp_path, CASE / "summary_tb.sv", env=environment)
    assert result.returncode != 0
    assert figures(result) == []
    assert "iverilog not found" in result.stderr


def test_missing_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run("--bench", CASE / "summary_tb.sv", env=environment, folder=tmp_path)
    assert result.returncode != 0
    assert figures(result) == []
