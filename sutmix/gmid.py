"""Sweep sg13_lv NMOS and PMOS at the locked corners into gm/ID tables (CSV) and one plot."""

import argparse
import csv
from pathlib import Path

import numpy as np

from sutmix import ngspice

LENGTHS_UM = [0.13, 0.3, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.6
COLUMNS = ["device", "l_um", "vgs", "id_a_per_um", "gm_id", "gm_gds", "ft_ghz", "delay_ps", "vth", "vdsat"]


def deck(corner, kind, length):
    sign = -1 if kind == "pmos" else 1
    probe = f"@n.xm1.nsg13_lv_{kind}"
    return (f"* gm/ID sweep, {kind}, L = {length} um\n" + ngspice.header(corner) + f"""
vgs g 0 0
vds d 0 {sign * VDS}
xm1 d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u ng=2
.control
save {probe}[ids] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth] {probe}[vdss]
dc vgs 0 {sign * 1.2} {sign * 0.01}
wrdata sweep.txt {probe}[ids] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth] {probe}[vdss]
.endc
.end
""")


def sweep(corner, kind, length, folder):
    ngspice.run(deck(corner, kind, length), folder)
    data = np.loadtxt(Path(folder) / "sweep.txt")
    vgs, ids, gm, gds, cgg, vth, vdsat = (data[:, index] for index in (0, 1, 3, 5, 7, 9, 11))
    rows = []
    for point in range(len(vgs)):
        current = abs(ids[point])
        if current < 1e-12 or gm[point] <= 0:
            continue
        rows.append([kind, length, abs(vgs[point]), current / WIDTH_UM, gm[point] / current, gm[point] / gds[point],
                     gm[point] / (2 * np.pi * cgg[point]) / 1e9, cgg[point] / gm[point] * 1e12, abs(vth[point]),
                     abs(vdsat[point])])
    return rows


def plot(rows, path, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for kind, style in (("nmos", "-"), ("pmos", "--")):
        for length in (0.13, 0.3, 1.0, 4.0):
            chosen = [row for row in rows if row[0] == kind and row[1] == length and row[4] > 2]
            if not chosen:
                continue
            gm_id = [row[4] for row in chosen]
            axes[0].semilogy(gm_id, [row[3] * 1e6 for row in chosen], style, label=f"{kind} {length} um")
            axes[1].semilogy(gm_id, [row[6] for row in chosen], style, label=f"{kind} {length} um")
    axes[0].set_xlabel("gm/ID (1/V)")
    axes[0].set_ylabel("ID/W (uA/um)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("fT (GHz)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"sg13_lv at {corner_name}, |VDS| = {VDS} V (make gmid)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--plot", default="doc/gmid.png")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    for name, corner in ngspice.corners().items():
        rows = []
        for kind in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                rows += sweep(corner, kind, length, out / "runs" / f"{name}_{kind}_{length}")
        with open(out / f"gmid_{name}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
        if name.startswith("tt"):
            plot(rows, arguments.plot, name)
        print(f"gm/ID table {out / f'gmid_{name}.csv'}: {len(rows)} points")


if __name__ == "__main__":
    main()
