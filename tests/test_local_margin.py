# ---------------------------------------------------------------------------
# test_local_margin.py    local margin and undecided loops
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from kitrac import bench, measure

FREQ = np.logspace(3, 10, 141)


def two_poles(freq):
    return 1000 / ((1 + 1j * freq / 1e5) * (1 + 1j * freq / 1e9))


def resonance(freq, centre):
    """Pole pair of Q 20 over a zero pair of Q 2, which is 1 far from centre."""
    ratio = freq / centre
    return (1 - ratio**2 + 1j * ratio / 2) / (1 - ratio**2 + 1j * ratio / 20)


def two_pole_margin():
    low, high = 1e7, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_poles(middle)) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / 1e5) + math.atan(low / 1e9))


# ---------------------------------------------------------------------------
# Phase steps below the crossing
# ---------------------------------------------------------------------------
def test_smooth_loop_gives_its_margin():
    assert measure.local_margin(FREQ, two_poles(FREQ)) == pytest.approx(two_pole_margin(), abs=0.1)


def test_resonance_within_a_decade_below_the_crossing_is_undecided():
    with pytest.raises(measure.UndecidedError, match="within a decade below its crossing"):
        measure.local_margin(FREQ, two_poles(FREQ) * resonance(FREQ, 20e6))


def test_resonance_more_than_a_decade_below_the_crossing_is_decided():
    loop = two_poles(FREQ) * resonance(FREQ, 4e6)
    steps = np.abs(np.degrees(np.angle(loop[1:] / loop[:-1])))
    assert steps.max() > measure.UNDECIDED_STEP_DEG
    assert measure.local_margin(FREQ, loop) == pytest.approx(83.3, abs=0.2)


# ---------------------------------------------------------------------------
# Bench verdict over every loop
# ---------------------------------------------------------------------------
class Folder:
    pass


def write_loop(folder, name, loop):
    rows = "\n".join(f"{f:.15e}\t{value.real:.15e}\t{value.imag:.15e}" for f, value in zip(FREQ, loop))
    (folder / name).write_text(" frequency loop_re loop_im\n" + rows + "\n")


def bench_margins(tmp_path, undecided):
    run = Folder()
    run.folder = tmp_path
    write_loop(tmp_path, "smooth.dat", two_poles(FREQ))
    write_loop(tmp_path, "resonance_far.dat", two_poles(FREQ) * resonance(FREQ, 4e6))
    write_loop(tmp_path, "resonance_near.dat", two_poles(FREQ) * resonance(FREQ, 20e6))
    files = [f"loop_{key}_{name}_{kind}.dat" for key in bench.SETTINGS for name in bench.OPAMPS for kind in bench.LOOPS]
    files += [f"loop_replica_{phase}_{kind}.dat" for phase in bench.REPLICA_PHASES for kind in bench.LOOPS]
    margins = {name: 70.0 for name in files}
    margins.update(bench.margins_of(run, ["smooth.dat", "resonance_far.dat"]))
    if undecided:
        margins.update(bench.margins_of(run, ["resonance_near.dat"]))
    return margins


def test_an_undecided_loop_fails_the_bench(tmp_path):
    margins = bench_margins(tmp_path, undecided=True)
    assert isinstance(margins["resonance_near.dat"], measure.UndecidedError)
    with pytest.raises(measure.UndecidedError, match="undecided loops: resonance_near.dat: the phase of T"):
        bench.least_margins(margins)


def test_decided_loops_give_the_least_margin(tmp_path):
    figures = bench.least_margins(bench_margins(tmp_path, undecided=False))
    assert figures["pm_min_deg"] == 70.0
