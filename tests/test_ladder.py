# ---------------------------------------------------------------------------
# test_ladder.py    known answers of the reference ladder
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from kitrac import ladder


def test_half_power_at_one_radian():
    gain = 20 * np.log10(abs(ladder.response([1.0])[0]))
    assert gain == pytest.approx(-3.0103, abs=1e-3)


def test_ripple_is_one_tenth_db():
    edge = 1 / 1.38899
    omega = np.linspace(0.0, edge, 20001)
    gain = 20 * np.log10(np.abs(ladder.response(omega)))
    assert gain.max() == pytest.approx(0.0, abs=1e-9)
    assert -gain.min() == pytest.approx(0.100, abs=1e-3)
    beyond = 20 * np.log10(np.abs(ladder.response([1.05 * edge])))
    assert -beyond[0] > 0.15


def test_elements_give_the_reference():
    c1, l2, c3 = ladder.elements()
    s = 1j * np.array([0.3, 1.0, 2.0])
    ladder_response = 1 / (1 + s * (c1 + c3) + s**2 * l2 * c3 + s**3 * c1 * l2 * c3)
    assert np.allclose(ladder_response, ladder.response(np.imag(s)), rtol=1e-9)
    assert (c1, l2, c3) == pytest.approx((0.7164, 1.5090, 1.5133), abs=2e-4)


def test_capacitors_scale_inversely():
    c20 = ladder.capacitors(20e6, 5e3)
    c5 = ladder.capacitors(5e6, 20e3)
    assert c20 == pytest.approx(c5, rel=1e-12, abs=0)
    assert c20[0] == pytest.approx(1.1402e-12, rel=1e-3, abs=0)
    assert ladder.capacitors(10e6, 5e3)[0] == pytest.approx(2 * c20[0], rel=1e-12, abs=0)
