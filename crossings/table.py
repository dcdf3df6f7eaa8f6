import argparse
import csv
import itertools
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
PASSIVES = ("res", "cap", "hbt")


class TableError(Exception):
    pass


# CONFIGURATION
def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    rows = config.get("spec", [])
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    return corners, rows, drawn


def points(row):
    """Each combination of the row's at values, as (name, value) pairs."""
    sweep = row.get("at", {})
    names = list(sweep)
    lists = [value if isinstance(value, list) else [value] for value in sweep.values()]
    return [tuple(zip(names, combination)) for combination in itertools.product(*lists)]


def same_value(printed, configured):
    if str(printed) == str(configured):
        return True
    try:
        return float(printed) == float(configured)
    except ValueError:
        return False


def parse_point(text):
    pairs = []
    for item in text.split():
        if "=" not in item:
            raise ValueError(item)
        name, value = item.split("=", 1)
        pairs.append((name, value))
    return tuple(pairs)


def matches(printed, configured):
    return len(printed) == len(configured) and all(
        name == want_name and same_value(value, want)
        for (name, value), (want_name, want) in zip(printed, configured))


def point_label(point):
    return " ".join(f"{name}={value}" for name, value in point)


# RUN FILES
def read_values(path, corner, row_names):
    """Values of one corner's run by (row, point); a file that is not as signoff writes it fails."""
    if not path.is_file():
        raise TableError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(line)} fields")
        row, where, value, unit, netlist = line
        if row not in row_names:
            raise TableError(f"{path}:{number}: unknown row {row}")
        place = where.split(" ", 1)
        if place[0] != corner:
            raise TableError(f"{path}:{number}: corner {place[0]}, expected {corner}")
        try:
            point = parse_point(place[1] if len(place) > 1 else "")
            number_value = float(value)
        except ValueError as error:
            raise TableError(f"{path}:{number}: cannot read {where!r} or {value!r}") from error
        values.append((row, point, number_value, unit, netlist))
    return values


def read_log(path):
    """Each bench run's line from signoff's output, as (bench, corner, point, text)."""
    if not path.is_file():
        raise TableError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not re.search(r"^signoff sim exit \d+$", text, re.MULTILINE):
        raise TableError(f"{path}: the run did not finish")
    runs = []
    for line in text.splitlines():
        found = re.match(r"^(\w+) (\w+)((?: [\w.]+=\S+)*): (.*)$", line)
        if found and found.group(1) != "row":
            runs.append((found.group(1), found.group(2), parse_point(found.group(3)), found.group(4)))
    return runs


def run_line(log, bench, corner, point):
    for run_bench, run_corner, run_point, text in log:
        if (run_bench, run_corner) == (bench, corner) and matches(run_point, point):
            return text
    return None


def first_error(text, figure):
    """The first error of a run's line, or the figure it left out."""
    if text is None:
        return "no run printed"
    if all(re.fullmatch(r"\w+=\S*", item) for item in text.split(", ")):
        return f"{figure} not printed"
    text = re.sub(r"; see \S+$", "", text)
    text = re.sub(r" and \d+ more$", "", text)
    text = re.sub(r"^ngspice: (Error: )?", "", text)
    return text.split(", Error: ")[0].strip()


# TABLE
def number(value):
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts)


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def cell(row, values, corner, point, log):
    found = [value for value in values if value[0] == row["name"] and matches(value[1], point)]
    if not found:
        bench, figure = row["figure"].split(".", 1)
        return f"no value: {first_error(run_line(log, bench, corner, point), figure)}", True
    value = found[0][2]
    if misses(row, value):
        return f"✗ {number(value)}", True
    return number(value), False


def passives(corner):
    kinds = {corner.get(name, "typical") for name in PASSIVES}
    return kinds.pop() if len(kinds) == 1 else ", ".join(corner.get(name, "typical") for name in PASSIVES)


def build(config_path, runs, corner_names, started):
    corners, rows, drawn = read_config(config_path)
    for name in corner_names:
        if name not in corners:
            raise TableError(f"{config_path}: no corner {name}")
    row_names = {row["name"] for row in rows}
    runs = Path(runs)
    values = {name: read_values(runs / name / "spec" / "values.csv", name, row_names) for name in corner_names}
    logs = {name: read_log(runs / f"{name}.log") for name in corner_names}

    benches = sorted({row["figure"].split(".", 1)[0] for row in rows})
    if drawn:
        netlist = (f"Every block is simulated from its schematic except the {' and the '.join(drawn)}, "
                   f"which {'is' if len(drawn) == 1 else 'are'} simulated from the extracted layout.")
    else:
        netlist = "Every block is simulated from its schematic."
    lines = [
        "# Crossings of the ranges",
        "",
        f"We ran each block's shortest bench once at the crossings of the specification's ranges, "
        f"with `make -f crossings/crossings.mk crossings` started {started}. "
        f"The benches were {', '.join(benches)}, through `signoff sim crossings/crossings.toml` "
        f"at each corner below on two cores. {netlist} "
        f"This record is made outside CI by a make target, and it is no sign-off.",
        "",
        "## Corners",
        "",
        "| corner | process | vdd (V) | temp (°C) | res, cap, hbt |",
        "|---|---|---|---|---|",
    ]
    for name in corner_names:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives(corner)} |")

    lines += [
        "",
        "## Figures",
        "",
        "A value marked ✗ misses its limit. A cell without a value gives the first error of its run, "
        "whose log is in build/crossings/CORNER/spec/BENCH. The netlist column is signoff's word for the run: "
        "a bench of the whole channel reads schematic even where one of its blocks is extracted.",
        "",
        "| figure | limit | unit | netlist | " + " | ".join(corner_names) + " |",
        "|---|---|---|---|" + "---|" * len(corner_names),
    ]
    failures = 0
    for row in rows:
        for point in points(row):
            name = " ".join([row["name"], point_label(point)]).strip()
            if row.get("stretch"):
                name += " (stretch)"
            cells = []
            for corner in corner_names:
                text, failed = cell(row, values[corner], corner, point, logs[corner])
                failures += failed
                cells.append(text.replace("|", "\\|"))
            netlists = sorted({value[4] for corner in corner_names for value in values[corner]
                               if value[0] == row["name"]})
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {', '.join(netlists) or 'none'} | "
                         + " | ".join(cells) + " |")
    lines += ["", f"{failures} cells miss their limit or hold no value.", ""]
    return "\n".join(lines), failures


def main():
    parser = argparse.ArgumentParser(description="table of the crossing runs")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--started", required=True, help="file that holds the date the runs started")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        started_path = Path(args.started)
        if not started_path.is_file():
            raise TableError(f"{started_path}: missing")
        text, failures = build(args.config, args.runs, args.corners, started_path.read_text().strip())
    except TableError as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}: {failures} cells miss their limit or hold no value")
    return 0


if __name__ == "__main__":
    sys.exit(main())
