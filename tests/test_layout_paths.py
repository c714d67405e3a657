import importlib.util
import math
import os
from pathlib import Path

import gdstk
import pytest

from layout import drawing

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sutmix_core", ROOT / "layout" / "sutmix_core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)

STACK = """
CONDUCTOR TopMetal1 {THICKNESS=2.0 WMIN=1.5 SMIN=1.5 RPSQ=0.018 }
CONDUCTOR Metal5 {THICKNESS=0.490 RPSQ=0.088 }
CONDUCTOR Metal4 {RPSQ=0.088 }
CONDUCTOR Metal3 {RPSQ=0.088 }
CONDUCTOR Metal2 {RPSQ=0.088 }
CONDUCTOR Metal1 {THICKNESS=0.420 RPSQ=0.110 }
VIA TopVia1 { FROM=Metal5 TO=TopMetal1 AREA=0.1764 RPV=2.2 }
VIA Via4 { FROM=Metal4 TO=Metal5 RPV=9 }
VIA Via3 { RPV=9 }
VIA Via2 { RPV=9 }
VIA Via1 { RPV=9 }
"""
OHMS = drawing.kit_resistance(STACK)


@pytest.fixture
def cell(monkeypatch):
    fresh = gdstk.Cell("probe")
    monkeypatch.setattr(drawing, "top", fresh)
    return fresh


# cut counts

def test_cuts_of_a_drawn_stack_are_counted_once_each(cell):
    drawing.via(0, 0, 4.38, 4, 1, 6)
    assert drawing.drawn_cuts(cell, "v1", 0, 0, 4.38, 4) == 9 * 8
    assert drawing.drawn_cuts(cell, "v4", 0, 0, 4.38, 4) == 9 * 8
    assert drawing.drawn_cuts(cell, "tv1", 0, 0, 4.38, 4) == 4 * 4
    left, right = (drawing.drawn_cuts(cell, "v2", *box) for box in ((0, 0, 2.0, 4), (2.0, 0, 4.38, 4)))
    assert (left, right) == (4 * 8, 5 * 8)


def test_a_box_given_corner_first_or_mirrored_counts_the_same(cell):
    drawing.via(-6.5, 112.6, -3.6, 120.6, 1, 2)
    assert drawing.drawn_cuts(cell, "v1", -3.6, 120.6, -6.5, 112.6) == drawing.drawn_cuts(cell, "v1", -6.5, 112.6, -3.6, 120.6)
    assert drawing.drawn_cuts(cell, "v1", 3.6, 112.6, 6.5, 120.6) == 0


def test_a_metal_layer_is_no_cut_layer(cell):
    with pytest.raises(ValueError):
        drawing.drawn_cuts(cell, "m3", 0, 0, 1, 1)
    with pytest.raises(ValueError):
        drawing.drawn_cuts(cell, "via9", 0, 0, 1, 1)


# path resistance

def test_runs_and_cuts_add_and_the_two_halves_run_in_parallel():
    squares, cuts, ohms = drawing.resistance([("run", "m1", 11, 1), ("cuts", "v1", 10), ("run", "tm1", 2, 4)], OHMS)
    assert squares == pytest.approx({"m1": 11, "tm1": 0.5})
    assert cuts == {"v1": 10}
    assert ohms == pytest.approx((11 * 0.110 + 9 / 10 + 0.5 * 0.018) / 2)


def test_a_spread_run_counts_a_third_and_its_sections_add_up_to_it():
    assert drawing.resistance([("spread", "m3", 6, 2)], OHMS)[0]["m3"] == pytest.approx(1)
    whole = drawing.resistance([("spread", "m1", 12, 0.5)], OHMS)[2]
    sections = drawing.resistance([("spread", "m1", 4, 0.5, 0, 12), ("spread", "m1", 8, 0.5, 4, 12)], OHMS)[2]
    assert sections == pytest.approx(whole)
    # near the exit the whole current flows, so the first third of the run holds most of the drop
    near = drawing.resistance([("spread", "m1", 4, 0.5, 0, 12)], OHMS)[0]["m1"]
    assert near == pytest.approx(12 / 1.5 * (1 - (2 / 3) ** 3))


@pytest.mark.parametrize("step", [
    ("run", "m2", -3.0, 1.0),
    ("run", "m2", 3.0, -1.0),
    ("cuts", "v2", 0),
    ("cuts", "v2", -4),
    ("spread", "m1", 6, 0.5, 8, 12),
    ("spread", "m1", 6, 0.5, -1, 12),
])
def test_a_negative_length_width_count_or_section_fails(step):
    with pytest.raises(ValueError):
        drawing.resistance([step], OHMS)


@pytest.mark.parametrize("step", [("run", "m9", 1, 1), ("cuts", "m1", 4), ("wire", "m1", 1, 1), ("run", "v1", 1, 1)])
def test_a_garbled_step_fails(step):
    with pytest.raises(ValueError):
        drawing.resistance([step], OHMS)


def test_the_stack_is_read_by_name_whatever_the_order():
    assert OHMS["m1"] == 0.110 and OHMS["tm1"] == 0.018 and OHMS["v3"] == 9 and OHMS["tv1"] == 2.2


@pytest.mark.parametrize("text", ["", STACK.replace("RPV=2.2", "AREA=2.2"), STACK.replace("CONDUCTOR Metal1", "CONDUCTOR Metal1x"),
                                  STACK.replace("RPSQ=0.110", "RPV=0.110")])
def test_a_stack_without_every_value_fails(text):
    with pytest.raises(ValueError):
        drawing.kit_resistance(text)


def test_the_kit_stack_gives_the_values_of_its_own_table():
    itf = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / drawing.ITF
    found = drawing.kit_resistance(itf.read_text())
    assert found["m1"] == 0.110 and found["m5"] == 0.088 and found["tm1"] == 0.018
    assert found["v1"] == 9 and found["tv1"] == 2.2


def test_the_table_stops_the_build_at_one_ohm(tmp_path, capsys):
    itf = tmp_path / "stack.itf"
    itf.write_text(STACK)
    placed = {f"{side}{bit}d": [(-1.0, 0.0), (1.0, 0.0)] for side in "pn" for bit in range(5)}
    core.report({"short": [("run", "tm1", 10, 1)]}, placed, (0, 0), itf)
    assert "short" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="long"):
        core.report({"long": [("run", "m1", 20, 1)]}, placed, (0, 0), itf)


def test_a_whole_path_counts_twice_the_parallel_halves(tmp_path):
    itf = tmp_path / "stack.itf"
    itf.write_text(STACK)
    # 12 squares of Metal1 at 0.110 ohm: 0.66 ohm as two halves in parallel, 1.32 ohm as one side's whole path
    steps = {"side": [("run", "m1", 12, 1)]}
    assert drawing.path_table(steps, itf) == []
    assert drawing.path_table(steps, itf, whole=True) == ["side (1.320 ohm)"]


# DAC centroids

def test_centroids_are_offsets_from_the_centre():
    placed = {f"{side}{bit}d": [(-5.0, 12.0), (7.0, 8.0)] for side in "pn" for bit in range(5)}
    placed["n0d"] = [(4.0, 6.0)]
    placed["p0d"] = [(-2.0, 6.0)]
    found = core.centroids(placed, (1.0, 10.0))
    assert found[0] == ((-3.0, -4.0), (3.0, -4.0), 1)
    assert found[4] == ((0.0, 0.0), (0.0, 0.0), 2)


def test_a_bit_without_units_or_with_unequal_sides_fails():
    placed = {f"{side}{bit}d": [(0.0, 0.0)] for side in "pn" for bit in range(5)}
    with pytest.raises(ValueError):
        core.centroids({key: value for key, value in placed.items() if key != "n3d"}, (0, 0))
    with pytest.raises(ValueError):
        core.centroids(placed | {"p2d": [(0.0, 0.0), (1.0, 1.0)]}, (0, 0))


def test_each_bit_is_centred_and_bit_0_takes_the_free_pair_nearest_the_centre():
    sites = core.dac_plan()
    middle = ((core.COLUMNS - 1) / 2, (core.ROWS - 1) / 2)

    def distance(site):
        return math.hypot((site[0] - middle[0]) * core.COLUMN_PITCH, (site[1] - middle[1]) * core.ROW_PITCH)

    for bit in range(1, 5):
        for side in "pn":
            spots = [site for site, net in sites.items() if net == f"{side}{bit}d"]
            assert len(spots) == 1 << bit
            assert sum(c for c, r in spots) / len(spots) == pytest.approx(middle[0])
            assert sum(r for c, r in spots) / len(spots) == pytest.approx(middle[1])
    (p,), (n,) = ([site for site, net in sites.items() if net == name] for name in ("p0d", "n0d"))
    assert n == (core.COLUMNS - 1 - p[0], p[1])
    free = [(c, r) for c in range(core.COLUMNS) for r in range(core.ROWS) if sites.get((c, r)) not in ("idac", "hd")]
    assert distance(p) == pytest.approx(min(distance(site) for site in free))


# taps and plates through metal

def test_taps_and_plates_on_their_rails_pass(capsys):
    drawing.check_ties({"ptap": {"vss": 18}, "ntap": {"vdd": 7}, "plates": ["vss", "vss"]})
    assert "18 ptap shapes and 2 capacitor plates on vss, 7 ntap shapes on vdd" in capsys.readouterr().out


@pytest.mark.parametrize("found", [
    {"ptap": {"vss": 13, "$36": 5}, "ntap": {"vdd": 8}, "plates": ["vss", "vss"]},
    {"ptap": {"vss": 13}, "ntap": {"vdd": 8}, "plates": ["$36", "vss"]},
    {"ptap": {"vss": 13}, "ntap": {"vss": 8}, "plates": ["vss", "vss"]},
    {"ptap": {"vss": 13}, "ntap": {"vdd": 8}, "plates": [None, "vss"]},
    {"ptap": {}, "ntap": {}, "plates": []},
    {"ptap": {}, "ntap": {"vdd": 8}, "plates": ["vss"]},
])
def test_a_tap_or_plate_off_its_rail_or_nothing_found_fails(found):
    with pytest.raises(SystemExit):
        drawing.check_ties(found)


def test_a_tap_reaches_vss_only_through_its_own_metal(tmp_path, monkeypatch):
    monkeypatch.setattr(drawing, "BUILD", tmp_path)
    cell = gdstk.Cell("ties")
    monkeypatch.setattr(drawing, "top", cell)
    for x in (0, 10):
        drawing.box("activ", x, 0, x + 1, 5)
        cell.add(gdstk.rectangle((x - 0.1, -0.1), (x + 1.1, 5.1), layer=14))
        drawing.cuts("cont", x + 0.1, 0.1, x + 0.9, 4.9, 0.16, 0.18)
        drawing.box("m1", x, 0, x + 1, 5)
    drawing.via(0, 0, 1, 5, 1, 5)
    drawing.box("m5", -5, 0, 1, 5)
    drawing.box("m5", 20, 0, 30, 10)
    drawing.label("m5", "vss", -4, 2)
    library = gdstk.Library("ties")
    library.add(cell)
    library.write_gds(str(tmp_path / "ties.gds"))
    found = drawing.tie_nets(tmp_path / "ties.gds", [(-2, 2), (25, 5)])
    assert found["ptap"]["vss"] == 1 and len(found["ptap"]) == 2
    assert found["plates"][0] == "vss" and found["plates"][1] != "vss"
    with pytest.raises(SystemExit):
        drawing.check_ties(found)


def test_an_unreadable_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(drawing, "BUILD", tmp_path)
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(SystemExit):
        drawing.tie_nets(tmp_path / "garbled.gds", [])
