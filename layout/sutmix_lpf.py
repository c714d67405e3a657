"""Layout of sutmix_lpf: kit PCells and the kit's inverter, placed and wired with gdstk."""

import math
import os
from pathlib import Path

import gdstk

from layout import drawing
from layout.drawing import ITF, Mos, box, drawn_cuts, label, path_table, pcell, place, ptap_ring, snap, tap_fit, via

SIDES = (-1, 1)  # left (P side) and right (N side)
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

top = drawing.begin("sutmix_lpf")


def kit_cell(name):
    """A standard cell from the kit's library, without its pin labels, in the drawing's library."""
    cells = gdstk.read_gds(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / STDCELL_GDS)).cells
    cell = next(cell for cell in cells if cell.name == name).copy(name)
    cell.remove(*cell.labels)
    drawing.library[name] = cell
    return name


def place_turned(name, x, y):
    """A PCell turned a quarter to the left, so that a resistor body drawn along y runs along x."""
    top.add(gdstk.Reference(drawing.library[name], (snap(x), snap(y)), rotation=math.pi / 2))


def draw():
    # rows from the bottom: ring, hold resistors, IF tracks, inverter, NMOS switches, channel, PMOS switches
    hold_y = {"p": 3.0, "n": 5.0}
    hold_end = 97.0                            # the hold bodies run from -97 to +97 um
    ifp_track, ifn_track = (6.5, 7.5), (8.5, 9.5)
    inverter_y = 7.63
    nmos_y, pmos_y = 13.0, 18.5
    nmos_top, pmos_top = nmos_y + 2.0, pmos_y + 8.0
    channel = (nmos_top + 0.25, pmos_y - 0.25)
    switch_u = 1.0                            # inner edge of each switch pair
    riser_u = (2.8, 3.3)                      # IF risers from the tracks to the switches
    series_u, series_y = 4.2, 16.4
    pad_u, pad_y = (4.2, 10.2), (series_y + 4.53, 26.5)
    cap_u, cap_y, cap_side = 53.9, 0.7, 41.6
    stack_u = (97.9, 99.9)                    # hold ends up to the capacitor plates
    ring_u = tap_fit(101.5)
    ring_top = 45.0

    ptap_ring(-ring_u, 0, ring_u, ring_top)
    label("m1", "vss", 0, 0.5)

    # hold resistors, each across the whole block. The P body ends at inp on the left and ifp on the right, the
    # N body is its mirror image, so each IF output reaches its far end on a track of equal length.
    hold = pcell("rppd", w="0.5u", l="194u", b="0")
    for side in "pn":
        place_turned(hold, hold_end, hold_y[side])
    head = {side: (hold_y[side] + 0.02, hold_y[side] + 0.48) for side in "pn"}
    via(hold_end + 0.13, head["p"][0], hold_end + 0.63, head["p"][1], 1, 3)
    via(-hold_end - 0.63, head["n"][0], -hold_end - 0.13, head["n"][1], 1, 3)
    box("m3", hold_end + 0.13, head["p"][0], hold_end + 0.63, ifp_track[1])
    box("m3", -hold_end - 0.63, head["n"][0], -hold_end - 0.13, ifn_track[1])
    box("m3", -riser_u[1], ifp_track[0], hold_end + 0.63, ifp_track[1])
    box("m3", -hold_end - 0.63, ifn_track[0], riser_u[1], ifn_track[1])
    for s, side, ends in ((-1, "p", (2.0, 4.0)), (1, "n", (4.0, 6.0))):
        box("m1", s * (hold_end + 0.13), head[side][0], s * stack_u[0], head[side][1])
        via(s * stack_u[0], ends[0], s * stack_u[1], ends[1], 1, 6)
        box("tm1", s * stack_u[1], ends[0], s * (cap_u + cap_side - 1.5), ends[1])

    # kit inverter on the axis, vss down to the ring and vdd up to the PMOS well tap
    place(kit_cell("sg13g2_inv_1"), -0.72, inverter_y)
    box("m1", -0.3, 0.5, 0.3, inverter_y)
    box("m1", -0.3, inverter_y + 3.6, 0.3, pmos_top + 1.6)
    enable = (-0.4, inverter_y + 1.53, -0.11, inverter_y + 1.84)
    enable_bar = (0.135, inverter_y + 1.9, 0.365, inverter_y + 2.3)
    via(*enable, 1, 2)
    via(*enable_bar, 1, 2)

    # switches: the NMOS pair and the PMOS pair each side by side across the axis, strips 0 and 2 on the IF
    # output and strip 1 on the tap to the series resistor
    switches = {}
    for s in SIDES:
        nmos = Mos(pcell("nmos", w="4u", l="0.13u", ng="2"), s * switch_u, nmos_y, 2, 0.13, 2.0, mirror=s < 0)
        pmos = Mos(pcell("pmos", w="16u", l="0.13u", ng="2"), s * switch_u, pmos_y, 2, 0.13, 8.0, mirror=s < 0)
        switches[s] = (nmos, pmos)
        nmos.gate_bar(above=False)
        pmos.gate_bar(above=True)
        for k in (0, 2):
            for device, y0, y1 in ((nmos, nmos_y, nmos_top), (pmos, pmos_y, pmos_top)):
                via(device.strip(k) - 0.145, y0, device.strip(k) + 0.145, y1, 1, 2)
        box("m2", s * (switch_u - 0.05), nmos_y, s * riser_u[1], pmos_top)
        for y0, y1 in ((nmos_top, channel[0]), (channel[1], pmos_y)):
            box("m1", nmos.strip(1) - 0.08, y0, nmos.strip(1) + 0.08, y1)
        box("m1", s * (switch_u - 0.15), channel[0], s * (switch_u + 1.5), channel[1])
        box("m1", s * (switch_u + 1.0), channel[0], s * (series_u + 1.0), series_y - 0.03)
        track = ifp_track if s < 0 else ifn_track
        box("m2", s * riser_u[0], track[0], s * riser_u[1], nmos_y)
        via(s * riser_u[0], track[0], s * riser_u[1], track[1], 2, 3)

        # series resistor from the tap up to inp, and inp up to TopMetal1 on a wide stack
        place(pcell("rppd", w="2u", l="4.4u", b="0"), s * series_u, series_y, mirror=s < 0)
        via(s * pad_u[0], pad_y[0], s * pad_u[1], pad_y[1], 1, 6)
        box("tm1", s * pad_u[0], pad_y[0], s * (cap_u + 1.1), pad_y[1])
        label("tm1", "inp" if s < 0 else "inn", s * 30.0, sum(pad_y) / 2)
        label("m2", "ifp" if s < 0 else "ifn", s * 1.9, channel[0])

    # gate lines: poly across the axis, trim_en from the inverter's input, the inverse from its output
    box("poly", -switch_u - 0.3, nmos_y - 0.64, switch_u + 0.3, nmos_y - 0.14)
    box("poly", -switch_u - 0.3, pmos_top + 0.14, switch_u + 0.3, pmos_top + 0.64)
    box("m2", enable[0], enable[1], enable[2], nmos_y - 0.24)
    box("m2", -switch_u - 0.9, nmos_y - 0.54, enable[2], nmos_y - 0.24)
    via(-switch_u - 0.9, nmos_y - 0.54, -switch_u - 0.4, nmos_y - 0.24, 1, 2)
    label("m2", "trim_en", (enable[0] + enable[2]) / 2, nmos_y - 1.5)
    # The inverse leaves the cell's output pin beside the axis and moves onto it above the NMOS gate line, then
    # lands on both PMOS gate straps, to keep its coupling to ifp and ifn equal.
    box("m2", enable_bar[0], enable_bar[1], enable_bar[2], nmos_y + 0.3)
    box("m2", -0.115, nmos_y, enable_bar[2], nmos_y + 0.3)
    box("m2", -0.115, nmos_y, 0.115, pmos_top + 0.54)
    box("m2", -switch_u - 0.9, pmos_top + 0.24, switch_u + 0.9, pmos_top + 0.54)
    for s in SIDES:
        via(s * (switch_u + 0.4), pmos_top + 0.24, s * (switch_u + 0.9), pmos_top + 0.54, 1, 2)

    # PMOS well with its tap row over the gate line
    tap_y = pmos_top + 1.1
    place(pcell("ntap1", w="5.6u", l="1u"), -2.8, tap_y)
    box("nwell", -3.1, pmos_y - 0.31, 3.1, tap_y + 1.3)
    label("m1", "vdd", 0, tap_y + 0.5)

    # capacitors over the hold resistors, bottom plates down to the ring
    for s in SIDES:
        place(pcell("cmim", w="41.6u", l="41.6u"), s * cap_u, cap_y, mirror=s < 0)
        via(s * (cap_u - 0.2), 0.1, s * (cap_u + cap_side + 0.2), 2.2, 1, 5)

    # Resistance paths, each a whole path of one side; the other side mirrors it.
    paths = {}
    nmos_p, pmos_p = switches[-1]
    columns = [(nmos_p.strip(k) - 0.145, nmos_p.strip(k) + 0.145) for k in (0, 2)]
    cuts_v1 = sum(drawn_cuts(top, "v1", x0, nmos_y, x1, pmos_top) for x0, x1 in columns)
    paths["ifp, pin to the switch strips"] = [
        ("run", "m2", switch_u + 1.5 - 1.9, pmos_top - nmos_y),
        ("cuts", "v1", cuts_v1)]
    paths["tp, switch strip to the series resistor"] = [
        ("run", "m1", channel[0] - nmos_top, 0.16),
        ("spread", "m1", channel[1] - channel[0], switch_u + 1.5 - (switch_u - 0.15)),
        ("run", "m1", series_u - switch_u - 1.0, series_y - 0.03 - channel[0])]
    pad_cuts = [("cuts", layer, drawn_cuts(top, layer, -pad_u[1], pad_y[0], -pad_u[0], pad_y[1]))
                for layer in ("v1", "v2", "v3", "v4", "tv1")]
    paths["inp, series resistor to the capacitor plate"] = [
        ("run", "m1", 0.5, 1.96), *pad_cuts,
        ("run", "tm1", cap_u - pad_u[0], pad_y[1] - pad_y[0])]
    # The ring is the vss pin, so the plate's return runs straight down from its bottom edge.
    plate_cuts = [("cuts", layer, drawn_cuts(top, layer, -cap_u - cap_side, 0.1, -cap_u, 2.2))
                  for layer in ("v1", "v2", "v3", "v4")]
    paths["vss, ring to the capacitor plate"] = [("run", "m1", 1.2, cap_side), *plate_cuts]
    holds = {
        "ifp, switch to the hold resistor": [
            ("run", "m2", pmos_y - ifp_track[0], riser_u[1] - riser_u[0]),
            ("cuts", "v2", drawn_cuts(top, "v2", -riser_u[1], ifp_track[0], -riser_u[0], ifp_track[1])),
            ("run", "m3", hold_end + riser_u[0], ifp_track[1] - ifp_track[0]),
            ("run", "m3", ifp_track[1] - head["p"][0], 0.5),
            ("cuts", "v2", 1), ("cuts", "v1", 1)]}
    plates = [(s * (cap_u + cap_side / 2), cap_y + cap_side / 2) for s in SIDES]
    return paths, holds, plates


def report(paths, holds, itf):
    """Each side of the low-pass is a net of its own, so its paths are taken whole. The hold paths run in series
    with 100 kohm and are printed only."""
    worst = path_table(paths, itf, whole=True)
    path_table({f"{name} (hold, in series with 100 kohm)": steps for name, steps in holds.items()}, itf, whole=True)
    if worst:
        raise SystemExit(f"paths of 1 ohm or more: {', '.join(worst)}")


if __name__ == "__main__":
    paths, holds, plates = draw()
    report(paths, holds, Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / ITF)
    drawing.write("sutmix_lpf", plates)
