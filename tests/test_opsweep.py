# ---------------------------------------------------------------------------
# test_opsweep.py    sample logs and summary of the opamp mismatch sweep
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import opsweep  # noqa: E402

OP_LOG = """trim code 15 at tt: bias 28.47 uA into ibias, R0 14.29 kohm at 5 MHz
trim_code = 15
ibias_ua = 28.47
first_cm_5mhz_mv = 14.455
first_cm_mv = {first_cm}
output_offset_mv = -0.8
first_cascode_margin_mv = 50.47
first_load_margin_mv = {load}
second_load_margin_mv = 198.0
tail_margin_mv = 83.02
cm1_range_pct = 10.68
count = 3448753
cpu_s = 5.2
"""
HD3_LOG = """Circuit: opamp_hd3
out_vppd_5_v = 0.787729
hd3_5_dbc = {hd3}
hd3_20_dbc = -58.4178
hd3_fix_dbc = -55.3711
"""


def write(out, bench, folder, text):
    path = out / "spec" / bench / folder / opsweep.LOGS[bench]
    path.parent.mkdir(parents=True)
    path.write_text(text)


def sample(out, number, corner="tt", first_cm=14.7, load=15.0, hd3=-57.2):
    write(out, "opamp_op", f"{corner}_sample_{number}", OP_LOG.format(first_cm=first_cm, load=load))
    write(out, "opamp_hd3", f"{corner}_sample_{number}", HD3_LOG.format(hd3=hd3))


def rows(values, missing, samples):
    return {row["figure"]: row for row in opsweep.summary(values, missing, samples)}


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------
def test_reads_both_benches_of_each_sample(tmp_path):
    sample(tmp_path, 1)
    sample(tmp_path, 2, load=-3.0)
    values, missing = opsweep.read_corner(tmp_path, "tt", 2)
    assert missing == {}
    assert values["first_load_margin_mv"] == {1: 15.0, 2: -3.0}
    assert values["hd3_fix_dbc"] == {1: -55.3711, 2: -55.3711}


def test_a_missing_log_leaves_its_bench_out(tmp_path):
    sample(tmp_path, 1)
    write(tmp_path, "opamp_op", "tt_sample_2", OP_LOG.format(first_cm=3.0, load=12.0))
    values, missing = opsweep.read_corner(tmp_path, "tt", 2)
    assert values["first_cm_mv"] == {1: 14.7, 2: 3.0}
    assert values["hd3_20_dbc"] == {1: -58.4178}
    assert {figure for figure, number in missing if number == 2} == {"hd3_5_dbc", "hd3_20_dbc", "hd3_fix_dbc"}
    assert "missing" in missing["hd3_5_dbc", 2]


def test_a_missing_figure_leaves_only_that_figure_out(tmp_path):
    sample(tmp_path, 1)
    write(tmp_path, "opamp_op", "tt_sample_2", OP_LOG.format(first_cm=3.0, load=12.0).replace("tail_margin_mv = 83.02\n", ""))
    write(tmp_path, "opamp_hd3", "tt_sample_2", HD3_LOG.format(hd3=-50))
    values, missing = opsweep.read_corner(tmp_path, "tt", 2)
    assert list(missing) == [("tail_margin_mv", 2)]
    assert "0 values of tail_margin_mv" in missing["tail_margin_mv", 2]
    assert values["first_load_margin_mv"] == {1: 15.0, 2: 12.0}


@pytest.mark.parametrize("garbled", ["nan", "inf", "-", "12.0x"])
def test_a_figure_that_is_no_number_does_not_count(tmp_path, garbled):
    sample(tmp_path, 1)
    sample(tmp_path, 2, load=garbled)
    values, missing = opsweep.read_corner(tmp_path, "tt", 2)
    assert values["first_load_margin_mv"] == {1: 15.0}
    assert "is not a number" in missing["first_load_margin_mv", 2]


def test_a_bench_that_failed_counts_as_not_run(tmp_path):
    sample(tmp_path, 1)
    write(tmp_path, "opamp_op", "tt_sample_2", "bench opamp_op failed: 0 values of cm1_high_0\ncount = 0\ncpu_s = 1\n")
    write(tmp_path, "opamp_hd3", "tt_sample_2", HD3_LOG.format(hd3=-50))
    _, missing = opsweep.read_corner(tmp_path, "tt", 2)
    assert {figure for figure, _ in missing} == {figure for bench, figure, _, _ in opsweep.FIGURES if bench == "opamp_op"}


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
def test_mean_sigma_and_worst_of_each_side():
    values = {figure: {} for _, figure, _, _ in opsweep.FIGURES}
    values["first_load_margin_mv"] = {1: 10.0, 2: 20.0, 3: 30.0}
    values["hd3_5_dbc"] = {1: -60.0, 2: -50.0, 3: -55.0}
    values["first_cm_mv"] = {1: 20.0, 2: -30.0, 3: 10.0}
    found = rows(values, {}, 3)
    assert found["first_load_margin_mv"]["mean"] == pytest.approx(20)
    assert found["first_load_margin_mv"]["sigma"] == pytest.approx(10)
    assert found["first_load_margin_mv"]["worst"] == 10
    assert found["hd3_5_dbc"]["worst"] == -50
    assert found["first_cm_mv"]["worst"] == -30


def test_railed_samples_are_listed_with_their_values():
    values = {figure: {} for _, figure, _, _ in opsweep.FIGURES}
    values["first_cm_mv"] = {1: 49.9, 2: -50.5, 3: 51.0, 4: 0.0}
    values["tail_margin_mv"] = {1: 0.0, 2: -0.1, 3: 5.0, 4: 9.0}
    values["hd3_20_dbc"] = {1: -45.0, 2: -44.9, 3: -60.0, 4: -46.0}
    values["output_offset_mv"] = {1: 80.0, 2: -90.0, 3: 0.0, 4: 1.0}
    found = rows(values, {}, 4)
    assert found["first_cm_mv"]["railed"] == [(2, -50.5), (3, 51.0)]
    assert found["tail_margin_mv"]["railed"] == [(2, -0.1)]
    assert found["hd3_20_dbc"]["railed"] == [(2, -44.9)]
    assert found["output_offset_mv"]["railed"] == []


def test_samples_that_did_not_run_stay_in_the_row():
    values = {figure: {} for _, figure, _, _ in opsweep.FIGURES}
    values["hd3_5_dbc"] = {1: -60.0, 3: -58.0}
    found = rows(values, {("hd3_5_dbc", 2): "missing"}, 3)
    assert found["hd3_5_dbc"]["run"] == 2 and found["hd3_5_dbc"]["not_run"] == [2]
    assert "| tt | hd3_5_dbc | 2 of 3 | -59 | 1.414 | -58 | none | 2 |" in opsweep.table({"tt": list(found.values())}, "")


def test_one_sample_gives_no_spread():
    values = {figure: {} for _, figure, _, _ in opsweep.FIGURES}
    values["cm1_range_pct"] = {1: 10.7}
    found = rows(values, {}, 1)
    assert math.isnan(found["cm1_range_pct"]["sigma"])
    assert "| tt | cm1_range_pct | 1 of 1 | - | - | - | none | none |" in opsweep.table({"tt": list(found.values())}, "")


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------
class Done:
    def __init__(self, returncode):
        self.returncode = returncode


def stand_in_signoff(monkeypatch, tmp_path, returncode=0, skip=()):
    commands = []

    def signoff(command, cwd):
        commands.append(command)
        if len(commands) == 1:
            for corner in ("tt", "slow_cold"):
                for number in range(1, 4):
                    if (corner, number) not in skip:
                        sample(tmp_path / "sweep", number, corner, load=15.0 - 10 * number)
        return Done(returncode)

    monkeypatch.setattr(opsweep, "ROOT", tmp_path)
    monkeypatch.setattr(opsweep.subprocess, "run", signoff)
    return commands


def test_sweep_writes_the_table(monkeypatch, tmp_path, capsys):
    commands = stand_in_signoff(monkeypatch, tmp_path)
    assert opsweep.main(["--samples", "3", "--jobs", "2", "--out", "sweep"]) == 0
    assert commands == [["signoff", "sim", "signoff/kitrac.toml", bench, "--corner", "tt,slow_cold", "--samples", "3",
                         "-j", "2", "--out", f"sweep/{bench}"] for bench in ("opamp_op", "opamp_hd3")]
    table = (tmp_path / "sweep" / "table.md").read_text()
    assert "| slow_cold | first_load_margin_mv | 3 of 3 | -5 | 10 | -15 | 2 (-5), 3 (-15) | none |" in table
    assert "tt,3,hd3_fix_dbc,-55.3711" in (tmp_path / "sweep" / "samples.csv").read_text()
    assert "not run" not in capsys.readouterr().out


def test_a_sample_that_did_not_run_fails_the_sweep(monkeypatch, tmp_path, capsys):
    stand_in_signoff(monkeypatch, tmp_path, returncode=1, skip=[("slow_cold", 2)])
    assert opsweep.main(["--samples", "3", "--out", "sweep"]) == 1
    out = capsys.readouterr().out
    assert "| slow_cold | tail_margin_mv | 2 of 3 |" in out
    assert out.count("not run: slow_cold sample 2:") == 2
    assert "failed: signoff exited 1 on opamp_op" in out


@pytest.mark.parametrize("argv", [["--jobs", "4"], ["--jobs", "0"], ["--samples", "1"]])
def test_bad_arguments_are_refused(argv):
    with pytest.raises(SystemExit):
        opsweep.main(argv)
