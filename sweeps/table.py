import argparse
import re
import sys
from pathlib import Path

FIGURES = ["gain_shift_db", "vg_step_mv", "vg_peak_mv", "ripple_mvpp", "servo_margin_mv",
           "vcm_in_kick_mv"]
LIMITS = {"gain_shift_db": ("max", 1.0), "vg_step_mv": ("max", 30.0),
          "servo_margin_mv": ("min", 25.0)}
ROWS = {"gain_shift_db": "servo_offset", "vg_step_mv": "servo_vg_step",
        "servo_margin_mv": "servo_margin"}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")
PARAM_PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
STOP_LINE = re.compile(r"Timestep too small;\s*time = ([-0-9.e+]+).*?node \"?([^\"\s]+)\"?",
                       re.IGNORECASE)


class TableError(Exception):
    pass


# RUN FOLDERS
def read_run(folder):
    """Corner, parameters, seed, figures, stop and seconds of one servo_hg run."""
    # A command bench's run leaves signoff's header and its decks' logs; a
    # deck bench's, its deck and log.
    if (folder / "command.log").is_file():
        deck = folder / "header.spice"
        logs = [folder / "channel.log", folder / "swing.log", folder / "command.log"]
        if not deck.is_file() or not logs[0].is_file():
            raise TableError(f"{folder}: no header.spice or channel.log")
        channel = (folder / "channel.sp").read_text().splitlines()
        title = channel[0] if channel else ""
    else:
        deck = folder / "run.sp"
        logs = [folder / "run.log", folder / "post.log"]
        if not deck.is_file() or not logs[0].is_file():
            raise TableError(f"{folder}: no run.sp or run.log")
        title = deck.read_text().splitlines()[0]
    lines = deck.read_text().splitlines()
    corner = re.match(r"(.+?)(?:_(?:vos|relp|reln|sample)_.*)?$", folder.name).group(1)
    params = {}
    seed = None
    for line in lines:
        if line.lower().startswith(".param"):
            params.update(PARAM_PAIR.findall(line[len(".param"):]))
        seed_match = re.search(r"\bseed=(\d+)", line)
        if seed_match and line.startswith(".option"):
            seed = seed_match.group(1)
    figures = {}
    texts = [path.read_text(errors="replace") for path in logs if path.is_file()]
    for text in texts:
        for line in text.splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match and match.group(1) in FIGURES:
                figures[match.group(1)] = float(match.group(2))
    stop = None
    for line in texts[0].splitlines():
        match = STOP_LINE.search(line)
        if match:
            stop = f"stops at {float(match.group(1)) * 1e3:.4f} ms, node {match.group(2)}"
            break
        if "Transient op failed" in line:
            stop = "a start's pseudo-transient stops (timestep too small)"
            break
    ends = [path.stat().st_mtime for path in logs if path.is_file()]
    seconds = max(ends) - deck.stat().st_mtime
    sample = folder.name.split("_sample_")[1] if "_sample_" in folder.name else None
    return {"corner": corner, "params": params, "seed": seed, "sample": sample,
            "figures": figures, "stop": stop, "seconds": seconds, "title": title}


def verdict(run):
    missing = [name for name in LIMITS if name not in run["figures"]]
    failed = []
    for name, (kind, limit) in LIMITS.items():
        value = run["figures"].get(name)
        if value is None:
            continue
        if (kind == "max" and value > limit) or (kind == "min" and value < limit):
            failed.append(ROWS[name])
    if missing:
        reason = run["stop"] or "no " + ", ".join(missing)
        return reason + (("; fails " + ", ".join(failed)) if failed else "")
    return "fails " + ", ".join(failed) if failed else "holds"


def cell(run, name, digits):
    value = run["figures"].get(name)
    return "" if value is None else f"{value:.{digits}f}"


def electrodes(params):
    return f"{kohm(params.get('relp', '10k'))} / {kohm(params.get('reln', '10k'))}"


def planned(corners, pairs, offsets, runs):
    """Cases of the sweep that left no run folder."""
    done = {(run["corner"], electrodes(run["params"]), float(run["params"].get("vos", 0)))
            for run in runs}
    missing = []
    for corner in corners:
        for pair in pairs:
            relp, reln = pair.split("-")
            label = electrodes({"relp": relp, "reln": reln})
            for vos in offsets:
                if (corner, label, float(vos)) not in done:
                    missing.append((corner, label, vos))
    return missing


def kohm(text):
    value = text.lower().rstrip("ohm")
    scale = 1.0
    if value.endswith("k"):
        value = value[:-1]
    elif value.endswith("meg"):
        value, scale = value[:-3], 1e3
    else:
        scale = 1e-3
    return f"{float(value) * scale:g}"


# TABLE
def row(run, first):
    return ("| " + " | ".join(first + [
        cell(run, "gain_shift_db", 3), cell(run, "vg_step_mv", 1), cell(run, "vg_peak_mv", 1),
        cell(run, "ripple_mvpp", 1), cell(run, "servo_margin_mv", 1),
        cell(run, "vcm_in_kick_mv", 2), f"{run['seconds']:.0f}", verdict(run)]) + " |")


FIGURE_HEADS = ["gain shift (dB)", "vg step (mV)", "vg peak (mV)", "ripple (mVpp)",
                "margin (mV)", "vcm_in kick (mV)", "run (s)", "result"]


def table_head(columns):
    heads = list(columns) + FIGURE_HEADS
    return ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]


def write(runs, samples, missing):
    corners = {"slow_cold": 0, "tt": 1, "fast_hot": 2}
    runs.sort(key=lambda run: (corners.get(run["corner"], 9),
                               float(kohm(run["params"].get("relp", "10k"))),
                               float(kohm(run["params"].get("reln", "10k"))),
                               float(run["params"].get("vos", 0))))
    lines = [
        "# Servo sweep",
        "",
        "The servo_hg bench (schematic servo, bias, CMFB and cap_out; extracted chopper, "
        "capacitor array and OTA) was run outside CI over electrode resistances and offsets. "
        "Each run searches the servo start, then fits the 200 Hz gain from the difference of "
        "two runs with and without the tone, at vos and at zero offset. The locked and own "
        "rows are servo_offset (gain shift at most 1.0 dB), servo_vg_step (at most 30 mV) and "
        "servo_margin (at least 25 mV), held here at ±0.2 V as well. A run that stops gives no "
        "figure for the rows it did not reach. The table is written by "
        "`make -f sweeps/servo.mk servo-sweep`.",
        "",
        *table_head(["corner", "electrodes (kOhm)", "vos (V)"]),
    ]
    for run in runs:
        lines.append(row(run, [run["corner"], electrodes(run["params"]), run["params"].get("vos", "")]))
    for corner, pair, vos in missing:
        lines.append("| " + " | ".join([corner, pair, vos] + [""] * (len(FIGURE_HEADS) - 1)
                                       + ["not run"]) + " |")
    if samples:
        samples.sort(key=lambda run: int(run["sample"] or 0))
        vos = samples[0]["params"].get("vos", "")
        lines += [
            "",
            "## Mismatch samples",
            "",
            f"Three fixed-seed samples at {samples[0]['corner']}, vos = {vos} V, "
            "electrodes of 10 kOhm a side. Each sample draws the mismatch of every device, "
            "the swing copy's included.",
            "",
            *table_head(["sample"]),
        ]
        for run in samples:
            lines.append(row(run, [run["sample"] or ""]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="servo sweep table")
    parser.add_argument("--runs", required=True, help="the sweep's folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", nargs="*", default=[])
    parser.add_argument("--electrodes", nargs="*", default=[], help="pairs as RELP-RELN")
    parser.add_argument("--offsets", default="", help="vos values with commas between them")
    args = parser.parse_args(argv)
    runs, samples = [], []
    try:
        folders = sorted(Path(args.runs).glob("*/spec/servo_sweep/*"))
        if not folders:
            raise TableError(f"{args.runs}: no servo_sweep runs")
        for folder in folders:
            run = read_run(folder)
            (samples if run["sample"] else runs).append(run)
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    offsets = [value for value in args.offsets.split(",") if value]
    missing = planned(args.corners, args.electrodes, offsets, runs)
    Path(args.out).write_text(write(runs, samples, missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
