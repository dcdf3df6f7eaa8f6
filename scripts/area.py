#!/usr/bin/env python3
import argparse
import re
import sys

# Footprint allowances around each device, in um: a MIM unit's plate spacing
# and a transistor's diffusion, contacts and well spacing.
MIM_MARGIN = 0.6
MOS_MARGIN = 0.5

KINDS = {"sg13_": "mos", "cap_cmim": "mim", "rppd": "res", "rhigh": "res"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class AreaError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip().lower())
    if not match:
        raise AreaError(f"cannot read the value {text!r}")
    try:
        return float(match.group(1)) * UNITS[match.group(2)]
    except ValueError:
        raise AreaError(f"cannot read the value {text!r}")


def subcircuits(text):
    """Device lines of each subcircuit, by name."""
    cells = {}
    name = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name].append(words)
    return cells


def device_area(words):
    """Footprint of one kit device in um^2, or None for what is not a kit device."""
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    model = next((w.lower() for w in words[1:] if "=" not in w and w.lower().startswith(tuple(KINDS))), None)
    if model is None:
        return None
    try:
        width = value(params["w"]) * 1e6
        length = value(params["l"]) * 1e6
    except KeyError:
        raise AreaError(f"{words[0]}: no w or l")
    count = value(params.get("m", "1"))
    # a resistor with b bends is b + 1 strips of length l
    count *= value(params.get("b", "0")) + 1
    kind = next(kind for prefix, kind in KINDS.items() if model.startswith(prefix))
    margin = MIM_MARGIN if kind == "mim" else MOS_MARGIN
    return kind, count * (width + 2 * margin) * (length + 2 * margin)


def empty():
    return {"mim": 0.0, "mos": 0.0, "res": 0.0, "drawn": 0.0}


def cell_area(cells, name, extra, seen=(), drawn=None):
    """MIM, MOS and resistor area of a cell with everything below it; a drawn cell counts as its layout."""
    drawn = drawn or {}
    if name in drawn:
        return dict(empty(), drawn=drawn[name])
    if name in extra:
        return dict(empty(), mos=extra[name])
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"{name} contains itself")
    total = empty()
    for words in cells[name]:
        if not words[0].lower().startswith("x"):
            continue
        found = device_area(words)
        if found:
            total[found[0]] += found[1]
            continue
        child = next((w.lower() for w in reversed(words[1:]) if "=" not in w), None)
        below = cell_area(cells, child, extra, seen + (name,), drawn)
        for kind in total:
            total[kind] += below[kind]
    return total


def layout_area(path):
    """Area of a drawn cell from the width and height, in um, that its layout script wrote."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}")
    if len(words) != 2:
        raise AreaError(f"{path}: expected a width and a height, got {words!r}")
    try:
        width, height = (value(word) for word in words)
    except AreaError as error:
        raise AreaError(f"{path}: {error}")
    if width <= 0 or height <= 0:
        raise AreaError(f"{path}: a layout of {width} by {height} um")
    return width * height


def main(argv=None):
    parser = argparse.ArgumentParser(description="device area of a SPICE hierarchy")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cell", action="append", default=[], metavar="NAME=UM2",
                        help="a cell given by its own area, such as synthesised logic")
    parser.add_argument("--drawn", action="append", default=[], metavar="NAME=SIZE",
                        help="a drawn cell and the file holding its layout's width and height in um")
    args = parser.parse_args(argv)

    try:
        text = ""
        for path in args.netlists:
            with open(path) as handle:
                text += handle.read() + "\n"
        extra = {}
        for item in args.cell:
            name, _, area = item.partition("=")
            extra[name.lower()] = value(area)
        drawn = {}
        for item in args.drawn:
            name, _, path = item.partition("=")
            drawn[name.lower()] = layout_area(path)
        cells = subcircuits(text)
        top = args.top.lower()
        if top not in cells:
            raise AreaError(f"no subcircuit {top}")
        print(f"{'instance':12} {'cell':12} {'drawn_um2':>10} {'mim_um2':>10} {'mos_um2':>10} {'res_um2':>10}")
        for words in cells[top]:
            if words[0].lower().startswith("x") and not device_area(words):
                child = next(w.lower() for w in reversed(words[1:]) if "=" not in w)
                area = cell_area(cells, child, extra, drawn=drawn)
                print(f"{words[0].lower():12} {child:12} {area['drawn']:10.0f} {area['mim']:10.0f} "
                      f"{area['mos']:10.0f} {area['res']:10.0f}")
        total = cell_area(cells, top, extra, drawn=drawn)
    except (OSError, AreaError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"drawn_um2 = {total['drawn']:.0f}")
    print(f"mim_um2 = {total['mim']:.0f}")
    print(f"mos_um2 = {total['mos']:.0f}")
    print(f"res_um2 = {total['res']:.0f}")
    print(f"area_mm2 = {sum(total.values()) * 1e-6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
