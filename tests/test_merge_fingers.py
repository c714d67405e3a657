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


def test_dac_units_stay_one_device_a_finger():
    units = "\n".join(f"X{20 + index} d idac vss vss sg13_lv_nmos ad=0.20p pd=1.88u as=0.20p ps=1.88u w=0.6u l=10u "
                       "pre_layout=0" for index in range(3))
    text, count = merge_fingers.merge(CASE.replace("Cw0 a b", units + "\nCw0 a b"))
    found = devices(text)
    assert count == 2 + 3
    for index in range(3):
        assert "w=0.6u l=10u ng=1" in found[f"X{20 + index}"]
    # the same fingers one length step away still merge
    text, count = merge_fingers.merge(CASE.replace("Cw0 a b", units.replace("l=10u", "l=9.5u") + "\nCw0 a b"))
    assert count == 2 + 1 and "w=1.8u l=9.5u ng=3" in devices(text)["X20"]


def test_long_pmos_fingers_still_merge():
    units = "\n".join(f"X{20 + index} d g vdd vdd sg13_lv_pmos ad=0.20p pd=1.88u as=0.20p ps=1.88u w=1u l=10u "
                       "pre_layout=0" for index in range(2))
    text, count = merge_fingers.merge(CASE.replace("Cw0 a b", units + "\nCw0 a b"))
    assert count == 3 and "ng=2" in devices(text)["X20"]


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
