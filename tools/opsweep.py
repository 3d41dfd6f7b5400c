#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# opsweep.py    mismatch sweep of the opamp operating point and HD3
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from calsweep import SweepError, read_figure, read_log, sample_log, spread, sweep_arguments

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kitrac.toml"
LOGS = {"opamp_op": "command.log", "opamp_hd3": "run.log"}

# Worst is the least, the most or the largest magnitude. A sample rails
# when its value is below, above or beyond the bound.
FIGURES = [
    # bench       figure                      worst      rail
    ("opamp_op",  "tail_margin_mv",           "least",   ("below", 0)),
    ("opamp_op",  "first_load_margin_mv",     "least",   ("below", 0)),
    ("opamp_op",  "first_cascode_margin_mv",  "least",   ("below", 0)),
    ("opamp_op",  "second_load_margin_mv",    "least",   ("below", 0)),
    ("opamp_op",  "first_cm_mv",              "largest", ("beyond", 50)),
    ("opamp_op",  "output_offset_mv",         "largest", None),
    ("opamp_op",  "cm1_range_pct",            "least",   None),
    ("opamp_hd3", "hd3_5_dbc",                "most",    ("above", -45)),
    ("opamp_hd3", "hd3_20_dbc",               "most",    ("above", -45)),
    ("opamp_hd3", "hd3_fix_dbc",              "most",    ("above", -45)),
]


def worst(values, side):
    values = np.asarray(values, dtype=float)
    if side == "least":
        return float(values.min())
    if side == "most":
        return float(values.max())
    return float(values[np.argmax(np.abs(values))])


def railed(value, rail):
    if rail is None:
        return False
    kind, bound = rail
    return {"below": value < bound, "above": value > bound, "beyond": abs(value) > bound}[kind]


# ---------------------------------------------------------------------------
# Samples and summary
# ---------------------------------------------------------------------------
def read_corner(out, corner, samples):
    """{figure: {sample: value}} of one corner, and the reasons of the
    samples whose figure could not be read, as {(figure, sample): reason}."""
    values = {figure: {} for _, figure, _, _ in FIGURES}
    missing = {}
    for bench, log_name in LOGS.items():
        names = [figure for owner, figure, _, _ in FIGURES if owner == bench]
        for sample in range(1, samples + 1):
            log = sample_log(out, corner, sample, bench, log_name)
            try:
                text = read_log(log)
            except SweepError as error:
                missing.update({(figure, sample): str(error) for figure in names})
                continue
            for figure in names:
                try:
                    values[figure][sample] = read_figure(text, figure, log)
                except SweepError as error:
                    missing[figure, sample] = str(error)
    return values, missing


def summary(values, missing, samples):
    """One row a figure: samples run, mean, sigma, worst, the railed samples
    with their values and the samples that did not run."""
    rows = []
    for _, figure, side, rail in FIGURES:
        found = values[figure]
        row = {"figure": figure, "run": len(found), "samples": samples,
               "railed": [(sample, value) for sample, value in sorted(found.items()) if railed(value, rail)],
               "not_run": sorted(sample for key, sample in missing if key == figure)}
        try:
            row["mean"], row["sigma"] = spread(list(found.values()))
            row["worst"] = worst(list(found.values()), side)
        except SweepError:
            row["mean"] = row["sigma"] = row["worst"] = math.nan
        rows.append(row)
    return rows


def table(results, title):
    """Markdown table of {corner: rows}; a figure that ran in fewer than two samples has no spread."""
    lines = [title, "", "| Corner | Figure | Samples run | Mean | Sigma | Worst | Railed samples (value) | Not run |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, rows in results.items():
        for row in rows:
            numbers = [f"{row[key]:.4g}" if math.isfinite(row[key]) else "-" for key in ("mean", "sigma", "worst")]
            railed_text = ", ".join(f"{sample} ({value:.4g})" for sample, value in row["railed"]) or "none"
            not_run = ", ".join(str(sample) for sample in row["not_run"]) or "none"
            lines.append(f"| {corner} | {row['figure']} | {row['run']} of {row['samples']} | "
                         f"{' | '.join(numbers)} | {railed_text} | {not_run} |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------
def main(argv=None):
    args = sweep_arguments(argv, "fixed-seed mismatch sweep of opamp_op and opamp_hd3", "build/opsweep", jobs=2)

    failed = []
    for bench in LOGS:
        shutil.rmtree(ROOT / args.out / bench, ignore_errors=True)
        command = ["signoff", "sim", CONFIG, bench, "--corner", args.corners, "--samples", str(args.samples),
                   "-j", str(args.jobs), "--out", f"{args.out}/{bench}"]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT)
        if done.returncode != 0:
            failed.append(f"signoff exited {done.returncode} on {bench}")

    out = ROOT / args.out
    results, reasons, records = {}, [], ["corner,sample,figure,value"]
    for corner in args.corners.split(","):
        values, missing = read_corner(out, corner, args.samples)
        results[corner] = summary(values, missing, args.samples)
        reasons += sorted({(corner, sample, reason) for (_, sample), reason in missing.items()}, key=lambda item: item[1])
        records += [f"{corner},{sample},{figure},{value:.6g}" for figure, found in values.items()
                    for sample, value in sorted(found.items())]
    text = table(results, f"Mismatch sweep of opamp_op and opamp_hd3, {args.samples} fixed-seed samples a corner.")
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text + "\n")
    (out / "samples.csv").write_text("\n".join(records) + "\n")

    print(text)
    for corner, sample, reason in reasons:
        print(f"not run: {corner} sample {sample}: {reason}")
    for line in failed:
        print(f"failed: {line}")
    return 1 if reasons or failed else 0


if __name__ == "__main__":
    sys.exit(main())
