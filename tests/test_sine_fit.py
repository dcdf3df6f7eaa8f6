import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sine_fit  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sine_fit.py"


def uneven_time(stop, points=24000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    for index, t in enumerate(time):
        rows.append(" ".join([f"{t:.12e}"] + [f"{columns[name][index]:.12e}" for name in columns]))
    path.write_text("\n".join(rows) + "\n")


def channel_case(path, gain_first=100.0, gain_second=20.0, switch=3e-3, ripple=20e-3):
    """The difference of two runs with and without a 200 Hz tone, whose gain
    steps at switch; a residue of the 40 kHz ripple is left in."""
    time = uneven_time(6e-3)
    vi = 0.5e-3 * np.sin(2 * math.pi * 200 * time)
    gain = np.where(time < switch, gain_first, gain_second)
    ripple_wave = ripple * np.sin(2 * math.pi * 40e3 * time) ** 3
    vo = gain * 0.5e-3 * np.sin(2 * math.pi * 200 * time + 0.3) + ripple_wave
    write_table(path, time, {"vo": vo, "vi": vi})


def tail_case(path, tail=0.3e-3, tau=0.5e-3, stop=11e-3):
    """One run's output: a 1 mV tone at 200 Hz on a settling tail, and the
    same run without the tone, as two columns."""
    time = uneven_time(stop, points=40000)
    vi = 0.5e-3 * np.sin(2 * math.pi * 200 * time)
    settle = tail * np.exp(-time / tau) + 0.02 + 20e-3 * np.sin(2 * math.pi * 40e3 * time) ** 3
    vo = 2.0 * vi + settle
    write_table(path, time, {"vo": vo, "vo_notone": settle, "vi": vi, "dvo": vo - settle})


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def test_partial_window_known_gain(tmp_path):
    data = tmp_path / "wave.txt"
    channel_case(data)
    result = run("--data", str(data), "--freq", "200",
                 "--gain", "high:0.5e-3:2.5e-3:vo:vi:40", "--gain", "low:3.5e-3:5.5e-3:vo:vi:26",
                 "--bare", "high", "--bare", "low")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["high"] == pytest.approx(40.0, abs=0.02)
    assert values["low"] == pytest.approx(20 * math.log10(20), abs=0.02)


def test_factor_of_two_and_swapped_columns(tmp_path):
    data = tmp_path / "wave.txt"
    channel_case(data, gain_first=200.0)
    table = sine_fit.read_table(data)
    assert sine_fit.gain_db([table], 200, 0.5e-3, 2.5e-3, "vo", "vi", bare=True) == pytest.approx(46.02, abs=0.02)
    assert sine_fit.gain_db([table], 200, 0.5e-3, 2.5e-3, "vi", "vo", bare=True) == pytest.approx(-46.02, abs=0.02)


def test_wrong_frequency_reads_low(tmp_path):
    data = tmp_path / "wave.txt"
    channel_case(data)
    table = sine_fit.read_table(data)
    wide = sine_fit.gain_db([table], 200, 0.0, 2.9e-3, "vo", "vi", bare=True)
    assert wide == pytest.approx(40.0, abs=0.02)
    amplitude, _ = sine_fit.tone(table["time"], table["vi"], 1000, 0.0, 2.9e-3, 25e-6)
    assert amplitude < 0.2e-3


@pytest.mark.parametrize("first, second", [(100.0, 15.0), (15.0, 100.0)])
def test_worst_error_either_order(tmp_path, first, second):
    data = tmp_path / "wave.txt"
    channel_case(data, gain_first=first, gain_second=second)
    result = run("--data", str(data), "--freq", "200", "--worst", "worst_err_db",
                 "--gain", "a:0.5e-3:2.5e-3:vo:vi:40", "--gain", "b:3.5e-3:5.5e-3:vo:vi:40",
                 "--bare", "a", "--bare", "b")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = abs(20 * math.log10(15.0) - 40)
    assert values["worst_err_db"] == pytest.approx(expected, abs=0.03)


def test_difference_sign(tmp_path):
    data = tmp_path / "wave.txt"
    channel_case(data, gain_first=100.0, gain_second=0.01, ripple=0.0)
    result = run("--data", str(data), "--freq", "200", "--difference", "cmrr_db", "dm", "cm",
                 "--gain", "dm:0.5e-3:2.5e-3:vo:vi", "--gain", "cm:3.5e-3:5.5e-3:vo:vi",
                 "--bare", "dm", "--bare", "cm")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cmrr_db"] == pytest.approx(80.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    result = run("--data", str(tmp_path / "none.txt"), "--freq", "200", "--gain", "g:0:1e-3:vo:vi")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("line, spoil, message", [
    (100, lambda text: text.replace("e", "x", 1), "not a number"),
    (50, lambda text: " ".join(text.split()[:2]), ""),
])
def test_garbled_or_short_row_fails(tmp_path, line, spoil, message):
    data = tmp_path / "wave.txt"
    channel_case(data)
    lines = data.read_text().splitlines()
    lines[line] = spoil(lines[line])
    data.write_text("\n".join(lines) + "\n")
    result = run("--data", str(data), "--freq", "200", "--gain", "g:0.5e-3:2.5e-3:vo:vi", "--bare", "g")
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("gain, message", [
    ("g:1e-3:4e-3:vo:vi", "whole number"),
    ("g:0.5e-3:2.5e-3:vo:vi", "whole number"),
    ("g:0.5e-3:2.5e-3:vout:vi", "no column vout"),
    ("g:2e-3:1e-3:vo:vi", ""),
    ("g:1e-3:vo:vi", ""),
])
def test_bad_window_or_column_fails(tmp_path, gain, message):
    data = tmp_path / "wave.txt"
    channel_case(data)
    result = run("--data", str(data), "--freq", "200", "--gain", gain)
    assert result.returncode != 0
    assert message in result.stderr


def two_files(tmp_path, first=100.0, second=100.0):
    """wave.txt with vo, vi and wave0.txt with vo0, vi0."""
    one = tmp_path / "wave.txt"
    two = tmp_path / "wave0.txt"
    channel_case(one, gain_first=first)
    channel_case(two, gain_first=second)
    two.write_text(two.read_text().replace("time vo vi", "time vo0 vi0", 1))
    return one, two


@pytest.mark.parametrize("first, second", [(100.0, 90.0), (90.0, 100.0)])
def test_shift_between_two_files(tmp_path, first, second):
    one, two = two_files(tmp_path, first, second)
    result = run("--data", str(one), "--data", str(two), "--freq", "200",
                 "--shift", "gain_shift_db", "gain_db", "gain0_db",
                 "--gain", "gain_db:0.5e-3:2.5e-3:vo:vi", "--gain", "gain0_db:0.5e-3:2.5e-3:vo0:vi0",
                 "--bare", "gain_db", "--bare", "gain0_db")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_shift_db"] == pytest.approx(20 * math.log10(100 / 90), abs=0.01)


def test_reference_from_another_file_fails(tmp_path):
    one, two = two_files(tmp_path)
    result = run("--data", str(one), "--data", str(two), "--freq", "200", "--gain", "g:0.5e-3:2.5e-3:vo0:vi")
    assert result.returncode != 0


def test_printed_ties_keep_the_gain(tmp_path):
    # steps shorter than the printed digits come out as equal times
    data = tmp_path / "wave.txt"
    channel_case(data)
    lines = data.read_text().splitlines()
    tied = lines[:2001] + [lines[2000]] * 3 + lines[2001:]
    data.write_text("\n".join(tied) + "\n")
    result = run("--data", str(data), "--freq", "200", "--gain", "high:0.5e-3:2.5e-3:vo:vi", "--bare", "high")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["high"] == pytest.approx(40.0, abs=0.02)


def test_time_running_backwards_fails(tmp_path):
    data = tmp_path / "wave.txt"
    channel_case(data)
    lines = data.read_text().splitlines()
    lines[2000], lines[2001] = lines[2001], lines[2000]
    data.write_text("\n".join(lines) + "\n")
    result = run("--data", str(data), "--freq", "200", "--gain", "high:0.5e-3:2.5e-3:vo:vi", "--bare", "high")
    assert result.returncode != 0 and "backwards" in result.stderr


def difference_case(path, gain=3e-4):
    """A common-mode reference with its DC level, and an output that is a bare tone."""
    time = uneven_time(2.5e-3)
    vc = 0.6 + 50e-3 * np.sin(2 * math.pi * 200 * time)
    vo = -gain * 50e-3 * np.sin(2 * math.pi * 200 * time + 0.2)
    write_table(path, time, {"vo_cm": vo, "vc": vc})


def test_bare_fit_known_gain(tmp_path):
    data = tmp_path / "wave.txt"
    difference_case(data)
    result = run("--data", str(data), "--freq", "200", "--gain", "cm:0.5e-3:2.5e-3:vo_cm:vc", "--bare", "cm")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cm"] == pytest.approx(20 * math.log10(3e-4), abs=0.05)

    doubled = tmp_path / "doubled.txt"
    difference_case(doubled, gain=6e-4)
    result = run("--data", str(doubled), "--freq", "200", "--gain", "cm:0.5e-3:2.5e-3:vo_cm:vc", "--bare", "cm")
    assert figures(result.stdout)["cm"] == pytest.approx(20 * math.log10(6e-4), abs=0.05)


def test_bare_fit_keeps_offset_on_the_reference(tmp_path):
    data = tmp_path / "wave.txt"
    difference_case(data)
    table = sine_fit.read_table(data)
    bare = sine_fit.gain_db([table], 200, 0.5e-3, 2.5e-3, "vo_cm", "vc", bare=True)
    assert bare == pytest.approx(20 * math.log10(3e-4), abs=0.05)

    # the output is held to whole periods unless bare, the reference is not
    with pytest.raises(sine_fit.FitError, match="whole number"):
        sine_fit.gain_db([table], 200, 0.5e-3, 2.5e-3, "vc", "vo_cm")


def test_bare_names_an_unknown_gain(tmp_path):
    data = tmp_path / "wave.txt"
    difference_case(data)
    result = run("--data", str(data), "--freq", "200", "--gain", "cm:0.5e-3:2.5e-3:vo_cm:vc", "--bare", "dm")
    assert result.returncode != 0
    assert "--bare names no gain" in result.stderr


def test_bare_window_past_the_data_fails(tmp_path):
    data = tmp_path / "wave.txt"
    channel_case(data)
    result = run("--data", str(data), "--freq", "200", "--gain", "g:5e-3:8e-3:vo:vi", "--bare", "g")
    assert result.returncode != 0
    assert "does not cover" in result.stderr


# SETTLING TAIL
# A 0.3 mV tail with 0.5 ms under a 1 mV tone of gain 2 (6.02 dB).

def test_tail_moves_a_fit_over_part_of_a_period(tmp_path):
    data = tmp_path / "wave.txt"
    tail_case(data)
    table = sine_fit.read_table(data)
    amplitude, _ = sine_fit.tone(table["time"], table["vo"], 200, 0.5e-3, 2e-3, 25e-6)
    assert abs(20 * math.log10(amplitude / 1e-3)) > 0.3
    result = run("--data", str(data), "--freq", "200", "--gain", "g:0.5e-3:2e-3:vo:vi")
    assert result.returncode != 0
    assert "whole number" in result.stderr


def test_tail_over_whole_periods(tmp_path):
    data = tmp_path / "wave.txt"
    tail_case(data)
    result = run("--data", str(data), "--freq", "200", "--gain", "g:0.5e-3:10.5e-3:vo:vi")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["g"] == pytest.approx(6.02, abs=0.05)


def test_tail_cancels_in_the_difference_of_two_runs(tmp_path):
    data = tmp_path / "wave.txt"
    tail_case(data, tail=3e-3)
    result = run("--data", str(data), "--freq", "200", "--gain", "g:0.3e-3:1.3e-3:dvo:vi", "--bare", "g")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["g"] == pytest.approx(6.02, abs=0.01)

    # a bare fit of the run itself takes the tail for tone
    result = run("--data", str(data), "--freq", "200", "--gain", "g:0.3e-3:1.3e-3:vo:vi", "--bare", "g")
    assert abs(figures(result.stdout)["g"] - 6.02) > 1.0
