# ---------------------------------------------------------------------------
# plot_datasheet.py    datasheet plots from a sign-off run
# ---------------------------------------------------------------------------
"""Draws doc/response.png, doc/noise.png and doc/calibration.png from the
tables that the cutoff, noise and whole benches leave in the tt folders of a
sign-off run (default build/signoff/kitrac/spec)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kitrac import ladder, measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = {"5mhz": 5e6, "10mhz": 10e6, "20mhz": 20e6}
SIZE = (6.4, 3.6)


def save(figure, axes, title, name):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Response after calibration
# ---------------------------------------------------------------------------
def response(run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for key, nominal in SETTINGS.items():
        table = measure.read_table(run / "cutoff/tt" / f"ac_{key}.dat", ["frequency", "gain_db"], rows=100)
        axes.semilogx(table["frequency"] / 1e6, table["gain_db"], label=f"{key[:-3]} MHz")
        ideal = 20 * np.log10(np.abs(ladder.response(table["frequency"] / nominal)))
        axes.semilogx(table["frequency"] / 1e6, ideal + table["gain_db"][0], "k:", linewidth=0.8)
    axes.set_xlim(0.1, 100)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    save(figure, axes, "Response at tt after calibration, extracted opamps (dotted: ladder)", "response.png")


# ---------------------------------------------------------------------------
# Output noise density
# ---------------------------------------------------------------------------
def noise(run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for key in ("5mhz", "20mhz"):
        table = measure.read_table(run / "noise/tt" / f"noise_{key}.dat", ["frequency", "density"], rows=100)
        axes.loglog(table["frequency"] / 1e6, table["density"] * 1e9, label=f"{key[:-3]} MHz")
    axes.set_xlim(0.01, 100)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.legend(loc="lower left", fontsize=8)
    save(figure, axes, "Differential output noise at tt, .noise estimate, extracted opamps", "noise.png")


# ---------------------------------------------------------------------------
# Calibration in the whole circuit
# ---------------------------------------------------------------------------
def calibration(run):
    table = measure.read_table(run / "whole/tt/whole.dat", ["time", "ramp", "code", "ready"], rows=1000)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    time = table["time"] * 1e6
    top.plot(time, table["ramp"], linewidth=0.6)
    top.set_ylabel("replica ramp (V)")
    bottom.step(time, table["code"], where="post", label="trim code")
    bottom.plot(time, 31 * table["ready"], linewidth=0.8, label="done (high at 31)")
    bottom.set_ylim(-1, 33)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("code")
    bottom.legend(loc="upper left", fontsize=8)
    top.grid(True, linewidth=0.3)
    top.set_title("Calibration at tt, whole circuit on transistors, extracted opamps", fontsize=10)
    save(figure, bottom, "", "calibration.png")


def main(run):
    response(run)
    noise(run)
    calibration(run)
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/kitrac/spec"))
