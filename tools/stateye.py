"""Statistical eye and bathtub width"""

import numpy as np
from scipy.special import ndtr

from tools import measure

UI = 1 / 12e9
NOISE_V = 1e-3
JITTER_UI = 0.01
TARGET_BER = 1e-12

# Offsets from the sampling instant, in UI, at which the bit error rate is evaluated
GRID_STEP_UI = 1 / 1024
JITTER_SPAN = 8


def ber_curve(time, waveform, instants, labels, threshold, ui=UI, noise=NOISE_V, jitter=JITTER_UI):
    """Offsets from the instants (UI) and the mean bit error rate at each.

    Every labelled instant contributes Q(margin / noise), where margin is its distance from the
    threshold on the side of its label, and the result is averaged over the instants and then
    over Gaussian jitter of the given rms (UI).
    """
    time, waveform = measure._waveform(time, waveform, "summer waveform")
    instants = measure._series("sampling instants", instants)
    labels = measure._bits("bit labels", labels)
    if labels.size != instants.size:
        raise measure.MeasurementError(f"{labels.size} labels for {instants.size} sampling instants")
    if labels.min() == labels.max():
        raise measure.MeasurementError("bit labels hold only one level")
    if not (np.isfinite(threshold) and noise > 0 and jitter >= 0):
        raise measure.MeasurementError("threshold, noise or jitter is not usable")

    # Margin of every instant at every offset
    span = 1 + (JITTER_SPAN * jitter if jitter > 0 else 0)
    offsets = np.arange(-round(span / GRID_STEP_UI), round(span / GRID_STEP_UI) + 1) * GRID_STEP_UI
    grid = instants[:, None] + offsets[None, :] * ui
    if grid.min() < time[0] or grid.max() > time[-1]:
        raise measure.MeasurementError("the eye window reaches outside the waveform")
    sign = (2 * labels - 1)[:, None]
    margin = sign * (np.interp(grid, time, waveform) - threshold)
    ber = np.mean(ndtr(-margin / noise), axis=0)

    # Gaussian jitter moves every sample along the offsets
    if jitter > 0:
        reach = int(round(JITTER_SPAN * jitter / GRID_STEP_UI))
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * GRID_STEP_UI / jitter) ** 2)
        ber = np.convolve(ber, kernel / kernel.sum(), mode="valid")
        offsets = offsets[reach:-reach]
    return offsets, ber


def bathtub_width(offsets, ber, target=TARGET_BER):
    """Width (UI) of the span around offset 0 where the error rate stays at or below target."""
    offsets = measure._series("offsets", offsets)
    ber = measure._series("error rate", ber)
    centre = int(np.argmin(np.abs(offsets)))
    if ber[centre] > target:
        return 0.0
    level = np.log10(np.maximum(ber, 1e-300))
    goal = np.log10(target)

    # Walk out to each side and interpolate where log10(BER) crosses the target
    right = centre
    while right + 1 < ber.size and ber[right + 1] <= target:
        right += 1
    left = centre
    while left > 0 and ber[left - 1] <= target:
        left -= 1
    if left == 0 or right == ber.size - 1:
        raise measure.MeasurementError("the eye stays open to the end of the window")
    upper = offsets[right] + (offsets[right + 1] - offsets[right]) * (goal - level[right]) / (level[right + 1] - level[right])
    lower = offsets[left] - (offsets[left] - offsets[left - 1]) * (goal - level[left]) / (level[left - 1] - level[left])
    return float(upper - lower)


def bathtub_ui(time, phases, ui=UI, noise=NOISE_V, jitter=JITTER_UI, target=TARGET_BER):
    """Narrower bathtub width (UI) of the phases, and the width of each.

    phases maps a name to (waveform, instants, labels, threshold), one summer with its own
    data slicer's threshold.
    """
    if not phases:
        raise measure.MeasurementError("no phase to measure")
    widths = {}
    for name, (waveform, instants, labels, threshold) in phases.items():
        offsets, ber = ber_curve(time, waveform, instants, labels, threshold, ui, noise, jitter)
        widths[name] = bathtub_width(offsets, ber, target)
    return min(widths.values()), widths


def bathtub_plot(time, phases, path, title, ui=UI, noise=NOISE_V, jitter=JITTER_UI, target=TARGET_BER):
    """Plot each phase's bit error rate against the sampling offset to a PNG, and return the
    width of each at the target rate."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not phases:
        raise measure.MeasurementError("no phase to plot")
    widths = {}
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for name, (waveform, instants, labels, threshold) in phases.items():
        offsets, ber = ber_curve(time, waveform, instants, labels, threshold, ui, noise, jitter)
        widths[name] = bathtub_width(offsets, ber, target)
        axes.semilogy(offsets, np.maximum(ber, 1e-30), label=f"{name}, {widths[name]:.2f} UI at {target:g}")
    axes.axhline(target, color="black", linestyle="--", linewidth=1)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling offset (UI)")
    axes.set_ylabel("bit error rate, estimate")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return widths
