# ---------------------------------------------------------------------------
# test_opamp_op.py    operating-point bench of the opamp alone
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from kitrac import bench, opamp_op

STAND_IN = Path(__file__).parent / "cases" / "saturation" / "opamp_core.spice"
KEYS = list(bench.SETTINGS)


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
def test_values_of_the_scaled_opamp(monkeypatch):
    monkeypatch.delenv("SIGNOFF_OPAMP_SCALE", raising=False)
    table, scale = opamp_op.values()
    assert scale == 1.4
    assert table == pytest.approx({"ibias": 28e-6, "r0": 20e3 / 1.4, "cf": 3.36e-12, "cvg": 1.596e-12})


def test_values_of_the_opamp_before_scaling(monkeypatch):
    monkeypatch.setenv("SIGNOFF_OPAMP_SCALE", "1.0")
    table, _ = opamp_op.values()
    assert table == pytest.approx({"ibias": 20e-6, "r0": 20e3, "cf": 2.4e-12, "cvg": 1.14e-12})


@pytest.mark.parametrize("text", ["x", "0.1", "nan"])
def test_a_bad_scale_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_OPAMP_SCALE", text)
    with pytest.raises(bench.BenchError, match="opamp_scale"):
        opamp_op.values()


# ---------------------------------------------------------------------------
# First-stage common-mode loop range
# ---------------------------------------------------------------------------
def steps(high=(40e-6, 40e-6), low=(50e-6, 50e-6)):
    return {("high", 0): high[0], ("high", 1): high[1], ("low", 0): low[0], ("low", 1): low[1]}


def test_range_of_a_10_ua_sense_tail_on_40_ua():
    percent, least, most = opamp_op.cm1_range(steps())
    assert percent == pytest.approx(100 / 9)
    assert (least, most) == (40e-6, 50e-6)


def test_a_step_short_of_full_steering_fails():
    with pytest.raises(bench.BenchError, match="not steered fully with cm1g high"):
        opamp_op.cm1_range(steps(high=(41e-6, 40e-6)))
    with pytest.raises(bench.BenchError, match="not steered fully with cm1g low"):
        opamp_op.cm1_range(steps(low=(49e-6, 50e-6)))


def test_a_small_difference_between_steps_passes():
    percent, _, _ = opamp_op.cm1_range(steps(high=(40.1e-6, 40e-6)))
    assert percent == pytest.approx(100 / 9)


def test_a_loop_the_wrong_way_round_fails():
    with pytest.raises(bench.BenchError, match="less with cm1g high"):
        opamp_op.cm1_range(steps(high=(50e-6, 50e-6), low=(40e-6, 40e-6)))


@pytest.mark.parametrize("current", [0.0, -40e-6])
def test_no_current_into_cm1_fails(current):
    with pytest.raises(bench.BenchError, match="cm1 takes"):
        opamp_op.cm1_range(steps(high=(current, current)))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_operating_point_lines_read_the_device_itself():
    groups = {"tail": [("x3", "p", "vdd", "t")]}
    _, lines = bench.saturation_lines(groups, None, None, ["5mhz"], instance="xdut")
    assert lines == ["let margin_5mhz_x3 = @n.xdut.x3.nsg13_lv_pmos[vds] - @n.xdut.x3.nsg13_lv_pmos[vdss]",
                     "let current_5mhz_x3 = @n.xdut.x3.nsg13_lv_pmos[ids]",
                     "print margin_5mhz_x3 current_5mhz_x3"]


def answer(groups, drop=None, replace=None):
    """Log of the opamp_op deck with every value that the bench reads."""
    values = {}
    for index, key in enumerate(KEYS):
        values |= {f"first_cm_{key}": 0.012 - 0.004 * index, f"output_offset_{key}": -1e-3 * index,
                   f"input_cm_{key}": 0.4}
        for found in groups.values():
            for name, *_ in found:
                values |= {f"margin_{key}_{name}": 0.1 - 0.01 * index, f"current_{key}_{name}": 20e-6}
    values |= {"cm1_high_0": 40.01e-6, "cm1_high_1": 40e-6, "cm1_low_0": 50e-6, "cm1_low_1": 50e-6}
    text = "".join(f"{name} = {value:.10e}\n" for name, value in values.items() if name != drop)
    if replace:
        text = text.replace(*replace)
    return text


@pytest.fixture
def op_run(stand_in_ngspice, monkeypatch):
    monkeypatch.delenv("SIGNOFF_OPAMP_SCALE", raising=False)
    groups = bench.saturation_devices(STAND_IN.read_text())

    def make(**changes):
        run, decks = stand_in_ngspice(lambda _: answer(groups, **changes))
        run.netlist = STAND_IN
        return run, decks

    return make


def test_the_bench_reads_every_figure(op_run, capsys):
    run, decks = op_run()
    figures = {}
    opamp_op.opamp_op_bench(run, figures)
    assert figures["first_cm_5mhz_mv"] == pytest.approx(12)
    assert figures["first_cm_mv"] == pytest.approx(12)
    assert figures["output_offset_mv"] == pytest.approx(-2)
    assert figures["cm1_range_pct"] == pytest.approx(100 / 9, rel=1e-3)
    assert figures["tail_margin_mv"] == pytest.approx(80)
    assert {"first_load_margin_mv", "first_cascode_margin_mv", "second_load_margin_mv"} <= set(figures)
    assert "5mhz   first-stage common mode  +12.00 mV" in capsys.readouterr().out

    name, deck = decks[0]
    assert name == "opamp_op.sp"
    assert not any(f"cells/{level}.spice" in deck for level in bench.LEVELS)
    assert "\nxdut    vgp vgn outp outn cm ib en u1 u2 fix vdd 0 c1 c1g c2 c2 opamp_core\n" in deck
    assert "meas tran" not in deck
    assert deck.count("\nop\n") == 3 + 4
    assert "alterparam open=1" in deck and "alter vdrive dc = 0" in deck
    assert "@n.xdut.x3.nsg13_lv_pmos[vdss]" in deck


@pytest.mark.parametrize("drop", ["first_cm_10mhz", "output_offset_20mhz", "cm1_low_1", "margin_5mhz_x3",
                                  "current_20mhz_x22"])
def test_a_missing_value_fails(op_run, drop):
    run, _ = op_run(drop=drop)
    with pytest.raises(bench.BenchError, match=drop):
        opamp_op.opamp_op_bench(run, {})


@pytest.mark.parametrize("garbled", ["nan", "-", "1.2e-3x"])
def test_a_value_that_is_no_number_fails(op_run, garbled):
    run, _ = op_run(replace=("first_cm_20mhz = 4.0000000000e-03", f"first_cm_20mhz = {garbled}"))
    with pytest.raises(bench.BenchError, match="first_cm_20mhz .* is not a number"):
        opamp_op.opamp_op_bench(run, {})


@pytest.mark.parametrize("net", ["o1p", "o1n"])
def test_an_extraction_without_the_first_stage_nets_fails(op_run, tmp_path, net):
    run, decks = op_run()
    run.netlist = tmp_path / "renamed.spice"
    run.netlist.write_text(re.sub(rf"\b{net}\b", "net_9_9", STAND_IN.read_text()))
    with pytest.raises(bench.BenchError, match=f"no net {net}"):
        opamp_op.opamp_op_bench(run, {})
    assert decks == []


def test_a_failed_bench_exits_non_zero(op_run, monkeypatch, capsys):
    run, _ = op_run(drop="cm1_high_0")
    monkeypatch.setattr(bench, "Run", lambda: run)
    assert opamp_op.main() == 1
    assert "bench opamp_op failed: 0 values of cm1_high_0" in capsys.readouterr().err
