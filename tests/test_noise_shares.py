# ---------------------------------------------------------------------------
# test_noise_shares.py    noise power of each device group
# ---------------------------------------------------------------------------
import math

import pytest

from kitrac import bench, measure

# a noise2 plot as ngspice writes it, in V rms: every device's own figure,
# which the kit's models do not give as the sum of their generators, then
# its generators; a flicker generator may be written twice
VECTORS = [
    ("onoise_total_rsrc_p_thermal", 2e-6),
    ("inoise_total", 41e-6),
    ("inoise_total_rsrc_p", 30e-6),
    ("onoise_total", math.sqrt(76e-12)),
    ("onoise_total_n.xcore.xoa1.xcore.x0.nsg13_lv_nmos", 9e-6),
    ("onoise_total_n.xcore.xoa1.xcore.x0.nsg13_lv_nmos_flicker", 0),
    ("onoise_total_n.xcore.xoa1.xcore.x0.nsg13_lv_nmos_flicker", 3e-6),
    ("onoise_total_n.xcore.xoa1.xcore.x0.nsg13_lv_nmos_idid", 4e-6),
    ("onoise_total_n.xcore.xoa1.xcore.x0.nsg13_lv_nmos_igig", 0),
    ("onoise_total_n.xcore.xcal.xrep.xamp.xcore.x458.nr1", 10e-6),
    ("onoise_total_n.xcore.xcal.xrep.xamp.xcore.x458.nr1_body 1/f noise", 0),
    ("onoise_total_n.xcore.xcal.xrep.xamp.xcore.x458.nr1_body thermal noise", 1e-6),
    ("onoise_total_n.xcore.xcal.xrep.xamp.xcore.x458.nr1_end 1 resistance thermal noise", 0),
    ("onoise_total_n.xcore.xrin_p.xu0.xbody.nr1", 2e-6),
    ("onoise_total_n.xcore.xrin_p.xu0.xbody.nr1_body 1/f noise", 0),
    ("onoise_total_n.xcore.xrin_p.xu0.xbody.nr1_body thermal noise", 6e-6),
    ("onoise_total_n.xcore.xrin_p.xu0.xsw0.nsg13_lv_nmos", 7e-6),
    ("onoise_total_n.xcore.xrin_p.xu0.xsw0.nsg13_lv_nmos_flicker", 0),
    ("onoise_total_n.xcore.xrin_p.xu0.xsw0.nsg13_lv_nmos_flicker", 0),
    ("onoise_total_n.xcore.xrin_p.xu0.xsw0.nsg13_lv_nmos_idid", 3e-6),
    ("onoise_total_r.xcore.xc1_p.r1", 1e-6),
    ("onoise_total_r.xcore.xc1_p.r1_1overf", 0),
    ("onoise_total_r.xcore.xc1_p.r1_thermal", 1e-6),
    ("onoise_total_rsrc_p", 2e-6),
    ("onoise_total_rsrc_p_1overf", 0),
]


def raw_file(folder, vectors=VECTORS, name="noise_parts.raw"):
    """vectors as a one-point ASCII raw file of ngspice."""
    names = "".join(f"\t{index}\tv({vector})\tvoltage\n" for index, (vector, _) in enumerate(vectors))
    values = "".join(f"{' 0' if index == 0 else ''}\t{value:.15e}\n" for index, (_, value) in enumerate(vectors))
    path = folder / name
    path.write_text(f"Title: * filter_noise at tt\nPlotname: Integrated Noise\nFlags: real\n"
                    f"No. Variables: {len(vectors)}\nNo. Points: 1\nVariables:\n{names}Values:\n{values}")
    return path


def test_device_power_is_the_sum_of_its_generators(tmp_path):
    devices, total = measure.device_noise(measure.read_point(raw_file(tmp_path)))
    assert total == pytest.approx(76e-12)
    assert sum(power for power, _ in devices.values()) == pytest.approx(total)

    # both flicker generators count, the device's own figure does not
    power, generators = devices["n.xcore.xoa1.xcore.x0.nsg13_lv_nmos"]
    assert power == pytest.approx(25e-12) and sorted(generators) == ["flicker", "idid", "igig"]
    assert devices["rsrc_p"] == (pytest.approx(4e-12), ("thermal", "1overf"))
    assert len(devices) == 6


def test_shares_of_opamps_resistors_and_the_rest(tmp_path):
    shares = bench.noise_shares(raw_file(tmp_path))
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


def test_generators_that_miss_the_total_fail(tmp_path):
    vectors = [(name, 1.01 * value if name == "onoise_total" else value) for name, value in VECTORS]
    with pytest.raises(bench.BenchError, match="sum to"):
        bench.noise_shares(raw_file(tmp_path, vectors))


@pytest.mark.parametrize("old, new", [("No. Points: 1", "No. Points: 2"), ("\t3.000000000000000e-05", ""),
                                      ("Values:", "Points:")])
def test_garbled_raw_files_fail(tmp_path, old, new):
    path = raw_file(tmp_path)
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(measure.MeasureError):
        measure.read_point(path)
