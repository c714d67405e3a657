"""Model bench: block benches at one corner, the model's parameters, and the whole mixer beside it."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sutmix import measure, model, ngspice, post, trim

BENCH = ngspice.ROOT / "bench"
LEAVES = ngspice.leaves()
TRAN = "tran 5p 40n 20n 5p"
WINDOW = (20e-9, 40e-9)
# A slow sweep keeps the loop of the rising and falling halves narrow; the couplers' 3 MHz corner
# halves it at the gates, so the pins get 1 V.
SWEEP_V = 1.0
SWEEP_HZ = 2e6
TRANSFER_DEGREE = 7
TRANSFER_SPAN_V = 0.3
INJECT_A = 10e-6
COMPRESSION_V = 0.1
WIRING = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)\s*$", re.M)


def compose(template, header, netlist, parameters=None, control=None):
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
    lines = [title, f".include {header}", f".include {netlist}", body.rstrip()]
    lines += [f".param {values}"] if values else []
    lines += [".control", *control, ".endc"] if control is not None else []
    return "\n".join([*lines, ".end", ""])


class Nodes:
    """Probe names inside the core, which the extracted netlist flattens (xgm.gp becomes xgm_gp)."""

    def __init__(self, kind):
        self.kind = kind

    def inside(self, instance, block, node):
        return f"{instance}.{block}_{node}" if self.kind == "extracted" else f"{instance}.{block}.{node}"


def phasor(time, value, frequency):
    return 2 * np.sum(value * np.exp(-2j * math.pi * frequency * time)) / len(time)


def windowed(record, name):
    return measure.window(*record[name], *WINDOW)


# whole mixer

def whole_mixer(header, netlist, folder):
    ngspice.run(compose(BENCH / "conv.sp", header, netlist), folder / "conv")
    figures = post.conv(folder / "conv")
    record = measure.read_wrdata(folder / "conv" / "conv.txt", ["ifp", "ifn", "rfp", "rfn", "vdd", "idd"])
    levels = {name: measure.mean(*windowed(record, name)) for name in ("ifp", "ifn")}
    ngspice.run(compose(BENCH / "compress.sp", header, netlist), folder / "compress")
    figures |= post.compress(folder / "compress")
    return figures, levels


# blocks

def switching(header, netlist, folder, nodes, levels):
    gates = [nodes.inside("xdut.xcore", "xgm", node) for node in ("gp", "gn")]
    vectors = f"v({gates[0]}) v({gates[1]}) v(xdut.gp) v(xdut.gn) i(vifp) i(vifn)"
    control = [f"save {vectors}", TRAN, f"linearize {vectors}", f"wrdata switch.txt {vectors}"]
    ngspice.run(compose(BENCH / "model_switch.sp", header, netlist, {"if_p": levels["ifp"], "if_n": levels["ifn"]},
                        control), folder / "switch")
    record = measure.read_wrdata(folder / "switch" / "switch.txt", ["gp", "gn", "lop", "lon", "ip", "in"])
    time, gate = windowed(record, "gp")
    gate = gate - windowed(record, "gn")[1]
    # current drawn from ifp less that from ifn, into the core
    drawn = windowed(record, "in")[1] - windowed(record, "ip")[1]
    lo = windowed(record, "lop")[1] - windowed(record, "lon")[1]
    return {"gate_rf_v": measure.tone(time, gate, post.RF_HZ), "gate_rf2_v": measure.tone(time, gate, post.RF2_HZ),
            "if_current_a": measure.tone(time, drawn, post.IF_HZ),
            "if2_current_a": measure.tone(time, drawn, post.IF2_HZ),
            "lo_gate_peak_v": float(np.max(lo) - np.min(lo)) / 2}


def transfer(header, netlist, folder, nodes, levels, hold, swing_ohm=None):
    """Differential current against gate voltage, the IF held, or swinging through swing_ohm as in the mixer."""
    gates = [nodes.inside("xcore", "xgm", node) for node in ("gp", "gn")]
    vectors = f"v({gates[0]}) v({gates[1]}) i(vifp) i(vifn) v(xcore.xp) v(ifp) v(ifn)"
    period = 1 / SWEEP_HZ
    control = [f"save {vectors} v(rfp) v(rfn)"]
    if swing_ohm is None:
        control += [
            "ac lin 3 2.45g 2.55g",
            f"let ratio = abs((v({gates[0]}) - v({gates[1]})) / (v(rfp) - v(rfn)))",
            "let input_245 = ratio[0]",
            "let input_255 = ratio[2]",
            "print input_245 input_255",
        ]
    control += [f"tran 0.2n {2 * period * 1e9:g}n {period * 1e9:g}n 0.2n", f"linearize {vectors}",
                f"wrdata transfer.txt {vectors}"]
    parameters = {"if_p": levels["ifp"], "if_n": levels["ifn"], "hold": hold, "sweep": SWEEP_V, "sweep_hz": SWEEP_HZ}
    if swing_ohm is not None:
        parameters["r_if"] = swing_ohm
    run = folder / ("transfer" if swing_ohm is None else "transfer_swing")
    printed = ngspice.figures(ngspice.run(compose(BENCH / "model_gm.sp", header, netlist, parameters, control), run))
    record = measure.read_wrdata(run / "transfer.txt", ["gp", "gn", "ip", "in", "xp", "ifp", "ifn"])
    gate = record["gp"][1] - record["gn"][1]
    if np.max(np.abs(gate)) < TRANSFER_SPAN_V:
        raise measure.MeasurementError(f"model_gm: the gates swing {np.max(np.abs(gate)):.3f} V, less than the "
                                       f"{TRANSFER_SPAN_V} V fitted")
    found = {"span_v": TRANSFER_SPAN_V}
    if swing_ohm is None:
        drawn = record["in"][1] - record["ip"][1]
        for name in ("input_245", "input_255"):
            if name not in printed:
                raise ngspice.SimulationError(f"model_gm: {name} was not printed")
        found |= {"input": printed["input_245"], "input_200": printed["input_255"],
                  "source_ohm": source_resistance(gate, record)}
    else:
        drawn = -(record["ifp"][1] - record["ifn"][1])
    inside = np.abs(gate) <= TRANSFER_SPAN_V
    gate, drawn = gate[inside], drawn[inside]
    fitted = np.polynomial.Polynomial.fit(gate, drawn, TRANSFER_DEGREE).convert().coef
    residual = drawn - np.polynomial.polynomial.polyval(gate, fitted)
    found |= {"transfer": [float(value) for value in fitted], "fit_rms": float(np.sqrt(np.mean(residual ** 2)))}
    return found


def source_resistance(gate, record):
    """Slope of the quad's source voltage against the P side's current, near the bias point."""
    near = np.abs(gate) <= 0.05
    return float(abs(np.polyfit(-record["ip"][1][near], record["xp"][1][near], 1)[0]))


def if_load(header, netlist, folder):
    vectors = "v(ifp) v(ifn)"
    control = [f"save {vectors}", TRAN, f"linearize {vectors}", f"wrdata load.txt {vectors}"]
    ngspice.run(compose(BENCH / "model_load.sp", header, netlist, {"inject": INJECT_A}, control), folder / "load")
    record = measure.read_wrdata(folder / "load" / "load.txt", ["ifp", "ifn"])
    time, plus = windowed(record, "ifp")
    output = plus - windowed(record, "ifn")[1]
    impedance = {}
    for frequency in (post.IF_HZ, post.IF2_HZ):
        drawn = phasor(time, INJECT_A * np.sin(2 * math.pi * frequency * time), frequency)
        # ifp gives up the test current and ifn takes it, so the differential voltage is -2 Z i
        impedance[frequency] = -phasor(time, output, frequency) / (2 * drawn)
    admittance = 1 / impedance[post.IF_HZ]
    return {"conductance_s": admittance.real, "capacitance_f": admittance.imag / (2 * math.pi * post.IF_HZ),
            "z100_ohm": abs(impedance[post.IF_HZ]), "z200_ohm": abs(impedance[post.IF2_HZ])}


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

def fit(header, netlist, folder, corner, temp):
    source, text = core_text(netlist)
    kind = trim.core_kind(source)
    print(f"model: core from {source} ({kind})")
    nodes = Nodes(kind)
    whole, levels = whole_mixer(header, netlist, folder)
    switch = switching(header, netlist, folder, nodes, levels)
    load = if_load(header, netlist, folder)
    hold = switch["lo_gate_peak_v"] / 2
    held = transfer(header, netlist, folder, nodes, levels, hold)
    gm = held["transfer"][1]
    efficiency = switch["if_current_a"] / (2 / math.pi * gm * switch["gate_rf_v"])

    # The IF swings by (2/pi) eta |Z| times the RF current in the mixer. An outer resistor to the IF level
    # gives the same swing on the quad held at the peak, so the switch's on-resistance and headroom bend the curve.
    swing_ohm = 2 / math.pi * efficiency * load["z100_ohm"]
    outer_ohm = 1 / (1 / swing_ohm - load["conductance_s"])
    swinging = transfer(header, netlist, folder, nodes, levels, hold, outer_ohm)
    shape = np.array(swinging["transfer"]) / swing_ohm
    curve = shape * gm / shape[1]
    noise = noise_estimate(header, netlist, folder, temp)
    parameters = model.Parameters(
        corner=corner,
        transfer=tuple(float(value) for value in curve),
        transfer_span_v=min(held["span_v"], swinging["span_v"]),
        input_transfer=held["input"],
        input_transfer_200=held["input_200"],
        efficiency=efficiency,
        efficiency_200=switch["if2_current_a"] / (2 / math.pi * gm * switch["gate_rf2_v"]),
        if_conductance_s=load["conductance_s"],
        if_capacitance_f=load["capacitance_f"],
        quad_source_ohm=held["source_ohm"],
        quad_source_wiring_f=wiring(text, ["xp", "xn"]),
        if_wiring_f=wiring(text, ["ifp", "ifn"]),
        lo_gate_peak_v=switch["lo_gate_peak_v"],
        nf_dsb_db=noise["nf_dsb_db"],
    )
    extra = {"transfer_fit_rms_ua": held["fit_rms"] * 1e6, "swing_fit_rms_mv": swinging["fit_rms"] * 1e3,
             "swing_ohm": swing_ohm, "if_load_100_ohm": load["z100_ohm"],
             "if_load_200_ohm": load["z200_ohm"]}
    return parameters, whole, extra


def figures(parameters, whole, extra):
    found = dict(model.terms(parameters))
    found["model_efficiency_200_db"] = 20 * math.log10(parameters.efficiency_200)
    found["model_lo_gate_mv"] = parameters.lo_gate_peak_v * 1e3
    found |= extra
    found["gain_db"] = whole["gain_db"]
    found["gain_200_db"] = whole["gain_200_db"]
    found["gain_error_db"] = abs(found["model_gain_db"] - whole["gain_db"])
    found["gain_200_error_db"] = abs(found["model_gain_200_db"] - whole["gain_200_db"])
    found["iip3_dbm"] = model.iip3_dbm(parameters)
    # signed, so that the model's expansion shows beside the transistors' compression
    found["model_gain_change_db"] = model.compression_db(parameters, COMPRESSION_V)
    found["gain_change_db"] = whole["gain_large_db"] - whole["gain_small_db"]
    found["model_compression_db"] = abs(found["model_gain_change_db"])
    found["compression_db"] = whole["gain_change_db"]
    found["nf_dsb_db"] = parameters.nf_dsb_db
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v20_27c"))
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
