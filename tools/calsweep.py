#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# calsweep.py    mismatch sweep of the calibration deck
# ---------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kitrac import bench  # noqa: E402

CONFIG = "tools/calsweep.toml"
BENCH = "calibration"
STEP = 0.0177
MOST_JOBS = 3
FIGURES = ["trim_code", "cal_ideal_code", "code_error_steps"]


class SweepError(Exception):
    """A sample did not run or printed no figures."""


def read_log(log):
    if not log.exists():
        raise SweepError(f"{log} is missing")
    return log.read_text(errors="replace")


def read_figure(text, name, log):
    """The one value that a log printed as 'name = number'."""
    values = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(values) != 1:
        raise SweepError(f"{len(values)} values of {name} in {log}")
    try:
        return bench.finite(values[0], name)
    except bench.BenchError as error:
        raise SweepError(f"{error} in {log}") from None


def read_sample(log, names=FIGURES):
    """The figures that one sample printed as 'name = number'."""
    text = read_log(log)
    return {name: read_figure(text, name, log) for name in names}


def spread(values):
    """Mean and sigma of the samples; two at least."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SweepError("fewer than two samples ran")
    return float(values.mean()), float(values.std(ddof=1))


def summary(errors):
    """Mean, sigma and worst of the code errors in steps, and the cutoff error they imply.

    A code one step high leaves every resistor one step long, so the cutoff
    moves by -STEP for each step of code error."""
    mean, sigma = spread(errors)
    errors = np.asarray(errors, dtype=float)
    worst = float(errors[np.argmax(np.abs(errors))])
    low, high = sorted((-100 * STEP * (mean - 3 * sigma), -100 * STEP * (mean + 3 * sigma)))
    return {"mean": mean, "sigma": sigma, "worst": worst, "cutoff_low_pct": low, "cutoff_high_pct": high,
            "worst_cutoff_pct": -100 * STEP * worst}


def sample_log(out, corner, sample, bench=BENCH, name="command.log"):
    """Log of one sample's run."""
    found = sorted(Path(out).glob(f"**/{bench}/{corner}_sample_{sample}/{name}"))
    return found[0] if found else Path(out) / bench / f"{corner}_sample_{sample}" / name


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------
def sweep_arguments(argv, description, out, jobs=MOST_JOBS):
    """Corners, samples, jobs and run folder of a sweep, checked."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corners", default="tt,slow_cold")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=jobs)
    parser.add_argument("--out", default=out)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must be 1 to {MOST_JOBS}")
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    return args


def main(argv=None):
    args = sweep_arguments(argv, "fixed-seed mismatch sweep of the calibration deck", "build/calsweep")

    command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corners, "--samples", str(args.samples),
               "-j", str(args.jobs), "--out", args.out]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)

    failed = []
    lines = ["| Corner | Samples run | Code error mean | Sigma | Worst | Cutoff error at 3 sigma | Worst cutoff error |",
             "|---|---|---|---|---|---|---|"]
    for corner in args.corners.split(","):
        errors, samples = [], []
        for sample in range(1, args.samples + 1):
            try:
                errors.append(read_sample(sample_log(ROOT / args.out, corner, sample))["code_error_steps"])
                samples.append(sample)
            except SweepError as error:
                failed.append(f"{corner} sample {sample}: {error}")
        try:
            result = summary(errors)
        except SweepError as error:
            failed.append(f"{corner}: {error}")
            continue
        lines.append(f"| {corner} | {len(errors)} of {args.samples} | {result['mean']:+.3f} step | "
                     f"{result['sigma']:.3f} step | {result['worst']:+.3f} step | "
                     f"{result['cutoff_low_pct']:+.2f} to {result['cutoff_high_pct']:+.2f} % | "
                     f"{result['worst_cutoff_pct']:+.2f} % |")
        table = "\n".join(f"{corner},{sample},{value:.4f}" for sample, value in zip(samples, errors))
        (ROOT / args.out / f"errors_{corner}.csv").write_text("corner,sample,code_error_steps\n" + table + "\n")

    print("\n".join(lines))
    for line in failed:
        print(f"failed: {line}")
    if done.returncode != 0 and not failed:
        print(f"failed: signoff exited {done.returncode}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
