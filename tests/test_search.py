# ---------------------------------------------------------------------------
# test_search.py    trim search against an ideal RC replica
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from kitrac import search


def test_trim_law():
    assert search.trim_factor(0) == pytest.approx(0.75)
    assert search.trim_factor(31) == pytest.approx(1.2987)
    with pytest.raises(ValueError):
        search.trim_factor(32)


@pytest.mark.parametrize("spread", np.linspace(0.77, 1.33, 57))
def test_search_ends_on_the_nearest_code(spread):
    code = search.search(search.ideal_replica(spread))
    assert abs(search.error_steps(spread, code)) <= 0.6


def test_search_moves_the_right_way():
    slow = search.search(search.ideal_replica(1.2))
    fast = search.search(search.ideal_replica(0.8))
    assert slow < fast
    assert search.search(search.ideal_replica(1.0)) == 14


def test_reversed_decision_fails():
    code = search.search(lambda trial: not search.ideal_replica(1.0)(trial))
    assert abs(search.error_steps(1.0, code)) > 0.6


def test_replica_without_lead_rounds_down():
    errors = []
    for spread in np.linspace(0.77, 1.33, 57):
        code = search.search(lambda trial: spread * search.trim_factor(trial) <= 1.0)
        errors.append(search.error_steps(spread, code))
    assert max(abs(e) for e in errors) > 0.6
