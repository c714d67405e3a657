"""make typ: the whole mixer at typical, its IF spectrum, and its gain against (2/pi) gm RL."""

import math
import re
from pathlib import Path

import numpy as np

from sutmix import measure, ngspice, post

LEAVES = ngspice.leaves()
CORNER = "tt_1v20_27c"
OUT = ngspice.ROOT / "build" / "typ"
PLOT = ngspice.ROOT / "doc" / "typ_spectrum.png"


def operating_point(corner):
    """gm of one transconductor device and the load resistance.

    gm comes from the transconductor's own bench, its bias as in the mixer and its drains held at the quad
    sources' level, because the core is drawn and its devices lose their names in the extracted netlist."""
    bench = (ngspice.ROOT / "bench" / "model_gm.sp").read_text()
    probe = "@n.xgm.xmp.nsg13_lv_nmos"
    deck = bench[:bench.rindex(".end")] + f""".control
op
let gm = {probe}[gm]
let id = {probe}[ids]
print gm id
.endc
.end
"""
    path = OUT / "op" / "op.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck)
    found = ngspice.figures(ngspice.bench(path, corner, LEAVES, path.parent))
    # the P-side load is its parallel segments
    segments = re.findall(r"(?m)^xrlp\d* .* rppd (w=\S+ l=\S+)", (ngspice.ROOT / "spice" / "sutmix_load.sp").read_text())
    if not segments:
        raise ngspice.SimulationError("spice/sutmix_load.sp: no xrlp load resistor")
    resistors = "".join(f"xrl{index} a 0 0 rppd {size} b=0\n" for index, size in enumerate(segments))
    deck = f"* load resistance\n{ngspice.header(corner)}vtest a 0 1\n{resistors}" \
           ".control\nop\nlet resistance = -1/i(vtest)\nprint resistance\n.endc\n.end\n"
    resistance = ngspice.figures(ngspice.run(deck, OUT / "rl"))["resistance"]
    return found["gm"], found["id"], resistance


def spectrum_plot(folder, gain, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = measure.read_wrdata(folder / "conv.txt", ["ifp", "ifn", "rfp", "rfn", "vdd", "idd"])
    time, output = post.whole(*post.differential(record, "ifp", "ifn"))
    # the window holds whole periods of every tone, so no taper is needed
    amplitude = 2 * np.abs(np.fft.rfft(output)) / len(output)
    frequency = np.fft.rfftfreq(len(output), time[1] - time[0])
    shown = (frequency > 0) & (frequency <= 6e9)
    level = 20 * np.log10(np.maximum(amplitude[shown], 1e-9) / 1e-3)
    figure, axis = plt.subplots(figsize=(7, 3.4))
    axis.vlines(frequency[shown] / 1e9, -120, level, lw=1.2)
    axis.set_ylim(-120, 10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("ifp - ifn (dB re 1 mV peak)")
    axis.set_title(f"IF spectrum, {CORNER}, {netlist} core, two 1 mV RF tones, gain {gain:.2f} dB")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    PLOT.parent.mkdir(exist_ok=True)
    figure.savefig(PLOT, dpi=80)


def main():
    corner = ngspice.corners()[CORNER]
    folder = OUT / "conv"
    core = ngspice.core_netlist()
    netlist = "schematic" if core == ngspice.SCHEMATIC_CORE else "extracted"
    ngspice.bench(ngspice.ROOT / "bench" / "conv.sp", corner, LEAVES, folder, core=core)
    figures = post.conv(folder)
    gm, current, resistance = operating_point(corner)
    ideal = 20 * math.log10(2 / math.pi * gm * resistance)
    spectrum_plot(folder, figures["gain_db"], netlist)
    print(f"corner = {CORNER}, core from {core} ({netlist}); gm from the transconductor's own bench")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"gm_ms = {gm * 1e3:.4g}")
    print(f"id_ma = {current * 1e3:.4g}")
    print(f"rl_ohm = {resistance:.4g}")
    print(f"ideal_gain_db = {ideal:.4g}")
    print(f"gain_below_ideal_db = {ideal - figures['gain_db']:.4g}")
    print(f"spectrum = {PLOT.relative_to(ngspice.ROOT)}")


if __name__ == "__main__":
    main()
