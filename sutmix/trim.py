"""Trim bench: the search at 1.2 V and 27 C, the residual, then the found code held over supply and temperature.

d_cosim runs its logic for one analysis only, so each of the three transients is its own ngspice session on the
same netlist and seed. Each session prints the threshold shift of one transconductor device, and the three must
agree, which shows that the mismatch draw is the same.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from sutmix import measure, ngspice

DECK = ngspice.ROOT / "bench" / "trim.sp"
DESIGN = ngspice.ROOT / "build" / "rtl" / "sutmix_trim.vvp"
LEAVES = ngspice.leaves()
PROBE = "@n.xdut.xcore.xgm.xmp.nsg13_lv_nmos[delvto]"
BITS = ["c4", "c3", "c2", "c1", "c0"]

# windows of the timeline, in ns
RAW = (40, 60)
FIRST_STROBE = 85
RESIDUAL = (275, 295)
HELD = {1.08: (55, 75), 1.32: (125, 145)}
SEARCH_NS = 295
HELD_NS = 145
HELD_TEMPS = {"cold": -40, "hot": 105}


def session(header, netlist, parameters, record, stop_ns, nodes, temp=None):
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ngspice.ROOT), DECK.read_text())
    title, _, body = text.partition("\n")
    body = body[:body.rindex(".end")]
    values = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    vectors = " ".join(f"v({node})" for node in nodes)
    control = "\n".join([
        ".control",
        f"option temp={temp}" if temp is not None else "",
        f"save {vectors}",
        f"tran 40p {stop_ns}n 0 40p",
        f"let threshold_shift_mv = {PROBE} * 1e3",
        "print threshold_shift_mv",
        f"linearize {vectors}",
        f"wrdata {record} {vectors}",
        ".endc",
        ".end",
    ])
    return f"{title}\n.include {header}\n.include {netlist}\n.param {values}\n{body}{control}\n"


def code(record, time_s):
    bits = [record[bit][1][abs(record[bit][0] - time_s).argmin()] > 0.6 for bit in BITS]
    return sum(int(bit) << (4 - index) for index, bit in enumerate(bits))


def level_mv(record, plus, minus, window_ns):
    time, high = record[plus]
    _, low = record[minus]
    start, stop = (edge * 1e-9 for edge in window_ns)
    return measure.mean(*measure.window(time, high - low, start, stop)) * 1e3


def search_figures(folder):
    record = measure.read_wrdata(folder / "search.txt", ["ifp", "ifn", "inp", "inn", *BITS, "done"])
    if record["done"][1][-1] < 0.6:
        raise measure.MeasurementError("the search never raised done")
    strobe_window = (FIRST_STROBE - 1, FIRST_STROBE - 0.1)
    raw = level_mv(record, "ifp", "ifn", RAW)
    residual = level_mv(record, "ifp", "ifn", RESIDUAL)
    return {"offset_raw_mv": abs(raw), "residual_mv": abs(residual), "raw_signed_mv": raw,
            "residual_signed_mv": residual, "before_strobe_mv": level_mv(record, "inp", "inn", strobe_window),
            "code": code(record, RESIDUAL[1] * 1e-9)}


def held_figures(folder, name, found):
    record = measure.read_wrdata(folder / f"{name}.txt", ["ifp", "ifn", *BITS])
    for supply, window in HELD.items():
        kept = code(record, window[0] * 1e-9)
        if kept != found:
            raise measure.MeasurementError(f"{name}: the held code at {supply} V is {kept}, not the found {found}")
    return {f"held_{name}_{supply:.2f}v_mv".replace(".", "p"): level_mv(record, "ifp", "ifn", window)
            for supply, window in HELD.items()}


def run(header, netlist, folder, inject_ua):
    shifts = []

    def one(name, parameters, stop_ns, nodes, temp=None):
        deck = session(header, netlist, parameters | {"inject": inject_ua * 1e-6}, f"{name}.txt", stop_ns, nodes, temp)
        printed = ngspice.figures(ngspice.run(deck, folder / name, timeout=3600))
        if "threshold_shift_mv" not in printed:
            raise ngspice.SimulationError(f"{name}: no threshold shift printed")
        shifts.append(printed["threshold_shift_mv"])
        (folder / f"{name}.txt").write_bytes((folder / name / f"{name}.txt").read_bytes())

    search = {"search": 1, "held": 0, "supply_low": 1.2, "supply_high": 1.2, "ci4": 0, "ci3": 0, "ci2": 0, "ci1": 0,
              "ci0": 0}
    one("search", search, SEARCH_NS, ["ifp", "ifn", "xdut.inp", "xdut.inn", *BITS, "done"])
    results = search_figures(folder)
    held = {"search": 0, "held": 1, "supply_low": 1.08, "supply_high": 1.32}
    held |= {f"ci{4 - index}": (results["code"] >> (4 - index)) & 1 for index in range(5)}
    values = []
    for name, temp in HELD_TEMPS.items():
        one(name, held, HELD_NS, ["ifp", "ifn", *BITS], temp)
        found = held_figures(folder, name, results["code"])
        results |= found
        values += found.values()
    if max(shifts) - min(shifts) > 1e-9:
        raise measure.MeasurementError(f"the sessions drew different mismatch: threshold shifts {shifts} mV")
    results["held_mv"] = abs(measure.worst(values))
    results["threshold_shift_mv"] = shifts[0]
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v20_27c"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0))
    parser.add_argument("--inject-ua", type=float, default=0.0, help="bench current into ifp, for the step sweep")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    arguments = parser.parse_args()
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not DESIGN.exists():
        sys.exit(f"{DESIGN} is missing: run make rtl")

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header:
        corner = ngspice.corners()[arguments.corner]
        header = folder / "header.spice"
        header.write_text(ngspice.header(corner, arguments.seed or None, vdd=1.2, temp=27))
        netlist = folder / "cells.spice"
        netlist.write_text(ngspice.cells(*LEAVES))
    try:
        found = run(header, netlist, folder, arguments.inject_ua)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        sys.exit(f"trim: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "SIGNOFF_DIR" not in os.environ:
        print(f"trim code read back: {found['code']:05b}")


if __name__ == "__main__":
    main()
