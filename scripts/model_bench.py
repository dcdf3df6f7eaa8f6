#!/usr/bin/env python3
"""Block simulations that feed the channel model, the model itself and the transistors' noise estimate."""
import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import noise_groups  # noqa: E402
import phachop_model as model  # noqa: E402

NOISE_BENCH = ROOT / "benches" / "ac_hg.sp"
ELECTRODES = ROOT / "benches" / "lib" / "electrodes.inc"
OFFSET = 0.3          # electrode offset of the recovery figure
THD_FREQUENCY = 200.0  # top of the noise band, where the loop gain is least
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                         r"no such command|Undefined parameter|Unable to open|Too (few|many) parameters|no such vector", re.M)
FALLBACK = "Transient op finished"


class BenchError(Exception):
    pass


# NETLIST
def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    # Rounded, so that 50u and 50e-6 are one unit size.
    return float(f"{float(match[1]) * SUFFIX.get(match[2] or '', 1.0):.12g}")


def read_subckts(path):
    """Lines of each subcircuit, lower case, continuations joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    joined = re.sub(r"\n\+", " ", text).lower().split("\n")
    cells, current = {}, None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1:
            current = cells.setdefault(fields[1], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            current.append(fields)
    return cells


def cell(cells, name):
    if name not in cells:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return cells[name]


def parameter(fields, key):
    for field in fields:
        if field.startswith(key + "="):
            return number(field.split("=", 1)[1])
    raise BenchError(f"no {key}= on {' '.join(fields)}")


def mim_units(lines):
    """(node, node, w, l) of every cap_cmim instance."""
    return [(fields[1], fields[2], parameter(fields, "w"), parameter(fields, "l"))
            for fields in lines if fields[0].startswith("x") and "cap_cmim" in fields]


def wire_capacitors(lines):
    return [(fields[1], fields[2], number(fields[3])) for fields in lines
            if fields[0].startswith("c") and len(fields) >= 4 and "cap_cmim" not in fields]


def between(units, one, other):
    return [(w, l) for a, b, w, l in units if {a, b} == {one, other}]


def electrode_bench():
    """Load capacitor and source resistors as the noise bench has them."""
    text = ELECTRODES.read_text().lower()
    load = re.search(r"^cloadp\s+\S+\s+\S+\s+(\S+)", text, re.M)
    source = re.search(r"^rsp\s+\S+\s+\S+\s+(\S+)(.*)$", text, re.M)
    if not load or not source:
        raise BenchError(f"no load capacitor or source resistor in {ELECTRODES}")
    return number(load[1]), number(source[1]), "noisy=0" not in source[2].replace(" ", "")


# DECKS
def deck(title, body):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"* phachop model: {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def passives_deck(sizes, resistor):
    lines = ["vdd vdd 0 {vdd}", "* ONE UNIT OF EACH CAPACITOR SIZE"]
    for index, (w, l) in enumerate(sizes):
        lines += [f"vc{index} t{index} 0 dc 0 ac 1", f"xc{index} t{index} 0 cap_cmim w={w:g} l={l:g}"]
    lines += ["* CHARGE-PATH RESISTOR", "vr r 0 dc 10m", f"xr r 0 0 rppd {resistor}", ".control", "op",
              "let r_charge = 10m / abs(i(vr))", 'echo "r_charge = $&r_charge"', "ac lin 1 1k 1k"]
    for index in range(len(sizes)):
        lines += [f"let c{index} = abs(imag(i(vc{index}))) / (2 * pi * 1k)", f'echo "unit{index} = $&c{index}"']
    lines.append(".endc")
    return deck("unit capacitors and the charge-path resistor", "\n".join(lines))


SUPPLY = "vdd vdd 0 {vdd}\n"
BIAS = "xbias{s} vdd 0 ib_ota{s} ib_cmfb{s} ib_servo{s} vcm_in{s} vcm_out{s} vmid{s} bias\n"


def chopper_deck():
    lines = [SUPPLY + BIAS.format(s=""), "vib_ota vdd ib_ota 0", "vib_cmfb vdd ib_cmfb 0", "vib_servo vdd ib_servo 0",
             "* PHASE 1 AT THE INPUT, FEEDBACK AND SERVO LEVELS",
             "vlin lin 0 {vdd/2}", "blfb lfb 0 v = v(vcm_out)", "blhp lhp 0 v = v(vmid)"]
    for name in ("in", "fb", "hp"):
        lines += [f"vap_{name} l{name} ap_{name} 0", f"van_{name} l{name} an_{name} 0",
                  f"vbp_{name} bp_{name} l{name} 1m", f"vbn_{name} bn_{name} l{name} 1m",
                  f"x{name} vdd 0 vdd 0 0 vdd ap_{name} an_{name} bp_{name} bn_{name} chopper"]
    lines += [".control", "op"]
    for name in ("in", "fb", "hp"):
        lines += [f"let ron_{name} = (1m / abs(i(vbp_{name})) + 1m / abs(i(vbn_{name}))) / 2",
                  f'echo "ron_{name} = $&ron_{name}"']
    lines.append(".endc")
    return deck("chopper on-resistance in phase 1", "\n".join(lines))


OTA_CURVES = """* OUTPUTS HELD AT VCM_OUT
{bias_h}vsh vdd ib_servoh 0
xotah vdd 0 iph inh oph onh cmfh vdd 0 ib_otah vcm_inh 0 ota
xcmfbh vdd 0 oph onh vcm_outh cmfh ib_cmfbh cmfb
vx x 0 0
biph iph 0 v = v(vcm_inh) + v(x)/2
binh inh 0 v = v(vcm_inh) - v(x)/2
bhcp hcp 0 v = v(vcm_outh)
bhcn hcn 0 v = v(vcm_outh)
vmp hcp oph 0
vmn hcn onh 0

* OPEN LOOP AT DC
* A bench loop sets the input that holds each output level yt, so the
* input for every output is read also where the gain has collapsed.
{bias_s}vsss vdd ib_servos 0
xotas vdd 0 ips ins ops ons cmfs vdd 0 ib_otas vcm_ins 0 ota
xcmfbs vdd 0 ops ons vcm_outs cmfs ib_cmfbs cmfb
vyt yt 0 0
bxl xl 0 v = v(yt) - v(ops) + v(ons)
bips ips 0 v = v(vcm_ins) + v(xl)/2
bins ins 0 v = v(vcm_ins) - v(xl)/2

.control
* Each sweep runs out from zero in two halves: a start on the rails found no
* operating point.
set wr_singlescale
set wr_vecnames
dc vx 0 0.12 0.5m
let current = (i(vmn) - i(vmp)) / 2
wrdata ota_current_up.txt current
dc vx 0 -0.12 -0.5m
let current = (i(vmn) - i(vmp)) / 2
wrdata ota_current_down.txt current
dc vyt 0 1.4 4m
let xd = v(xl)
let yd = v(ops) - v(ons)
wrdata ota_static_up.txt xd yd
dc vyt 0 -1.4 -4m
let xd = v(xl)
let yd = v(ops) - v(ons)
wrdata ota_static_down.txt xd yd
.endc
"""


def ota_curves_deck():
    return deck("OTA transfer curves, demodulator held in d1",
                SUPPLY + OTA_CURVES.format(bias_h=BIAS.format(s="h"), bias_s=BIAS.format(s="s")))


OTA_NOISE = """{bias}vsb vdd ib_servo 0
xota vdd 0 vip vin outp outn vcmfb vdd 0 ib_ota vcm_in 0 ota
xcmfb vdd 0 outp outn vcm_out vcmfb ib_cmfb cmfb
cloadp outp 0 20p
cloadn outn 0 20p

* DC LOOP
* 1 EH inductors close a unity differential loop at DC only, from unloaded
* copies of the references.
bdcp dcp 0 v = v(vcm_in) + v(outn) - v(vcm_out)
bdcn dcn 0 v = v(vcm_in) + v(outp) - v(vcm_out)
ldcp dcp vip 1e18
ldcn dcn vin 1e18

* STIMULUS
* The input comes through Cin and the rest of the array's capacitors load
* the OTA input, as in the channel, so the densities are referred to the
* channel input and hold the noise currents into vip and vin as well.
vsig sig 0 dc 0 ac 1
esigp sigp 0 sig 0 0.5
esign sign 0 sig 0 -0.5
vmip sigp cip 0
cinp cip vip {cin}
cinn sign vin {cin}
cotherp vip 0 {cother}
cothern vin 0 {cother}

.control
op
ac lin 1 1k 1k
let c_ota = abs(imag(i(vmip))) / (2 * pi * 1k * abs(v(vip))) - {cother}
echo "c_ota = $&c_ota"
noise v(outp,outn) vsig dec 20 1 50k 1
setplot noise1
set filetype=ascii
write ota_noise.raw
.endc
"""


def ota_noise_deck(cin, cother):
    return deck("OTA input capacitance and noise, demodulator held in d1",
                SUPPLY + OTA_NOISE.format(bias=BIAS.format(s=""), cin=f"{cin:.6g}", cother=f"{cother:.6g}"))


SERVO_DRIVE = """{bias}vio vdd ib_ota 0
vic vdd ib_cmfb 0
vrst rst 0 0

* DRIVE AND HELD STATE
* The inputs sit u either side of vcm_out and the outputs at the full range
* around vmid. Each integrating node is held at the reference follower's
* level through a 0 V source, whose current is the node's net current.
* The deck keeps the project's reltol: 1e-6 left the same 30 fA residue on
* those currents and stopped the seeded start at slow_cold.
vu u 0 0
bsp sp 0 v = v(vcm_out) + v(u)
bsn sn 0 v = v(vcm_out) - v(u)
bhp hpp 0 v = v(vmid) + 0.375
bhn hpn 0 v = v(vmid) - 0.375
xservo vdd 0 rst sp sn hpp hpn vcm_out vmid ib_servo servo
bref ref 0 v = v(xservo.l1r)
vsense_p xservo.sump ref 0
vsense_n xservo.sumn ref 0

.control
set wr_singlescale
set wr_vecnames
dc vu 0 0.6 5m
let current_p = i(vsense_p)
let current_n = i(vsense_n)
wrdata servo_drive_up.txt current_p current_n
dc vu 0 -0.6 -5m
let current_p = i(vsense_p)
let current_n = i(vsense_n)
wrdata servo_drive_down.txt current_p current_n
.endc
"""


SERVO_NOISE = """{bias}vio vdd ib_ota 0
vic vdd ib_cmfb 0
vrst rst 0 0

* INPUTS AT VCM_OUT, CHP AS THE LOAD
vsig sig 0 dc 0 ac 1
bsp sp 0 v = v(vcm_out) + v(sig)/2
bsn sn 0 v = v(vcm_out) - v(sig)/2
xservo vdd 0 rst sp sn hpp hpn vcm_out vmid ib_servo servo
chpp hpp 0 4p
chpn hpn 0 4p

* DC POINT
* The integrator has no DC loop: 1 EH inductors tie its outputs together and
* its integrating nodes to an unloaded copy of the reference follower.
bsvref svref 0 v = v(xservo.l1r)
lservo hpp hpn 1e18
lsump xservo.sump svref 1e18
lsumn xservo.sumn svref 1e18

.control
op
noise v(hpp,hpn) vsig dec 20 1 50k 1
setplot noise1
set filetype=ascii
write servo_noise.raw
.endc
"""


def servo_decks():
    bias = SUPPLY + BIAS.format(s="")
    return (deck("servo transconductor and node leakage", SERVO_DRIVE.format(bias=bias)),
            deck("servo output noise", SERVO_NOISE.format(bias=bias)))


def inline(path, seen=()):
    """A deck's lines with its own includes read in, so that the bench is run as it stands."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            included = ROOT / match[1]
            if included.name.startswith("chop_ctrl"):
                lines.append(f".include {included}")
            elif included not in seen:
                lines += inline(included, (*seen, path))
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


CHANNEL_POINT = """
* CHANNEL OPERATING POINT
* Newton from the held start's seeds once more, written out to seed the
* block decks.
.control
op
set filetype=ascii
write channel_op.raw
.endc
"""


def noise_bench_deck():
    lines = inline(NOISE_BENCH)
    return deck("transistor noise estimate, " + lines[0].lstrip("* "), "\n".join(lines[1:]) + CHANNEL_POINT)


# SEEDS
# At slow_cold Newton finds no point for the block decks from the default
# start, and the transient fallback leaves the bias core dead. Each block
# instance is seeded with .nodeset from the channel's own operating point,
# which the noise estimate finds by its held two-pass start. A .nodeset only
# starts Newton, so the point found is still the block deck's own.
def statements(text):
    """Lines of a netlist, lower case, continuations joined, comments and controls left out."""
    lines, control = [], False
    for line in re.sub(r"\n\+", " ", text).lower().split("\n"):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".control":
            control = True
        elif fields[0] == ".endc":
            control = False
        elif not control:
            lines.append(fields)
    return lines


def instances(lines, cells):
    """(name, nets, subcircuit) of every instance of a cell in the lines."""
    found = []
    for fields in lines:
        if fields[0].startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            if nets and nets[-1] in cells:
                found.append((fields[0], nets[:-1], nets[-1]))
    return found


def channel_nets(bench_text, cells):
    """For every instance of the channel core's cells, its name inside the bench and its nets as node names."""
    lines = statements(bench_text)
    core, ports, current = [], None, None
    for fields in lines:
        if fields[0] == ".subckt" and len(fields) > 2 and fields[1] == "channel_core":
            ports, current = fields[2:], core
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            current.append(fields)
    duts = [(name, nets) for name, nets, kind in instances(lines, {"channel_core"}) if name == "xdut"]
    if ports is None or len(duts) != 1 or len(duts[0][1]) != len(ports):
        raise BenchError("no channel core xdut in the noise bench")
    outside = dict(zip(ports, duts[0][1]))
    node = lambda net: outside.get(net, "xdut." + net)
    found = instances(core, cells)
    kinds = [kind for _, _, kind in found]
    return {kind: ("xdut." + name, [node(net) for net in nets]) for name, nets, kind in found if kinds.count(kind) == 1}


def driven(lines):
    """Nodes that a voltage source sets."""
    nodes = set()
    for fields in lines:
        if fields[0][0] in "ve" or (fields[0][0] == "b" and any(field.startswith("v") for field in fields[3:4])):
            nodes.update(fields[1:3])
    return nodes


def seeds(body, cells, channel, point):
    """.nodeset lines for a block deck: every node of its own instances and their nets, from the channel's point."""
    lines = statements(body)
    fixed = driven(lines) | {"0", "vdd", "vss", "gnd"}
    values = {}
    for name, nets, kind in instances(lines, cells):
        if kind not in channel:
            continue
        inside, outer = channel[kind]
        for vector, value in point.items():
            node = vector[len(inside) + 1:]
            if vector.startswith(inside + ".") and node.isidentifier():
                values.setdefault(f"{name}.{node}", value)
        for net, source in zip(nets, outer):
            if net not in fixed and source in point:
                values.setdefault(net, point[source])
    values = {node: value for node, value in values.items() if node not in fixed}
    if not values:
        raise BenchError("no block node to seed from the channel's operating point")
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(values.items()))


def read_point(path):
    """Node voltages of the channel's operating point, by lower-case name."""
    vectors = noise_groups.read_raw(path)
    point = {}
    for name, values in vectors.items():
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        elif "(" in name:
            continue
        if "#" in name:
            continue
        if len(values) != 1 or not math.isfinite(float(values[0])):
            raise BenchError(f"{path}: no finite operating point at {name}")
        point[name] = float(values[0])
    if not point:
        raise BenchError(f"{path}: no node voltage")
    return point


# RUNS
def simulate(folder, name, text, fallback=False, minutes=8):
    """Run one deck in its own folder and return its log. A block deck whose operating point needed the
    transient fallback stops at once and fails, because that point may have a node unsettled (the bias
    block's zero-current state), and each fallback of a sweep costs seconds; the noise estimate's own
    first pass is such a transient by design."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "deck.sp").write_text(text)
    with open(place / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        for _ in range(int(minutes * 120)):
            try:
                process.wait(timeout=0.5)
                break
            except subprocess.TimeoutExpired:
                if not fallback and FALLBACK in (place / "deck.log").read_text(errors="replace"):
                    break
        if process.poll() is None:
            process.kill()
            process.wait()
    output = (place / "deck.log").read_text(errors="replace")
    errors = [line.strip() for line in output.split("\n") if SPICE_ERROR.search(line) or (FALLBACK in line and not fallback)]
    if process.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice {'exit ' + str(process.returncode) if process.returncode else 'error'}: "
                         f"{errors[0] if errors else ''} (see {place / 'deck.log'})")
    return place, output


def figures(output, names):
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", output, re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return found


def read_table(path, names):
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(rows) < 3:
        raise BenchError(f"{path}: no data")
    header = rows[0]
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path}: not a number")
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: garbled table")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    if any(name not in columns for name in names):
        raise BenchError(f"{path}: columns {header}, expected {names}")
    return columns


def halves(folder, name, names):
    """One sweep from its two halves, in rising sweep order."""
    up, down = (read_table(folder / f"{name}_{half}.txt", names) for half in ("up", "down"))
    order = np.argsort(np.concatenate([down["v-sweep"][1:], up["v-sweep"]]))
    return {key: np.concatenate([down[key][1:], up[key]])[order] for key in names}


# BLOCK PARAMETERS
def device_spectra(vectors, instance):
    """Output noise power of each device of one instance, keyed by device name."""
    spectra = {}
    for name in noise_groups.device_totals(vectors):
        tokens = name[len("onoise_"):].split(".")
        if len(tokens) >= 3 and tokens[1] == instance:
            spectra[tokens[2]] = spectra.get(tokens[2], 0.0) + vectors[name] ** 2
    if not spectra:
        raise BenchError(f"no device of {instance} in the noise analysis")
    return spectra


def ota_noise(raw, netlist_ota, chop):
    """Input-referred densities of the OTA's front devices at the chopping frequency and of its back devices."""
    vectors = noise_groups.read_raw(raw)
    frequency = vectors["frequency"]
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    front, back = 0.0, np.zeros_like(frequency)
    groups = set()
    for device, power in device_spectra(vectors, "xota").items():
        if device not in netlist_ota:
            raise BenchError(f"OTA device {device} is not in the netlist")
        group, domain = noise_groups.ota_group(*netlist_ota[device])
        groups.add(group)
        if domain == "front":
            front += noise_groups.at_frequency(frequency, power / gain ** 2, chop)
        else:
            back += power / gain ** 2
    if "pair" not in groups:
        raise BenchError("no input pair in the OTA's noise")
    return front, frequency, back


def servo_noise(raw):
    """Output density of the servo less its integrating transconductors and charge-path resistors, which the model adds."""
    vectors = noise_groups.read_raw(raw)
    amplifier, parts = np.zeros_like(vectors["frequency"]), set()
    for device, power in device_spectra(vectors, "xservo").items():
        if re.match(r"xmr[ab]", device):
            parts.add("transconductor")
        elif re.match(r"xrc[pn]", device):
            parts.add("charge path")
        else:
            amplifier += power
            parts.add("amplifier")
    if parts != {"transconductor", "charge path", "amplifier"}:
        raise BenchError(f"servo noise has only {sorted(parts)}")
    return vectors["frequency"], amplifier


def capacitances(cells, units):
    """Capacitors of one side from the netlist: MIM units and the wiring at the OTA input."""
    array = cell(cells, "cap_array")
    mim = mim_units(array)

    def total(one, other, lines=None):
        found = between(mim if lines is None else lines, one, other)
        if not found:
            raise BenchError(f"no capacitor between {one} and {other}")
        return sum(units[size] for size in found)

    cin, cfb, cfb_lg, chp = total("xp", "vip"), total("fbp", "vip"), total("lgp", "vip"), total("hpp", "vip")
    wiring = 0.0
    signal = {"xp": "cin", "xn": "-cin", "fbp": "cfb", "fbn": "-cfb", "lgp": "cfb_lg", "lgn": "-cfb_lg", "hpp": "chp", "hpn": "-chp"}
    shares = {"cin": 0.0, "cfb": 0.0, "cfb_lg": 0.0, "chp": 0.0}
    for one, other, value in wire_capacitors(array):
        if "vip" not in (one, other):
            continue
        node = other if one == "vip" else one
        if node == "vin":
            wiring += 2 * value
        elif node in signal:
            # Coupling to the other side's node subtracts from the signal and adds twice to the total.
            name = signal[node].lstrip("-")
            if signal[node].startswith("-"):
                shares[name] -= value
                wiring += 2 * value
            else:
                shares[name] += value
        else:
            wiring += value

    out = mim_units(cell(cells, "cap_out"))
    servo = mim_units(cell(cells, "servo"))
    cout_lg = sum(units[(w, l)] for a, b, w, l in out if {a, b} == {"outp", "vss"})
    cout_hg = sum(units[(w, l)] for a, b, w, l in out if {a, b} == {"hgp", "vss"})
    c_int = sum(units[(w, l)] for a, b, w, l in servo if {a, b} == {"sump", "cresp"})
    if not cout_lg or not cout_hg or not c_int:
        raise BenchError("no output or integrating capacitor in the netlist")
    return {"cin": cin + shares["cin"], "cfb": cfb + shares["cfb"], "cfb_lg": cfb_lg + shares["cfb_lg"],
            "chp": chp + shares["chp"], "wiring": wiring, "cout_lg": cout_lg, "cout_hg": cout_hg, "c_int": c_int}


def charge_resistor(cells):
    for fields in cell(cells, "servo"):
        if fields[0] == "xrcp" and "rppd" in fields:
            return " ".join(field for field in fields[fields.index("rppd") + 1:])
    raise BenchError("no charge-path resistor xrcp in the servo")


def gm_and_rout(curve_x, curve_current, static_x, static_y):
    """gm from the held-output curve and the DC gain from the static curve, both at the static point of zero output."""
    x0 = float(np.interp(0.0, static_y[np.argsort(static_y)], static_x[np.argsort(static_y)]))
    step = 2e-3
    gm = 2 * (np.interp(x0 + step, curve_x, curve_current) - np.interp(x0 - step, curve_x, curve_current)) / (2 * step)
    near = np.abs(static_y) < 0.1
    if near.sum() < 3:
        raise BenchError("the static curve has fewer than three points within 0.1 V of zero output")
    gain = np.polyfit(static_x[near], static_y[near], 1)[0]
    if gm <= 0 or gain <= 0:
        raise BenchError(f"OTA gm {gm:g} S and DC gain {gain:g}: not the polarity that the feedback chopper expects")
    return float(gm), float(gain / gm)


def block_parameters(folder, cells, chop):
    """Every block simulation; returns the model's parameters and the transistors' estimate."""
    units_needed = sorted({(w, l) for name in ("cap_array", "cap_out", "servo") for _, _, w, l in mim_units(cell(cells, name))})
    drive_deck, noise_deck = servo_decks()
    passives = figures(simulate(folder, "passives", passives_deck(units_needed, charge_resistor(cells)))[1],
                       ["r_charge"] + [f"unit{i}" for i in range(len(units_needed))])
    units = {size: passives[f"unit{index}"] for index, size in enumerate(units_needed)}
    caps = capacitances(cells, units)
    cother = caps["cfb"] + caps["cfb_lg"] + caps["chp"] + caps["wiring"]
    # The noise estimate runs first, beside the chopper deck, because its
    # operating point seeds the other block decks. Two simulations at a time.
    bench = noise_bench_deck()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        estimate = pool.submit(simulate, folder, "noise_estimate", bench, fallback=True)
        done = {"chopper": simulate(folder, "chopper", chopper_deck())}
        done["noise_estimate"] = estimate.result()
        point = read_point(done["noise_estimate"][0] / "channel_op.raw")
        channel = channel_nets(bench, set(cells))
        seeded = lambda text: text[:-len(".end\n")] + seeds(text, set(cells), channel, point) + ".end\n"
        jobs = [("ota_curves", ota_curves_deck()), ("ota_noise", ota_noise_deck(caps["cin"], cother)),
                ("servo_drive", drive_deck), ("servo_noise", noise_deck)]
        done.update(zip([name for name, _ in jobs], pool.map(lambda job: simulate(folder, job[0], seeded(job[1])), jobs)))

    ron = figures(done["chopper"][1], ["ron_in", "ron_fb", "ron_hp"])
    c_ota = figures(done["ota_noise"][1], ["c_ota"])["c_ota"]

    current = halves(done["ota_curves"][0], "ota_current", ["v-sweep", "current"])
    static = halves(done["ota_curves"][0], "ota_static", ["v-sweep", "xd", "yd"])
    gm, rout = gm_and_rout(current["v-sweep"], current["current"], static["xd"], static["yd"])
    front, back_frequency, back = ota_noise(done["ota_noise"][0] / "ota_noise.raw", noise_groups.read_ota(os.environ["SIGNOFF_NETLIST"]), chop)

    drive = halves(done["servo_drive"][0], "servo_drive", ["v-sweep", "current_p", "current_n"])
    amp_frequency, amp = servo_noise(done["servo_noise"][0] / "servo_noise.raw")

    cload, electrode, electrode_noisy = electrode_bench()
    estimate = noise_groups.estimate(noise_groups.read_raw(done["noise_estimate"][0] / "noise.raw"), 1.0, 200.0, chop,
                                     ("pair", "servo"), noise_groups.read_ota(os.environ["SIGNOFF_NETLIST"]))
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature": float(os.environ["SIGNOFF_TEMP"]) + 273.15,
        "capacitors": {"cin": caps["cin"], "cfb": caps["cfb"], "cfb_lg": caps["cfb_lg"], "chp": caps["chp"],
                       "cpar": caps["wiring"] + c_ota, "cout_lg": caps["cout_lg"], "cout_hg": caps["cout_hg"],
                       "cload": cload, "c_int": caps["c_int"]},
        "ota": {"gm": gm, "rout": rout, "front_density": front,
                "back_frequency": back_frequency.tolist(), "back_density": back.tolist(),
                "curve_x": current["v-sweep"].tolist(), "curve_current": current["current"].tolist(),
                "static_y": static["yd"].tolist(), "static_x": static["xd"].tolist()},
        "switches": {"ron_in": ron["ron_in"], "ron_fb": ron["ron_fb"], "ron_hp": ron["ron_hp"]},
        "servo": {"drive": drive["v-sweep"].tolist(), "current_p": drive["current_p"].tolist(),
                  "current_n": drive["current_n"].tolist(), "amp_frequency": amp_frequency.tolist(),
                  "amp_density": amp.tolist(), "r_charge": passives["r_charge"]},
        "electrode": electrode, "electrode_noisy": electrode_noisy, "chop": chop,
        "transistors": {group: power for group, power in estimate.items()},
    }
    return parameters


# MODEL
def channel_from(parameters):
    """The model's channel from a saved parameter set."""
    try:
        arrays = lambda part: {key: np.asarray(value, dtype=float) if isinstance(value, list) else float(value)
                               for key, value in part.items()}
        channel = model.Channel(
            caps=model.Capacitors(**{key: float(value) for key, value in parameters["capacitors"].items()}),
            ota=model.Ota(**arrays(parameters["ota"])),
            switches=model.Switches(**{key: float(value) for key, value in parameters["switches"].items()}),
            servo=model.Servo(**arrays(parameters["servo"])),
            temperature=float(parameters["temperature"]),
            chop=float(parameters["chop"]),
            electrode=float(parameters["electrode"]),
            electrode_noisy=bool(parameters["electrode_noisy"]),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"parameter set incomplete or garbled: {error!r}")
    return model.check(channel)


def transistor_noise(parameters):
    groups = parameters.get("transistors")
    if not groups or not all(isinstance(value, (int, float)) and value >= 0 for value in groups.values()):
        raise BenchError("no transistor noise estimate in the parameter set")
    return math.sqrt(sum(groups.values()))


def model_figures(parameters):
    """The figures that the bench prints, in order."""
    channel = channel_from(parameters)
    noise = model.input_noise(channel, "hg")
    transistors = transistor_noise(parameters)
    shares = model.noise_shares(channel, "hg")
    amplitude = model.amplitude_at_thd(channel, "hg", THD_FREQUENCY)
    return {
        "gm_us": channel.ota.gm * 1e6,
        "rout_mohm": channel.ota.rout * 1e-6,
        "ota_front_input_nv": math.sqrt(channel.ota.front_density) * 1e9,
        "noise_gain": model.noise_gain(channel),
        "cin_pf": channel.caps.cin * 1e12,
        "cfb_ff": channel.caps.cfb * 1e15,
        "chp_pf": channel.caps.chp * 1e12,
        "c_int_pf": channel.caps.c_int * 1e12,
        "ron_in_kohm": channel.switches.ron_in * 1e-3,
        "servo_g_ps": channel.servo.conductance() * 1e12,
        "servo_leak_fa": max(abs(value) for value in channel.servo.leakage()) * 1e15,
        "gain_db": 20 * math.log10(abs(model.closed_loop_gain(channel, "hg", 200.0))),
        "gain_lg_db": 20 * math.log10(abs(model.closed_loop_gain(channel, "lg", 1000.0))),
        "bw_hz": model.bandwidth(channel, "hg"),
        "f_hp_hz": model.high_pass_corner(channel, "hg"),
        "recovery_s": model.worst_recovery(channel, OFFSET),
        "noise_front_uvrms": math.sqrt(shares["front"]) * 1e6,
        "noise_back_uvrms": math.sqrt(shares["back"]) * 1e6,
        "noise_servo_uvrms": math.sqrt(shares["servo"]) * 1e6,
        "noise_uvrms": noise * 1e6,
        "noise_transistors_uvrms": transistors * 1e6,
        "thd_limit_mvrms": amplitude / math.sqrt(2) * 1e3,
        "dr_hg_db": 20 * math.log10(amplitude / math.sqrt(2) / noise),
        "noise_match_pct": 100 * abs(noise - transistors) / transistors,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="the channel model from block simulations at one corner")
    parser.add_argument("--params", help="model a saved parameter set instead of simulating")
    parser.add_argument("--chop", type=float, default=40e3)
    args = parser.parse_args(argv)

    try:
        if args.params:
            try:
                parameters = json.loads(Path(args.params).read_text())
            except (OSError, ValueError) as error:
                raise BenchError(f"cannot read {args.params}: {error}")
        else:
            folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
            cells = read_subckts(os.environ["SIGNOFF_NETLIST"])
            parameters = block_parameters(folder, cells, args.chop)
            (Path(os.environ["SIGNOFF_DIR"]) / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
        values = model_figures(parameters)
    except (BenchError, model.ModelError, noise_groups.NoiseError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print("Model of the channel from block simulations: figures marked noise_transistors are the held-chopper estimate")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
