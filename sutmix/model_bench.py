"""Model bench: block benches at one corner, the model's parameters, and the whole mixer beside it."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from layout import merge_fingers
from sutmix import measure, model, ngspice, post, trim

BENCH = ngspice.ROOT / "bench"
LEAVES = ngspice.leaves()
TOP = ngspice.ROOT / "spice" / "sutmix.sp"
TYPICAL = "tt_1v20_27c"
TRAN = "tran 5p 40n 20n 5p"
# The quarter-period shift starts the first tone at its peak, and the couplers' 53 ns settle that step out.
TONES_TRAN = "tran 5p 120n 100n 5p"
WINDOW = (20e-9, 40e-9)
AM_PINS_V = (5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 200e-3, 300e-3, 400e-3)
IM3_TONE_V = 40e-3
IM3_SPACING_HZ = 50e6
SHIFT_DEGREES = 90
# holds of the quad, as fractions of the LO swing, dense near the crossing for the steering slope
HOLD_FRACTIONS = (0.0, 0.02, 0.04, 0.08, 0.12, 0.18, 0.25, 0.35, 0.5, 0.65, 0.8, 1.0)
SLOPE_FRACTIONS = 3
INJECT_A = 1.0
WIRING = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)\s*$", re.M)
GATE_WIRING = re.compile(r"^c\S*\s+(gp|gn)\s+vss\s+(\S+)\s*$", re.M | re.I)


def compose(template, header, netlist, parameters=None, control=None, extra=()):
    """A deck from a bench template: the corner's header and cells after its title, our own control block."""
    text = ngspice.with_root(template.read_text())
    surroundings = ngspice.with_root(trim.TB_INCLUDE)
    if surroundings in text:
        text = text.replace(surroundings, trim.surroundings())
    # the core comes only from the netlist
    text = trim.CORE_INCLUDE.sub("", text)
    title, _, body = text.partition("\n")
    body, count = re.subn(r"^\.end[ \t]*\n?\Z", "", body.rstrip() + "\n", flags=re.M)
    if count != 1:
        raise ngspice.SimulationError(f"{template}: no .end line at the end")
    # our values come after the deck's own defaults, so they win
    values = " ".join(f"{name}={value:.6g}" for name, value in (parameters or {}).items())
    lines = [title, f".include {header}", f".include {netlist}", *extra, body.rstrip()]
    lines += [f".param {values}"] if values else []
    lines += [".control", *control, ".endc"] if control is not None else []
    return "\n".join([*lines, ".end", ""])


def windowed(record, name):
    return measure.window(*record[name], *WINDOW)


def printed(output, names, bench):
    found = ngspice.figures(output)
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"{bench}: {', '.join(missing[:4])} not printed")
    return found


def gate_wiring():
    """The top level's wiring estimate on each quad gate line, which the block benches add."""
    values = {node: merge_fingers.number(value) for node, value in GATE_WIRING.findall(TOP.read_text())}
    if set(values) != {"gp", "gn"}:
        raise ngspice.SimulationError(f"{TOP}: no wiring capacitor on each of gp and gn")
    return (values["gp"] + values["gn"]) / 2


# LO buffer

def lo_gates(header, netlist, folder):
    """Swing and crossing slope of the LO at the quad's gates, and the waveform over the window."""
    vectors = "v(gp) v(gn)"
    control = [f"save {vectors}", TRAN, f"linearize {vectors}", f"wrdata lo.txt {vectors}"]
    ngspice.run(compose(BENCH / "model_lo.sp", header, netlist, {"wire_gate": gate_wiring()}, control),
                folder / "lo")
    record = measure.read_wrdata(folder / "lo" / "lo.txt", ["gp", "gn"])
    time, high = windowed(record, "gp")
    lo = high - windowed(record, "gn")[1]
    return {"swing": float(np.max(lo) - np.min(lo)) / 2, "slope": crossing_slope(time, lo), "waveform": lo}


def crossing_slope(time, value):
    """Mean magnitude of the slope at the zero crossings, from the two samples either side of each."""
    step = time[1] - time[0]
    crossings = np.flatnonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))
    crossings = crossings[(crossings >= 1) & (crossings < len(value) - 2)]
    if len(crossings) < 4:
        raise measure.MeasurementError(f"the LO crosses zero {len(crossings)} times in the window")
    slopes = (value[crossings + 2] - value[crossings - 1]) / (3 * step)
    return float(np.mean(np.abs(slopes)))


# quad

def quad_states(header, netlist, folder, swing, wiring_x, wiring_if):
    """Steering, source level and IF admittance of the quad held at LO states from the crossing to the peak."""
    holds = [fraction * swing for fraction in HOLD_FRACTIONS]
    control = ["save all"]
    names = []
    for index, hold in enumerate(holds):
        tag = f"h{index}"
        control += [f"alterparam hold = {hold:.6g}", "alterparam rf_ac = 0.5", "alterparam inject = 0", "reset",
                    "op", f"let {tag}_xp = v(xp)", f"print {tag}_xp",
                    "ac lin 1 100meg 100meg",
                    "let steer = (i(vqp) - i(vqn)) / (i(vmp) - i(vmn))",
                    f"let {tag}_s100 = real(steer)", f"print {tag}_s100",
                    "ac lin 3 2.45g 2.55g",
                    "let steer_rf = (i(vqp) - i(vqn)) / (i(vmp) - i(vmn))",
                    f"let {tag}_srf = mag(steer_rf[0])", f"let {tag}_srf2 = mag(steer_rf[2])",
                    f"print {tag}_srf {tag}_srf2",
                    "alterparam rf_ac = 0", f"alterparam inject = {INJECT_A:g}", "reset",
                    "ac lin 3 100meg 200meg",
                    f"let admittance = {2 * INJECT_A:g} / (v(ifp) - v(ifn))",
                    f"let {tag}_g100 = real(admittance[0])", f"let {tag}_b100 = imag(admittance[0])",
                    f"let {tag}_g200 = real(admittance[2])", f"let {tag}_b200 = imag(admittance[2])",
                    f"print {tag}_g100 {tag}_b100 {tag}_g200 {tag}_b200"]
        names += [f"{tag}_{name}" for name in ("xp", "s100", "srf", "srf2", "g100", "b100", "g200", "b200")]
    parameters = {"wire_x": wiring_x, "wire_if": wiring_if}
    output = ngspice.run(compose(BENCH / "model_quad.sp", header, netlist, parameters, control), folder / "quad")
    found = printed(output, names, "model_quad")
    table = {name: np.array([found[f"h{index}_{name}"] for index in range(len(holds))])
             for name in ("xp", "s100", "srf", "srf2", "g100", "b100", "g200", "b200")}
    table["hold"] = np.array(holds)
    return table


def steering_overdrive(holds, steering):
    """1 / (2 V_ov) is the steering slope at the crossing, from a line through the holds nearest it."""
    near = slice(0, SLOPE_FRACTIONS)
    slope = np.polyfit(holds[near], steering[near], 1)[0]
    if not slope > 0:
        raise measure.MeasurementError(f"the quad's steering slope at the crossing is {slope:g} per volt")
    return 1 / (2 * slope)


def over_lo(states, name, waveform):
    """A held-state quantity averaged over the LO waveform, taken as a sequence of held states."""
    return float(np.mean(np.interp(np.abs(waveform), states["hold"], states[name])))


# transconductor

def transconductor(header, netlist, folder, drain):
    control = ["save all", "op", "ac lin 3 2.45g 2.55g",
               "let gates = v(xgm.gp) - v(xgm.gn)",
               "let conductance = (i(vdn) - i(vdp)) / gates",
               "let network = gates / (v(rfp) - v(rfn))",
               "let gm_245 = mag(conductance[0])", "let gm_255 = mag(conductance[2])",
               "let input_245 = mag(network[0])", "let input_250 = mag(network[1])",
               "let input_255 = mag(network[2])",
               "let pins_245 = mag(v(rfp)[0] - v(rfn)[0])", "let pins_250 = mag(v(rfp)[1] - v(rfn)[1])",
               "print gm_245 gm_255 input_245 input_250 input_255 pins_245 pins_250"]
    output = ngspice.run(compose(BENCH / "model_gm.sp", header, netlist, {"drain": drain}, control), folder / "gm")
    return printed(output, ["gm_245", "gm_255", "input_245", "input_255", "pins_245", "pins_250"], "model_gm")


# large signal

def am_sweep(header, netlist, folder, pins_per_volt):
    """Pin amplitude and IF phasor, against the pins' phase, of one 2.45 GHz tone at each of eight amplitudes."""
    vectors = "v(ifp) v(ifn) v(rfp) v(rfn)"
    control = [f"save {vectors}"]
    for index, pins in enumerate(AM_PINS_V):
        control += [f"alterparam rf_amp = {pins / pins_per_volt:.6g}", "reset", TRAN, f"linearize {vectors}",
                    f"wrdata am{index}.txt {vectors}"]
    ngspice.run(compose(BENCH / "model_am.sp", header, netlist, {"wire_gate": gate_wiring()}, control),
                folder / "am")
    pins, output = [], []
    for index in range(len(AM_PINS_V)):
        record = measure.read_wrdata(folder / "am" / f"am{index}.txt", ["ifp", "ifn", "rfp", "rfn"])
        stimulus = measure.phasor(*post.whole(*post.differential(record, "rfp", "rfn")), post.RF_HZ)
        response = measure.phasor(*post.whole(*post.differential(record, "ifp", "ifn")), post.IF_HZ)
        pins.append(abs(stimulus))
        output.append(response * abs(stimulus) / stimulus)
    return np.array(pins), np.array(output)


def two_tones(header, netlist, folder, amplitudes):
    """IF amplitudes of the whole mixer at the fundamentals and third-order products, tones 50 MHz apart.

    The lower product falls at 50 MHz with the tones' second-order beat, and the upper one at 200 MHz with
    the second harmonic of the first tone's IF. A second run with the first tone a quarter period later
    turns each third-order product and each of these by different angles, which separates them.
    """
    vectors = "v(ifp) v(ifn) v(rfp) v(rfn)"
    control = [f"save {vectors}", TONES_TRAN, f"linearize {vectors}", f"wrdata tones.txt {vectors}",
               f"alterparam phase = {SHIFT_DEGREES}", "reset", TONES_TRAN, f"linearize {vectors}",
               f"wrdata tones_shifted.txt {vectors}"]
    parameters = {"rf_amp": amplitudes[0], "rf2_amp": amplitudes[1], "tone_hz": post.RF_HZ,
                  "tone2_hz": post.RF_HZ + IM3_SPACING_HZ}
    ngspice.run(compose(BENCH / "model_tones.sp", header, netlist, parameters, control), folder / "tones")
    records = [measure.read_wrdata(folder / "tones" / name, ["ifp", "ifn", "rfp", "rfn"])
               for name in ("tones.txt", "tones_shifted.txt")]
    return tone_products(records)


def tone_products(records):
    """Pin amplitudes, fundamentals and products of the plain and the shifted two-tone records."""
    found = {}
    low, high = [], []
    for index, record in enumerate(records):
        time, output = post.whole(*post.differential(record, "ifp", "ifn"))
        _, pins = post.whole(*post.differential(record, "rfp", "rfn"))
        low.append(measure.phasor(time, output, post.IF_HZ - IM3_SPACING_HZ))
        high.append(measure.phasor(time, output, post.IF_HZ + 2 * IM3_SPACING_HZ))
        if index == 0:
            found = {"pins_v": measure.tone(time, pins, post.RF_HZ),
                     "pins2_v": measure.tone(time, pins, post.RF_HZ + IM3_SPACING_HZ)}
            for name, offset in (("fundamental", 0), ("fundamental_high", 1)):
                found[name] = measure.tone(time, output, post.IF_HZ + offset * IM3_SPACING_HZ)
    # 2 f1 - f2 and 2 (f1 - LO) turn by twice the shift, f2 - f1 and 2 f2 - f1 by minus the shift
    third, beat = separate(*low)
    harmonic, upper = separate(*high)
    found |= {"im3_low": abs(third), "beat_low": abs(beat), "at_50_mhz": abs(low[0]),
              "im3_high": abs(upper), "harmonic_high": abs(harmonic), "at_200_mhz": abs(high[0])}
    return found


def separate(plain, shifted, shift_degrees=SHIFT_DEGREES):
    """The parts of one product that turn by twice the first tone's shift and by minus the shift.

    With the first tone shifted by theta, shifted = double exp(2j theta) + single exp(-j theta).
    """
    turn = np.exp(1j * math.radians(shift_degrees))
    double = (shifted - plain / turn) / (turn ** 2 - 1 / turn)
    return double, plain - double


# whole mixer

def whole_mixer(header, netlist, folder):
    ngspice.run(compose(BENCH / "conv.sp", header, netlist), folder / "conv")
    figures = post.conv(folder / "conv")
    ngspice.run(compose(BENCH / "compress.sp", header, netlist), folder / "compress")
    figures |= post.compress(folder / "compress")
    return figures


def noise_estimate(header, netlist, folder, temp):
    ngspice.run(compose(BENCH / "noise.sp", header, netlist), folder / "noise")
    return post.noise(folder / "noise", temp)


def wiring(netlist_text, nodes):
    """Capacitance that the extraction puts on each node, to ground and to other nets, averaged over the nodes."""
    found = {node: 0.0 for node in nodes}
    for first, second, value in WIRING.findall(netlist_text):
        for node in {first, second} & set(nodes):
            found[node] += float(value)
    return sum(found.values()) / len(nodes)


def core_text(netlist):
    source = trim.core_source(netlist)
    text = source.read_text()
    start = trim.CORE_SUBCKT.search(text).start()
    return source, text[start:text.index(".ends", start)]


# parameters and figures

def large_signal(blocks):
    """The odd amplitude curve of the model_am sweep."""
    pins, output = blocks["am_pins_v"], blocks["am_output_v"]
    return model.fit_am_curve(pins, output), float(np.max(pins))


def fit(header, netlist, folder, corner, temp):
    source, text = core_text(netlist)
    print(f"model: core from {source} ({trim.core_kind(source)})")
    wiring_x, wiring_if = wiring(text, ["xp", "xn"]), wiring(text, ["ifp", "ifn"])

    lo = lo_gates(header, netlist, folder)
    states = quad_states(header, netlist, folder, lo["swing"], wiring_x, wiring_if)
    overdrive = steering_overdrive(states["hold"], states["s100"])
    drain = over_lo(states, "xp", lo["waveform"])
    gm = transconductor(header, netlist, folder, drain)
    admittance = over_lo(states, "g100", lo["waveform"]) + 1j * over_lo(states, "b100", lo["waveform"])
    admittance_200 = over_lo(states, "g200", lo["waveform"]) + 1j * over_lo(states, "b200", lo["waveform"])

    pins, output = am_sweep(header, netlist, folder, gm["pins_245"])
    blocks = {"am_pins_v": pins, "am_output_v": output}
    curve, span = large_signal(blocks)
    noise = noise_estimate(header, netlist, folder, temp)
    parameters = model.Parameters(
        corner=corner,
        gm_s=gm["gm_245"],
        gm_200_s=gm["gm_255"],
        input_transfer=gm["input_245"],
        input_transfer_200=gm["input_255"],
        lo_swing_v=lo["swing"],
        lo_slope_v_s=lo["slope"],
        quad_overdrive_v=overdrive,
        source_transfer=float(states["srf"][-1]),
        source_transfer_200=float(states["srf2"][-1]),
        if_conductance_s=admittance.real,
        if_capacitance_f=admittance.imag / (2 * math.pi * post.IF_HZ),
        quad_source_wiring_f=wiring_x,
        if_wiring_f=wiring_if,
        am_curve=curve,
        am_span_v=span,
        nf_dsb_db=noise["nf_dsb_db"],
    )
    extra = {"quad_drain_level_v": drain, "if_load_200_ohm": 1 / abs(admittance_200),
             "am_small_gain_db": 20 * math.log10(abs(curve[0]))}
    for index, (amplitude, value) in enumerate(zip(pins, output)):
        extra[f"am{index}_pins_mv"] = amplitude * 1e3
        extra[f"am{index}_gain_db"] = 20 * math.log10(abs(value) / amplitude)
        extra[f"am{index}_phase_deg"] = math.degrees(np.angle(value / output[0]))
    extra |= {f"noise_{name}": value for name, value in noise.items() if name != "nf_dsb_db"}
    whole = whole_mixer(header, netlist, folder)
    if corner == TYPICAL:
        whole["tones"] = two_tones(header, netlist, folder, [IM3_TONE_V / gm["pins_245"], IM3_TONE_V / gm["pins_250"]])
    return parameters, whole, extra


def compression_error_pct(model_changes, transistor_changes):
    """Worst signed gain change of the model against the transistors', relative to the transistors'."""
    errors = []
    for predicted, measured in zip(model_changes, transistor_changes, strict=True):
        if measured == 0:
            raise measure.MeasurementError("the transistors' gain change is exactly zero")
        errors.append(abs(predicted - measured) / abs(measured) * 100)
    return max(errors)


def im3_figures(parameters, tones):
    """The model's third-order products beside the whole mixer's, at the same pin amplitudes."""
    pins = [(0.0, tones["pins_v"]), (IM3_SPACING_HZ, tones["pins2_v"])]
    found = {}
    for name, offset in (("im3_low", -IM3_SPACING_HZ), ("im3_high", 2 * IM3_SPACING_HZ),
                         ("fundamental", 0.0), ("fundamental_high", IM3_SPACING_HZ)):
        found[f"model_{name}_uv"] = model.if_output(parameters, pins, offset) * 1e6
        found[f"{name}_uv"] = tones[name] * 1e6
    for name in ("beat_low", "at_50_mhz", "harmonic_high", "at_200_mhz"):
        found[f"{name}_uv"] = tones[name] * 1e6
    found["im3_low_error_db"] = 20 * math.log10(found["model_im3_low_uv"] / found["im3_low_uv"])
    found["im3_high_error_db"] = 20 * math.log10(found["model_im3_high_uv"] / found["im3_high_uv"])
    found["im3_error_db"] = max(abs(found["im3_low_error_db"]), abs(found["im3_high_error_db"]))
    return found


def figures(parameters, whole, extra):
    found = dict(model.terms(parameters))
    found |= extra
    found["gain_db"] = whole["gain_db"]
    found["gain_200_db"] = whole["gain_200_db"]
    found["gain_error_db"] = abs(found["model_gain_db"] - whole["gain_db"])
    found["gain_200_error_db"] = abs(found["model_gain_200_db"] - whole["gain_200_db"])
    found["iip3_dbm"] = model.iip3_dbm(parameters)
    point = model.input_p1db_v(parameters)
    if point is not None:
        found["input_p1db_dbm"] = model.tone_dbm(point)
    predicted, measured = [], []
    for pins, name in (("pin_large_mv", "100"), ("pin_large_300_mv", "300")):
        predicted.append(model.compression_db(parameters, whole[pins] * 1e-3))
        measured.append(whole[f"gain_change_{name}_db"])
        found[f"model_gain_change_{name}_db"] = predicted[-1]
        found[f"gain_change_{name}_db"] = measured[-1]
    found["compression_error_pct"] = compression_error_pct(predicted, measured)
    found |= {"compress_gain_small_db": whole["gain_small_db"], "compress_pin_100_mv": whole["pin_large_mv"],
              "compress_pin_300_mv": whole["pin_large_300_mv"]}
    if "tones" in whole:
        found |= im3_figures(parameters, whole["tones"])
    found["nf_dsb_db"] = parameters.nf_dsb_db
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", TYPICAL))
    parser.add_argument("--core", type=Path, help="netlist of sutmix_core in place of the schematic (not under sign-off)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    folder = Path(arguments.dir or ngspice.ROOT / "build" / "model" / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if header:
            if arguments.core:
                raise ngspice.SimulationError("--core is not taken under sign-off")
            if not netlist:
                raise ngspice.SimulationError("$SIGNOFF_HEADER is set without $SIGNOFF_NETLIST")
            temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            corner = ngspice.corners()[arguments.corner]
            temp = corner.temp
            header = folder / "header.spice"
            header.write_text(ngspice.header(corner))
            core = (arguments.core or ngspice.core_netlist()).resolve()
            netlist = folder / "cells.spice"
            netlist.write_text(ngspice.cells(*LEAVES) + f".include {core}\n")
        parameters, whole, extra = fit(header, netlist, folder, arguments.corner, temp)
        model.save(parameters, folder / "parameters.json")
        found = figures(model.load(folder / "parameters.json"), whole, extra)
    except (OSError, KeyError, ValueError, subprocess.TimeoutExpired, ngspice.SimulationError,
            measure.MeasurementError, model.ParameterError) as error:
        sys.exit(f"model: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
