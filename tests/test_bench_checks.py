# ---------------------------------------------------------------------------
# test_bench_checks.py    least phase margins
# ---------------------------------------------------------------------------
import pytest

from kitrac import bench


# ---------------------------------------------------------------------------
# Least phase margins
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
