# ---------------------------------------------------------------------------
# test_logic.py    kitrac_cal in Icarus
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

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
