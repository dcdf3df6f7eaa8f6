#!/usr/bin/env python3
"""Model records of each corner's saved block parameters, as one Markdown table file."""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import phachop_model as model  # noqa: E402

AMPLITUDES = {"hg": [1e-3, 2e-3, 4e-3, 6e-3, 7e-3, 8e-3, 10e-3], "lg": [5e-3, 10e-3, 20e-3, 30e-3, 35e-3, 40e-3, 50e-3]}
TONES = {"hg": 200.0, "lg": 1000.0}
FREQUENCIES = [0.1, 0.3, 1, 3, 10, 100, 200, 1e3, 3e3, 10e3, 30e3]
DENSITY_FREQUENCIES = [1, 3, 10, 30, 100, 200]


def corner_records(name, parameters):
    channel = model_bench.channel_from(parameters)
    lines = [f"## {name}", ""]

    lines += ["| range | tone | peak input (mV) | THD (dB) |", "|---|---|---|---|"]
    for gain_range, amplitudes in AMPLITUDES.items():
        for amplitude in amplitudes:
            try:
                value = f"{model.thd(channel, gain_range, amplitude, TONES[gain_range]):.1f}"
            except model.ModelError as error:
                value = f"failed: {error}"
            lines.append(f"| {gain_range} | {TONES[gain_range]:g} Hz | {amplitude * 1e3:g} | {value} |")

    lines += ["", "| frequency (Hz) | high gain (dB) | low gain (dB) |", "|---|---|---|"]
    for frequency in FREQUENCIES:
        high, low = (20 * math.log10(abs(model.closed_loop_gain(channel, rng, frequency))) for rng in ("hg", "lg"))
        lines.append(f"| {frequency:g} | {high:.2f} | {low:.2f} |")

    lines += ["", "| frequency (Hz) | input noise, high gain (nV/rtHz) |", "|---|---|"]
    for frequency in DENSITY_FREQUENCIES:
        density = float(model.input_density(channel, np.array([frequency]))[0])
        lines.append(f"| {frequency:g} | {math.sqrt(density) * 1e9:.1f} |")

    lines += ["", "| offset (mV) | slew current (fA) | recovery (s) |", "|---|---|---|"]
    for offset in (0.3, -0.3):
        swing = float(np.max(channel.ota.static_y) if offset > 0 else np.min(channel.ota.static_y))
        try:
            current = f"{model.slew_current(channel, math.copysign(1, offset), abs(swing) / 2) * 1e15:.0f}"
            time = f"{model.recovery_time(channel, offset):.1f}"
        except model.ModelError as error:
            current, time = "failed", str(error)
        lines.append(f"| {offset * 1e3:+.0f} | {current} | {time} |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of the corners' signoff sim runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)

    lines = ["# Model records", "",
             "Written by `make model-records` from the block parameters that the model bench saved at each corner. "
             "Every figure is the model's, not a transistor simulation's. A corner whose block simulations failed "
             "is listed with its reason.", ""]
    failed = 0
    for corner in args.corners:
        run = Path(args.runs) / corner / "spec" / "model_record" / corner
        try:
            parameters = json.loads((run / "model_parameters.json").read_text())
            lines += corner_records(corner, parameters)
        except (OSError, ValueError, model_bench.BenchError, model.ModelError) as error:
            failed += 1
            log = run / "command.log"
            reason = log.read_text(errors="replace").strip().split("\n")[-1] if log.exists() else str(error)
            lines += [f"## {corner}", "", f"No record: `{reason.replace(str(ROOT) + '/', '')}`", ""]
    Path(args.out).write_text("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
