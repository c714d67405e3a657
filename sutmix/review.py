"""Runs behind the design review table that have no locked row: R1 step sweep, R2 comparator threshold, R5 and R6
headroom, R7 RF input."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sutmix import measure, ngspice, post

LEAVES = ngspice.leaves()
OUT = ngspice.ROOT / "build" / "review"
RF_HZ = 2.45e9


def rf_input(corner_name):
    folder = OUT / f"r7_{corner_name}"
    ngspice.bench(ngspice.ROOT / "bench" / "rf_input.sp", ngspice.corners()[corner_name], LEAVES, folder,
                  core=ngspice.core_netlist())
    data = np.loadtxt(folder / "rf_input.txt", ndmin=2)
    if data.shape[1] != 4:
        raise measure.MeasurementError(f"rf_input.txt has {data.shape[1]} columns")
    frequency, pin, gate = data[:, 0], data[:, 1], data[:, 3]
    index = int(np.argmin(abs(frequency - RF_HZ)))
    return {"pin_loss_db": -measure.db(pin[index]), "coupler_loss_db": measure.db(pin[index] / gate[index]),
            "source_to_gate_db": measure.db(gate[index])}


def headroom(corner_name):
    """R5 and R6: replica feed margin and V_X at the operating point, least on-switch Vds and LO at the gates."""
    folder = OUT / f"r5_{corner_name}"
    printed = ngspice.figures(ngspice.bench(ngspice.ROOT / "bench" / "headroom.sp", ngspice.corners()[corner_name],
                                            LEAVES, folder, core=ngspice.core_netlist()))
    return printed | post.headroom(folder)


def comparator(corner_name, seed=None):
    """R2: threshold of the comparator through the real low-pass on a slow ramp."""
    folder = OUT / f"r2_{corner_name}_{seed or 0}"
    ngspice.bench(ngspice.ROOT / "bench" / "comp_lpf.sp", ngspice.corners()[corner_name], ["sutmix_lpf", "sutmix_comp"],
                  folder, seed=seed)
    record = measure.read_wrdata(folder / "comp_lpf.txt", ["ifp", "ifn", "clk", "cmp"])
    time, plus = record["ifp"]
    supply = ngspice.corners()[corner_name].vdd
    found = measure.threshold(time, plus - record["ifn"][1], record["clk"][1], record["cmp"][1], supply / 2)
    return found * 1e3


def step_sweep(steps, increment_mv, load_ohm, jobs):
    """R1: the trim at typical, no mismatch, with a bench current into ifp moving the raw offset."""
    currents = [index * increment_mv * 1e-3 / load_ohm * 1e6 for index in range(steps)]

    def one(index_current):
        index, current = index_current
        folder = OUT / f"r1_{index:02d}"
        done = subprocess.run([sys.executable, "-m", "sutmix.trim", "--dir", str(folder), "--inject-ua",
                               f"{current:.4f}"], capture_output=True, text=True)
        if done.returncode:
            raise RuntimeError(f"trim case {index}: {done.stderr.strip()}")
        return current, ngspice.figures(done.stdout)

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, enumerate(currents)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", default=["r2", "r5", "r7"], choices=["r1", "r2", "r5", "r7"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the R2 comparator run")
    arguments = parser.parse_args()
    if "r7" in arguments.runs:
        for corner in ngspice.corners():
            for name, value in rf_input(corner).items():
                print(f"r7 {corner} {name} = {value:.4g}")
    if "r5" in arguments.runs:
        print(f"r5 core from {ngspice.core_netlist()}")
        for corner in ngspice.corners():
            found = headroom(corner)
            print(f"r5 {corner} " + " ".join(f"{name} = {found[name]:.4g}" for name in
                                            ("vx_v", "feed_margin_v", "switch_vds_min_v", "lo_gates_mv")))
    if "r2" in arguments.runs and not arguments.samples:
        for corner in ngspice.corners():
            print(f"r2 {corner} threshold_mv = {comparator(corner):.4f}")
    if "r2" in arguments.runs and arguments.samples:
        jobs = [(corner, seed) for corner in ngspice.corners() for seed in range(1, arguments.samples + 1)]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            thresholds = list(pool.map(lambda job: comparator(*job), jobs))
        for corner in ngspice.corners():
            found = np.array([value for (name, _), value in zip(jobs, thresholds) if name == corner])
            print(f"r2 {corner} samples {len(found)}: mean {found.mean():+.3f} mV, sigma {found.std(ddof=1):.3f} mV, "
                  f"worst {measure.worst(found):+.3f} mV")
    if "r1" in arguments.runs:
        for current, found in step_sweep(15, 0.2, 410.0, arguments.jobs):
            print(f"r1 inject {current:6.3f} uA: raw {found['raw_signed_mv']:+.3f} mV, code {int(found['code'])}, "
                  f"residual {found['residual_signed_mv']:+.3f} mV")


if __name__ == "__main__":
    main()
