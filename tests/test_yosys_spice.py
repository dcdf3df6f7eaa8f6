import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "yosys_spice.py"
CASE = ROOT / "tests" / "cases" / "yosys_spice"


def run(tmp_path, json_path=CASE / "divider.json", cells=CASE / "cells.spice", ports="vdd vss clk q q_n"):
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(json_path), "--top", "divider", "--cells", str(cells),
         "--ports", ports, "-o", str(output)],
        capture_output=True, text=True)
    return result, output


def test_known_case(tmp_path):
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASE / "divider.expected.spice").read_text()


def test_pin_order_follows_library(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASE / "cells.spice").read_text().replace(".subckt inv_x VSS A Y VDD", ".subckt inv_x A Y VDD VSS"))
    result, output = run(tmp_path, cells=cells)
    assert result.returncode == 0, result.stderr
    assert "Xout_inv q q_n vdd vss inv_x" in output.read_text().splitlines()


def test_port_order_follows_list(tmp_path):
    result, output = run(tmp_path, ports="q_n q clk vss vdd")
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[0] == ".subckt divider q_n q clk vss vdd"


def garble(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text((CASE / "divider.json").read_text()[:400])
    return path


def unknown_cell(tmp_path):
    design = json.loads((CASE / "divider.json").read_text())
    design["modules"]["divider"]["cells"]["tie"]["type"] = "tie_lo"
    path = tmp_path / "unknown.json"
    path.write_text(json.dumps(design))
    return path


def aliased_ports(tmp_path):
    design = json.loads((CASE / "divider.json").read_text())
    design["modules"]["divider"]["ports"]["q_n"]["bits"] = [3]
    path = tmp_path / "aliased.json"
    path.write_text(json.dumps(design))
    return path


@pytest.mark.parametrize("make_json, cells, ports", [
    (garble, None, None),
    (lambda tmp_path: tmp_path / "missing.json", None, None),
    (unknown_cell, None, None),
    (aliased_ports, None, None),
    (None, "missing.spice", None),
    (None, None, "vdd vss clk q"),
    (None, None, "clk q q_n"),
])
def test_bad_input_fails(tmp_path, make_json, cells, ports):
    kwargs = {}
    if make_json:
        kwargs["json_path"] = make_json(tmp_path)
    if cells:
        kwargs["cells"] = tmp_path / cells
    if ports:
        kwargs["ports"] = ports
    result, output = run(tmp_path, **kwargs)
    assert result.returncode != 0
    assert "yosys_spice:" in result.stderr
    assert not output.exists()
