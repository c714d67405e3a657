import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def symbol_pins(text):
    """Pin names of an xschem symbol in the order that @pinlist writes them."""
    pins = re.findall(r"^B 5 (?:\S+ ){4}\{[^}]*\bname=(\w+)", text, re.M)
    if not pins:
        raise ValueError("no pins in the symbol")
    return pins


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match[1].split()


@pytest.mark.parametrize("cell", ["sutmix", "sutmix_core"])
def test_each_symbol_has_the_subcircuit_ports_in_order(cell):
    pins = symbol_pins((ROOT / "xschem" / f"{cell}.sym").read_text())
    assert pins == subckt_ports((ROOT / "spice" / f"{cell}.sp").read_text(), cell)


def test_a_swapped_or_missing_pin_is_seen():
    text = (ROOT / "xschem" / "sutmix.sym").read_text()
    ports = subckt_ports((ROOT / "spice" / "sutmix.sp").read_text(), "sutmix")
    swapped = text.replace("name=rfp", "name=tmp").replace("name=rfn", "name=rfp").replace("name=tmp", "name=rfn")
    assert symbol_pins(swapped) != ports
    assert symbol_pins(re.sub(r"^B 5 .*name=cmp .*\n", "", text, flags=re.M)) != ports
    with pytest.raises(ValueError):
        symbol_pins("v {xschem version=3.4.5}\n")
