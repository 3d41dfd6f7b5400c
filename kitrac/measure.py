# ---------------------------------------------------------------------------
# measure.py    cutoff, gain, HD3, noise and loop margin measurements
# ---------------------------------------------------------------------------
import math
import re

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)
UNDECIDED_STEP_DEG = 30


class MeasureError(Exception):
    """A waveform is missing, garbled or does not hold what a measurement needs."""


class UndecidedError(MeasureError):
    """A loop whose local margin does not decide its stability."""


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------
def read_table(path, names, rows=8):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Every named column must be present, every row complete and every value finite.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < rows + 1:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} rows, {rows} needed")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name.lower())] for name in names}


def _increasing(x, what):
    x = np.asarray(x, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} must rise strictly")
    return x


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------
def gain_at(freq, gain_db, f0):
    """Gain in dB at f0, interpolated linearly in log frequency."""
    freq = _increasing(freq, "frequency")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(f0), np.log10(freq), np.asarray(gain_db, dtype=float)))


def cutoff(freq, gain_db):
    """First frequency where the gain falls 3.01 dB below its value at the lowest frequency."""
    freq = _increasing(freq, "frequency")
    gain = np.asarray(gain_db, dtype=float)
    level = gain[0] - HALF_POWER_DB
    below = np.nonzero(gain < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB below its low-frequency gain")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    return 10 ** (x0 + (level - gain[k - 1]) * (x1 - x0) / (gain[k] - gain[k - 1]))


def local_margin(freq, loop):
    """Local margin in degrees of a return ratio T, where the closed loop is 1 / (1 + T).

    At every frequency where |T| falls through 1 the margin is the angle between T
    and -1; the least margin is returned. T must be a negative-feedback loop at the
    lowest frequency, with a positive real part.

    The angle says nothing of stability when T turns sharply just below a
    crossing, as a resonance held inside a broken loop does. A phase step of more
    than UNDECIDED_STEP_DEG between adjacent points within a decade below any fall
    therefore raises UndecidedError.
    """
    freq = _increasing(freq, "frequency")
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if loop[0].real <= 0:
        raise MeasureError("the loop is not negative feedback at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through 1")
    steps = np.degrees(np.angle(loop[1:] / loop[:-1]))
    margins = []
    for k in falls:
        x0, x1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
        share = x0 / (x0 - x1)
        crossing = 10 ** (math.log10(freq[k]) + share * math.log10(freq[k + 1] / freq[k]))
        below = np.nonzero((freq[:-1] >= crossing / 10) & (freq[:-1] < crossing))[0]
        sharp = below[np.abs(steps[below]) > UNDECIDED_STEP_DEG]
        if sharp.size:
            j = sharp[np.argmax(np.abs(steps[sharp]))]
            raise UndecidedError(f"the phase of T steps by {steps[j]:+.1f} deg from {freq[j]:.4g} to "
                                 f"{freq[j + 1]:.4g} Hz, within a decade below its crossing at {crossing:.4g} Hz")
        angle = np.angle(loop[k]) + share * math.radians(steps[k])
        margins.append(180 - abs(math.degrees(math.remainder(angle, 2 * math.pi))))
    return float(min(margins))


def tone_phasors(time, value, freqs):
    """Complex amplitudes of tones at known frequencies, by least squares.

    The record must span at least one period of the lowest tone.
    """
    time = _increasing(time, "time")
    value = np.asarray(value, dtype=float)
    if time[-1] - time[0] < 1 / min(freqs):
        raise MeasureError("the record is shorter than a period of the lowest tone")
    columns = [np.ones_like(time)]
    for f in freqs:
        columns += [np.cos(2 * np.pi * f * time), np.sin(2 * np.pi * f * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return [complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(freqs))]


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------
def hd3(time, value, f0, periods):
    """Third harmonic against the fundamental in dBc, from the last whole periods.

    The samples must be uniform and hold a whole number of samples a period, so the
    transform is coherent and needs no window.
    """
    time = _increasing(time, "time")
    value = np.asarray(value, dtype=float)
    step = np.diff(time)
    if np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise MeasureError("the samples are not uniform")
    per_period = 1 / (f0 * step[0])
    if abs(per_period - round(per_period)) > 1e-3:
        raise MeasureError("a period is not a whole number of samples")
    count = int(round(per_period)) * periods
    if count > value.size or int(round(per_period)) < 8:
        raise MeasureError("too few samples for the periods asked")
    spectrum = np.abs(np.fft.rfft(value[-count:]))
    fundamental, third = spectrum[periods], spectrum[3 * periods]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(third, 1e-30) / fundamental)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def integrated_noise(freq, density, f_low, f_high):
    """RMS of a noise density (V/sqrt(Hz)) from f_low to f_high, trapezoids in power."""
    freq = _increasing(freq, "frequency")
    density = np.asarray(density, dtype=float)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasureError("the band lies outside the sweep")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.interp(np.log10(grid), np.log10(freq), density**2)
    return math.sqrt(float(np.trapezoid(power, grid)))


def read_point(path):
    """(name, value) of every vector of a one-point ASCII raw file, in its
    order; a name may repeat, and v() around a name is dropped."""
    try:
        with open(path) as handle:
            head, values = handle.read().split("Values:\n", 1)
    except (OSError, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    names = re.findall(r"(?m)^\t\d+\t(.+?)\t\S+$", head)
    counts = re.findall(r"(?m)^No\. (Variables|Points): (\d+)$", head)
    if dict(counts) != {"Variables": str(len(names)), "Points": "1"}:
        raise MeasureError(f"{path}: {len(names)} names for {counts}, one point expected")
    try:
        numbers = [float(word) for word in values.split()[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if len(numbers) != len(names) or not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"{path}: {len(numbers)} values for {len(names)} names")
    return [(re.sub(r"^v\((.*)\)$", r"\1", name), number) for name, number in zip(names, numbers)]


def device_noise(vectors, total="onoise_total"):
    """Integrated noise power of every device of a noise2 plot, and of all.

    ngspice names a device's noise TOTAL_DEVICE and the noise of each of its
    generators TOTAL_DEVICE_GENERATOR. The OSDI models of the kit give device
    figures that are not the sum of their generators, so a device's power is
    the sum of its generators' squares, and a device without generators counts
    its own figure. Returns {device: (power, generators)} and the total power."""
    found = [value for name, value in vectors if name == total]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} vectors {total}, one expected")
    values = {}
    for name, value in vectors:
        if name.startswith(total + "_"):
            values.setdefault(name[len(total) + 1:], []).append(value)
    parts = {}
    for name in values:
        cuts = [k for k, letter in enumerate(name) if letter == "_" and name[:k] in values]
        if cuts:
            parts[name] = name[:cuts[-1]]
    devices = {name: [] for name in values if name not in parts}
    for name, device in parts.items():
        devices[device].append(name)
    return {device: (sum(value**2 for part in names or [device] for value in values[part]),
                     tuple(part[len(device) + 1:] for part in names))
            for device, names in devices.items()}, found[0] ** 2


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------
def largest_error(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def spread(values):
    """Largest less smallest."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values) - min(values)
