# ---------------------------------------------------------------------------
# test_logic.py    kitrac_cal in Icarus
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from kitrac import logic

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, bench):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "kitrac_cal.sv"),
                    str(ROOT / "tests" / "logic" / bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    return done.stdout


def test_en_cycled_with_the_clock_stopped(tmp_path):
    out = run_bench(tmp_path, "en_cycle_tb.sv")
    assert "FAIL" not in out, out
    assert "1 passed, 0 failed" in out, out


# ---------------------------------------------------------------------------
# Command bench: reading the failure count
# ---------------------------------------------------------------------------
FINISH = "tests/logic/cal_tb.sv:148: $finish called at 826525000 (1ps)"


def test_failures_read_with_their_lines():
    text = f"FAIL 10.0 ns: one\nFAIL 20.0 ns: two\nfailures = 2\n{FINISH}\n"
    assert logic.read_failures(text) == 2
    assert logic.read_failures(f"failures = 0\n{FINISH}\n") == 0


@pytest.mark.parametrize("text", [
    "",
    f"FAIL 10.0 ns: one\n{FINISH}\n",
    "failures = three\n",
    "failures: 0\n",
    "failures = 0 of 5\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "failures = 0\nFAIL 30.0 ns: late\n",
    "FAIL 10.0 ns: one\nfailures = 0\n",
    "failures = 2\n",
])
def test_missing_or_garbled_failures_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_failures(text)


def fake_bench(tmp_path, body):
    source = tmp_path / "fake_tb.sv"
    source.write_text(f"module fake_tb;\n    initial begin\n{body}\n        $finish;\n    end\nendmodule\n")
    return {"fake_tb": [str(source)]}


def run_main(tmp_path, monkeypatch, benches):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path / "run"
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(logic, "BENCHES", benches)
    monkeypatch.setattr(logic, "RTL", [])
    return logic.main([])


def test_bench_counts_its_failures(tmp_path, monkeypatch, capsys):
    body = '        $display("FAIL 1.0 ns: a");\n        $display("FAIL 2.0 ns: b");\n' \
           '        $display("failures = 2");'
    assert run_main(tmp_path, monkeypatch, fake_bench(tmp_path, body)) == 0
    assert "\nfailures = 2\n" in capsys.readouterr().out


@pytest.mark.parametrize("body", [
    '        $display("all checks passed");',
    '        $display("failures = ");',
    '        $display("failures = 0")',
])
def test_bench_without_a_count_fails(tmp_path, monkeypatch, capsys, body):
    assert run_main(tmp_path, monkeypatch, fake_bench(tmp_path, body)) == 1
    assert "failures" not in capsys.readouterr().out


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, {"fake_tb": [str(tmp_path / "absent_tb.sv")]}) == 1
    assert "failures" not in capsys.readouterr().out


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1
