"""make blocks: the block benches of the LO buffer, the comparator and the trim logic, at one corner."""

import argparse

from sutmix import ngspice

BENCHES = {"lobuf": ["sutmix_lobuf"], "comp_ramp": ["sutmix_comp"], "trimlogic": ["sutmix_trimlogic"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1v20_27c", choices=list(ngspice.corners()))
    parser.add_argument("--seed", type=int, default=None)
    arguments = parser.parse_args()
    corner = ngspice.corners()[arguments.corner]
    for bench, cells in BENCHES.items():
        folder = ngspice.ROOT / "build" / "blocks" / f"{bench}_{arguments.corner}_{arguments.seed or 0}"
        found = ngspice.figures(ngspice.bench(ngspice.ROOT / "bench" / f"{bench}.sp", corner, cells, folder,
                                              seed=arguments.seed))
        for name, value in found.items():
            print(f"{bench} {arguments.corner} {name} = {value:.6g}")


if __name__ == "__main__":
    main()
