"""Eye height and width at the sampling instant"""

import numpy as np
import pytest

from tools import measure

UI = 1 / 12e9


def sine_edge_nrz(bits, amplitude, edge, skew, step=0.25e-12):
    """NRZ with raised-cosine edges, even boundaries late by skew and odd ones early by skew."""
    time = np.arange(0, (len(bits) + 1) * UI, step)
    levels = amplitude * (2 * np.asarray(bits) - 1)
    wave = np.full_like(time, levels[0])
    for index in range(1, len(bits)):
        jump = levels[index] - levels[index - 1]
        if jump == 0:
            continue
        centre = index * UI + (skew if index % 2 == 0 else -skew)
        phase = np.clip((time - centre) / edge + 0.5, 0, 1)
        wave += jump * (1 - np.cos(np.pi * phase)) / 2
    instants = (np.arange(2, len(bits) - 2) + 0.5) * UI
    return time, wave, instants, np.asarray(bits)[2:len(bits) - 2]


BITS = measure.prbs7(140)


def test_known_height_and_width():
    print("100 mV sine-edge NRZ, 0.4 UI edges, 0.1 UI skew: 200 mV and 0.8 UI")
    time, wave, instants, labels = sine_edge_nrz(BITS, 0.1, 0.4 * UI, 0.1 * UI)
    height, width = measure.eye(time, wave, instants, labels, UI)
    assert height == pytest.approx(0.2, rel=1e-3)
    assert width == pytest.approx(0.8, abs=0.01)


def test_amplitude_factor_of_two():
    print("doubling the amplitude doubles the height and keeps the width")
    time, wave, instants, labels = sine_edge_nrz(BITS, 0.2, 0.4 * UI, 0.1 * UI)
    height, width = measure.eye(time, wave, instants, labels, UI)
    assert height == pytest.approx(0.4, rel=1e-3)
    assert width == pytest.approx(0.8, abs=0.01)


def test_wider_skew_narrows_eye():
    print("0.2 UI skew leaves 0.6 UI")
    time, wave, instants, labels = sine_edge_nrz(BITS, 0.1, 0.3 * UI, 0.2 * UI)
    _, width = measure.eye(time, wave, instants, labels, UI)
    assert width == pytest.approx(0.6, abs=0.01)


def test_swapped_polarity_is_closed():
    print("inverted waveform gives a negative height and no width")
    time, wave, instants, labels = sine_edge_nrz(BITS, 0.1, 0.4 * UI, 0.1 * UI)
    height, width = measure.eye(time, -wave, instants, labels, UI)
    assert height == pytest.approx(-0.2, rel=1e-3)
    assert width == 0


def test_best_offset_finds_late_eye():
    print("eye centred 20 ps after the instants")
    time, wave, instants, labels = sine_edge_nrz(BITS, 0.1, UI, 0.0)
    offset, opening = measure.best_offset(time, wave, instants - 20e-12, labels, UI)
    assert offset == pytest.approx(20e-12, abs=0.5e-12)
    assert opening == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_worst_of_two_phases(order):
    print(f"unequal phases, {order}")
    small = sine_edge_nrz(BITS, 0.05, 0.3 * UI, 0.2 * UI)
    large = sine_edge_nrz(BITS, 0.1, 0.4 * UI, 0.05 * UI)
    eyes = [measure.eye(*small, UI), measure.eye(*large, UI)]
    if order == "large first":
        eyes.reverse()
    height, width = measure.worst_eye(eyes)
    assert height == pytest.approx(0.1, rel=1e-3)
    assert width == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("case", ["empty", "labels", "one level", "nan", "outside", "no phases"])
def test_missing_input_fails(case):
    print(f"{case} input fails")
    time, wave, instants, labels = sine_edge_nrz(BITS, 0.1, 0.4 * UI, 0.1 * UI)
    with pytest.raises(measure.MeasurementError):
        if case == "empty":
            measure.eye(time, np.array([]), instants, labels, UI)
        elif case == "labels":
            measure.eye(time, wave, instants, labels[:-1], UI)
        elif case == "one level":
            measure.eye(time, wave, instants, np.ones_like(labels), UI)
        elif case == "nan":
            wave[100] = np.nan
            measure.eye(time, wave, instants, labels, UI)
        elif case == "outside":
            measure.eye(time, wave, instants + 2e-9, labels, UI)
        else:
            measure.worst_eye([])
