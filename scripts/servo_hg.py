#!/usr/bin/env python3
"""Servo gain shift, edge steps and range margin with electrode offset.

Runs as a signoff command bench: the output stage's swing comes from an
unloaded servo alone (benches/servo_swing.sp), the rest from the channel
(benches/servo_hg.sp), each in a deck of its own so that the swing sweep
never has to solve the channel.
"""
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SWING = ("stage_gain", "swing_hi_v", "swing_lo_v")
CHANNEL = ("hp_v", "vg_step_mv", "vg_peak_mv", "ripple_mvpp", "vcm_in_kick_mv", "hpp_v", "hpn_v")
FIT = ("gain_db", "gain0_db", "gain_shift_db")

# Lines that void a run. The stepping passes before the pseudo-transient
# print warnings only.
FATAL = ("error", "timestep too small", "aborted", "simulation interrupted")

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    pass


def figures(text, names):
    """The last value printed as 'name = number' for each of names."""
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if name not in names:
            continue
        try:
            number = float(value.split()[0])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable figure: {line.strip()}")
        if not math.isfinite(number):
            raise BenchError(f"figure is not finite: {line.strip()}")
        found[name] = number
    return found


def margin_mv(hpp, hpn, swing_lo, swing_hi):
    """Smaller distance of the settled outputs from the measured swing."""
    if swing_hi <= swing_lo:
        raise BenchError(f"swing {swing_lo} to {swing_hi} V is empty")
    low = min(hpp, hpn) - swing_lo
    high = swing_hi - max(hpp, hpn)
    return 1000.0 * min(low, high)


def fatal_lines(log):
    return [line for line in log.splitlines()
            if any(word in line.lower() for word in FATAL)]


def spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(lines) + "\n")


def run_deck(deck, name, folder, header, netlist):
    """Run one bench deck behind signoff's header and cells; return its log."""
    with open(os.path.join(ROOT, deck)) as source:
        title, *body = source.read().splitlines()
    with open(header) as source:
        params = [line for line in source.read().splitlines()
                  if line.lower().startswith(".param")]

    # The header's parameters are repeated last, so that they override the
    # deck's defaults (relp, reln) as they do in signoff's own decks.
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{deck} has no .end")
    body[ends[-1]:ends[-1]] = params
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as out:
        out.write("\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    with open(os.path.join(folder, f"{name}.log"), "w") as out:
        out.write(log)
    bad = fatal_lines(log)
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {result.returncode}; " + "; ".join(bad[:3]))
    return log


def fit(folder):
    command = [sys.executable, os.path.join(ROOT, "scripts/sine_fit.py"),
               "--data", "wave.txt", "--data", "wave0.txt", "--freq", "200",
               "--gain", "gain_db:0.3e-3:0.7e-3:dvo:dvi",
               "--gain", "gain0_db:0.3e-3:0.7e-3:dvo0:dvi0",
               "--bare", "gain_db", "--bare", "gain0_db",
               "--shift", "gain_shift_db", "gain_db", "gain0_db"]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"sine_fit exit {result.returncode}: {result.stdout.strip()}")
    return result.stdout


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"servo_hg: {missing} is not set; run under signoff")
    spiceinit(folder)
    printed = {}
    failures = []

    # OUTPUT STAGE SWING
    try:
        log = run_deck("benches/servo_swing.sp", "swing", folder, header, netlist)
        printed.update(figures(log, SWING))
    except BenchError as error:
        failures.append(str(error))

    # CHANNEL
    try:
        log = run_deck("benches/servo_hg.sp", "channel", folder, header, netlist)
        printed.update(figures(log, CHANNEL))
        printed.update(figures(fit(folder), FIT))
    except BenchError as error:
        failures.append(str(error))

    # MARGIN
    if all(name in printed for name in ("hpp_v", "hpn_v", "swing_lo_v", "swing_hi_v")):
        try:
            printed["servo_margin_mv"] = margin_mv(printed["hpp_v"], printed["hpn_v"],
                                                   printed["swing_lo_v"], printed["swing_hi_v"])
        except BenchError as error:
            failures.append(str(error))

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    if failures:
        for failure in failures:
            print(f"servo_hg: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
