# ---------------------------------------------------------------------------
# fit_caps.py    fit of the integrating capacitors to the ladder
# ---------------------------------------------------------------------------
"""Fits the three capacitor squares of kitrac_core so that the transistor AC
response at tt, code 14, lies on the reference ladder at all three settings.
Prints the .param lines for kitrac_core.spice."""
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kitrac import ladder, measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CODE = 14
CELLS = ["opamp", "gm_bias", "rbranch", "trimdrv", "unitdrv", "comparator", "replica_front",
         "rbank", "replica", "calpath", "kitrac_core"]
EXTRACTED = ROOT / "build" / "pex" / "opamp_core.spice"
SETTINGS = {"5mhz": 5e6, "10mhz": 10e6, "20mhz": 20e6}
AREA_F = 1.5e-15
EDGE_F = 40e-18


def side(capacitance):
    """Side of a square cap_cmim in metres."""
    a, b, c = AREA_F, 4 * EDGE_F, -capacitance
    return 1e-6 * (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def deck(folder, sides):
    lines = ["* capacitor fit at tt",
             f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
             f".lib {KIT}/models/cornerRES.lib res_typ",
             f".lib {KIT}/models/cornerCAP.lib cap_typ",
             ".temp 27", ".param vdd=1.2", ".options reltol=1e-4 method=gear"]
    if not EXTRACTED.exists():
        raise SystemExit(f"no extracted opamp in {EXTRACTED}; run make layout first")
    lines.append(f".include {EXTRACTED}")
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    lines += [f".param side_c{k + 1} = {s:.4e}" for k, s in enumerate(sides)]
    lines += [f".param code={CODE} u1v=0 u2v=0 amp=0 tone=1e6"]
    lines += [(ROOT / "benches" / name).read_text() for name in ("filter_fixture.cir", "filter_ac.cir")]
    lines.append(".end")
    (folder / "fit.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())


def responses(folder, sides):
    deck(folder, sides)
    with open(folder / "fit.log", "w") as log:
        subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=dict(os.environ, PDK="ihp-sg13g2"), check=True)
    return {key: measure.read_table(folder / f"ac_{key}.dat", ["frequency", "gain_db"], rows=100)
            for key in SETTINGS}


def residuals(folder, scale, log):
    sides = [side(c * k) for c, k in zip(ladder.capacitors(20e6, 5e3), scale)]
    tables = responses(folder, sides)
    errors = []
    for key, nominal in SETTINGS.items():
        freq = nominal * np.linspace(0.1, 1.4, 27)
        table = tables[key]
        measured = np.interp(np.log10(freq), np.log10(table["frequency"]), table["gain_db"]) - table["gain_db"][0]
        ideal = 20 * np.log10(np.abs(ladder.response(freq / nominal)))
        errors.append(measured - ideal)
    errors = np.concatenate(errors)
    print(f"scale {np.round(scale, 4)}  rms {math.sqrt(np.mean(errors ** 2)):.4f} dB", file=log, flush=True)
    return errors


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        fit = optimize.least_squares(lambda k: residuals(folder, k, sys.stderr), [1.0, 1.0, 1.0],
                                     diff_step=0.01, max_nfev=40, bounds=([0.6] * 3, [1.4] * 3))
    capacitors = [c * k for c, k in zip(ladder.capacitors(20e6, 5e3), fit.x)]
    for k, (c, s) in enumerate(zip(capacitors, map(side, capacitors))):
        print(f".param side_c{k + 1} = {s * 1e6:.2f}u    * {c * 1e12:.3f} pF, {fit.x[k]:.4f} of the ladder")
    return 0 if fit.success else 1


if __name__ == "__main__":
    sys.exit(main())
