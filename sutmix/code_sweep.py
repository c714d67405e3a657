"""make code-sweep: IF offset at every trim code, LO on, at typical around the drawn core."""

import argparse

import numpy as np

from sutmix import measure, ngspice

CORNER = "tt_1v20_27c"
OUT = ngspice.ROOT / "build" / "code_sweep"
PLOT = ngspice.ROOT / "doc" / "offset_vs_code.png"
FIRST_NS = 15
CODE_NS = 10
SETTLE_NS = 5
# ten LO periods, so the LO ripple leaves the mean
WINDOW_NS = 10 / 2.35
EDGE_NS = 0.1


def code_start(code):
    return FIRST_NS + CODE_NS * (code - 1) if code else 0.0


def pwl(bit):
    points = [(0.0, 0)]
    for code in range(1, 32):
        level = (code >> bit) & 1
        if level != points[-1][1]:
            start = code_start(code)
            points += [(start, points[-1][1]), (start + EDGE_NS, level)]
    return " ".join(f"{time:g}n {'{vdd}' if level else 0}" for time, level in points)


def deck():
    sources = "\n".join(f"vc{bit} c{bit} 0 pwl({pwl(bit)})" for bit in range(4, -1, -1))
    stop = code_start(31) + CODE_NS
    return f"""* code sweep: IF offset at each trim code with the LO on
.param lo_amp=0.4 rf_amp=0 rf2_amp=0
.include $ROOT/bench/sutmix_tb.inc
vdd vdd 0 {{vdd}}

* one code every {CODE_NS} ns, 0 to 31
{sources}
vtrim trim_en 0 0
vclk cmp_clk 0 0

.control
save v(ifp) v(ifn)
tran 20p {stop:g}n 10n 20p
linearize v(ifp) v(ifn)
wrdata sweep.txt v(ifp) v(ifn)
.endc
.end
"""


def levels(path):
    record = measure.read_wrdata(path, ["ifp", "ifn"])
    time, plus = record["ifp"]
    output = plus - record["ifn"][1]
    found = []
    for code in range(32):
        start = (code_start(code) + SETTLE_NS if code else FIRST_NS - WINDOW_NS - 0.5) * 1e-9
        found.append(measure.mean(*measure.window(time, output, start, start + WINDOW_NS * 1e-9)))
    return np.array(found) * 1e3


def plot(offsets, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(32)
    slope, intercept = np.polyfit(codes, offsets, 1)
    figure, (level, error) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, height_ratios=[3, 1.3])
    level.plot(codes, offsets, "o-", ms=3)
    level.axhline(0, color="k", lw=0.5)
    level.set_ylabel("ifp - ifn (mV)")
    level.set_title(f"IF offset against trim code, {CORNER}, {netlist} core, no mismatch", fontsize=9)
    error.bar(codes, offsets - (slope * codes + intercept), width=0.6)
    error.set_ylabel("from line (mV)")
    error.set_xlabel("code")
    for axis in (level, error):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true", help="the schematic core even where it is drawn")
    arguments = parser.parse_args()
    core = ngspice.core_netlist(arguments.schematic)
    netlist = "schematic" if core == ngspice.SCHEMATIC_CORE else "extracted"
    path = OUT / "code_sweep.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck())
    ngspice.bench(path, ngspice.corners()[CORNER], ngspice.leaves(), OUT, core=core)
    offsets = levels(OUT / "sweep.txt")
    steps = np.diff(offsets)
    middle = (offsets[15] + offsets[16]) / 2
    print(f"code sweep: core from {core} ({netlist})")
    print(f"reach_mv = {min(abs(offsets[0] - middle), abs(offsets[31] - middle)):.4g}")
    print(f"lsb_mv = {abs(offsets[31] - offsets[0]) / 31:.4g}")
    print(f"step_min_mv = {np.min(np.abs(steps)):.4g}")
    print(f"step_max_mv = {np.max(np.abs(steps)):.4g}")
    print(f"monotonic = {int(np.all(steps < 0) or np.all(steps > 0))}")
    plot(offsets, netlist)
    print(f"plot = {PLOT.relative_to(ngspice.ROOT)}")


if __name__ == "__main__":
    main()
