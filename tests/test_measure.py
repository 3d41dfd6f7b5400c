# ---------------------------------------------------------------------------
# test_measure.py    known answers of the measurement code
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from kitrac import bench, measure


def pole_db(freq, pole):
    return -10 * np.log10(1 + (freq / pole) ** 2)


FREQ = np.logspace(4, 9, 2001)


# ---------------------------------------------------------------------------
# Cutoff and gain
# ---------------------------------------------------------------------------
def test_cutoff_of_one_pole():
    assert measure.cutoff(FREQ, pole_db(FREQ, 10e6)) == pytest.approx(10e6, rel=2e-3)


def test_shifted_pole_moves_the_cutoff():
    low = measure.cutoff(FREQ, pole_db(FREQ, 5e6))
    high = measure.cutoff(FREQ, pole_db(FREQ, 10e6))
    assert high / low == pytest.approx(2.0, rel=2e-3)


def test_cutoff_is_relative_to_low_frequency_gain():
    assert measure.cutoff(FREQ, pole_db(FREQ, 10e6) - 6.0) == pytest.approx(10e6, rel=2e-3)


def test_cutoff_needs_a_falling_response():
    with pytest.raises(measure.MeasureError):
        measure.cutoff(FREQ, -pole_db(FREQ, 10e6))
    with pytest.raises(measure.MeasureError):
        measure.cutoff(FREQ[::-1], pole_db(FREQ, 10e6)[::-1])


def test_gain_at():
    assert measure.gain_at(FREQ, pole_db(FREQ, 10e6), 10e6) == pytest.approx(-3.0103, abs=1e-3)
    assert measure.gain_at(FREQ, pole_db(FREQ, 10e6), 20e6) == pytest.approx(-6.9897, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQ, pole_db(FREQ, 10e6), 5e9)


# ---------------------------------------------------------------------------
# Local margin
# ---------------------------------------------------------------------------
def two_pole_loop(freq, gain, p1, p2):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def expected_margin(gain, p1, p2):
    omega = np.logspace(0, 12, 400001)
    loop = np.abs(two_pole_loop(omega, gain, p1, p2))
    k = np.nonzero(loop < 1)[0][0]
    return 180 - math.degrees(math.atan(omega[k] / p1) + math.atan(omega[k] / p2))


@pytest.mark.parametrize("p2", [3e8, 1e9, 4e9])
def test_local_margin_of_two_poles(p2):
    freq = np.logspace(3, 11, 4001)
    margin = measure.local_margin(freq, two_pole_loop(freq, 1000, 1e5, p2))
    assert margin == pytest.approx(expected_margin(1000, 1e5, p2), abs=0.3)


def test_local_margin_sign_matters():
    freq = np.logspace(3, 11, 4001)
    with pytest.raises(measure.MeasureError):
        measure.local_margin(freq, -two_pole_loop(freq, 1000, 1e5, 1e9))


def two_crossing_loop(dip):
    """A return ratio whose magnitude falls through 1, rises and falls again,
    with a phase dip at one of the two crossings."""
    u = np.linspace(-2, 3, 20001)
    log_magnitude = 1 - 2 * u + 2.5 * np.exp(-(((u - 1.2) / 0.25) ** 2))
    phase = -20 - 100 * np.exp(-(((u - dip) / 0.3) ** 2))
    loop = 10**log_magnitude * np.exp(1j * np.radians(phase))
    falls = np.nonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0))[0]
    return 1e6 * 10**u, loop, [180 - abs(phase[k]) for k in falls]


@pytest.mark.parametrize("dip", [0.5, 1.5])
def test_local_margin_takes_the_least_crossing(dip):
    freq, loop, margins = two_crossing_loop(dip)
    assert len(margins) == 2 and abs(margins[0] - margins[1]) > 5
    assert measure.local_margin(freq, loop) == pytest.approx(min(margins), abs=0.2)


def test_local_margin_needs_a_crossing():
    freq = np.logspace(3, 11, 401)
    with pytest.raises(measure.MeasureError):
        measure.local_margin(freq, two_pole_loop(freq, 0.5, 1e5, 1e9))


# ---------------------------------------------------------------------------
# Tone gains
# ---------------------------------------------------------------------------
def test_tone_phasors_separate_two_tones():
    time = np.sort(np.random.default_rng(7).uniform(0, 2e-6, 4000))
    value = 0.3 + 0.05 * np.cos(2 * np.pi * 1e6 * time) + 0.02 * np.sin(2 * np.pi * 20e6 * time)
    low, high = measure.tone_phasors(time, value, [1e6, 20e6])
    assert abs(low) == pytest.approx(0.05, rel=1e-6)
    assert abs(high) == pytest.approx(0.02, rel=1e-6)
    assert np.degrees(np.angle(low)) == pytest.approx(0, abs=1e-4)
    assert np.degrees(np.angle(high)) == pytest.approx(-90, abs=1e-4)


def test_tone_phasors_see_sign_and_scale():
    time = np.linspace(0, 1e-6, 2001)
    plain = measure.tone_phasors(time, np.cos(2 * np.pi * 5e6 * time), [5e6])[0]
    flipped = measure.tone_phasors(time, -2 * np.cos(2 * np.pi * 5e6 * time), [5e6])[0]
    assert flipped / plain == pytest.approx(-2, rel=1e-9)


def test_tone_phasors_need_a_period():
    time = np.linspace(0, 0.5e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasors(time, np.ones_like(time), [1e6])


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------
def sampled_tone(f0, periods, per_period, amplitude, cubic):
    time = np.arange(periods * per_period + 17) / (f0 * per_period)
    x = amplitude * np.sin(2 * np.pi * f0 * time + 0.3)
    return time, x + cubic * x**3


@pytest.mark.parametrize("cubic", [0.05, -0.2, 0.5])
def test_pure_cubic_gives_known_hd3(cubic):
    amplitude = 0.4
    time, value = sampled_tone(1.6e6, 8, 64, amplitude, cubic)
    third = abs(cubic) * amplitude**3 / 4
    fundamental = abs(amplitude + 3 * cubic * amplitude**3 / 4)
    expected = 20 * math.log10(third / fundamental)
    assert measure.hd3(time, value, 1.6e6, 8) == pytest.approx(expected, abs=0.01)


def test_hd3_doubles_with_twice_the_cubic():
    time, small = sampled_tone(1e6, 4, 64, 0.1, 0.1)
    _, large = sampled_tone(1e6, 4, 64, 0.1, 0.2)
    difference = measure.hd3(time, large, 1e6, 4) - measure.hd3(time, small, 1e6, 4)
    assert difference == pytest.approx(20 * math.log10(2), abs=0.01)


def test_hd3_refuses_incoherent_samples():
    time, value = sampled_tone(1e6, 4, 64, 0.1, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.hd3(time, value, 1.1e6, 4)
    jittered = time.copy()
    jittered[5] += 0.1 * (time[1] - time[0])
    with pytest.raises(measure.MeasureError):
        measure.hd3(jittered, value, 1e6, 4)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_white_noise_integrates_to_root_bandwidth():
    freq = np.logspace(3, 9, 601)
    density = np.full_like(freq, 10e-9)
    assert measure.integrated_noise(freq, density, 1e4, 4e7) == pytest.approx(10e-9 * math.sqrt(4e7 - 1e4), rel=1e-6)


def test_one_pole_noise():
    freq = np.logspace(3, 9, 6001)
    pole = 5e6
    density = 20e-9 / np.sqrt(1 + (freq / pole) ** 2)
    expected = 20e-9 * math.sqrt(pole * (math.atan(1e7 / pole) - math.atan(1e4 / pole)))
    assert measure.integrated_noise(freq, density, 1e4, 1e7) == pytest.approx(expected, rel=2e-3)


def test_noise_band_must_lie_in_the_sweep():
    freq = np.logspace(4, 8, 41)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq), 1e3, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq), 1e7, 1e5)


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------
def test_largest_error_in_both_orders():
    assert measure.largest_error([1.5, -3.2, 2.0]) == -3.2
    assert measure.largest_error([2.0, -3.2, 1.5]) == -3.2
    assert measure.largest_error([-1.0, 4.0]) == 4.0
    assert measure.largest_error([4.0, -1.0]) == 4.0


def test_spread_in_both_orders():
    assert measure.spread([-0.1, 0.25, 0.05]) == pytest.approx(0.35)
    assert measure.spread([0.05, 0.25, -0.1]) == pytest.approx(0.35)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------
def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    rows = "\n".join(f"{k}e6 {-k * 0.5} {k * 2}" for k in range(1, 11))
    table = measure.read_table(write(tmp_path / "a.dat", "frequency gdb ph\n" + rows + "\n"), ["frequency", "gdb"])
    assert table["gdb"][2] == pytest.approx(-1.5)
    assert table["frequency"][9] == pytest.approx(10e6)


@pytest.mark.parametrize("text", [
    "",
    "frequency gdb\n1 2\n",
    "frequency other\n" + "1 2\n" * 10,
    "frequency gdb\n" + "1 2\n" * 5 + "1 nan\n" + "1 2\n" * 5,
    "frequency gdb\n" + "1 2\n" * 5 + "1 2 3\n" + "1 2\n" * 5,
    "frequency gdb\n" + "1 2\n" * 5 + "1 x2\n" + "1 2\n" * 5,
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "b.dat", text), ["frequency", "gdb"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat", ["frequency"])


# ---------------------------------------------------------------------------
# Extracted opamp in the bench netlist
# ---------------------------------------------------------------------------
SCHEMATIC = """.subckt opamp_gm1 a b
xm1 a b a a sg13_lv_pmos w=1u l=1u
.ends
.subckt opamp_core inp inn outp
xa0 inp inn opamp_gm1
cw1 inp 0 5f
.ends
"""

EXTRACTED = """.subckt opamp_core inp inn outp
xm1 inp inn outp outp sg13_lv_pmos w=26u
+ l=0.4u ng=2
c1 inp 0 3.1f
.ends opamp_core
"""


def test_flat_extraction_passes(tmp_path):
    bench.require_flat(write(tmp_path / "cells.spice", SCHEMATIC.split(".subckt opamp_core")[0] + EXTRACTED))


@pytest.mark.parametrize("text", [
    SCHEMATIC,
    EXTRACTED.replace("c1 inp 0 3.1f\n", ""),
    SCHEMATIC.split(".subckt opamp_core")[0],
    "",
])
def test_schematic_or_missing_opamp_fails(tmp_path, text):
    with pytest.raises(bench.BenchError):
        bench.require_flat(write(tmp_path / "cells.spice", text))
