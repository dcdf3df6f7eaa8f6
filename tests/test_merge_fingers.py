import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_fingers.py"
CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:6], params)
    return found


def test_fingers_of_one_device_add_up():
    merged, count = merge_fingers.merge((CASES / "fingers.spice").read_text())
    found = devices(merged)
    assert count == 4
    nets, params = found["X1"]
    assert nets == ["out", "in", "tail", "tail", "sg13_hv_pmos"]
    assert float(params["w"]) == pytest.approx(60e-6)
    assert params["ng"] == "3"
    assert params["l"] == "1u"


def test_a_reversed_finger_adds_its_drain_to_the_drain():
    merged, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    _, params = devices(merged)["X1"]
    # X1 and X3 have ad 1p and as 3p; X2 runs the other way with ad 5p, as 2p
    assert float(params["ad"]) == pytest.approx(4e-12)
    assert float(params["as"]) == pytest.approx(11e-12)
    assert float(params["pd"]) == pytest.approx(7e-6)
    assert float(params["ps"]) == pytest.approx(14e-6)


def test_other_gate_length_or_bulk_stays_apart():
    merged, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    found = devices(merged)
    assert set(found) == {"X1", "X4", "X5", "X6"}
    assert found["X4"][1]["l"] == "2u"
    assert found["X5"][0][1] == "bias"
    assert float(found["X6"][1]["w"]) == pytest.approx(2e-6)


def test_capacitors_and_ports_are_kept():
    text = (CASES / "fingers.spice").read_text()
    merged, _ = merge_fingers.merge(text)
    for line in text.splitlines():
        if line.startswith(("C", ".subckt", ".ends")):
            assert line in merged.splitlines()


@pytest.mark.parametrize("text", [
    "X1 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n",
    ".subckt t a b c d\nX1 a b c d sg13_lv_nmos w=1u l=1u\n",
    ".subckt t a b c d\nX1 a b c d sg13_lv_nmos l=1u\n.ends\n",
    ".subckt t a b c d\nX1 a b c d sg13_lv_nmos w=1x l=1u\n.ends\n",
    ".subckt t a b c d\nX1 a b c d sg13_lv_nmos w=1u l=1u ad\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    source = tmp_path / "bad.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "merge_fingers:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             "-o", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1


DIODE = {
    "a": "X1 vg vg vs vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=3u l=2u\n",
    "b": "X2 vs vg vg vss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=3u l=2u\n",
}


@pytest.mark.parametrize("first,second", [("a", "b"), ("b", "a")])
def test_an_evenly_split_diode_has_its_drain_on_the_gate_in_either_order(first, second):
    text = ".subckt t vg vs vss\n" + DIODE[first] + DIODE[second] + ".ends\n"
    merged, _ = merge_fingers.merge(text)
    (nets, params), = devices(merged).values()
    assert nets[:3] == ["vg", "vg", "vs"]
    # X1's drain is vg with ad 1p; X2's end on vg is its source, as 7p
    assert float(params["ad"]) == pytest.approx(8e-12)
    assert float(params["as"]) == pytest.approx(8e-12)
    assert float(params["pd"]) == pytest.approx(10e-6)
    assert float(params["ps"]) == pytest.approx(10e-6)


def test_most_of_the_width_sets_the_orientation():
    text = (".subckt t a b g vss\n"
            "X1 b g a vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=1u\n"
            "X2 a g b vss sg13_lv_nmos ad=3p pd=3u as=4p ps=4u w=1u l=1u\n"
            "X3 a g b vss sg13_lv_nmos ad=3p pd=3u as=4p ps=4u w=1u l=1u\n"
            ".ends\n")
    merged, _ = merge_fingers.merge(text)
    (nets, params), = devices(merged).values()
    assert nets[:3] == ["a", "g", "b"]
    # the same as a diode, whose gate net is on its minority's drain
    merged, _ = merge_fingers.merge(text.replace(" g ", " b "))
    (nets, _), = devices(merged).values()
    assert nets[:3] == ["a", "b", "b"]
    # on a: X1's as 2p and the others' ad 3p each; on b: 1p and 4p each
    assert float(params["ad"]) == pytest.approx(8e-12)
    assert float(params["as"]) == pytest.approx(9e-12)
