# ---------------------------------------------------------------------------
# model.py    Verilog-A model of the filter and its parameters
# ---------------------------------------------------------------------------
import math
import re
import sys

import numpy as np
from scipy import optimize

from kitrac import bench, measure
from kitrac.bench import ROOT, BenchError, SETTINGS, UNITS, printed

OSDI = ROOT / "build" / "model" / "kitrac_filter.osdi"
SUFFIX = {"5mhz": "5", "10mhz": "10", "20mhz": "20"}

# opamp cases: OA1 and OA2 (a), OA3 with the fixed-load unit (x)
OPAMP_CASES = {f"{kind}{SUFFIX[key]}": (kind, key) for kind in ("a", "x") for key in SETTINGS}
# The bench takes the cubic terms of the 20 MHz setting only, where its
# two-tone figure is; the sweep takes every case.
BENCH_CUBIC_CASES = ["a20", "x20"]
OPAMP_PARAMETERS = ["gm", "kf", "fp1", "fp3", "go", "co", "cin", "cx", "a3", "en"]

FULL_SCALE_VPPD = 0.8
NOISE_BAND = (1e4, 40e6)

# block deck loads, a side, and analysis frequencies
LOAD_R = 7.143e3
LOAD_C = 3.5e-12
FIXED_R = 10e3
FIXED_C = 1e-12
BANK_F = 10e6
CAP_F = 1e6

# integrator of model_cubic.cir, a side, at one unit
HD3_R = 14.29e3
HD3_CF = 3.36e-12
HD3_CVG = 1.596e-12
HD3_CWIRE = 0.1e-12
HD3_PEAK = FULL_SCALE_VPPD / 2
HD3_PERIODS = 4
HD3_SETTLE = 3
HD3_SAMPLES = 64

# two tones near a third of cutoff, on a 200 kHz grid, 0.8 Vppd out together
IM3_TONES = (6.4e6, 7.0e6)
IM3_SETTLE = 1e-6
IM3_WINDOW = 5e-6


# ---------------------------------------------------------------------------
# Block deck: opamp, bank and capacitors at the run's code
# ---------------------------------------------------------------------------
def block_control():
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for case, (kind, key) in OPAMP_CASES.items():
        lines += [f"alterparam nu={UNITS[key]}", f"alterparam fixon={int(kind == 'x')}", "reset", "op",
                  "alter @vip[acmag] = 0.5", "alter @vin[acmag] = 0.5", "alter @iout[acmag] = 0",
                  "ac dec 10 10k 3g", "set gain_plot = $curplot",
                  "alter @vip[acmag] = 0", "alter @vin[acmag] = 0", "alter @iout[acmag] = 1",
                  "ac dec 10 10k 3g",
                  "let gain = {$gain_plot}.v(outp) - {$gain_plot}.v(outn)",
                  "let yin = -{$gain_plot}.i(vip) / 0.5",
                  "let zout = v(outp) - v(outn)", "let yrev = -i(vip)",
                  "let gain_re = real(gain)", "let gain_im = imag(gain)",
                  "let yin_re = real(yin)", "let yin_im = imag(yin)",
                  "let zout_re = real(zout)", "let zout_im = imag(zout)",
                  "let yrev_re = real(yrev)", "let yrev_im = imag(yrev)",
                  f"wrdata opamp_{case}.dat gain_re gain_im yin_re yin_im zout_re zout_im yrev_re yrev_im",
                  "alter @vip[acmag] = 1", "alter @iout[acmag] = 0",
                  "noise v(outp,outn) vip dec 10 1meg 100meg",
                  "setplot previous", "let density = inoise_spectrum",
                  f"wrdata noise_{case}.dat density"]
        if kind == "x":
            continue
        lines += [f"alter @vba[acmag] = 1", "alter @vbb[acmag] = 0", f"ac dec 1 1k {BANK_F:g}",
                  "set bank_plot = $curplot",
                  "alter @vba[acmag] = 0", "alter @vbb[acmag] = 1", f"ac dec 1 1k {BANK_F:g}",
                  "let yaa = -{$bank_plot}.i(vba)", "let yba = -{$bank_plot}.i(vbb)", "let ybb = -i(vbb)",
                  "let yaa_re = real(yaa)", "let yaa_im = imag(yaa)", "let yba_re = real(yba)",
                  "let yba_im = imag(yba)", "let ybb_re = real(ybb)", "let ybb_im = imag(ybb)",
                  f"wrdata bank_{key}.dat yaa_re yaa_im yba_re yba_im ybb_re ybb_im"]
    lines += ["alter @vba[acmag] = 0", "alter @vbb[acmag] = 0", f"ac lin 1 {CAP_F:g} {CAP_F:g}"]
    lines += [f"let cap_{k} = imag(i(vc{k})) / (2 * pi * {CAP_F:g})" for k in (1, 2, 3)]
    lines += [f"print cap_{k}" for k in (1, 2, 3)]
    return lines + ["quit", ".endc"]


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def gm_shape(freq, gm, kf, fp1, fp3):
    s = 1j * freq
    return gm * (kf + (1 - kf) / (1 + s / fp1)) / (1 + s / fp3)


def fit_opamp(table, key, fixed):
    """Opamp parameters from its gain, input current and output impedance
    into the known load.

    The input current with the output driven gives the feedthrough cx, which
    the gain and the output admittance then leave out. The fit of Gm(s) runs
    to 1 GHz, a decade past the unity-gain frequency at the 20 MHz setting."""
    freq = table["frequency"]
    omega = 2 * np.pi * freq
    gain, zout, yin, yrev = (complex_column(table, name) for name in ("gain", "zout", "yin", "yrev"))
    if np.any(np.abs(zout) == 0):
        raise BenchError("the opamp's output impedance is zero")
    if gain[0].real <= 0:
        raise BenchError(f"the opamp's gain is not positive at {freq[0]:g} Hz")
    units = UNITS[key]
    load = (1 / (LOAD_R / units) + 1j * omega * LOAD_C) / 2
    if fixed:
        load = load + (1 / FIXED_R + 1j * omega * FIXED_C) / 2

    low = freq <= 300e6
    feedthrough = (2 * yrev / zout).imag / omega
    cx = float(np.median(feedthrough[low & (freq >= 1e6)]))
    gm_data = gain / zout + 0.5j * omega * cx
    yout = 1 / zout - load - 0.5j * omega * cx
    cutoff = SETTINGS[key][2]
    input_c = (yin / (1j * omega) - cx * (1 + gain)).real

    band = freq <= 1e9

    def residual(x):
        shape = gm_shape(freq[band], math.exp(x[0]), 1 / (1 + math.exp(-x[1])), math.exp(x[2]), math.exp(x[3]))
        error = shape / gm_data[band] - 1
        return np.concatenate([error.real, error.imag])

    start = [math.log(abs(gm_data[0])), -2.0, math.log(1e6), math.log(1e9)]
    solution = optimize.least_squares(residual, start, max_nfev=400)
    x = solution.x
    return {"gm": math.exp(x[0]), "kf": 1 / (1 + math.exp(-x[1])), "fp1": math.exp(x[2]), "fp3": math.exp(x[3]),
            "go": float(yout[0].real),
            "co": float(np.sum(yout[low].imag * omega[low]) / np.sum(omega[low] ** 2)),
            "cin": float(np.interp(cutoff, freq, input_c)), "cx": cx,
            "fit_rms": math.sqrt(np.mean(solution.fun ** 2))}


def bank_values(table):
    """Resistance and pi capacitances of one bank from its admittances."""
    low, high = 0, -1
    omega = 2 * np.pi * table["frequency"][high]
    resistance = -1 / table["yba_re"][low]
    cross = -table["yba_im"][high] / omega
    return {"r": float(resistance), "cross": float(cross),
            "ca": float(table["yaa_im"][high] / omega - cross), "cb": float(table["ybb_im"][high] / omega - cross)}


def bank_parameters(bank, units, trim, topology):
    """Unit resistance, time constant and node capacitances of one setting's
    bank, from its values at that setting's unit count.

    A negative time constant is modelled by a capacitor at the bank's middle,
    which also loads both ends, so each end gives that share back."""
    values = {"r0": bank["r"] * units / trim, "tbank": bank["cross"] * bank["r"]}
    share = 2 * min(bank["cross"], 0.0)
    for k in (1, 2, 3):
        count, wire = topology[f"vg{k}"]
        values[f"cvg{k}"] = count * (bank["cb"] + share) + wire
        count, wire = topology[f"out{k}"]
        values[f"cout{k}"] = count * (bank["ca"] + share) + wire
    return values


def core_topology():
    """Banks on each virtual ground and opamp output, and the wire estimates,
    read from kitrac_core."""
    text = (ROOT / "cells" / "kitrac_core.spice").read_text()
    banks = re.findall(r"(?m)^x\S+\s+(\S+)\s+(\S+)\s+.*\srbank\s*$", text)
    wires = {node: float(value.replace("f", "e-15"))
             for node, value in re.findall(r"(?m)^cw_\S+\s+(\S+)\s+vss\s+(\S+)\s*$", text)}
    nodes = {"vg1": "g1p", "vg2": "g2p", "vg3": "g3p", "out1": "o1p", "out2": "o2p", "out3": "outp"}
    topology = {}
    for name, node in nodes.items():
        end = 1 if name.startswith("vg") else 0
        topology[name] = (sum(1 for bank in banks if bank[end] == node), wires.get(node, 0.0))
    if not all(count for count, _ in topology.values()):
        raise BenchError(f"a node of kitrac_core has no bank: {topology}")
    return topology


def block_parameters(run, code):
    """Every model parameter but the cubic terms, from the block deck."""
    outputs = [f"opamp_{case}.dat" for case in OPAMP_CASES] + [f"noise_{case}.dat" for case in OPAMP_CASES]
    outputs += [f"bank_{key}.dat" for key in SETTINGS]
    loads = {"code": code, "load_r": LOAD_R, "load_c": LOAD_C, "fixed_r": FIXED_R, "fixed_c": FIXED_C}
    text = run.simulate("model_blocks", ["model_bias.cir", "model_blocks.cir"], loads, outputs, block_control())
    params, figures = {}, {}
    for case, (kind, key) in OPAMP_CASES.items():
        table = measure.read_table(run.folder / f"opamp_{case}.dat",
                                   ["frequency", "gain_re", "gain_im", "yin_re", "yin_im", "zout_re", "zout_im",
                                    "yrev_re", "yrev_im"], rows=50)
        values = fit_opamp(table, key, kind == "x")
        noise = measure.read_table(run.folder / f"noise_{case}.dat", ["frequency", "density"], rows=15)
        values["en"] = float(np.interp(math.log10(SETTINGS[key][2]), np.log10(noise["frequency"]), noise["density"]))
        figures[f"fit_rms_{case}"] = values.pop("fit_rms")
        figures[f"opamp_gain_{case}_db"] = 20 * math.log10(values["gm"] / values["go"])
        for name, value in values.items():
            params[f"{name}_{kind}_{SUFFIX[key]}"] = value

    trim = 0.75 + 0.0177 * code
    topology = core_topology()
    for key in SETTINGS:
        table = measure.read_table(run.folder / f"bank_{key}.dat",
                                   ["frequency", "yaa_re", "yaa_im", "yba_re", "yba_im", "ybb_re", "ybb_im"], rows=1)
        bank = bank_values(table)
        values = bank_parameters(bank, UNITS[key], trim, topology)
        params.update({f"{name}_{SUFFIX[key]}": value for name, value in values.items()})
        figures[f"bank_r0_{key}_kohm"] = values["r0"] / 1e3
        figures[f"bank_ca_{key}_ff"] = bank["ca"] * 1e15
        figures[f"bank_cb_{key}_ff"] = bank["cb"] * 1e15
        figures[f"bank_cross_{key}_ff"] = bank["cross"] * 1e15
        figures[f"bank_tau_{key}_ps"] = values["tbank"] * 1e12
    for k in (1, 2, 3):
        params[f"c{k}"] = printed(text, f"cap_{k}")
    return params, figures


# ---------------------------------------------------------------------------
# Cubic terms: the same lossy integrator on transistors and on the model
# ---------------------------------------------------------------------------
MODEL_LOOP = """
* {case}: model opamp in the same integrator
nm_{case}  mgp_{case} mgn_{case} mop_{case} mon_{case} vdd 0 opamp_{case}
rmi_p_{case}  srcp  mgp_{case}  {r:g}
rmi_n_{case}  srcn  mgn_{case}  {r:g}
cmf_p_{case}  mop_{case}  mgn_{case}  {cf:g}
cmf_n_{case}  mon_{case}  mgp_{case}  {cf:g}
rmd_p_{case}  mop_{case}  mgn_{case}  {r:g}
rmd_n_{case}  mon_{case}  mgp_{case}  {r:g}
cmv_p_{case}  mgp_{case}  0  {cvg:g}
cmv_n_{case}  mgn_{case}  0  {cvg:g}
rml_p_{case}  mop_{case}  cm  {r:g}
rml_n_{case}  mon_{case}  cm  {r:g}
cmw_p_{case}  mop_{case}  0  {cwire:g}
cmw_n_{case}  mon_{case}  0  {cwire:g}
rmx_p_{case}  mop_{case}  0  {rfix:g}
rmx_n_{case}  mon_{case}  0  {rfix:g}
cmx_p_{case}  mop_{case}  0  {cfix:g}
cmx_n_{case}  mon_{case}  0  {cfix:g}
"""


def opamp_card(name, values):
    return [f".model {name} kitrac_opamp"] + [f"+ {key}={value:.6g}" for key, value in values.items()]


def hd3_tone(key):
    return SETTINGS[key][2] / 3


def model_loops(params, cases, trial):
    """Model opamps with the trial cubic, each in the integrator of its case."""
    lines = []
    for case in cases:
        kind, key = OPAMP_CASES[case]
        fixed = kind == "x"
        values = {name: params[f"{name}_{kind}_{SUFFIX[key]}"] for name in OPAMP_PARAMETERS if name not in ("a3", "en")}
        values["a3"], values["en"] = trial[case], 0.0
        lines += opamp_card(f"opamp_{case}", values)
        lines.append(MODEL_LOOP.format(case=case, r=HD3_R / UNITS[key], cf=HD3_CF, cvg=HD3_CVG, cwire=HD3_CWIRE,
                                       rfix=FIXED_R if fixed else 1e12, cfix=FIXED_C if fixed else 1e-18))
    return lines


def cubic_control(cases):
    lines = [".control", "set num_threads=1", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames"]
    for case in cases:
        kind, key = OPAMP_CASES[case]
        tone = hd3_tone(key)
        step = 1 / tone / HD3_SAMPLES
        stop = (HD3_SETTLE + HD3_PERIODS) / tone
        lines += [f"alterparam nu={UNITS[key]}", f"alterparam fixon={int(kind == 'x')}",
                  f"alterparam ftone={tone:.9g}", "reset",
                  f"tran {step:.6g} {stop:.6g} 0 {step / 2:.6g}", "linearize",
                  "let tout = v(outp) - v(outn)", f"let mout = v(mop_{case}) - v(mon_{case})",
                  f"wrdata hd3_{case}.dat tout mout"]
    return lines + ["quit", ".endc"]


def cubic_terms(run, code, params, cases):
    """Cubic term of each case. The model's HD3 goes with its cubic term, so a
    trial value is scaled by the ratio of the transistor and model HD3."""
    trial = {}
    for case in cases:
        kind, key = OPAMP_CASES[case]
        gm = params[f"gm_{kind}_{SUFFIX[key]}"]
        current = HD3_PEAK * (2 / (HD3_R / UNITS[key]) + 2 * np.pi * hd3_tone(key) * HD3_CF)
        trial[case] = 0.02 / (current / gm) ** 2
    loops = run.folder / "model_cubic_loops.cir"
    loops.write_text("\n".join(model_loops(params, cases, trial)) + "\n")
    integrator = {"code": code, "fixed_r": FIXED_R, "fixed_c": FIXED_C, "hd3_r": HD3_R, "hd3_cf": HD3_CF,
                  "hd3_cvg": HD3_CVG, "hd3_cwire": HD3_CWIRE, "hd3_peak": HD3_PEAK, "ftone": hd3_tone("5mhz")}
    run.simulate("model_cubic", ["model_bias.cir", "model_cubic.cir"], integrator,
                 [f"hd3_{case}.dat" for case in cases], [f".include {loops}"] + cubic_control(cases))
    figures = {}
    for case in cases:
        kind, key = OPAMP_CASES[case]
        tone = hd3_tone(key)
        table = measure.read_table(run.folder / f"hd3_{case}.dat", ["time", "tout", "mout"], rows=HD3_SAMPLES)
        transistor = measure.hd3(table["time"], table["tout"], tone, HD3_PERIODS)
        model = measure.hd3(table["time"], table["mout"], tone, HD3_PERIODS)
        params[f"a3_{kind}_{SUFFIX[key]}"] = trial[case] * 10 ** ((transistor - model) / 20)
        figures[f"opamp_hd3_{case}_dbc"] = transistor
    return figures


# ---------------------------------------------------------------------------
# The model in the filter's fixture
# ---------------------------------------------------------------------------
def model_card(params):
    return [".model kitrac kitrac_filter"] + [f"+ {key}={value:.6g}" for key, value in sorted(params.items())]


def filter_control(settings=tuple(SETTINGS), noise=None, im3=None):
    """AC of each setting, the noise of one and two tones at 20 MHz."""
    lines = [".control", "set num_threads=1", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames"]
    for key in settings:
        u1, u2, _ = SETTINGS[key]
        lines += [f"alterparam bw0v={u1}", f"alterparam bw1v={u2}", "reset",
                  "ac dec 60 100k 100Meg", "let gain_db = db(v(outp) - v(outn))",
                  "let gain_re = real(v(outp) - v(outn))", "let gain_im = imag(v(outp) - v(outn))",
                  f"wrdata model_ac_{key}.dat gain_db gain_re gain_im"]
    if noise:
        u1, u2, _ = SETTINGS[noise]
        lines += [f"alterparam bw0v={u1}", f"alterparam bw1v={u2}", "reset",
                  "noise v(outp,outn) vsig_p dec 40 10k 100Meg", "setplot previous", "let density = onoise_spectrum",
                  "wrdata model_noise.dat density"]
    if im3:
        amplitudes, step, stop = im3
        lines += ["alterparam bw0v=1", "alterparam bw1v=1"] + \
                 [f"alterparam amp{k}={value:.6g}" for k, value in enumerate(amplitudes, 1)] + \
                 ["reset", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "linearize", "let out = v(outp) - v(outn)",
                  "wrdata model_im3.dat out"]
    return lines + ["quit", ".endc"]


def simulate_model(run, params, code, name="model_filter", **options):
    card = run.folder / f"{name}_card.cir"
    card.write_text("\n".join(model_card(params)) + "\n")
    outputs = [f"model_ac_{key}.dat" for key in options.get("settings", SETTINGS)]
    if options.get("noise"):
        outputs.append("model_noise.dat")
    if options.get("im3"):
        outputs.append("model_im3.dat")
    tones = {"tone1": IM3_TONES[0], "tone2": IM3_TONES[1]}
    return run.simulate(name, ["model_filter.cir"], {"code": code, "bw0v": 0, "bw1v": 0, "amp1": 0, "amp2": 0, **tones},
                        outputs, filter_control(**options), levels=[card])


def model_responses(run, keys=tuple(SETTINGS)):
    tables = {}
    for key in keys:
        table = measure.read_table(run.folder / f"model_ac_{key}.dat", ["frequency", "gain_db", "gain_re", "gain_im"],
                                   rows=100)
        tables[key] = table
    return tables


def dynamic_range_db(rms):
    """Full-scale sine's rms over the integrated noise."""
    return 20 * math.log10(FULL_SCALE_VPPD / (2 * math.sqrt(2)) / rms)


def two_tone_amplitudes(table, tones):
    """Differential input peak of each tone for a quarter of full scale out,
    from the model's own response, and that output peak."""
    peak = FULL_SCALE_VPPD / 4
    response = table["gain_re"] + 1j * table["gain_im"]
    return [peak / abs(np.interp(tone, table["frequency"], response)) for tone in tones], peak


def im3_of(run, tones, output_peak):
    table = measure.read_table(run.folder / "model_im3.dat", ["time", "out"], rows=200)
    window = table["time"] >= table["time"][-1] - IM3_WINDOW
    low, high = tones
    freqs = [low, high, 2 * low - high, 2 * high - low]
    phasors = measure.tone_phasors(table["time"][window], table["out"][window], freqs)
    fundamental = min(abs(phasors[0]), abs(phasors[1]))
    if fundamental < 0.5 * output_peak:
        raise BenchError(f"the two-tone output is {fundamental:.3g} V, {output_peak:.3g} V asked")
    third = max(abs(phasors[2]), abs(phasors[3]))
    return 20 * math.log10(max(third, 1e-30) / fundamental), fundamental


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def model_bench(run, figures):
    if not OSDI.exists():
        raise BenchError(f"no compiled model in {OSDI}; run make model")
    code, probe = bench.calibrate(run)
    figures["trim_code"] = code

    params, block_figures = block_parameters(run, code)
    figures.update(cubic_terms(run, code, params, BENCH_CUBIC_CASES))
    figures.update(block_figures)

    text, transistor = bench.responses(run, code, "filter_ac")
    bench.check_probe(probe, text)

    # linear runs first, for the two-tone amplitudes at the model's own gain
    simulate_model(run, params, code, noise="20mhz")
    model = model_responses(run)
    for key in SETTINGS:
        found = measure.cutoff(model[key]["frequency"], model[key]["gain_db"])
        reference = measure.cutoff(transistor[key]["frequency"], transistor[key]["gain_db"])
        figures[f"agreement_{key}_pct"] = 100 * (found / reference - 1)
        figures[f"model_error_{key}_pct"] = 100 * (found / SETTINGS[key][2] - 1)

    noise = measure.read_table(run.folder / "model_noise.dat", ["frequency", "density"], rows=100)
    rms = measure.integrated_noise(noise["frequency"], noise["density"], *NOISE_BAND)
    figures["noise_20mhz_uv"] = 1e6 * rms
    figures["dynamic_range_20mhz_db"] = dynamic_range_db(rms)

    amplitudes, peak = two_tone_amplitudes(model["20mhz"], IM3_TONES)
    step = 1 / max(IM3_TONES) / 64
    simulate_model(run, params, code, name="model_im3", settings=("20mhz",),
                   im3=(amplitudes, step, IM3_SETTLE + IM3_WINDOW))
    figures["im3_dbc"], tone_out = im3_of(run, IM3_TONES, peak)
    figures["im3_tone_vpk"] = tone_out


def main():
    return bench.run_bench("model", model_bench)


if __name__ == "__main__":
    sys.exit(main())
