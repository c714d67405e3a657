"""Drawing primitives shared by the block layout scripts: kit PCells from KLayout, placed and wired with gdstk."""

import json
import os
import re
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

# Metal-only connectivity of the written cell: the net of every tap and of the M5 under each given point. The
# substrate is left out, because LVS joins a floating tap to vss through it.
TIES_SCRIPT = """
import json, pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
top.flatten(-1, True)
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))


def layer(number):
    return l2n.make_layer(layout.layer(number, 0), f"l{number}")


activ, psd, nwell, cont = layer(1), layer(14), layer(31), layer(6)
numbers = (8, 10, 30, 50, 67, 126)
metals = [layer(number) for number in numbers]
cuts = [layer(number) for number in (19, 29, 49, 66, 125)]
ties = {"ptap": (activ & psd) - nwell, "ntap": (activ & nwell) - psd}
for name, region in ties.items():
    l2n.register(region, name)
    l2n.connect(region)
    l2n.connect(region, cont)
for shapes in (cont, *metals, *cuts):
    l2n.connect(shapes)
l2n.connect(cont, metals[0])
for lower, cut, upper in zip(metals, cuts, metals[1:]):
    l2n.connect(lower, cut)
    l2n.connect(cut, upper)
for number, metal in zip(numbers, metals):
    l2n.connect(metal, l2n.make_text_layer(layout.layer(number, 25), f"t{number}"))
l2n.extract_netlist()

found = {name: {} for name in ties}
for circuit in l2n.netlist().each_circuit_top_down():
    for net in circuit.each_net():
        for name, region in ties.items():
            count = l2n.shapes_of_net(net, region, True).count()
            if count:
                found[name][net.expanded_name()] = count
    break
probes = [l2n.probe_net(metals[4], pya.DPoint(x, y)) for x, y in json.loads(plates)]
found["plates"] = [net.expanded_name() if net else None for net in probes]
print(json.dumps(found))
"""

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]
top = None
library = {}


def begin(name):
    """Start a new top cell; every primitive below draws into it."""
    global top
    top = gdstk.Cell(name)
    return top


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


def ptap_ring(x0, y0, x1, y1, middles=()):
    """ptap1 strips 1 um wide with their outer edges on the box, and more rows across it at the y values given."""
    side = pcell("ptap1", w="1u", l=f"{snap(y1 - y0):g}u")
    span = pcell("ptap1", w=f"{snap(x1 - x0 - 2):g}u", l="1u")
    place(side, x0, y0)
    place(side, x1 - 1, y0)
    for y in (y0, y1 - 1, *middles):
        place(span, x0 + 1, y)


def tap_fit(u):
    """The smallest ring half-width from u up at which the span's first contact keeps 0.18 um from the side's.

    The tap PCell centres its contacts, so at some span widths the first one sits 0.08 um in from the end and
    only 0.16 um from the side strip's last column (Cnt.b, M1.b)."""
    while True:
        span = library[pcell("ptap1", w=f"{snap(2 * u - 2):g}u", l="1u")]
        if min(polygon.bounding_box()[0][0] for polygon in span.polygons if polygon.layer == LAYERS["cont"][0]) >= 0.1 - 1e-6:
            return u
        u = snap(u + 0.05)


def ntap_ring(x0, y0, x1, y1, bottom=True):
    side = pcell("ntap1", w="1u", l=f"{snap(y1 - y0):g}u")
    span = pcell("ntap1", w=f"{snap(x1 - x0 - 2):g}u", l="1u")
    place(side, x0, y0)
    place(side, x1 - 1, y0)
    for y in (y0, y1 - 1) if bottom else (y1 - 1,):
        place(span, x0 + 1, y)


# path resistance

ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1",
         "v1": "Via1", "v2": "Via2", "v3": "Via3", "v4": "Via4", "tv1": "TopVia1"}


def kit_resistance(text):
    """Sheet resistance of each metal (RPSQ) and resistance of each cut (RPV) from the kit's ITF stack."""
    found = {}
    for kind, name, fields in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.MULTILINE):
        value = re.search(r"\b(RPSQ|RPV)\s*=\s*([0-9.eE+-]+)", fields)
        if value and value.group(1) == ("RPSQ" if kind == "CONDUCTOR" else "RPV"):
            found[name] = float(value.group(2))
    missing = [name for name in NAMES.values() if name not in found]
    if missing:
        raise ValueError(f"no resistance for {', '.join(missing)} in the ITF text")
    return {layer: found[name] for layer, name in NAMES.items()}


def drawn_cuts(cell, layer, x0, y0, x1, y1):
    """Cuts of the layer drawn in the cell with their centres inside the box."""
    if layer not in CUTS:
        raise ValueError(f"{layer} is not a cut layer")
    number, kind = LAYERS[layer]
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    total = 0
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == kind:
            (a, b), (c, d) = polygon.bounding_box()
            total += x0 <= (a + c) / 2 <= x1 and y0 <= (b + d) / 2 <= y1
    return total


def resistance(steps, ohms_per):
    """Squares and cuts of one half of a path, and the ohms of both halves in parallel.

    A run is (run, layer, length, width). A spread run takes its current in evenly along its length and counts
    the mean drop, a third of its squares. A section of a longer spread run adds its start from the exit and the
    whole run's length. Cuts are (cuts, layer, count)."""
    squares, cuts, total = {}, {}, 0.0
    for step in steps:
        kind, layer = step[:2]
        if kind == "cuts":
            count = step[2]
            if layer not in CUTS or count <= 0:
                raise ValueError(f"bad cut step {step}")
            cuts[layer] = cuts.get(layer, 0) + count
            total += ohms_per[layer] / count
            continue
        if kind not in ("run", "spread") or layer not in METALS:
            raise ValueError(f"bad step {step}")
        length, width = step[2:4]
        if length <= 0 or width <= 0:
            raise ValueError(f"{step}: length and width must be positive")
        count = length / width
        if kind == "spread":
            start, whole = step[4:6] if len(step) > 4 else (0.0, length)
            if start < 0 or start + length > whole + 1e-9:
                raise ValueError(f"{step}: the section lies outside its run")
            count = whole / (3 * width) * ((1 - start / whole) ** 3 - (1 - (start + length) / whole) ** 3)
        squares[layer] = squares.get(layer, 0) + count
        total += count * ohms_per[layer]
    return squares, cuts, total / 2


def tie_nets(gds, plates):
    """Nets that the taps and the capacitor plates at the given points reach through metal alone."""
    BUILD.mkdir(parents=True, exist_ok=True)
    script = BUILD / "ties.py"
    script.write_text(TIES_SCRIPT)
    run = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"plates={json.dumps(plates)}", "-r", str(script)],
                         capture_output=True, text=True)
    if run.returncode:
        raise SystemExit(f"tie check failed on {gds}: {run.stderr.strip()}")
    return json.loads(run.stdout.strip().splitlines()[-1])


def check_ties(found):
    """Every ptap on vss, every ntap on vdd and every listed plate on vss, each through metal, and at least one ptap."""
    wrong = [f"{count} {kind} shapes on {net}" for kind, want in (("ptap", "vss"), ("ntap", "vdd"))
             for net, count in found[kind].items() if net != want]
    wrong += [f"a plate on {net or 'no net'}" for net in found["plates"] if net != "vss"]
    if not found["ptap"]:
        wrong.append("no ptap found")
    print(f"through metal: {sum(found['ptap'].values())} ptap shapes and {len(found['plates'])} capacitor plates on"
          f" {', '.join(sorted(set(found['ptap']) | {str(net) for net in found['plates']}))}, {sum(found['ntap'].values())} ntap shapes on"
          f" {', '.join(sorted(found['ntap']))}")
    if wrong:
        raise SystemExit(f"not through metal: {'; '.join(wrong)}")


def path_table(paths, itf, whole=False):
    """Print each path's squares, cuts and ohms, and return those of 1 ohm or more.

    A path is one half of a net drawn as two mirrored halves in parallel, or with whole set, a net of its own
    (twice the half that resistance() returns)."""
    ohms_per = kit_resistance(itf.read_text())
    shown = "squares, cuts and ohm of one side's whole path" if whole else \
        "squares and cuts of one half, ohm of both halves in parallel"
    print(f"Path resistance from {itf} (RPSQ, RPV); {shown}")
    print(f"{'path':44} {'squares':28} {'cuts':52} {'ohm':>6}")
    worst = []
    for name, steps in paths.items():
        squares, cuts, half = resistance(steps, ohms_per)
        ohms = 2 * half if whole else half
        metal = ", ".join(f"{NAMES[layer]} {value:.1f}" for layer, value in squares.items())
        vias = ", ".join(f"{NAMES[layer]} {value:g}" for layer, value in cuts.items())
        print(f"{name:44} {metal:28} {vias:52} {ohms:6.3f}")
        if ohms >= 1:
            worst.append(f"{name} ({ohms:.3f} ohm)")
    return worst


def write(name, plates=()):
    """Write the top cell to build/layout/NAME.gds and check its taps and plates through metal."""
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / f"{name}.gds"
    out = gdstk.Library(name)
    out.add(top, *top.dependencies(True))
    out.write_gds(str(gds))
    try:
        check_ties(tie_nets(gds, list(plates)))
    except SystemExit:
        gds.unlink()
        raise
    return gds
