# ---------------------------------------------------------------------------
# test_bench_checks.py    HD3 swing check and least local margins
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from kitrac import bench

CALIBRATION_LOG = "trim_code = 15\ndone_us = 2.93\nbias_settle_us = 0.06\nprobe_v = 1.25e-03\n"
OPERATING_POINT = "Variables:\n\t0\tv(outp)\tvoltage\nValues:\n 0\t0.4\n"
GAIN_LOG = "gain_5mhz = 0.80\ngain_20mhz = 0.70\nprobe_v = 1.25e-03\n"


class HD3Run:
    """Stands in for the filter: each run's output peak is the true gain times
    the input, up to a clip, with a third harmonic at a known level."""

    def __init__(self, folder, gain_error=1.05, clip=1.0, hd3_dbc=-60.0):
        self.folder, self.gain_error, self.clip, self.hd3_dbc = folder, gain_error, clip, hd3_dbc
        self.names = []

    def simulate(self, name, parts, params, outputs, control=(), levels=None, nodesets=None):
        self.names.append(name)
        if name == "calibration":
            return CALIBRATION_LOG
        if name == "filter_op":
            for output in outputs:
                (self.folder / output).write_text(OPERATING_POINT)
            return ""
        if name == "filter_gain":
            return GAIN_LOG
        key = "5mhz" if params["u2v"] == 0 else "20mhz"
        small_signal = float(GAIN_LOG.split(f"gain_{key} = ")[1].split()[0])
        peak = min(small_signal * self.gain_error * params["amp"], self.clip)
        tone = params["tone"]
        time = np.arange(64 * 8) / (tone * 64)
        phase = 2 * np.pi * tone * time
        out = peak * (np.sin(phase) + 10 ** (self.hd3_dbc / 20) * np.sin(3 * phase))
        (self.folder / "hd3.dat").write_text("time out\n" + "".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, out)))
        return "probe_v = 1.25e-03\n"


@pytest.fixture(autouse=True)
def plain_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HD3_RELTOL", raising=False)
    monkeypatch.delenv("SIGNOFF_HD3_SWING", raising=False)


# ---------------------------------------------------------------------------
# HD3 swing
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("gain_error", [1.05, 0.95])
def test_second_run_corrects_the_swing(tmp_path, gain_error):
    run = HD3Run(tmp_path, gain_error=gain_error)
    figures = {}
    bench.hd3_bench(run, figures)
    assert run.names.count("filter_hd3_5mhz_1") == 1 and run.names.count("filter_hd3_20mhz_1") == 1
    for key in ("5mhz", "20mhz"):
        assert figures[f"out_{key}_vppd"] == pytest.approx(0.8, rel=0.01)
        assert figures[f"hd3_{key}_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_first_run_on_the_swing_is_kept(tmp_path):
    run = HD3Run(tmp_path, gain_error=1.004, hd3_dbc=-52.0)
    figures = {}
    bench.hd3_bench(run, figures)
    assert "filter_hd3_5mhz_1" not in run.names
    assert figures["hd3_20mhz_dbc"] == pytest.approx(-52.0, abs=0.01)


@pytest.mark.parametrize("clip", [0.30, 0.394])
def test_a_swing_never_reached_fails(tmp_path, clip):
    with pytest.raises(bench.BenchError, match="Vppd"):
        bench.hd3_bench(HD3Run(tmp_path, clip=clip), {})


def test_a_swing_just_inside_the_tolerance_passes(tmp_path):
    figures = {}
    bench.hd3_bench(HD3Run(tmp_path, clip=0.398), figures)
    assert figures["out_5mhz_vppd"] == pytest.approx(0.796, rel=2e-3)


# ---------------------------------------------------------------------------
# Least local margins
# ---------------------------------------------------------------------------
def margins(low_file, low_value, other=70.0):
    files = [f"loop_{key}_{name}_{loop}.dat" for key in bench.SETTINGS for name in bench.OPAMPS for loop in bench.LOOPS]
    files += [f"loop_replica_{phase}_{loop}.dat" for phase in bench.REPLICA_PHASES for loop in bench.LOOPS]
    values = {name: other + 0.5 * k for k, name in enumerate(files)}
    values[low_file] = low_value
    return values


def test_least_margin_of_a_filter_loop():
    figures = bench.least_margins(margins("loop_10mhz_xoa2_cm1.dat", 51.5))
    assert figures["pm_min_deg"] == 51.5 and figures["pm_cm1_deg"] == 51.5
    assert figures["pm_diff_deg"] == 70.0 and figures["pm_cm2_deg"] == 71.0
    assert figures["pm_replica_reset_deg"] == 83.5 and figures["pm_replica_ramp_deg"] == 85.0


def test_least_margin_of_a_replica_loop():
    figures = bench.least_margins(dict(reversed(margins("loop_replica_ramp_diff.dat", 50.5).items())))
    assert figures["pm_min_deg"] == 50.5 and figures["pm_diff_deg"] == 50.5
    assert figures["pm_replica_ramp_deg"] == 50.5 and figures["pm_replica_reset_deg"] == 83.5
    assert figures["pm_cm1_deg"] == 70.5


def test_margins_of_a_missing_loop_fail():
    values = {name: value for name, value in margins("loop_5mhz_xoa1_diff.dat", 60.0).items()
              if "replica_reset" not in name}
    with pytest.raises(bench.BenchError):
        bench.least_margins(values)
