#!/usr/bin/env python3
"""Gain of a sine tone from a transient, by a least-squares fit over a window."""
import argparse
import math
import os
import sys

import numpy as np

MIN_POINTS = 20


class FitError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise FitError(f"{path}: no data")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise FitError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {' '.join(fields)!r}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def period_means(time, signal, start, stop, period):
    """Means of the signal over whole periods from start, at each period's centre."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 8:
        raise FitError(f"fewer than eight periods of {period:g} s between {start:g} and {stop:g} s")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    edges = start + period * np.arange(count + 1)
    return edges[:-1] + period / 2, np.diff(np.interp(edges, time, area)) / period


def whole_periods(freq, start, stop, period):
    """Tone periods in [start, stop], which must be a whole number to a chopper period."""
    count = round((stop - start) * freq)
    if count < 1 or abs((stop - start) - count / freq) > period:
        raise FitError(f"{start:g} to {stop:g} s is not a whole number of {freq:g} Hz periods: "
                       "a fit with an offset and a drift needs whole periods, or a bare fit of "
                       "the difference of two runs")
    return count


def tone(time, signal, freq, start, stop, period, bare=False, whole=False):
    """Amplitude and phase of the tone at freq over [start, stop].

    The signal is first averaged over each chopper period, because the ripple
    at the chopping frequency would otherwise leak into a fit of part of a
    tone period. The fit then holds an offset and a linear drift beside the
    sine and cosine. Over part of a tone period those two terms and the tone
    are nearly collinear, so a settling tail moves the fitted amplitude by
    several times its own size; with whole set, such a fit must span whole
    tone periods. A bare fit leaves both terms out, for a signal that is the
    difference of two runs from one start and holds no settling of its own.
    """
    if whole and not bare:
        whole_periods(freq, start, stop, period)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < MIN_POINTS:
        raise FitError(f"{keep.sum()} points between {start:g} and {stop:g} s")
    if time[keep][0] > start + 0.01 * (stop - start) or time[keep][-1] < stop - 0.01 * (stop - start):
        raise FitError(f"the data does not cover {start:g} to {stop:g} s")
    step = np.diff(time)
    if np.any(step < 0):
        raise FitError("time runs backwards")

    # ngspice steps of a few fs around a breakpoint print as equal times; the
    # last sample of each tie is kept
    last = np.append(step > 0, True)
    time, signal = time[last], signal[last]
    t, y = period_means(time, signal, start, stop, period)

    phase = 2 * math.pi * freq * t
    middle = (start + stop) / 2
    columns = [np.sin(phase), np.cos(phase)]
    if not bare:
        columns += [np.ones_like(t), (t - middle) / (stop - middle)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise FitError(f"the window {start:g} to {stop:g} s cannot separate the tone from a drift")
    sine, cosine = coefficients[:2]
    return math.hypot(sine, cosine), math.atan2(cosine, sine)


def gain_db(tables, freq, start, stop, output, reference, period=25e-6, bare=False):
    """Gain from reference to output, both columns of one of the tables; bare fits the output alone bare."""
    owners = [table for table in tables if output in table]
    if not owners:
        raise FitError(f"no column {output}")
    table = owners[0]
    if reference not in table:
        raise FitError(f"no column {reference} beside {output}")
    time = table[next(iter(table))]
    # The reference is a bench source, an exact tone on a steady level, so its
    # fit over part of a period is exact; the output's fit is held to whole
    # periods unless it is bare.
    out, _ = tone(time, table[output], freq, start, stop, period, bare, whole=True)
    ref, _ = tone(time, table[reference], freq, start, stop, period)
    if ref <= 0 or out <= 0:
        raise FitError(f"no tone in {output} or {reference} between {start:g} and {stop:g} s")
    return 20 * math.log10(out / ref)


def parse_gain(text):
    """NAME:START:STOP:OUTPUT:REFERENCE[:TARGET_DB], times in seconds."""
    fields = text.split(":")
    if len(fields) not in (5, 6):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:START:STOP:OUTPUT:REFERENCE[:TARGET]")
    try:
        start, stop = float(fields[1]), float(fields[2])
        target = float(fields[5]) if len(fields) == 6 else None
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} has a time or target that is not a number")
    if stop <= start:
        raise argparse.ArgumentTypeError(f"{text!r} ends before it starts")
    return fields[0], start, stop, fields[3], fields[4], target


def main(argv=None):
    parser = argparse.ArgumentParser(description="tone gain by least-squares fit")
    parser.add_argument("--data", action="append",
                        help="wrdata file, may be repeated (default wave.txt in $SIGNOFF_DIR)")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--period", type=float, default=25e-6, help="chopper period to average over")
    parser.add_argument("--gain", type=parse_gain, action="append", required=True)
    parser.add_argument("--bare", action="append", default=[], metavar="NAME",
                        help="fit this gain's output with sine and cosine alone (a difference of two runs)")
    parser.add_argument("--worst", help="name of the worst |gain - target| over the gains with a target")
    parser.add_argument("--difference", nargs=3, metavar=("NAME", "A", "B"),
                        help="print NAME = A - B of two gains")
    parser.add_argument("--shift", nargs=3, metavar=("NAME", "A", "B"),
                        help="print NAME = |A - B| of two gains")
    args = parser.parse_args(argv)
    # Relative names are the bench's own files in its run folder.
    folder = os.environ.get("SIGNOFF_DIR", ".")
    files = [os.path.join(folder, path) for path in (args.data or ["wave.txt"])]

    try:
        tables = [read_table(path) for path in files]
        gains = {}
        errors = []
        unknown = set(args.bare) - {gain[0] for gain in args.gain}
        if unknown:
            raise FitError(f"--bare names no gain: {', '.join(sorted(unknown))}")
        for name, start, stop, output, reference, target in args.gain:
            gains[name] = gain_db(tables, args.freq, start, stop, output, reference, args.period,
                                  bare=name in args.bare)
            if target is not None:
                errors.append(abs(gains[name] - target))
        if args.worst and not errors:
            raise FitError("--worst needs a gain with a target")
        for pair in (args.difference, args.shift):
            for name in (pair or [])[1:]:
                if name not in gains:
                    raise FitError(f"no gain {name}")
    except FitError as error:
        print(f"sine_fit: {error}", file=sys.stderr)
        return 1

    for name, value in gains.items():
        print(f"{name} = {value:.4f}")
    if args.worst:
        print(f"{args.worst} = {max(errors):.4f}")
    if args.difference:
        name, first, second = args.difference
        print(f"{name} = {gains[first] - gains[second]:.4f}")
    if args.shift:
        name, first, second = args.shift
        print(f"{name} = {abs(gains[first] - gains[second]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
