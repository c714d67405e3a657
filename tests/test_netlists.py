import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "sutmix.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "sutmix.limits.toml").read_text())
LEAVES = [name for name in CONFIG["library"]["cells"] if name != "sutmix_core"]
ANALOG = LEAVES + ["sutmix_core", "sutmix"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def cards(path):
    """Element lines of a netlist, continuation lines joined, comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuit(name):
    path = ROOT / "spice" / f"{name}.sp"
    lines = cards(path)
    assert any(re.match(rf"\.subckt {name}\b", line, re.I) for line in lines), f"{path} has no .subckt {name}"
    return path, lines


@pytest.mark.parametrize("name", ANALOG)
def test_analog_blocks_hold_only_kit_devices_and_marked_estimates(name):
    path, lines = subcircuit(name)
    text = path.read_text()
    own = {other for other in ANALOG}
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first.startswith("."):
            continue
        if first.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            assert model in KIT_DEVICES or model in own or model.startswith("sg13g2_"), f"{name}: {line}"
            if model in own:
                assert not re.search(r"\bm\s*=", line), f"{name}: m= on our own subcircuit: {line}"
        elif first.startswith("c"):
            index = text.index(line)
            assert "estimate" in text[max(0, index - 200):index], f"{name}: capacitor not marked as an estimate: {line}"
        else:
            pytest.fail(f"{name}: ideal element in an analog block: {line}")


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_blocks_are_made_of_transistors(name):
    _, lines = subcircuit(name)
    assert any(re.search(r"\bsg13_lv_[np]mos\b", line) for line in lines), f"{name} has no sg13_lv transistor"


def test_corners_are_the_three_of_the_specification():
    corners = {entry["name"]: entry for entry in LIMITS["corner"]}
    assert set(corners) == {"tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c"}
    assert {entry["process"] for entry in corners.values()} == {"tt", "ss", "ff"}
    assert min(entry["vdd"] for entry in corners.values()) == 1.08
    assert max(entry["vdd"] for entry in corners.values()) == 1.32
    assert min(entry["temp"] for entry in corners.values()) == -40
    assert max(entry["temp"] for entry in corners.values()) == 105


def test_every_deck_is_fed_from_the_corner_supply():
    for bench in CONFIG["bench"]:
        if "deck" in bench:
            deck = (ROOT / bench["deck"]).read_text()
            assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$", deck), bench["deck"]
            assert not re.search(r"(?im)^\.(lib|include)\s.*(cornerMOS|sg13g2_stdcell)", deck), bench["deck"]


def test_trim_bench_reaches_both_ends_of_temperature_and_supply():
    from sutmix import trim

    assert set(trim.HELD_TEMPS.values()) == {-40, 105}
    assert set(trim.HELD) == {1.08, 1.32}


def test_generated_dac_matches_its_generator():
    import importlib.util

    spec = importlib.util.spec_from_file_location("sutmix_dac", ROOT / "spice" / "sutmix_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "spice" / "sutmix_dac.sp").read_text() == module.netlist()


def test_runner_drops_a_deck_include_of_a_supplied_block_only():
    from sutmix import ngspice

    deck = ".include spice/sutmix_bias.sp\n.include spice/sutmix_lobuf.sp\n.include spice/sutmix_bias_old.sp\nr1 a b 1\n"
    kept = ngspice.without_supplied(deck, ["sutmix_bias", "sutmix_comp"])
    assert kept == ".include spice/sutmix_lobuf.sp\n.include spice/sutmix_bias_old.sp\nr1 a b 1\n"
    assert ngspice.without_supplied(deck, []) == deck


def test_core_configuration_lists_the_drawn_core_and_its_children_only():
    core = tomllib.loads((ROOT / "signoff" / "sutmix_core.toml").read_text())
    children = {line.split()[-1] for line in cards(ROOT / "spice" / "sutmix_core.sp") if line.lower().startswith("x")}
    assert set(core["library"]["cells"]) == {"sutmix_core"} | children
    conv = (ROOT / "bench" / "conv.sp").read_text()
    for block in set(LEAVES) - children:
        assert f".include spice/{block}.sp" in conv, f"conv.sp does not bring in {block} as surroundings"
