"""Our own measurement of the SG13G2 rules LU.b and wide-metal spacing on a drawn cell."""

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import numpy as np

# layers of sg13g2.map and layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0

# Tie distances are found by bisection on the grown ties, to within RESOLUTION, and the arcs of a grown tie
# are cut by chords no deeper than SAGITTA (um).
RESOLUTION = 0.002
SAGITTA = 0.001

# (width, run, space): a line wider than width needs space beside it over a parallel run above run
THIN = ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
SPACING = (
    ("Metal1", (8, 0), ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6)), None),
    ("Metal2", (10, 0), THIN, None),
    ("Metal3", (30, 0), THIN, None),
    ("Metal4", (50, 0), THIN, None),
    ("Metal5", (67, 0), THIN, None),
    ("TopMetal2", (134, 0), ((5.0, 50.0, 5.0),), IND),
)


class CheckError(Exception):
    pass


def load(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise CheckError(f"{path}: not a readable GDS ({error})")

    if name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, choose one with --cell")
        cell = tops[0]
    else:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise CheckError(f"{path}: no cell named {name}")
        cell = cells[0]

    shapes = defaultdict(list)
    for polygon in cell.get_polygons():
        shapes[(polygon.layer, polygon.datatype)].append(polygon)
    if not shapes[ACTIV]:
        raise CheckError(f"{path}: cell {cell.name} has no Activ (1/0), so LU.b can't be measured")
    return cell.name, shapes


# LU.b

def grow(polygons, distance):
    points = max(8, math.ceil(math.pi * math.sqrt(distance / (2 * SAGITTA))))
    return gdstk.offset(polygons, distance, join="round", tolerance=points, use_union=True)


def farthest(region, ties, start, stop):
    """Tie distance of the farthest part of region, known to lie between start and stop, and where it is."""
    point = region[0].bounding_box()
    point = (np.array(point[0]) + point[1]) / 2
    if not ties:
        return math.inf, point
    while stop - start > RESOLUTION:
        middle = (start + stop) / 2
        left = gdstk.boolean(region, grow(ties, middle), "not")
        if left:
            start, point = middle, left[0].points.mean(axis=0)
        else:
            stop = middle
    return stop, point


def latchup(shapes):
    wells = shapes[NWELL] + shapes[PWELL_BLOCK]
    nplus = gdstk.boolean(shapes[ACTIV], shapes[PSD] + shapes[NSD_BLOCK], "not")
    nplus = gdstk.boolean(nplus, wells, "not")
    ties = gdstk.boolean(shapes[ACTIV], shapes[PSD], "and")
    ties = gdstk.boolean(ties, wells, "not")
    if not nplus:
        return None, []

    corners = np.vstack([polygon.points for polygon in nplus + ties])
    span = float(np.hypot(*np.ptp(corners, axis=0)))
    far = gdstk.boolean(nplus, grow(ties, TIE_REACH), "not") if ties else nplus
    violations = [farthest([piece], ties, TIE_REACH, span) for piece in far]
    violations.sort(key=lambda violation: -violation[0])
    if violations:
        return violations[0][0], violations
    return farthest(nplus, ties, 0.0, TIE_REACH)[0], []


# wide-metal spacing

def boundary(polygons):
    """Edges of merged polygons, collected by line as [start, stop, sign] pieces along it.

    gdstk draws a hole as part of its outline through a cut of two opposite edges, so opposite
    overlapping edges are summed and cancel out.
    """
    lines = defaultdict(list)
    for polygon in polygons:
        points = polygon.points
        for begin, end in zip(points, np.roll(points, -1, axis=0)):
            angle = math.atan2(end[1] - begin[1], end[0] - begin[0])
            sign = 1
            if angle < 0 or angle == math.pi:
                angle, sign = angle % math.pi, -1
            along = np.array([math.cos(angle), math.sin(angle)])
            normal = np.array([along[1], -along[0]])
            key = (round(angle, 9), round(float(normal @ begin), 6))
            ends = sorted((float(along @ begin), float(along @ end)))
            lines[key].append((ends[0], ends[1], sign))

    pieces = {}
    for key, edges in lines.items():
        cuts = sorted({value for edge in edges for value in edge[:2]})
        kept = []
        for start, stop in zip(cuts, cuts[1:]):
            middle = (start + stop) / 2
            sign = sum(edge[2] for edge in edges if edge[0] < middle < edge[1])
            if sign and kept and kept[-1][1] == start and kept[-1][2] == sign:
                kept[-1][1] = stop
            elif sign:
                kept.append([start, stop, sign])
        if kept:
            pieces[key] = kept
    return pieces


def wide_sides(metal, wide):
    """Pieces of the metal outline that are also outline of its wide part."""
    sides = []
    for key, pieces in boundary(wide).items():
        for start, stop, sign in pieces:
            for other_start, other_stop, other_sign in metal.get(key, ()):
                low, high = max(start, other_start), min(stop, other_stop)
                if sign == other_sign and high > low:
                    sides.append((key, low, high, sign))
    return sides


def spacing(shapes):
    """Every wide-line neighbour within twice the rule, as (margin, layer, space, required, run, point)."""
    found = {}
    for name, layer, tiers, skipped in SPACING:
        metal = gdstk.boolean(shapes[layer], [], "or")
        if not metal:
            continue
        outline = boundary(metal)

        # facing edges, by angle and then by line offset
        facing = defaultdict(list)
        for (angle, offset), pieces in outline.items():
            for start, stop, sign in pieces:
                facing[angle].append((offset, start, stop, sign))
        facing = {angle: np.array(sorted(rows)) for angle, rows in facing.items()}

        checked = gdstk.boolean(metal, shapes[skipped], "not") if skipped else metal
        for width, run_limit, required in tiers:
            wide = gdstk.offset(checked, -width / 2, use_union=True)
            wide = gdstk.offset(wide, width / 2, use_union=True)
            wide = gdstk.boolean(wide, metal, "and")
            window = 2 * required

            for (angle, offset), start, stop, sign in wide_sides(outline, wide):
                rows = facing[angle]
                low, high = sorted((offset, offset + sign * window))
                rows = rows[np.searchsorted(rows[:, 0], low):np.searchsorted(rows[:, 0], high)]
                space = np.round(sign * (rows[:, 0] - offset), 6)
                lows = np.maximum(rows[:, 1], start)
                highs = np.minimum(rows[:, 2], stop)
                run = np.round(highs - lows, 6)
                along = np.array([math.cos(angle), math.sin(angle)])
                normal = np.array([along[1], -along[0]])
                for index in np.flatnonzero((rows[:, 3] == -sign) & (space > 0) & (run > run_limit)):
                    point = along * (lows[index] + highs[index]) / 2 + normal * (offset + rows[index, 0]) / 2
                    point = np.round(point, 4)
                    margin = round(space[index] - required, 6)
                    found[(name, required, *point)] = (margin, name, space[index], required, run[index], point)
    return sorted(found.values(), key=lambda row: row[0])


# report

def count(violations):
    return f"{len(violations)} violation" + ("" if len(violations) == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_rules", description="Measure LU.b and wide-metal spacing on a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    options = parser.parse_args(argv)
    try:
        name, shapes = load(options.gds, options.cell)
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    worst, far = latchup(shapes)
    if worst is None:
        figure = "no N+ Activ outside NWell"
    elif math.isinf(worst):
        figure = "no substrate tie at all"
    else:
        figure = f"largest N+ to tie distance {worst:.2f} um (at most {TIE_REACH:g} um)"
    print(f"LU.b on {name}: {count(far)}, {figure}")
    for distance, point in far:
        reach = "has no substrate tie" if math.isinf(distance) else f"is {distance:.2f} um from the nearest substrate tie"
        print(f"  N+ Activ at ({point[0]:.2f}, {point[1]:.2f}) um {reach}")

    neighbours = spacing(shapes)
    close = [row for row in neighbours if row[0] < 0]
    if neighbours:
        _, layer, space, required, _, point = neighbours[0]
        figure = (f"smallest wide-line space {space:.3f} um on {layer} at ({point[0]:.3f}, {point[1]:.3f}) um,"
                  f" {required:g} um required")
    else:
        figure = "no wide line has a neighbour within twice its rule"
    print(f"wide-metal spacing on {name}: {count(close)}, {figure}")
    for _, layer, space, required, run, point in close:
        print(f"  {layer} at ({point[0]:.3f}, {point[1]:.3f}) um: space {space:.3f} um over a {run:.3f} um run,"
              f" {required:g} um required")

    return 1 if far or close else 0


if __name__ == "__main__":
    sys.exit(main())
