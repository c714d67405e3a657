import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)
CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_merge_with_their_junctions_summed_in_either_orientation():
    text, count = merge_fingers.merge(CASE)
    found = devices(text)
    assert count == 2
    assert found["X0"].split()[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert "w=12u" in found["X0"] and "ng=3" in found["X0"]
    # X1 is written source-first, so its drain side is the a side of X0's orientation
    assert "ad=1.56p" in found["X0"] and "as=3.48p" in found["X0"]
    assert "pd=7.38u" in found["X0"] and "ps=21.74u" in found["X0"]


def test_other_gates_stay_apart_and_shorted_dummies_go():
    found = devices(merge_fingers.merge(CASE)[0])
    assert "X3" not in found
    assert "w=2u" in found["X4"] and "ng=1" in found["X4"]
    assert "cap_cmim" in found["X5"]


def test_wiring_capacitors_are_kept():
    assert "Cw0 a b 1.5e-15" in merge_fingers.merge(CASE)[0]


def test_a_garbled_transistor_line_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(CASE.replace("w=2u l=0.13u", "w=2u"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(CASE.replace("ad=0.30p", "ad=x"))


def test_a_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt empty a\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("")
