# ---------------------------------------------------------------------------
# test_whole_bench.py    saturation margins and the supply-ramp case
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from kitrac import bench

CASES = Path(__file__).parent / "cases" / "saturation"
STAND_IN = (CASES / "opamp_core.spice").read_text()

GROUPS = {"tail": ["x10", "x18", "x20", "x3"], "first_load": ["x22", "x6", "x7"],
          "second_load": ["x13", "x14", "x19"], "first_cascode": ["x8", "x9"], "diode_cascode": ["x23"]}


def without(text, *devices):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in ([device] for device in devices))


def names(groups):
    return {group: sorted(device[0] for device in found) for group, found in groups.items()}


# ---------------------------------------------------------------------------
# Picking the tails, loads and cascodes
# ---------------------------------------------------------------------------
def test_groups_of_the_stand_in():
    assert names(bench.saturation_devices(STAND_IN)) == GROUPS


def test_devices_keep_their_type_and_nets():
    groups = bench.saturation_devices(STAND_IN)
    assert ("x10", "p", "xb0_tail", "vdd") in groups["tail"]
    assert ("x7", "n", "vss", "net_4_4_58") in groups["first_load"]


def test_picking_ignores_device_numbers():
    renumbered = re.sub(r"(?m)^X(\d+)", lambda found: f"X{700 - int(found[1])}", STAND_IN)
    assert names(bench.saturation_devices(renumbered)) == {
        group: sorted(f"x{700 - int(name[1:])}" for name in found) for group, found in GROUPS.items()}


def test_picking_ignores_inner_net_names():
    renamed = STAND_IN
    for index, net in enumerate(("xb0_tail", "xb1_tail", "net_3_2_58", "net_4_4_58", "nr1", "vcn", "on0", "on1", "lg21")):
        renamed = re.sub(rf"\b{net}\b", f"w{index}_7", renamed)
    assert names(bench.saturation_devices(renamed)) == GROUPS


@pytest.mark.parametrize("devices, group", [(["X8", "X9"], "first-stage cascode"),
                                            (["X23"], "cm1 diode cascode"),
                                            (["X3", "X10", "X18", "X20"], "tail"),
                                            (["X1", "X15"], "tail"),
                                            (["X6", "X7", "X22"], "first-stage load"),
                                            (["X13", "X14", "X19"], "second-stage load")])
def test_a_missing_group_fails(devices, group):
    with pytest.raises(bench.BenchError, match=group):
        bench.saturation_devices(without(STAND_IN, *devices))


@pytest.mark.parametrize("text", [STAND_IN.replace(" cm2g\n", "\n", 1), STAND_IN.replace("opamp_core", "opamp_top"), ""])
def test_a_missing_port_or_cell_fails(text):
    with pytest.raises(bench.BenchError):
        bench.saturation_devices(text)


def test_control_lines_name_each_opamp_device():
    groups = {"tail": [("x3", "p", "vdd", "t")], "first_load": [("x6", "n", "a", "vss")]}
    save, lines = bench.saturation_lines(groups, 3.7, 4.3, ["xoa1", "xoa3"])
    assert "@n.xcore.xoa3.xcore.x3.nsg13_lv_pmos[vdss]" in save
    assert "@n.xcore.xoa1.xcore.x6.nsg13_lv_nmos[ids]" in save
    assert "let vds_vdsat = @n.xcore.xoa1.xcore.x6.nsg13_lv_nmos[vds] - @n.xcore.xoa1.xcore.x6.nsg13_lv_nmos[vdss]" in lines
    assert "meas tran least_xoa3_x3 min vds_vdsat from=3.7u to=4.3u" in lines
    assert "print margin_xoa1_x6 current_xoa1_x6" in lines
    assert len({line for line in lines if line.startswith("meas")}) == 4


# ---------------------------------------------------------------------------
# Least margins from the log
# ---------------------------------------------------------------------------
SMALL = {"tail": [("x3", "p", "vdd", "t0"), ("x10", "p", "t1", "vdd")], "first_load": [("x6", "n", "a", "vss")]}


def log(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def margins(tail3=0.12, tail10=0.07, load=0.01, current10=40e-6, opamp="xoa1"):
    return {f"margin_{opamp}_x3": tail3, f"current_{opamp}_x3": 40e-6, f"margin_{opamp}_x10": tail10,
            f"current_{opamp}_x10": current10, f"margin_{opamp}_x6": load, f"current_{opamp}_x6": 20e-6}


def test_least_margin_of_each_group():
    least = bench.saturation_margins(log(margins()), SMALL, ["xoa1"])
    assert least == {("tail", "xoa1"): (0.07, "x10"), ("first_load", "xoa1"): (0.01, "x6")}


def test_least_tail_in_the_other_order():
    least = bench.saturation_margins(log(margins(tail3=0.05)), SMALL, ["xoa1"])
    assert least["tail", "xoa1"] == (0.05, "x3")


def test_an_off_device_is_left_out():
    least = bench.saturation_margins(log(margins(tail10=-0.3, current10=-2e-12)), SMALL, ["xoa1"])
    assert least["tail", "xoa1"] == (0.12, "x3")


def test_an_opamp_whose_group_is_off_is_left_out():
    values = margins() | margins(load=-0.5, opamp="xoa2") | {"current_xoa2_x6": 1e-10}
    least = bench.saturation_margins(log(values), SMALL, ["xoa1", "xoa2"])
    assert ("first_load", "xoa2") not in least and least["first_load", "xoa1"] == (0.01, "x6")


def test_a_group_without_current_fails():
    values = margins() | {"current_xoa1_x6": 0}
    with pytest.raises(bench.BenchError, match="first-stage load"):
        bench.saturation_margins(log(values), SMALL, ["xoa1"])


@pytest.mark.parametrize("missing", ["margin_xoa1_x6", "current_xoa1_x10"])
def test_a_missing_value_fails(missing):
    values = margins()
    del values[missing]
    with pytest.raises(bench.BenchError, match=missing):
        bench.saturation_margins(log(values), SMALL, ["xoa1"])


def test_a_twice_printed_value_fails():
    with pytest.raises(bench.BenchError):
        bench.saturation_margins(log(margins()) + "margin_xoa1_x3 = 0.2\n", SMALL, ["xoa1"])


def test_report_gives_the_least_of_each_group(capsys):
    least = {("tail", "xoa1"): (0.07, "x10"), ("tail", "xoa2"): (0.031, "x3"), ("first_load", "xoa1"): (-0.004, "x6")}
    figures = bench.saturation_report(least, SMALL)
    assert figures == {"tail_margin_mv": pytest.approx(31), "first_load_margin_mv": pytest.approx(-4)}
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 3
    assert printed[0].split()[-5:] == ["xoa1", "x6", "a-vss", "-4.0", "mV"]


# ---------------------------------------------------------------------------
# Calibration from the start of a supply ramp
# ---------------------------------------------------------------------------
RAMP_LOG = """trim_code = 14
bias_first_pct = -0.35
bias_settle_us = 0.97
first_trial_us = 1.15
done_us = 2.93
"""


class RampRun:
    def __init__(self, folder, log=RAMP_LOG):
        self.folder, self.log, self.calls = folder, log, []

    def simulate(self, name, parts, params, outputs, control=(), levels=None, nodesets=None):
        self.calls.append((name, parts, params, levels))
        return self.log


@pytest.fixture
def kit(tmp_path, monkeypatch):
    spice = tmp_path / "nokit" / bench.STANDARD_CELLS
    spice.parent.mkdir(parents=True)
    spice.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                     ".subckt sg13g2_buf_1 X A VDD VSS\nXN0 net1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.delenv("SIGNOFF_RAMP_US", raising=False)
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.mark.parametrize("settle, first, pct", [(0.97, 1.15, -0.35), (1.149, 1.15, 0.99), (0.2, 1.15, -1.0)])
def test_guard_passes(settle, first, pct):
    assert bench.ramp_failures(settle, first, pct) == []


@pytest.mark.parametrize("settle, first, pct, count", [(1.16, 1.15, 0.2, 1), (1.15, 1.15, 0.2, 1), (0.5, 1.15, 1.01, 1),
                                                        (0.5, 1.15, -1.6, 1), (1.3, 1.15, -2.0, 2),
                                                        (float("nan"), 1.15, 0.2, 1), (0.5, 1.15, float("nan"), 1)])
def test_guard_fails(settle, first, pct, count):
    assert len(bench.ramp_failures(settle, first, pct)) == count


def test_ramp_figures_under_their_own_names(kit):
    run = RampRun(kit)
    figures = {}
    bench.ramp_calibration(run, figures)
    assert figures == {"ramp_us": 1.0, "ramp_trim_code": 14, "ramp_bias_first_pct": -0.35, "ramp_bias_settle_us": 0.97,
                       "ramp_first_trial_us": 1.15, "ramp_done_us": 2.93}
    name, parts, params, levels = run.calls[0]
    assert parts == ["calibration_ramp.sp", "calibration_figures.cir"] and params == {"ramp": "1u"}
    copy = (kit / "standard_cells.spice").read_text()
    assert levels[-1] == kit / "standard_cells.spice"
    assert "sg13g2_buf_1" in copy and "sg13g2_inv_1" not in copy


def test_ramp_length_from_the_environment(kit, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP_US", "1.5")
    run = RampRun(kit)
    bench.ramp_calibration(run, {})
    assert run.calls[0][2] == {"ramp": "1.5u"}
    for text in ("x", "0", "4"):
        monkeypatch.setenv("SIGNOFF_RAMP_US", text)
        with pytest.raises(bench.BenchError):
            bench.ramp_calibration(RampRun(kit), {})


@pytest.mark.parametrize("old, new", [("bias_settle_us = 0.97", "bias_settle_us = 1.2"),
                                      ("bias_first_pct = -0.35", "bias_first_pct = 1.4"),
                                      ("first_trial_us = 1.15\n", ""), ("trim_code = 14", "trim_code = 40"),
                                      ("done_us = 2.93", "done_us = x")])
def test_a_failed_or_garbled_ramp_case_fails(kit, old, new):
    with pytest.raises(bench.BenchError):
        bench.ramp_calibration(RampRun(kit, RAMP_LOG.replace(old, new)), {})


def test_a_failed_guard_names_the_ramp_and_the_code(kit, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP_US", "2")
    figures = {}
    with pytest.raises(bench.BenchError, match=r"2 us supply ramp \(trim code 14\): the bias settles at 1\.200 us"):
        bench.ramp_calibration(RampRun(kit, RAMP_LOG.replace("bias_settle_us = 0.97", "bias_settle_us = 1.2")), figures)
    assert figures == {}


def test_done_must_rise_in_the_ramp_case(kit):
    with pytest.raises(bench.BenchError, match="done"):
        bench.ramp_calibration(RampRun(kit, RAMP_LOG.replace("done_us = 2.93", "done_us = -1")), {})


def test_missing_kit_cells_fail(kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit / "nowhere"))
    with pytest.raises(bench.BenchError):
        bench.ramp_calibration(RampRun(kit), {})
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(bench.BenchError):
        bench.ramp_calibration(RampRun(kit), {})


def test_a_missing_buffer_fails(kit, monkeypatch):
    monkeypatch.setattr(bench, "RAMP_BUFFERS", ["sg13g2_buf_1", "sg13g2_buf_16"])
    with pytest.raises(bench.BenchError, match="sg13g2_buf_16"):
        bench.ramp_calibration(RampRun(kit), {})
