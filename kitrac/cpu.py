# ---------------------------------------------------------------------------
# cpu.py          simulation count and CPU of every sign-off bench
# ---------------------------------------------------------------------------
"""Gate the sign-off runs on their simulation count, and print their CPU.

The count of one ngspice run is its deck's weight, the kit transistors to the
power 1.3, times its steps: Newton iterations, analysis points and 300 for
each load of the circuit. A command bench prints the sum over its decks as
'count = N'. For a deck that signoff runs itself the count is read from
run.log, run.sp and cells.spice in the run folder."""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# The CPU of a step grows faster than the transistor count (0.15 ms for the
# 65 of startup, 11 ms for the 1469 of the filter with its extracted opamps),
# because the parasitics and the sparse LU grow with the circuit. Each load,
# at the start and at every reset, parses the kit's models and expands the
# netlist again, about 4.5 s for the filter, which 300 steps stand for.
WEIGHT_EXPONENT = 1.3
LOAD_STEPS = 300

INCLUDE = re.compile(r"""(?i)^\.inc\w*\s+['"]?([^'"\s]+)""")
ITERATIONS = re.compile(r"(?m)^Total iterations = (\S+)\s*$")
POINTS = re.compile(r"(?m)^No\. of Data Rows : (\S+)\s*$")
RESETS = re.compile(r"(?m)^Reset re-loads circuit")
COMMAND_COUNT = re.compile(r"(?m)^count = (\S+)\s*$")
COMMAND_CPU = re.compile(r"(?m)^cpu_s = (\S+)\s*$")
DECK_CPU = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$")


class CountError(Exception):
    """A run folder, log, deck or configuration cannot be read."""


# ---------------------------------------------------------------------------
# Transistors of a deck
# ---------------------------------------------------------------------------
def netlist_lines(path, places, parents=()):
    """Lines of a deck and of the files that it includes from places, with
    continuations joined and comments and control blocks left out."""
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise CountError(f"cannot read {path}") from None
    control = False
    for line in re.sub(r"\n[ \t]*\+", " ", text).split("\n"):
        line = re.sub(r"\s+(\$\s|;).*", "", line).strip()
        word = line.split()[0].lower() if line else "*"
        control = word == ".control" or control and word != ".endc"
        if control or word[0] == "*":
            continue
        include = INCLUDE.match(line)
        if not include:
            yield line
            continue
        name = Path(include[1])
        if name.is_absolute():
            found = name.resolve()
            if not any(found.is_relative_to(place.resolve()) for place in places):
                continue
        else:
            found = next((place.resolve() for place in (path.parent / name, ROOT / name) if place.exists()), None)
            if found is None:
                raise CountError(f"{path} includes {name}, which is in neither its folder nor the project")
        if found in parents or found == path:
            raise CountError(f"{path} includes {found} within itself")
        yield from netlist_lines(found, places, (*parents, path))


def instance_of(line):
    """Subcircuit name of an X line; parameters and expressions are dropped."""
    line = re.sub(r"\{[^}]*\}|'[^']*'", "0", re.split(r"(?i)\s+params:", line)[0])
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    return words[-1].lower()


def transistors(deck, places):
    """Kit transistors that a deck instantiates. ngspice keeps the first
    definition of a subcircuit, so later ones are read and dropped."""
    definitions, top, body = {}, [], None
    for line in netlist_lines(Path(deck), [Path(place) for place in places]):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            body = []
            definitions.setdefault(words[1].lower(), body)
        elif key == ".ends":
            body = None
        elif key[0] == "x" and len(words) > 2:
            (top if body is None else body).append(instance_of(line))

    known = {}

    def count(name, path=()):
        if name in TRANSISTORS:
            return 1
        if name not in definitions:
            return 0
        if name in path:
            raise CountError(f"subcircuit {name} of {deck} contains itself")
        if name not in known:
            known[name] = sum(count(child, (*path, name)) for child in definitions[name])
        return known[name]

    return sum(count(name) for name in top)


# ---------------------------------------------------------------------------
# Count of one ngspice run
# ---------------------------------------------------------------------------
def integers(pattern, text, what, log):
    values = pattern.findall(text)
    if not all(value.isdigit() for value in values):
        raise CountError(f"unreadable {what} in {log}")
    return [int(value) for value in values]


def steps(text, log):
    """Newton iterations, analysis points and loads of one ngspice log.

    reset loads the circuit again and sets the iteration counter to zero, so
    the deck prints 'rusage totiter' before each reset and once at its end."""
    iterations = integers(ITERATIONS, text, "'Total iterations'", log)
    resets = len(RESETS.findall(text))
    if len(iterations) != resets + 1:
        raise CountError(f"{len(iterations)} 'Total iterations' lines for {resets} resets in {log}; "
                         "'rusage totiter' belongs before each reset and at the end of the control block")
    points = integers(POINTS, text, "'No. of Data Rows'", log)
    return sum(iterations) + sum(points) + LOAD_STEPS * len(iterations)


def deck_count(deck, text, log):
    """Count of one ngspice run of a deck in a run folder."""
    weight = transistors(deck, [ROOT, Path(deck).parent]) ** WEIGHT_EXPONENT
    return round(weight * steps(text, log))


def run_count(folder):
    """Count of one bench run, from its command log or its deck's log."""
    command, deck = folder / "command.log", folder / "run.log"
    if command.exists():
        values = COMMAND_COUNT.findall(command.read_text(errors="replace"))
        if len(values) != 1:
            raise CountError(f"{len(values)} count lines in {command}, one expected")
        try:
            count = float(values[0])
        except ValueError:
            raise CountError(f"count = {values[0]} in {command} is not a number") from None
    elif deck.exists():
        count = deck_count(folder / "run.sp", deck.read_text(errors="replace"), deck)
    else:
        raise CountError(f"no log in {folder}")
    if not math.isfinite(count) or count < 0:
        raise CountError(f"count = {count:g} in {folder} is not a finite count")
    return count


def run_seconds(folder):
    """CPU seconds of one bench run as printed, or None where none was."""
    for name, pattern in (("command.log", COMMAND_CPU), ("run.log", DECK_CPU)):
        if (folder / name).exists():
            values = pattern.findall((folder / name).read_text(errors="replace"))
            return sum(float(value) for value in values) if values else None
    return None


# ---------------------------------------------------------------------------
# Runs that a configuration needs
# ---------------------------------------------------------------------------
def configuration(path):
    """Corners, benches and rows of a configuration and the files that it includes."""
    found = {"corner": [], "bench": [], "spec": [], "fault": []}
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CountError(f"cannot read {path}: {error}") from None
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in configuration(include).items():
            found[key] += entries
    for key in found:
        found[key] += data.get(key, [])
    return found


def expected_runs(path):
    """{bench: run folder names} of a sign-off run, as signoff names them:
    every row runs its bench at its corners, or at every corner, and a row
    with samples runs its seeds 1 to N as CORNER_sample_SEED."""
    config = configuration(path)
    corners = [corner["name"] for corner in config["corner"]]
    typical = [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"]
    benches = {bench["name"] for bench in config["bench"]}
    runs = {}
    for row in config["spec"]:
        bench = row.get("figure", "").split(".")[0]
        if bench not in benches:
            continue
        if row.get("at"):
            raise CountError(f"row {row['name']} of {path} sets at, whose run folders are not known here")
        samples = row.get("samples", 0)
        chosen = row.get("corners") or (typical[:1] if samples else corners)
        names = [f"{corner}_sample_{seed}" for corner in chosen for seed in range(1, samples + 1)] or chosen
        runs.setdefault(bench, set()).update(names)
    return runs


# ---------------------------------------------------------------------------
# Table of one sign-off run
# ---------------------------------------------------------------------------
def bench_table(spec, expected):
    """{bench: (runs, count, CPU seconds or None)} of a sign-off run's spec folder."""
    if not spec.is_dir():
        raise CountError(f"no spec folder {spec}")
    table = {}
    for bench, names in sorted(expected.items()):
        missing = sorted(name for name in names if not (spec / bench / name).is_dir())
        if missing:
            raise CountError(f"bench {bench} has no run {', '.join(missing)} in {spec}")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise CountError(f"bench {bench.name} has no runs in {spec}")
        seconds = [run_seconds(run) for run in runs]
        table[bench.name] = (len(runs), sum(run_count(run) for run in runs),
                             None if None in seconds else sum(seconds))
    if not table:
        raise CountError(f"no bench runs in {spec}")
    return table


def fault_name(fault):
    """Folder name of a planted fault, as signoff names it."""
    return re.sub(r"[^\w.-]", "_", fault.get("name") or Path(fault.get("patch", "")).stem)


def fault_runs(faults, config):
    """Bench runs of the planted faults (faults/NAME/.../spec/BENCH/RUN).

    A fault that fails spec:ROW reruns ROW's bench, so its own folder must
    hold runs of that bench; a fault that fails another check leaves none."""
    rows = {row.get("name"): row for row in config["spec"]}
    runs = []
    for fault in config["fault"]:
        target, _, row = str(fault.get("fails", "")).partition(":")
        if target != "spec":
            continue
        if row not in rows:
            raise CountError(f"fault {fault_name(fault)} fails spec:{row}, which is no row of the configuration")
        bench = rows[row].get("figure", "").split(".")[0]
        folder = faults / fault_name(fault)
        found = sorted(path for path in folder.glob(f"**/spec/{bench}/*") if path.is_dir())
        if not found:
            raise CountError(f"fault {fault_name(fault)} fails spec:{row}, but {folder} holds no run of bench {bench}")
        runs += sorted(path for path in folder.glob("**/spec/*/*") if path.is_dir())
    return runs


def total_seconds(record):
    """User plus system seconds from a GNU time record written with -f '%U %S'."""
    try:
        fields = Path(record).read_text().split()
        return float(fields[-2]) + float(fields[-1])
    except (OSError, IndexError, ValueError):
        raise CountError(f"cannot read the time record {record}") from None


def minutes(seconds):
    return "-" if seconds is None else f"{seconds / 60:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", metavar="CONFIG=TIMEFILE",
                        help="sign-off configuration, run in build/signoff/NAME, and its GNU time record")
    parser.add_argument("--limit", type=float, required=True, help="count that the sum must not exceed")
    args = parser.parse_args(argv)
    count_sum, cpu_sum = 0.0, 0.0
    try:
        for item in args.runs:
            config, _, record = item.partition("=")
            name = Path(config).stem
            folder = Path("build/signoff") / name
            table = bench_table(folder / "spec", expected_runs(config))
            faults = fault_runs(folder / "faults", configuration(config))
            if faults:
                seconds = [run_seconds(run) for run in faults]
                table["faults"] = (len(faults), sum(run_count(run) for run in faults),
                                   None if None in seconds else sum(seconds))
            total = total_seconds(record)
            print(f"Count and CPU of {name}")
            print(f"  {'bench':<24}{'runs':>6}{'count':>12}{'CPU-min':>10}")
            for bench, (runs, count, seconds) in table.items():
                print(f"  {bench:<24}{runs:>6}{count:>12.4g}{minutes(seconds):>10}")
            counted = sum(count for _, count, _ in table.values())
            printed = sum(seconds for _, _, seconds in table.values() if seconds is not None)
            print(f"  {'benches':<30}{counted:>12.4g}{minutes(printed):>10}")
            print(f"  {'sign-off run (GNU time)':<30}{'':>12}{minutes(total):>10}")
            count_sum += counted
            cpu_sum += total
    except CountError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print(f"Count of all sign-off runs: {count_sum:.4g} against a limit of {args.limit:.4g}")
    print(f"CPU of all sign-off runs: {cpu_sum / 60:.1f} CPU-min")
    if count_sum > args.limit:
        print(f"count {count_sum:.4g} is over the limit of {args.limit:.4g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
