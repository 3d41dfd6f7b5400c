# ---------------------------------------------------------------------------
# test_model.py    known answers of the model's parameters and fit
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from kitrac import bench, fit, measure, model

CODE = 15


def near(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, under which
    every capacitance would pass."""
    return pytest.approx(expected, rel=rel, abs=0)


class ModelRun(bench.Run):
    """A run folder for decks of the model alone, which need no PDK."""

    def __init__(self, folder):
        self.folder, self.sample, self.vdd = folder, 0, 1.2
        self.header = folder / "header.spice"
        self.header.write_text(".temp 27\n.param vdd=1.2\n")
        self.netlist = folder / "netlist.spice"
        self.netlist.write_text("* nothing\n")


def ideal_parameters():
    params = {"r0_5": 20e3, "r0_10": 20e3, "r0_20": 20e3, "c1": 1e-12, "c2": 2e-12, "c3": 2e-12}
    for case, (kind, key) in model.OPAMP_CASES.items():
        values = {"gm": 1e3, "kf": 0.5, "fp1": 1e12, "fp3": 1e13, "go": 1e-3, "co": 0, "cin": 0, "cx": 0}
        params.update({f"{name}_{kind}_{model.SUFFIX[key]}": value for name, value in values.items()})
    return params


# ---------------------------------------------------------------------------
# Opamp and bank parameters
# ---------------------------------------------------------------------------
def opamp_table(freq, gm, kf, fp1, fp3, go, co, cx, fixed=False, key="5mhz"):
    """Gain, input current and output impedance of the model opamp in the
    block deck's load, written as the deck writes them."""
    omega = 2 * np.pi * freq
    units = model.UNITS[key]
    load = (1 / (model.LOAD_R / units) + 1j * omega * model.LOAD_C) / 2
    if fixed:
        load = load + (1 / model.FIXED_R + 1j * omega * model.FIXED_C) / 2
    total = go + 1j * omega * co + load + 0.5j * omega * cx
    gain = (model.gm_shape(freq, gm, kf, fp1, fp3) - 0.5j * omega * cx) / total
    zout = 1 / total
    yrev = 0.5j * omega * cx * zout
    yin = 1j * omega * (1e-12 + cx * (1 + gain))
    columns = {"frequency": freq, "gain": gain, "zout": zout, "yin": yin, "yrev": yrev}
    table = {"frequency": freq}
    for name in ("gain", "yin", "zout", "yrev"):
        table[f"{name}_re"], table[f"{name}_im"] = columns[name].real, columns[name].imag
    return table


FREQ = np.logspace(4, np.log10(3e9), 56)


@pytest.mark.parametrize("fixed", [False, True])
def test_opamp_parameters_come_back(fixed):
    found = model.fit_opamp(opamp_table(FREQ, 0.024, 0.023, 1.85e6, 2.4e9, 5e-5, 0.23e-12, 62e-15, fixed), "5mhz", fixed)
    assert found["gm"] == near(0.024, rel=1e-3)
    assert found["kf"] == near(0.023, rel=1e-2)
    assert found["fp1"] == near(1.85e6, rel=1e-2)
    assert found["fp3"] == near(2.4e9, rel=1e-2)
    assert found["go"] == near(5e-5, rel=1e-2)
    assert found["co"] == near(0.23e-12, rel=1e-2)
    assert found["cx"] == near(62e-15, rel=1e-3)
    assert found["cin"] == near(1e-12, rel=1e-3)


def test_a_pole_moved_by_half_is_found():
    slow = model.fit_opamp(opamp_table(FREQ, 0.024, 0.023, 0.9e6, 2.4e9, 5e-5, 0.23e-12, 62e-15), "5mhz", False)
    assert slow["fp1"] == near(0.9e6, rel=1e-2)


def test_an_inverted_opamp_fails():
    table = opamp_table(FREQ, 0.024, 0.023, 1.85e6, 2.4e9, 5e-5, 0.23e-12, 62e-15)
    table["gain_re"], table["gain_im"] = -table["gain_re"], -table["gain_im"]
    with pytest.raises(bench.BenchError):
        model.fit_opamp(table, "5mhz", False)


def test_bank_values():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    omega = 2 * np.pi * freq
    g, cross, ca, cb = 1 / 5e3, 2e-15, 40e-15, 400e-15
    table = {"frequency": freq, "yaa_re": g + 0 * freq, "yaa_im": omega * (ca + cross), "yba_re": -g + 0 * freq,
             "yba_im": -omega * cross, "ybb_re": g + 0 * freq, "ybb_im": omega * (cb + cross)}
    found = model.bank_values(table)
    assert found["r"] == near(5e3)
    assert found["cross"] == near(cross)
    assert found["ca"] == near(ca)
    assert found["cb"] == near(cb)


def test_core_topology():
    topology = model.core_topology()
    assert topology["vg1"] == (4, 20e-15)
    assert topology["vg2"] == (2, 15e-15)
    assert topology["vg3"] == (1, 10e-15)
    assert topology["out3"] == (1, 40e-15)


# ---------------------------------------------------------------------------
# Capacitor fit
# ---------------------------------------------------------------------------
def test_ideal_opamp_gives_the_ladder_capacitors(tmp_path):
    params = ideal_parameters()
    capacitors, _, rms = fit.fit_capacitors(ModelRun(tmp_path), params, CODE, start=[0.8, 1.2, 1.1])
    assert capacitors == near(fit.ladder_capacitors(params, CODE), rel=3e-3)
    assert rms < 0.01


def test_model_cutoff_of_the_ladder(tmp_path):
    params = ideal_parameters()
    c1, c2, c3 = fit.ladder_capacitors(params, CODE)
    params.update(c1=c1, c2=c2, c3=c3)
    run = ModelRun(tmp_path)
    model.simulate_model(run, params, CODE)
    for key, table in model.model_responses(run).items():
        found = measure.cutoff(table["frequency"], table["gain_db"])
        assert found == near(bench.SETTINGS[key][2], rel=3e-3)


@pytest.mark.parametrize("garble", ["missing", "short", "text"])
def test_missing_or_garbled_response_fails(tmp_path, garble):
    good = "frequency gain_db gain_re gain_im\n" + "".join(f"{1e5 * k} -0.1 0.9 -0.1\n" for k in range(1, 120))
    for key in bench.SETTINGS:
        (tmp_path / f"model_ac_{key}.dat").write_text(good)
    path = tmp_path / "model_ac_10mhz.dat"
    if garble == "missing":
        path.unlink()
    elif garble == "short":
        path.write_text(good[:200])
    else:
        path.write_text(good.replace("-0.1 0.9", "-0.1 nan", 1).replace("0.9 -0.1\n", "x -0.1\n", 1))
    with pytest.raises(measure.MeasureError):
        model.model_responses(ModelRun(tmp_path))


# ---------------------------------------------------------------------------
# Stand-in runs
# ---------------------------------------------------------------------------
class StandInRun:
    """Writes known records in place of ngspice and keeps each call."""

    def __init__(self, folder, write=None):
        self.folder, self.write, self.calls = folder, write, []

    def simulate(self, name, parts, params, outputs, control=(), levels=None):
        self.calls.append({"name": name, "parts": parts, "params": params})
        return self.write(self.folder, name, params) if self.write else ""


class Stop(Exception):
    pass


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(np.broadcast_to(np.asarray(columns[name], dtype=float), np.shape(columns[names[0]]))
                 for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                      for row in rows))


# ---------------------------------------------------------------------------
# Each setting's own bank
# ---------------------------------------------------------------------------
# resistance, cross, ca and cb of one bank at each setting
BANKS = {"5mhz": (14.4e3, 1.5e-15, 70e-15, 430e-15), "10mhz": (7.3e3, 3.0e-15, 90e-15, 440e-15),
         "20mhz": (3.7e3, 6.0e-15, 120e-15, 455e-15)}
TRIM = 0.75 + 0.0177 * CODE


def bank_table(resistance, cross, ca, cb):
    freq = np.array([1e3, 1e7])
    omega = 2 * np.pi * freq
    return {"frequency": freq, "yaa_re": 1 / resistance, "yaa_im": omega * (ca + cross), "yba_re": -1 / resistance,
            "yba_im": -omega * cross, "ybb_re": 1 / resistance, "ybb_im": omega * (cb + cross)}


def write_blocks(folder, name, params):
    for case, (kind, key) in model.OPAMP_CASES.items():
        table = opamp_table(FREQ, 0.024, 0.023, 1.85e6, 2.4e9, 5e-5, 0.23e-12, 62e-15, kind == "x", key)
        write_table(folder / f"opamp_{case}.dat", table)
        write_table(folder / f"noise_{case}.dat", {"frequency": np.logspace(6, 8, 21), "density": 5e-9})
    for key, values in BANKS.items():
        write_table(folder / f"bank_{key}.dat", bank_table(*values))
    return "cap_1 = 1.1e-12\ncap_2 = 2.3e-12\ncap_3 = 2.5e-12\n"


def test_each_setting_takes_its_own_bank(tmp_path):
    params, figures = model.block_parameters(StandInRun(tmp_path, write_blocks), CODE)
    for key, (resistance, cross, ca, cb) in BANKS.items():
        suffix = model.SUFFIX[key]
        assert params[f"r0_{suffix}"] == near(resistance * model.UNITS[key] / TRIM, rel=1e-6)
        assert params[f"tbank_{suffix}"] == near(resistance * cross, rel=1e-6)
        assert params[f"cvg1_{suffix}"] == near(4 * cb + 20e-15, rel=1e-6)
        assert params[f"cvg2_{suffix}"] == near(2 * cb + 15e-15, rel=1e-6)
        assert params[f"cvg3_{suffix}"] == near(cb + 10e-15, rel=1e-6)
        assert params[f"cout3_{suffix}"] == near(ca + 40e-15, rel=1e-6)
        assert figures[f"bank_tau_{key}_ps"] == near(resistance * cross * 1e12, rel=1e-6)
    assert params["c2"] == near(2.3e-12)
    assert "r0" not in params and "cvg1" not in params


def test_a_negative_time_constant_gives_its_share_back():
    topology = {"vg1": (4, 20e-15), "vg2": (2, 15e-15), "vg3": (1, 10e-15),
                "out1": (3, 30e-15), "out2": (2, 25e-15), "out3": (1, 40e-15)}
    bank = {"r": 5e3, "cross": -2e-15, "ca": 100e-15, "cb": 400e-15}
    values = model.bank_parameters(bank, 4, 1.0, topology)
    assert values["r0"] == near(20e3)
    assert values["tbank"] == near(-10e-12)
    assert values["cvg1"] == near(4 * 396e-15 + 20e-15)
    assert values["cout1"] == near(3 * 96e-15 + 30e-15)
    bank["cross"] = 2e-15
    assert model.bank_parameters(bank, 4, 1.0, topology)["cvg1"] == near(4 * 400e-15 + 20e-15)


# ---------------------------------------------------------------------------
# Deck values from the Python
# ---------------------------------------------------------------------------
FUNCTIONS = {"floor", "sqrt"}


def deck_names(parts):
    """Parameters that the decks use, and those that they and the levels define."""
    used, defined = set(), set()
    levels = [bench.ROOT / "cells" / f"{level}.spice" for level in bench.LEVELS]
    for path in levels + [bench.ROOT / "benches" / part for part in parts]:
        text = path.read_text()
        defined |= set(re.findall(r"(?m)^\.param\s+(\w+)", text))
        for expression in re.findall(r"\{([^}]*)\}", text):
            if path not in levels:
                used |= set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression))
    return used - FUNCTIONS, defined


def stop(folder, name, params):
    raise Stop


@pytest.mark.parametrize("deck", ["model_blocks", "model_cubic"])
def test_deck_values_come_from_the_python(tmp_path, deck):
    run = StandInRun(tmp_path, stop)
    with pytest.raises(Stop):
        if deck == "model_blocks":
            model.block_parameters(run, CODE)
        else:
            model.cubic_terms(run, CODE, ideal_parameters(), model.BENCH_CUBIC_CASES)
    call = run.calls[0]
    used, defined = deck_names(call["parts"])
    assert used - defined - {"vdd"} <= set(call["params"])
    assert {"fixed_r", "fixed_c"} <= used
    expected = {"fixed_r": model.FIXED_R, "fixed_c": model.FIXED_C, "load_r": model.LOAD_R, "load_c": model.LOAD_C,
                "hd3_r": model.HD3_R, "hd3_cf": model.HD3_CF, "hd3_cvg": model.HD3_CVG, "hd3_cwire": model.HD3_CWIRE,
                "hd3_peak": 0.4}
    for name in used & set(expected):
        assert call["params"][name] == expected[name]
    assert not {"cl", "cf", "cvg", "cwire"} & defined


# ---------------------------------------------------------------------------
# Cubic terms
# ---------------------------------------------------------------------------
def trial_cubics(folder):
    """The trial a3 of each case, as the stand-in deck received it."""
    text = (folder / "model_cubic_loops.cir").read_text()
    cards = re.findall(r"(?m)^\.model opamp_(\w+) kitrac_opamp\n((?:\+ .*\n)+)", text)
    return {case: float(re.search(r"\+ a3=(\S+)", body).group(1)) for case, body in cards}


def hd3_writer(levels):
    """hd3_CASE.dat with the transistor and model outputs at known HD3 (dBc)."""

    def write(folder, name, params):
        for case, (transistor, fitted) in levels.items():
            tone = model.hd3_tone(model.OPAMP_CASES[case][1])
            count = (model.HD3_SETTLE + model.HD3_PERIODS) * model.HD3_SAMPLES
            time = np.arange(count) / (tone * model.HD3_SAMPLES)
            phase = 2 * np.pi * tone * time
            outputs = {name: 0.4 * (np.sin(phase) + 10 ** (level / 20) * np.sin(3 * phase + 0.4))
                       for name, level in (("tout", transistor), ("mout", fitted))}
            write_table(folder / f"hd3_{case}.dat", {"time": time, **outputs})
        return ""

    return write


@pytest.mark.parametrize("levels", [{"a20": (-60.0, -66.0), "x20": (-71.0, -64.0)},
                                    {"a20": (-66.0, -60.0), "x20": (-64.0, -71.0)}])
def test_cubic_terms_rescale_the_trial(tmp_path, levels):
    params = ideal_parameters()
    params.update(gm_a_20=0.024, gm_x_20=0.031)
    figures = model.cubic_terms(StandInRun(tmp_path, hd3_writer(levels)), CODE, params, ["a20", "x20"])
    trial = trial_cubics(tmp_path)
    for case, (transistor, fitted) in levels.items():
        kind, key = model.OPAMP_CASES[case]
        assert params[f"a3_{kind}_{model.SUFFIX[key]}"] == near(trial[case] * 10 ** ((transistor - fitted) / 20),
                                                                         rel=1e-4)
        assert figures[f"opamp_hd3_{case}_dbc"] == pytest.approx(transistor, abs=1e-6)
    assert trial["a20"] != near(trial["x20"], rel=0.1)


# ---------------------------------------------------------------------------
# Dynamic range and two tones
# ---------------------------------------------------------------------------
def test_dynamic_range_of_a_known_noise():
    # 0.8 Vppd is 0.28284 V rms; 100 uV rms of noise leaves 69.03 dB
    assert model.dynamic_range_db(100e-6) == pytest.approx(69.031, abs=1e-3)
    assert model.dynamic_range_db(200e-6) == pytest.approx(63.010, abs=1e-3)


def test_dynamic_range_of_a_flat_density():
    freq = np.logspace(4, 8, 161)
    rms = measure.integrated_noise(freq, np.full(freq.size, 20e-9), *model.NOISE_BAND)
    assert rms == near(20e-9 * np.sqrt(40e6 - 1e4), rel=1e-9)
    assert model.dynamic_range_db(rms) == pytest.approx(66.991, abs=1e-3)


@pytest.mark.parametrize("gains", [(0.5, 0.8), (0.8, 0.5)])
def test_two_tone_amplitudes_are_a_quarter_of_full_scale(gains):
    freq = np.array([1e6, 6.4e6, 7.0e6, 1e8])
    response = np.array([1.0, gains[0] * np.exp(-1.2j), gains[1] * np.exp(-1.4j), 0.01])
    table = {"frequency": freq, "gain_re": response.real, "gain_im": response.imag}
    amplitudes, peak = model.two_tone_amplitudes(table, model.IM3_TONES)
    assert peak == near(0.2)
    assert amplitudes == near([0.2 / gains[0], 0.2 / gains[1]], rel=1e-9)


# ---------------------------------------------------------------------------
# Two-tone IM3
# ---------------------------------------------------------------------------
def write_two_tones(folder, tones, products):
    low, high = model.IM3_TONES
    stop = model.IM3_SETTLE + model.IM3_WINDOW
    time = np.arange(0, stop, 1 / high / 64)
    freqs = [low, high, 2 * low - high, 2 * high - low]
    out = sum(amplitude * np.cos(2 * np.pi * freq * time + 0.3 * k)
              for k, (amplitude, freq) in enumerate(zip(tones + products, freqs)))
    write_table(folder / "model_im3.dat", {"time": time, "out": out})


@pytest.mark.parametrize("tones, products", [((0.20, 0.18), (2e-4, 5e-4)), ((0.18, 0.20), (5e-4, 2e-4))])
def test_im3_takes_the_larger_product_over_the_smaller_tone(tmp_path, tones, products):
    write_two_tones(tmp_path, tones, products)
    im3, fundamental = model.im3_of(StandInRun(tmp_path), model.IM3_TONES, 0.2)
    assert im3 == pytest.approx(20 * np.log10(5e-4 / 0.18), abs=1e-3)
    assert fundamental == near(0.18, rel=1e-6)


def test_im3_fails_on_a_tone_below_half_its_peak(tmp_path):
    write_two_tones(tmp_path, (0.2, 0.09), (2e-4, 5e-4))
    with pytest.raises(bench.BenchError):
        model.im3_of(StandInRun(tmp_path), model.IM3_TONES, 0.2)


@pytest.mark.parametrize("garble", ["missing", "short"])
def test_im3_fails_on_a_missing_or_short_record(tmp_path, garble):
    write_two_tones(tmp_path, (0.2, 0.18), (2e-4, 5e-4))
    path = tmp_path / "model_im3.dat"
    if garble == "missing":
        path.unlink()
    else:
        path.write_text("\n".join(path.read_text().splitlines()[:50]) + "\n")
    with pytest.raises(measure.MeasureError):
        model.im3_of(StandInRun(tmp_path), model.IM3_TONES, 0.2)
