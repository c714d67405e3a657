"""make crossings: the short benches once at the crossings of process, passives, supply and temperature."""

import argparse
from concurrent.futures import ThreadPoolExecutor

from sutmix import ngspice, post

CROSSINGS = {
    "slow_hot_low": ngspice.Corner("slow_hot_low", "ss", 1.08, 105, "wcs", "wcs", "wcs"),
    "fast_cold_high": ngspice.Corner("fast_cold_high", "ff", 1.32, -40, "bcs", "bcs", "bcs"),
    "fast_hot_low": ngspice.Corner("fast_hot_low", "ff", 1.08, 105, "bcs", "bcs", "bcs"),
    "slow_fastpassive_cold": ngspice.Corner("slow_fastpassive_cold", "ss", 1.08, -40, "bcs", "bcs", "wcs"),
    "fast_slowpassive_hot": ngspice.Corner("fast_slowpassive_hot", "ff", 1.32, 105, "wcs", "wcs", "bcs"),
}
BENCHES = ["conv", "compress", "dac", "lo_leak", "headroom", "startup"]
SHOWN = {"conv": ["gain_db", "flatness_db", "power_mw"], "compress": ["gain_change_db", "pin_large_mv"],
         "dac": ["range_mv", "lsb_mv", "step_15_16_mv"], "lo_leak": ["lo_mv", "if_offset_mv"],
         "headroom": ["vx_v", "feed_margin_v", "switch_vds_min_v", "lo_gates_mv", "copy_ratio", "least_margin_v"],
         "startup": ["settle_us", "unsettled_lines", "vgsw_ripple_mv"]}


def one(job):
    crossing, bench, core = job
    folder = ngspice.ROOT / "build" / "crossings" / crossing / bench
    printed = ngspice.figures(ngspice.bench(ngspice.ROOT / "bench" / f"{bench}.sp", CROSSINGS[crossing],
                                            ngspice.leaves(), folder, core=core))
    found = printed | post.BENCHES[bench](folder)
    if bench == "headroom":
        device, found["least_margin_v"] = post.least_margin(found)
        return crossing, bench, found | {"least_margin_device": device}
    return crossing, bench, found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true", help="the schematic core even where it is drawn")
    arguments = parser.parse_args()
    core = ngspice.core_netlist(arguments.schematic)
    print(f"crossings: core from {core}")
    jobs = [(crossing, bench, core) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for crossing, bench, found in pool.map(one, jobs):
            shown = " ".join(f"{name}={found[name]:.4g}" for name in SHOWN[bench])
            if "least_margin_device" in found:
                shown += f" (least margin on {found['least_margin_device']})"
            print(f"{crossing} {bench} {shown}", flush=True)


if __name__ == "__main__":
    main()
