"""Characterisation measurements"""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

UI = 1 / 12e9
SAMPLES_PER_UI = 16
DT = UI / SAMPLES_PER_UI

BOOST_CODES = 16

# Bounds of the compression fit: every compression level (vsat) in volts, the degenerated
# pair's loop gain (gm Rs / 2), its boost pole a code step, the share of a summer's output
# that its slicers' kickback takes, and the kickback's delay after the clock crossing and width.
# Past 100 V a stage is linear at these swings, and an unbounded vsat of a stage that does not
# compress runs off without end.
VSAT_LIMITS = (1e-3, 100.0)
DEGEN_GAIN_LIMITS = (1e-3, 30.0)
DEGEN_TAU_LIMITS = (1e-13, 1e-10)
KICKBACK_SHARE_LIMITS = (0.0, 0.5)
KICKBACK_DELAY_LIMITS = (-20e-12, 20e-12)
KICKBACK_WIDTH_LIMITS = (4e-12, UI)
FIT_START = {"vsat": 0.3, "degen_gain": 2.0, "degen_tau": 10e-12, "summer_vsat": 0.4, "kickback_share": 0.05,
         "kickback_delay": 0.0, "kickback_width": 20e-12}

# Newton steps of the degenerated pair in one sample, and the step in volts that ends them
NEWTON_STEPS = 40
NEWTON_TOLERANCE = 1e-12

# Every block response is rolled off above three times the bit rate, where the channel has
# left nothing, so that the taps stay short
TAPER_START = 36e9
TAPER_STOP = 72e9


class FitError(MeasurementError):
    pass


def _finite(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


# AC tables

def read_ac(path, names):
    """Frequency and complex differential responses of an AC table (name_re, name_im columns)."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    data = measure.read_wrdata(path, columns)
    freq = data["time"]
    return freq, {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names}


def ratio(numerator, denominator, name="ratio"):
    numerator = _finite(f"{name} numerator", numerator)
    denominator = _finite(f"{name} denominator", denominator)
    if numerator.size != denominator.size:
        raise MeasurementError(f"{name}: {numerator.size} against {denominator.size} points")
    if np.any(denominator == 0):
        raise MeasurementError(f"{name}: the reference node is at zero")
    return numerator / denominator


# Impulse responses

def grid_step(freq):
    """Step of a uniform grid that starts at 0 or at its own step, checked."""
    freq = _finite("frequency", freq).real
    if freq.size < 4:
        raise MeasurementError("too few frequency points")
    step = freq[1] - freq[0] if freq[0] == 0 else freq[0]
    expected = (np.arange(freq.size) + (0 if freq[0] == 0 else 1)) * step
    if step <= 0 or np.max(np.abs(freq - expected)) > 1e-6 * step:
        raise MeasurementError("frequency points are not a uniform grid")
    return step


def taper(freq, start=TAPER_START, stop=TAPER_STOP):
    freq = np.asarray(freq, dtype=float)
    phase = np.clip((freq - start) / (stop - start), 0.0, 1.0)
    return 0.5 * (1 + np.cos(np.pi * phase))


def impulse_response(freq, response, dc=None, triangle=False, stop=TAPER_STOP):
    """Taps at DT from a response on a uniform grid, over the window 1 / step.

    y[n] = sum_m h[m] x[n - m] reproduces the block for inputs with nothing above the
    taper. With triangle the taps are those of a linearly interpolated input, which is
    how the model's transmitter samples its edges. dc gives the zero bin when the grid
    starts above 0.
    """
    step = grid_step(freq)
    response = _finite("response", response)
    if response.size != np.asarray(freq).size:
        raise MeasurementError("response and frequency differ in length")
    count = 1 / (step * DT)
    if abs(count - round(count)) > 1e-6 or round(count) % 2:
        raise MeasurementError(f"grid step {step:g} Hz does not divide the sample rate evenly")
    count = int(round(count))
    bins = np.arange(count // 2 + 1) * step
    spectrum = np.zeros(bins.size, dtype=complex)
    first = 0 if np.asarray(freq)[0] == 0 else 1
    if first == 1:
        if dc is None:
            raise MeasurementError("the grid starts above 0 and no DC value was given")
        spectrum[0] = dc
    top = min(bins.size, first + response.size)
    spectrum[first:top] = response[:top - first]
    spectrum[0] = spectrum[0].real
    spectrum *= taper(bins, min(TAPER_START, stop), stop)
    if triangle:
        spectrum *= np.sinc(bins * DT) ** 2
    if bins[top - 1] < stop - 1e-3 * step and top < bins.size:
        raise MeasurementError(f"the grid ends at {bins[top - 1] / 1e9:.1f} GHz, below the taper")
    return np.fft.irfft(spectrum, count)


def fit_fir(freq, response, count, band=TAPER_START, weight=0.01):
    """Causal taps at DT whose response follows the block inside band.

    Least squares over the measured grid, with the response above band and zero above the
    grid kept at a small weight so that the taps stay bounded; the zero bin is pinned.
    Returns the taps and the relative rms error inside band.
    """
    step = grid_step(freq)
    freq = np.asarray(freq, dtype=float)
    response = _finite("response", response)
    if freq[0] != 0:
        raise MeasurementError("a tap fit needs the zero bin")
    if freq[-1] < band:
        raise MeasurementError(f"the grid ends at {freq[-1] / 1e9:.1f} GHz, inside the band")
    above = np.arange(freq[-1] + step, 0.5 / DT + step / 2, step)
    points = np.concatenate([freq, above])
    target = np.concatenate([response, np.zeros(above.size)])
    weights = np.where(points <= band, 1.0, weight)
    weights[0] = 10.0
    basis = np.exp(-2j * np.pi * np.outer(points, np.arange(count)) * DT) * weights[:, None]
    matrix = np.concatenate([basis.real, basis.imag])
    goal = np.concatenate([(target * weights).real, (target * weights).imag])
    taps, *_ = np.linalg.lstsq(matrix, goal, rcond=None)
    inside = points <= band
    fitted = basis[inside] @ taps / weights[inside]
    error = np.sqrt(np.sum(np.abs(fitted - target[inside]) ** 2) / np.sum(np.abs(target[inside]) ** 2))
    return taps, float(error)


def shortest_fir(freq, responses, tolerance=3e-3, step=16, limit=1024):
    """Fewest taps, a multiple of step, that fit every response within tolerance; the taps and worst error."""
    for count in range(step, limit + 1, step):
        fits = [fit_fir(freq, response, count) for response in responses]
        error = max(error for _, error in fits)
        if error <= tolerance:
            return [taps for taps, _ in fits], error
    raise FitError(f"no FIR of {limit} taps fits within {tolerance:.1%}")


def split_delay(taps, threshold=1e-3, margin=8):
    """Whole-sample delay before the response rises above threshold of its peak, less margin."""
    taps = _finite("taps", taps)
    peak = np.max(np.abs(taps))
    if peak == 0:
        raise MeasurementError("the response is zero")
    delay = max(0, int(np.argmax(np.abs(taps) > threshold * peak)) - margin)
    return delay, taps[delay:]


def causal_length(taps, tolerance=1e-3, minimum=16, step=16, limit=None):
    """Shortest length, a multiple of step, past which the taps stay below tolerance.

    Both the largest remaining tap against the peak and the remaining sum against the whole
    sum must be within tolerance. The second half of the window is the wrapped negative
    time and is never counted.
    """
    taps = _finite("taps", taps)
    half = taps.size // 2
    causal = taps[:half]
    peak = np.max(np.abs(causal))
    total = abs(np.sum(causal))
    scale = max(total, peak)
    limit = half if limit is None else min(limit, half)
    tail_sum = np.cumsum(causal[::-1])[::-1]
    tail_peak = np.maximum.accumulate(np.abs(causal[::-1]))[::-1]
    for length in range(minimum, min(limit, half - 1) + 1, step):
        if abs(tail_sum[length]) <= tolerance * scale and tail_peak[length] <= tolerance * peak:
            return length
    raise MeasurementError(f"the response has not settled within {limit} samples")


# One-pole fit

def fit_one_pole(freq, response, weight):
    """Gain and time constant of gain / (1 + j w tau) fitted under a weight; relative rms error."""
    freq = _finite("frequency", freq).real
    response = _finite("response", response)
    weight = _finite("weight", weight).real
    if not freq.size == response.size == weight.size:
        raise MeasurementError("one-pole fit inputs differ in length")
    keep = weight > 0
    if np.count_nonzero(keep) < 3:
        raise MeasurementError("too few weighted points for a one-pole fit")
    w = 2 * np.pi * freq[keep]
    h = response[keep]
    root = np.sqrt(weight[keep])
    # h (1 + j w tau) = gain is linear in gain and tau
    matrix = np.concatenate([np.column_stack([np.ones_like(w), w * h.imag]) * root[:, None],
                             np.column_stack([np.zeros_like(w), -w * h.real]) * root[:, None]])
    target = np.concatenate([h.real * root, h.imag * root])
    (gain, tau), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    model = gain / (1 + 1j * w * tau)
    error = float(np.sqrt(np.sum(weight[keep] * np.abs(model - h) ** 2)
                          / np.sum(weight[keep] * np.abs(h) ** 2)))
    return float(gain), float(tau), error


def nrz_weight(freq, cascade):
    """Power of random NRZ at the node that cascade leads to, as a fitting weight."""
    freq = np.asarray(freq, dtype=float)
    return (np.sinc(freq * UI) ** 2) * np.abs(_finite("cascade", cascade)) ** 2


# Model replay, the equations of model/*.sv

def fir(signal, taps):
    return np.convolve(signal, taps)[:len(signal)]


def fir_switched(signal, taps_by_code, codes):
    """FIR whose taps follow the code of each output sample."""
    codes = np.asarray(codes, dtype=int)
    out = np.zeros(len(signal))
    for code in np.unique(codes):
        chosen = codes == code
        out[chosen] = fir(signal, taps_by_code[code])[chosen]
    return out


def one_pole(target, tau):
    """Output pole with the target linear between samples, starting at rest."""
    target = np.asarray(target, dtype=float)
    if tau <= 0:
        return target
    decay = np.exp(-DT / tau)
    ramp = tau / DT * (1 - decay)
    drive = (1 - ramp) * target
    drive[1:] += (ramp - decay) * target[:-1]
    return recursion(drive, decay)


def recursion(drive, decay, block=64):
    """y[n] = decay y[n - 1] + drive[n] from rest, one block of samples at a time.

    Each block is a lower-triangular product, and the last output of a block carries into the
    next, so the result is exact without a loop over samples.
    """
    drive = np.asarray(drive, dtype=float)
    lag = np.subtract.outer(np.arange(block), np.arange(block))
    weights = np.where(lag >= 0, decay ** np.maximum(lag, 0), 0.0)
    carry = decay ** np.arange(1, block + 1)
    padded = np.concatenate([drive, np.zeros(-drive.size % block)]).reshape(-1, block)
    out = padded @ weights.T
    for row in range(1, out.shape[0]):
        out[row] += carry * out[row - 1, -1]
    return out.ravel()[:drive.size]


def degenerated_pair(signal, vsat, gain, decay):
    """Drive of a source-degenerated pair, referred to its input, whose boost capacitor keeps
    its charge while the pair is saturated.

    The pair's current follows s = vsat tanh(u / vsat) of its input less the degeneration
    voltage, u = x - v, and v follows gain s through the boost capacitor's pole,
    v[n] = decay v[n - 1] + (1 - decay) gain s[n], which is solved in each sample. The drive
    s + v equals the input while the pair is linear, so the stage's taps act on it unchanged.
    vsat and decay may change from sample to sample with the code.
    """
    values = np.asarray(signal, dtype=float)
    vsat = np.broadcast_to(np.asarray(vsat, dtype=float), values.shape).tolist()
    decay = np.broadcast_to(np.asarray(decay, dtype=float), values.shape).tolist()
    drive = [0.0] * values.size
    tanh = math.tanh
    state = 0.0
    inner = 0.0

    # Newton on u + c vsat tanh(u / vsat) = r from the last sample's u, kept inside a bracket
    # of the root, because a plain Newton step swings past it when the pair is saturated
    for index, value in enumerate(values.tolist()):
        level, hold = vsat[index], decay[index]
        share = (1.0 - hold) * gain
        rest = value - hold * state
        if rest >= 0:
            low, high = max(rest / (1.0 + share), rest - share * level), rest
        else:
            low, high = rest, min(rest / (1.0 + share), rest + share * level)
        inner = min(max(inner, low), high)
        for _ in range(NEWTON_STEPS):
            slope = tanh(inner / level)
            error = inner + share * level * slope - rest
            if error > 0:
                high = inner
            else:
                low = inner
            guess = inner - error / (1.0 + share * (1.0 - slope * slope))
            if not low <= guess <= high:
                guess = 0.5 * (low + high)
            if abs(guess - inner) < NEWTON_TOLERANCE:
                inner = guess
                break
            inner = guess
        else:
            raise FitError(f"the degenerated pair did not settle at sample {index}")
        current = level * tanh(inner / level)
        state = hold * state + (1.0 - hold) * gain * current
        drive[index] = current + state
    return np.array(drive)


def boost_decay(taus):
    """Decay a sample of each boost pole; a time constant of zero holds nothing."""
    taus = np.asarray(taus, dtype=float)
    return np.where(taus > 0, np.exp(-DT / np.maximum(taus, 1e-300)), 0.0)


def kickback_bump(count, crossings, delay, width):
    """Share of the kickback at each sample n DT: sin^2 over width from each crossing plus delay."""
    time = np.arange(count) * DT
    bump = np.zeros(count)
    if width <= 0:
        return bump
    for crossing in np.asarray(crossings, dtype=float):
        start = crossing + delay
        inside = (time > start) & (time < start + width)
        bump[inside] += np.sin(np.pi * (time[inside] - start) / width) ** 2
    return bump


def linear_input(source, model):
    """Pad and termination output of the model for a transmitter source at DT."""
    delay = model["channel_delay"]
    shifted = np.concatenate([np.zeros(delay), source])[:len(source)]
    pad = fir(shifted, model["channel_taps"])
    return pad, fir(pad, model["term_taps"])


def front_end(source, model, codes, compression=None, linear=None, offsets=None, clocks=None):
    """Node waveforms of the model's front end at DT: pad, in, mid, ctle and both summer outputs.

    compression holds the large-signal values that fit_compression returns; without it every
    block is linear. offsets holds the CTLE's own offset at its output ("ctle") and each summer's
    output offset ("even", "odd"), which the summer's compression acts on as it does on the
    signal. clocks holds each summer's slicer clock crossings, after which its slicers kick
    back. "sum" is the even summer.
    """
    offsets = {"ctle": 0.0, "even": 0.0, "odd": 0.0, **(offsets or {})}
    pad, inner = linear if linear is not None else linear_input(source, model)
    codes = np.asarray(codes, dtype=int)
    mid = ctle_stage(inner, model, codes, compression, 1)
    ctle = ctle_stage(mid, model, codes, compression, 2) + offsets["ctle"]
    waves = {"pad": pad, "in": inner, "mid": mid, "ctle": ctle}
    waves.update(summers(ctle, model, compression, offsets, clocks))
    return waves


def ctle_stage(signal, model, codes, compression, stage):
    """One CTLE stage: the degenerated pair, then the stage's taps at each sample's code."""
    if compression is not None:
        signal = degenerated_pair(signal, np.asarray(compression[f"ctle{stage}_vsat"])[codes],
                                  compression[f"ctle{stage}_degen_gain"],
                                  boost_decay(np.asarray(compression[f"ctle{stage}_degen_tau"])[codes]))
    return fir_switched(signal, model[f"ctle{stage}_taps"], codes)


def summers(ctle, model, compression, offsets, clocks=None):
    """Both summer outputs: gain and offset, tanh, the output pole, and the slicers' kickback."""
    waves = {}
    for index, phase in enumerate(("even", "odd")):
        target = model["summer_gain"] * ctle + offsets[phase]
        if compression is not None:
            vsat = compression["summer_vsat"][index]
            target = vsat * np.tanh(target / vsat)
        wave = one_pole(target, model["summer_tau"])
        if compression is not None and clocks is not None:
            bump = kickback_bump(wave.size, clocks[phase], compression["kickback_delay"],
                                 compression["kickback_width"])
            wave = wave * (1.0 - compression["kickback_share"][index] * bump)
        waves[f"sum{phase[0]}"] = wave
    waves["sum"] = waves["sume"]
    return waves


def sample_pwl(points, count):
    """A PWL (time, value) list at the model's samples n DT."""
    points = np.asarray(points, dtype=float)
    time = np.arange(count) * DT
    return np.interp(time, points[:, 0], points[:, 1], right=points[-1, 1])


def on_grid(time, values, count):
    time, values = measure._waveform(time, values)
    grid = np.arange(count) * DT
    if grid[-1] > time[-1] + 1e-15:
        raise MeasurementError("the run ends before the model grid")
    return np.interp(grid, time, values)


# Fit errors

def relative_rms(reference, model):
    reference = _finite("reference", reference)
    model = _finite("model", model)
    if reference.size != model.size:
        raise MeasurementError(f"{model.size} model samples against {reference.size}")
    power = np.sqrt(np.mean(reference ** 2))
    if power == 0:
        raise MeasurementError("the reference waveform is zero")
    return float(np.sqrt(np.mean((model - reference) ** 2)) / power)


def worst(errors):
    """Largest of named errors, with its name."""
    if not errors:
        raise MeasurementError("no errors to compare")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


def fit_compression(source, model, codes, windows, reference, groups, clocks, offsets=None):
    """Large-signal values of both CTLE stages and both summers, fitted a block at a time.

    windows are sample masks, reference holds the transistor waveforms on the model grid
    ("mid", "ctle", "sume", "sumo"), groups maps each code to the group whose vsat it shares,
    clocks holds each summer's slicer clock crossings. Each CTLE stage takes the model's own
    output of the stage before it. Returns the values (vsat, degen_gain and degen_tau of each
    stage by code, summer_vsat, kickback_share of each summer, kickback_delay and
    kickback_width) and the model waveforms.
    """
    mask = np.zeros(len(source), dtype=bool)
    for window in windows:
        mask |= window
    scales = {name: np.sqrt(np.mean(reference[name][mask] ** 2)) for name in ("mid", "ctle", "sume", "sumo")}
    if min(scales.values()) == 0:
        raise MeasurementError("a reference waveform is zero inside the fit windows")
    offsets = {"ctle": 0.0, "even": 0.0, "odd": 0.0, **(offsets or {})}
    codes = np.asarray(codes, dtype=int)
    count = max(groups.values()) + 1
    group_of = np.array([groups[code] for code in range(BOOST_CODES)])
    steps = np.arange(BOOST_CODES)
    found = {}

    # Fit each CTLE stage on its own output: vsat of each group, degeneration gain, boost pole a code step
    _, signal = linear_input(source, model)
    for stage, node in ((1, "mid"), (2, "ctle")):
        shift = offsets["ctle"] if node == "ctle" else 0.0

        def unpack(logs):
            values = np.exp(logs)
            return values[group_of], values[count], values[count + 1] * steps

        def stage_residual(logs, signal=signal, node=node, shift=shift):
            vsat, gain, taus = unpack(logs)
            drive = degenerated_pair(signal, vsat[codes], gain, boost_decay(taus[codes]))
            wave = fir_switched(drive, model[f"ctle{stage}_taps"], codes) + shift
            return ((wave - reference[node]) / scales[node])[mask]

        start = np.log([FIT_START["vsat"]] * count + [FIT_START["degen_gain"], FIT_START["degen_tau"]])
        lower = np.log([VSAT_LIMITS[0]] * count + [DEGEN_GAIN_LIMITS[0], DEGEN_TAU_LIMITS[0]])
        upper = np.log([VSAT_LIMITS[1]] * count + [DEGEN_GAIN_LIMITS[1], DEGEN_TAU_LIMITS[1]])
        result = least_squares(stage_residual, start, x_scale=0.5, max_nfev=200, bounds=(lower, upper))
        if not result.success:
            raise FitError(f"CTLE stage {stage} compression fit did not converge: {result.message}")
        vsat, gain, taus = unpack(result.x)
        found.update({f"ctle{stage}_vsat": vsat, f"ctle{stage}_degen_gain": float(gain),
                      f"ctle{stage}_degen_tau": taus})
        signal = ctle_stage(signal, model, codes, found, stage)
    ctle = signal + offsets["ctle"]

    # Fit both summers on the model's CTLE output: vsat of each, kickback share of each, its delay and width
    def summer_values(params):
        return {"summer_vsat": np.exp(params[:2]), "kickback_share": params[2:4],
                "kickback_delay": params[4] * UI, "kickback_width": params[5] * UI}

    def summer_residual(params):
        waves = summers(ctle, model, summer_values(params), offsets, clocks)
        return np.concatenate([((waves[node] - reference[node]) / scales[node])[mask] for node in ("sume", "sumo")])

    start = [np.log(FIT_START["summer_vsat"])] * 2 + [FIT_START["kickback_share"]] * 2 + \
            [FIT_START["kickback_delay"] / UI, FIT_START["kickback_width"] / UI]
    lower = [np.log(VSAT_LIMITS[0])] * 2 + [KICKBACK_SHARE_LIMITS[0]] * 2 + \
            [KICKBACK_DELAY_LIMITS[0] / UI, KICKBACK_WIDTH_LIMITS[0] / UI]
    upper = [np.log(VSAT_LIMITS[1])] * 2 + [KICKBACK_SHARE_LIMITS[1]] * 2 + \
            [KICKBACK_DELAY_LIMITS[1] / UI, KICKBACK_WIDTH_LIMITS[1] / UI]
    result = least_squares(summer_residual, start, x_scale=0.5, max_nfev=200, bounds=(lower, upper))
    if not result.success:
        raise FitError(f"summer compression fit did not converge: {result.message}")
    found.update(summer_values(result.x))
    return found, front_end(source, model, codes, found, offsets=offsets, clocks=clocks)


def interpolate_codes(codes, values):
    """Values at every code 0 to 15 from values at a few codes, held flat beyond them."""
    codes = np.asarray(codes, dtype=float)
    values = _finite("values", values)
    if codes.size != values.size or np.any(np.diff(codes) <= 0):
        raise MeasurementError("codes must rise and match their values")
    return np.interp(np.arange(16), codes, values)


# Eyes at the sampling instants

def sample_at(time, values, instants):
    time, values = measure._waveform(time, values)
    instants = _finite("instants", instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("instants outside the waveform")
    return np.interp(instants, time, values)


def inner_eye(levels, labels):
    """Lowest one minus highest zero."""
    levels = _finite("levels", levels)
    labels = np.asarray(labels, dtype=int)
    if labels.size != levels.size:
        raise MeasurementError(f"{labels.size} labels for {levels.size} levels")
    if not (np.any(labels == 1) and np.any(labels == 0)):
        raise MeasurementError("eye labels hold only one level")
    return float(levels[labels == 1].min() - levels[labels == 0].max())


def bit_labels(instants, bits, start, latency):
    """Transmitted bit that each instant samples, bit n sent over [start + n UI, start + (n+1) UI]."""
    index = np.rint((np.asarray(instants) - start - latency) / UI).astype(int)
    valid = (index >= 0) & (index < len(bits))
    return index, valid, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)]


def eye_error(model, transistor, floor):
    """Eye height error against the transistors' eye, or against floor where that is smaller.

    floor keeps a nearly closed eye from turning a small difference into a large share.
    """
    if not floor > 0:
        raise MeasurementError("the eye error needs a positive floor")
    return abs(model - transistor) / max(transistor, floor)


# Timing

def delays_after(edges, events):
    """Time from the latest edge before each event; events before the first edge are left out."""
    edges = np.sort(_finite("edges", edges))
    events = _finite("events", events)
    owner = np.searchsorted(edges, events, side="right") - 1
    keep = owner >= 0
    if not np.any(keep):
        raise MeasurementError("no event after the first edge")
    return events[keep] - edges[owner[keep]], owner[keep]


def flip_time(step_times, decisions):
    """Step time where a rising step stops reaching the decision: the middle of the last one and first zero.

    decisions must be ones for every early step and zeros for every late one.
    """
    step_times = _finite("step times", step_times)
    decisions = np.asarray(decisions, dtype=int)
    if decisions.size != step_times.size or step_times.size < 2:
        raise MeasurementError("one decision per step time, two or more")
    if np.any(np.diff(step_times) <= 0):
        raise MeasurementError("step times must rise")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1 or decisions[0] != 1 or decisions[-1] != 0:
        raise MeasurementError("decisions do not go from ones to zeros exactly once: "
                               + "".join(str(value) for value in decisions))
    index = changes[0]
    return float((step_times[index] + step_times[index + 1]) / 2)


def two_pole_step(time, first, second):
    """Unit step through two poles, zero before time 0."""
    time = np.asarray(time, dtype=float)
    positive = np.maximum(time, 0.0)
    if abs(first - second) < 1e-3 * max(first, second):
        second = first * 1.001
    value = 1 - (first * np.exp(-positive / first) - second * np.exp(-positive / second)) / (first - second)
    return np.where(time > 0, value, 0.0)


def fit_tap_tau(time, wave, edge, output_tau, stop):
    """Tap time constant from a summer output step that starts at a decision edge.

    The output is start + size * step(t - edge), with the step passing the tap pole and
    then the known output pole. Returns tau, size and the relative rms error.
    """
    time, wave = measure._waveform(time, wave)
    keep = (time >= edge - 5e-12) & (time <= edge + stop)
    if np.count_nonzero(keep) < 10:
        raise MeasurementError("too few points around the decision edge")
    t, v = time[keep] - edge, wave[keep]
    before = float(np.interp(0.0, t, v))

    def residual(params):
        size, log_tau = params
        return before + size * two_pole_step(t, np.exp(log_tau), output_tau) - v

    size0 = v[-1] - before
    if size0 == 0:
        raise MeasurementError("the summer output does not move after the decision edge")
    result = least_squares(residual, [size0, np.log(5e-12)])
    size, tau = result.x[0], float(np.exp(result.x[1]))
    error = float(np.sqrt(np.mean(result.fun ** 2)) / abs(size))
    return tau, float(size), error


def fit_settling(time, wave, start, stop):
    """Final value and time constant of an exponential settling from start."""
    time, wave = measure._waveform(time, wave)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasurementError("too few points in the settling window")
    t, v = time[keep] - start, wave[keep]
    first = v[0]

    def residual(params):
        final, log_tau = params
        return final + (first - final) * np.exp(-t / np.exp(log_tau)) - v

    result = least_squares(residual, [v[-1], np.log((stop - start) / 3)])
    final, tau = result.x[0], float(np.exp(result.x[1]))
    if final == first:
        raise MeasurementError("the waveform does not move")
    error = float(np.sqrt(np.mean(result.fun ** 2)) / abs(final - first))
    return tau, float(final), error


# Cal leak

def leak_share(freq, leaked, reference, weight):
    """Real scalar that best maps reference onto leaked under a weight; and the misfit."""
    leaked = _finite("leaked", leaked)
    reference = _finite("reference", reference)
    weight = _finite("weight", weight).real
    if not (leaked.size == reference.size == weight.size == np.asarray(freq).size):
        raise MeasurementError("leak inputs differ in length")
    power = np.sum(weight * np.abs(reference) ** 2)
    if power == 0:
        raise MeasurementError("the reference carries no weight")
    share = float(np.sum(weight * (leaked * np.conj(reference)).real) / power)
    misfit = float(np.sqrt(np.sum(weight * np.abs(leaked - share * reference) ** 2)
                           / max(np.sum(weight * np.abs(leaked) ** 2), 1e-300)))
    return share, misfit
