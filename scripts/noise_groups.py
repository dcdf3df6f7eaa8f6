#!/usr/bin/env python3
import argparse
import fnmatch
import math
import os
import sys

import numpy as np

FOLD_BACK = math.pi ** 2 / 8

# DEVICE GROUPS
# Keyed by "block/device" below the bench's DUT instance. The first match wins.
# Chopped-domain devices (between the input and feedback choppers and the
# demodulator) are "front"; their noise is taken at the chopping frequency.
GROUPS = [
    ("xota/xmpair*", "pair", "front"),
    ("xota/xmtail*", "tail", "front"),
    ("xota/xmsink*", "sinks", "front"),
    ("xota/xmdem*", "demod", "front"),
    ("xota/xmpr*", "pseudo", "front"),
    ("xota/xmnc*", "cascodes", "back"),
    ("xota/xmpc*", "cascodes", "back"),
    ("xota/xmtop*", "tops", "back"),
    ("xota/*", "ota_bias", "back"),
    ("xchin/*", "ch_in", "front"),
    ("xchfb/*", "ch_fb", "front"),
    ("xchhp/*", "ch_hp", "front"),
    ("xcaps/*", "caps", "front"),
    ("xcmfb/*", "cmfb", "back"),
    ("xbias/*", "bias", "back"),
    ("xservo/*", "servo", "back"),
    ("xcout/*", "cap_out", "back"),
]


# OTA DEVICES BY THEIR NETS
# An extracted OTA numbers its devices, so they are grouped by the nets of
# their terminals as the schematic names them. The first rule that matches wins.
BOOSTER_NETS = {"bt_p", "bt_n", "bm_p", "bm_n", "vref", "vra"}


def ota_group(drain, gate, source, bulk):
    channel = {drain, source}
    if gate in ("vip", "vin"):
        return "pair", "front"
    if gate in ("d1", "d2"):
        return "demod", "front"
    if gate == "vgpr" or "vgpr" in channel:
        return "pseudo", "front"
    if gate == "vcmfb" or (gate == "vbn" and channel & {"fold_a", "fold_b"}):
        return "sinks", "front"
    if gate == "ib" and "tail" in channel:
        return "tail", "front"
    if gate == "ib" and channel & {"top_p", "top_n"}:
        return "tops", "back"
    if gate in ("ncg_p", "ncg_n", "vbpc") or {drain, gate, source} & BOOSTER_NETS:
        return "cascodes", "back"
    return "ota_bias", "back"


class NoiseError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice ascii raw file of one real plot."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}")

    header = {}
    row = 0
    while row < len(lines) and not lines[row].startswith("Variables:"):
        key, _, value = lines[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: not a real plot")

    names = []
    for line in lines[row + 1:row + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    row += 1 + count
    if row >= len(lines) or lines[row].strip() != "Values:":
        raise NoiseError(f"{path}: no values")

    numbers = []
    for line in lines[row + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: bad value line {line!r}")
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_totals(names):
    """Per-device output spectra, leaving out their components."""
    devices = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = []
    for name in devices:
        if not any(name.startswith(other + "_") for other in devices if other != name):
            totals.append(name)
    return totals


def read_ota(path):
    """Terminal nets (drain, gate, source, bulk) of each MOS in the netlist's ota subcircuit."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}")
    devices = {}
    inside = False
    for line in lines:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == "ota":
            inside = True
        elif inside and fields[0] == ".ends":
            break
        elif inside and fields[0].startswith("x") and any(f.startswith("sg13_") for f in fields):
            if len(fields) < 6:
                raise NoiseError(f"{path}: short device line {line!r}")
            devices[fields[0]] = tuple(fields[1:5])
    if not devices:
        raise NoiseError(f"{path}: no MOS in a subcircuit ota")
    return devices


def classify(name, ota=None):
    """Group and domain of a device vector such as onoise_n.xdut.xota.xm1.nsg13_lv_pmos."""
    tokens = name[len("onoise_"):].split(".")
    inner = [t for t in tokens[1:] if t.startswith("x")]
    if len(inner) < 3:
        raise NoiseError(f"{name}: no block and device below the DUT")
    key = f"{inner[1]}/{inner[2]}"
    if ota is not None and inner[1] == "xota":
        if inner[2] not in ota:
            raise NoiseError(f"{name}: device {inner[2]} is not in the ota netlist")
        return ota_group(*ota[inner[2]])
    for pattern, group, domain in GROUPS:
        if fnmatch.fnmatch(key, pattern):
            return group, domain
    raise NoiseError(f"{name}: device {key} is in no group")


def integrate_log(freq, density, low, high):
    """Integral of a density over [low, high] on a log frequency grid."""
    keep = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if keep.sum() < 2:
        raise NoiseError(f"fewer than two points between {low} and {high} Hz")
    f = freq[keep]
    return float(np.trapezoid(density[keep] * f, np.log(f)))


def at_frequency(freq, density, target):
    if not freq[0] <= target * (1 + 1e-6) or not freq[-1] >= target * (1 - 1e-6):
        raise NoiseError(f"the sweep does not reach {target} Hz")
    return float(np.exp(np.interp(np.log(target), np.log(freq), np.log(density))))


def estimate(vectors, low, high, chop, required=(), ota=None):
    """Input-referred noise power of each group over the band, in V^2."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"no vector {name}")
    freq = vectors["frequency"]
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise NoiseError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]

    groups = {}
    for name in device_totals(vectors):
        group, domain = classify(name, ota)
        density = (vectors[name] / gain) ** 2
        if domain == "front":
            power = at_frequency(freq, density, chop) * FOLD_BACK * (high - low)
        else:
            power = integrate_log(freq, density, low, high)
        groups[group] = groups.get(group, 0.0) + power

    for group in required:
        if group not in groups:
            raise NoiseError(f"no device of group {group} in the noise analysis")
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred noise by device group")
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise.raw"))
    parser.add_argument("--band", nargs=2, type=float, default=[1.0, 200.0], metavar=("LOW", "HIGH"))
    parser.add_argument("--chop", type=float, default=40e3)
    parser.add_argument("--cells", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice"),
                        help="netlist holding the ota subcircuit, drawn or schematic")
    parser.add_argument("--require", nargs="*", default=["pair", "servo"])
    args = parser.parse_args(argv)

    try:
        ota = read_ota(args.cells)
        groups = estimate(read_raw(args.raw), args.band[0], args.band[1], args.chop, args.require, ota)
    except NoiseError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1

    low, high = args.band
    print(f"Noise estimate: choppers held in phase 1, chopped-domain devices at {args.chop:g} Hz "
          f"times pi^2/8, the rest integrated from {low:g} to {high:g} Hz, source resistors noiseless")
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"noise_{group}_uvrms = {math.sqrt(power) * 1e6:.4f}")
    print(f"noise_uvrms = {math.sqrt(sum(groups.values())) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
