"""Layout of sutmix_lobuf: kit PCells from KLayout, placed and wired with gdstk."""

import math
import os
from pathlib import Path

import gdstk

from layout import drawing
from layout.drawing import ITF, Mos, box, drawn_cuts, label, path_table, pcell, place, ptap_ring, via

top = drawing.begin("sutmix_lobuf")

WIDTH = 146.0


def draw():
    # tail row from the left: dummy, bias copy, tail half, reference, tail half, dummy
    tail_y, tail_w = 2.0, 3.2
    unit = pcell("nmos", w="3.2u", l="1u", ng="1")
    half_tail = pcell("nmos", w="150.4u", l="1u", ng="47")
    gap = 0.6
    x = 2.0
    row = []
    for name, fingers in (("dummy", 1), ("bias", 1), ("tail", 47), ("ref", 1), ("tail", 47), ("dummy", 1)):
        device = Mos(unit if fingers == 1 else half_tail, x, tail_y, fingers, 1, tail_w)
        row.append((name, device))
        x += device.span + gap
    ptap_ring(0, 0, WIDTH, 18.0)
    via(0.5, 0.1, WIDTH - 0.5, 0.9, 1, 2)
    vss_bar = (-4.0, 0.9)
    via(0.5, vss_bar[0], WIDTH - 0.5, vss_bar[1], 2, 6)
    label("tm1", "vss", WIDTH / 2, sum(vss_bar) / 2)

    strap_y = (tail_y + tail_w + 0.24, tail_y + tail_w + 0.54)
    bus = (tail_y + 0.3, tail_y + tail_w - 0.3)
    tails = []
    for name, device in row:
        x0, y0, x1, y1 = device.gate_bar()
        device.extend(range(0, device.fingers + 1, 2), 0.16, 0.5)
        drain = device.strip(1)
        if name == "dummy":
            device.extend([1], 0.16, 0.5)
            device.extend([0, 1], 0.16, y1)
            box("m1", device.strip(0) - 0.08, y0, device.strip(1) + 0.08, y1)
        elif name == "tail":
            device.drain_vias(range(1, device.fingers + 1, 2), *bus)
            left, right = device.ends()
            box("m2", left, bus[0], right, bus[1])
            tails.append(device)
        else:
            via(drain - 0.145, bus[0], drain + 0.145, bus[1], 1, 2)
            box("m2", drain - 0.145, bus[0], drain + 0.145, 6.35)
            if name == "bias":
                vbias_x = drain
            else:
                ref_x = drain
    gate_ends = [device.ends() for name, device in row if name != "dummy"]
    box("m1", gate_ends[0][0] + 0.24, *strap_y[:1], gate_ends[-1][1] - 0.24, strap_y[1])
    centre = (row[3][1].ends()[0] + row[3][1].ends()[1]) / 2

    # input pair A B B A with a dummy at each end, sources down to the tail bar, drains up on Metal3 plates
    pair_y, pair_w = 10.6, 3.0
    near, far = (pair_y + pair_w + 0.24, pair_y + pair_w + 0.84), (pair_y + pair_w + 2.24, pair_y + pair_w + 2.84)
    source_bar = (6.9, 9.6)
    load_y = 21.5
    plate_top = load_y - 0.13
    half_pair = pcell("nmos", w="30u", l="0.13u", ng="10")
    pair_dummy = pcell("nmos", w="3u", l="0.13u", ng="1")
    span = 0.81 + gap + 4 * 5.4 + 3 * gap + gap + 0.81
    x = centre - span / 2
    pair = {"outn": [], "outp": []}
    for net in (None, "outn", "outp", "outp", "outn", None):
        if net is None:
            device = Mos(pair_dummy, x, pair_y, 1, 0.13, pair_w)
            x0, y0, x1, y1 = device.gate_bar()
            device.extend([0, 1], 0.16, y1)
            box("m1", device.strip(0) - 0.08, y0, device.strip(1) + 0.08, 17.5)
            x += device.span + gap
            continue
        device = Mos(half_pair, x, pair_y, 10, 0.13, pair_w)
        pair[net].append(device.ends())
        device.extend(range(0, 11, 2), 0.16, source_bar[0])
        device.drain_vias(range(0, 11, 2), *source_bar)
        for k in range(1, 11, 2):
            via(device.strip(k) - 0.145, pair_y, device.strip(k) + 0.145, pair_y + pair_w, 1, 3)
        x0, y0, x1, y1 = device.gate_bar()
        if net == "outn":
            via(x0, y0, x1, y1, 1, 2)
        else:
            for stub in (x0, x1 - 0.4):
                via(stub, y1, stub + 0.4, far[1], 1, 1)
                via(stub, far[0], stub + 0.4, far[1], 1, 2)
        x += device.span + gap
    pair_left, pair_right = pair["outn"][0][0], pair["outn"][1][1]
    plates = {"outn": pair["outn"], "outp": [(pair["outp"][0][0], pair["outp"][1][1])]}
    for net, spans in plates.items():
        for left, right in spans:
            box("m3", left, pair_y, right, plate_top)
    box("m2", pair_left, source_bar[0], pair_right, source_bar[1])
    line_left = 25.6
    box("m2", line_left, near[0], pair_right, near[1])
    box("m2", line_left, far[0], pair_right, far[1])

    # Each tail half's bus is doubled on Metal3 and rises to the source bar beside the pair's centre.
    risers = [(pair_left, pair_left + 5.0), (pair_right - 5.0, pair_right)]
    for device in tails:
        left, right = device.ends()
        via(left, bus[0], right, bus[1], 2, 3)
    for x0, x1 in risers:
        box("m3", x0, bus[0], x1, source_bar[1])
        via(x0, source_bar[0], x1, source_bar[1], 2, 3)

    # loads in the pair's order with a dummy at each end, each on a via stack straight down to its own pair plate
    load = pcell("rppd", w="2u", l="5.6u", b="0")
    load_x = {"dummy": [centre - 13.2, centre + 11.2], "outn": [centre - 10.0, centre + 8.0], "outp": [centre - 3.0, centre + 1.0]}
    rail = (load_y + 5.73, load_y + 8.23)
    drop = (18.4, plate_top)
    for net, places in load_x.items():
        for x in places:
            place(load, x, load_y)
            if net == "dummy":
                side = (x - 0.5, x - 0.2) if x < centre else (x + 2.2, x + 2.5)
                box("m1", min(side[0], x + 0.02), load_y - 0.43, max(side[1], x + 1.98), load_y - 0.13)
                box("m1", side[0], load_y - 0.43, side[1], rail[0] + 0.3)
                continue
            box("m1", x + 0.02, drop[0], x + 1.98, drop[1])
            via(x + 0.02, drop[0], x + 1.98, drop[1], 1, 3)
    rail_x = (centre - 13.7, centre + 13.7)
    box("m1", rail_x[0], rail[0], rail_x[1], rail[1])
    via(rail_x[0] + 0.3, rail[0], rail_x[1] - 0.3, rail[1], 1, 2)
    label("m2", "vdd", centre, sum(rail) / 2)

    # Every plate rises to TopMetal1 over the pair. outn joins its two plates on a TopMetal1 bridge over the loads
    # and outp leaves downwards, so neither net runs on a lower metal over the other's plate.
    rise = (pair_y + 0.4, pair_y + 5.4)
    for left, right in plates["outn"]:
        via(left, rise[0], right, rise[1], 3, 6)
        box("tm1", left, rise[0], right, rise[1] + 7.9)
    bridge = (rise[1] + 1.9, rise[1] + 7.9)
    box("tm1", pair_left, bridge[0], pair_right, bridge[1])
    outp_stack = (centre - 4.0, rise[0], centre + 4.0, rise[1])
    via(*outp_stack, 3, 6)

    # couplers: inputs stacked at the left edge, outputs stacked at the right edge with gp and gn between them
    cap_y = 20.0
    input_cap, output_cap = pcell("cmim", w="48u", l="48u"), pcell("cmim", w="32u", l="32u")
    place(input_cap, 1.0, cap_y)
    place(input_cap, 1.0, cap_y + 52.0)
    label("tm1", "lop", 25.0, cap_y + 24.0)
    label("tm1", "lon", 25.0, cap_y + 76.0)
    out_x = WIDTH - 0.6 - 32.0
    place(output_cap, out_x, cap_y)
    place(output_cap, out_x, cap_y + 36.0)
    middle = cap_y + 34.0
    gp_line, gn_line = (middle - 1.3, middle - 0.7), (middle + 0.7, middle + 1.3)
    box("m5", out_x - 0.6, cap_y + 32.0, WIDTH, gp_line[1])
    box("m5", out_x - 0.6, gn_line[0], WIDTH, cap_y + 36.0)
    label("m5", "gp", WIDTH - 0.5, sum(gp_line) / 2)
    label("m5", "gn", WIDTH - 0.5, sum(gn_line) / 2)

    # outp down past the pair, right and up into the lower coupler, outn up over the loads into the upper one
    outp_riser = (out_x - 7.4, out_x - 3.4)
    outp_entry = (cap_y + 2.0, cap_y + 7.0)
    outp_row = (vss_bar[1] + 1.7, vss_bar[1] + 6.7)
    box("tm1", outp_stack[0], outp_row[0], outp_stack[2], outp_stack[3])
    box("tm1", outp_stack[0], outp_row[0], outp_riser[1], outp_row[1])
    box("tm1", outp_riser[0], outp_row[0], outp_riser[1], outp_entry[1])
    box("tm1", outp_riser[0], outp_entry[0], out_x + 1.0, outp_entry[1])
    outn_column, outn_row, outn_entry = (centre - 5.0, centre + 5.0), (rail[1] + 4.0, rail[1] + 12.0), (cap_y + 35.0, cap_y + 43.0)
    riser_x = (out_x - 18.0, out_x - 10.0)
    box("tm1", outn_column[0], bridge[0], outn_column[1], outn_row[1])
    box("tm1", outn_column[0], outn_row[0], riser_x[1], outn_row[1])
    box("tm1", riser_x[0], outn_row[0], riser_x[1], outn_entry[1])
    box("tm1", riser_x[0], outn_entry[0], out_x + 1.0, outn_entry[1])

    # gate bias resistors on vgsw, their near heads on the gp and gn lines
    gate_bias = pcell("rppd", w="1u", l="7.5u", b="0")
    bias_x = out_x - 5.0
    place(gate_bias, bias_x, gp_line[1] - 0.15 - 7.78)
    place(gate_bias, bias_x, gn_line[0] + 0.15 + 0.28)
    box("m5", bias_x, gp_line[0], out_x - 0.6, gp_line[1])
    box("m5", bias_x, gn_line[0], out_x - 0.6, gn_line[1])
    via(bias_x, gp_line[0], bias_x + 1.0, gp_line[1], 1, 5)
    via(bias_x, gn_line[0], bias_x + 1.0, gn_line[1], 1, 5)
    low_head = gp_line[1] - 0.15 - 7.78 - 0.43
    high_head = gn_line[0] + 0.15 + 0.28 + 7.5 + 0.13
    vgsw_x = bias_x - 2.0
    for y in (low_head, high_head):
        via(bias_x, y, bias_x + 1.0, y + 0.3, 1, 3)
        box("m3", vgsw_x, y, bias_x + 1.0, y + 0.3)
    box("m3", vgsw_x, low_head, vgsw_x + 0.6, high_head + 0.3)
    label("m3", "vgsw", vgsw_x + 0.3, middle)

    # input bias: vbias from the bias copy to its feed resistor and the two input resistors
    row_y = {"bias": 11.14, "inp": sum(near) / 2, "inn": sum(far) / 2}
    start = vbias_x - 0.5
    feed = pcell("rppd", w="0.5u", l="17.5u", b="0")
    input_bias = pcell("rppd", w="0.5u", l="19u", b="0")
    box("m2", vbias_x - 0.145, 6.35, vbias_x + 0.145, row_y["inn"] + 0.3)
    ends = {}
    for net, cell, length in (("bias", feed, 17.5), ("inp", input_bias, 19.0), ("inn", input_bias, 19.0)):
        y = row_y[net]
        rotated(cell, start, y, 0.5)
        via(start - 0.6, y - 0.23, start - 0.14, y + 0.23, 1, 2)
        box("m2", vbias_x - 0.145, y - 0.23, start - 0.14, y + 0.23)
        ends[net] = start + length + 0.14
        via(ends[net], y - 0.23, ends[net] + 0.6, y + 0.23, 1, 2)
        if net != "bias":
            box("m2", ends[net], y - 0.3, line_left + 0.5, y + 0.3)

    # vdd to the feed resistor on Metal4
    vdd_x = pair_left - 6.0
    via(ends["bias"], row_y["bias"] - 0.23, ends["bias"] + 0.6, row_y["bias"] + 0.23, 2, 4)
    box("m4", ends["bias"], row_y["bias"] - 0.23, vdd_x + 1.5, row_y["bias"] + 0.23)
    box("m4", vdd_x, row_y["bias"] - 0.23, vdd_x + 1.5, rail[1])
    via(vdd_x, rail[0], vdd_x + 1.5, rail[1], 2, 4)
    box("m2", vdd_x, rail[0], rail_x[0] + 1.0, rail[1])

    # inp and inn from the couplers' bottom plates down to the gate lines
    for net, column, plate_y, line in (("inp", 50.0, cap_y, near), ("inn", 52.0, cap_y + 52.0, far)):
        box("m5", 48.0, plate_y, column + 1.0, plate_y + 1.0)
        box("m5", column, line[0], column + 1.0, plate_y + 1.0)
        via(column, line[0], column + 1.0, line[1], 2, 5)

    # tail reference resistor between itail on the strap and nrt on the reference's drain
    shunt = pcell("rppd", w="1u", l="15u", b="0")
    shunt_x, shunt_y = 37.0, 11.14
    rotated(shunt, shunt_x, shunt_y, 1.0)
    itail_x = shunt_x - 0.4
    via(itail_x - 0.3, shunt_y - 0.48, itail_x + 0.3, shunt_y + 0.48, 1, 2)
    box("m2", itail_x - 0.3, strap_y[0], itail_x + 0.3, shunt_y + 0.48)
    via(itail_x - 0.3, strap_y[0], itail_x + 0.3, strap_y[1], 1, 2)
    label("m2", "itail", itail_x, shunt_y)
    nrt_x = shunt_x + 15.0 + 0.4
    via(nrt_x - 0.3, shunt_y - 0.48, nrt_x + 0.3, shunt_y + 0.48, 1, 2)
    box("m2", nrt_x - 0.3, 5.95, nrt_x + 0.3, shunt_y + 0.48)
    box("m2", nrt_x - 0.3, 5.95, ref_x + 0.145, 6.35)

    # Resistance paths. Where the block has two mirrored halves (tail halves, pair and load halves), a path runs
    # through one of them. A single wire (the couplers' feeds, gp, gn) is split down its middle into two halves.
    paths = {}
    tail_right = tails[1].ends()
    pair_half = {net: spans[1] for net, spans in pair.items()}
    load_half = {net: load_x[net][1] for net in ("outp", "outn")}

    def under(layers, x0, y0, x1, y1, share=1):
        return [("cuts", layer, drawn_cuts(top, layer, x0, y0, x1, y1) * share) for layer in layers]

    paths["tail, pair sources to the tail"] = [
        ("spread", "m1", pair_w, 12 * 0.16), ("run", "m1", pair_y - source_bar[1], 12 * 0.16),
        *under(("v1",), centre, source_bar[0], pair_right, source_bar[1]),
        ("spread", "m2", pair_right - centre, source_bar[1] - source_bar[0]),
        *under(("v2",), risers[1][0], source_bar[0], risers[1][1], source_bar[1]),
        ("run", "m3", source_bar[0] - bus[1], risers[1][1] - risers[1][0]),
        *under(("v2",), tail_right[0], bus[0], tail_right[1], bus[1]),
        ("spread", "m3", tail_right[1] - tail_right[0], bus[1] - bus[0]),
        *under(("v1",), tail_right[0], bus[0], tail_right[1], bus[1]),
        ("spread", "m1", tail_w, 24 * 0.16)]
    paths["tail sources to vss"] = [
        ("spread", "m1", tail_w, 24 * 0.16), ("run", "m1", tail_y - 1.0, 24 * 0.16),
        *under(("v1",), tail_right[0], 0.1, tail_right[1], 0.9),
        *under(("v2", "v3", "v4", "tv1"), tail_right[0], vss_bar[0], tail_right[1], vss_bar[1]),
        ("spread", "tm1", tail_right[1] - tail_right[0], vss_bar[1] - vss_bar[0]),
        ("run", "tm1", tail_right[0] - WIDTH / 2, vss_bar[1] - vss_bar[0])]
    for net in ("outp", "outn"):
        x = load_half[net]
        paths[f"vdd to the {net} loads"] = [
            ("run", "m2", x + 2.0 - centre, rail[1] - rail[0]), *under(("v1",), x, rail[0], x + 2.0, rail[1])]
    for net in ("outp", "outn"):
        x, (left, right) = load_half[net], pair_half[net]
        paths[f"{net}, loads to the pair drains"] = [
            *under(("v1", "v2"), x, drop[0], x + 2.0, drop[1]),
            ("run", "m3", drop[0] - pair_y - pair_w, right - left),
            *under(("v2", "v1"), left, pair_y, right, pair_y + pair_w),
            ("spread", "m1", pair_w, 5 * 0.16)]
    left, right = pair_half["outp"]
    paths["outp, pair drains to the coupler"] = [
        ("spread", "m1", pair_w, 5 * 0.16), *under(("v1", "v2"), left, pair_y, right, pair_y + pair_w),
        *under(("v3", "v4", "tv1"), centre, outp_stack[1], outp_stack[2], outp_stack[3]),
        ("run", "tm1", outp_stack[3] - outp_row[0], (outp_stack[2] - outp_stack[0]) / 2),
        ("run", "tm1", outp_riser[1] - centre, (outp_row[1] - outp_row[0]) / 2),
        ("run", "tm1", outp_entry[1] - outp_row[0], (outp_riser[1] - outp_riser[0]) / 2),
        ("run", "tm1", out_x - outp_riser[1], (outp_entry[1] - outp_entry[0]) / 2)]
    left, right = pair_half["outn"]
    paths["outn, pair drains to the coupler"] = [
        ("spread", "m1", pair_w, 5 * 0.16), *under(("v1", "v2"), left, pair_y, right, pair_y + pair_w),
        *under(("v3", "v4", "tv1"), left, rise[0], right, rise[1]),
        ("run", "tm1", bridge[1] - rise[0], right - left),
        ("run", "tm1", (left + right) / 2 - centre, bridge[1] - bridge[0]),
        ("run", "tm1", outn_row[1] - bridge[0], (outn_column[1] - outn_column[0]) / 2),
        ("run", "tm1", riser_x[1] - centre, (outn_row[1] - outn_row[0]) / 2),
        ("run", "tm1", outn_entry[1] - outn_row[0], (riser_x[1] - riser_x[0]) / 2),
        ("run", "tm1", out_x - riser_x[1], (outn_entry[1] - outn_entry[0]) / 2)]
    for net, line in (("gp", gp_line), ("gn", gn_line)):
        paths[f"{net}, coupler plate to the pin"] = [("run", "m5", 0.6, (line[1] - line[0]) / 2)]
    return paths


def rotated(name, x, y, width):
    """A resistor PCell turned to run along x from its first head at x, its body centred on y."""
    top.add(gdstk.Reference(drawing.library[name], (drawing.snap(x), drawing.snap(y + width / 2)), rotation=-math.pi / 2))


if __name__ == "__main__":
    paths = draw()
    worst = path_table(paths, Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / ITF)
    drawing.write("sutmix_lobuf")
    if worst:
        raise SystemExit(f"paths of 1 ohm or more: {', '.join(worst)}")
