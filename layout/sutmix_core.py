"""Layout of sutmix_core: kit PCells from KLayout, placed and wired with gdstk."""

import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PCELLS = BUILD / "pcells"

PCELL_SCRIPT = """
import json, pya
layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell(pcell, "SG13_dev", json.loads(params))
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
"""

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]
SIDES = (-1, 1)  # left (P side) and right (N side)

top = gdstk.Cell("sutmix_core")
library = {}


# kit PCells, one KLayout run each, cached by parameters

def pcell(kind, **params):
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
    if name in library:
        return name
    PCELLS.mkdir(parents=True, exist_ok=True)
    script, out, record = PCELLS / "pcell.py", PCELLS / f"{name}.gds", PCELLS / f"{name}.json"
    script.write_text(PCELL_SCRIPT)
    wanted = json.dumps([kind, params])
    if not out.exists() or not record.exists() or record.read_text() != wanted:
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-rd", f"pcell={kind}", "-rd", f"params={json.dumps(params)}", "-rd", f"name={name}",
                        "-rd", f"out={out}", "-r", str(script)], check=True, env=env, stdout=subprocess.DEVNULL)
        record.write_text(wanted)
    cell = gdstk.read_gds(str(out)).cells[0]
    cell.remove(*cell.labels)
    library[name] = cell
    return name


# drawing primitives

def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    layer, kind = LAYERS[layer]
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=kind))


def place(name, x, y, mirror=False):
    top.add(gdstk.Reference(library[name], (snap(x), snap(y)), rotation=3.141592653589793 if mirror else 0, x_reflection=mirror))


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=25))


def cuts(layer, x0, y0, x1, y1, size, space):
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    pitch = size + space
    nx, ny = max(1, int((x1 - x0 + space) / pitch + 1e-6)), max(1, int((y1 - y0 + space) / pitch + 1e-6))
    sx, sy = snap((x0 + x1 - nx * pitch + space) / 2), snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def cut(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x0, y0, x1, y1, low, high):
    """Metal on every level from low to high (1 is Metal1, 6 is TopMetal1) and the cuts between them."""
    for level in range(low, high + 1):
        box(METALS[level - 1], x0, y0, x1, y1)
    for level in range(low, high):
        if level == 5:
            cuts("tv1", min(x0, x1) + 0.42, min(y0, y1) + 0.42, max(x0, x1) - 0.42, max(y0, y1) - 0.42, 0.42, 0.42)
        else:
            cuts(CUTS[level - 1], min(x0, x1) + 0.05, min(y0, y1) + 0.05, max(x0, x1) - 0.05, max(y0, y1) - 0.05, 0.19, 0.29)


def wire(layer, x0, y0, x1, y1, width):
    """A straight wire of the given width between two points on one axis."""
    if y0 == y1:
        box(layer, x0, y0 - width / 2, x1, y0 + width / 2)
    else:
        box(layer, x0 - width / 2, y0, x0 + width / 2, y1)


# transistors

class Mos:
    """A placed MOS PCell. Strip k is the source/drain contact column k, gate k the poly finger k."""

    def __init__(self, name, x, y, fingers, length, width, mirror=False):
        place(name, x, y, mirror)
        self.sign = -1 if mirror else 1
        self.x, self.y, self.fingers, self.length, self.width = x, y, fingers, length, width
        self.pitch = length + 0.38
        self.span = 0.3 + self.pitch * fingers

    def at(self, offset):
        return self.x + self.sign * offset

    def strip(self, k):
        return self.at(0.15 + self.pitch * k)

    def ends(self):
        return sorted((self.at(0), self.at(self.span)))

    def gate_bar(self, above=True):
        """Poly bar across the finger ends, contacted along its length. Returns the Metal1 strap as (x0, y0, x1, y1)."""
        x0, x1 = sorted((self.at(0.24), self.at(0.44 + self.pitch * (self.fingers - 1) + self.length)))
        y = self.y + self.width if above else self.y
        sign = 1 if above else -1
        box("poly", x0, y + sign * 0.14, x1, y + sign * 0.64)
        cuts("cont", x0 + 0.07, y + sign * 0.31, x1 - 0.07, y + sign * 0.47, 0.16, 0.2)
        y0, y1 = sorted((y + sign * 0.24, y + sign * 0.54))
        box("m1", x0, y0, x1, y1)
        return x0, y0, x1, y1

    def extend(self, strips, width, reach):
        """Metal1 from the given strips, out of the active area, to y = reach."""
        for k in strips:
            start = self.y if reach < self.y else self.y + self.width
            wire("m1", self.strip(k), start, self.strip(k), reach, width)

    def drain_vias(self, strips, y0, y1):
        for k in strips:
            via(self.strip(k) - 0.145, y0, self.strip(k) + 0.145, y1, 1, 2)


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


def ptap_ring(x0, y0, x1, y1, middles=()):
    """ptap1 strips 1 um wide with their outer edges on the box, and more rows across it at the y values given."""
    side = pcell("ptap1", w="1u", l=f"{snap(y1 - y0):g}u")
    span = pcell("ptap1", w=f"{snap(x1 - x0 - 2):g}u", l="1u")
    place(side, x0, y0)
    place(side, x1 - 1, y0)
    for y in (y0, y1 - 1, *middles):
        place(span, x0 + 1, y)


def ntap_ring(x0, y0, x1, y1):
    side = pcell("ntap1", w="1u", l=f"{snap(y1 - y0):g}u")
    span = pcell("ntap1", w=f"{snap(x1 - x0 - 2):g}u", l="1u")
    place(side, x0, y0)
    place(side, x1 - 1, y0)
    for y in (y0, y1 - 1):
        place(span, x0 + 1, y)


# trim DAC plan
# The 6 x 16 sites alternate P and N like a checkerboard, so the mirror image of a P site is an N site.
# The 24 central sites hold the reference and the half-step unit. Every other site belongs to a group of
# four (itself, its mirror, its flip top to bottom, and both), and each bit fills whole groups from the middle
# outwards, which puts its P and its N units on the array's centre. Bit 0 takes one P site and its mirror.

COLUMNS, ROWS = 6, 16
ROW_PITCH, TRACK_PITCH, UNIT_SPAN = 2.2, 0.6, 10.68
HALF_STEP_SITE = (2, 7)


def side_of(column, row):
    return "p" if (column + row) % 2 == 0 else "n"


def swapped(net):
    return {"p": "n", "n": "p"}.get(net[0], net[0]) + net[1:]


def dac_plan():
    reference = {(c, r) for c in range(1, COLUMNS - 1) for r in range(ROWS // 2 - 3, ROWS // 2 + 3)}
    sites = {site: "idac" for site in reference} | {HALF_STEP_SITE: "hd"}
    middle = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    orbits = sorted({tuple(sorted({(c, r), (COLUMNS - 1 - c, r), (c, ROWS - 1 - r), (COLUMNS - 1 - c, ROWS - 1 - r)}))
                     for c in range(COLUMNS) for r in range(ROWS) if (c, r) not in reference},
                    key=lambda orbit: ((orbit[0][0] - middle[0]) ** 2 + (orbit[0][1] - middle[1]) ** 2, orbit))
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
    dac_u = idac_u + 1.3                      # outer edge of the DAC ring
    vss_u = xp_u = dac_u + 2.0                # vss straps below the transconductor, xp and xn trunks above
    if_u = xp_u + 3.5                         # ifp and ifn trunks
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
    label("m2", "vss", 0, -0.5)

    ends = {net: [] for net in lines}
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

    # transconductor in its own ptap ring
    ring_u = 26.23
    ring_y = dac_top + 1.0
    gm_y = ring_y + 4.0
    bar = (ring_y + 1.6, ring_y + 3.0)
    via(-ring_u + 0.5, bar[0], ring_u - 0.5, bar[1], 1, 2)
    box("m2", -vss_u - 1, bar[0], vss_u + 1, bar[1])
    for s in SIDES:
        via(s * (vss_u - 1), bar[0], s * (vss_u + 1), bar[1], 2, 3)
        box("m3", s * (vss_u - 1), -2.0, s * (vss_u + 1), bar[1])
        via(s * (vss_u - 1), -2.0, s * (vss_u + 1), 1, 2, 3)
    riser_u = 10.6
    xn_bus, xp_bus = (gm_y + 4.3, gm_y + 5.3), (gm_y + 6.7, gm_y + 7.7)
    gate_p, gate_n = (gm_y + 12.24, gm_y + 12.84), (gm_y + 13.5, gm_y + 14.1)
    for s in SIDES:
        for u, net in ((0.8, "xn"), (6.1, "xp")):
            half_gm = Mos(pcell("nmos", w="60u", l="0.3u", ng="5"), s * u, gm_y, 5, 0.3, 12, mirror=s < 0)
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

    # bleed PMOS (B A per side) in its own n-well right above the transconductor, sources on the top ntap row
    edge = coupler_u + 53.2
    well_u = 30.86
    well_y = gm_y + 16.8
    bleed_y = well_y + 2.5
    vbp_line = (bleed_y - 0.54, bleed_y - 0.24)
    bleed_xn, bleed_xp = (bleed_y + 1.4, bleed_y + 1.8), (bleed_y + 3.4, bleed_y + 3.8)
    vdd_bar = (bleed_y + 5.5, bleed_y + 6.5)
    for s in SIDES:
        for u, net in ((0.8, "xn"), (13.74, "xp")):
            half_bleed = Mos(pcell("pmos", w="36u", l="1u", ng="8"), s * u, bleed_y, 8, 1, 4.5, mirror=s < 0)
            half_bleed.extend([0, 2, 4, 6, 8], 0.16, vdd_bar[0] + 0.5)
            half_bleed.drain_vias([1, 3, 5, 7], *(bleed_xp if net == "xp" else bleed_xn))
            x0, y0, x1, y1 = half_bleed.gate_bar(above=False)
            via(x0, y0, x1, y1, 1, 2)
        dummy = Mos(pcell("pmos", w="4.5u", l="1u", ng="1"), s * 26.68, bleed_y, 1, 1, 4.5, mirror=s < 0)
        dummy.extend([0, 1], 0.16, vdd_bar[0] + 0.5)
        x0, y0, x1, y1 = dummy.gate_bar(above=False)
        wire("m1", dummy.strip(1), y0, dummy.strip(1), bleed_y, 0.16)
        box("m1", dummy.at(0.24), y0, dummy.strip(1), y1)
        via(s * (well_u - 1), vdd_bar[0], s * well_u, vdd_bar[1], 2, 3)
    box("m2", -edge, vbp_line[0], edge, vbp_line[1])
    label("m2", "vbp", -edge + 0.5, sum(vbp_line) / 2)
    for bus in (bleed_xp, bleed_xn):
        box("m2", -25.2, bus[0], 25.2, bus[1])
    via(-riser_u - 0.5, bleed_xp[0], -riser_u + 0.5, bleed_xp[1], 2, 3)
    via(riser_u - 0.5, bleed_xn[0], riser_u + 0.5, bleed_xn[1], 2, 3)
    ntap_ring(-well_u, well_y, well_u, vdd_bar[1])
    box("nwell", -well_u - 0.24, well_y - 0.24, well_u + 0.24, vdd_bar[1] + 0.24)
    via(-well_u + 0.5, vdd_bar[0], well_u - 0.5, vdd_bar[1], 1, 2)

    # vdd trunk down the axis to the dump switches
    via(-0.5, vdd_bar[0], 0.5, vdd_bar[1], 2, 3)
    box("m3", -0.5, dump_y - 0.7, 0.5, vdd_bar[1])

    # quad: a1 a2 a2 a1 on xp at the left, b1 b2 b2 b1 on xn at the right, drains on ifp and ifn buses
    quad_ring_y = vdd_bar[1] + 1.0
    quad_y = quad_ring_y + 3.8
    source_bar = (quad_ring_y + 1.8, quad_ring_y + 2.8)
    ifn_bus, ifp_bus = (quad_y + 0.2, quad_y + 1.0), (quad_y + 2.4, quad_y + 3.2)
    lo_near, lo_far = (quad_y + 4.24, quad_y + 4.84), (quad_y + 6.24, quad_y + 6.84)
    quad_top = quad_y + 8.0
    ptap_ring(-ring_u, quad_ring_y, ring_u, quad_top + 1.0)
    for s in SIDES:
        for q in range(4):
            u = 0.6 + q * 5.58
            half_quad = Mos(pcell("nmos", w="32u", l="0.13u", ng="8"), s * u, quad_y, 8, 0.13, 4, mirror=s < 0)
            half_quad.extend([0, 2, 4, 6, 8], 0.16, source_bar[0])
            half_quad.drain_vias([0, 2, 4, 6, 8], *source_bar)
            half_quad.drain_vias([1, 3, 5, 7], *(ifp_bus if q in (0, 3) else ifn_bus))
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
    box("m2", -if_u - 1, ifp_bus[0], 21.9, ifp_bus[1])
    box("m2", -21.9, ifn_bus[0], if_u + 1, ifn_bus[1])
    via(-if_u - 1, ifp_bus[0], -if_u + 1, ifp_bus[1], 2, 4)
    via(if_u - 1, ifn_bus[0], if_u + 1, ifn_bus[1], 2, 4)

    # LO lines on Metal2 across the quad only, out to the pins on Metal5
    for s, line, net in ((-1, lo_near, "gp"), (1, lo_far, "gn")):
        box("m2", s * 28.0, line[0], -s * 16.6, line[1])
        via(s * 28.0, line[0], s * 27.0, line[1], 2, 5)
        box("m5", s * edge, line[0], s * 27.0, line[1])
        label("m5", net, s * (edge - 0.5), sum(line) / 2)

    # IF filter capacitors, bottom plates joined on the axis and tied to the quad ring
    cap_y = quad_top + 2.5
    for s in SIDES:
        place(pcell("cmim", w="17.5u", l="17.5u"), s * 2.0, cap_y, mirror=s < 0)
        box("tm1", s * 16.0, cap_y + 7.75, s * (if_u + 1), cap_y + 9.75)
        via(s * (if_u - 1), cap_y + 7.75, s * (if_u + 1), cap_y + 9.75, 3, 6)
    box("m5", -2.0, cap_y - 0.6, 2.0, cap_y + 4.0)
    box("m5", -1.0, quad_top + 0.1, 1.0, cap_y)
    via(-1.0, quad_top + 0.1, 1.0, quad_top + 0.9, 1, 5)

    # load resistors in the top n-well, vdd rail on top
    top_y = cap_y + 18.1 + 2.0
    load_ifp, load_ifn = (top_y + 1.6, top_y + 2.4), (top_y + 3.9, top_y + 4.7)
    load_y = top_y + 5.2
    rail = (load_y + 7.8, load_y + 10.8)
    for s in SIDES:
        for u, net in ((0.6, "ifn"), (3.8, "ifp"), (7.0, None)):
            x0, x1 = sorted((s * (u + 0.02), s * (u + 1.98)))
            place(pcell("rppd", w="2u", l="6.66u", b="0"), s * u, load_y, mirror=s < 0)
            box("m1", x0, load_y + 6.79, x1, rail[0] + 0.6)
            if net is None:
                box("m1", s * (u + 0.02), load_y - 0.43, s * (u + 2.7), load_y - 0.13)
                box("m1", s * (u + 0.02), load_y + 6.79, s * (u + 2.7), load_y + 7.09)
                box("m1", s * (u + 2.3), load_y - 0.43, s * (u + 2.7), load_y + 7.09)
                continue
            line = load_ifp if net == "ifp" else load_ifn
            box("m1", x0, line[0], x1, load_y - 0.13)
            via(x0, line[0], x1, line[1], 1, 2)
        box("m3", s * (well_u - 1), vdd_bar[0], s * well_u, rail[1])
    box("m2", -if_u - 1, load_ifp[0], 5.9, load_ifp[1])
    box("m2", -5.9, load_ifn[0], if_u + 1, load_ifn[1])
    via(-if_u - 1, load_ifp[0], -if_u + 1, load_ifp[1], 2, 4)
    via(if_u - 1, load_ifn[0], if_u + 1, load_ifn[1], 2, 4)
    ntap_ring(-well_u, top_y, well_u, rail[0] + 1.5)
    box("nwell", -well_u - 0.24, top_y - 0.24, well_u + 0.24, rail[0] + 1.74)
    via(-well_u + 0.1, rail[0] + 0.6, well_u - 0.1, rail[0] + 1.4, 1, 2)
    box("m2", -if_u - 1, rail[0], if_u + 1, rail[1])
    via(-if_u - 1, rail[0], if_u + 1, rail[1], 2, 3)
    label("m3", "vdd", 0, sum(rail) / 2)

    # xp and xn risers, IF trunks
    for s, bus in ((-1, xp_bus), (1, xn_bus)):
        box("m3", s * (riser_u - 0.5), bus[0], s * (riser_u + 0.5), source_bar[1])
        via(s * (riser_u - 0.5), bus[0], s * (riser_u + 0.5), bus[1], 2, 3)
        via(s * (riser_u - 0.5), source_bar[0], s * (riser_u + 0.5), source_bar[1], 2, 3)
        box("m4", s * (if_u - 0.5), switch_y - 0.7, s * (if_u + 0.5), load_ifn[1])
    label("m4", "ifp", -if_u, (quad_y + cap_y) / 2)
    label("m4", "ifn", if_u, (quad_y + cap_y) / 2)


if __name__ == "__main__":
    BUILD.mkdir(parents=True, exist_ok=True)
    draw()
    out = gdstk.Library("sutmix_core")
    out.add(top, *top.dependencies(True))
    out.write_gds(str(BUILD / "sutmix_core.gds"))
