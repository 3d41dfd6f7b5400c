# ---------------------------------------------------------------------------
# test_cpu.py    known answers of the CPU table
# ---------------------------------------------------------------------------
import pytest

from kitrac import cpu


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "build" / "signoff" / "kitrac" / "spec"
    write(folder / "whole" / "tt" / "command.log", "supply_ma = 4\ncpu_s = 600\n")
    write(folder / "whole" / "slow_cold" / "command.log", "cpu_s = 120.5\n")
    write(folder / "startup" / "tt" / "run.log", "settle_us = 1\nTotal analysis time (seconds) = 2.5\n")
    return folder


def test_runs_add_up_by_bench(spec):
    table = cpu.bench_seconds(spec)
    assert table["whole"] == (pytest.approx(720.5), 2)
    assert table["startup"] == (pytest.approx(2.5), 1)


def test_missing_cpu_line_fails(spec):
    write(spec / "noise" / "tt" / "command.log", "output_5mhz_uv = 250\n")
    with pytest.raises(cpu.CpuError):
        cpu.bench_seconds(spec)


def test_two_cpu_lines_fail(spec):
    write(spec / "noise" / "tt" / "command.log", "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(cpu.CpuError):
        cpu.bench_seconds(spec)


def test_garbled_time_record_fails(tmp_path):
    write(tmp_path / "time.txt", "Command exited with non-zero status 1\n")
    with pytest.raises(cpu.CpuError):
        cpu.total_seconds(tmp_path / "time.txt")


def test_time_record_is_user_plus_system(tmp_path):
    write(tmp_path / "time.txt", "Command exited with non-zero status 1\n1200.50 30.25\n")
    assert cpu.total_seconds(tmp_path / "time.txt") == pytest.approx(1230.75)


def test_budget_gates_the_sum(spec, tmp_path, monkeypatch):
    write(tmp_path / "time.txt", "7000 300\n")
    monkeypatch.chdir(tmp_path)
    assert cpu.main(["kitrac=time.txt", "--limit", "180"]) == 0
    write(tmp_path / "time.txt", "10000 900\n")
    assert cpu.main(["kitrac=time.txt", "--limit", "180"]) == 1


def test_budget_is_printed_without_failing(spec, tmp_path, monkeypatch, capsys):
    write(tmp_path / "time.txt", "10000 900\n")
    monkeypatch.chdir(tmp_path)
    assert cpu.main(["kitrac=time.txt", "--budget", "180"]) == 0
    assert "over the budget of 180 CPU-min" in capsys.readouterr().out
