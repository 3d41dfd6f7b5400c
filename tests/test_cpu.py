# ---------------------------------------------------------------------------
# test_cpu.py    known answers of the count gate and CPU table
# ---------------------------------------------------------------------------
import pytest

from kitrac import bench, cpu

CELLS = """* The cells of bench amp
.subckt pair a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xm2 b a vss vss sg13_lv_nmos
+ w = {2*wn} l=0.13u
.ends
.subckt amp in out vdd vss
xp1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xp2 out in vdd vdd sg13_hv_pmos w=2u l=0.45u
xr1 out in rppd w=1u l=10u
xa in out vss pair
xb in out vss pair
.ends
* a second definition is read and dropped, as ngspice does
.subckt pair a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""

DECK = """* amp at tt
.lib /opt/pdk/models/cornerMOSlv.lib mos_tt
.include cells.spice
xdut in out vdd 0 amp
xextra in out 0 pair
.control
xnot a b c pair
op
.endc
.end
"""

# one op, a 3-point ac, a reset and a 5-point transient
LOG = """No. of Data Rows : 1
No. of Data Rows : 3
Total iterations = 10
Reset re-loads circuit * amp at tt
No. of Data Rows : 5
Total iterations = 20
"""

CONFIG = """include = "signoff/lim.toml"
[[bench]]
name    = "whole"
command = "python3 -m kitrac.bench whole"
[[bench]]
name = "startup"
deck = "benches/startup.sp"
[[bench]]
name       = "logic"
command    = "python3 -m kitrac.logic"
no_corners = "no corner applies"
[[bench]]
name = "spare"
deck = "benches/spare.sp"
"""

LIMITS = """[[corner]]
name    = "tt"
process = "tt"
[[corner]]
name    = "slow"
process = "ss"
[[spec]]
name   = "function"
figure = "whole.gain_db"
[[spec]]
name    = "function_mismatch"
figure  = "whole.gain_db"
samples = 2
corners = ["slow"]
[[spec]]
name   = "settle"
figure = "startup.settle_us"
[[spec]]
name    = "logic"
figure  = "logic.failures"
corners = ["tt"]
[[spec]]
name   = "area"
figure = "amp.area_um2"
"""

RUNS = {"whole": ["tt", "slow", "slow_sample_1", "slow_sample_2"], "startup": ["tt", "slow"], "logic": ["tt"]}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def deck_run(folder, log=LOG):
    write(folder / "cells.spice", CELLS)
    write(folder / "run.sp", DECK)
    write(folder / "run.log", log)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A configuration and a complete sign-off run of it, at 1000 counts a command run."""
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "signoff" / "kit.toml", CONFIG)
    write(tmp_path / "signoff" / "lim.toml", LIMITS)
    spec = tmp_path / "build" / "signoff" / "kit" / "spec"
    for bench, names in RUNS.items():
        for name in names:
            if bench == "startup":
                deck_run(spec / bench / name)
            else:
                write(spec / bench / name / "command.log", "gain_db = -3\ncount = 1000\ncpu_s = 60\n")
    write(tmp_path / "time.txt", "500 100\n")
    return spec


# ---------------------------------------------------------------------------
# Transistors and steps of a deck
# ---------------------------------------------------------------------------
def test_transistors_expand_the_hierarchy(tmp_path):
    deck_run(tmp_path)
    # amp: 2 own and 2 pairs of 2, and one more pair at the top
    assert cpu.transistors(tmp_path / "run.sp", [tmp_path]) == 8


def test_files_outside_the_project_are_not_read(tmp_path):
    deck_run(tmp_path / "run")
    write(tmp_path / "pdk" / "extra.spice", ".subckt amp in out vdd vss\n" + "xm in out vss vss sg13_lv_nmos\n" * 50 + ".ends\n")
    write(tmp_path / "run" / "run.sp", f".include {tmp_path}/pdk/extra.spice\n" + DECK)
    assert cpu.transistors(tmp_path / "run" / "run.sp", [tmp_path / "run"]) == 8


def test_missing_include_fails(tmp_path):
    write(tmp_path / "run.sp", DECK)
    with pytest.raises(cpu.CountError):
        cpu.transistors(tmp_path / "run.sp", [tmp_path])


def test_steps_add_iterations_points_and_loads():
    assert cpu.steps(LOG, "run.log") == 1 + 3 + 10 + 5 + 20 + 2 * 300


@pytest.mark.parametrize("log", ["", LOG.replace("Total iterations = 10\n", ""),
                                 LOG + "Total iterations = 20\n",
                                 LOG.replace("= 20", "= 2x"), LOG.replace(": 3", ": -3")])
def test_missing_or_garbled_steps_fail(log):
    with pytest.raises(cpu.CountError):
        cpu.steps(log, "run.log")


def test_deck_run_count_is_weight_times_steps(tmp_path):
    deck_run(tmp_path)
    # 8 ** 1.3 = 14.93, times 639 steps
    assert cpu.run_count(tmp_path) == 9539


def test_command_decks_read_the_counter_before_each_reset_and_at_the_end(tmp_path):
    run = bench.Run.__new__(bench.Run)
    run.folder, run.header, run.netlist = tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice"
    control = [".control", "op", "foreach k 1 2", "  alterparam u1v=$k", "  reset", "  op", "end", "quit", ".endc"]
    lines = run.deck("gain", [], {}, control, levels=[]).read_text().split("\n")
    assert lines[lines.index("  reset") - 1] == "  rusage totiter"
    assert lines[lines.index("quit") - 1] == "rusage totiter"
    assert lines[lines.index(".endc") - 1] == "rusage totiter"
    assert lines.count("rusage totiter") + lines.count("  rusage totiter") == 3


# ---------------------------------------------------------------------------
# Count of a bench run
# ---------------------------------------------------------------------------
def test_command_run_count(tmp_path):
    write(tmp_path / "command.log", "gain_db = -3\ncount = 2.5e6\ncpu_s = 60\n")
    assert cpu.run_count(tmp_path) == 2.5e6


@pytest.mark.parametrize("log", ["gain_db = -3\ncpu_s = 60\n", "count = 1\ncount = 2\n", "count = many\n",
                                 "count = -5\n", "count = nan\n", "count = inf\n"])
def test_missing_garbled_or_negative_count_fails(tmp_path, log):
    write(tmp_path / "command.log", log)
    with pytest.raises(cpu.CountError):
        cpu.run_count(tmp_path)


def test_run_without_a_log_fails(tmp_path):
    with pytest.raises(cpu.CountError):
        cpu.run_count(tmp_path)


def test_no_ngspice_bench_counts_zero_only_when_printed(tmp_path):
    write(tmp_path / "command.log", "failures = 0\ncount = 0\ncpu_s = 1.2\n")
    assert cpu.run_count(tmp_path) == 0
    write(tmp_path / "command.log", "failures = 0\ncpu_s = 1.2\n")
    with pytest.raises(cpu.CountError):
        cpu.run_count(tmp_path)


# ---------------------------------------------------------------------------
# Runs that a configuration needs
# ---------------------------------------------------------------------------
def test_expected_runs_follow_the_rows(project):
    expected = cpu.expected_runs("signoff/kit.toml")
    assert expected == {bench: set(names) for bench, names in RUNS.items()}


def test_row_with_conditions_fails(project, tmp_path):
    write(tmp_path / "signoff" / "lim.toml", LIMITS + '[[spec]]\nname = "hot"\nfigure = "startup.settle_us"\nat = {temp = 85}\n')
    with pytest.raises(cpu.CountError):
        cpu.expected_runs("signoff/kit.toml")


def test_table_adds_runs_by_bench(project):
    table = cpu.bench_table(project, cpu.expected_runs("signoff/kit.toml"))
    assert table["whole"] == (4, 4000, 240)
    assert table["logic"] == (1, 1000, 60)
    # decks print no CPU of their own here
    assert table["startup"] == (2, 2 * 9539, None)


@pytest.mark.parametrize("run", ["whole/slow_sample_2", "whole/tt", "startup/slow", "logic/tt"])
def test_missing_run_fails(project, run):
    for path in sorted((project / run).iterdir()):
        path.unlink()
    (project / run).rmdir()
    with pytest.raises(cpu.CountError):
        cpu.bench_table(project, cpu.expected_runs("signoff/kit.toml"))


def test_empty_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu.CountError):
        cpu.bench_table(tmp_path / "spec", {})


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(cpu.CountError):
        cpu.bench_table(tmp_path / "spec", {})


def test_bench_without_runs_fails(project):
    (project / "spare").mkdir()
    with pytest.raises(cpu.CountError):
        cpu.bench_table(project, cpu.expected_runs("signoff/kit.toml"))


# ---------------------------------------------------------------------------
# Time records and the gate
# ---------------------------------------------------------------------------
def test_garbled_time_record_fails(tmp_path):
    write(tmp_path / "time.txt", "Command exited with non-zero status 1\n")
    with pytest.raises(cpu.CountError):
        cpu.total_seconds(tmp_path / "time.txt")


def test_time_record_is_user_plus_system(tmp_path):
    write(tmp_path / "time.txt", "Command exited with non-zero status 1\n1200.50 30.25\n")
    assert cpu.total_seconds(tmp_path / "time.txt") == pytest.approx(1230.75)


def test_limit_gates_the_count(project, capsys):
    total = 5000 + 2 * 9539
    assert cpu.main(["signoff/kit.toml=time.txt", "--limit", str(total + 1)]) == 0
    out = capsys.readouterr().out
    assert "10.0" in out and f"{total:.4g}" in out
    assert cpu.main(["signoff/kit.toml=time.txt", "--limit", str(total - 1)]) == 1


def test_gate_fails_on_a_broken_run(project):
    write(project / "logic" / "tt" / "command.log", "failures = 0\ncpu_s = 1\n")
    assert cpu.main(["signoff/kit.toml=time.txt", "--limit", "1e12"]) == 1


FAULTS = {"spec": [{"name": "cutoff_10mhz", "figure": "cutoff.error_10mhz_pct"},
                   {"name": "bias_startup", "figure": "startup.settle_us"}],
          "fault": [{"patch": "tests/faults/bank_branch_on_u1.patch", "fails": "spec:cutoff_10mhz"},
                    {"patch": "tests/faults/bias_powerdown_on_enable.patch", "fails": "spec:bias_startup"},
                    {"patch": "tests/faults/missing_cap_topvia.patch", "fails": "lvs"}]}


def fault_run(faults, name, bench, corner="tt"):
    run = faults / name / "run" / "spec" / bench / corner
    write(run / "command.log", "count = 12\ncpu_s = 3\n")
    return run


def test_fault_runs_are_counted(tmp_path):
    faults = tmp_path / "faults"
    assert cpu.fault_runs(faults, {"spec": [], "fault": [{"fails": "lvs"}]}) == []
    bank = fault_run(faults, "bank_branch_on_u1", "cutoff")
    bias = [fault_run(faults, "bias_powerdown_on_enable", "startup", corner) for corner in ("slow_cold", "tt")]
    assert cpu.fault_runs(faults, FAULTS) == [bank] + bias
    assert cpu.run_count(bank) == 12


@pytest.mark.parametrize("missing", ["bank_branch_on_u1", "bias_powerdown_on_enable"])
def test_a_fault_without_its_own_runs_fails(tmp_path, missing):
    faults = tmp_path / "faults"
    fault_run(faults, "bank_branch_on_u1", "cutoff")
    fault_run(faults, "bias_powerdown_on_enable", "startup")
    for path in sorted((faults / missing).rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(cpu.CountError, match=missing):
        cpu.fault_runs(faults, FAULTS)


def test_runs_of_another_bench_do_not_stand_for_a_fault(tmp_path):
    faults = tmp_path / "faults"
    fault_run(faults, "bank_branch_on_u1", "whole")
    fault_run(faults, "bias_powerdown_on_enable", "startup")
    with pytest.raises(cpu.CountError, match="bench cutoff"):
        cpu.fault_runs(faults, FAULTS)


def test_fault_of_an_unknown_row_fails(tmp_path):
    with pytest.raises(cpu.CountError):
        cpu.fault_runs(tmp_path, {"spec": [], "fault": [{"patch": "a.patch", "fails": "spec:nothing"}]})


def test_named_fault_uses_its_name(tmp_path):
    run = fault_run(tmp_path, "slow_bias", "startup")
    config = {"spec": FAULTS["spec"], "fault": [{"name": "slow bias", "build": "true", "fails": "spec:bias_startup"}]}
    assert cpu.fault_runs(tmp_path, config) == [run]


def test_every_fault_of_the_filter_names_a_row_with_a_bench(monkeypatch):
    monkeypatch.chdir(cpu.ROOT)
    config = cpu.configuration("signoff/kitrac.toml")
    rows = {row["name"]: row["figure"].split(".")[0] for row in config["spec"]}
    benches = {bench["name"] for bench in config["bench"]}
    aimed = [fault["fails"].partition(":")[2] for fault in config["fault"] if fault["fails"].startswith("spec:")]
    assert aimed and all(rows[row] in benches for row in aimed)
