# ---------------------------------------------------------------------------
# fit_caps.py    capacitor fit on the filter's model at tt
# ---------------------------------------------------------------------------
"""Takes the model's parameters from the extracted opamp at tt, fits the three
capacitor squares of kitrac_core so that the model's response lies on the
ladder at all three settings, and prints the .param lines (--write puts them
into cells/kitrac_core.spice)."""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kitrac import bench, fit, ladder, measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
EXTRACTED = ROOT / "build" / "pex" / "opamp_core.spice"
LEAVES = ["gm_bias", "rbranch", "trimdrv", "unitdrv", "comparator", "replica_front"]
CORE = ROOT / "cells" / "kitrac_core.spice"

# the code that the calibration finds at tt (ideal code 14.18)
CODE = 15

# 20 MHz resistor of the ladder, a quarter of the 14.29 kohm unit branch
LADDER_R = 3.571e3


class TypicalRun(bench.Run):
    """A run folder at tt with the extracted opamp, outside signoff."""

    def __init__(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        if not EXTRACTED.exists():
            raise bench.BenchError(f"no extracted opamp in {EXTRACTED}; run make layout first")
        self.folder, self.sample, self.vdd = folder, 0, 1.2
        self.header = folder / "header.spice"
        self.header.write_text("\n".join([
            f".lib {KIT}/models/cornerMOSlv.lib mos_tt", f".lib {KIT}/models/cornerRES.lib res_typ",
            f".lib {KIT}/models/cornerCAP.lib cap_typ", ".option reltol=1e-3 method=gear", ".temp 27",
            ".param vdd=1.2"]) + "\n")
        self.netlist = folder / "netlist.spice"
        parts = [EXTRACTED] + [ROOT / "cells" / f"{leaf}.spice" for leaf in LEAVES]
        self.netlist.write_text("".join(part.read_text() for part in parts))
        bench.require_flat(self.netlist)
        (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        os.environ["PDK"] = "ihp-sg13g2"
        os.environ["PDK_ROOT"] = str(KIT.parents[2])


def param_lines(capacitors, rms):
    ladder_values = ladder.capacitors(20e6, LADDER_R)
    first, second, third = (1e12 * value for value in ladder_values)
    lines = ["* Fitted by tools/fit_caps.py on the filter's model at tt and code 15,",
             "* the code that the calibration finds there, with the model's",
             "* parameters from the extracted opamp, all three settings at once",
             f"* ({rms:.3f} dB rms from the ladder). The ladder alone gives {first:.3f},",
             f"* {second:.3f} and {third:.3f} pF for {LADDER_R / 1e3:.3f} kohm."]
    for k, (value, reference) in enumerate(zip(capacitors, ladder_values), 1):
        lines.append(f".param side_c{k} = {fit.side(value) * 1e6:.2f}u    "
                     f"$ {value * 1e12:.3f} pF, {value / reference:.4f} of the ladder")
    return lines


def write_core(lines):
    text = CORE.read_text()
    block = re.search(r"(?ms)^\* Integrating capacitors, cap_cmim squares\n\* -+\n(.*?)^\.param side_c3[^\n]*\n", text)
    if not block:
        raise SystemExit(f"no capacitor block in {CORE}")
    CORE.write_text(text[:block.start(1)] + "\n".join(lines) + "\n" + text[block.end():])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="write the lines into cells/kitrac_core.spice")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "fit")
    args = parser.parse_args()
    try:
        run = TypicalRun(args.folder)
        params, _ = model.block_parameters(run, CODE)
        capacitors, scale, rms = fit.fit_capacitors(run, params, CODE, log=sys.stderr)
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"fit_caps: {error}", file=sys.stderr)
        return 1
    lines = param_lines(capacitors, rms)
    print("\n".join(lines))
    if args.write:
        write_core(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
