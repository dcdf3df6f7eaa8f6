#!/usr/bin/env python3
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset_budget.sp"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# High-gain Cin/Cfb, which refers the output offset to the input.
GAIN = 100.0

# MATCHED GROUPS
# One device of each group is stepped. Its partners are taken to have the
# same sensitivity in magnitude, each with its own draw, so the group's
# share is the stepped device's times the square root of the count. Each
# chopper switch is two NMOS and two PMOS fingers, and each of its four
# strips has one NMOS and one PMOS dummy.
GROUPS = [
    ("OTA input pair", "xota.xmpair_p", 2),
    ("OTA sinks", "xota.xmsink_a", 2),
    ("OTA CM sinks", "xota.xmsink_cma", 2),
    ("OTA demodulator, d1", "xota.xmdem_1a", 2),
    ("OTA demodulator, d2", "xota.xmdem_2a", 2),
    ("OTA NMOS cascodes", "xota.xmnc_p", 2),
    ("OTA PMOS cascodes", "xota.xmpc_p", 2),
    ("OTA tops", "xota.xmtop_p", 2),
    ("booster inputs", "xota.xmnc_boost_in_p", 2),
    ("booster references", "xota.xmnc_boost_ref_p", 2),
    ("booster diodes", "xota.xmnc_boost_dio_p", 2),
    ("booster mirrors", "xota.xmnc_boost_mir_p", 2),
    ("booster tails", "xota.xmnc_boost_tail_p", 2),
    ("OTA pseudo-resistors", "xota.xmpr_p6", 12),
    ("CMFB sense pair", "xcmfb.xmsp", 2),
    ("CMFB reference pair", "xcmfb.xmrp", 2),
    ("CMFB tails", "xcmfb.xmtp", 2),
    ("CH_in NMOS fingers", "xchin.x1", 8),
    ("CH_in PMOS fingers", "xchin.x13", 8),
    ("CH_in NMOS dummies", "xchin.x2", 4),
    ("CH_in PMOS dummies", "xchin.x4", 4),
    ("CH_fb NMOS fingers", "xchfb.x1", 8),
    ("CH_fb PMOS fingers", "xchfb.x13", 8),
    ("CH_fb NMOS dummies", "xchfb.x2", 4),
    ("CH_fb PMOS dummies", "xchfb.x4", 4),
    ("CH_hp NMOS fingers", "xchhp.x1", 8),
    ("CH_hp PMOS fingers", "xchhp.x13", 8),
    ("CH_hp NMOS dummies", "xchhp.x2", 4),
    ("CH_hp PMOS dummies", "xchhp.x4", 4),
    ("servo input pair", "xservo.xm1p", 2),
    ("servo loads", "xservo.xm2xa", 2),
    ("servo first-stage CM sense", "xservo.xmka", 2),
    ("servo output PMOS", "xservo.xmophpp", 2),
    ("servo output NMOS", "xservo.xmonhpp", 2),
    ("servo class-AB inverters", "xservo.xmpiwb", 2),
    ("servo class-AB diodes", "xservo.xmndwb", 2),
    ("servo class-AB CM sources", "xservo.xmciwb", 2),
    ("servo class-AB CM sinks", "xservo.xmcswb", 2),
    ("servo CM sense, output side", "xservo.xmsahpp", 2),
    ("servo CM sense, middle side", "xservo.xmsbhpp", 2),
    ("servo CM pair", "xservo.xmc1", 2),
    ("servo pseudo-resistors", "xservo.xmrap0", 24),
    ("servo followers", "xservo.xmsfp", 3),
    ("servo follower sources", "xservo.xmpsp", 3),
    ("servo gate diodes", "xservo.xmdgp", 3),
    ("servo gate sinks", "xservo.xmnsp", 3),
    ("servo reset T-switch", "xservo.xms1p", 2),
]

# One side's Cin, Cfb and Chp, in kit MIM units.
CAPACITORS = [("Cin", "cstep_cin", 100), ("Cfb", "cstep_cfb", 1), ("Chp", "cstep_chp", 40)]
UNIT_SIDE_UM = 8.11
# The kit's cap_cmim draws a relative area error of 1 % over sqrt(W L) in um.
CAP_MISMATCH = 0.01

# The reset's start for the servo's first stage. The bench's aids hold the
# integrating nodes and the outputs but leave xa and xb free, so the stage's
# own offset drives them apart before the aids open; the reset shorts them.
FIRST_STAGE_HELD = """* xa and xb held together until the aids open, as the reset does
sxab xdut.xservo.xa xdut.xservo.xb open 0 opsw
.control
"""

# Kit mismatch parameters and their nominal values. dw and dl are absolute
# and are counted as a current-factor error dw/W and dl/L.
NOMINAL = {"delvto": 0.0, "factuo": 1.0}


class BudgetError(Exception):
    pass


def number(text):
    try:
        result = float(text)
    except (TypeError, ValueError):
        raise BudgetError(f"cannot read the number {text!r}")
    if not math.isfinite(result):
        raise BudgetError(f"the number {text!r} is not finite")
    return result


# NETLIST
def spice_value(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)", text.strip().lower())
    if not match:
        raise BudgetError(f"cannot read the value {text!r}")
    return number(match.group(1)) * units[match.group(2)]


def subcircuits(text):
    cells, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {}
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name is not None:
            cells[name][words[0].lower()] = words
    return cells


def instance_cell(words):
    return next(w for w in reversed(words) if "=" not in w).lower()


def device(cells, path):
    """Kit model, W and L in um and m of an instance path below channel_core."""
    *parents, leaf = path.lower().split(".")
    cell = "channel_core"
    for parent in parents:
        words = cells.get(cell, {}).get(parent)
        if not words:
            raise BudgetError(f"no instance {parent} in {cell}")
        cell = instance_cell(words)
    words = cells.get(cell, {}).get(leaf)
    if not words:
        raise BudgetError(f"no instance {leaf} in {cell}")
    model = next((w.lower() for w in words[1:] if w.lower().startswith("sg13_")), None)
    if model is None:
        raise BudgetError(f"{path} is not a kit MOS")
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    if "w" not in params or "l" not in params:
        raise BudgetError(f"{path} has no w or l")
    return model, spice_value(params["w"]) * 1e6, spice_value(params["l"]) * 1e6, number(params.get("m", "1"))


def all_devices(cells):
    """Every kit MOS below channel_core, as instance paths with their model."""
    found = []
    for instance, words in cells["channel_core"].items():
        for leaf, inner in cells.get(instance_cell(words), {}).items():
            model = next((w.lower() for w in inner[1:] if w.lower().startswith("sg13_")), None)
            if model:
                found.append(f"{instance}.{leaf}.n{model}")
    return found


# KIT
def kit_coefficients(models):
    found = {}
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib"):
        text = (models / name).read_text()
        for kind, parameter, value in re.findall(r"\.param\s+sg13g2_(\w+?_[np]mos)_(\w+)_mm\s*=\s*(\S+)", text):
            found[(f"sg13_{kind}", parameter)] = number(value)
    return found


def coefficient(coefficients, model, parameter):
    if (model, parameter) not in coefficients:
        raise BudgetError(f"no {parameter} mismatch for {model} in the kit")
    return coefficients[(model, parameter)]


def sigmas(coefficients, model, width, length, mult):
    """One device's threshold sigma in V and current-factor sigma, relative."""
    area = mult * width * length
    if area <= 0:
        raise BudgetError(f"{model} has no area")
    vt = coefficient(coefficients, model, "delvto") / math.sqrt(area)
    beta = math.sqrt(coefficient(coefficients, model, "factuo") ** 2 / area
                     + (coefficient(coefficients, model, "dw") * 1e6 / width) ** 2
                     + (coefficient(coefficients, model, "dl") * 1e6 / length) ** 2)
    return vt, beta


def step_below(value):
    """The largest power of ten that does not exceed value."""
    if value <= 0:
        raise BudgetError("a sigma of zero")
    return 10.0 ** math.floor(math.log10(value * (1 + 1e-9)))


# LOGS
def parse_log(text):
    """Unstepped offset, each step's offset, and the device whose step failed."""
    sections = re.split(r"^step (\S+)\n", text, flags=re.M)
    base = re.search(r"^odc_base = (\S+)$", sections[0], re.M)
    if base is None or re.search(r"^Error", sections[0], re.M):
        raise BudgetError("the unstepped run failed")
    steps = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        if re.search(r"^Error|aborted", body, re.M):
            return number(base.group(1)), steps, name
        match = re.search(rf"^odc {re.escape(name)} (\w+) (\S+) (\S+) = (\S+)$", body, re.M)
        if match is None:
            raise BudgetError(f"the step of {name} has no offset")
        parameter, step, readback, odc = match.groups()
        if not math.isclose(number(readback), number(step), rel_tol=1e-6, abs_tol=1e-18):
            raise BudgetError(f"{name} read back {parameter} = {readback}, not {step}")
        steps[(name, parameter)] = (number(step), number(odc))
    return number(base.group(1)), steps, None


def read_log(text):
    base, steps, failed = parse_log(text)
    if failed:
        raise BudgetError(f"the step of {failed} failed")
    return base, steps


def read_draws(text):
    """Each device parameter that a print in a sample's log reports."""
    draws = {}
    for path, parameter, value in re.findall(r"^@n\.xdut\.(\S+)\[(\w+)\] = (\S+)$", text, re.M):
        draws.setdefault(path, {})[parameter] = number(value)
    odc = re.search(r"^odc_sample = (\S+)$", text, re.M)
    if not draws or odc is None:
        raise BudgetError("the sample's log has no draws or no offset")
    return draws, number(odc.group(1))


# BUDGET
def sensitivity(base, stepped, step, nominal):
    if step == nominal:
        raise BudgetError("a step of zero")
    return (stepped - base) / (step - nominal)


def share(slope, sig, count):
    """A group's sigma at the input from its output sensitivity."""
    return abs(slope) * sig * math.sqrt(count) / GAIN


def budget(rows):
    ordered = sorted(rows, key=lambda row: -row["sigma_in"])
    return ordered, math.sqrt(sum(row["sigma_in"] ** 2 for row in rows))


# RUNS
def prepare(folder, cells, corner, pdk):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(cells, folder / "cells.spice")
    if corner is not None:
        (folder / "corner.inc").write_text(corner)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {pdk}/{OSDI}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def nominal_corner(pdk):
    libs = [("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
            ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt")]
    lines = [f".lib {pdk}/{MODELS}/{name}.lib {section}" for name, section in libs]
    lines += [".option seed=1 method=gear reltol=1e-3 gmin=1e-15 chgtol=1e-15", ".temp 27", ".param vdd=1.2"]
    return "\n".join(lines) + "\n"


def batch_deck(devices=(), parameter="delvto", step=1e-3, caps=(), cap_step=1e-15, held=(), first_stage=False):
    text = DECK.read_text()
    if first_stage:
        text, found = re.subn(r"^\.control\n", lambda _: FIRST_STAGE_HELD, text, flags=re.M)
        if found != 1:
            raise BudgetError("the deck has no control section")
    for old, new in ((r"set steps = \( \)", f"set steps = ( {' '.join(devices)} )"),
                     (r"set param = delvto", f"set param = {parameter}"),
                     (r"set step = 1e-3", f"set step = {step:.6g}"),
                     (r"set nominal = 0", f"set nominal = {NOMINAL[parameter]:g}"),
                     (r"set caps = \( \)", f"set caps = ( {' '.join(caps)} )"),
                     (r"set cap_step = 1e-15", f"set cap_step = {cap_step:.6g}"),
                     (r"\* HELD DRAWS\n", "* HELD DRAWS\n" + "".join(
                         f"alter @n.xdut.{path}[{name}] = {value:.10g}\n" for path, name, value in held))):
        text, found = re.subn(old, lambda _: new, text)
        if found != 1:
            raise BudgetError(f"the deck has no line {old!r}")
    return text


def simulate(folder, name, deck, reuse=False):
    """Runs a deck and returns its log. With reuse, a finished log of the same deck is read again."""
    sp, log = folder / f"{name}.sp", folder / f"{name}.log"
    if reuse and sp.exists() and log.exists() and sp.read_text() == deck:
        text = log.read_text()
        if "odc_base" in text:
            return text
    sp.write_text(deck)
    with open(log, "w") as out:
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", sp.name], cwd=folder, stdout=out,
                       stderr=subprocess.STDOUT, timeout=600)
    return log.read_text()


def measure(folder, name, devices, parameter, step, reuse, first_stage=False):
    """Steps of one batch. A step whose transient fails is taken once more with the
    opposite sign, because the pseudo-transient of the operating point stops now
    and then on a small change; a second failure stops the budget."""
    text = simulate(folder, name, batch_deck(devices, parameter, step, first_stage=first_stage), reuse)
    base, steps, failed = parse_log(text)
    if failed is None:
        missing = [device for device in devices if (device, parameter) not in steps]
        if missing:
            raise BudgetError(f"{name}.log has no step of {missing[0]}")
        return base, steps
    mirrored = 2 * NOMINAL[parameter] - step
    print(f"note: the step of {failed} at {parameter} = {step:.6g} failed; taken at {mirrored:.6g}", file=sys.stderr)
    deck = batch_deck([failed], parameter, mirrored, first_stage=first_stage)
    _, again = read_log(simulate(folder, f"{name}_mirrored", deck, reuse))
    steps.update(again)
    rest = devices[devices.index(failed) + 1:]
    if rest:
        _, more = measure(folder, f"{name}_rest", rest, parameter, step, reuse, first_stage)
        steps.update(more)
    return base, steps


def run_all(folder, jobs, count):
    with ThreadPoolExecutor(count) as pool:
        return list(pool.map(lambda job: simulate(folder, *job), jobs))


def measure_all(jobs, count):
    with ThreadPoolExecutor(count) as pool:
        return list(pool.map(lambda job: measure(*job), jobs))


def netlist(args):
    return subcircuits(Path(args.cells).read_text() + Path(args.top).read_text())


def steps_command(args):
    pdk = Path(args.pdk)
    coefficients = kit_coefficients(pdk / MODELS)
    cells = netlist(args)
    folder = Path(args.out)
    prepare(folder, args.cells, nominal_corner(pdk), pdk)

    batches = {}
    devices = {}
    for _, path, _ in GROUPS:
        model, width, length, mult = device(cells, path)
        devices[path] = [model, width, length, mult]
        vt, beta = sigmas(coefficients, model, width, length, mult)
        full = f"{path}.n{model}"
        batches.setdefault(("delvto", step_below(vt)), []).append(full)
        batches.setdefault(("factuo", 1 + step_below(beta)), []).append(full)
    jobs = []
    for (parameter, step), members in sorted(batches.items()):
        for index in range(0, len(members), args.batch):
            jobs.append((folder, f"{parameter}_{step:.6g}_{index // args.batch}", members[index:index + args.batch],
                         parameter, step, args.reuse, args.first_stage_held))
    unit = 1.5e-15 * UNIT_SIDE_UM ** 2 + 4 * 0.04e-15 * UNIT_SIDE_UM
    caps = [(f"cap_{name}", batch_deck(caps=[element], cap_step=0.01 * units * unit, first_stage=args.first_stage_held))
            for name, element, units in CAPACITORS]

    results = measure_all(jobs, args.jobs)
    results += [read_log(text) for text in run_all(folder, caps, args.jobs)]
    bases = [base for base, _ in results]
    if max(bases) - min(bases) > 1e-9:
        raise BudgetError(f"the unstepped offset differs between runs: {bases}")
    steps = [[name, parameter, *value] for _, found in results for (name, parameter), value in found.items()]
    record = {"base": bases[0], "steps": steps, "devices": devices, "unit_f": unit}
    (folder / "steps.json").write_text(json.dumps(record, indent=1))
    print(f"odc_base = {bases[0]:.6g}")


def rows_from(record, coefficients):
    base = number(record["base"])
    steps = {(name, parameter): (number(step), number(odc)) for name, parameter, step, odc in record["steps"]}
    rows = []
    for name, path, count in GROUPS:
        if path not in record["devices"]:
            raise BudgetError(f"no device {path} in the steps")
        model, width, length, mult = record["devices"][path]
        vt, beta = sigmas(coefficients, model, width, length, mult)
        slopes = {}
        for parameter in NOMINAL:
            key = (f"{path}.n{model}", parameter)
            if key not in steps:
                raise BudgetError(f"no {parameter} step of {path}")
            step, odc = steps[key]
            slopes[parameter] = sensitivity(base, odc, step, NOMINAL[parameter])
        rows.append({"group": name, "device": f"{path}.n{model}", "count": count, "size": f"{width:g}/{length:g}",
                     "kind": model.replace("sg13_", ""), "sigma_vt": vt, "sens_vt": slopes["delvto"],
                     "sigma_beta": beta, "sens_beta": slopes["factuo"],
                     "sigma_in": math.hypot(share(slopes["delvto"], vt, count),
                                            share(slopes["factuo"], beta, count))})
    unit = number(record["unit_f"])
    unit_sigma = CAP_MISMATCH / UNIT_SIDE_UM
    for name, element, units in CAPACITORS:
        key = (element, "capacitance")
        if key not in steps:
            raise BudgetError(f"no step of {name}")
        step, odc = steps[key]
        slope = sensitivity(base, odc, step, 0.0)
        side = unit * unit_sigma * math.sqrt(units)
        rows.append({"group": f"{name} units", "device": element, "count": 2, "size": f"{units} units",
                     "kind": "cap_cmim", "sigma_vt": None, "sens_vt": slope * 1e-15, "sigma_beta": side / (unit * units),
                     "sens_beta": None, "sigma_in": share(slope, side, 2)})
    return base, rows


def report_command(args):
    record = json.loads(Path(args.steps).read_text())
    base, rows = rows_from(record, kit_coefficients(Path(args.pdk) / MODELS))
    ordered, total = budget(rows)
    print("| group | stepped device | n | W/L (um) | sigma Vt (mV) | dodc/dVt (V/V) "
          "| sigma beta (%) | dodc/dbeta (mV/%) | sigma at the input (uV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in ordered:
        vt = "" if row["sigma_vt"] is None else f"{row['sigma_vt'] * 1e3:.3g}"
        slope_vt = f"{row['sens_vt']:.3g}" if row["sigma_vt"] is not None else f"{row['sens_vt']:.3g} V/fF"
        slope_beta = "" if row["sens_beta"] is None else f"{row['sens_beta'] * 10:.3g}"
        print(f"| {row['group']} | {row['device']} | {row['count']} | {row['size']} | {vt} | {slope_vt} "
              f"| {row['sigma_beta'] * 100:.3g} | {slope_beta} | {row['sigma_in'] * 1e6:.3g} |")
    print(f"odc_base = {base:.6g}")
    print(f"sigma_in_rss = {total:.6g}")


# SAMPLES
def draws_command(args):
    """Reads every MOS draw of one sample and reruns its first search."""
    folder = Path(args.out)
    prepare(folder, args.cells, None, Path(args.pdk))
    text = Path(args.deck).read_text()
    devices = all_devices(netlist(args))
    prints = [f"print @n.xdut.{path}[{parameter}]" for path in devices for parameter in ("delvto", "factuo", "w", "l")]
    control = "\n".join([".control", *prints, "optran 1 1 1 1u 2m 0", "save v(outp) v(outn)",
                         "tran 0.25u 0.5m 0 0.25u", "let vo = v(outp) - v(outn)",
                         "meas tran odc avg vo from=0.25m to=0.5m", 'echo "odc_sample = $&odc"', ".endc"])
    text, found = re.subn(r"^\.control$.*?^\.endc$", lambda _: control, text, flags=re.M | re.S)
    if found != 1:
        raise BudgetError("the sample's deck has no control section")
    draws, odc = read_draws(simulate(folder, "draws", text))
    missing = [path for path in devices if set(draws.get(path, {})) != {"delvto", "factuo", "w", "l"}]
    if missing:
        raise BudgetError(f"no draws of {', '.join(missing[:3])}")
    (folder / "draws.json").write_text(json.dumps({"odc": odc, "draws": draws}, indent=1))
    print(f"odc_sample = {odc:.6g}")


def held_command(args):
    """First search of the nominal channel with chosen devices at a sample's draws."""
    pdk = Path(args.pdk)
    record = json.loads(Path(args.draws).read_text())
    folder = Path(args.out)
    prepare(folder, args.cells, nominal_corner(pdk), pdk)
    jobs = []
    for choice in args.hold:
        name, _, prefixes = choice.partition("=")
        chosen = [path for path in record["draws"] if any(path.startswith(p) for p in prefixes.split(","))]
        if not chosen:
            raise BudgetError(f"{name} holds no device")
        held = [(path, parameter, record["draws"][path][parameter]) for path in chosen
                for parameter in ("delvto", "factuo", "w", "l")]
        jobs.append((f"held_{name}", batch_deck(held=held, first_stage=args.first_stage_held)))
    for (name, _), text in zip(jobs, run_all(folder, jobs, args.jobs)):
        base, _ = read_log(text)
        print(f"odc_{name} = {base:.6g}")
    print(f"odc_sample = {number(record['odc']):.6g}")


def main():
    parser = argparse.ArgumentParser(description="Per-device offset budget of the high-gain channel")
    parser.add_argument("--pdk", default="/opt/pdk")
    commands = parser.add_subparsers(dest="command", required=True)
    stepper = commands.add_parser("steps", help="step each group's device in the nominal channel")
    reporter = commands.add_parser("report", help="the budget table from a steps.json")
    drawer = commands.add_parser("draws", help="one sample's draws from its cmrr_hg deck")
    holder = commands.add_parser("held", help="the nominal channel with some devices at a sample's draws")
    for command in (stepper, holder):
        command.add_argument("--first-stage-held", action="store_true",
                             help="hold the servo's xa and xb together until the aids open, as the reset does")
    for command in (stepper, drawer, holder):
        command.add_argument("--cells", required=True, help="cells.spice of a cmrr_hg run")
        command.add_argument("--top", default=str(ROOT / "netlist" / "channel.spice"))
        command.add_argument("--out", required=True)
        command.add_argument("-j", "--jobs", type=int, default=2)
    stepper.add_argument("--batch", type=int, default=8)
    stepper.add_argument("--reuse", action="store_true", help="read the logs of decks already run in --out")
    reporter.add_argument("steps")
    drawer.add_argument("--deck", required=True, help="run.sp of a cmrr_hg sample")
    holder.add_argument("--draws", required=True)
    holder.add_argument("hold", nargs="+", help="NAME=PREFIX[,PREFIX...] of the device paths to hold")
    args = parser.parse_args()
    commands = {"steps": steps_command, "report": report_command, "draws": draws_command, "held": held_command}
    try:
        commands[args.command](args)
    except (BudgetError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
