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
