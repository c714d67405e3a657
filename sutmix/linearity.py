"""make linearity: IM3 and compression of the whole mixer at reltol 1e-6, beside the model's figures."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sutmix import measure, model, model_bench, ngspice, post

OUT = ngspice.ROOT / "build" / "linearity"
MODEL_OUT = ngspice.ROOT / "build" / "model"
CORNERS = ["tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c"]
TONE_V = (10e-3, 20e-3, 40e-3)
# the 5 mV reference and three points about the 1 dB point, which compress puts near 300 mV
ONE_TONE_V = (5e-3, 200e-3, 300e-3, 400e-3)
SPACING_HZ = 10e6
# 400 ns for the couplers' bias to settle, then 100 ns, which holds whole periods of every 10 MHz product
SETTLE_S = 400e-9
WINDOW_S = 100e-9
OPTIONS = ".option reltol=1e-6"
TRAN = f"tran 5p {(SETTLE_S + WINDOW_S) * 1e9:g}n {SETTLE_S * 1e9:g}n 1p"
SLOPE_TOLERANCE = 0.3
CPU = re.compile(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)")


def runs(corners):
    """Every run, corner by corner in the given order."""
    found = []
    for corner in corners:
        found += [(corner, f"two_{round(level * 1e3)}mv", level, level) for level in TONE_V]
        found += [(corner, f"one_{round(level * 1e3)}mv", level, 0.0) for level in ONE_TONE_V]
    return found


def simulate(corner, name, tone_v, tone2_v):
    folder = OUT / corner / name
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text(ngspice.header(ngspice.corners()[corner]))
    netlist = folder / "cells.spice"
    netlist.write_text(ngspice.cells(*model_bench.LEAVES) + f".include {ngspice.core_netlist().resolve()}\n")
    vectors = "v(ifp) v(ifn) v(rfp) v(rfn)"
    control = [f"save {vectors}", TRAN, "rusage time", f"linearize {vectors}", f"wrdata tones.txt {vectors}"]
    parameters = {"rf_amp": tone_v, "rf2_amp": tone2_v, "tone_hz": post.RF_HZ, "tone2_hz": post.RF_HZ + SPACING_HZ}
    deck = model_bench.compose(model_bench.BENCH / "model_tones.sp", header, netlist, parameters, control,
                               extra=[OPTIONS])
    output = ngspice.run(deck, folder, timeout=6 * 3600)
    cpu = CPU.search(output)
    seconds = float(cpu.group(1)) if cpu else math.nan
    (folder / "cpu.txt").write_text(f"{seconds:.1f}\n")
    print(f"linearity: {corner} {name} done, {seconds:.0f} s of analysis", flush=True)
    return seconds


def read(corner, name):
    record = measure.read_wrdata(OUT / corner / name / "tones.txt", ["ifp", "ifn", "rfp", "rfn"])
    time, output = post.differential(record, "ifp", "ifn")
    _, pins = post.differential(record, "rfp", "rfn")
    _, pins = measure.window(time, pins, SETTLE_S, SETTLE_S + WINDOW_S)
    time, output = measure.window(time, output, SETTLE_S, SETTLE_S + WINDOW_S)

    def at(frequency):
        return measure.tone(time, output, frequency)

    return {"pins_v": measure.tone(time, pins, post.RF_HZ),
            "pins2_v": measure.tone(time, pins, post.RF_HZ + SPACING_HZ),
            "fundamental": (at(post.IF_HZ) + at(post.IF_HZ + SPACING_HZ)) / 2,
            "im3": (at(post.IF_HZ - SPACING_HZ) + at(post.IF_HZ + 2 * SPACING_HZ)) / 2,
            "im3_low": at(post.IF_HZ - SPACING_HZ), "im3_high": at(post.IF_HZ + 2 * SPACING_HZ),
            "single": at(post.IF_HZ)}


def im3_slope(pins, im3):
    return float(np.polyfit(np.log10(pins), np.log10(im3), 1)[0])


def intercept_dbm(pins_v, fundamental, im3):
    return model.tone_dbm(pins_v) + 10 * math.log10(fundamental / im3)


def p1db_v(pins, gains_db):
    """Pin amplitude where the gain is 1 dB below that of the smallest tone, or None within the sweep."""
    change = np.asarray(gains_db) - gains_db[0]
    below = np.flatnonzero(change <= -1)
    if not len(below):
        return None
    index = below[0]
    fraction = (-1 - change[index - 1]) / (change[index] - change[index - 1])
    return float(10 ** (np.log10(pins[index - 1]) + fraction * (np.log10(pins[index]) - np.log10(pins[index - 1]))))


def finished(corner, name):
    return (OUT / corner / name / "cpu.txt").exists()


def report(corner):
    names = [(f"two_{round(level * 1e3)}mv", level) for level in TONE_V]
    singles = [(f"one_{round(level * 1e3)}mv", level) for level in ONE_TONE_V]
    missing = [name for name, _ in names + singles if not finished(corner, name)]
    lines = [f"{corner}: unfinished runs {', '.join(missing)}"] if missing else []
    iip3, point = None, None

    two = [read(corner, name) for name, _ in names if finished(corner, name)]
    if two:
        pins = np.array([(found["pins_v"] + found["pins2_v"]) / 2 for found in two])
        for level, found in zip(pins, two):
            lines.append(f"{corner}: {level * 1e3:.2f} mV a tone: fundamental {found['fundamental'] * 1e3:.3f} mV, "
                         f"IM3 {found['im3_low'] * 1e6:.3f} uV at 90 MHz and {found['im3_high'] * 1e6:.3f} uV at "
                         f"120 MHz, intercept {intercept_dbm(level, found['fundamental'], found['im3']):.2f} dBm")
    if len(two) == len(names):
        slope = im3_slope(pins, [found["im3"] for found in two])
        lines.append(f"  IM3 slope {slope:.2f}")
        if abs(slope - 3) <= SLOPE_TOLERANCE:
            iip3 = intercept_dbm(pins[0], two[0]["fundamental"], two[0]["im3"])
            lines.append(f"  IIP3 {iip3:.2f} dBm (from the lowest level)")
        else:
            lines.append(f"  no IIP3: the slope is not 3 within {SLOPE_TOLERANCE}")

    one = [read(corner, name) for name, _ in singles if finished(corner, name)]
    if one and finished(corner, singles[0][0]):
        single_pins = np.array([found["pins_v"] for found in one])
        gains = [20 * math.log10(found["single"] / found["pins_v"]) for found in one]
        lines.append("  one tone: " + ", ".join(f"{value * 1e3:.1f} mV {gain:+.3f} dB" for value, gain in
                                                zip(single_pins, gains)))
        point = p1db_v(single_pins, gains)
        if point:
            lines.append(f"  input P1dB {model.tone_dbm(point):.2f} dBm ({point * 1e3:.0f} mV)")
        elif len(one) < len(singles):
            lines.append("  input P1dB not within the finished runs")
        else:
            lines.append(f"  input P1dB past {single_pins[-1] * 1e3:.0f} mV")

    parameters_path = MODEL_OUT / corner / "parameters.json"
    try:
        parameters = model.load(parameters_path)
    except model.ParameterError as error:
        lines.append(f"  model: {error}")
        return lines
    if two:
        for level in pins:
            predicted = model.two_tone(parameters, level, SPACING_HZ)
            lines.append(f"  model at {level * 1e3:.2f} mV a tone: IM3 {predicted['im3_low'] * 1e6:.3f} uV at 90 MHz "
                         f"and {predicted['im3_high'] * 1e6:.3f} uV at 120 MHz")
    model_iip3 = model.iip3_dbm(parameters)
    model_point = model.input_p1db_v(parameters)
    text = f"  model ({parameters_path}): IIP3 {model_iip3:.2f} dBm"
    if iip3 is not None:
        text += f", {model_iip3 - iip3:+.2f} dB from the transistors" + (" (miss)" if abs(model_iip3 - iip3) > 1.5 else "")
    if model_point:
        text += f"; input P1dB {model.tone_dbm(model_point):.2f} dBm"
        if point:
            difference = model.tone_dbm(model_point) - model.tone_dbm(point)
            text += f", {difference:+.2f} dB from the transistors" + (" (miss)" if abs(difference) > 1 else "")
    else:
        text += f"; input P1dB past the fitted {parameters.am_span_v * 1e3:.0f} mV"
    lines.append(text)
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", nargs="+", help="only these runs, such as two_10mv")
    parser.add_argument("--read", action="store_true", help="report on the finished runs, simulating nothing")
    arguments = parser.parse_args()
    if not arguments.read:
        chosen = [run for run in runs(arguments.corners) if not arguments.runs or run[1] in arguments.runs]
        with ThreadPoolExecutor(min(arguments.jobs, 2)) as pool:
            list(pool.map(lambda run: simulate(*run), chosen))
    failed = False
    for corner in arguments.corners:
        try:
            print("\n".join(report(corner)))
        except (OSError, measure.MeasurementError, ValueError) as error:
            print(f"{corner}: {error}")
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
