# ---------------------------------------------------------------------------
# logic.py    command bench of kitrac_cal in Icarus
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/kitrac_cal.sv"]
BENCHES = {
    "cal_tb": ["tests/logic/replica_model.sv", "tests/logic/cal_tb.sv"],
    "reset_tb": ["tests/logic/replica_model.sv", "tests/logic/reset_tb.sv"],
}
FAILURES_LINE = re.compile(r"failures = (\d+)")
FAILURE_LINE = re.compile(r"(?m)^FAIL ")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class LogicError(Exception):
    """A logic bench did not compile, did not run or left no result."""


def read_failures(text):
    """Failure count of one bench log; its last line must be 'failures = N'."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not FINISH_LINE.fullmatch(line)]
    counts = [line for line in lines if line.startswith("failures")]
    if not counts:
        raise LogicError("no 'failures = N' line")
    if len(counts) > 1:
        raise LogicError(f"{len(counts)} failures lines, one expected")
    found = FAILURES_LINE.fullmatch(counts[0])
    if found is None:
        raise LogicError(f"unreadable line '{counts[0]}'")
    if lines[-1] != counts[0]:
        raise LogicError("the failures line is not the bench's last line")
    failures = int(found.group(1))
    listed = len(FAILURE_LINE.findall(text))
    if listed != failures:
        raise LogicError(f"{listed} FAIL lines against failures = {failures}")
    return failures


def run_bench(name, sources, folder):
    """Compile one bench with iverilog -g2012, run it in vvp and read its count."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    image.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources]
    try:
        built = subprocess.run(compile_command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as missing:
        raise LogicError(f"{missing.filename} is not installed") from None
    if built.returncode != 0 or not image.exists():
        log.write_text(built.stdout + built.stderr)
        raise LogicError(f"iverilog exited {built.returncode} on {name}; see {log}")

    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, cwd=folder)
    except FileNotFoundError as missing:
        raise LogicError(f"{missing.filename} is not installed") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp exited {done.returncode} on {name}; see {log}")
    try:
        return read_failures(done.stdout)
    except LogicError as error:
        raise LogicError(f"{name}: {error}; see {log}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m kitrac.logic", file=sys.stderr)
        return 2
    status = 0
    figures = {}
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("logic bench failed: SIGNOFF_DIR is not set; run the bench through signoff", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for name, sources in BENCHES.items():
            figures[f"{name}_failures"] = run_bench(name, RTL + sources, folder)
        figures["failures"] = sum(figures.values())
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        figures, status = {}, 1

    for name, value in figures.items():
        print(f"{name} = {value}")

    # printed by failed runs too, for the count and CPU table of CI; no ngspice runs here
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("count = 0")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
