# ---------------------------------------------------------------------------
# test_local_margin.py    local margin and undecided loops
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from kitrac import bench, measure

CASES = Path(__file__).parent / "cases" / "local_margin"


class Folder:
    folder = CASES


def loop(name):
    table = measure.read_table(CASES / f"{name}.dat", ["frequency", "loop_re", "loop_im"], rows=100)
    return table["frequency"], table["loop_re"] + 1j * table["loop_im"]


# ---------------------------------------------------------------------------
# Phase steps below the crossing
# ---------------------------------------------------------------------------
def test_smooth_loop_passes():
    assert measure.local_margin(*loop("smooth")) == pytest.approx(84.4, abs=0.1)


def test_resonance_within_a_decade_below_the_crossing_is_undecided():
    with pytest.raises(measure.UndecidedError, match="steps by -65.4 deg from 1.998e\\+07"):
        measure.local_margin(*loop("resonance_near"))


def test_resonance_more_than_a_decade_below_the_crossing_passes():
    assert measure.local_margin(*loop("resonance_far")) == pytest.approx(81.6, abs=0.1)


# ---------------------------------------------------------------------------
# Bench verdict over every loop
# ---------------------------------------------------------------------------
def bench_margins(undecided):
    files = [f"loop_{key}_{name}_{kind}.dat" for key in bench.SETTINGS for name in bench.OPAMPS for kind in bench.LOOPS]
    files += [f"loop_replica_{phase}_{kind}.dat" for phase in bench.REPLICA_PHASES for kind in bench.LOOPS]
    margins = {name: 70.0 for name in files}
    margins.update(bench.margins_of(Folder, ["smooth.dat", "resonance_far.dat"]))
    margins.update({name: value for name, value in bench.margins_of(Folder, ["resonance_near.dat"]).items()
                    if undecided})
    return margins


def test_an_undecided_loop_fails_the_bench():
    margins = bench_margins(undecided=True)
    assert isinstance(margins["resonance_near.dat"], measure.UndecidedError)
    with pytest.raises(measure.UndecidedError, match="undecided loops: resonance_near.dat: the phase of T"):
        bench.least_margins(margins)


def test_decided_loops_give_the_least_margin():
    figures = bench.least_margins(bench_margins(undecided=False))
    assert figures["pm_min_deg"] == 70.0
