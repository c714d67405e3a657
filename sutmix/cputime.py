"""make cputime: CPU time of each sign-off bench at typical, one ngspice run at a time."""

import resource
import subprocess
import sys

from sutmix import ngspice

DECKS = ["conv", "compress", "lo_leak", "dac", "noise"]
LEAVES = ngspice.leaves()


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = ngspice.corners()["tt_1v20_27c"]
    out = ngspice.ROOT / "build" / "cputime"
    for name in DECKS:
        start = children_seconds()
        ngspice.bench(ngspice.ROOT / "bench" / f"{name}.sp", corner, LEAVES, out / name)
        print(f"{name} tt_1v20_27c cpu_s = {children_seconds() - start:.0f}")
    start = children_seconds()
    subprocess.run([sys.executable, "-m", "sutmix.trim", "--dir", str(out / "trim")], check=True,
                   capture_output=True)
    print(f"trim tt_1v20_27c cpu_s = {children_seconds() - start:.0f}")


if __name__ == "__main__":
    main()
