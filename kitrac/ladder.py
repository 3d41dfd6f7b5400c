# ---------------------------------------------------------------------------
# ladder.py    0.1 dB Chebyshev reference and ladder elements
# ---------------------------------------------------------------------------
import numpy as np
from scipy import optimize, signal

ORDER = 3
RIPPLE_DB = 0.1
HALF_POWER_DB = 10 * np.log10(2)


# ---------------------------------------------------------------------------
# Reference poles
# ---------------------------------------------------------------------------
def ripple_poles():
    """Poles of the 0.1 dB Chebyshev lowpass with its ripple edge at 1 rad/s."""
    _, poles, _ = signal.cheb1ap(ORDER, RIPPLE_DB)
    return poles


def _gain_db(poles, omega):
    return -20 * np.log10(np.abs(np.prod([1 - 1j * omega / p for p in poles], axis=0)))


def poles():
    """Poles scaled so that the -3.01 dB point of the DC-normalised response is 1 rad/s."""
    edge = ripple_poles()
    omega3 = optimize.brentq(lambda w: _gain_db(edge, w) + HALF_POWER_DB, 1.0, 3.0, xtol=1e-14)
    return edge / omega3


def response(omega):
    """Complex reference response at angular frequency omega, 1 at DC."""
    omega = np.asarray(omega, dtype=float)
    return 1 / np.prod([1 - 1j * omega / p for p in poles()], axis=0)


# ---------------------------------------------------------------------------
# Singly terminated ladder
# ---------------------------------------------------------------------------
def elements():
    """C1, L2, C3 of the ladder with unit source resistance and an open load.

    The transfer of that ladder is 1 / (1 + s (C1 + C3) + s^2 L2 C3 + s^3 C1 L2 C3),
    so the elements follow from the pole polynomial in closed form.
    """
    coefficients = np.real(np.poly(poles()))
    a3, a2, a1 = coefficients[:3] / coefficients[3]
    c1 = a3 / a2
    c3 = a1 - c1
    l2 = a2 / c3
    return c1, l2, c3


def capacitors(cutoff_hz, resistance):
    """Integrating capacitors of the leapfrog with every resistor equal to resistance."""
    return tuple(g / (2 * np.pi * cutoff_hz * resistance) for g in elements())
