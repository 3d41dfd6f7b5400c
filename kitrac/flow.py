# ---------------------------------------------------------------------------
# flow.py    command bench of the kitrac_cal OpenROAD flow
# ---------------------------------------------------------------------------
import math
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
SUBDIR = Path("ihp-sg13g2") / "kitrac_cal" / "base"
CORNERS = ("slow", "fast")
COUNTS = ("antenna_nets", "unrouted_nets", "check_setup_fails")

# OpenSTA gives about 1e30 when no path is constrained
SLACK_LIMIT_NS = 1e3

REPORT_LINE = re.compile(r"^report: (\S+)(?: (\S+))? (\S+)\s*$")
ROUTER_ENTRY = re.compile(r"^violation type: \S")
ROUTER_DETAIL = re.compile(r"^\s+(srcs:|bbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+)")
TOOL_ERROR = re.compile(r"(?m)^\[ERROR \S+\]|^Error: ")


class FlowError(Exception):
    """A flow step failed or one of its reports cannot be read."""


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
def router_violations(text):
    """Markers in a report of drt::check_drc; an empty report is clean."""
    count = 0
    detail = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if ROUTER_ENTRY.match(line):
            if count and detail < 2:
                raise FlowError(f"router report line {number}: marker {count} lacks its sources or box")
            count += 1
            detail = 0
        elif count and ROUTER_DETAIL.match(line):
            detail += 1
        else:
            raise FlowError(f"router report line {number} not understood: {line.strip()!r}")
    if count and detail < 2:
        raise FlowError(f"router report: marker {count} lacks its sources or box")
    return count


def drc_markers(text):
    """Markers in a KLayout report database, each counted by its multiplicity."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not XML: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"DRC report has <{root.tag}> at its root")
    items = root.find("items")
    if items is None:
        raise FlowError("DRC report has no <items>")
    count = 0
    for item in items:
        if item.tag != "item" or item.find("category") is None:
            raise FlowError(f"DRC report has a malformed <{item.tag}>")
        multiplicity = item.findtext("multiplicity", "1")
        if not multiplicity.isdigit():
            raise FlowError(f"DRC report multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def report_figures(text):
    """Antennas, open nets and the worst slack from the log of report.tcl."""
    if TOOL_ERROR.search(text):
        raise FlowError("the report log holds an error")
    counts, slack = {}, {"setup": {}, "hold": {}}
    for line in text.splitlines():
        if not line.startswith("report:"):
            continue
        found = REPORT_LINE.match(line)
        if not found:
            raise FlowError(f"report line not understood: {line.strip()!r}")
        name, corner, value = found.groups()
        if name == "unrouted":
            continue
        if name in COUNTS and corner is None:
            if not value.isdigit():
                raise FlowError(f"{name} {value!r} is not a count")
            if name in counts:
                raise FlowError(f"{name} is reported twice")
            counts[name] = int(value)
        elif name in ("setup_slack", "hold_slack") and corner in CORNERS:
            check = name.split("_")[0]
            if corner in slack[check]:
                raise FlowError(f"{name} at {corner} is reported twice")
            value = number(value, f"{name} at {corner}")
            if abs(value) > SLACK_LIMIT_NS:
                raise FlowError(f"{name} at {corner} is {value:g} ns, so no path is timed")
            slack[check][corner] = value
        else:
            raise FlowError(f"report line not understood: {line.strip()!r}")
    for name in COUNTS:
        if name not in counts:
            raise FlowError(f"no {name} in the report")
    if counts.pop("check_setup_fails"):
        raise FlowError("check_setup finds untimed paths; see the report log")
    figures = dict(counts)
    for check, corners in slack.items():
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
        for corner, value in corners.items():
            figures[f"{check}_slack_{corner}_ns"] = value
        figures[f"{check}_slack_ns"] = min(corners.values())
    return figures


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        raise FlowError(f"cannot read {path}") from None


def figures(work=WORK):
    """Figures of one flow run under work."""
    reports = Path(work) / "reports" / SUBDIR
    results = Path(work) / "results" / SUBDIR
    if not (results / "6_final.odb").is_file():
        raise FlowError(f"no 6_final.odb in {results}")
    found = report_figures(read(Path(work) / "report.log"))
    found["router_violations"] = router_violations(read(reports / "7_route_drc.rpt"))
    found["drc_markers"] = drc_markers(read(reports / "7_drc.lyrdb"))
    found["violations"] = (found["router_violations"] + found["drc_markers"]
                           + found["antenna_nets"] + found["unrouted_nets"])
    return found


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
ORDER = ["violations", "setup_slack_ns", "hold_slack_ns", "router_violations", "drc_markers",
         "antenna_nets", "unrouted_nets", "setup_slack_slow_ns", "setup_slack_fast_ns",
         "hold_slack_slow_ns", "hold_slack_fast_ns"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--no-run"]):
        print("usage: python3 -m kitrac.flow [--no-run]", file=sys.stderr)
        return 2

    start = time.monotonic()
    status = 0
    try:
        if not argv:
            done = subprocess.run([str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT,
                                  stdin=subprocess.DEVNULL)
            if done.returncode != 0:
                raise FlowError(f"run_flow.sh exited {done.returncode}")
        found = figures()
        for name in ORDER:
            print(f"{name} = {found[name]:.6g}")
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        status = 1

    # printed by failed runs too, for the count and CPU table of CI; no ngspice runs here
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("count = 0")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    print(f"wall_s = {time.monotonic() - start:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
