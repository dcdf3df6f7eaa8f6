import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_groups  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "noise_groups.py"


def write_raw(path, freq, vectors):
    names = ["frequency"] + list(vectors)
    lines = [
        "Title: test",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(freq)}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(freq):
        lines.append(f" {point}\t{f:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


OTA_CELLS = """* drawn OTA, devices numbered as an extraction leaves them
.subckt ota vdd vss vip vin outp outn vcmfb d1 d2 ib vcm_in
X0 tail vip fold_a tail sg13_hv_pmos w=20u l=1u
X1 vdd ib top_p vdd sg13_lv_pmos w=27u l=60u
X2 fold_b vbn vss vss sg13_lv_nmos w=5.38u l=20u
X3 bt_p src_p ncg_p bt_p sg13_lv_pmos w=40u l=10u
X4 vdd vdd vdd vdd sg13_lv_pmos w=27u l=60u
C0 vip vss 1f
.ends
.subckt servo vdd vss
X0 a vip b vss sg13_lv_nmos w=1u l=1u
.ends
"""


def write_cells(path, text=OTA_CELLS):
    path.write_text(text)
    return path


def test_ota_devices_grouped_by_nets(tmp_path):
    ota = noise_groups.read_ota(write_cells(tmp_path / "cells.spice"))
    assert set(ota) == {"x0", "x1", "x2", "x3", "x4"}
    groups = {name: noise_groups.ota_group(*nets) for name, nets in ota.items()}
    assert groups == {
        "x0": ("pair", "front"),
        "x1": ("tops", "back"),
        "x2": ("sinks", "front"),
        "x3": ("cascodes", "back"),
        "x4": ("ota_bias", "back"),
    }


def test_extracted_device_takes_its_netlist_group(tmp_path):
    ota = noise_groups.read_ota(write_cells(tmp_path / "cells.spice"))
    assert noise_groups.classify("onoise_n.xdut.xota.x1.nsg13_lv_pmos", ota) == ("tops", "back")
    with pytest.raises(noise_groups.NoiseError, match="not in the ota netlist"):
        noise_groups.classify("onoise_n.xdut.xota.x9.nsg13_lv_pmos", ota)


def test_netlist_without_ota_fails(tmp_path):
    cells = write_cells(tmp_path / "cells.spice", OTA_CELLS.split(".subckt servo")[0].replace("ota", "amp"))
    with pytest.raises(noise_groups.NoiseError, match="no MOS"):
        noise_groups.read_ota(cells)


def channel_case(front=1e-6, back=1e-6, gain=100.0):
    """A pair device with flat noise and a servo device with 1/f noise, both at the output."""
    freq = np.logspace(0, math.log10(40e3), 401)
    pair = np.full_like(freq, front)
    servo = back / np.sqrt(freq)
    onoise = np.sqrt(pair ** 2 + servo ** 2)
    return freq, {
        "inoise_spectrum": onoise / gain,
        "onoise_n.xdut.xota.xmpair1.nsg13_lv_pmos": pair,
        "onoise_n.xdut.xota.xmpair1.nsg13_lv_pmos_flicker": pair,
        "onoise_n.xdut.xservo.xm4.nsg13_lv_nmos": servo,
        "onoise_spectrum": onoise,
    }


def test_known_answer(tmp_path):
    freq, vectors = channel_case()
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq, vectors)
    groups = noise_groups.estimate(noise_groups.read_raw(raw), 1, 200, 40e3, ["pair", "servo"])

    # pair: 10 nV/rtHz at the input, times pi^2/8, over 199 Hz
    assert math.sqrt(groups["pair"]) == pytest.approx(10e-9 * math.sqrt(math.pi ** 2 / 8 * 199), rel=1e-3)
    # servo: (10 nV)^2 / f integrated from 1 to 200 Hz
    assert math.sqrt(groups["servo"]) == pytest.approx(10e-9 * math.sqrt(math.log(200)), rel=1e-3)
    # the flicker component is not counted a second time
    assert set(groups) == {"pair", "servo"}


def test_gain_divides_the_output(tmp_path):
    freq, vectors = channel_case(gain=50.0)
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq, vectors)
    groups = noise_groups.estimate(noise_groups.read_raw(raw), 1, 200, 40e3)
    assert math.sqrt(groups["pair"]) == pytest.approx(20e-9 * math.sqrt(math.pi ** 2 / 8 * 199), rel=1e-3)


def test_band_sets_the_front_width(tmp_path):
    freq, vectors = channel_case(back=0.0)
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq, vectors)
    narrow = noise_groups.estimate(noise_groups.read_raw(raw), 1, 200, 40e3)["pair"]
    wide = noise_groups.estimate(noise_groups.read_raw(raw), 1, 7500, 40e3)["pair"]
    assert wide / narrow == pytest.approx(7499 / 199, rel=1e-6)


def test_command_prints_total(tmp_path):
    freq, vectors = channel_case()
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq, vectors)
    cells = write_cells(tmp_path / "cells.spice", OTA_CELLS.replace("X0 tail vip", "XMpair1 tail vip"))
    run = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(raw), "--cells", str(cells)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    expected = 10e-3 * math.sqrt(math.pi ** 2 / 8 * 199 + math.log(200))
    assert float(figures["noise_uvrms"]) == pytest.approx(expected, rel=1e-3)
    assert "pi^2/8" in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(tmp_path / "none.raw")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_truncated_file_fails(tmp_path):
    freq, vectors = channel_case()
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq, vectors)
    raw.write_text("\n".join(raw.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.read_raw(raw)


def test_garbled_value_fails(tmp_path):
    freq, vectors = channel_case()
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq, vectors)
    raw.write_text(raw.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.read_raw(raw)


def test_missing_servo_fails(tmp_path):
    freq, vectors = channel_case()
    del vectors["onoise_n.xdut.xservo.xm4.nsg13_lv_nmos"]
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq, vectors)
    with pytest.raises(noise_groups.NoiseError, match="servo"):
        noise_groups.estimate(noise_groups.read_raw(raw), 1, 200, 40e3, ["pair", "servo"])


def test_unknown_block_fails(tmp_path):
    freq, vectors = channel_case()
    vectors["onoise_n.xdut.xnew.xm1.nsg13_lv_nmos"] = vectors.pop("onoise_n.xdut.xservo.xm4.nsg13_lv_nmos")
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq, vectors)
    with pytest.raises(noise_groups.NoiseError, match="no group"):
        noise_groups.estimate(noise_groups.read_raw(raw), 1, 200, 40e3)


def test_short_sweep_fails(tmp_path):
    freq, vectors = channel_case()
    keep = freq <= 10e3
    raw = tmp_path / "noise.raw"
    write_raw(raw, freq[keep], {name: value[keep] for name, value in vectors.items()})
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.estimate(noise_groups.read_raw(raw), 1, 200, 40e3)
