# ---------------------------------------------------------------------------
# bench.py    command benches: calibrate, then measure the filter
# ---------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from kitrac import cpu, measure

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["opamp", "rbank", "replica", "calpath", "kitrac_core"]
SETTINGS = {"5mhz": (0, 0, 5e6), "10mhz": (1, 0, 10e6), "20mhz": (1, 1, 20e6)}
UNITS = {"5mhz": 1, "10mhz": 2, "20mhz": 4}
OPAMPS = ["xoa1", "xoa2", "xoa3"]
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"no such command|unable to open|undefined parameter|too (few|many) parameters")
PROBE_TOLERANCE_V = 1e-9

# ngspice keeps the source ramp of a transient operating point in the
# analyses after it on the same load of the circuit (a slow_cold sample once
# gave a dead 20 MHz response), so a deck that needed one and ran more than
# one analysis on a load is run again with a reset before each analysis. The
# AC and noise decks switch settings at the unit-enable sources, which the
# rerun sets through their parameters instead.
SOURCE_SWITCH = re.compile(r"(?m)^alter @vu([12])\[dc\] = supply$")
TRANSIENT_OP = "Transient op started"
COUNT_POINTS = re.compile(r"(?im)^([ \t]*)(reset|quit( \d+)?|\.endc)[ \t]*$")

# control lines: analyses, blocks, and the settings that a reset drops
ANALYSIS = re.compile(r"(?i)^\s*(op|ac|dc|tran|noise|tf|pz|sens|disto|pss|sp|run)(\s|$)")
BLOCK_START = re.compile(r"(?i)^\s*(if|while|repeat|dowhile|foreach)(\s|\(|$)")
BLOCK_END = re.compile(r"(?i)^\s*end\s*$")
RESET = re.compile(r"(?i)^\s*reset\s*$")
DROPPED_BY_RESET = re.compile(r"(?i)^\s*(alter|altermod|save|options?)\s")

# the transient operating point of the filter decks (see filter_ac.cir)
OPTRAN = "optran 1 1 1 10n 4u 1u"
PROBE_LINES = ["let probe_v = @n.xcore.xcal.xbias.xmp1.nsg13_lv_pmos[delvto]"
               " + @n.xcore.xcal.xcmp.xclkn.nsg13_lv_nmos[delvto]", "print probe_v"]


class BenchError(Exception):
    """A simulation failed or its results cannot be read."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def level_paths(skip=None):
    """The level files of cells/, less skip, which a bench builds itself."""
    return [ROOT / "cells" / (level + ".spice") for level in LEVELS if level != skip]


class Run:
    """One bench run in the folder that signoff gives, at its corner and seed."""

    count = 0

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run the bench through signoff") from None
        self.sample = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(self.vdd):
            raise BenchError("SIGNOFF_VDD is not set")
        require_flat(self.netlist)

    def root(self):
        """The project's root as seen from the run folder, through a link named root.

        ngspice turns a netlist's strings to lower case, so the d_cosim image
        under an absolute path with capitals would not be found; ngspice runs
        in the run folder, where the link's lower-case name reaches it."""
        link = self.folder / "root"
        if link.is_symlink() and link.resolve() != ROOT.resolve():
            link.unlink()
        if not link.is_symlink():
            link.symlink_to(ROOT, target_is_directory=True)
        return link.name

    def deck(self, name, parts, params, control=(), levels=None, nodesets=None, resets=False):
        lines = [f"* {name} at {os.environ.get('SIGNOFF_CORNER', '?')}",
                 f".include {self.header}", f".include {self.netlist}"]
        levels = level_paths() if levels is None else levels
        lines += [f".include {level}" for level in levels]
        if nodesets:
            lines.append(f".include {nodesets}")
        lines += [f".param {key} = {value}" for key, value in params.items()]
        for part in parts:
            text = (ROOT / "benches" / part).read_text()
            if part.endswith(".sp"):
                text = text.split("\n", 1)[1]
            text = re.sub(r"(?im)^\.(include \$ROOT/cells/\S+|end)\s*$", "", text)
            if resets:
                text = SOURCE_SWITCH.sub(r"alterparam u\1v=1\nreset", text)
            lines.append(text.replace("$ROOT", self.root()))
        lines += control
        lines.append(".end")
        text = "\n".join(lines)
        if resets:
            text = reset_each_analysis(text, name)

        # reset zeroes the iteration counter, so it is read before each reset and at the end
        text = COUNT_POINTS.sub(r"\1rusage totiter\n\g<0>", text)
        path = self.folder / f"{name}.sp"
        path.write_text(text + "\n")
        return path

    def simulate(self, name, parts, params, outputs, control=(), levels=None, nodesets=None, resets=False):
        """Run one deck and add its count; fail on any ngspice error or a missing output file."""
        deck = self.deck(name, parts, params, control, levels, nodesets, resets)
        log = self.folder / f"{name}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        # line-buffered, so that no message on stderr splits a printed line
        with open(log, "w") as handle:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise BenchError(f"ngspice exited {done.returncode} on {deck.name}; see {log}")
        found = LOG_ERRORS.search(text)
        if found:
            raise BenchError(f"{deck.name}: '{found.group(0).strip()}' in {log}")
        for output in outputs:
            if not (self.folder / output).exists():
                raise BenchError(f"{deck.name} wrote no {output}")
        try:
            self.count += cpu.deck_count(deck, text, log)
        except cpu.CountError as error:
            raise BenchError(str(error)) from None
        if TRANSIENT_OP in text and shared_loads(deck.read_text()):
            if resets:
                raise BenchError(f"{deck.name} still runs analyses after a transient operating point without a reset")
            return self.simulate(f"{name}_reset", parts, params, outputs, control, levels, nodesets, True)
        return text


def control_lines(text):
    """Numbered lines of the control blocks of a deck."""
    inside = False
    for number, line in enumerate(text.split("\n")):
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            yield number, line


def shared_loads(text):
    """Analyses that run on a load of the circuit after another analysis,
    with no reset between them, as line numbers of the deck."""
    shared, first = [], True
    for number, line in control_lines(text):
        if RESET.match(line):
            first = True
        elif ANALYSIS.match(line):
            if not first:
                shared.append(number)
            first = False
    return shared


def reset_each_analysis(text, name):
    """The deck with a reset before every analysis that shares a load.

    A reset also drops the alter, save and option commands given since the
    last load, so they are given again after each added reset. Neither can be
    done inside an if or loop block, which runs an unknown number of times, so
    such a deck fails."""
    lines = text.split("\n")
    shared = set(shared_loads(text))
    given, depth, added, continued = [], 0, {}, False
    for number, line in control_lines(text):
        if number in shared:
            if depth or any(inside for _, inside in given):
                raise BenchError(f"{name}: '{line.strip()}' shares a load with an earlier analysis, and an if or "
                                 "loop block stops a reset before it; the deck must reset before each analysis "
                                 "itself to run after a transient operating point")
            added[number] = ["reset"] + [command for command, _ in given]
        if continued and line.lstrip().startswith("+"):
            given[-1] = (given[-1][0] + "\n" + line, given[-1][1])
            continue
        continued = False
        if BLOCK_START.match(line):
            depth += 1
        elif BLOCK_END.match(line):
            depth -= 1
        elif RESET.match(line):
            given = []
        elif DROPPED_BY_RESET.match(line):
            given.append((line.strip(), depth > 0))
            continued = True
    return "\n".join(part for number, line in enumerate(lines) for part in added.get(number, []) + [line])


DRAWN = "opamp_core"


def require_flat(netlist, cell=DRAWN):
    """The netlist must hold cell as a flat extraction: none of the
    subcircuits that it defines may be instantiated inside cell."""
    text = netlist.read_text(errors="replace")
    defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))
    body = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b", text)
    if not body:
        raise BenchError(f"{netlist.name} holds no {cell}")
    lines = re.sub(r"\n\+", " ", body.group(0)).splitlines()[1:-1]
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1].lower() in {name.lower() for name in defined}:
            raise BenchError(f"{netlist.name} holds the schematic of {cell} ({words[0]} is a {words[-1]}), not its extraction")
    if not any(line.split()[0][0] in "cC" for line in lines if line.split()):
        raise BenchError(f"{cell} in {netlist.name} has no parasitic capacitance")


def finite(word, name):
    """word as a finite number, the value of name."""
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"{name} = {word} is not a number")
    return value


def printed(text, name):
    """A value that a deck printed as 'name = number'; exactly one must be present."""
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise BenchError(f"{len(values)} values of {name} in the log, one expected")
    return finite(values[0], name)


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------
def operating_point(path):
    """Node voltages of an ASCII raw file written after op; inner nodes of
    the kit's devices (named with #) are left out."""
    try:
        head, values = path.read_text(errors="replace").split("Values:\n", 1)
    except (OSError, ValueError):
        raise BenchError(f"{path.name} is not an operating point file") from None
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t(\S+)\s*$", head)
    try:
        numbers = [float(word) for word in values.split()[1:]]
    except ValueError:
        raise BenchError(f"{path.name} holds a value that is not a number") from None
    if not names or len(numbers) != len(names):
        raise BenchError(f"{path.name} holds {len(numbers)} values for {len(names)} names")
    voltages = {}
    for (name, kind), value in zip(names, numbers):
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and node and "#" not in name:
            voltages[node[1]] = value
    return voltages


def nodeset_lines(cases):
    """One .nodeset line a node; each value picks its case by the condition
    on the deck's parameters, and the last case takes the rest."""
    conditions = [condition for condition, _ in cases]
    points = [point for _, point in cases]
    lines = []
    for node in sorted(set.intersection(*(set(point) for point in points))):
        value = f"{points[-1][node]:.7g}"
        for condition, point in zip(conditions[-2::-1], points[-2::-1]):
            value = f"({condition} ? {point[node]:.7g} : {value})"
        lines.append(f".nodeset v({node})={{{value}}}")
    return lines


def nodesets(run, name, parts, params, cases, levels=None, netlist=()):
    """Operating point of each case from scratch, written as nodesets.

    ngspice finds every operating point from scratch, about 400 Newton
    iterations for the filter with its four opamps, and a bench runs dozens.
    From these nodesets one takes about five. cases is a list of (condition,
    setup lines) in the order of nodeset_lines."""
    control = list(netlist) + [".control", "set num_threads=1", OPTRAN, "set filetype=ascii"]
    outputs = [f"{name}_{index}.raw" for index in range(len(cases))]
    for (_, setup), output in zip(cases, outputs):
        control += list(setup) + ["op", f"write {output}"]
    run.simulate(name, parts, params, outputs, control + ["quit", ".endc"], levels)
    points = [(condition, operating_point(run.folder / output)) for (condition, _), output in zip(cases, outputs)]
    path = run.folder / f"{name}.cir"
    path.write_text("\n".join(nodeset_lines(points)) + "\n")
    return path


def setting_cases(keys):
    """The filter's settings as nodeset cases, told apart by u1v and u2v."""
    conditions = {"20mhz": "u2v > 0.5", "10mhz": "u1v > 0.5", "5mhz": "u1v < 0.5"}
    return [(conditions[key], [f"alterparam u1v={SETTINGS[key][0]}", f"alterparam u2v={SETTINGS[key][1]}", "reset"])
            for key in sorted(keys, key=lambda key: -SETTINGS[key][2])]


def filter_nodesets(run, code, keys=tuple(SETTINGS), levels=None, name="filter_op"):
    return nodesets(run, name, ["filter_fixture.cir"], fixture_params(code), setting_cases(keys), levels)


def fixture_params(code, u1=0, u2=0, amp=0, tone=1e6):
    return {"code": code, "u1v": u1, "u2v": u2, "amp": amp, "tone": tone}


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------
# each case's supply, enable and logic, then the figures that they share
CALIBRATION_PARTS = ["calibration.sp", "calibration_figures.cir"]
RAMP_PARTS = ["calibration_ramp.sp", "calibration_figures.cir"]
CALIBRATION_FIGURES = ["done_us", "bias_first_pct", "bias_settle_us", "window_ns", "window_last_ns", "rep_min_v", "rep_max_v", "ramp_lo_v", "ramp_hi_v",
                       "drift_mv", "ideal_code"]


# kitrac_cal waits 40 clocks of 25 ns after en before the first trial bit
SEARCH_WAIT_US = 1.0


def calibrate(run, figures=None):
    """Run the calibration deck; returns the trim code and the probe voltage.

    With figures, the deck's own figures are added to them."""
    text = run.simulate("calibration", CALIBRATION_PARTS, {}, [])
    code = printed(text, "trim_code")
    if code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"trim code {code} is not a five-bit code")
    if not 0 < printed(text, "done_us") < 10:
        raise BenchError("done did not rise within 10 us in the calibration deck")

    # The search starts on a bias that has settled within half the wait.
    settle = printed(text, "bias_settle_us")
    if not 0 < settle <= SEARCH_WAIT_US / 2:
        raise BenchError(f"the replica bias settles {settle:.3g} us after en, "
                         f"more than half the {SEARCH_WAIT_US:g} us wait before the search")
    if figures is not None:
        figures.update({f"cal_{name}": printed(text, name) for name in CALIBRATION_FIGURES})
    return int(code), printed(text, "probe_v")


def check_probe(calibration_probe, filter_text):
    """The calibration path draws the same mismatch in both decks, seen on the
    threshold shifts of its first and last transistors."""
    probe = printed(filter_text, "probe_v")
    if abs(probe - calibration_probe) > PROBE_TOLERANCE_V:
        raise BenchError(f"mismatch draws differ between decks: {calibration_probe:.6g} V against {probe:.6g} V")


def calibration_bench(run, figures):
    code, _ = calibrate(run, figures)
    figures["trim_code"] = code
    figures["code_error_steps"] = code - figures["cal_ideal_code"]


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
def responses(run, code, name):
    text = run.simulate(name, ["filter_fixture.cir", "filter_ac.cir"], fixture_params(code),
                        [f"ac_{key}.dat" for key in SETTINGS])
    tables = {key: measure.read_table(run.folder / f"ac_{key}.dat", ["frequency", "gain_db"], rows=100)
              for key in SETTINGS}
    return text, tables


def cutoff_bench(run, figures):
    code, probe = calibrate(run, figures)
    text, tables = responses(run, code, "filter_ac")
    check_probe(probe, text)
    figures["trim_code"] = code
    half = []
    for key, (_, _, nominal) in SETTINGS.items():
        table = tables[key]
        found = measure.cutoff(table["frequency"], table["gain_db"])
        figures[f"error_{key}_pct"] = 100 * (found / nominal - 1)
        half.append(measure.gain_at(table["frequency"], table["gain_db"], nominal / 2))
    figures["gain_spread_db"] = measure.spread(half)

    # A mismatch sample is judged on the trimmed errors alone.
    if run.sample:
        return
    _, untrimmed = responses(run, 16, "filter_ac_code16")
    errors = [100 * (measure.cutoff(table["frequency"], table["gain_db"]) / SETTINGS[key][2] - 1)
              for key, table in untrimmed.items()]
    figures["untrimmed_error_pct"] = measure.largest_error(errors)


NOISE_SETTINGS = ("5mhz", "10mhz", "20mhz")
NOISE_LOW = 1e4

# the sum of the generators may differ from ngspice's total by rounding only
NOISE_SUM_TOLERANCE = 1e-6


def noise_group(device, generators):
    """Noise group of a device: every device of an opamp is an opamp's, the
    other resistors (kit rppd, series resistance of the MIM model, source and
    load) are resistors, and the rest (switches, drivers, bias and calibration
    transistors) is other."""
    path = device[2:] if device[1:2] == "." else device
    if any(path.startswith(f"xcore.{name}.") for name in OPAMPS) or path.startswith(f"{REPLICA}.xamp."):
        return "opamp"
    if device[0] == "r" or "body thermal noise" in generators:
        return "resistor"
    return "other"


def noise_shares(path):
    """Share in percent of each group in the integrated output noise power of
    a noise2 plot."""
    devices, total = measure.device_noise(measure.read_point(path))
    powers = dict.fromkeys(("opamp", "resistor", "other"), 0.0)
    for device, (power, generators) in devices.items():
        powers[noise_group(device, generators)] += power
    summed = sum(powers.values())
    if not total > 0 or abs(summed / total - 1) > NOISE_SUM_TOLERANCE:
        raise BenchError(f"{path.name}: the noise generators sum to {summed:.6g} V^2, "
                         f"ngspice's total is {total:.6g} V^2")
    return {group: 100 * power / summed for group, power in powers.items()}


def noise_bench(run, figures):
    code, probe = calibrate(run)
    outputs = [f"noise_{key}.dat" for key in NOISE_SETTINGS] + [f"noise_parts_{key}.raw" for key in NOISE_SETTINGS]
    text = run.simulate("filter_noise", ["filter_fixture.cir", "filter_noise.cir"], fixture_params(code), outputs)
    check_probe(probe, text)
    figures["trim_code"] = code
    for key in NOISE_SETTINGS:
        table = measure.read_table(run.folder / f"noise_{key}.dat", ["frequency", "density"], rows=100)
        band = 2 * SETTINGS[key][2]
        figures[f"output_{key}_uv"] = 1e6 * measure.integrated_noise(table["frequency"], table["density"],
                                                                     NOISE_LOW, band)
        shares = noise_shares(run.folder / f"noise_parts_{key}.raw")
        figures.update({f"{group}_share_{key}_pct": share for group, share in shares.items()})


HD3_PERIODS = 4
HD3_OUTPUT_PEAK = 0.4
HD3_SWING_TOLERANCE = 0.01


def tone_gains(run, code, probe, tones, points):
    """Small-signal differential gain of each setting at its tone."""
    control = [".control", "set num_threads=1", OPTRAN, "op"] + PROBE_LINES
    for key, tone in tones.items():
        u1, u2, _ = SETTINGS[key]
        control += [f"alterparam u1v={u1}", f"alterparam u2v={u2}", "reset", f"ac lin 1 {tone:g} {tone:g}",
                    f"let gain_{key} = mag(v(outp) - v(outn))", f"print gain_{key}"]
    text = run.simulate("filter_gain", ["filter_fixture.cir"], fixture_params(code), [], control + ["quit", ".endc"],
                        nodesets=points)
    check_probe(probe, text)
    return {key: printed(text, f"gain_{key}") for key in tones}


def hd3_bench(run, figures):
    """HD3 at 0.8 Vppd out. The input comes from the small-signal gain at the
    tone, and a second run corrects it if the output misses by over 1 %. The
    bench fails if the second run misses too.

    The floor check sets hd3_reltol and hd3_swing (a fraction of 0.8 Vppd)
    through `signoff sim --at`, which reach the bench as SIGNOFF_HD3_*."""
    settings = {}
    for name, default in (("reltol", None), ("swing", 1.0)):
        text = os.environ.get(f"SIGNOFF_HD3_{name.upper()}", "")
        try:
            settings[name] = float(text) if text else default
        except ValueError:
            raise BenchError(f"hd3_{name} = {text} is not a number") from None
    if settings["reltol"] is not None and not 0 < settings["reltol"] < 1e-2:
        raise BenchError(f"hd3_reltol = {settings['reltol']:g} is outside 0 to 1e-2")
    if not 0.1 <= settings["swing"] <= 1:
        raise BenchError(f"hd3_swing = {settings['swing']:g} is outside 0.1 to 1")
    options = [f".options reltol={settings['reltol']:g}"] if settings["reltol"] else []
    peak = HD3_OUTPUT_PEAK * settings["swing"]

    code, probe = calibrate(run)
    figures["trim_code"] = code
    tones = {key: SETTINGS[key][2] / 3 for key in ("5mhz", "20mhz")}
    points = filter_nodesets(run, code, tones)
    gains = tone_gains(run, code, probe, tones, points)
    for key, tone in tones.items():
        u1, u2, _ = SETTINGS[key]
        amp = peak / gains[key]
        for attempt in range(2):
            text = run.simulate(f"filter_hd3_{key}_{attempt}", ["filter_fixture.cir", "filter_hd3.cir"],
                                fixture_params(code, u1, u2, amp, tone), ["hd3.dat"], options, nodesets=points)
            check_probe(probe, text)
            table = measure.read_table(run.folder / "hd3.dat", ["time", "out"], rows=400)
            last = table["out"][-64 * HD3_PERIODS:]
            swing = float(last.max() - last.min())
            if abs(swing / (2 * peak) - 1) <= HD3_SWING_TOLERANCE:
                break
            amp *= 2 * peak / swing
        if abs(swing / (2 * peak) - 1) > HD3_SWING_TOLERANCE:
            raise BenchError(f"{key}: the output swings {swing:.4g} Vppd after two runs, {2 * peak:.4g} Vppd asked")
        figures[f"hd3_{key}_dbc"] = measure.hd3(table["time"], table["out"], tone, HD3_PERIODS)
        figures[f"out_{key}_vppd"] = swing


# done rises near 3.15 us; the window starts 0.55 us later and holds 1.2
# periods of the 2 MHz tone, which the least-squares fit of both tones takes
WHOLE_STOP_US = 4.3
WHOLE_WINDOW_US = 0.6
WHOLE_TONES = [2e6, 20e6]
WHOLE_AMP = 0.1
WHOLE_CONTROL = """.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(en) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(xcore.tn0) v(xcore.tn1) v(xcore.tn2)
+ v(xcore.tn3) v(xcore.tn4) v(sp) v(sn) v(outp) v(outn) i(vsup) v(xcore.xcal.rampp) v(xcore.xcal.rampn)
tran 0.5n {stop}u 0 1n
let half = {vdd} / 2
meas tran t_en when v(en)=half rise=1
meas tran t_done when v(done)=half rise=1
let done_us = (t_done - t_en) * 1e6
print done_us
meas tran supply_a avg i(vsup) from={quiet}u to={stop}u
let supply_ma = -supply_a * 1e3
print supply_ma
let last = length(time) - 1
let trim_code = 16*(v(t4)[last] gt half) + 8*(v(t3)[last] gt half) + 4*(v(t2)[last] gt half) + 2*(v(t1)[last] gt half) + (v(t0)[last] gt half)
let bank_code = 16*(v(xcore.tn4)[last] lt half) + 8*(v(xcore.tn3)[last] lt half) + 4*(v(xcore.tn2)[last] lt half) + 2*(v(xcore.tn1)[last] lt half) + (v(xcore.tn0)[last] lt half)
print trim_code bank_code
linearize
let input = v(sp) - v(sn)
let output = v(outp) - v(outn)
let ramp = v(xcore.xcal.rampp) - v(xcore.xcal.rampn)
let code = 16*(v(t4) gt {half}) + 8*(v(t3) gt {half}) + 4*(v(t2) gt {half}) + 2*(v(t1) gt {half}) + (v(t0) gt {half})
let ready = v(done) gt {half}
wrdata whole.dat input output ramp code ready
quit
.endc"""


# bank switches nearest each virtual ground, where the source sits highest
WHOLE_BANKS = ["xrin_p", "xrd_p", "xr21_p", "xr12_p", "xr32_p", "xr23_p"]
WHOLE_SWITCHES = [f"{bank}.{branch}.{switch}" for bank in WHOLE_BANKS for branch in ("xu0", "xu2a")
                  for switch in ("xen", "xsw0", "xsw1", "xsw2", "xsw3", "xsw4")]


def overdrive_lines(quiet, stop):
    """Least gate overdrive of the closed bank switches over the last window."""
    lines = ["let switch_od_min_v = 10"]
    for switch in WHOLE_SWITCHES:
        device = f"@n.xcore.{switch}.nsg13_lv_nmos"
        lines += [f"let od = {device}[vgs] - {device}[vth]",
                  f"meas tran od_least min od from={quiet}u to={stop}u",
                  f"if {device}[vgs][length(od) - 1] > 0.3",
                  "  let switch_od_min_v = (switch_od_min_v + od_least - abs(switch_od_min_v - od_least))/2",
                  "end"]
    return lines + ["print switch_od_min_v"]


def whole_bench(run, figures):
    quiet = WHOLE_STOP_US - WHOLE_WINDOW_US
    control = WHOLE_CONTROL.format(stop=WHOLE_STOP_US, quiet=quiet, vdd=run.vdd, half=run.vdd / 2).split("\n")
    saves = " ".join(f"@n.xcore.{switch}.nsg13_lv_nmos[{name}]" for switch in WHOLE_SWITCHES for name in ("vgs", "vth"))
    groups = saturation_devices(run.netlist.read_text(errors="replace"))
    margin_saves, margin_lines = saturation_lines(groups, quiet, WHOLE_STOP_US)
    control.insert(control.index("linearize"), "\n".join(overdrive_lines(quiet, WHOLE_STOP_US) + margin_lines))
    control.insert(control.index("tran 0.5n {stop}u 0 1n".format(stop=WHOLE_STOP_US)), f"save {saves}\n{margin_saves}")
    text = run.simulate("whole", ["whole.cir"], {"amp": WHOLE_AMP}, ["whole.dat"], control)
    trim, bank = printed(text, "trim_code"), printed(text, "bank_code")
    if trim != bank:
        raise BenchError(f"the banks hold trim code {bank:g} while trim[4:0] is {trim:g}")
    table = measure.read_table(run.folder / "whole.dat", ["time", "input", "output"], rows=1000)
    window = table["time"] >= table["time"][-1] - WHOLE_WINDOW_US * 1e-6
    time = table["time"][window]
    source = measure.tone_phasors(time, table["input"][window], WHOLE_TONES)
    output = measure.tone_phasors(time, table["output"][window], WHOLE_TONES)
    passband, edge = (abs(out / src) for out, src in zip(output, source))
    figures["cutoff_gain_db"] = 20 * math.log10(edge / passband)
    figures["passband_gain_db"] = 20 * math.log10(passband)
    figures["supply_ma"] = printed(text, "supply_ma")
    figures["done_us"] = printed(text, "done_us")
    figures["switch_od_min_v"] = printed(text, "switch_od_min_v")
    figures["trim_code"] = trim

    figures.update(saturation_report(saturation_margins(text, groups), groups))

    # en released at the start of the supply ramp, once a corner
    before = run.count
    ramp_calibration(run, figures)
    figures["ramp_count"] = run.count - before
    figures["ramp_code_shift"] = figures["ramp_trim_code"] - trim


# ---------------------------------------------------------------------------
# Saturation margins of the opamps in the filter
# ---------------------------------------------------------------------------
# The extraction renumbers its devices and renames most nets, so they are
# picked by how they are joined to the cell's ports. A tail is a PMOS from
# vdd whose gate line a tail switch joins to ibias, a load an NMOS to vss
# whose gate line a load switch joins to cm1g or cm2g (or the loop's own
# line, cm1 or cm2), and a cascode an NMOS on the drain of a first-stage load.
# The cascode whose drain is cm1 only holds the cm1 diode's drain near the
# loads' drains and runs in triode at fast_hot by design, so it is printed
# as a group of its own.
SATURATION_GROUPS = {"tail": "tail", "first_load": "first-stage load", "first_cascode": "first-stage cascode",
                     "second_load": "second-stage load", "diode_cascode": "cm1 diode cascode"}
SATURATION_PORTS = ["vdd", "vss", "ibias", "cm1", "cm1g", "cm2", "cm2g"]
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# a device that carries less at the end of the run is off in this setting
ON_CURRENT_A = 1e-6


def mos_devices(text, cell=DRAWN):
    """Ports of cell and its transistors as (name, drain, gate, source, type)."""
    body = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b", text)
    if not body:
        raise BenchError(f"the netlist holds no {cell}")
    lines = re.sub(r"\n\+", " ", body.group(0)).splitlines()
    ports = [port.lower() for port in lines[0].split()[2:]]
    devices = []
    for line in lines[1:-1]:
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) >= 6 and words[0][0] == "x" and words[-1] in MOS:
            devices.append((words[0], words[1], words[2], words[3], MOS[words[-1]]))
    return ports, devices


def saturation_devices(text, cell=DRAWN):
    """{group: [(device, type, drain, source)]} of the tails, loads and
    cascodes of cell; fails when a port or a group is missing."""
    ports, devices = mos_devices(text, cell)
    missing = [port for port in SATURATION_PORTS if port not in ports]
    if missing:
        raise BenchError(f"{cell} has no port {', '.join(missing)}")

    def switched(port):
        lines = {port}
        for _, drain, _, source, kind in devices:
            if kind == "n" and port in (drain, source) and drain != source:
                lines.add(source if drain == port else drain)
        return lines

    def from_rail(rail, kind, gates):
        return [device for device in devices
                if device[4] == kind and device[2] in gates and rail in (device[1], device[3]) and device[1] != device[3]]

    found = {"tail": from_rail("vdd", "p", switched("ibias") - {"ibias"}),
             "first_load": from_rail("vss", "n", switched("cm1g") | {"cm1"}),
             "second_load": from_rail("vss", "n", switched("cm2g") | {"cm2"})}
    lower = {drain if source == "vss" else source for _, drain, _, source, _ in found["first_load"]}
    cascodes = [device for device in devices
                if device[4] == "n" and lower & {device[1], device[3]} and "vss" not in (device[1], device[3])]
    found["diode_cascode"] = [device for device in cascodes if "cm1" in (device[1], device[3])]
    found["first_cascode"] = [device for device in cascodes if device not in found["diode_cascode"]]
    empty = [SATURATION_GROUPS[group] for group in SATURATION_GROUPS if not found[group]]
    if empty:
        raise BenchError(f"no {', '.join(empty)} found in {cell}")
    return {group: [(name, kind, drain, source) for name, drain, _, source, kind in found[group]]
            for group in SATURATION_GROUPS}


def saturation_lines(groups, start_us, stop_us, opamps=OPAMPS, instance="xcore.{opamp}.xcore"):
    """save line and control lines that print, for every picked device of
    each opamp, its least Vds - Vdsat from start to stop and its current at
    the end. Each measure has its own name, because a failed one would keep
    the value of the one before.

    instance is the path of the cell in the deck, with {opamp} standing for
    each name of opamps. Without start_us the lines read the operating point
    that the deck has just found, and each name of opamps only tags it."""
    devices = sorted({device[:2] for found in groups.values() for device in found})
    saves, lines = [], []
    for opamp in opamps:
        for name, kind in devices:
            device = f"@n.{instance.format(opamp=opamp)}.{name}.nsg13_lv_{kind}mos"
            tag = f"{opamp}_{name}"
            saves += [f"{device}[{value}]" for value in ("vds", "vdss", "ids")]
            if start_us is None:
                lines += [f"let margin_{tag} = {device}[vds] - {device}[vdss]", f"let current_{tag} = {device}[ids]"]
            else:
                lines += [f"let vds_vdsat = {device}[vds] - {device}[vdss]",
                          f"meas tran least_{tag} min vds_vdsat from={start_us:g}u to={stop_us:g}u",
                          f"let margin_{tag} = least_{tag}",
                          f"let current_{tag} = {device}[ids][length(vds_vdsat) - 1]"]
            lines.append(f"print margin_{tag} current_{tag}")
    save = "save " + "\n+ ".join(" ".join(saves[index:index + 6]) for index in range(0, len(saves), 6))
    return save, lines


def saturation_margins(text, groups, opamps=OPAMPS):
    """{(group, opamp): (least Vds - Vdsat in V, device)} over the devices
    that carry current at the end; fails when a group carries none."""
    least = {}
    for group, found in groups.items():
        for opamp in opamps:
            margins = [(printed(text, f"margin_{opamp}_{name}"), name) for name, *_ in found
                       if abs(printed(text, f"current_{opamp}_{name}")) > ON_CURRENT_A]
            if margins:
                least[group, opamp] = min(margins)
        if not any(key[0] == group for key in least):
            raise BenchError(f"no {SATURATION_GROUPS[group]} of {', '.join(opamps)} carries current")
    return least


def saturation_report(least, groups):
    """One printed line a group and opamp, and the least margin of each group as figures."""
    nets = {name: f"{drain}-{source}" for found in groups.values() for name, _, drain, source in found}
    figures = {}
    for (group, opamp), (margin, name) in sorted(least.items()):
        print(f"saturation margin  {SATURATION_GROUPS[group]:20s} {opamp}  {name:6s} {nets[name]:28s} {1e3 * margin:7.1f} mV")
        key = f"{group}_margin_mv"
        figures[key] = min(figures.get(key, math.inf), 1e3 * margin)
    return figures


# ---------------------------------------------------------------------------
# Calibration with en released at the start of a supply ramp
# ---------------------------------------------------------------------------
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RAMP_BUFFERS = ["sg13g2_buf_1"]
RAMP_US = 1.0
RAMP_FIRST_PCT = 1.0
RAMP_FIGURES = ["trim_code", "bias_first_pct", "bias_settle_us", "first_trial_us", "done_us"]

# the deck ends at 3.25 us and reads the code at 3.22 us
RAMP_STOP_US = 3.2


def standard_cells(run, names):
    """The kit's standard cells, copied into the run folder, where the
    count of the deck reads their transistors."""
    path = Path(os.environ.get("PDK_ROOT", "")) / STANDARD_CELLS
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise BenchError(f"the kit's standard cells are not at {path}")
    text = path.read_text(errors="replace")
    bodies = []
    for name in names:
        body = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", text)
        if not body:
            raise BenchError(f"{path.name} holds no {name}")
        bodies.append(body.group(0))
    copy = run.folder / "standard_cells.spice"
    copy.write_text("\n\n".join(bodies) + "\n")
    return copy


def ramp_length():
    """Supply ramp in us, 1 us unless set by `signoff sim --at ramp_us=...`."""
    text = os.environ.get("SIGNOFF_RAMP_US", "")
    try:
        ramp = float(text) if text else RAMP_US
    except ValueError:
        raise BenchError(f"ramp_us = {text} is not a number") from None
    if not 0.1 <= ramp <= 3:
        raise BenchError(f"ramp_us = {ramp:g} is outside 0.1 to 3")
    return ramp


def ramp_failures(settle_us, first_trial_us, first_pct):
    """What the ramp case misses: the bias must be within 1 % before the
    first trial ramp starts, and the first ramp's bias within 1 % of the last's."""
    failures = []
    if not settle_us < first_trial_us:
        failures.append(f"the bias settles at {settle_us:.3f} us, after the first trial ramp starts at {first_trial_us:.3f} us")
    if not abs(first_pct) <= RAMP_FIRST_PCT:
        failures.append(f"the bias during the first trial ramp is {first_pct:+.2f} % off the last")
    return failures


def ramp_calibration(run, figures):
    """The calibration deck with en released as the supply ramps from 0; adds
    its figures as ramp_* and fails on ramp_failures."""
    ramp = ramp_length()
    levels = level_paths() + [standard_cells(run, RAMP_BUFFERS)]
    text = run.simulate("calibration_ramp", RAMP_PARTS, {"ramp": f"{ramp:g}u"}, [], levels=levels)
    values = {name: printed(text, name) for name in RAMP_FIGURES}
    code = values["trim_code"]
    if code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"trim code {code:g} of the ramp case is not a five-bit code")
    if not 0 < values["done_us"] < RAMP_STOP_US:
        raise BenchError(f"done did not rise within {RAMP_STOP_US:g} us with en released at the start of a {ramp:g} us ramp")
    failures = ramp_failures(values["bias_settle_us"], values["first_trial_us"], values["bias_first_pct"])
    if failures:
        raise BenchError(f"en released at the start of a {ramp:g} us supply ramp (trim code {code:g}): " + "; ".join(failures))
    figures["ramp_us"] = ramp
    figures.update({f"ramp_{name}": value for name, value in values.items()})


LOOPS = ["diff", "cm1", "cm2"]
LOOP_BREAKS = """
* {name}: differential loop broken at the inputs, common-mode loops at the load gates
{name} {ip}_b {in_}_b {rest} {name}_c1 {name}_c1g {name}_c2 {name}_c2g opamp_core
v{name}_dp {ip}_b {ip} dc 0 ac 0
v{name}_dn {in_}_b {in_} dc 0 ac 0 180
i{name}_dp 0 {ip}_b dc 0 ac 0
i{name}_dn 0 {in_}_b dc 0 ac 0 180
v{name}_c1 {name}_c1g {name}_c1 dc 0 ac 0
i{name}_c1 0 {name}_c1g dc 0 ac 0
v{name}_c2 {name}_c2g {name}_c2 dc 0 ac 0
i{name}_c2 0 {name}_c2g dc 0 ac 0
"""
LOOP_SOURCES = {"diff": ["dp", "dn"], "cm1": ["c1"], "cm2": ["c2"]}
LOOP_RATIO = {
    "diff": ("-(v(xcore.{ip}) - v(xcore.{in_}))/(v(xcore.{ip}_b) - v(xcore.{in_}_b))",
             "(i(v.xcore.v{name}_dn) - i(v.xcore.v{name}_dp))/2"),
    "cm1": ("-v(xcore.{name}_c1)/v(xcore.{name}_c1g)", "i(v.xcore.v{name}_c1)"),
    "cm2": ("-v(xcore.{name}_c2)/v(xcore.{name}_c2g)", "i(v.xcore.v{name}_c2)"),
}


def loop_core(run):
    """kitrac_core with every opamp opened for double injection."""
    text = (ROOT / "cells" / "kitrac_core.spice").read_text()
    ports = {}
    for name in OPAMPS:
        line = re.search(rf"(?m)^{name}\s+(\S+)\s+(\S+)\s+(.*?)\s+opamp\s*$", text)
        if not line:
            raise BenchError(f"no opamp {name} in kitrac_core")
        ports[name] = {"name": name, "ip": line[1], "in_": line[2], "rest": line[3]}
        text = text.replace(line[0], LOOP_BREAKS.format(**ports[name]))
    path = run.folder / "kitrac_core_loops.spice"
    path.write_text(text)
    return path, ports


def loop_lines(prefix, name, ports, tag, start="1k"):
    """Double injection of each loop of one opamp, written to loop_TAG_LOOP.dat."""
    lines = []
    for loop in LOOPS:
        sources = [f"{name}_{end}" for end in LOOP_SOURCES[loop]]
        for injection in ("v", "i"):
            for source in sources:
                other = "i" if injection == "v" else "v"
                lines.append(f"alter @{injection}.{prefix}.{injection}{source}[acmag] = 1")
                lines.append(f"alter @{other}.{prefix}.{other}{source}[acmag] = 0")
            lines += [f"ac dec 30 {start} 20g", f"set run_{injection} = $curplot"]
        voltage, current = LOOP_RATIO[loop]
        voltage = voltage.replace("xcore.", prefix + ".").format(**ports).replace("v(", "{$run_v}.v(")
        current = current.replace("xcore.", prefix + ".").format(**ports).replace("i(", "{$run_i}.i(")
        lines += [f"let tv = {voltage}", f"let ip = {current}",
                  "let ti = -ip/(ip + 1)" if loop == "diff" else "let ti = ip/(1 - ip)",
                  "let tloop = (tv*ti - 1)/(tv + ti + 2)",
                  "let loop_re = real(tloop)", "let loop_im = imag(tloop)",
                  f"wrdata loop_{tag}_{loop}.dat loop_re loop_im"]
        lines += [f"alter @i.{prefix}.i{source}[acmag] = 0" for source in sources]
    return lines


def loop_control(ports):
    lines = [".control", "set num_threads=1", OPTRAN, "set wr_singlescale", "set wr_vecnames", "op"] + PROBE_LINES
    for key, (u1, u2, _) in SETTINGS.items():
        lines += [f"alterparam u1v={u1}", f"alterparam u2v={u2}", "reset", "op"]
        for name in OPAMPS:
            lines += loop_lines("xcore", name, ports[name], f"{key}_{name}")
    return lines + ["quit", ".endc"]


REPLICA = "xcore.xcal.xrep"

# Phase: level of the reset flop, resistance of the DC path, lowest frequency.
# The ramp sweep starts at 100 kHz because below it the capacitors open and
# the integrator's loop gain falls under 1 with about +90 degrees of phase.
REPLICA_PHASES = {"reset": (1, 1e12, "1k"), "ramp": (0, 1e-3, "100k")}
REPLICA_HOLD = """
* ramp phase: a DC path across each capacitor keeps the integrator at an
* operating point, and is open above 1 Hz
lhold_p  rampp hold_p 1e9
rhold_p  hold_p inn {hold_r}
lhold_n  rampn hold_n 1e9
rhold_n  hold_n inp {hold_r}
"""
REPLICA_FORCE = f"""
* The clock is held, so the reset flop output is forced to the phase
* through its flattened node name.
vheld    held_level 0 dc {{held_v}}
rheld    held_level {REPLICA}.xfront.held 100
.param held_v = 0 hold_r = 1e12
"""


def loop_replica(run):
    """The replica level with its opamp opened for double injection."""
    text = (ROOT / "cells" / "replica.spice").read_text()
    line = re.search(r"(?m)^(xamp)\s+(\S+)\s+(\S+)\s+(.*?)\s+opamp\s*$", text)
    if not line:
        raise BenchError("no opamp xamp in the replica")
    ports = {"name": line[1], "ip": line[2], "in_": line[3], "rest": line[4]}
    text = text.replace(line[0], LOOP_BREAKS.format(**ports) + REPLICA_HOLD)
    path = run.folder / "replica_loops.spice"
    path.write_text(text)
    return path, ports


def replica_setup(run, phase):
    held, hold_r, _ = REPLICA_PHASES[phase]
    return [f"alterparam held_v={held * run.vdd}", f"alterparam hold_r={hold_r}", "reset", f"alter vcal dc = {run.vdd}"]


def replica_control(run, ports):
    """Both phases of the replica, its opamp powered by cal_en, the filter idle."""
    lines = REPLICA_FORCE.split("\n") + [".control", "set num_threads=1", OPTRAN, "set wr_singlescale", "set wr_vecnames"]
    for phase, (_, _, start) in REPLICA_PHASES.items():
        lines += replica_setup(run, phase) + ["op"]
        if phase == "reset":
            lines += PROBE_LINES
        lines += loop_lines(REPLICA, "xamp", ports, f"replica_{phase}", start)
    return lines + ["quit", ".endc"]


def replica_margins(run, code):
    """Local margin of every loop of the replica opamp in both phases."""
    replica, ports = loop_replica(run)
    levels = level_paths(skip="replica") + [replica]
    cases = [("held_v > 0", replica_setup(run, "reset")), ("hold_r < 1", replica_setup(run, "ramp"))]
    points = nodesets(run, "replica_op", ["filter_fixture.cir"], fixture_params(code), cases, levels,
                      REPLICA_FORCE.split("\n"))
    outputs = [f"loop_replica_{phase}_{loop}.dat" for phase in REPLICA_PHASES for loop in LOOPS]
    text = run.simulate("stability_replica", ["filter_fixture.cir"], fixture_params(code),
                        outputs, replica_control(run, ports), levels, points)
    return text, margins_of(run, outputs)


def margins_of(run, outputs):
    """Local margin of each loop file, or the UndecidedError of a loop whose
    margin decides nothing."""
    margins = {}
    for output in outputs:
        table = measure.read_table(run.folder / output, ["frequency", "loop_re", "loop_im"], rows=100)
        try:
            margins[output] = measure.local_margin(table["frequency"], table["loop_re"] + 1j * table["loop_im"])
        except measure.UndecidedError as error:
            margins[output] = error
    return margins


def stability_bench(run, figures):
    code, probe = calibrate(run)
    core, ports = loop_core(run)
    levels = level_paths(skip="kitrac_core") + [core]
    outputs = [f"loop_{key}_{name}_{loop}.dat" for key in SETTINGS for name in OPAMPS for loop in LOOPS]
    points = filter_nodesets(run, code, levels=levels, name="stability_op")
    text = run.simulate("stability", ["filter_fixture.cir"], fixture_params(code), outputs, loop_control(ports), levels,
                        points)
    check_probe(probe, text)
    figures["trim_code"] = code
    margins = margins_of(run, outputs)

    text, replica = replica_margins(run, code)
    check_probe(probe, text)
    margins.update(replica)
    figures.update(least_margins(margins))


def least_margins(margins):
    """Least margin of each replica phase, of each loop and of all, from
    margins by output file. Every loop is read before an undecided one fails
    the bench, so the error names them all."""
    undecided = [f"{output}: {error}" for output, error in margins.items() if isinstance(error, Exception)]
    if undecided:
        raise measure.UndecidedError("undecided loops: " + "; ".join(undecided))
    picks = {f"pm_replica_{phase}_deg": [value for key, value in margins.items()
                                         if key.startswith(f"loop_replica_{phase}_")] for phase in REPLICA_PHASES}
    picks.update({f"pm_{loop}_deg": [value for key, value in margins.items() if key.endswith(f"_{loop}.dat")]
                  for loop in LOOPS})
    picks["pm_min_deg"] = list(margins.values())
    empty = [name for name, values in picks.items() if not values]
    if empty:
        raise BenchError(f"no loop margins for {', '.join(empty)}")
    return {name: min(values) for name, values in picks.items()}


BENCHES = {"whole": whole_bench, "cutoff": cutoff_bench, "noise": noise_bench, "hd3": hd3_bench,
           "stability": stability_bench, "calibration": calibration_bench, "calibration_ramp": ramp_calibration}


def run_bench(name, bench):
    """Run one command bench in the folder that signoff gives; prints its
    figures, the count and CPU of its simulations, and returns the exit status."""
    figures = {}
    status = 0
    run = None
    try:
        run = Run()
        bench(run, figures)
    except (BenchError, measure.MeasureError) as error:
        print(f"bench {name} failed: {error}", file=sys.stderr)
        figures, status = {}, 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")

    # printed by failed runs too, for the count and CPU table of CI
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"count = {run.count if run else 0}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    return status


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kitrac.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return run_bench(argv[0], BENCHES[argv[0]])


if __name__ == "__main__":
    sys.exit(main())
