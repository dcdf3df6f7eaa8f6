#!/usr/bin/env python3
"""Write a yosys JSON netlist as a SPICE subcircuit of standard cells.

Each cell's pins are placed in the order of its .subckt line in the cell
library, which is read at run time. Cell supply pins go to the subcircuit's
rails, and a constant on a cell input goes to the matching rail.
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
RAIL_OF_CONSTANT = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Map each .subckt name in a SPICE library to its pin list."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}")

    # Continuation lines belong to the line above.
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def spice_name(name):
    name = name.lstrip("\\$")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def load_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    try:
        module = design["modules"][top]
        module["ports"], module["cells"]
    except (KeyError, TypeError):
        raise NetlistError(f"{path} holds no module {top} with ports and cells")
    return module


def name_nets(module, supplies):
    """Give every bit a net name: port names first, then public wires."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}; map it to a tie cell first")
            name = port if len(bits) == 1 else f"{port}_{index}"
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are the same net; a subcircuit cannot alias two ports")
            names[bit] = name
    taken = set(names.values()) | set(supplies)

    netnames = sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 1), item[0]))
    for wire, info in netnames:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(wire) if not info.get("hide_name", 1) else f"n{bit}"
            name = base if len(bits) == 1 else f"{base}_{index}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
    return names


def convert(module, top, cell_pins, ports):
    supplies = [p for p in ports if p in SUPPLY_PINS.values()]
    if sorted(supplies) != ["vdd", "vss"]:
        raise NetlistError("the port list must name vdd and vss")
    names = name_nets(module, supplies)

    expected = set(module["ports"])
    listed = [p for p in ports if p not in supplies]
    if sorted(listed) != sorted(expected):
        missing = sorted(expected - set(listed))
        extra = sorted(set(listed) - expected)
        raise NetlistError(f"port list does not match module {top}: missing {missing}, unknown {extra}")
    multibit = [p for p in listed if len(module["ports"][p]["bits"]) != 1]
    if multibit:
        raise NetlistError(f"multi-bit ports are not supported: {multibit}")

    lines = [f".subckt {top} {' '.join(ports)}"]
    used = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell.get("type", "")
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name} of type {kind!r} is not in the cell library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin, "output") != "output":
                    raise NetlistError(f"input {pin} of {cell_name} is not connected")
                nodes.append(f"{spice_name(cell_name)}_{pin}_open")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in RAIL_OF_CONSTANT or directions.get(pin) == "output":
                    raise NetlistError(f"pin {pin} of {cell_name} is tied to {bit!r}")
                nodes.append(RAIL_OF_CONSTANT[bit])
            else:
                nodes.append(names[bit])
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"{cell_name} uses pins {sorted(unknown)} that {kind} does not have")

        instance = "X" + spice_name(cell_name)
        while instance.lower() in used:
            instance += "_"
        used.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="yosys write_json output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="SPICE library of the standard cells")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, vdd and vss included")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        module = load_module(args.json, args.top)
        text = convert(module, args.top, read_cell_pins(args.cells), args.ports.split())
    except NetlistError as error:
        print(f"yosys_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
