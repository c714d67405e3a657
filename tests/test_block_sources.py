"""No block bench drives a net of the IP from an ideal source.

A source may sit on a supply, on one of the mixer's logic or bias-current pins, or behind its own source
impedance on a bench net. Anything else between blocks must come from the real neighbouring block.
"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"0", "vss", "vdd", "gnd"}
# the code's complement is made by kit inverters straight from the code pins, so it is driven as they are
DRIVEN_PINS = {"ibias", "c4", "c3", "c2", "c1", "c0", "cb4", "cb3", "cb2", "cb1", "cb0", "trim_en", "cmp_clk"}
SOURCES = "vieFfGgHh"


class SourceError(AssertionError):
    pass


def with_includes(text):
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(bench/\S+)", line, re.I)
        lines.append(with_includes((ROOT / match[1]).read_text()) if match else line)
    return "\n".join(lines)


def top_level(text):
    text = re.sub(r"(?ims)^\s*\.subckt\b.*?^\s*\.ends\b.*?$", "", text)
    text = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b.*?$", "", text)
    return re.sub(r"\n\+", " ", text)


def ip_nets(text):
    nets = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "xX" and words[-1].lower().startswith("sutmix"):
            nets.update(word.lower() for word in words[1:-1])
    if not nets:
        raise SourceError("no block of the IP in the deck")
    return nets


def mixer_pins():
    match = re.search(r"(?m)^\.subckt\s+sutmix\s+(.*)$", (ROOT / "spice" / "sutmix.sp").read_text())
    return {word.lower() for word in match[1].split()}


def element_nets(words):
    kind = words[0][0].lower()
    if kind in "rclvifh":
        return words[1:3]
    if kind in "eg":
        return words[1:5]
    if kind == "x":
        return [word for word in words[1:-1] if "=" not in word]
    raise SourceError(f"can't read the element line: {' '.join(words)}")


def ideal_sources(deck_text):
    """Stand-ins in a block bench: an ideal source on a mixer pin that must see a source impedance, and any
    bench element on a net between blocks, which only the real neighbouring block may drive or load."""
    text = top_level(deck_text)
    nets, pins = ip_nets(text), mixer_pins()
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "xX" and words[-1].lower().startswith("sutmix"):
            continue
        for net in (word.lower() for word in element_nets(words)):
            if net not in nets or net in SUPPLIES or net in DRIVEN_PINS:
                continue
            if net not in pins:
                found.append(f"{words[0]} on {net}")
            elif words[0][0] in SOURCES:
                found.append(f"{words[0]} on {net}")
    return found


def block_benches():
    decks = []
    for path in sorted((ROOT / "signoff").glob("sutmix_*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        table = tomllib.loads(path.read_text())
        if table.get("kind") == "analog" or "analog" in (ROOT / table.get("include", "")).read_text():
            decks += [(path.name, bench["deck"]) for bench in table.get("bench", [])]
    return decks


@pytest.mark.parametrize("configuration, deck", block_benches())
def test_no_block_bench_drives_an_ip_net_from_an_ideal_source(configuration, deck):
    assert ideal_sources(with_includes((ROOT / deck).read_text())) == []


def test_the_buffer_bench_with_ideal_tail_and_gate_bias_fails():
    found = ideal_sources(with_includes((ROOT / "bench" / "lobuf.sp").read_text()))
    assert any("itail" in item for item in found) and any("vgsw" in item for item in found)


def test_sources_behind_their_impedance_and_on_supplies_pass():
    deck = """* test
vdd vdd 0 1.2
vlo lo_s 0 sin(0 0.2 2.35g)
rlo lo_s lop 50
vcode c4 0 1.2
xdut vdd 0 lop c4 out sutmix_part
"""
    assert ideal_sources(deck) == []
    assert ideal_sources(deck + "vforce lop 0 0.9\n") == ["vforce on lop"]
    assert ideal_sources(deck.replace("sutmix_part", "sutmix_lobuf") + "xnext out 0 sutmix_core\n"
                         + "iload 0 out 1u\nrload out 0 1k\n") == ["iload on out", "rload on out"]


def test_a_deck_without_the_ip_fails():
    with pytest.raises(SourceError):
        ideal_sources("vdd vdd 0 1.2\nr1 vdd 0 1k\n")
