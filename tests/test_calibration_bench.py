# ---------------------------------------------------------------------------
# test_calibration_bench.py    calibration figures and replica loop decks
# ---------------------------------------------------------------------------
import pytest

from kitrac import bench

DECK_LOG = """done_us = 2.9253
bias_first_pct = 0.0002
bias_settle_us = 0.061
trim_code = 15
probe_v = 1.25e-03
window_ns = 200.0
window_last_ns = 200.0
rep_min_v = 0.197
rep_max_v = 0.665
ramp_lo_v = 0.30
ramp_hi_v = 0.50
drift_mv = 0.01
cap_pf = 2.48
ideal_code = 14.476
"""


class FakeRun:
    """Hands back a fixed deck log in place of ngspice."""

    def __init__(self, folder, log=DECK_LOG, vdd=1.2):
        self.folder = folder
        self.log = log
        self.vdd = vdd

    def simulate(self, name, parts, params, outputs, control=(), levels=None, nodesets=None):
        return self.log


# ---------------------------------------------------------------------------
# Calibration figures
# ---------------------------------------------------------------------------
def test_code_error_against_the_ideal_code(tmp_path):
    figures = {}
    bench.calibration_bench(FakeRun(tmp_path), figures)
    assert figures["trim_code"] == 15
    assert figures["code_error_steps"] == pytest.approx(0.524)
    assert figures["cal_drift_mv"] == pytest.approx(0.01)


def test_code_error_below_the_ideal_code(tmp_path):
    figures = {}
    bench.calibration_bench(FakeRun(tmp_path, DECK_LOG.replace("trim_code = 15", "trim_code = 13")), figures)
    assert figures["code_error_steps"] == pytest.approx(-1.476)


@pytest.mark.parametrize("old, new", [("trim_code = 15\n", ""), ("trim_code = 15", "trim_code = 32"),
                                      ("trim_code = 15", "trim_code = 14.5"), ("ideal_code = 14.476", "ideal_code = x"),
                                      ("done_us = 2.9253", "done_us = 12"), ("bias_settle_us = 0.061\n", ""),
                                      ("bias_settle_us = 0.061", "bias_settle_us = nan")])
def test_missing_or_garbled_figures_fail(tmp_path, old, new):
    with pytest.raises(bench.BenchError):
        bench.calibration_bench(FakeRun(tmp_path, DECK_LOG.replace(old, new)), {})


def test_bias_settling_within_half_the_wait(tmp_path):
    figures = {}
    bench.calibration_bench(FakeRun(tmp_path, DECK_LOG.replace("bias_settle_us = 0.061", "bias_settle_us = 0.49")),
                            figures)
    assert figures["cal_bias_settle_us"] == pytest.approx(0.49)
    for late in ("0.51", "2.9"):
        with pytest.raises(bench.BenchError):
            bench.calibration_bench(FakeRun(tmp_path, DECK_LOG.replace("bias_settle_us = 0.061",
                                                                        f"bias_settle_us = {late}")), {})


# ---------------------------------------------------------------------------
# Replica loops
# ---------------------------------------------------------------------------
def test_replica_opamp_is_opened(tmp_path):
    path, ports = bench.loop_replica(FakeRun(tmp_path))
    text = path.read_text()
    assert ports["ip"] == "inp" and ports["in_"] == "inn"
    assert "xamp inp_b inn_b outp outn" in text and "opamp_core" in text
    assert not any(line.split()[-1:] == ["opamp"] for line in text.splitlines() if line.startswith("xamp"))
    assert "lhold_p  rampp hold_p 1e9" in text and "{hold_r}" in text


def test_replica_without_its_opamp_fails(tmp_path, monkeypatch):
    original = bench.Path.read_text
    monkeypatch.setattr(bench.Path, "read_text", lambda self, *a, **k: original(self).replace("xamp", "xopa"))
    with pytest.raises(bench.BenchError):
        bench.loop_replica(FakeRun(tmp_path))


def test_both_replica_phases_are_opened(tmp_path):
    _, ports = bench.loop_replica(FakeRun(tmp_path))
    lines = bench.replica_control(FakeRun(tmp_path, vdd=1.08), ports)
    assert "alterparam held_v=1.08" in lines and "alterparam held_v=0.0" in lines
    assert lines.count("alter vcal dc = 1.08") == 2
    for phase in ("reset", "ramp"):
        for loop in bench.LOOPS:
            assert f"wrdata loop_replica_{phase}_{loop}.dat loop_re loop_im" in lines
    assert any(line.startswith("ac dec 30 100k") for line in lines)
