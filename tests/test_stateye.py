"""Statistical eye against hand-computed widths"""

import numpy as np
import pytest
from scipy.special import ndtri

from tools import measure, stateye

UI = stateye.UI
PERIOD = measure.PRBS7_PERIOD

# One period of PRBS-7 has 64 transitions between neighbours, counted around the circle
TRANSITIONS = 64 / PERIOD


def eye_signal(amplitude, shape, step=UI / 2000):
    """Three periods of PRBS-7 as NRZ, instants at the bit centres of the middle period."""
    bits = measure.prbs7(3 * PERIOD)
    time = np.arange(0, 3 * PERIOD * UI, step)
    centres = (np.arange(bits.size) + 0.5) * UI
    levels = amplitude * (2 * bits - 1)
    if shape == "rectangle":
        wave = levels[np.minimum((time / UI).astype(int), bits.size - 1)]
    else:
        wave = np.interp(time, centres, levels)
    middle = slice(PERIOD, 2 * PERIOD)
    return time, wave, centres[middle], bits[middle]


def hand_width(spread):
    """1 - spread Qinv(1e-12 / p), p the share of bits with a transition on a given side."""
    return 1 - spread * -ndtri(stateye.TARGET_BER / TRANSITIONS)


def width(time, wave, instants, labels, threshold=0.0, **options):
    offsets, ber = stateye.ber_curve(time, wave, instants, labels, threshold, **options)
    return stateye.bathtub_width(offsets, ber)


def test_rectangular_eye_closes_by_jitter_alone():
    print("rectangular 100 mV eye, 0.01 UI jitter: 1 - 2 (0.01) Qinv(1e-12 127 / 64)")
    time, wave, instants, labels = eye_signal(0.1, "rectangle")
    found = width(time, wave, instants, labels)
    assert found == pytest.approx(hand_width(2 * 0.01), abs=0.003)
    assert width(time, wave, instants, labels, jitter=0.02) == pytest.approx(hand_width(2 * 0.02), abs=0.003)


@pytest.mark.parametrize("noise", [1e-3, 2e-3])
def test_triangle_eye_closes_by_noise(noise):
    print(f"triangle eye of 50 mV, no jitter, {noise * 1e3:.0f} mV noise: 1 - (noise / 50 mV) Qinv")
    time, wave, instants, labels = eye_signal(0.05, "triangle")
    found = width(time, wave, instants, labels, noise=noise, jitter=0)
    assert found == pytest.approx(hand_width(noise / 0.05), abs=0.003)


def test_doubling_the_noise_narrows_the_eye():
    print("triangle eye with both noise and jitter: twice the noise is narrower")
    time, wave, instants, labels = eye_signal(0.05, "triangle")
    assert width(time, wave, instants, labels, noise=2e-3) < width(time, wave, instants, labels, noise=1e-3) - 0.05


def test_threshold_moves_the_opening():
    print("triangle eye of 50 mV, threshold at 25 mV, 0.1 mV noise: the ones that fall (32 of 127) "
          "close it at 0.5 - (0.1 / 50) Qinv(1e-12 127 / 32)")
    time, wave, instants, labels = eye_signal(0.05, "triangle")
    found = width(time, wave, instants, labels, threshold=0.025, noise=1e-4, jitter=0)
    assert found == pytest.approx(0.5 - 0.002 * -ndtri(stateye.TARGET_BER * PERIOD / 32), abs=0.002)
    assert width(time, wave, instants, labels, threshold=-0.025, noise=1e-4, jitter=0) == pytest.approx(found, abs=1e-3)


def test_closed_eye_has_no_width():
    print("threshold above the ones: width 0")
    time, wave, instants, labels = eye_signal(0.05, "triangle")
    assert width(time, wave, instants, labels, threshold=0.06) == 0.0


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_narrower_phase_is_taken(order):
    print(f"two phases in the order {order}: the narrower width is returned")
    time, wave, instants, labels = eye_signal(0.05, "triangle")
    eyes = {"wide": (wave, instants, labels, 0.0), "narrow": (wave, instants, labels, 0.02)}
    narrowest, widths = stateye.bathtub_ui(time, {name: eyes[name] for name in order})
    assert narrowest == widths["narrow"] < widths["wide"] - 0.2


@pytest.mark.parametrize("damage", ["nan", "labels", "one level", "window", "empty"])
def test_bad_input_fails(damage):
    print(f"input with {damage}: fails")
    time, wave, instants, labels = eye_signal(0.05, "triangle")
    if damage == "nan":
        wave = wave.copy()
        wave[100] = np.nan
    elif damage == "labels":
        labels = labels[:-1]
    elif damage == "one level":
        labels = np.ones_like(labels)
    elif damage == "window":
        instants = instants - PERIOD * UI
    phases = {} if damage == "empty" else {"even": (wave, instants, labels, 0.0)}
    with pytest.raises(measure.MeasurementError):
        stateye.bathtub_ui(time, phases)


def test_bathtub_plot_widths_match_the_measure(tmp_path):
    print("the plot's widths are the bathtub widths of each phase, and the PNG is written")
    time, wave, instants, labels = eye_signal(0.05, "triangle")
    eyes = {"even": (wave, instants, labels, 0.0), "odd": (wave, instants, labels, 0.02)}
    widths = stateye.bathtub_plot(time, eyes, tmp_path / "bathtub.png", "test")
    assert widths == stateye.bathtub_ui(time, eyes)[1]
    assert (tmp_path / "bathtub.png").stat().st_size > 1000


def test_bathtub_plot_of_nothing_fails(tmp_path):
    print("no phase: fails, and no PNG")
    with pytest.raises(measure.MeasurementError):
        stateye.bathtub_plot(np.arange(3.0), {}, tmp_path / "bathtub.png", "test")
    assert not (tmp_path / "bathtub.png").exists()
