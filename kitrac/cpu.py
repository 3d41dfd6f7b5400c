# ---------------------------------------------------------------------------
# cpu.py          CPU time of every sign-off bench and their sum
# ---------------------------------------------------------------------------
"""Print the CPU time of each bench of one or more sign-off runs.

A command bench prints cpu_s, the CPU of its simulators. A deck prints
ngspice's analysis time, which leaves out the netlist and model load. The
total comes from GNU time around the whole sign-off run, so it also holds
the loads, DRC, LVS, extraction and planted faults."""
import argparse
import re
import sys
from pathlib import Path

COMMAND_CPU = re.compile(r"(?m)^cpu_s = (\S+)\s*$")
DECK_CPU = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$")


class CpuError(Exception):
    """A run folder or a time record cannot be read."""


def run_seconds(folder):
    """CPU seconds of one bench run, from its command or deck log."""
    command, deck = folder / "command.log", folder / "run.log"
    if command.exists():
        values = COMMAND_CPU.findall(command.read_text(errors="replace"))
        if len(values) != 1:
            raise CpuError(f"{len(values)} cpu_s lines in {command}, one expected")
        return float(values[0])
    if deck.exists():
        values = DECK_CPU.findall(deck.read_text(errors="replace"))
        if not values:
            raise CpuError(f"no analysis time in {deck}")
        return sum(float(value) for value in values)
    raise CpuError(f"no log in {folder}")


def bench_seconds(spec):
    """CPU seconds and run count of each bench under a run's spec folder."""
    if not spec.is_dir():
        raise CpuError(f"no spec folder {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise CpuError(f"bench {bench.name} has no runs in {spec}")
        table[bench.name] = (sum(run_seconds(run) for run in runs), len(runs))
    return table


def total_seconds(record):
    """User plus system seconds from a GNU time record written with -f '%U %S'."""
    try:
        fields = Path(record).read_text().split()
        return float(fields[-2]) + float(fields[-1])
    except (OSError, IndexError, ValueError):
        raise CpuError(f"cannot read the time record {record}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", metavar="NAME=TIMEFILE",
                        help="sign-off name (build/signoff/NAME) and its GNU time record")
    parser.add_argument("--limit", type=float, help="CPU-min that the sum must not exceed")
    parser.add_argument("--budget", type=float, help="CPU-min that the sum is printed against")
    args = parser.parse_args(argv)
    grand = 0.0
    try:
        for item in args.runs:
            name, _, record = item.partition("=")
            table = bench_seconds(Path("build/signoff") / name / "spec")
            total = total_seconds(record)
            benches = sum(seconds for seconds, _ in table.values())
            print(f"CPU of {name}")
            print(f"  {'bench':<24}{'runs':>6}{'CPU-min':>10}")
            for bench, (seconds, count) in table.items():
                print(f"  {bench:<24}{count:>6}{seconds / 60:>10.1f}")
            print(f"  {'benches':<30}{benches / 60:>10.1f}")
            print(f"  {'loads and other checks':<30}{(total - benches) / 60:>10.1f}")
            print(f"  {'sign-off run':<30}{total / 60:>10.1f}")
            grand += total
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print(f"CPU of all sign-off runs: {grand / 60:.1f} CPU-min")
    if args.budget is not None:
        verdict = "within" if grand / 60 <= args.budget else "over"
        print(f"{verdict} the budget of {args.budget:g} CPU-min")
    if args.limit is not None and grand / 60 > args.limit:
        print(f"over the budget of {args.limit:g} CPU-min", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
