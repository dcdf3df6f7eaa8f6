#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist's MOS devices.

Magic writes one instance a finger. Fingers that share their nets (drain and
source in either order), model, length and every other parameter become one
instance of ng fingers, with widths, junction areas and perimeters added.
A merged device takes the orientation of most of its width, and one split
evenly has its drain on the gate's net where it is a diode, so that the
result does not depend on the order in which Magic lists the fingers. Every other line is kept as written.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
ADDED = ("w", "ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"short device line: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep or not key or not text:
            raise MergeError(f"unparsed parameter {field!r} in {name}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name} has no {key}")
    return name, (drain, gate, source, bulk), model, params


def orientation(group, gate, ends):
    """Drain net of a merged device."""
    widths = group["w_by_drain"]
    most = max(widths.values())
    if list(widths.values()).count(most) == 1:
        return max(widths, key=widths.get)
    if ends[0] != ends[1] and gate in ends:
        return gate
    return group["first"]


def merge(text):
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends")

    groups = {}
    order = []
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            name, (drain, gate, source, bulk), model, params = parse_mos(line)
            ends = tuple(sorted((drain, source)))
            fixed = tuple(sorted((k, v) for k, v in params.items() if k not in ADDED + ("ng",)))
            key = (model, gate, bulk, ends, fixed)
            if key not in groups:
                groups[key] = {"name": name, "first": drain, "ng": 0, "w_by_drain": {},
                               **{k: 0.0 for k in ADDED}}
                order.append(key)
                out.append(key)
            group = groups[key]
            group["ng"] += int(value(params.get("ng", "1")))
            width = value(params["w"])
            group["w_by_drain"][drain] = group["w_by_drain"].get(drain, 0.0) + width
            # sums are kept with the drain on ends[0]
            swap = SWAP if drain != ends[0] else {}
            for k in ADDED:
                group[swap.get(k, k)] += value(params.get(k, "0"))
        else:
            out.append(line)

    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        model, gate, bulk, ends, fixed = item
        group = groups[item]
        drain = orientation(group, gate, ends)
        source = ends[1] if drain == ends[0] else ends[0]
        swap = SWAP if drain != ends[0] else {}
        sized = " ".join(f"{k}={group[swap.get(k, k)]:.6g}" for k in ADDED)
        rest = " ".join(f"{k}={v}" for k, v in fixed if k != "l")
        length = dict(fixed)["l"]
        text_out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                        f"{sized} l={length} ng={group['ng']} {rest}".rstrip())
    return "\n".join(text_out) + "\n", len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        merged, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* merged by scripts/merge_fingers.py from {args.netlist}, {devices} MOS instances\n"
    args.output.write_text(header + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
