# ---------------------------------------------------------------------------
# test_transient_op.py    reset before each analysis after a transient op
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from kitrac import bench, model

CASES = Path(__file__).parent / "cases" / "transient_op"


@pytest.fixture
def stand_in_run(stand_in_ngspice):
    return lambda log: stand_in_ngspice(lambda number: (CASES / log).read_text())


def control(*lines):
    return [".control", "set num_threads=1", *lines, "quit", ".endc"]


# ---------------------------------------------------------------------------
# Analyses on one load after a transient op
# ---------------------------------------------------------------------------
def test_one_analysis_after_a_transient_op_passes(stand_in_run):
    run, decks = stand_in_run("transient_op.log")
    run.simulate("one", [], {}, [], control("alter @vin[acmag] = 1", "ac dec 10 1k 1g", "wrdata one.dat v(out)"))
    assert [name for name, _ in decks] == ["one.sp"]


def test_two_analyses_after_a_transient_op_run_again_with_resets(stand_in_run):
    run, decks = stand_in_run("transient_op.log")
    run.simulate("two", [], {}, [], control("save v(out)", "alter @vin[acmag] = 1", "op", "ac dec 10 1k 1g",
                                            "alter @vin[acmag] = 0", "noise v(out) vin dec 10 1k 1g"))
    assert [name for name, _ in decks] == ["two.sp", "two_reset.sp"]
    again = decks[1][1]
    assert "op\nrusage totiter\nreset\nsave v(out)\nalter @vin[acmag] = 1\nac dec" in again
    assert ("rusage totiter\nreset\nsave v(out)\nalter @vin[acmag] = 1\nalter @vin[acmag] = 0\nnoise v(out)"
            in again)
    assert bench.shared_loads(again) == []


def test_two_analyses_on_their_own_loads_pass(stand_in_run):
    run, decks = stand_in_run("transient_op.log")
    run.simulate("apart", [], {}, [], control("op", "alterparam u1v=1", "reset", "ac dec 10 1k 1g"))
    assert [name for name, _ in decks] == ["apart.sp"]


def test_two_analyses_without_a_transient_op_pass(stand_in_run):
    run, decks = stand_in_run("plain_op.log")
    run.simulate("plain", [], {}, [], control("op", "ac dec 10 1k 1g"))
    assert [name for name, _ in decks] == ["plain.sp"]


@pytest.mark.parametrize("lines", [("op", "if 1", "ac dec 10 1k 1g", "end"),
                                   ("op", "if 1", "alter @vin[acmag] = 1", "end", "ac dec 10 1k 1g")])
def test_an_analysis_that_cannot_take_a_reset_fails(stand_in_run, lines):
    run, decks = stand_in_run("transient_op.log")
    with pytest.raises(bench.BenchError, match="shares a load with an earlier analysis"):
        run.simulate("block", [], {}, [], control(*lines))
    assert [name for name, _ in decks] == ["block.sp"]


def test_continued_commands_are_given_again_whole():
    text = "\n".join(control("save v(a)", "+ v(b)", "op", "tran 1n 1u"))
    assert "reset\nsave v(a)\n+ v(b)\ntran 1n 1u" in bench.reset_each_analysis(text, "save")


# ---------------------------------------------------------------------------
# Every deck of the benches takes a reset before each analysis
# ---------------------------------------------------------------------------
def bench_decks(run):
    _, ports = bench.loop_core(run)
    _, replica_ports = bench.loop_replica(run)
    whole = bench.WHOLE_CONTROL.format(stop=4.3, quiet=3.7, vdd=1.2, half=0.6).split("\n")
    return {
        "calibration": (["calibration.sp"], []),
        "filter_ac": (["filter_fixture.cir", "filter_ac.cir"], []),
        "filter_noise": (["filter_fixture.cir", "filter_noise.cir"], []),
        "filter_hd3": (["filter_fixture.cir", "filter_hd3.cir"], []),
        "stability": (["filter_fixture.cir"], bench.loop_control(ports)),
        "stability_replica": (["filter_fixture.cir"], bench.replica_control(run, replica_ports)),
        "model_blocks": (["model_bias.cir", "model_blocks.cir"], model.block_control()),
        "model_cubic": (["model_bias.cir", "model_cubic.cir"], model.cubic_control(list(model.OPAMP_CASES))),
        "model_filter": (["model_filter.cir"], model.filter_control(noise="20mhz", im3=([0.1, 0.1], 1e-9, 1e-6))),
        "whole": (["whole.cir"], whole),
    }


@pytest.mark.parametrize("name", ["calibration", "filter_ac", "filter_noise", "filter_hd3", "stability",
                                  "stability_replica", "model_blocks", "model_cubic", "model_filter", "whole"])
def test_every_deck_takes_a_reset_before_each_analysis(stand_in_run, name):
    run, _ = stand_in_run("plain_op.log")
    parts, lines = bench_decks(run)[name]
    plain = run.deck(name, parts, {}, lines).read_text()
    again = run.deck(f"{name}_reset", parts, {}, lines, resets=True).read_text()
    assert bench.shared_loads(again) == []
    analyses = [line for _, line in bench.control_lines(plain) if bench.ANALYSIS.match(line)]
    assert [line for _, line in bench.control_lines(again) if bench.ANALYSIS.match(line)] == analyses
