# ---------------------------------------------------------------------------
# test_noise_shares.py    noise power of each device group
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from kitrac import bench, measure

CASES = Path(__file__).parent / "cases" / "noise_shares"


def test_device_power_is_the_sum_of_its_generators():
    devices, total = measure.device_noise(measure.read_point(CASES / "noise_parts.raw"))
    assert total == pytest.approx(76e-12)
    assert sum(power for power, _ in devices.values()) == pytest.approx(total)

    # both flicker generators count, the device's own figure does not
    power, generators = devices["n.xcore.xoa1.xcore.x0.nsg13_lv_nmos"]
    assert power == pytest.approx(25e-12) and sorted(generators) == ["flicker", "idid", "igig"]
    assert devices["rsrc_p"] == (pytest.approx(4e-12), ("thermal", "1overf"))
    assert len(devices) == 6


def test_shares_of_opamps_resistors_and_the_rest():
    shares = bench.noise_shares(CASES / "noise_parts.raw")
    assert shares["opamp"] == pytest.approx(100 * 26 / 76)
    assert shares["resistor"] == pytest.approx(100 * 41 / 76)
    assert shares["other"] == pytest.approx(100 * 9 / 76)


@pytest.mark.parametrize("device, generators, group", [
    ("n.xcore.xoa3.xcore.x12.nsg13_lv_pmos", ("idid",), "opamp"),
    ("n.xcore.xcal.xrep.xamp.xcore.x458.nr1", ("body thermal noise",), "opamp"),
    ("n.xcore.xr23_n.xu2b.xseg4.nr1", ("body thermal noise",), "resistor"),
    ("r.xcore.xc3_n.r1", ("thermal",), "resistor"),
    ("rload_n", ("thermal",), "resistor"),
    ("n.xcore.xr23_n.xu2b.xsw4.nsg13_lv_nmos", ("idid",), "other"),
    ("n.xcore.xcal.xbias.xmn1.nsg13_lv_nmos", ("idid",), "other"),
])
def test_groups(device, generators, group):
    assert bench.noise_group(device, generators) == group


def test_generators_that_miss_the_total_fail():
    with pytest.raises(bench.BenchError, match="sum to"):
        bench.noise_shares(CASES / "total_off.raw")


@pytest.mark.parametrize("old, new", [("No. Points: 1", "No. Points: 2"), ("\t3.000000000000000e-05", ""),
                                      ("Values:", "Points:")])
def test_garbled_raw_files_fail(tmp_path, old, new):
    path = tmp_path / "noise_parts.raw"
    path.write_text((CASES / "noise_parts.raw").read_text().replace(old, new, 1))
    with pytest.raises(measure.MeasureError):
        measure.read_point(path)
