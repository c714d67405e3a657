"""make mc: the long mismatch record, lo_leak on 100 seeds at typical and dac on 24 seeds at each of its crossings."""

import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sutmix import crossings, measure, ngspice, post

DAC_FIGURES = ["range_mv", "lsb_mv", "step_15_16_mv"]
RUNS = [("lo_leak", "tt_1v20_27c", 100, ["lo_mv", "if_offset_mv"]),
        ("dac", "fast_cold_high", 24, DAC_FIGURES),
        ("dac", "slow_hot_low", 24, DAC_FIGURES)]
LIMITS = {"lo_mv": ("max", 10), "range_mv": ("min", 20), "lsb_mv": ("max", 1.5)}
# the trim margin is held on the tail as well as on the samples
TAIL_SIGMAS = 4


def corner_named(name):
    return crossings.CROSSINGS.get(name) or ngspice.corners()[name]


def one(job):
    bench, corner, seed, core = job
    folder = ngspice.ROOT / "build" / "mc" / f"{bench}_{corner}_{seed:03d}"
    try:
        ngspice.bench(ngspice.ROOT / "bench" / f"{bench}.sp", corner_named(corner), ngspice.leaves(), folder,
                      seed=seed, core=core)
        return post.BENCHES[bench](folder)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        return {"error": str(error)}


def summary(name, values):
    values = np.array(values, dtype=float)
    if len(values) < 2:
        raise measure.MeasurementError(f"{name}: fewer than two seeds gave a value")
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{name}: a seed gave no finite value")
    sense, limit = LIMITS.get(name, (None, None))
    # worst is the value nearest its limit, or the largest in size for a figure with none
    worst = {"max": values.max(), "min": values.min()}.get(sense, values[np.argmax(abs(values))])
    line = f"{name}: mean {values.mean():+.4g}, sigma {values.std(ddof=1):.4g}, worst {worst:+.4g}"
    if sense:
        failing = np.count_nonzero(values > limit if sense == "max" else values < limit)
        line += f", {failing} of {len(values)} past the {sense} of {limit}"
        tail = tail_value(sense, values)
        word = "plus" if sense == "max" else "less"
        held = tail <= limit if sense == "max" else tail >= limit
        line += f"; mean {word} {TAIL_SIGMAS} sigma {tail:+.4g}, {'within' if held else 'past'} the {sense}"
    return line


def tail_value(sense, values):
    """Mean plus the tail sigmas for a figure with a maximum, mean less them for one with a minimum."""
    spread = TAIL_SIGMAS * np.std(values, ddof=1)
    return float(np.mean(values) + spread if sense == "max" else np.mean(values) - spread)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--schematic", action="store_true", help="the schematic core even where it is drawn")
    parser.add_argument("--only", choices=sorted({bench for bench, *_ in RUNS}), help="one bench's runs alone")
    arguments = parser.parse_args()
    core = ngspice.core_netlist(arguments.schematic)
    print(f"mc: core from {core}")
    failures = 0
    for bench, corner, seeds, names in RUNS:
        if arguments.only and bench != arguments.only:
            continue
        jobs = [(bench, corner, seed, core) for seed in range(1, seeds + 1)]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            found = list(pool.map(one, jobs))
        failed = [(job[2], result["error"]) for job, result in zip(jobs, found) if "error" in result]
        good = [result for result in found if "error" not in result]
        print(f"{bench} at {corner}: {len(good)} of {seeds} seeds ran")
        for seed, error in failed:
            print(f"  seed {seed} failed: {error}")
        for name in names:
            print(f"  {summary(name, [result[name] for result in good])}")
        failures += len(failed)
    if failures:
        raise SystemExit(f"mc: {failures} seeds failed")


if __name__ == "__main__":
    main()
