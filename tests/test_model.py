import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import phachop_model as model  # noqa: E402

SCRIPT = ROOT / "scripts" / "model_bench.py"
CASES = ROOT / "tests" / "cases" / "model"
KT4 = 4 * model.BOLTZMANN * 300.0


def servo_table(conductance=4e-12, saturation=0.3e-12, leak=0.0):
    """Transconductor currents that rise with G and saturate, the n side mirrored, leakage on the p side."""
    drive = np.round(np.arange(-0.6, 0.6001, 0.005), 6)
    chain = np.clip(conductance * drive, -saturation, saturation)
    return drive, chain + leak, -chain


def parameters(leak=0.0):
    """A channel with round values, as the bench saves it."""
    drive, current_p, current_n = servo_table(leak=leak)
    static_y = np.linspace(-0.6, 0.6, 241)
    static_x = static_y / 1e4
    static_x = np.where(np.abs(static_y) > 0.5, np.sign(static_y) * (0.5e-4 + (np.abs(static_y) - 0.5) * 0.1), static_x)
    frequency = np.logspace(0, 5, 101)
    return {
        "corner": "test",
        "temperature": 300.0,
        "capacitors": {"cin": 10e-12, "cfb": 0.1e-12, "cfb_lg": 0.4e-12, "chp": 4e-12, "cpar": 0.5e-12,
                       "cout_lg": 25e-12, "cout_hg": 35e-12, "cload": 2e-12, "c_int": 100e-12},
        "ota": {"gm": 100e-6, "rout": 1e9, "front_density": (20e-9) ** 2,
                "back_frequency": frequency.tolist(), "back_density": [1e-16] * len(frequency),
                "curve_x": np.linspace(-0.1, 0.1, 401).tolist(),
                "curve_current": np.clip(50e-6 * np.linspace(-0.1, 0.1, 401), -0.8e-6, 0.8e-6).tolist(),
                "static_y": static_y.tolist(), "static_x": static_x.tolist()},
        "switches": {"ron_in": 2e3, "ron_fb": 2e3, "ron_hp": 2e3},
        "servo": {"drive": drive.tolist(), "current_p": current_p.tolist(), "current_n": current_n.tolist(),
                  "amp_frequency": frequency.tolist(), "amp_density": [0.0] * len(frequency), "r_charge": 25e3},
        "electrode": 10e3, "electrode_noisy": False, "chop": 40e3,
        "transistors": {"pair": (0.5e-6) ** 2, "servo": (0.3e-6) ** 2},
    }


def channel(leak=0.0):
    return model_bench.channel_from(parameters(leak))


# GAIN
def test_capacitor_ratios():
    ch = channel()
    assert model.ideal_gain(ch, "hg") == pytest.approx(100.0)
    assert model.ideal_gain(ch, "lg") == pytest.approx(20.0)
    assert model.noise_gain(ch) == pytest.approx(15.0 / 10.0)
    assert model.feedback_factor(ch, "hg") == pytest.approx(0.1 / 15.0)


def test_closed_loop_gain_by_hand():
    ch = channel()
    beta = 0.1 / 15.0
    load = 25e-12 + 35e-12 + 2e-12 + 0.1e-12 * (1 - beta)
    ota = 100e-6 * 1e9 / (1 + 2j * math.pi * 200 * 1e9 * load)
    loop = beta * ota
    servo = 40.0 * 4e-12 / (2j * math.pi * 200 * 100e-12)
    expected = 100.0 * loop / (1 + loop * (1 + servo))
    got = model.closed_loop_gain(ch, "hg", 200.0)
    assert got == pytest.approx(expected, rel=1e-3)
    # The loop gain is about 9 at 200 Hz, so the gain sits 0.05 dB under 40 dB and keeps its sign.
    assert got.real > 0
    assert 20 * math.log10(abs(got)) == pytest.approx(39.94, abs=0.02)


def test_high_pass_corner_and_bandwidth():
    ch = channel()
    assert ch.servo.conductance() == pytest.approx(4e-12, rel=0.01)
    assert model.high_pass_corner(ch, "hg") == pytest.approx(40 * 4e-12 / (2 * math.pi * 100e-12), rel=0.01)
    assert model.high_pass_corner(ch, "lg") == pytest.approx(8 * 4e-12 / (2 * math.pi * 100e-12), rel=0.01)
    beta = 0.1 / 15.0
    assert model.bandwidth(ch, "hg") == pytest.approx(beta * 100e-6 / (2 * math.pi * 62.1e-12), rel=0.03)


# NOISE
def test_integral_of_known_spectrum():
    frequency = np.logspace(0, math.log10(200), 2001)
    assert model.integrate(frequency, 1 / frequency ** 2) == pytest.approx(1 - 1 / 200, rel=1e-4)
    assert model.integrate(frequency, np.full_like(frequency, 3.0)) == pytest.approx(3.0 * 199, rel=1e-6)


def test_noise_shares_by_hand():
    ch = channel()
    shares = model.noise_shares(ch)
    front = math.pi ** 2 / 8 * 199 * (400e-18 + 2 * KT4 * 2e3 * (1 + 0.01 ** 2 + 0.4 ** 2))
    back = 1e-16 * 199
    servo = 0.4 ** 2 * (2 * KT4 * 4e-12 / (4 * math.pi ** 2 * (100e-12) ** 2) * (1 - 1 / 200) + 2 * KT4 * 25e3 * 199)
    assert shares["front"] == pytest.approx(front, rel=1e-3)
    assert shares["back"] == pytest.approx(back, rel=1e-3)
    assert shares["servo"] == pytest.approx(servo, rel=0.01)
    assert shares["electrode"] == 0.0
    assert model.input_noise(ch) == pytest.approx(math.sqrt(front + back + servo), rel=0.01)


def test_noisy_electrodes_add_their_thermal_noise():
    ch = channel()
    quiet = model.input_noise(ch) ** 2
    ch.electrode_noisy = True
    assert model.input_noise(ch) ** 2 - quiet == pytest.approx(2 * KT4 * 10e3 * 199, rel=1e-3)


# DISTORTION
def test_thd_small_and_clipped():
    ch = channel()
    assert model.thd(ch, "hg", 1e-3, 200.0) < -80
    assert model.thd(ch, "hg", 10e-3, 200.0) > -30


def test_amplitude_at_thd_sits_at_the_knee():
    ch = channel()
    amplitude = model.amplitude_at_thd(ch, "hg", 200.0)
    # The static curve keeps its gain to 0.5 V of output, 5 mV at the input.
    assert 3.5e-3 < amplitude < 6.5e-3
    assert model.thd(ch, "hg", amplitude, 200.0) == pytest.approx(-60.0, abs=0.5)


def test_dynamic_range_from_amplitude_and_noise():
    ch = channel()
    amplitude = model.amplitude_at_thd(ch, "hg", 200.0)
    expected = 20 * math.log10(amplitude / math.sqrt(2) / model.input_noise(ch))
    assert model.dynamic_range(ch) == pytest.approx(expected, abs=0.05)


# RECOVERY
def test_recovery_by_hand():
    ch = channel()
    travel = 0.3 * 10 / (2 * 4) - 0.6 * 0.1 / (2 * 4)
    current = 0.3e-12
    settle = math.log(10) / (2 * math.pi * 40 * 4e-12 / (2 * math.pi * 100e-12))
    assert model.recovery_time(ch, 0.3) == pytest.approx(100e-12 * travel / current + settle, rel=0.02)


@pytest.mark.parametrize("leak", [0.1e-12, -0.1e-12])
def test_recovery_worst_of_both_signs(leak):
    ch = channel(leak)
    up, down = model.recovery_time(ch, 0.3), model.recovery_time(ch, -0.3)
    assert up != pytest.approx(down, rel=0.1)
    assert (up > down) == (leak < 0)
    assert model.worst_recovery(ch) == max(up, down)
    # The slower side carries the saturated current less the leakage.
    slow = 100e-12 * (0.375 - 0.0075) / (0.3e-12 - 0.1e-12)
    assert model.worst_recovery(ch) == pytest.approx(slow + math.log(10) / (2 * math.pi * 0.2546), rel=0.02)


def test_leakage_that_wins_never_recovers():
    assert model.worst_recovery(channel(0.5e-12)) == math.inf


# BENCH
def test_noise_match_both_orders():
    for model_power, expected in (((0.5e-6) ** 2, 0.8), ((0.7e-6) ** 2, 1.2)):
        values = dict(parameters())
        values["transistors"] = {"pair": model_power}
        figures = model_bench.model_figures(values)
        assert figures["noise_transistors_uvrms"] == pytest.approx(math.sqrt(model_power) * 1e6)
        ratio = figures["noise_uvrms"] * 1e-6 / math.sqrt(model_power)
        assert figures["noise_match_pct"] == pytest.approx(100 * abs(ratio - 1), rel=1e-6)
    assert expected


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_saved_parameters_give_the_figures(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters()))
    done = run("--params", str(path))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["gain_db"]) == pytest.approx(39.94, abs=0.02)
    assert "dr_hg_db" in printed and "noise_match_pct" in printed


@pytest.mark.parametrize("case", ["garbled.json", "no_servo.json", "nan_gm.json", "missing.json"])
def test_bad_parameters_fail(case):
    done = run("--params", str(CASES / case))
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    done = run()
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_netlist_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* cells
.subckt cap_array vdd vss hg hg_n vcm_out xp xn fbp fbn hpp hpn vip vin
Xa xp vip cap_cmim w=8u l=8u
Xb xp vip cap_cmim w=8u l=8u
Xc fbp vip cap_cmim w=8u l=8u
Xd lgp vip cap_cmim w=8u l=8u
Xe hpp vip cap_cmim w=8u l=8u
Cw0 vip vin 1f
Cw1 vip xn 2f
Cw2 vip vss 3f
.ends
.subckt cap_out vdd vss hg hg_n vcm_out outp outn
Xf outp vss cap_cmim w=50u l=50u
Xg hgp vss cap_cmim w=50u l=50u
Xh hgp vss cap_cmim w=50u l=50u
.ends
.subckt servo vdd vss
Xi sump cresp cap_cmim w=70u l=70u
.ends
""")
    cells = model_bench.read_subckts(netlist)
    units = {(8e-6, 8e-6): 100e-15, (50e-6, 50e-6): 4e-12, (70e-6, 70e-6): 8e-12}
    caps = model_bench.capacitances(cells, units)
    assert caps["cin"] == pytest.approx(200e-15 - 2e-15)
    assert caps["wiring"] == pytest.approx(2e-15 + 4e-15 + 3e-15)
    assert caps["cout_lg"] == pytest.approx(4e-12)
    assert caps["cout_hg"] == pytest.approx(8e-12)
    assert caps["c_int"] == pytest.approx(8e-12)


def test_table_reader_refuses_garbage(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v-sweep current\n0 1\n0.1 x\n0.2 3\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path, ["v-sweep", "current"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(tmp_path / "absent.txt", ["v-sweep", "current"])
    with pytest.raises(model_bench.BenchError, match="no figure"):
        model_bench.figures("c_ota = 1e-12\n", ["c_ota", "ron_in"])


# SEEDS
SEED_POINT = {"vdd": 1.2, "op": 0.61, "on": 0.59, "vcm": 0.55, "xdut.ib_ota": 0.7, "xdut.ib_servo": 0.8,
              "xdut.vcm_in": 0.25, "xdut.vcm_out": 0.6, "xdut.vin": 0.26, "xdut.xbias.nb": 0.5, "xdut.xota.tail": 0.3,
              "xdut.xota.xm1.1": 9.0, "xdut.xcmfb.sum": 0.4, "xdut.xchin.q": 0.1}
SEED_CELLS = {"bias", "chopper", "ota", "cmfb"}


def seed_lines():
    bench = (CASES / "seed_bench.sp").read_text()
    block = (CASES / "seed_block.sp").read_text()
    text = model_bench.seeds(block, SEED_CELLS, model_bench.channel_nets(bench, SEED_CELLS), SEED_POINT)
    return dict(line[len(".nodeset v("):].split(")=") for line in text.split("\n") if line)


def test_channel_nets_follow_the_ports():
    nets = model_bench.channel_nets((CASES / "seed_bench.sp").read_text(), SEED_CELLS)
    # A cell that the core holds twice has no single instance to seed from.
    assert set(nets) == {"bias", "ota", "cmfb"}
    name, ota = nets["ota"]
    assert name == "xdut.xota"
    assert ota[2:8] == ["xdut.vip", "xdut.vin", "op", "on", "vcm", "xdut.d1"]
    assert nets["cmfb"][1][5] == "vcm"


def test_seeds_by_hand():
    found = {node: float(value) for node, value in seed_lines().items()}
    assert found == {"xbiash.nb": 0.5, "xotah.tail": 0.3, "ib_otah": 0.7, "vcm_inh": 0.25, "vcm_outh": 0.6,
                     "cmfh": 0.55, "onh": 0.59, "inh": 0.26}


def test_seeds_need_the_core_and_a_point():
    block = (CASES / "seed_block.sp").read_text()
    with pytest.raises(model_bench.BenchError, match="no channel core"):
        model_bench.channel_nets(block, SEED_CELLS)
    nets = model_bench.channel_nets((CASES / "seed_bench.sp").read_text(), SEED_CELLS)
    with pytest.raises(model_bench.BenchError, match="no block node"):
        model_bench.seeds(block, SEED_CELLS, nets, {"vdd": 1.2})


def test_channel_point_reader():
    assert model_bench.read_point(CASES / "channel_op.txt") == {"vdd": 1.2, "xdut.xota.tail": 0.3, "xdut.vcm_in": 0.25}
    with pytest.raises(model_bench.noise_groups.NoiseError):
        model_bench.read_point(CASES / "channel_op_short.txt")
    with pytest.raises(model_bench.BenchError, match="xdut.xota.tail"):
        model_bench.read_point(CASES / "channel_op_nan.txt")
    with pytest.raises(model_bench.noise_groups.NoiseError):
        model_bench.read_point(CASES / "absent.raw")
