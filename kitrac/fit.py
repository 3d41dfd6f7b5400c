# ---------------------------------------------------------------------------
# fit.py    integrating capacitors fitted on the filter's model
# ---------------------------------------------------------------------------
import math

import numpy as np
from scipy import optimize

from kitrac import ladder, model
from kitrac.bench import SETTINGS

POINTS = np.linspace(0.1, 1.4, 27)
AREA_F = 1.5e-15
EDGE_F = 40e-18


def side(capacitance):
    """Side in metres of the square cap_cmim of the given capacitance at tt."""
    a, b, c = AREA_F, 4 * EDGE_F, -capacitance
    return 1e-6 * (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def ladder_capacitors(params, code):
    """The ladder's capacitors for the 20 MHz resistor at the code."""
    resistance = params["r0_20"] * (0.75 + 0.0177 * code) / model.UNITS["20mhz"]
    return np.array(ladder.capacitors(SETTINGS["20mhz"][2], resistance))


def errors(run, params, code, capacitors):
    """Model gain less the ladder's, in dB, at 27 points to 1.4 times each cutoff."""
    trial = dict(params, c1=capacitors[0], c2=capacitors[1], c3=capacitors[2])
    model.simulate_model(run, trial, code, name="fit_filter")
    tables = model.model_responses(run)
    result = []
    for key, (_, _, nominal) in SETTINGS.items():
        table = tables[key]
        freq = nominal * POINTS
        gain = np.interp(np.log10(freq), np.log10(table["frequency"]), table["gain_db"]) - table["gain_db"][0]
        result.append(gain - 20 * np.log10(np.abs(ladder.response(freq / nominal))))
    return np.concatenate(result)


def fit_capacitors(run, params, code, log=None, start=(1.0, 1.0, 1.0)):
    """One set of three capacitors for all settings; returns them, their
    ratios to the ladder's and the rms error in dB."""
    reference = ladder_capacitors(params, code)

    def residual(scale):
        values = errors(run, params, code, reference * scale)
        if log:
            print(f"scale {np.round(scale, 4)}  rms {math.sqrt(np.mean(values ** 2)):.4f} dB", file=log, flush=True)
        return values

    solution = optimize.least_squares(residual, np.array(start, dtype=float), diff_step=1e-3, max_nfev=60,
                                      bounds=([0.5] * 3, [1.5] * 3), xtol=1e-6)
    if not solution.success:
        raise model.BenchError(f"the capacitor fit did not converge: {solution.message}")
    return reference * solution.x, solution.x, math.sqrt(np.mean(solution.fun ** 2))
