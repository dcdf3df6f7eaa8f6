#!/usr/bin/env python3
"""Datasheet curves from the committed model records (doc/model_records.md).

    python3 scripts/datasheet_plots.py doc/model_records.md doc/img

Needs matplotlib. Fails on a missing record file, a corner with no table,
or a table whose rows it cannot read.
"""
import argparse
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")


class RecordError(Exception):
    pass


# RECORD TABLES
def sections(text):
    """Markdown lines under each '## corner' heading."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def tables(lines):
    """Each table of a section as (header, rows), the rows as lists of strings."""
    result = []
    block = []
    for line in lines + [""]:
        if line.startswith("|"):
            block.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif block:
            if len(block) < 3:
                raise RecordError(f"table with no rows: {block[0]}")
            result.append((block[0], block[2:]))
            block = []
    return result


def numbers(rows, columns):
    try:
        return [[float(row[column].replace("+", "")) for column in columns] for row in rows]
    except (IndexError, ValueError) as error:
        raise RecordError(f"unreadable row in {rows[:1]}: {error}")


def corner_curves(lines):
    """THD, gain and noise curves of one corner's record."""
    curves = {}
    for header, rows in tables(lines):
        if header[:2] == ["range", "tone"]:
            curves["thd"] = {}
            for gain_range in ("hg", "lg"):
                picked = [row for row in rows if row[0] == gain_range]
                curves["thd"][gain_range] = numbers(picked, (2, 3))
        elif header[0].startswith("frequency") and len(header) == 3:
            curves["gain"] = numbers(rows, (0, 1, 2))
        elif header[0].startswith("frequency") and len(header) == 2:
            curves["noise"] = numbers(rows, (0, 1))
    return curves


def read_records(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record file at {path}")
    found = sections(path.read_text())
    curves = {corner: corner_curves(found.get(corner, [])) for corner in CORNERS}
    if not any(curves.values()):
        raise RecordError(f"{path} holds no corner's tables")
    for corner, table in curves.items():
        if table and set(table) != {"thd", "gain", "noise"}:
            raise RecordError(f"{corner}: missing {sorted({'thd', 'gain', 'noise'} - set(table))}")
    return curves


# PLOTS
def plot(curves, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    style = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}

    def finish(figure, axis, title, xlabel, ylabel, name, fontsize=6, which="both"):
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.set_title(title)
        axis.grid(True, which=which, alpha=0.3)
        axis.legend(fontsize=fontsize)
        figure.tight_layout()
        figure.savefig(folder / name, dpi=110)
        plt.close(figure)

    # GAIN
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, table in curves.items():
        if table:
            frequency, high, low = zip(*table["gain"])
            axis.semilogx(frequency, high, "C0" + style[corner], label=f"40 dB, {corner}")
            axis.semilogx(frequency, low, "C1" + style[corner], label=f"26 dB, {corner}")
    finish(figure, axis, "Gain against frequency (model)", "frequency (Hz)", "gain (dB)", "gain_model.png")

    # NOISE
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, table in curves.items():
        if table:
            frequency, density = zip(*table["noise"])
            axis.loglog(frequency, density, "C0" + style[corner], marker="o", label=corner)
    finish(figure, axis, "High-gain input-referred noise density (model)", "frequency (Hz)",
           "input noise (nV/√Hz)", "noise_model.png", fontsize=7)

    # DISTORTION
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, table in curves.items():
        if table:
            for colour, gain_range, label in (("C0", "hg", "40 dB, 200 Hz"), ("C1", "lg", "26 dB, 1 kHz")):
                amplitude, thd = zip(*table["thd"][gain_range])
                axis.plot(amplitude, thd, colour + style[corner], marker=".", label=f"{label}, {corner}")
    axis.axhline(-60, color="k", linewidth=0.8)
    finish(figure, axis, "THD against amplitude (model)", "peak differential input (mV)", "THD (dB)",
           "thd_model.png", which="major")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        curves = read_records(args.records)
    except RecordError as error:
        sys.exit(f"datasheet_plots: {error}")
    plot(curves, args.folder)


if __name__ == "__main__":
    main()
