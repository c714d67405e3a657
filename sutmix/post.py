"""Figures of the plain benches, from what their decks wrote into the run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from sutmix import measure

LO_HZ = 2.35e9
RF_HZ = 2.45e9
RF2_HZ = 2.55e9
IF_HZ = 100e6
IF2_HZ = 200e6


def differential(record, plus, minus):
    time, high = record[plus]
    _, low = record[minus]
    return time, high - low


def whole(time, value):
    """The record less its last sample, so that the window holds whole periods."""
    return time[:-1], value[:-1]


def conversion(record, rf_hz, if_hz):
    time, output = whole(*differential(record, "ifp", "ifn"))
    _, stimulus = whole(*differential(record, "rfp", "rfn"))
    return measure.gain_db(measure.tone(time, output, if_hz), measure.tone(time, stimulus, rf_hz))


def conv(folder):
    record = measure.read_wrdata(folder / "conv.txt", ["ifp", "ifn", "rfp", "rfn", "vdd", "idd"])
    gain = conversion(record, RF_HZ, IF_HZ)
    gain_200 = conversion(record, RF2_HZ, IF2_HZ)
    time, supply = whole(*record["vdd"])
    _, current = whole(*record["idd"])
    power = measure.mean(time, -supply * current)
    return {"gain_db": gain, "flatness_db": abs(gain_200 - gain), "gain_200_db": gain_200, "power_mw": power * 1e3}


def compress(folder):
    """Gain changes from 5 mV to 100 mV and to 300 mV at the pins, signed, and the 100 mV change as a magnitude."""
    names = ["ifp", "ifn", "rfp", "rfn"]
    small = conversion(measure.read_wrdata(folder / "small.txt", names), RF_HZ, IF_HZ)
    found = {"gain_small_db": small}
    for label, name in (("large", "100"), ("large_300", "300")):
        record = measure.read_wrdata(folder / f"{label}.txt", names)
        large = conversion(record, RF_HZ, IF_HZ)
        pins = measure.tone(*whole(*differential(record, "rfp", "rfn")), RF_HZ)
        found |= {f"gain_{label}_db": large, f"gain_change_{name}_db": large - small, f"pin_{label}_mv": pins * 1e3}
    found["gain_change_db"] = abs(found["gain_change_100_db"])
    return found


def lo_leak(folder):
    record = measure.read_wrdata(folder / "lo_leak.txt", ["ifp", "ifn"])
    time, output = whole(*differential(record, "ifp", "ifn"))
    return {"lo_mv": measure.tone(time, output, LO_HZ) * 1e3, "if_offset_mv": measure.mean(time, output) * 1e3}


DAC_WINDOWS_NS = {0: (15, 35), 15: (40, 60), 16: (65, 85), 31: (90, 110)}


def dac(folder):
    record = measure.read_wrdata(folder / "dac.txt", ["ifp", "ifn"])
    time, output = differential(record, "ifp", "ifn")
    levels = {code: measure.mean(*measure.window(time, output, start * 1e-9, stop * 1e-9))
              for code, (start, stop) in DAC_WINDOWS_NS.items()}
    middle = (levels[15] + levels[16]) / 2
    reach = min(abs(levels[0] - middle), abs(levels[31] - middle))
    return {"range_mv": reach * 1e3, "lsb_mv": abs(levels[31] - levels[0]) / 31 * 1e3,
            "step_15_16_mv": abs(levels[16] - levels[15]) * 1e3, "code0_mv": levels[0] * 1e3,
            "code31_mv": levels[31] * 1e3}


def headroom(folder):
    """Lowest Vds of the on switch of each quad pair, the LO swing at the quad's gates, and the transconductor's
    bias current over its replica's, from the sense copies."""
    names = ["ifp", "ifn", "xp", "xn", "gp", "gn", "rfp", "rfn", "isp", "isn", "isr"]
    record = measure.read_wrdata(folder / "headroom.txt", names)
    windowed = {name: whole(*record[name]) for name in names}
    time = windowed["ifp"][0]
    values = {name: value for name, (_, value) in windowed.items()}
    gate_p_high = values["gp"] > values["gn"]
    on_xp = np.where(gate_p_high, values["ifp"], values["ifn"]) - values["xp"]
    on_xn = np.where(gate_p_high, values["ifn"], values["ifp"]) - values["xn"]
    replica = measure.mean(time, values["isr"])
    if not replica > 0:
        raise measure.MeasurementError(f"headroom.txt: replica current {replica}")
    copy = (measure.mean(time, values["isp"]) + measure.mean(time, values["isn"])) / 2 / replica
    return {"switch_vds_min_v": float(min(on_xp.min(), on_xn.min())),
            "lo_gates_mv": measure.tone(time, values["gp"] - values["gn"], LO_HZ) * 1e3,
            "pins_mv": measure.tone(time, values["rfp"] - values["rfn"], RF_HZ) * 1e3,
            "copy_ratio": copy,
            "quad_sources_v": (measure.mean(time, values["xp"]) + measure.mean(time, values["xn"])) / 2}


def lobuf_row(folder):
    """LO swing at the quad's gates, the fundamental's peak differential amplitude as `headroom` reads it."""
    record = measure.read_wrdata(folder / "lobuf_row.txt", ["gp", "gn"])
    time, gates = whole(*differential(record, "gp", "gn"))
    _, plus = whole(*record["gp"])
    _, minus = whole(*record["gn"])
    return {"swing_mv": measure.tone(time, gates, LO_HZ) * 1e3,
            "gate_dc_v": (measure.mean(time, plus) + measure.mean(time, minus)) / 2,
            "balance_mv": (measure.tone(time, plus, LO_HZ) - measure.tone(time, minus, LO_HZ)) * 1e3}


def least_margin(figures):
    """The device with the least VDS - VDSAT among the headroom bench's printed margins."""
    margins = {name[:-len("_margin_v")]: value for name, value in figures.items() if name.endswith("_margin_v")}
    if not margins:
        raise measure.MeasurementError("no device margins among the printed figures")
    device = min(margins, key=margins.get)
    return device, margins[device]


STARTUP_LINES = ["ibias", "vg", "vgsw", "vbp", "itail", "idac", "gp", "gn", "nbw", "vcas", "vcd", "pdr", "vga",
                 "lobuf_vbias"]
STARTUP_LO_ON_S = 2.4e-6
STARTUP_TOLERANCE = 0.01
RIPPLE_WINDOW_S = 20e-9


def settling_time(time, value, target, stop):
    """Time after which the line stays within the tolerance of its target up to stop, or None if it does not."""
    if not target > 0:
        raise measure.MeasurementError(f"target {target} V: a bias line must sit above vss")
    inside = time < stop
    time, value = time[inside], value[inside]
    outside = np.abs(value - target) > STARTUP_TOLERANCE * target
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def startup(folder):
    """Time for each bias line to settle within 1% of the operating point at full supply after the ramp, and the
    2LO ripple on vgsw (peak to peak) once the LO runs."""
    record = measure.read_wrdata(folder / "startup.txt", STARTUP_LINES)
    targets = measure.read_wrdata(folder / "startup_op.txt", STARTUP_LINES, least_rows=1)
    time = record["vgsw"][0]
    if time[-1] < STARTUP_LO_ON_S + RIPPLE_WINDOW_S:
        raise measure.MeasurementError(f"startup.txt ends at {time[-1]:g} s, before the ripple window")
    found, late = {}, []
    for name in STARTUP_LINES:
        settled = settling_time(time, record[name][1], targets[name][1][0], STARTUP_LO_ON_S)
        if settled is None:
            late.append(name)
            settled = STARTUP_LO_ON_S
        found[f"{name}_settle_us"] = settled * 1e6
    steps = round(RIPPLE_WINDOW_S / 5e-12)
    grid = time[-1] - RIPPLE_WINDOW_S + np.arange(steps) * 5e-12
    ripple = 2 * measure.tone(grid, np.interp(grid, time, record["vgsw"][1]), 2 * LO_HZ)
    return {"settle_us": max(found.values()), "unsettled_lines": len(late), "vgsw_ripple_mv": ripple * 1e3, **found}


BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100.0
REFERENCE_KELVIN = 290.0


def excess(path, source, reference):
    """Noise factor less one of one .noise point, from its input-referred density, and the point's gain."""
    record = measure.read_wrdata(path, ["inoise", "onoise"], least_rows=1)
    density, output = record["inoise"][1][0], record["onoise"][1][0]
    if not (density > 0 and output > 0):
        raise measure.MeasurementError(f"{path.name}: input noise {density}, output noise {output}")
    return (density ** 2 - source) / reference, output / density


def noise(folder, temp_c):
    """DSB estimate from the quad held at the LO swing, scaled to the measured conversion gain.

    Held noise at the IF reaches the output with the held gain, and in the mixer the source's noise comes
    from both sidebands at the conversion gain, so the held excess scales by G_held^2 / (2 G_conv^2), which
    is pi^2/8 for an ideal commutator. The gate-bias resistors are counted at the RF, where the mixer
    converts their noise, in place of the IF, where the held runs count it.
    """
    source = 4 * BOLTZMANN * (temp_c + 273.15) * SOURCE_OHM
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM
    held = [excess(folder / f"noise_{state}.txt", source, reference) for state in ("a", "b")]
    held_excess = sum(value for value, _ in held) / len(held)
    held_gain = sum(gain for _, gain in held) / len(held)
    gate_if, _ = excess(folder / "noise_gate_if.txt", source, reference)
    gate_rf, _ = excess(folder / "noise_gate_rf.txt", source, reference)

    record = measure.read_wrdata(folder / "noise_conv.txt", ["ifp", "ifn", "rfp", "rfn", "gp", "gn"])
    conversion_gain = 10 ** (conversion(record, RF_HZ, IF_HZ) / 20)
    time, lo = whole(*differential(record, "gp", "gn"))
    scale = held_gain ** 2 / (2 * conversion_gain ** 2)
    dsb = 1 + (held_excess - gate_if) * scale + gate_rf
    return {"nf_held_db": 10 * math.log10(1 + held_excess), "nf_dsb_db": 10 * math.log10(dsb),
            "held_gain_db": 20 * math.log10(held_gain), "conv_gain_db": 20 * math.log10(conversion_gain),
            "held_scale": scale, "gate_excess_if": gate_if, "gate_excess_rf": gate_rf,
            "lo_gates_mv": float(np.max(lo) - np.min(lo)) / 2 * 1e3}


# each comparator phase: the code step and the centres of three equally spaced windows after it, in s
LPF_PHASES = {"reset": (10e-9, (13e-9, 19e-9, 25e-9)), "latched": (45e-9, (48e-9, 54e-9, 60e-9))}
LPF_HALF_WINDOW_S = 0.5e-9


def level_at(time, value, centre):
    return measure.mean(*measure.window(time, value, centre - LPF_HALF_WINDOW_S, centre + LPF_HALF_WINDOW_S))


def level_before(time, value, step_at):
    return measure.mean(*measure.window(time, value, step_at - 2.5e-9, step_at - 0.5e-9))


def three_point(time, value, step_at, centres):
    """Time constant of the tail A + B exp(-t / tau) from its means over three equally spaced windows, and the
    step from the level just before step_at to the final level A.

    The three windows need no settled final level, so the residue of an earlier step or of a strobe's kick,
    which decays with the same pole, drops out as well. The first window lies well past the DAC's edge and the
    IF pole ahead of the low-pass."""
    first, middle, last = (level_at(time, value, centre) for centre in centres)
    before = level_before(time, value, step_at)
    near, far = middle - first, last - middle
    if not (abs(near) > 1e-4 and near * far > 0 and abs(far) < abs(near)):
        raise measure.MeasurementError(f"not a settling tail: steps of {near * 1e3:.4g} mV and {far * 1e3:.4g} mV")
    spacing = centres[1] - centres[0]
    decay = far / near
    tau = spacing / -math.log(decay)
    final = first + near / (1 - decay)
    return tau, final - before


def lpf(folder):
    """The low-pass time constant after a code step with the comparator in reset, as in the search's settle
    cycle, and for reference after a step with it latched, as in the strobe cycle. The LO ripple is averaged
    over one LO period first."""
    record = measure.read_wrdata(folder / "lpf_row.txt", ["ifp", "ifn", "inp", "inn"])
    time, output = differential(record, "inp", "inn")
    _, source = differential(record, "ifp", "ifn")
    width = round(1 / LO_HZ / (time[1] - time[0]))
    if width < 1 or len(time) < 4 * width:
        raise measure.MeasurementError(f"lpf_row.txt: {len(time)} samples for an LO period of {width}")
    smooth = np.convolve(output, np.ones(width) / width, mode="valid")
    time = time[(width - 1) // 2:][:len(smooth)]
    source = np.convolve(source, np.ones(width) / width, mode="valid")
    found = {}
    for phase, (step_at, centres) in LPF_PHASES.items():
        tau, step = three_point(time, smooth, step_at, centres)
        source_step = level_at(time, source, centres[2]) - level_before(time, source, step_at)
        found |= {f"tau_{phase}_ns": tau * 1e9, f"step_{phase}_mv": abs(step) * 1e3,
                  f"if_step_{phase}_mv": abs(source_step) * 1e3}
    return {"tau_ns": found["tau_reset_ns"], **found}


BENCHES = {"conv": conv, "compress": compress, "lo_leak": lo_leak, "dac": dac, "noise": noise, "headroom": headroom,
           "startup": startup, "lobuf_row": lobuf_row, "lpf": lpf}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"usage: python3 -m sutmix.post {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = BENCHES[arguments[0]]
    found = bench(folder, float(os.environ["SIGNOFF_TEMP"])) if bench is noise else bench(folder)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
