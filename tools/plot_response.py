# ---------------------------------------------------------------------------
# plot_response.py    filter response plot from a cutoff bench run
# ---------------------------------------------------------------------------
"""Draws doc/response_tt.png from the AC tables that the cutoff bench leaves
in its run folder (default: the sign-off run's tt folder)."""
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


def main(folder):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for key, nominal in SETTINGS.items():
        table = measure.read_table(folder / f"ac_{key}.dat", ["frequency", "gain_db"], rows=100)
        axes.semilogx(table["frequency"] / 1e6, table["gain_db"], label=f"{key[:-3]} MHz, transistors")
        ideal = 20 * np.log10(np.abs(ladder.response(table["frequency"] / nominal)))
        axes.semilogx(table["frequency"] / 1e6, ideal + table["gain_db"][0], "k:", linewidth=0.8)
    axes.set_xlim(0.5, 100)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Kitrac at tt after calibration, schematic (dotted: ladder)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response_tt.png")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/kitrac/spec/cutoff/tt")
