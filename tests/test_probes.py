"""Every @ device probe of the benches resolves to a kit device, and none points into a drawn block."""

import re
from pathlib import Path

import pytest

from sutmix import ngspice

ROOT = ngspice.ROOT
PROBE = re.compile(r"@([nm])\.([\w.]+?)\.n(sg13_lv_(?:nmos|pmos|\{kind\}))(?!\w)")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# the deck each program's probes run in; None is a deck written inside the program itself
PROGRAM_DECKS = {
    "sutmix/trim.py": ["bench/trim.sp", "bench/trim_held.sp"],
    "sutmix/typ.py": ["bench/model_gm.sp"],
    "sutmix/model_records.py": ["bench/model_quad.sp"],
    "sutmix/gmid.py": [None],
}


class ProbeError(AssertionError):
    pass


def drawn_cells(configuration):
    return {cell["name"] for cell in configuration.get("cell", []) if cell.get("layout")}


def with_includes(text, seen=()):
    """The deck's top level with its bench includes read in; spice/ includes are found by subcircuit name."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and match[1].startswith("$ROOT/bench/") and match[1] not in seen:
            lines.append(with_includes((ROOT / match[1].removeprefix("$ROOT/")).read_text(), (*seen, match[1])))
        else:
            lines.append(line)
    return "\n".join(lines)


def top_level(text):
    return re.sub(r"(?ims)^\s*\.subckt\b.*?^\s*\.ends\b.*?$", "", text)


def subcircuit(name, deck_text):
    """The body of a subcircuit from the deck or from spice/."""
    pattern = re.compile(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\s*\.ends\b")
    for text in (deck_text, *(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))):
        found = pattern.search(text)
        if found:
            return found[1]
    raise ProbeError(f"no subcircuit {name}")


def instance(name, scope):
    """The cell of instance name in one scope's text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", scope)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            cells = [word for word in words[1:] if "=" not in word]
            if not cells:
                raise ProbeError(f"instance {name} has no cell")
            return cells[-1]
    raise ProbeError(f"no instance {name}")


def resolve(path, model, deck_text, drawn):
    """Follow the instance path from the deck's top level to a kit device of the probed model."""
    scope = top_level(deck_text)
    for depth, name in enumerate(path):
        cell = instance(name, scope)
        if depth == len(path) - 1:
            if cell != model:
                raise ProbeError(f"{'.'.join(path)} is a {cell}, not a {model}")
            return
        if cell in drawn:
            raise ProbeError(f"{'.'.join(path)} points into {cell}, which is drawn, so its devices are renamed")
        scope = subcircuit(cell, deck_text)


def probes(text):
    found = PROBE.findall(text)
    if re.search(r"@[nm]\.", PROBE.sub("", text)):
        raise ProbeError("an @ probe that this test can't read")
    return [(tuple(path.split(".")), model) for _, path, model in found]


def cases():
    found = []
    for deck in sorted((ROOT / "bench").glob("*.sp")):
        for path, model in probes(deck.read_text()):
            found.append((str(deck.relative_to(ROOT)), path, model, str(deck.relative_to(ROOT))))
    for program in sorted((ROOT / "sutmix").glob("*.py")):
        name = str(program.relative_to(ROOT))
        for path, model in probes(program.read_text()):
            for deck in PROGRAM_DECKS.get(name, ["unknown"]):
                found.append((name, path, model, deck))
    return found


def check(source, path, model, deck, drawn):
    if deck == "unknown":
        raise ProbeError(f"{source}: probe {'.'.join(path)} runs in no deck known to this test")
    text = (ROOT / source).read_text() if deck is None else with_includes((ROOT / deck).read_text())
    # a probe written for both kinds resolves against the program's own deck text
    model = model.replace("{kind}", "nmos") if "{kind}" in model else model
    if deck is None:
        text = text.replace("sg13_lv_{kind}", model)
    resolve(path, model, text, drawn)


CASES = cases()


def test_the_probes_were_found():
    assert len(CASES) > 30


@pytest.mark.parametrize("source, path, model, deck", CASES, ids=[f"{case[0]}:{'.'.join(case[1])}" for case in CASES])
def test_each_probe_reaches_a_kit_device_outside_the_drawn_blocks(source, path, model, deck):
    check(source, path, model, deck, drawn_cells(ngspice.configuration()))


def test_a_probe_into_a_drawn_block_fails():
    deck = "bench/conv.sp"
    with pytest.raises(ProbeError, match="drawn"):
        check(deck, ("xdut", "xcore", "xgm", "xmp"), "sg13_lv_nmos", deck, {"sutmix_core"})
    check(deck, ("xdut", "xbias", "xnref"), "sg13_lv_nmos", deck, {"sutmix_core"})
    with pytest.raises(ProbeError, match="drawn"):
        check(deck, ("xdut", "xbias", "xnref"), "sg13_lv_nmos", deck, {"sutmix_core", "sutmix_bias"})


def test_a_wrong_device_or_name_fails():
    deck = "bench/conv.sp"
    with pytest.raises(ProbeError, match="not a"):
        check(deck, ("xdut", "xbias", "xnref"), "sg13_lv_pmos", deck, set())
    with pytest.raises(ProbeError, match="no instance"):
        check(deck, ("xdut", "xbias", "xnowhere"), "sg13_lv_nmos", deck, set())
    with pytest.raises(ProbeError, match="no deck"):
        check("sutmix/other.py", ("xm1",), "sg13_lv_nmos", "unknown", set())


def test_an_unreadable_probe_fails():
    with pytest.raises(ProbeError):
        probes("let x = @n.xdut.xbias[gm]")
