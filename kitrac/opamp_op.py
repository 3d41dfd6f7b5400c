# ---------------------------------------------------------------------------
# opamp_op.py    drawn opamp's operating point in OA1's position
# ---------------------------------------------------------------------------
import math
import os
import sys

from kitrac import bench
from kitrac.bench import BenchError, printed

# ---------------------------------------------------------------------------
# Trim code and integrator values
# ---------------------------------------------------------------------------
# trim codes found by the calibration deck at each corner (CI run of 870ea97)
CODES = {"tt": 15, "slow_cold": 5, "fast_hot": 27}

# r0 is the 5 MHz bank, divided by the unit count
VALUES = {
    "r0":  14.2857e3,
    "cf":  3.36e-12,
    "cvg": 1.596e-12,
}

# cm1g of the open first-stage loop, as fractions of vdd: each side's step,
# then one further, which must leave the current where it was
DRIVES = {"high": (0.75, 1.0), "low": (0.1, 0.0)}
SAME_CURRENT = 0.005
RANGE_SETTING = "5mhz"
FIRST_STAGE = ["o1p", "o1n"]
BIAS = bench.ROOT / "cells" / "gm_bias.spice"


def trim_code():
    """The code of the bias, from `signoff sim --at code=N` or else the corner's in CODES."""
    text = os.environ.get("SIGNOFF_CODE", "")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not text:
        if corner not in CODES:
            raise BenchError(f"no trim code is known at corner {corner or '(unset)'}; give one with --at code=N")
        return CODES[corner], f"at {corner}"
    try:
        code = float(text)
    except ValueError:
        code = math.nan
    if not math.isfinite(code) or code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"code = {text} is not a five-bit code")
    return int(code), f"set by --at at {corner or '(unset)'}"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def setting_lines(key, groups):
    """Common modes, offset and saturation margins at the operating point just found."""
    lines = [f"let first_cm_{key} = (v(xdut.o1p) + v(xdut.o1n))/2 - v(cm)",
             f"let output_offset_{key} = v(outp) - v(outn)",
             f"let input_cm_{key} = (v(vgp) + v(vgn))/2",
             f"print first_cm_{key} output_offset_{key} input_cm_{key}"]
    _, margins = bench.saturation_lines(groups, None, None, [key], instance="xdut")
    return lines + margins


def drive_lines(vdd):
    """Each step of cm1g with the first-stage loop open; the current into cm1."""
    lines = []
    for side, steps in DRIVES.items():
        for index, fraction in enumerate(steps):
            lines += [f"alter vdrive dc = {fraction * vdd:.6g}", "op",
                      f"let cm1_{side}_{index} = i(vhold)", f"print cm1_{side}_{index}"]
    return lines


def setting_params(key):
    """alterparam lines of the unit count and the enables of one setting."""
    u1, u2, _ = bench.SETTINGS[key]
    return [f"alterparam nu={bench.UNITS[key]}", f"alterparam u1v={u1}", f"alterparam u2v={u2}"]


def control(run, groups):
    lines = [".control", "set num_threads=1"]
    for index, key in enumerate(bench.SETTINGS):
        if index:
            lines += setting_params(key) + ["reset"]
        lines += ["op"] + setting_lines(key, groups)
        if not index:
            lines += ["let ibias = i(vib1)", "print ibias"]
    lines += setting_params(RANGE_SETTING) + ["alterparam open=1", "reset"] + drive_lines(run.vdd)
    return lines + ["quit", ".endc"]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def cm1_range(currents):
    """Range of the first-stage common-mode loop in percent, from the
    current into cm1 at each step of DRIVES: {(side, index): amperes}.

    A high cm1g pulls o1 down, so the sense pair takes the whole sense tail
    and the least current reaches cm1; a low one does the opposite. The
    further step of each side must give the same current, or the pair was
    not fully steered."""
    ends = {}
    for side, steps in DRIVES.items():
        found = [currents[side, index] for index in range(len(steps))]
        if not all(math.isfinite(value) and value > 0 for value in found):
            raise BenchError(f"cm1 takes {', '.join(f'{1e6 * value:.4g}' for value in found)} uA with cm1g {side}, "
                             "where the sense path should feed it")
        if max(found) - min(found) > SAME_CURRENT * max(found):
            raise BenchError(f"the sense pair is not steered fully with cm1g {side}: cm1 takes "
                             f"{', '.join(f'{1e6 * value:.4g}' for value in found)} uA at the steps")
        ends[side] = found[-1]
    least, most = ends["high"], ends["low"]
    if not most > least:
        raise BenchError(f"cm1 takes {1e6 * least:.4g} uA with cm1g high and {1e6 * most:.4g} uA with it low; "
                         "the loop must give less with cm1g high")
    return 100 * (most - least) / (most + least), least, most


def largest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def require_nets(text, nets=FIRST_STAGE):
    """The extraction keeps the first-stage nets by name, on its transistors' terminals."""
    _, devices = bench.mos_devices(text)
    joined = {net for device in devices for net in device[1:4]}
    missing = [net for net in nets if net not in joined]
    if missing:
        raise BenchError(f"{bench.DRAWN} has no net {', '.join(missing)}, where the bench reads the first stage")


def opamp_op_bench(run, figures):
    code, source = trim_code()
    text = run.netlist.read_text(errors="replace")
    require_nets(text)
    groups = bench.saturation_devices(text)
    params = {"code": code, "r0": f"{VALUES['r0']:.6g}", "cf": f"{VALUES['cf']:.6g}", "cvg": f"{VALUES['cvg']:.6g}",
              "nu": 1, "u1v": 0, "u2v": 0, "open": 0, "drive": 0}
    log = run.simulate("opamp_op", ["opamp_op.cir"], params, [], control(run, groups), levels=[BIAS])

    ibias = printed(log, "ibias")
    if not ibias > 0:
        raise BenchError(f"the bias gives {1e6 * ibias:.4g} uA into ibias at code {code}")
    print(f"trim code {code} {source}: bias {1e6 * ibias:.4g} uA into ibias, R0 {VALUES['r0'] / 1e3:.4g} kohm at 5 MHz")
    figures["trim_code"] = code
    figures["ibias_ua"] = 1e6 * ibias
    keys = list(bench.SETTINGS)
    for key in keys:
        first = 1e3 * printed(log, f"first_cm_{key}")
        offset = 1e3 * printed(log, f"output_offset_{key}")
        inputs = 1e3 * printed(log, f"input_cm_{key}")
        print(f"{key:6s} first-stage common mode {first:+7.2f} mV from vocm, output offset {offset:+7.2f} mV, "
              f"inputs at {inputs:6.1f} mV")
        figures[f"first_cm_{key}_mv"] = first
        figures[f"output_offset_{key}_mv"] = offset
    figures["first_cm_mv"] = largest([figures[f"first_cm_{key}_mv"] for key in keys])
    figures["output_offset_mv"] = largest([figures[f"output_offset_{key}_mv"] for key in keys])
    figures.update(bench.saturation_report(bench.saturation_margins(log, groups, keys), groups))

    currents = {(side, index): printed(log, f"cm1_{side}_{index}") for side, steps in DRIVES.items()
                for index in range(len(steps))}
    percent, least, most = cm1_range(currents)
    print(f"first-stage common-mode loop at {RANGE_SETTING}: cm1 takes {1e6 * least:.4g} to {1e6 * most:.4g} uA")
    figures["cm1_min_ua"] = 1e6 * least
    figures["cm1_max_ua"] = 1e6 * most
    figures["cm1_range_pct"] = percent


def main():
    return bench.run_bench("opamp_op", opamp_op_bench)


if __name__ == "__main__":
    sys.exit(main())
