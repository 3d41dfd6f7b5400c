# ---------------------------------------------------------------------------
# model_sweep.py    long records of the filter's model at tt
# ---------------------------------------------------------------------------
"""Response, noise density, HD3 and IM3 against amplitude of the filter's
model at tt and code 15, with its parameters from the extracted opamp.
Writes PNG plots and results.md into build/model_sweep."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fit_caps import CODE, TypicalRun  # noqa: E402
from kitrac import bench, ladder, measure, model  # noqa: E402
from kitrac.bench import SETTINGS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWINGS_VPPD = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2]
PERIODS = 4
SETTLE_PERIODS = 4
SAMPLES = 64

# tones on a grid of a thirtieth of the cutoff: fc/3 for HD3, fc/3 -/+ fc/30
# for IM3, so every product falls on the grid
GRID = 1 / 30


def tones(key):
    nominal = SETTINGS[key][2]
    return nominal / 3, (nominal / 3 - nominal * GRID, nominal / 3 + nominal * GRID)


def transient_control(cases):
    lines = [".control", "set num_threads=1", f"pre_osdi {model.OSDI}", "set wr_singlescale", "set wr_vecnames"]
    for name, (key, amp1, amp2, tone1, tone2, step, stop) in cases.items():
        u1, u2, _ = SETTINGS[key]
        lines += [f"alterparam bw0v={u1}", f"alterparam bw1v={u2}", f"alterparam amp1={amp1:.6g}",
                  f"alterparam amp2={amp2:.6g}", f"alterparam tone1={tone1:.6g}", f"alterparam tone2={tone2:.6g}",
                  "reset", f"tran {step:.6g} {stop:.6g} 0 {step / 2:.6g}", "linearize",
                  "let out = v(outp) - v(outn)", f"wrdata {name}.dat out", "destroy all"]
    return lines + ["quit", ".endc"]


def run_transients(run, params, cases):
    card = run.folder / "sweep_card.cir"
    card.write_text("\n".join(model.model_card(params)) + "\n")
    run.simulate("sweep_tran", ["model_filter.cir"],
                 {"code": CODE, "bw0v": 0, "bw1v": 0, "amp1": 0, "amp2": 0, "tone1": 1e6, "tone2": 1e6},
                 [f"{name}.dat" for name in cases], transient_control(cases), levels=[card])
    return {name: measure.read_table(run.folder / f"{name}.dat", ["time", "out"], rows=SAMPLES) for name in cases}


def gain_at(table, freq):
    return abs(np.interp(freq, table["frequency"], table["gain_re"] + 1j * table["gain_im"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model_sweep")
    args = parser.parse_args()
    try:
        run = TypicalRun(args.folder)
        params, block_figures = model.block_parameters(run, CODE)
        opamp_hd3 = model.cubic_terms(run, CODE, params, list(model.OPAMP_CASES))

        # response and noise of each setting
        responses, noise = {}, {}
        for key in SETTINGS:
            model.simulate_model(run, params, CODE, name=f"sweep_{key}", settings=(key,), noise=key)
            responses[key] = model.model_responses(run, (key,))[key]
            noise[key] = measure.read_table(run.folder / "model_noise.dat", ["frequency", "density"], rows=100)

        # HD3 and IM3 against the output swing
        cases = {}
        for key in SETTINGS:
            table = responses[key]
            single, (low, high) = tones(key)
            for swing in SWINGS_VPPD:
                step = 1 / single / SAMPLES
                cases[f"hd3_{key}_{swing:g}"] = (key, swing / 2 / gain_at(table, single), 0, single, single, step,
                                                 (SETTLE_PERIODS + PERIODS) / single)
                grid = SETTINGS[key][2] * GRID
                step = 1 / grid / (SAMPLES * 10)
                cases[f"im3_{key}_{swing:g}"] = (key, swing / 4 / gain_at(table, low), swing / 4 / gain_at(table, high),
                                                 low, high, step, 2 / grid)
        records = run_transients(run, params, cases)
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    hd3, im3 = {}, {}
    for name, table in records.items():
        kind, key, swing = name.split("_")
        single, (low, high) = tones(key)
        if kind == "hd3":
            hd3[(key, float(swing))] = measure.hd3(table["time"], table["out"], single, PERIODS)
        else:
            window = table["time"] >= table["time"][-1] - 1 / (SETTINGS[key][2] * GRID)
            phasors = measure.tone_phasors(table["time"][window], table["out"][window],
                                           [low, high, 2 * low - high, 2 * high - low])
            im3[(key, float(swing))] = 20 * math.log10(max(abs(phasors[2]), abs(phasors[3]))
                                                       / min(abs(phasors[0]), abs(phasors[1])))
    write_results(args.folder, params, block_figures, opamp_hd3, responses, noise, hd3, im3)
    return 0


# ---------------------------------------------------------------------------
# Plots and table
# ---------------------------------------------------------------------------
def write_results(folder, params, block_figures, opamp_hd3, responses, noise, hd3, im3):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(7, 4.5))
    for key, table in responses.items():
        nominal = SETTINGS[key][2]
        axis.semilogx(table["frequency"] / 1e6, table["gain_db"] - table["gain_db"][0], label=f"{key[:-3]} MHz, model")
        axis.semilogx(table["frequency"] / 1e6, 20 * np.log10(np.abs(ladder.response(table["frequency"] / nominal))),
                      "k:", linewidth=0.8)
    axis.set(xlabel="frequency (MHz)", ylabel="gain re 100 kHz (dB)", ylim=(-40, 3), title="Model response, tt, code 15")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.savefig(folder / "model_response.png", dpi=120, bbox_inches="tight")

    figure, axis = pyplot.subplots(figsize=(7, 4.5))
    for key, table in noise.items():
        axis.loglog(table["frequency"] / 1e6, table["density"] * 1e9, label=f"{key[:-3]} MHz")
    axis.set(xlabel="frequency (MHz)", ylabel="output noise (nV/rtHz, differential)", title="Model noise density, tt")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.savefig(folder / "model_noise.png", dpi=120, bbox_inches="tight")

    figure, axis = pyplot.subplots(figsize=(7, 4.5))
    for key in SETTINGS:
        axis.plot(SWINGS_VPPD, [hd3[(key, swing)] for swing in SWINGS_VPPD], "o-", label=f"HD3, {key[:-3]} MHz")
        axis.plot(SWINGS_VPPD, [im3[(key, swing)] for swing in SWINGS_VPPD], "s--", label=f"IM3, {key[:-3]} MHz")
    axis.set(xlabel="output swing (Vppd, both tones together for IM3)", ylabel="dBc", title="Model distortion, tt")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.savefig(folder / "model_distortion.png", dpi=120, bbox_inches="tight")

    lines = ["| Figure | 5 MHz | 10 MHz | 20 MHz |", "|---|---|---|---|"]

    def row(name, values, form):
        lines.append(f"| {name} | " + " | ".join(form.format(value) for value in values) + " |")

    row("cutoff (MHz)", [measure.cutoff(t["frequency"], t["gain_db"]) / 1e6 for t in responses.values()], "{:.3f}")
    row("gain at 100 kHz (dB)", [t["gain_db"][0] for t in responses.values()], "{:.2f}")
    row("output noise, 10 kHz to 2 fc (uV)",
        [1e6 * measure.integrated_noise(t["frequency"], t["density"], 1e4, 2 * SETTINGS[k][2]) for k, t in noise.items()],
        "{:.0f}")
    row("output noise, 10 kHz to 40 MHz (uV)",
        [1e6 * measure.integrated_noise(t["frequency"], t["density"], 1e4, 40e6) for t in noise.values()], "{:.0f}")
    for swing in SWINGS_VPPD:
        row(f"HD3 at {swing:g} Vppd, fc/3 (dBc)", [hd3[(key, swing)] for key in SETTINGS], "{:.1f}")
    for swing in SWINGS_VPPD:
        row(f"IM3 at {swing:g} Vppd, fc/3 -/+ fc/30 (dBc)", [im3[(key, swing)] for key in SETTINGS], "{:.1f}")
    row("opamp HD3 in its integrator, OA1 and OA2 (dBc)", [opamp_hd3[f"opamp_hd3_a{model.SUFFIX[k]}_dbc"]
                                                         for k in SETTINGS], "{:.1f}")
    row("opamp HD3 in its integrator, OA3 (dBc)", [opamp_hd3[f"opamp_hd3_x{model.SUFFIX[k]}_dbc"] for k in SETTINGS],
        "{:.1f}")
    (folder / "results.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
