"""Lane measurements"""

from pathlib import Path

import numpy as np

PRBS7_PERIOD = 127


class MeasurementError(ValueError):
    pass


# Input checks

def _series(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _waveform(time, values, name="waveform"):
    time = _series(f"{name} time", time)
    values = _series(name, values)
    if time.size != values.size:
        raise MeasurementError(f"{name} has {values.size} points against {time.size} time points")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name} time is too short or not increasing")
    return time, values


def _bits(name, bits):
    array = _series(name, bits)
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


# Waveform files

def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by lower-case name.

    The first column is returned as time. A missing file, a missing vector, a ragged or
    non-numeric table all fail.
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
    if not header:
        raise MeasurementError(f"{path.name} is empty")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path.name}: {table.shape[1] if table.size else 0} columns "
                               f"under {len(header)} names")
    data = {name: table[:, index] for index, name in enumerate(header)}
    data["time"] = table[:, 0]
    for name in names or []:
        if name.lower() not in data:
            raise MeasurementError(f"{name} missing from {path.name}")
    return data


# PRBS-7, x^7 + x^6 + 1

def prbs7(count, seed=0x7F):
    """count bits of PRBS-7 from a non-zero 7-bit seed, its oldest bit first."""
    if not 0 < seed < 128:
        raise MeasurementError("PRBS-7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=int)
    for index in range(count):
        bits[index] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def align_prbs(received, minimum=PRBS7_PERIOD):
    """Offset into the PRBS-7 period that fits received best, and the errors at it.

    received[i] is compared with prbs7(...)[(offset + i) % 127]. Polarity is never
    inverted, so a swapped pair shows as errors.
    """
    received = _bits("received bits", received)
    if received.size < minimum:
        raise MeasurementError(f"{received.size} bits received, {minimum} needed")
    period = prbs7(PRBS7_PERIOD)
    index = np.arange(received.size)
    errors = [int(np.sum(received != period[(offset + index) % PRBS7_PERIOD]))
              for offset in range(PRBS7_PERIOD)]
    offset = int(np.argmin(errors))
    return offset, errors[offset]


def expected_bits(offset, count):
    return prbs7(PRBS7_PERIOD)[(offset + np.arange(count)) % PRBS7_PERIOD]


# Waveform sampling

def crossings(time, values, level, edge="both"):
    """Times where values crosses level, linearly interpolated."""
    time, values = _waveform(time, values)
    above = values >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasurementError(f"unknown edge {edge}")
    v0, v1 = values[change], values[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def sample_logic(time, values, instants, vdd, name="signal"):
    """Logic levels of a CMOS signal at instants; a level between 25 % and 75 % of vdd fails."""
    time, values = _waveform(time, values, name)
    instants = _series(f"{name} instants", instants)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError(f"{name} sampled outside the simulated time")
    levels = np.interp(instants, time, values)
    middle = (levels > 0.25 * vdd) & (levels < 0.75 * vdd)
    if np.any(middle):
        first = instants[np.argmax(middle)]
        raise MeasurementError(f"{name} is not at a logic level at {first * 1e9:.3f} ns "
                               f"({levels[np.argmax(middle)]:.3f} V)")
    return (levels >= 0.5 * vdd).astype(int)


# Word packing as the logic does it

def pack_words(words8):
    """Pairs of 8-bit words (bit 0 earliest) into 16-bit words, the first at [7:0]."""
    words8 = [int(word) for word in words8]
    if any(not 0 <= word < 256 for word in words8):
        raise MeasurementError("8-bit word out of range")
    return [words8[index] | (words8[index + 1] << 8) for index in range(0, len(words8) - 1, 2)]


def unpack_words(words16):
    """Bit stream, earliest first, from 16-bit words."""
    return np.array([(word >> bit) & 1 for word in words16 for bit in range(16)], dtype=int)


def word_value(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


# Eye at the sampling instant

def eye_opening(time, differential, instants, labels, offsets):
    """Inner opening, lowest one minus highest zero, at each offset from the instants."""
    time, differential = _waveform(time, differential, "eye waveform")
    instants = _series("sampling instants", instants)
    labels = _bits("eye labels", labels)
    if labels.size != instants.size:
        raise MeasurementError(f"{labels.size} labels for {instants.size} sampling instants")
    if labels.min() == labels.max():
        raise MeasurementError("eye labels hold only one level")
    grid = instants[:, None] + np.asarray(offsets)[None, :]
    if grid.min() < time[0] or grid.max() > time[-1]:
        raise MeasurementError("eye window reaches outside the simulated time")
    levels = np.interp(grid, time, differential)
    ones = levels[labels == 1]
    zeros = levels[labels == 0]
    return ones.min(axis=0) - zeros.max(axis=0)


def eye(time, differential, instants, labels, ui, points=400):
    """Eye height at the instants and width (in UI) of the open span that holds them."""
    offsets = np.linspace(-ui, ui, 2 * points + 1)
    opening = eye_opening(time, differential, instants, labels, offsets)
    centre = points
    height = float(opening[centre])
    if height <= 0:
        return height, 0.0
    step = offsets[1] - offsets[0]

    # Walk out from the instant to each closing point
    right = centre
    while right + 1 < opening.size and opening[right + 1] > 0:
        right += 1
    left = centre
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    upper = offsets[right]
    if right + 1 < opening.size:
        upper += step * opening[right] / (opening[right] - opening[right + 1])
    lower = offsets[left]
    if left > 0:
        lower -= step * opening[left] / (opening[left] - opening[left - 1])
    return height, float((upper - lower) / ui)


def best_offset(time, differential, instants, labels, ui, points=400):
    """Offset from the instants where the inner opening is largest, and that opening."""
    offsets = np.linspace(-ui, ui, 2 * points + 1)
    opening = eye_opening(time, differential, instants, labels, offsets)
    best = int(np.argmax(opening))
    return float(offsets[best]), float(opening[best])


def worst_eye(eyes):
    """Lowest height and narrowest width over phases, given as (height, width) pairs."""
    eyes = list(eyes)
    if not eyes:
        raise MeasurementError("no eye to compare")
    return min(height for height, _ in eyes), min(width for _, width in eyes)


# Energy

def average(time, values, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal."""
    time, values = _waveform(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def energy_per_bit(time, currents, vdd, start, stop, bit_rate, extra_power=None):
    """Energy per bit in pJ of each supply and their total.

    currents maps a block to the current that its supply delivers (positive out of the
    source). extra_power adds a constant power in W to a block, such as a bias current
    counted at vdd.
    """
    if not currents:
        raise MeasurementError("no supply currents")
    energies = {}
    for block, current in currents.items():
        power = vdd * average(time, current, start, stop)
        power += (extra_power or {}).get(block, 0.0)
        energies[block] = power / bit_rate * 1e12
    return energies


# Pad differential

def pad_expected(bits, amplitude):
    """Mean of a bipolar pattern of the given peak amplitude."""
    bits = _bits("pattern bits", bits)
    return float(amplitude * np.mean(2 * bits - 1))


class PadCheckError(RuntimeError):
    pass


def pad_check(measured, expected, tolerance=5e-3):
    if not (np.isfinite(measured) and np.isfinite(expected)):
        raise MeasurementError("pad mean is not a number")
    if abs(measured - expected) > tolerance:
        raise PadCheckError(f"mean pad differential {measured * 1e3:.2f} mV differs from the pattern "
                            f"mean {expected * 1e3:.2f} mV by more than {tolerance * 1e3:.0f} mV; "
                            "the coupling capacitors hold a differential charge")
