#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SUMMARY = re.compile(
    r"chop_ctrl_tb: checks=(\d+) mismatches=(\d+) unknowns=(\d+) holes=(\d+)"
    r" reset_checks=(\d+) reset_unknowns=(\d+)")
KIT_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


class BenchError(Exception):
    pass


# SUMMARY
def failures(text):
    """Mismatches, unknown outputs and coverage holes from one bench log."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("chop_ctrl_tb:")]
    if not lines:
        raise BenchError("no summary line")
    if len(lines) > 1:
        raise BenchError("more than one summary line")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]}")
    checks, mismatches, unknowns, holes, reset_checks, reset_unknowns = map(int, match.groups())
    if checks == 0 or reset_checks == 0:
        raise BenchError("the bench checked nothing")
    return mismatches + unknowns + holes + reset_unknowns


def read_log(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


# COMPILE AND RUN
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def simulate(dut, bench, models, folder, seed, periods):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "chop_ctrl_tb.vvp"
    compile_log = folder / "compile.log"
    run_log = folder / "run.log"
    for path in (image, run_log):
        path.unlink(missing_ok=True)

    sources = [models / "sg13g2_udp.v", models / "sg13g2_stdcell.v", Path(dut), Path(bench)]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")

    command = [tool("iverilog"), "-g2012", "-s", "chop_ctrl_tb", "-o", str(image)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {dut} (exit {result.returncode}), see {compile_log}")

    command = [tool("vvp"), "-n", str(image), f"+seed={seed}", f"+periods={periods}"]
    result = subprocess.run(command, capture_output=True, text=True)
    run_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {dut} (exit {result.returncode}), see {run_log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="chop_ctrl's self-checking Icarus bench")
    parser.add_argument("--dut", action="append",
                        help="Verilog of chop_ctrl, may be repeated (default rtl/chop_ctrl.sv)")
    parser.add_argument("--bench", default="tests/logic/chop_ctrl_tb.sv")
    parser.add_argument("--models", help="the kit's cell models (default under $PDK_ROOT)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--periods", type=int, default=400)
    parser.add_argument("--log", action="append", help="judge this bench log instead of running")
    args = parser.parse_args(argv)

    names = args.log or args.dut or ["rtl/chop_ctrl.sv"]
    try:
        if args.log:
            texts = [read_log(path) for path in names]
        else:
            if args.models:
                models = Path(args.models)
            elif os.environ.get("PDK_ROOT"):
                models = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
            else:
                raise BenchError("PDK_ROOT is not set")
            out = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
            texts = [simulate(dut, args.bench, models, out / f"dut{index}", args.seed, args.periods)
                     for index, dut in enumerate(names)]
        counts = [failures(text) for text in texts]
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    # Messages go to stderr, so that signoff reads no figure from them.
    for name, text, count in zip(names, texts, counts):
        for line in text.splitlines():
            if line.startswith(("mismatch", "unknown", "coverage")):
                print(f"{name}: {line}", file=sys.stderr)
        print(f"{name}: {count} failures", file=sys.stderr)
    print(f"failures = {sum(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
