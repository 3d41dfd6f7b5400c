# ---------------------------------------------------------------------------
# opamp_op.py    drawn opamp's operating point in OA1's position
# ---------------------------------------------------------------------------
import math
import os
import sys

from kitrac import bench
from kitrac.bench import BenchError, printed

# ---------------------------------------------------------------------------
# Bias and integrator values
# ---------------------------------------------------------------------------
# The values are those of the opamp with every unit 1.4 times as wide and
# its current 1.4 times as large; r0 is the 5 MHz bank, divided by the unit
# count. `signoff sim --at opamp_scale=1` gives the values of the opamp
# before that scaling. Each value goes with its power of the scale.
SCALE = 1.4
VALUES = {
    "ibias": (28e-6,          1),
    "r0":    (20e3 / 1.4,    -1),
    "cf":    (2.4e-12 * 1.4,  1),
    "cvg":   (1.14e-12 * 1.4, 1),
}

# cm1g of the open first-stage loop, as fractions of vdd: each side's step,
# then one further, which must leave the current where it was
DRIVES = {"high": (0.75, 1.0), "low": (0.1, 0.0)}
SAME_CURRENT = 0.005
RANGE_SETTING = "5mhz"
FIRST_STAGE = ["o1p", "o1n"]


def values():
    """The table's values at the scale that the run asks for."""
    text = os.environ.get("SIGNOFF_OPAMP_SCALE", "")
    try:
        scale = float(text) if text else SCALE
    except ValueError:
        raise BenchError(f"opamp_scale = {text} is not a number") from None
    if not 0.5 <= scale <= 3:
        raise BenchError(f"opamp_scale = {scale:g} is outside 0.5 to 3")
    return {name: value * (scale / SCALE) ** power for name, (value, power) in VALUES.items()}, scale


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


def control(run, groups):
    lines = [".control", "set num_threads=1"]
    for index, (key, (u1, u2, _)) in enumerate(bench.SETTINGS.items()):
        if index:
            lines += [f"alterparam nu={1 + u1 + 2 * u2}", f"alterparam u1v={u1}", f"alterparam u2v={u2}", "reset"]
        lines += ["op"] + setting_lines(key, groups)
    u1, u2, _ = bench.SETTINGS[RANGE_SETTING]
    lines += [f"alterparam nu={1 + u1 + 2 * u2}", f"alterparam u1v={u1}", f"alterparam u2v={u2}", "alterparam open=1",
              "reset"] + drive_lines(run.vdd)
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
    table, scale = values()
    text = run.netlist.read_text(errors="replace")
    require_nets(text)
    groups = bench.saturation_devices(text)
    params = {"ibias": f"{table['ibias']:.6g}", "r0": f"{table['r0']:.6g}", "cf": f"{table['cf']:.6g}",
              "cvg": f"{table['cvg']:.6g}", "nu": 1, "u1v": 0, "u2v": 0, "open": 0, "drive": 0}
    log = run.simulate("opamp_op", ["opamp_op.cir"], params, [], control(run, groups), levels=[])

    print(f"opamp at scale {scale:g}: ibias {1e6 * table['ibias']:.4g} uA, R0 {table['r0'] / 1e3:.4g} kohm at 5 MHz")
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
