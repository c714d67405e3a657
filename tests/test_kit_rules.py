import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout import kit_rules
from tests.cases.kit_rule_cells import box, lines, ptap, write

ROOT = Path(__file__).resolve().parents[1]

# the only substrate tie, and N+ Activ measured from its right edge at x = 1
TIE = ptap(0, 0, 1, 10)


def nplus(x0, x1, y=4):
    return box("Activ", x0, y, x1, y + 2)


def shapes_of(tmp_path, shapes, placed=()):
    return kit_rules.load(write(tmp_path / "cell.gds", shapes, placed))[1]


# LU.b

def test_lu_b_passes_just_inside_the_limit(tmp_path):
    worst, far = kit_rules.latchup(shapes_of(tmp_path, TIE + nplus(10, 20)))
    assert far == []
    assert worst == pytest.approx(19.0, abs=0.01)


def test_lu_b_finds_area_beyond_the_limit(tmp_path):
    worst, far = kit_rules.latchup(shapes_of(tmp_path, TIE + nplus(24, 26)))
    assert len(far) == 1
    distance, point = far[0]
    assert distance == worst == pytest.approx(25.0, abs=0.01)
    assert point[0] == pytest.approx(26.0, abs=0.01)
    assert 4 <= point[1] <= 6


def test_lu_b_measures_every_part_of_the_area(tmp_path):
    worst, far = kit_rules.latchup(shapes_of(tmp_path, TIE + nplus(11, 23)))
    assert len(far) == 1
    assert worst == pytest.approx(22.0, abs=0.01)
    assert far[0][1][0] == pytest.approx(23.0, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_worst_is_the_farthest_area(tmp_path, reverse):
    areas = [nplus(21, 24, y=1), nplus(21, 29, y=7)]
    if reverse:
        areas.reverse()
    worst, far = kit_rules.latchup(shapes_of(tmp_path, TIE + areas[0] + areas[1]))
    assert worst == pytest.approx(28.0, abs=0.01)
    assert [round(distance, 1) for distance, _ in far] == [28.0, 23.0]
    assert far[0][1][1] == pytest.approx(8.0, abs=1.0)


@pytest.mark.parametrize("other", [
    box("Activ", 40, 4, 42, 6) + box("NWell", 39, 3, 43, 7),
    box("Activ", 40, 4, 42, 6) + box("nSD.block", 39.9, 3.9, 42.1, 6.1),
    box("Activ", 40, 4, 42, 6) + box("PWell.block", 39, 3, 43, 7),
    ptap(40, 4, 42, 6),
], ids=["ntap", "nsd_block", "pwell_block", "ptap"])
def test_lu_b_ignores_areas_that_are_not_n_plus_in_pwell(tmp_path, other):
    worst, far = kit_rules.latchup(shapes_of(tmp_path, TIE + nplus(10, 20) + other))
    assert far == []
    assert worst == pytest.approx(19.0, abs=0.01)


@pytest.mark.parametrize("decoy", [
    ptap(27, 4, 28, 6) + box("NWell", 26.5, 3, 29, 7),
    ptap(27, 4, 28, 6) + box("PWell.block", 26.5, 3, 29, 7),
    box("pSD", 27, 4, 28, 6),
], ids=["pplus_in_nwell", "pplus_in_pwell_block", "psd_alone"])
def test_lu_b_counts_only_substrate_ties(tmp_path, decoy):
    worst, far = kit_rules.latchup(shapes_of(tmp_path, TIE + nplus(24, 26) + decoy))
    assert len(far) == 1
    assert worst == pytest.approx(25.0, abs=0.01)


def test_lu_b_finds_the_middle_of_an_area_inside_a_tie_ring(tmp_path):
    ring = ptap(0, 0, 60, 1) + ptap(0, 59, 60, 60) + ptap(0, 0, 1, 60) + ptap(59, 0, 60, 60)
    worst, far = kit_rules.latchup(shapes_of(tmp_path, ring + box("Activ", 29, 29, 31, 31)))
    assert len(far) == 1
    assert worst == pytest.approx(29.0, abs=0.01)
    assert far[0][1] == pytest.approx((30.0, 30.0), abs=0.05)


def test_lu_b_fails_without_any_tie(tmp_path, capsys):
    path = write(tmp_path / "cell.gds", nplus(0, 2))
    assert kit_rules.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "1 violation, no substrate tie" in out
    assert "N+ Activ at (1.00, 5.00) um has no substrate tie" in out


# wide-metal spacing

@pytest.mark.parametrize("layer, width, neighbour, space, run, required, fails", [
    ("Metal2", 0.5, 0.5, 0.23, 2.0, 0.24, True),
    ("Metal2", 0.5, 0.5, 0.24, 2.0, 0.24, False),
    ("Metal2", 0.5, 0.5, 0.23, 0.9, None, False),
    ("Metal2", 0.5, 0.5, 0.23, 1.0, None, False),
    ("Metal2", 0.39, 0.3, 0.23, 2.0, None, False),
    ("Metal1", 0.35, 0.2, 0.21, 2.0, 0.22, True),
    ("Metal1", 0.35, 0.2, 0.22, 2.0, 0.22, False),
    ("Metal4", 0.35, 0.2, 0.23, 2.0, None, False),
    ("Metal4", 0.4, 0.2, 0.23, 2.0, 0.24, True),
    ("Metal5", 0.4, 0.2, 0.23, 2.0, 0.24, True),
    ("Metal1", 12.0, 0.5, 0.5, 12.0, 0.6, True),
    ("Metal3", 12.0, 0.5, 0.5, 12.0, 0.6, True),
    ("Metal3", 12.0, 0.5, 0.6, 12.0, 0.6, False),
    ("Metal3", 12.0, 0.5, 0.5, 9.9, None, False),
    ("Metal3", 9.9, 0.5, 0.5, 12.0, None, False),
    ("TopMetal2", 6.0, 2.0, 4.9, 60.0, 5.0, True),
    ("TopMetal2", 6.0, 2.0, 5.0, 60.0, 5.0, False),
    ("TopMetal2", 6.0, 2.0, 4.9, 45.0, None, False),
    ("TopMetal2", 5.0, 2.0, 4.9, 60.0, None, False),
])
def test_wide_spacing_limits(tmp_path, layer, width, neighbour, space, run, required, fails):
    rows = kit_rules.spacing(shapes_of(tmp_path, TIE + lines(layer, width, neighbour, space, run)))
    close = [row for row in rows if row[0] < 0]
    assert len(close) == fails
    if required:
        _, name, found, rule, length, point = rows[0]
        assert (name, rule) == (layer, required)
        assert found == pytest.approx(space)
        assert length == pytest.approx(run)
        assert point == pytest.approx((run / 2, width + space / 2))


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_spacing_worst_is_the_smallest_space(tmp_path, reverse):
    pairs = [lines("Metal2", 0.5, 0.5, 0.20, 2.0), lines("Metal2", 0.5, 0.5, 0.23, 2.0, y=20)]
    if reverse:
        pairs.reverse()
    rows = kit_rules.spacing(shapes_of(tmp_path, TIE + pairs[0] + pairs[1]))
    close = [row for row in rows if row[0] < 0]
    assert [round(row[2], 3) for row in close] == [0.20, 0.23]
    assert close[0][5] == pytest.approx((1.0, 0.6))


# a Metal2 ring, 2 um wide around a 6 um hole
RING = (box("Metal2", 0, 0, 10, 2) + box("Metal2", 0, 8, 10, 10)
        + box("Metal2", 0, 0, 2, 10) + box("Metal2", 8, 0, 10, 10))


def test_ring_outline_is_one_piece_a_side():
    ring = gdstk.boolean([gdstk.rectangle(corner, opposite) for _, corner, opposite in RING], [], "or")
    pieces = [piece for line in kit_rules.boundary(ring).values() for piece in line]
    assert sorted(round(stop - start, 6) for start, stop, _ in pieces) == [6] * 4 + [10] * 4


def test_wide_spacing_inside_a_ring(tmp_path):
    inside = box("Metal2", 3, 2.23, 7, 2.53)
    close = [row for row in kit_rules.spacing(shapes_of(tmp_path, TIE + RING + inside)) if row[0] < 0]
    assert len(close) == 1
    assert close[0][2] == pytest.approx(0.23)
    assert close[0][5] == pytest.approx((5.0, 2.115))


def test_wide_spacing_reads_placed_cells(tmp_path):
    placed = (lines("Metal2", 0.5, 0.5, 0.23, 2.0), (100, 50))
    close = [row for row in kit_rules.spacing(shapes_of(tmp_path, TIE, placed)) if row[0] < 0]
    assert len(close) == 1
    assert close[0][5] == pytest.approx((101.0, 50.615))


def test_wide_spacing_skips_top_metal2_in_inductor(tmp_path):
    shapes = TIE + lines("TopMetal2", 6.0, 2.0, 4.9, 60.0) + box("IND", -5, -5, 80, 20)
    assert all(row[0] >= 0 for row in kit_rules.spacing(shapes_of(tmp_path, shapes)))


# command line

def test_clean_cell_passes(tmp_path, capsys):
    path = write(tmp_path / "cell.gds", TIE + nplus(10, 20) + lines("Metal2", 0.5, 0.5, 0.24, 2.0))
    assert kit_rules.main([str(path), "--cell", "sutmix_core"]) == 0
    out = capsys.readouterr().out
    assert "LU.b on sutmix_core: 0 violations, largest N+ to tie distance 19.00" in out
    assert "wide-metal spacing on sutmix_core: 0 violations, smallest wide-line space 0.240 um on Metal2" in out


@pytest.mark.parametrize("shapes", [
    TIE + nplus(24, 26) + lines("Metal2", 0.5, 0.5, 0.24, 2.0),
    TIE + nplus(10, 20) + lines("Metal2", 0.5, 0.5, 0.23, 2.0),
], ids=["lu_b", "spacing"])
def test_either_rule_fails_the_cell(tmp_path, shapes):
    assert kit_rules.main([str(write(tmp_path / "cell.gds", shapes))]) == 1


def test_violations_fail_and_are_listed(tmp_path):
    path = write(tmp_path / "cell.gds", TIE + nplus(24, 26) + lines("Metal2", 0.5, 0.5, 0.23, 2.0))
    result = subprocess.run([sys.executable, "-m", "layout.kit_rules", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "N+ Activ at (26.00, 5.00) um is 25.00 um" in result.stdout
    assert "Metal2 at (1.000, 0.615) um: space 0.230 um over a 2.000 um run, 0.24 um required" in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "layout.kit_rules", str(tmp_path / "sutmix_core.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("shapes, cell, message", [
    (lines("Metal2", 0.5, 0.5, 0.3, 2.0), None, "no Activ"),
    (TIE + nplus(10, 20), "sutmix_other", "no cell named sutmix_other"),
], ids=["no_active_area", "missing_cell"])
def test_cell_that_cannot_be_checked_fails(tmp_path, capsys, shapes, cell, message):
    arguments = [str(write(tmp_path / "cell.gds", shapes))] + (["--cell", cell] if cell else [])
    assert kit_rules.main(arguments) != 0
    assert message in capsys.readouterr().err
