# ---------------------------------------------------------------------------
# test_calsweep.py    known answers of the calibration sweep summary
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("calsweep", Path(__file__).parent.parent / "tools" / "calsweep.py")
calsweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(calsweep)

LOG = """bench start
cal_ideal_code = 14.4762
trim_code = 15
code_error_steps = 0.52385
cpu_s = 235.83
"""


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
def test_mean_and_sigma():
    result = calsweep.summary([0.5, -0.5, 0.5, -0.5])
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx(0.57735, rel=1e-4)


def test_worst_keeps_its_sign_in_either_order():
    assert calsweep.summary([0.2, -0.7, 0.1])["worst"] == pytest.approx(-0.7)
    assert calsweep.summary([-0.7, 0.2, 0.1])["worst"] == pytest.approx(-0.7)
    assert calsweep.summary([0.7, -0.2, 0.1])["worst"] == pytest.approx(0.7)


def test_code_high_means_cutoff_low():
    result = calsweep.summary([1.0, 1.0, 1.0])
    assert result["cutoff_low_pct"] == pytest.approx(-1.77)
    assert result["cutoff_high_pct"] == pytest.approx(-1.77)
    assert result["worst_cutoff_pct"] == pytest.approx(-1.77)


def test_three_sigma_span():
    result = calsweep.summary([0.0, 2.0])
    sigma = 2 ** 0.5
    assert result["cutoff_low_pct"] == pytest.approx(-1.77 * (1 + 3 * sigma))
    assert result["cutoff_high_pct"] == pytest.approx(-1.77 * (1 - 3 * sigma))


def test_one_sample_is_not_a_spread():
    with pytest.raises(calsweep.SweepError):
        calsweep.summary([0.3])


# ---------------------------------------------------------------------------
# Sample logs
# ---------------------------------------------------------------------------
def test_reads_the_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    figures = calsweep.read_sample(log)
    assert figures == {"trim_code": 15.0, "cal_ideal_code": 14.4762, "code_error_steps": 0.52385}


def test_missing_log_fails(tmp_path):
    with pytest.raises(calsweep.SweepError):
        calsweep.read_sample(tmp_path / "command.log")


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    for garbled in ("nan", "0.5x", "-"):
        log.write_text(LOG.replace("0.52385", garbled))
        with pytest.raises(calsweep.SweepError):
            calsweep.read_sample(log)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.replace("trim_code = 15\n", ""))
    with pytest.raises(calsweep.SweepError):
        calsweep.read_sample(log)


def test_twice_printed_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG + "trim_code = 16\n")
    with pytest.raises(calsweep.SweepError):
        calsweep.read_sample(log)
