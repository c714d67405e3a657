"""Trim bench: the search with the logic, then the residual and the held code in a second session."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from sutmix import measure, ngspice

SEARCH_DECK = ngspice.ROOT / "bench" / "trim.sp"
HELD_DECK = ngspice.ROOT / "bench" / "trim_held.sp"
SURROUNDINGS = ngspice.SURROUNDINGS
SCHEMATIC_CORE = ngspice.SCHEMATIC_CORE
DESIGN = ngspice.ROOT / "build" / "rtl" / "sutmix_trim.vvp"
LEAVES = ngspice.leaves()
PROBE = "@n.xwitness.nsg13_lv_nmos[delvto]"
BITS = ["c4", "c3", "c2", "c1", "c0"]
STEP = "40p"
# An 8 ps cap leaves the step control no rejected steps, so it takes fewer iterations than the
# truncation-error control alone, and the window means come within 0.01 mV of a 4 ps run.
MAX_STEP = "8p"

# search timeline, in ns
RAW = (40, 60)
FIRST_STROBE = 85
LAST_DECISION = 265
SEARCH_NS = 266

# held session, each point from its own operating point, in ns
PRECHARGE_NS = 20
# 25.004 LO periods on the 40 ps grid, so the LO ripple leaves under 2e-4 of its amplitude in the mean.
# The level still creeps by about 0.03 mV from 40 ns to 150 ns as the low-pass settles, so we read it late.
WINDOW = (90, 100.64)
HELD_TEMPS = {"cold": -40, "hot": 105}
HELD = (1.08, 1.32)

TB_INCLUDE = ".include $ROOT/bench/sutmix_tb.inc"
CORE_INCLUDE = re.compile(r"^[ \t]*\.inc(?:lude)?[ \t]+\S*sutmix_core\.sp[ \t]*\n", re.I | re.M)
CORE_SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+sutmix_core\b", re.I | re.M)
INCLUDE = re.compile(r"^[ \t]*\.inc(?:lude)?[ \t]+['\"]?([^'\"\s]+)", re.I | re.M)
INCLUDE_DEPTH = 4


@dataclass(frozen=True)
class Point:
    label: str
    temp: float
    supply: float

    @property
    def name(self):
        if self.label == "residual":
            return self.label
        return f"{self.label}_{self.supply:.2f}v".replace(".", "p")


POINTS = [Point("residual", 27, 1.2)] + [Point(label, temp, supply) for label, temp in HELD_TEMPS.items()
                                          for supply in HELD]
SEARCH_NODES = ["ifp", "ifn", "xdut.inp", "xdut.inn", *BITS, "done"]
HELD_NODES = ["ifp", "ifn", *BITS, "trim_en"]


def surroundings():
    # We drop the schematic core that the shared surroundings include, so the core comes only from the netlist.
    text, count = CORE_INCLUDE.subn("", SURROUNDINGS.read_text())
    if count != 1:
        raise ngspice.SimulationError(f"{SURROUNDINGS}: expected one include of sutmix_core.sp, found {count}")
    return text


def deck(template, header, netlist, parameters, control):
    text = template.read_text()
    if text.count(TB_INCLUDE) != 1:
        raise ngspice.SimulationError(f"{template}: expected the line {TB_INCLUDE} once")
    text = ngspice.with_root(text.replace(TB_INCLUDE, surroundings()))
    title, _, body = text.partition("\n")
    body, count = re.subn(r"^\.end[ \t]*\n?\Z", "", body.rstrip() + "\n", flags=re.M)
    if count != 1:
        raise ngspice.SimulationError(f"{template}: no .end line at the end")
    values = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    return "\n".join([title, f".include {header}", f".include {netlist}", f".param {values}", body.rstrip(),
                      ".control", *control, ".endc", ".end", ""])


def analysis(name, temp, stop_ns, nodes):
    vectors = " ".join(f"v({node})" for node in nodes)
    return [
        f"option temp={temp:g}",
        f"save {vectors}",
        f"tran {STEP} {stop_ns:g}n 0 {MAX_STEP}",
        f"let shift_{name} = {PROBE} * 1e3",
        f"print shift_{name}",
        f"linearize {vectors}",
        f"wrdata {name}.txt {vectors}",
    ]


def search_control():
    # ngspice cuts trtol to 1 in any deck that holds XSPICE devices, which halves the time step against the
    # held session and the other benches, so we set it back to the default of 7.
    return ["set xtrtol=7", *analysis("search", 27, SEARCH_NS, SEARCH_NODES)]


def held_control():
    lines = []
    for index, point in enumerate(POINTS):
        # reset reloads the deck's own .temp, so the temperature is set after it
        if index:
            lines += [f"alterparam supply={point.supply:g}", "reset"]
        lines += analysis(point.name, point.temp, WINDOW[1], HELD_NODES)
    return lines


def held_parameters(found, inject_ua):
    bits = {f"code{4 - index}": (found >> (4 - index)) & 1 for index in range(5)}
    return {"supply": POINTS[0].supply, **bits, "precharge": PRECHARGE_NS * 1e-9, "inject": inject_ua * 1e-6}


def code(record, time_s, level):
    bits = [sample(record, bit, time_s) > level for bit in BITS]
    return sum(int(bit) << (4 - index) for index, bit in enumerate(bits))


def level_mv(record, plus, minus, window_ns):
    time, high = record[plus]
    _, low = record[minus]
    start, stop = (edge * 1e-9 for edge in window_ns)
    return measure.mean(*measure.window(time, high - low, start, stop)) * 1e3


def sample(record, node, time_s):
    time, value = record[node]
    return value[abs(time - time_s).argmin()]


def search_figures(path):
    record = measure.read_wrdata(path, ["ifp", "ifn", "inp", "inn", *BITS, "done"])
    end = record["done"][0][-1]
    if end < SEARCH_NS * 1e-9 * (1 - 1e-6):
        raise measure.MeasurementError(f"{path}: the search record ends at {end * 1e9:.1f} ns")
    if sample(record, "done", (LAST_DECISION - 1) * 1e-9) > 0.6:
        raise measure.MeasurementError("done rose before the last decision")
    if record["done"][1][-1] < 0.6:
        raise measure.MeasurementError("the search never raised done")
    raw = level_mv(record, "ifp", "ifn", RAW)
    strobe_window = (FIRST_STROBE - 1, FIRST_STROBE - 0.1)
    return {"raw_signed_mv": raw, "before_strobe_mv": level_mv(record, "inp", "inn", strobe_window),
            "code": code(record, end, 0.6)}


def held_level(path, point, found):
    record = measure.read_wrdata(path, ["ifp", "ifn", *BITS, "trim_en"])
    kept = code(record, WINDOW[0] * 1e-9, point.supply / 2)
    if kept != found:
        raise measure.MeasurementError(f"{point.name}: the code pins read {kept}, not the found {found}")
    if max(measure.window(*record["trim_en"], *(edge * 1e-9 for edge in WINDOW))[1]) > point.supply / 2:
        raise measure.MeasurementError(f"{point.name}: trim_en is high in the window")
    return level_mv(record, "ifp", "ifn", WINDOW)


def same_mismatch(printed, names):
    shifts = {}
    for name in names:
        if f"shift_{name}" not in printed:
            raise ngspice.SimulationError(f"{name}: no threshold shift printed")
        shifts[name] = printed[f"shift_{name}"]
    if max(shifts.values()) - min(shifts.values()) > 1e-9:
        raise measure.MeasurementError(f"the analyses drew different mismatch, threshold shifts in mV: {shifts}")
    return shifts[names[0]]


def run(header, netlist, folder, inject_ua):
    search = deck(SEARCH_DECK, header, netlist, {"inject": inject_ua * 1e-6}, search_control())
    printed = ngspice.figures(ngspice.run(search, folder / "search", timeout=3600))
    found = search_figures(folder / "search" / "search.txt")

    held = deck(HELD_DECK, header, netlist, held_parameters(found["code"], inject_ua), held_control())
    printed |= ngspice.figures(ngspice.run(held, folder / "held", timeout=3600))
    shift = same_mismatch(printed, ["search", *(point.name for point in POINTS)])
    levels = {point.name: held_level(folder / "held" / f"{point.name}.txt", point, found["code"]) for point in POINTS}

    residual = levels.pop("residual")
    results = {"offset_raw_mv": abs(found["raw_signed_mv"]), "residual_mv": abs(residual),
               "raw_signed_mv": found["raw_signed_mv"], "residual_signed_mv": residual,
               "before_strobe_mv": found["before_strobe_mv"], "code": found["code"]}
    results |= {f"held_{name}_mv": value for name, value in levels.items()}
    results["held_mv"] = abs(measure.worst(levels.values()))
    results["threshold_shift_mv"] = shift
    return results


def resolve(name, parent):
    name = os.path.expandvars(name)
    for candidate in (Path(name), parent.parent / name, ngspice.ROOT / name):
        if candidate.is_file():
            return candidate.resolve()
    raise ngspice.SimulationError(f"{parent}: cannot find the included file {name}")


def core_source(netlist):
    """The file that defines sutmix_core, in netlist or in the files that it includes."""
    found, seen = [], set()
    pending = [(Path(netlist).resolve(), 0)]
    while pending:
        path, depth = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        if CORE_SUBCKT.search(text):
            found.append(path)
        if depth < INCLUDE_DEPTH:
            pending += [(resolve(name, path), depth + 1) for name in INCLUDE.findall(text)]
    if not found:
        raise ngspice.SimulationError(f"{netlist}: no .subckt sutmix_core here or in its includes (under sign-off, "
                                      "the bench's cell must list sutmix_core)")
    if len(found) > 1:
        raise ngspice.SimulationError(f"{netlist}: sutmix_core is defined in {len(found)} files, {found}")
    return found[0]


def core_kind(path):
    """extracted or schematic, from the comment lines just above the core's .subckt line."""
    lines = Path(path).read_text(errors="replace").splitlines()
    start = next(index for index, line in enumerate(lines) if CORE_SUBCKT.match(line))
    comments = []
    for line in reversed(lines[:start]):
        if not line.startswith("*"):
            break
        comments.append(line.lower())
    return "extracted" if any("extracted" in line for line in comments) else "schematic"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v20_27c"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0))
    parser.add_argument("--inject-ua", type=float, default=0.0, help="bench current into ifp, for the step sweep")
    parser.add_argument("--core", type=Path, help="netlist of sutmix_core in place of the schematic (not under sign-off)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    arguments = parser.parse_args()
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not DESIGN.exists():
        sys.exit(f"{DESIGN} is missing: run make rtl")

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if header:
            if arguments.core:
                raise ngspice.SimulationError("--core is not taken under sign-off, where the core comes from "
                                              "$SIGNOFF_NETLIST")
            if not netlist:
                raise ngspice.SimulationError("$SIGNOFF_HEADER is set without $SIGNOFF_NETLIST")
        else:
            corner = ngspice.corners()[arguments.corner]
            header = folder / "header.spice"
            header.write_text(ngspice.header(corner, arguments.seed or None, vdd=1.2, temp=27))
            core = (arguments.core or SCHEMATIC_CORE).resolve()
            netlist = folder / "cells.spice"
            netlist.write_text(ngspice.cells(*LEAVES) + f".include {core}\n")
        source = core_source(netlist)
        print(f"trim: core from {source} ({core_kind(source)})")
        found = run(header, netlist, folder, arguments.inject_ua)
    except (OSError, subprocess.TimeoutExpired, ngspice.SimulationError, measure.MeasurementError) as error:
        sys.exit(f"trim: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "SIGNOFF_DIR" not in os.environ:
        print(f"trim code read back: {found['code']:05b}")


if __name__ == "__main__":
    main()
