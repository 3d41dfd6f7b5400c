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
# Trim code
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner, code", [("tt", 15), ("slow_cold", 5), ("fast_hot", 27)])
def test_each_corner_has_its_code(monkeypatch, corner, code):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert opamp_op.trim_code() == (code, f"at {corner}")


@pytest.mark.parametrize("corner", ["fast_hot_low", ""])
def test_a_corner_without_a_code_fails(monkeypatch, corner):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    with pytest.raises(bench.BenchError, match="no trim code is known at corner .*--at code=N"):
        opamp_op.trim_code()


@pytest.mark.parametrize("corner", ["slow_cold", "fast_hot_low"])
def test_the_code_given_wins(monkeypatch, corner):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_CODE", "16.0")
    assert opamp_op.trim_code() == (16, f"set by --at at {corner}")


@pytest.mark.parametrize("text", ["x", "nan", "inf", "15.5", "-1", "32"])
def test_a_code_that_is_no_five_bit_code_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(bench.BenchError, match=f"code = {text} is not a five-bit code"):
        opamp_op.trim_code()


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
@pytest.mark.parametrize("values, expected", [([3.0, -5.0, 4.0], -5.0), ([-3.0, 5.0, -4.0], 5.0),
                                              ([1.0, 2.0, -0.5], 2.0)])
def test_the_largest_value_keeps_its_sign(values, expected):
    assert opamp_op.largest(values) == expected
    assert opamp_op.largest(list(reversed(values))) == expected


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
    values |= {"ibias": 28.5e-6, "cm1_high_0": 40.01e-6, "cm1_high_1": 40e-6, "cm1_low_0": 50e-6, "cm1_low_1": 50e-6}
    text = "".join(f"{name} = {value:.10e}\n" for name, value in values.items() if name != drop)
    if replace:
        text = text.replace(*replace)
    return text


@pytest.fixture
def op_run(stand_in_ngspice, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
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
    assert figures["trim_code"] == 15 and figures["ibias_ua"] == pytest.approx(28.5)
    out = capsys.readouterr().out
    assert "trim code 15 at tt: bias 28.5 uA into ibias" in out
    assert "5mhz   first-stage common mode  +12.00 mV" in out

    name, deck = decks[0]
    assert name == "opamp_op.sp"
    assert not any(f"cells/{level}.spice" in deck for level in bench.LEVELS)
    assert "\nxdut    vgp vgn outp outn cm ib en u1 u2 fix vdd 0 c1 c1g c2 c2 opamp_core\n" in deck
    assert "meas tran" not in deck
    assert deck.count("\nop\n") == 3 + 4
    assert "alterparam open=1" in deck and "alter vdrive dc = 0" in deck
    assert "@n.xdut.x3.nsg13_lv_pmos[vdss]" in deck
    assert f"\n.include {opamp_op.BIAS}\n" in deck
    assert "\n.param code = 15\n" in deck
    assert "\nxbias   en t0 t1 t2 t3 t4 load bias1 bias2 bias3 bias4 divider vdd 0 gm_bias\n" in deck
    assert "\nvib1    ib      bias1   dc 0\n" in deck
    assert deck.index("let ibias = i(vib1)") < deck.index("alterparam nu=2")


def test_the_code_given_reaches_the_deck(op_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CODE", "27.0")
    run, decks = op_run()
    figures = {}
    opamp_op.opamp_op_bench(run, figures)
    assert figures["trim_code"] == 27
    assert "\n.param code = 27\n" in decks[0][1]
    assert "trim code 27 set by --at at tt:" in capsys.readouterr().out


def test_an_unknown_corner_without_a_code_runs_nothing(op_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot_low")
    run, decks = op_run()
    with pytest.raises(bench.BenchError, match="no trim code is known at corner fast_hot_low"):
        opamp_op.opamp_op_bench(run, {})
    assert decks == []


@pytest.mark.parametrize("current", ["0.0000000000e+00", "-2.8500000000e-05"])
def test_a_bias_that_feeds_no_current_fails(op_run, current):
    run, _ = op_run(replace=("ibias = 2.8500000000e-05", f"ibias = {current}"))
    with pytest.raises(bench.BenchError, match="the bias gives .* uA into ibias at code 15"):
        opamp_op.opamp_op_bench(run, {})


@pytest.mark.parametrize("drop", ["ibias", "first_cm_10mhz", "output_offset_20mhz", "cm1_low_1", "margin_5mhz_x3",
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
