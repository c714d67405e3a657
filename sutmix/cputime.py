"""make cputime: CPU time of each sign-off bench at typical on the drawn core, and the whole sign-off's estimate."""

import itertools
import resource
import subprocess
import sys

from sutmix import ngspice

DECKS = ["conv", "compress", "lo_leak", "dac", "noise", "startup"]
CONFIGURATIONS = ["signoff/sutmix.toml", "signoff/sutmix_core.toml"]


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def configuration(path):
    table = ngspice.configuration(path)
    return table, ngspice.configuration(table["include"])


def runs(path):
    """Runs of each bench that the rows of one configuration need, and the extra runs of its circuit faults."""
    table, included = configuration(path)
    corners = [corner["name"] for corner in included["corner"]]
    rows = {row["name"]: row for row in included.get("spec", []) + table.get("spec", [])}
    needed = {}

    def row_runs(row):
        points = list(itertools.product(*[[(key, value) for value in (values if isinstance(values, list) else [values])]
                                          for key, values in row.get("at", {}).items()]))
        samples = range(1, row["samples"] + 1) if row.get("samples") else [0]
        # mismatch samples run at the typical corner unless the row names its corners
        default = corners[:1] if row.get("samples") else corners
        return {(corner, sample, point) for corner in row.get("corners", default) for sample in samples
                for point in points}

    for row in rows.values():
        needed.setdefault(row["figure"].split(".")[0], set()).update(row_runs(row))
    counts = {bench: len(found) for bench, found in needed.items()}
    for fault in table.get("fault", []):
        if fault.get("fails", "").startswith("spec:"):
            row = rows[fault["fails"].removeprefix("spec:")]
            bench = row["figure"].split(".")[0]
            counts[f"{bench} (fault {fault['name']})"] = len(row_runs(row))
        else:
            counts[f"layout (fault {fault['name']})"] = 1
    return counts


def timed(command):
    start = children_seconds()
    subprocess.run(command, check=True, capture_output=True, cwd=ngspice.ROOT)
    return children_seconds() - start


def main():
    corner = ngspice.corners()["tt_1v20_27c"]
    core = ngspice.core_netlist()
    print(f"cputime: core from {core}")
    out = ngspice.ROOT / "build" / "cputime"
    seconds = {}
    for name in DECKS:
        start = children_seconds()
        ngspice.bench(ngspice.ROOT / "bench" / f"{name}.sp", corner, ngspice.leaves(), out / name, core=core)
        seconds[name] = children_seconds() - start
    seconds["trim"] = timed([sys.executable, "-m", "sutmix.trim", "--dir", str(out / "trim"), "--core", str(core)])
    seconds["model"] = timed([sys.executable, "-m", "sutmix.model_bench", "--dir", str(out / "model"), "--core",
                              str(core)])
    # the flow from synthesis, as a fresh clone runs it
    subprocess.run(["rm", "-rf", "build/flow"], check=True, cwd=ngspice.ROOT)
    seconds["flow"] = timed(["make", "-s", "flow-reports"])
    seconds["logic"] = timed(["sh", "-c", "make -s build/rtl/tb_sutmix_trim.vvp && "
                                          "vvp -n build/rtl/tb_sutmix_trim.vvp +counts_only"])
    seconds["layout"] = timed(["make", "-s", "core.gds"])

    total = 0.0
    for path in CONFIGURATIONS:
        for bench, count in runs(path).items():
            measured = seconds.get(bench.split()[0])
            if measured is None:
                print(f"{path} {bench}: not built, not measured")
                continue
            cost = measured * count
            total += cost
            print(f"{path} {bench}: {measured:.0f} CPU s a run, {count} runs, {cost / 60:.1f} CPU min")
        total += seconds["layout"]
        print(f"{path} drawn checks: {seconds['layout']:.0f} CPU s")
    print(f"whole sign-off, estimate: {total / 60:.0f} CPU min")


if __name__ == "__main__":
    main()
