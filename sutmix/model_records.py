"""make model: the model at each corner from its block benches, then the records too long for the transistors."""

import argparse
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sutmix import measure, model, ngspice

OUT = ngspice.ROOT / "build" / "model"
DOC = ngspice.ROOT / "doc"
MISMATCH = ngspice.ROOT / "sutmix" / "mismatch.toml"
CORNERS = ["tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c"]
SEEDS = 1000
RNG_SEED = 7
CURRENT_SEEDS = 40
TONE_LEVELS_DBM = np.arange(-40.0, 1.0, 2.0)
LINEARITY = ngspice.ROOT / "build" / "linearity"
JOBS = 2


def fit(corner, core):
    folder = OUT / corner
    command = [sys.executable, "-m", "sutmix.model_bench", "--corner", corner, "--dir", str(folder), "--core", str(core)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ngspice.ROOT)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"model: the bench failed at {corner}: {done.stderr.strip()[-400:]}")
    return ngspice.figures(done.stdout)


# records

def two_tone_sweep(parameters):
    rows = []
    for level in TONE_LEVELS_DBM:
        pins = math.sqrt(2 * model.SOURCE_OHM * 1e-3 * 10 ** (level / 10))
        if 2 * pins > parameters.am_span_v:
            break
        found = model.two_tone(parameters, pins)
        fundamental = (found["fundamental"] + found["fundamental_high"]) / 2
        im3 = (found["im3_low"] + found["im3_high"]) / 2
        rows.append((level, model.tone_dbm(fundamental), model.tone_dbm(im3)))
    return np.array(rows)


def compression_sweep(parameters):
    """Gain change against input amplitude over the fitted span, and the 1 dB point where it lies inside."""
    amplitudes = np.geomspace(model.SMALL_V, parameters.am_span_v, 60)
    changes = np.array([model.compression_db(parameters, amplitude) for amplitude in amplitudes])
    return amplitudes, changes, model.input_p1db_v(parameters)


def linearity_points(corner):
    """The transistors' one-tone gains and two-tone levels that make linearity has finished at this corner."""
    from sutmix import linearity

    single, double = [], []
    for name, level in [(f"one_{round(value * 1e3)}mv", value) for value in linearity.ONE_TONE_V]:
        if (LINEARITY / corner / name / "tones.txt").exists():
            found = linearity.read(corner, name)
            single.append((found["pins_v"], 20 * math.log10(found["single"] / found["pins_v"])))
    for name in [f"two_{round(value * 1e3)}mv" for value in linearity.TONE_V]:
        if (LINEARITY / corner / name / "tones.txt").exists():
            found = linearity.read(corner, name)
            pins = (found["pins_v"] + found["pins2_v"]) / 2
            double.append((model.tone_dbm(pins), model.tone_dbm(found["fundamental"]), model.tone_dbm(found["im3"])))
    return np.array(single).reshape(-1, 2), np.array(double).reshape(-1, 3)


def quad_source_mismatch(corner, seeds, jobs):
    """DC current difference between the quad's two sources on mismatch seeds, from the schematic blocks."""
    deck = ngspice.ROOT / "bench" / "model_quad.sp"
    probes = {"xmp": "@n.xgm.xmp.nsg13_lv_nmos[ids]", "xmn": "@n.xgm.xmn.nsg13_lv_nmos[ids]",
              "xbp": "@n.xload.xbp.nsg13_lv_pmos[ids]", "xbn": "@n.xload.xbn.nsg13_lv_pmos[ids]"}
    lets = "\n".join(f"let {name} = {probe}" for name, probe in probes.items())
    body = deck.read_text().replace(".end\n", f".control\nop\n{lets}\nprint {' '.join(probes)}\n.endc\n.end\n")
    template = OUT / "mismatch" / "quad_source.sp"
    template.parent.mkdir(parents=True, exist_ok=True)
    template.write_text(body)

    def one(seed):
        folder = OUT / "mismatch" / f"{corner}_{seed:03d}"
        printed = ngspice.figures(ngspice.bench(template, ngspice.corners()[corner], ngspice.leaves(), folder,
                                                seed=seed))
        # the bleed's PMOS current is negative in ngspice's sign
        return (printed["xmp"] + printed["xbp"]) - (printed["xmn"] + printed["xbn"])

    with ThreadPoolExecutor(jobs) as pool:
        return np.array(list(pool.map(one, range(1, seeds + 1))))


def trim_statistics(figures, rng):
    raw = rng.normal(figures["raw_offset_mean_mv"], figures["raw_offset_sigma_mv"], SEEDS) * 1e-3
    step = rng.normal(figures["step_mean_mv"], figures["step_sigma_mv"], SEEDS) * 1e-3
    threshold = rng.normal(0, figures["comparator_sigma_mv"], SEEDS) * 1e-3
    carry = rng.normal(figures["carry_mean_mv"], figures["carry_sigma_mv"], SEEDS) * 1e-3
    code, residual = model.trim_search(raw, step, threshold, carry)
    return code, residual * 1e3


# plots

def plot_two_tone(records, points):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, rows in records.items():
        line = axis.plot(rows[:, 0], rows[:, 1], label=f"{corner} model")[0]
        axis.plot(rows[:, 0], rows[:, 2], "--", color=line.get_color())
        measured = points[corner]
        if len(measured):
            axis.plot(measured[:, 0], measured[:, 1], "o", color=line.get_color(), label=f"{corner} transistors")
            axis.plot(measured[:, 0], measured[:, 2], "s", color=line.get_color(), fillstyle="none")
    axis.set_xlabel("input per tone (dBm, 100 ohm)")
    axis.set_ylabel("output per tone (dBm)")
    axis.set_title("fundamental (solid, dots) and IM3 (dashed, squares), tones 10 MHz apart", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(DOC / "model_two_tone.png", dpi=80)


def plot_gain_against_if(parameters, benches):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(20e6, 600e6, 120)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, values in parameters.items():
        terms = 2 / math.pi * values.gm_s * values.input_transfer * model.efficiency(values)
        curve = 20 * np.log10(terms * np.abs(model.if_impedance(values, frequency)))
        line = axis.plot(frequency / 1e6, curve, label=f"{corner} model")[0]
        found = benches[corner]
        axis.plot([100, 200], [found["gain_db"], found["gain_200_db"]], "o", color=line.get_color(),
                  label=f"{corner} transistors")
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("gain against IF, model beside the extracted core's conv runs", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(DOC / "gain_vs_if.png", dpi=80)


def plot_gain_against_amplitude(sweeps, parameters, benches, points):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, (amplitudes, changes, _) in sweeps.items():
        small = model.gain_db(parameters[corner])
        line = axis.semilogx(amplitudes * 1e3, small + changes, label=f"{corner} model")[0]
        found = benches[corner]
        axis.semilogx([model.SMALL_V * 1e3, found["compress_pin_100_mv"], found["compress_pin_300_mv"]],
                      [found["compress_gain_small_db"] + change for change in
                       (0.0, found["gain_change_100_db"], found["gain_change_300_db"])], "o", color=line.get_color(),
                      label=f"{corner} compress")
        single = points[corner]
        if len(single):
            axis.semilogx(single[:, 0] * 1e3, single[:, 1], "s", color=line.get_color(), fillstyle="none",
                          label=f"{corner} linearity")
    axis.set_xlabel("RF input (mV peak differential at the pins)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("gain against input amplitude, model beside the extracted core", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(DOC / "gain_vs_amplitude.png", dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true", help="the schematic core even where it is drawn")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=[1, 2])
    parser.add_argument("--read", action="store_true", help="the last benches' figures, for new linearity points")
    arguments = parser.parse_args()
    if arguments.read:
        try:
            benches = {corner: ngspice.figures((OUT / corner / "bench.log").read_text()) for corner in CORNERS}
        except OSError as error:
            raise SystemExit(f"model: {error}")
    else:
        core = ngspice.core_netlist(arguments.schematic)
        print(f"model: core from {core}")
        with ThreadPoolExecutor(arguments.jobs) as pool:
            benches = dict(zip(CORNERS, pool.map(lambda corner: fit(corner, core), CORNERS)))
    try:
        parameters = {corner: model.load(OUT / corner / "parameters.json") for corner in CORNERS}
        mismatch = tomllib.loads(MISMATCH.read_text())
    except (OSError, tomllib.TOMLDecodeError, model.ParameterError) as error:
        raise SystemExit(f"model: {error}")

    print("| Corner | Model gain | Transistors | Error | IIP3 | Gain change at 100 mV, model / transistors | "
          "At 300 mV | Input 1 dB point |")
    print("|---|---|---|---|---|---|---|---|")
    records, sweeps, singles, doubles = {}, {}, {}, {}
    for corner in CORNERS:
        values, found = parameters[corner], benches[corner]
        records[corner] = two_tone_sweep(values)
        sweeps[corner] = compression_sweep(values)
        singles[corner], doubles[corner] = linearity_points(corner)
        np.savetxt(OUT / corner / "two_tone.csv", records[corner], delimiter=",", fmt="%.4f",
                   header="input_dbm,fundamental_dbm,im3_dbm")
        amplitudes, changes, point = sweeps[corner]
        np.savetxt(OUT / corner / "compression.csv", np.column_stack([amplitudes * 1e3, changes]), delimiter=",",
                   fmt="%.5g", header="input_mv,gain_change_db")
        reached = (f"{point * 1e3:.0f} mV ({model.tone_dbm(point):.1f} dBm)" if point else
                   f"past {amplitudes[-1] * 1e3:.0f} mV (fitted span)")
        print(f"| {corner} | {found['model_gain_db']:.2f} dB | {found['gain_db']:.2f} dB | "
              f"{found['gain_error_db']:.3f} dB | {found['iip3_dbm']:.1f} dBm | "
              f"{found['model_gain_change_100_db']:+.3f} / {found['gain_change_100_db']:+.3f} dB | "
              f"{found['model_gain_change_300_db']:+.3f} / {found['gain_change_300_db']:+.3f} dB | {reached} |")

    rng = np.random.default_rng(RNG_SEED)
    code, residual = trim_statistics(mismatch, rng)
    within = np.count_nonzero(np.abs(residual) <= 5)
    print(f"trim over {SEEDS} parts: residual mean {residual.mean():+.3f} mV, sigma {residual.std(ddof=1):.3f} mV, "
          f"worst {residual[np.argmax(np.abs(residual))]:+.3f} mV, 99.9th percentile of the magnitude "
          f"{np.percentile(np.abs(residual), 99.9):.3f} mV, {within} of {SEEDS} within 5 mV, "
          f"codes {code.min()} to {code.max()}")
    np.savetxt(OUT / "trim_residuals.csv", np.column_stack([code, residual]), delimiter=",", fmt="%.5g",
               header="code,residual_mv")

    # the mismatch runs are left out when we only redraw
    if not arguments.read:
        difference = quad_source_mismatch("tt_1v20_27c", CURRENT_SEEDS, arguments.jobs)
        sigma = difference.std(ddof=1)
        typical = parameters["tt_1v20_27c"]
        print(f"quad-source current difference over {CURRENT_SEEDS} seeds (schematic core, tt_1v20_27c): "
              f"mean {difference.mean() * 1e6:+.2f} uA, sigma {sigma * 1e6:.2f} uA; LO feedthrough from it, "
              f"model: sigma {model.lo_feedthrough_v(typical, sigma) * 1e3:.2f} mV, worst "
              f"{model.lo_feedthrough_v(typical, np.max(np.abs(difference))) * 1e3:.2f} mV")
        np.savetxt(OUT / "quad_source_mismatch.csv", difference * 1e6, fmt="%.4f", header="difference_ua")

    plot_two_tone(records, doubles)
    plot_gain_against_if(parameters, benches)
    plot_gain_against_amplitude(sweeps, parameters, benches, singles)
    print(f"plots: doc/model_two_tone.png doc/gain_vs_if.png doc/gain_vs_amplitude.png; records in {OUT}")


if __name__ == "__main__":
    main()
