"""Layout of sutmix_core: kit PCells from KLayout, placed and wired with gdstk."""

import math
import os
from pathlib import Path

from layout import drawing
from layout.drawing import (ITF, Mos, box, cut, cuts, drawn_cuts, label, ntap_ring, path_table, pcell, place, ptap_ring,
                         snap, tap_fit, via, wire)

SIDES = (-1, 1)  # left (P side) and right (N side)

top = drawing.begin("sutmix_core")


def dac_switch(x, y, fingers, sign):
    """A trim DAC switch from x towards sign, gate contact past its far end, strips strapped above (even) and
    below (odd). Returns its far end."""
    span = 0.3 + 0.51 * fingers
    device = Mos(pcell("nmos", w=f"{0.5 * fingers:g}u", l="0.13u", ng=str(fingers)), x, y, fingers, 0.13, 0.5, mirror=sign < 0)
    outer = x + sign * span
    box("poly", x + sign * 0.24, y + 0.6, outer + sign * 0.48, y + 0.9)
    box("poly", outer + sign * 0.1, y + 0.55, outer + sign * 0.48, y + 0.9)
    cut("cont", outer + sign * 0.33, y + 0.75, 0.16)
    box("m1", outer + sign * 0.185, y + 0.585, outer + sign * 0.475, y + 0.915)
    box("m1", x, y + 1.1, outer, y + 1.4)
    box("m1", x, y - 0.7, outer, y - 0.4)
    for k in range(fingers + 1):
        if k % 2 == 0:
            wire("m1", device.strip(k), y + 0.5, device.strip(k), y + 1.1, 0.16)
        else:
            wire("m1", device.strip(k), y - 0.4, device.strip(k), y, 0.16)
    return outer


# trim DAC plan
# The 6 x 16 sites alternate P and N like a checkerboard, so the mirror image of a P site is an N site.
# The 24 central sites hold the reference and the half-step unit. Every other site belongs to a group of
# four (itself, its mirror, its flip top to bottom, and both), and each bit fills whole groups from the middle
# outwards, which puts its P and its N units on the array's centre. Bit 0 takes one P site and its mirror.
# Sites are ranked by their distance from the centre in um, not in sites, because a column is about seven
# rows wide: ranked by index, bit 0 went to the outer columns, 75 um apart.

COLUMNS, ROWS = 6, 16
ROW_PITCH, TRACK_PITCH, UNIT_SPAN = 2.2, 0.6, 10.68
COLUMN_PITCH = 15.0                          # nominal, for ranking only; the channels set the drawn pitch
HALF_STEP_SITE = (2, 7)


def side_of(column, row):
    return "p" if (column + row) % 2 == 0 else "n"


def swapped(net):
    return {"p": "n", "n": "p"}.get(net[0], net[0]) + net[1:]


def dac_plan():
    reference = {(c, r) for c in range(1, COLUMNS - 1) for r in range(ROWS // 2 - 3, ROWS // 2 + 3)}
    sites = {site: "idac" for site in reference} | {HALF_STEP_SITE: "hd"}

    def distance(site):
        return math.hypot((site[0] - (COLUMNS - 1) / 2) * COLUMN_PITCH, (site[1] - (ROWS - 1) / 2) * ROW_PITCH)

    orbits = sorted({tuple(sorted({(c, r), (COLUMNS - 1 - c, r), (c, ROWS - 1 - r), (COLUMNS - 1 - c, ROWS - 1 - r)}))
                     for c in range(COLUMNS) for r in range(ROWS) if (c, r) not in reference},
                    key=lambda orbit: (distance(orbit[0]), orbit))
    first = min(site for site in orbits[0] if side_of(*site) == "p")
    sites[first], sites[(COLUMNS - 1 - first[0], first[1])] = "p0d", "n0d"
    queue = iter(orbits[1:])
    for bit in range(1, 5):
        for _ in range(1 << (bit - 1)):
            for site in next(queue):
                sites[site] = f"{side_of(*site)}{bit}d"
    return sites


def draw():
    sites = dac_plan()
    half = COLUMNS // 2

    # column places in the right-hand frame (u outward from the axis), tracks in the channel outside each column
    slots, source_u, u = [], [], 1.5
    for j in range(half):
        right = {sites.get((half + j, r)) for r in range(ROWS)}
        left = {swapped(net) for net in (sites.get((half - 1 - j, r)) for r in range(ROWS)) if net}
        slots.append(sorted(net for net in right | left if net and net != "idac"))
        source_u.append(u)
        u += UNIT_SPAN + 0.6 + TRACK_PITCH * len(slots[j]) + 0.8
    idac_u = u + 0.3
    dac_u = tap_fit(idac_u + 1.3)             # outer edge of the DAC ring
    vss_u = dac_u + 2.0                       # vss straps
    if_u = vss_u + 3.5                        # ifp and ifn side links
    bias_u = if_u + 3.0                       # gate bias resistors
    coupler_u = bias_u + 3.2                  # couplers' Metal5 edge

    def track_u(j, net):
        return source_u[j] + UNIT_SPAN + 0.75 + TRACK_PITCH * slots[j].index(net)

    lines = ["p0d", "n0d", "p1d", "n1d", "p2d", "n2d", "p3d", "n3d", "p4d", "n4d", "hd"]

    # DAC rows from the bottom: ring, switches, dump switches, bit lines, array
    switch_y = 2.3
    dump_y = switch_y + 2.4
    line_y = {net: dump_y + 2.4 + 0.8 * (len(lines) - 1 - n) for n, net in enumerate(lines)}
    array_y = line_y["p0d"] + 1.5
    row_y = [array_y + ROW_PITCH * d for d in range(ROWS + 2)]
    dac_top = row_y[-1] + 3.0
    ptap_ring(-dac_u, 0, dac_u, dac_top)
    column_tie = pcell("ptap1", w="1u", l=f"{snap(row_y[-1] - row_y[0] + 1.4):g}u")
    place(column_tie, -0.5, row_y[0] - 0.7)
    for j in range(half - 1):
        for s in SIDES:
            place(column_tie, s * (source_u[j] + UNIT_SPAN + 0.5) - (s < 0), row_y[0] - 0.7)
    via(-dac_u, 0.1, dac_u, 0.9, 1, 2)
    box("m2", -vss_u - 1, -2.0, vss_u + 1, 1)

    ends = {net: [] for net in lines}
    placed = {}
    for d, y in enumerate(row_y):
        box("m1", -dac_u + 0.5, y - 0.7, dac_u - 0.5, y - 0.35)
        if 1 <= d <= ROWS:
            box("m2", -idac_u - 0.3, y + 0.77, idac_u + 0.3, y + 1.07)
            for s in SIDES:
                via(s * (idac_u - 0.3), y + 0.77, s * (idac_u + 0.3), y + 1.07, 2, 3)
        for column in range(COLUMNS):
            s, j = (1, column - half) if column >= half else (-1, half - 1 - column)
            net = sites.get((column, d - 1)) if 1 <= d <= ROWS else None
            unit = Mos(pcell("nmos", w="0.6u", l="10u", ng="1"), s * source_u[j], y, 1, 10, 0.6, mirror=s < 0)
            left = min(unit.ends())
            box("poly", left + 2, y + 0.6, left + 8.68, y + 1.25)
            cuts("cont", left + 2.07, y + 0.84, left + 8.61, y + 1.0, 0.16, 0.2)
            box("m1", left + 2, y + 0.77, left + 8.68, y + 1.07)
            wire("m1", unit.strip(0), y - 0.35, unit.strip(0), y, 0.16)
            drain = unit.strip(1)
            if net is None:
                wire("m1", unit.strip(0), y + 0.6, unit.strip(0), y + 1.07, 0.16)
                box("m1", unit.strip(0), y + 0.77, left + 2.5 if s > 0 else left + 8.2, y + 1.07)
                wire("m1", drain, y - 0.35, drain, y, 0.16)
                continue
            cuts("v1", left + 2.05, y + 0.77, left + 8.63, y + 1.07, 0.19, 0.29)
            via(drain - 0.145, y + 0.155, drain + 0.145, y + 0.445, 1, 2)
            if net == "idac":
                box("m2", drain - 0.145, y + 0.155, drain + 0.145, y + 1.07)
                continue
            placed.setdefault(net, []).append((s * (source_u[j] + UNIT_SPAN / 2), y + 0.3))
            track = s * track_u(j, net if s > 0 else swapped(net))
            box("m2", drain, y + 0.155, track + s * 0.145, y + 0.445)
            cut("v2", track, y + 0.3)
            ends[net].append(track)
    for s in SIDES:
        box("m3", s * (idac_u - 0.3), -2.0, s * (idac_u + 0.3), row_y[ROWS] + 1.07)
    label("m3", "idac", -idac_u, -1.7)

    for net, tracks in ends.items():
        for x in sorted(set(tracks)):
            wire("m3", x, line_y[net] - 0.2, x, row_y[ROWS] + 0.6, 0.3)
            cut("v3", x, line_y[net])

    # Switches under the array, each riser kept clear of the channels. A dump switch takes its gate from the same
    # code line as the other side's switch, so it is placed in the row above that switch, mirrored about the shared
    # gate contact. The P side's dumps are on the right and the N side's on the left.
    channels = [(source_u[j] + UNIT_SPAN + 0.3, track_u(j, slots[j][-1]) + 0.5) for j in range(half) if slots[j]]
    dump_ends = []
    for s in SIDES:
        prefix, gate_prefix, dump_prefix = ("n", "cb", "p") if s > 0 else ("p", "c", "n")
        units = [(f"{prefix}{bit}d", f"{gate_prefix}{bit}", 1 << bit, f"{dump_prefix}{bit}d") for bit in range(5)]
        units.append(("hd" if s > 0 else None, "trim_en", 1, None))
        u = 1.0
        for net, gate, fingers, dump_net in units:
            span = 0.3 + 0.51 * fingers
            while any(low < u + span / 2 < high for low, high in channels):
                u += 0.5
            outer = dac_switch(s * u, switch_y, fingers, s)
            if net is None:
                box("m1", outer + s * 0.185, switch_y + 0.9, outer + s * 0.475, switch_y + 1.4)
                box("m1", s * (u - 0.5), switch_y + 1.1, outer + s * 0.475, switch_y + 1.4)
                box("m1", s * (u - 0.5), switch_y - 0.7, s * u, switch_y - 0.4)
                box("m1", s * (u - 0.5), switch_y - 0.7, s * (u - 0.2), switch_y + 1.4)
                box("m1", s * (u - 0.5), 0.5, s * (u - 0.2), switch_y - 0.7)
                u += span + 1.8
                continue
            via(s * u, switch_y - 0.7, outer, switch_y - 0.4, 1, 2)
            riser = s * (u + span / 2)
            via(riser - 0.3, switch_y + 1.1, riser + 0.3, switch_y + 1.4, 1, 3)
            wire("m3", riser, switch_y + 1.25, riser, line_y[net] + 0.2, 0.3)
            cut("v3", riser, line_y[net])
            ends[net].append(riser)
            pad = outer + s * 0.33
            via(pad - 0.145, switch_y + 0.605, pad + 0.145, switch_y + 0.895, 1, 3)
            box("m2", pad - 0.145, switch_y + 0.3, pad + 0.145, switch_y + 0.895)
            label("m3", gate, pad, -1.7)
            if dump_net is None:
                wire("m3", pad, -2.0, pad, switch_y + 0.75, 0.3)
                u += span + 1.8
                continue

            wire("m3", pad, -2.0, pad, dump_y + 0.75, 0.3)
            far = outer + s * (0.66 + span)
            dac_switch(far, dump_y, fingers, -s)
            via(far, dump_y - 0.7, outer + s * 0.66, dump_y - 0.4, 1, 2)
            riser = far - s * span / 2
            via(riser - 0.3, dump_y + 1.1, riser + 0.3, dump_y + 1.4, 1, 3)
            wire("m3", riser, dump_y + 1.25, riser, line_y[dump_net] + 0.2, 0.3)
            cut("v3", riser, line_y[dump_net])
            ends[dump_net].append(riser)
            via(pad - 0.145, dump_y + 0.605, pad + 0.145, dump_y + 0.895, 1, 3)
            box("m2", pad - 0.145, dump_y + 0.3, pad + 0.145, dump_y + 0.895)
            dump_ends.append(far)
            u += span + 1.8
        box("m2", s * 1.0, switch_y - 0.7, s * (if_u + 1), switch_y - 0.4)
        via(s * (if_u - 1), switch_y - 0.7, s * (if_u + 1), switch_y - 0.4, 2, 4)

    # vdd line of the dump switches, fed by the trunk on the axis
    box("m2", min(dump_ends), dump_y - 0.7, max(dump_ends), dump_y - 0.4)
    via(-0.5, dump_y - 0.7, 0.5, dump_y - 0.4, 2, 3)

    # bit lines
    for net, xs in ends.items():
        box("m4", min(xs) - 0.2, line_y[net] - 0.2, max(xs) + 0.2, line_y[net] + 0.2)

    # transconductor in its own ptap ring, its sources on a vss bar that merges the ring's bottom row and is
    # stacked up to the vss pin on TopMetal1; the stack leaves Metal3 free on the axis for the vdd trunk
    ring_u = 26.23
    ring_y = dac_top + 1.0
    gm_y = ring_y + 6.0
    bar = (ring_y, gm_y - 0.3)
    via(-ring_u + 0.5, bar[0], ring_u - 0.5, bar[1], 1, 2)
    for s in SIDES:
        via(s * 1.2, bar[0], s * (ring_u - 0.5), bar[1], 2, 6)
    box("tm1", -ring_u + 0.5, bar[0], ring_u - 0.5, bar[1])
    label("tm1", "vss", 0, sum(bar) / 2)
    box("m2", -vss_u - 1, bar[0], vss_u + 1, bar[1])
    for s in SIDES:
        via(s * (vss_u - 1), bar[0], s * (vss_u + 1), bar[1], 2, 3)
        via(s * (vss_u - 1), -2.0, s * (vss_u + 1), 1, 2, 3)
    riser_u = 10.6
    xn_bus, xp_bus = (gm_y + 4.3, gm_y + 5.3), (gm_y + 6.7, gm_y + 7.7)
    gate_p, gate_n = (gm_y + 12.24, gm_y + 12.84), (gm_y + 13.5, gm_y + 14.1)
    gm_halves = {"xp": [], "xn": []}
    for s in SIDES:
        for u, net in ((0.8, "xn"), (6.1, "xp")):
            half_gm = Mos(pcell("nmos", w="60u", l="0.3u", ng="5"), s * u, gm_y, 5, 0.3, 12, mirror=s < 0)
            gm_halves[net].append(half_gm.ends())
            # Inside the device the drains keep the PCell's narrow Metal1 to hold down their capacitance to the
            # sources. The source straps are widened only over the lower half, where their current is highest.
            for k in (0, 2, 4):
                wire("m1", half_gm.strip(k), bar[1], half_gm.strip(k), gm_y + 6, 0.29)
            half_gm.drain_vias([1, 3, 5], *(xp_bus if net == "xp" else xn_bus))
            x0, y0, x1, y1 = half_gm.gate_bar()
            if net == "xp":
                via(x0, y0, x1, y1, 1, 2)
            else:
                box("m1", x0, y1, x1, gate_n[1])
                via(x0, gate_n[0], x1, gate_n[1], 1, 2)
        dummy = Mos(pcell("nmos", w="12u", l="0.3u", ng="1"), s * 11.4, gm_y, 1, 0.3, 12, mirror=s < 0)
        for k in range(2):
            wire("m1", dummy.strip(k), bar[1], dummy.strip(k), gm_y + 12.54, 0.29)
        x0, y0, x1, y1 = dummy.gate_bar()
        box("m1", dummy.at(0.24), y0, dummy.strip(1), y1)

    # Each drain bus ends short of the other net's riser and runs over the mirrored halves for the same length,
    # to keep the xp and xn wiring equal.
    box("m2", -riser_u - 0.5, xp_bus[0], 9.8, xp_bus[1])
    box("m2", -9.8, xn_bus[0], riser_u + 0.5, xn_bus[1])
    ptap_ring(-ring_u, ring_y, ring_u, gm_y + 15.8)

    # gate bias resistors with their top heads between the two gate lines, couplers beyond them
    head_y = (gate_p[1] + gate_n[0]) / 2
    bias_y = head_y - 50.28
    for s, line in ((-1, gate_p), (1, gate_n)):
        place(pcell("rppd", w="1u", l="50u", b="0"), s * bias_u, bias_y, mirror=s < 0)
        via(s * (bias_u - 0.3), gate_p[0] - 0.3, s * (bias_u + 1.3), gate_n[1] + 0.3, 1, 5)
        box("m5", s * (bias_u - 0.3), gate_p[0] - 0.3, s * (coupler_u + 1), gate_n[1] + 0.3)
        box("m2", s * (bias_u + 1.3), line[0], -s * 10.0, line[1])
        via(s * (bias_u - 0.3), bias_y - 1.2, s * (bias_u + 1.3), bias_y - 0.13, 1, 5)
        place(pcell("cmim", w="52u", l="52u"), s * (coupler_u + 0.6), gate_n[1] + 1.0 - 52.6, mirror=s < 0)
        label("tm1", "rfp" if s < 0 else "rfn", s * (coupler_u + 50), gate_n[1] - 25)
    box("m5", -bias_u - 1.3, bias_y - 1.0, bias_u + 1.3, bias_y - 0.4)
    label("m5", "vg", 0, bias_y - 0.7)

    # bleed PMOS (B A per side) in its own n-well right above the transconductor, sources on a vdd bar along the
    # top ntap row, stacked up to a TopMetal1 plate that the vdd straps feed from the rail
    edge = coupler_u + 53.2
    well_u = 30.86
    strap_u = (28.5, 33.0)
    well_y = gm_y + 16.8
    bleed_y = well_y + 2.5
    vbp_line = (bleed_y - 0.54, bleed_y - 0.24)
    bleed_xn, bleed_xp = (bleed_y + 1.4, bleed_y + 1.8), (bleed_y + 3.4, bleed_y + 3.8)
    vdd_bar = (bleed_y + 4.8, bleed_y + 6.5)
    bleed_halves = {"xp": [], "xn": []}
    for s in SIDES:
        for u, net in ((0.8, "xn"), (13.74, "xp")):
            half_bleed = Mos(pcell("pmos", w="36u", l="1u", ng="8"), s * u, bleed_y, 8, 1, 4.5, mirror=s < 0)
            bleed_halves[net].append(half_bleed.ends())
            half_bleed.extend([0, 2, 4, 6, 8], 0.16, vdd_bar[0] + 0.5)
            half_bleed.drain_vias([1, 3, 5, 7], *(bleed_xp if net == "xp" else bleed_xn))
            x0, y0, x1, y1 = half_bleed.gate_bar(above=False)
            via(x0, y0, x1, y1, 1, 2)
        dummy = Mos(pcell("pmos", w="4.5u", l="1u", ng="1"), s * 26.68, bleed_y, 1, 1, 4.5, mirror=s < 0)
        dummy.extend([0, 1], 0.16, vdd_bar[0] + 0.5)
        x0, y0, x1, y1 = dummy.gate_bar(above=False)
        wire("m1", dummy.strip(1), y0, dummy.strip(1), bleed_y, 0.16)
        box("m1", dummy.at(0.24), y0, dummy.strip(1), y1)
    box("m2", -edge, vbp_line[0], edge, vbp_line[1])
    label("m2", "vbp", -edge + 0.5, sum(vbp_line) / 2)
    for bus in (bleed_xp, bleed_xn):
        box("m2", -25.2, bus[0], 25.2, bus[1])
    via(-riser_u - 0.5, bleed_xp[0], -riser_u + 0.5, bleed_xp[1], 2, 3)
    via(riser_u - 0.5, bleed_xn[0], riser_u + 0.5, bleed_xn[1], 2, 3)
    ntap_ring(-well_u, well_y, well_u, vdd_bar[1])
    box("nwell", -well_u - 0.24, well_y - 0.24, well_u + 0.24, vdd_bar[1] + 0.24)
    via(-well_u + 0.5, vdd_bar[0], well_u - 0.5, vdd_bar[1], 1, 2)

    # the xp and xn risers cross the vdd bar on Metal3, so its stack has gaps there
    gaps = [-well_u + 0.5, -riser_u - 1.0, -riser_u + 1.0, riser_u - 1.0, riser_u + 1.0, well_u - 0.5]
    for x0, x1 in zip(gaps[::2], gaps[1::2]):
        via(x0, vdd_bar[0], x1, vdd_bar[1], 2, 6)
    box("tm1", -strap_u[1], well_y, strap_u[1], vdd_bar[1])

    # vdd trunk down the axis to the dump switches
    box("m3", -0.5, dump_y - 0.7, 0.5, vdd_bar[1])

    # quad: a1 a2 a2 a1 on xp at the left, b1 b2 b2 b1 on xn at the right. Every half has the same drain wiring
    # up to a Metal3 plate over its drains and both LO lines, so the LO lines see ifp and ifn alike. The ifp
    # halves stack on to a TopMetal1 strip over the row, the ifn halves' plates run on to a band above the quad.
    quad_ring_y = vdd_bar[1] + 1.0
    quad_y = quad_ring_y + 3.8
    source_bar = (quad_ring_y + 1.8, quad_ring_y + 2.8)
    lo_near, lo_far = (quad_y + 4.24, quad_y + 4.84), (quad_y + 6.24, quad_y + 6.84)
    quad_top = quad_y + 8.0
    plate_top = quad_top + 2.4
    band = (quad_top + 3.4, quad_top + 9.4)
    ptap_ring(-ring_u, quad_ring_y, ring_u, quad_top + 1.0)
    quad_halves, quad_drains = {"ifp": [], "ifn": []}, {"ifp": [], "ifn": []}
    for s in SIDES:
        for q in range(4):
            u = 0.6 + q * 5.58
            net = "ifp" if q in (0, 3) else "ifn"
            half_quad = Mos(pcell("nmos", w="32u", l="0.13u", ng="8"), s * u, quad_y, 8, 0.13, 4, mirror=s < 0)
            x0, x1 = half_quad.ends()
            quad_halves[net].append((x0, x1))
            half_quad.extend([0, 2, 4, 6, 8], 0.16, source_bar[0])
            half_quad.drain_vias([0, 2, 4, 6, 8], *source_bar)
            for k in (1, 3, 5, 7):
                via(half_quad.strip(k) - 0.145, quad_y, half_quad.strip(k) + 0.145, quad_y + 4, 1, 3)
                quad_drains[net].append(half_quad.strip(k))
            if net == "ifp":
                box("m3", x0, quad_y, x1, plate_top)
                via(x0, quad_y, x1, quad_y + 4, 3, 6)
            else:
                box("m3", x0, quad_y, x1, band[1])
            x0, y0, x1, y1 = half_quad.gate_bar()
            if (q in (0, 3)) == (s < 0):
                via(x0, y0, x1, y1, 1, 2)
            else:
                for x in (x0, x1 - 0.4):
                    via(x, y1, x + 0.4, lo_far[1], 1, 1)
                    via(x, lo_far[0], x + 0.4, lo_far[1], 1, 2)
        dummy = Mos(pcell("nmos", w="4u", l="0.13u", ng="1"), s * 22.92, quad_y, 1, 0.13, 4, mirror=s < 0)
        x0, y0, x1, y1 = dummy.gate_bar()
        dummy.extend([0, 1], 0.16, y1)
        box("m1", dummy.strip(0) - s * 0.08, y0, s * (ring_u - 0.5), y1)
        box("m2", s * 0.6, source_bar[0], s * 21.72, source_bar[1])

        # quad ring to the vss straps
        via(s * (ring_u - 1.5), quad_ring_y + 0.1, s * ring_u, quad_ring_y + 0.9, 1, 2)
        box("m2", s * (ring_u - 1.5), quad_ring_y + 0.1, s * (vss_u + 1), quad_ring_y + 0.9)
        via(s * (vss_u - 1), quad_ring_y + 0.1, s * (vss_u + 1), quad_ring_y + 0.9, 2, 3)

    # LO lines as a pair over the whole quad, out to the pins at the left edge on Metal5
    for line, net in ((lo_near, "gp"), (lo_far, "gn")):
        box("m2", -28.0, line[0], 22.5, line[1])
        via(-28.0, line[0], -27.0, line[1], 2, 5)
        box("m5", -edge, line[0], -27.0, line[1])
        label("m5", net, -edge + 0.5, sum(line) / 2)

    # IF trunks. ifp: TopMetal1 over the quad's row and up two straps to the load heads, ifn: Metal3 to Metal5
    # band above the quad and a neck up the axis. Side links carry ifp and ifn to the filter capacitors and
    # down to the DAC switches.
    outer = max(x1 for x0, x1 in quad_halves["ifp"])
    inner = max(x1 for x0, x1 in quad_halves["ifn"])
    pad = (band[1] + 0.6, band[1] + 8.6)
    load_y = pad[1] + 0.13
    ifp_strap, ifn_neck = (4.3, 9.0), 2.8
    box("tm1", -outer, quad_y, outer, quad_y + 4)
    # Under the ifp straps the band is Metal3 alone, and the ifp pads keep 1.5 um from the neck. Both cut the ifp to
    # ifn coupling, which the first redraw had at 22 fF.
    box("m3", -inner, band[0], inner, band[1])
    for x0, x1 in ((-inner, -ifp_strap[1] - 0.5), (-ifp_strap[0] + 0.5, ifp_strap[0] - 0.5), (ifp_strap[1] + 0.5, inner)):
        via(x0, band[0], x1, band[1], 3, 5)
    for metal in ("m3", "m4", "m5"):
        box(metal, -ifn_neck, band[0], ifn_neck, pad[1])
    via(-ifn_neck, band[1] + 0.2, ifn_neck, pad[1], 3, 5)
    via(-ifn_neck, pad[0], ifn_neck, pad[1], 1, 3)
    via(-outer, band[0], -inner - 1.2, band[1], 5, 6)
    box("tm1", -outer, quad_y, -inner - 1.2, band[1])
    box("m5", -if_u - 1, band[0], -inner - 1.2, band[1])
    box("m5", inner, band[0], if_u + 1, band[1])
    for s in SIDES:
        box("tm1", s * ifp_strap[0], quad_y, s * ifp_strap[1], pad[1])
        via(s * 3.6, pad[0], s * 6.5, pad[1], 1, 2)
        via(s * ifp_strap[0], pad[0], s * ifp_strap[1], pad[1], 2, 6)
        via(s * (if_u - 1), band[0], s * (if_u + 1), band[1], 4, 5)
        box("m4", s * (if_u - 0.5), switch_y - 0.7, s * (if_u + 0.5), band[1])
    label("m5", "ifp", -if_u, sum(band) / 2)
    label("m5", "ifn", if_u, sum(band) / 2)

    # IF filter capacitors beside the loads, top plates down to the side links, bottom plates on the vss straps
    cap_u, cap_y = strap_u[1] + 1.8, band[1] + 1.5
    for s in SIDES:
        place(pcell("cmim", w="17.5u", l="17.5u"), s * cap_u, cap_y, mirror=s < 0)
        via(s * (cap_u + 0.56), band[0], s * (cap_u + 16.94), band[1], 5, 6)
        box("tm1", s * (cap_u + 0.56), band[0], s * (cap_u + 16.94), cap_y + 1)
        box("m3", s * (vss_u - 1), -2.0, s * (vss_u + 1), cap_y + 16)
        via(s * (vss_u - 1), cap_y + 1, s * (vss_u + 1), cap_y + 16, 3, 5)

    # load resistors in their own n-well, vdd rail over their top heads and stacked up to TopMetal1
    well = (load_y - 1.5, load_y + 12.9)
    rail = (load_y + 6.79, well[1])
    for s in SIDES:
        for u, net in ((0.6, "ifn"), (3.8, "ifp"), (7.0, None)):
            place(pcell("rppd", w="2u", l="6.66u", b="0"), s * u, load_y, mirror=s < 0)
            if net is None:
                box("m1", s * (u + 0.02), load_y - 0.43, s * (u + 2.7), load_y - 0.13)
                box("m1", s * (u + 2.3), load_y - 0.43, s * (u + 2.7), rail[0] + 0.3)
    ntap_ring(-well_u, well[0], well_u, well[1], bottom=False)
    box("nwell", -well_u - 0.24, well[0] - 0.24, well_u + 0.24, well[1] + 0.24)
    via(-well_u + 0.5, rail[0], well_u - 0.5, rail[1], 1, 6)
    box("tm1", -strap_u[1], rail[0], strap_u[1], rail[1])
    label("tm1", "vdd", 0, sum(rail) / 2)
    for s in SIDES:
        box("tm1", s * strap_u[0], well_y, s * strap_u[1], rail[1])

    # xp and xn risers
    for s, bus in ((-1, xp_bus), (1, xn_bus)):
        box("m3", s * (riser_u - 0.5), bus[0], s * (riser_u + 0.5), source_bar[1])
        via(s * (riser_u - 0.5), bus[0], s * (riser_u + 0.5), bus[1], 2, 3)
        via(s * (riser_u - 0.5), source_bar[0], s * (riser_u + 0.5), source_bar[1], 2, 3)

    # Resistance paths over the right half of the cell. The left half mirrors it and runs in parallel, and metal
    # on the axis is split down the middle. A run carries the whole current of its half over its full length.
    row = (quad_y, quad_y + 4)
    mid = sum(row) / 2
    paths = {}

    def right(spans):
        return [(x0, x1) for x0, x1 in spans if x0 > 0]

    def under(layers, spans, y0, y1, share=1):
        return [("cuts", layer, sum(drawn_cuts(top, layer, x0, y0, x1, y1) for x0, x1 in spans) * share) for layer in layers]

    drains = {net: [(x - 0.145, x + 0.145) for x in strips if x > 0] for net, strips in quad_drains.items()}
    paths["ifp, quad drains to the loads"] = [
        *under(("v1", "v2"), drains["ifp"], *row),
        *under(("v3", "v4", "tv1"), right(quad_halves["ifp"]), *row),
        ("run", "tm1", outer - ifp_strap[1], row[1] - row[0]),
        ("run", "tm1", pad[0] - mid, ifp_strap[1] - ifp_strap[0]),
        *under(("tv1", "v4", "v3", "v2"), [ifp_strap], *pad),
        *under(("v1",), [(3.6, 6.5)], *pad),
        ("spread", "m1", pad[1] - pad[0], 2.9)]
    paths["ifn, quad drains to the loads"] = [
        *under(("v1", "v2"), drains["ifn"], *row),
        ("run", "m3", band[0] - mid, sum(x1 - x0 for x0, x1 in right(quad_halves["ifn"]))),
        ("run", "m3", inner - ifn_neck, band[1] - band[0]),
        ("run", "m3", pad[0] - band[1], ifn_neck),
        ("spread", "m3", pad[1] - pad[0], ifn_neck),
        *under(("v2", "v1"), [(-ifn_neck, ifn_neck)], *pad, share=0.5),
        ("spread", "m1", pad[1] - pad[0], ifn_neck)]
    for net in ("xp", "xn"):
        (x0, x1), = right(gm_halves[net])
        paths[f"{net}, transconductor sources to vss"] = [
            ("spread", "m1", 6.0, 3 * 0.29, 0.0, 12.0), ("spread", "m1", 6.0, 3 * 0.16, 6.0, 12.0),
            ("run", "m1", gm_y - bar[1], 3 * 0.29),
            *under(("v1",), [(x0, x1)], *bar),
            *under(("v2", "v3", "v4", "tv1"), [(max(x0, 1.2), x1)], *bar),
            ("run", "tm1", x1, bar[1] - bar[0])]
    for net, u in (("ifp", 3.8), ("ifn", 0.6)):
        paths[f"vdd to the {net} loads"] = [
            ("run", "tm1", u + 2, rail[1] - rail[0]),
            *under(("tv1", "v4", "v3", "v2", "v1"), [(u - 0.6, u + 2.6)], *rail),
            ("spread", "m1", rail[1] - rail[0], 3.2)]
    for net in ("xp", "xn"):
        (x0, x1), = right(bleed_halves[net])
        paths[f"vdd to the {net} bleed"] = [
            ("run", "tm1", strap_u[0], rail[1] - rail[0]),
            ("run", "tm1", rail[0] - vdd_bar[1], strap_u[1] - strap_u[0]),
            ("run", "tm1", strap_u[0] - x0, vdd_bar[1] - well_y),
            *under(("tv1", "v4", "v3", "v2", "v1"), [(x0, x1)], *vdd_bar),
            ("run", "m1", vdd_bar[0] - bleed_y - 4.5, 5 * 0.16), ("spread", "m1", 4.5, 5 * 0.16)]

    centre = (0, (row_y[1] + row_y[ROWS]) / 2 + 0.3)
    plates = [(s * (cap_u + 8.75), cap_y + 8.75) for s in SIDES]
    return paths, placed, centre, plates


def centroids(placed, centre):
    """Each bit's P and N centroids as offsets (x, y) in um from the centre, and its units a side."""
    found = {}
    for bit in range(5):
        offsets = []
        for side in "pn":
            spots = placed.get(f"{side}{bit}d")
            if not spots:
                raise ValueError(f"no {side.upper()} units of bit {bit}")
            offsets.append(tuple(sum(spot[k] for spot in spots) / len(spots) - centre[k] for k in range(2)))
        if len(placed[f"p{bit}d"]) != len(placed[f"n{bit}d"]):
            raise ValueError(f"bit {bit} has {len(placed[f'p{bit}d'])} P units and {len(placed[f'n{bit}d'])} N units")
        found[bit] = (*offsets, len(placed[f"p{bit}d"]))
    return found


def report(paths, placed, centre, itf):
    worst = path_table(paths, itf)

    print(f"\nDAC bit centroids from the array's centre ({centre[0]:.2f}, {centre[1]:.2f}) um")
    for bit, (p, n, units) in centroids(placed, centre).items():
        print(f"bit {bit}: P ({p[0]:+.2f}, {p[1]:+.2f}) um, N ({n[0]:+.2f}, {n[1]:+.2f}) um, P to N {math.dist(p, n):.2f} um,"
              f" {units} units a side")
    if worst:
        raise SystemExit(f"paths of 1 ohm or more: {', '.join(worst)}")


if __name__ == "__main__":
    paths, placed, centre, plates = draw()
    report(paths, placed, centre, Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / ITF)
    drawing.write("sutmix_core", plates)
