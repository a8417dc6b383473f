"""Word comparison, pattern labels and data level of the lane bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane_measure  # noqa: E402
from tools import measure  # noqa: E402

UI = 1 / 12e9
VDD = 0.7


def word_waves(bits, flip=None, step=2e-12):
    """Word nets and ck750 that carry bits 8 at a time, one word every 8 UI."""
    bits = np.array(bits)
    if flip is not None:
        bits[flip] ^= 1
    count = bits.size // 8
    time = np.arange(0, (count + 1) * 8 * UI, step)
    index = np.minimum((time // (8 * UI)).astype(int), count - 1)
    data = {"time": time}
    for bit in range(8):
        data[f"v(word{bit})"] = VDD * bits[index * 8 + bit]
    # ck750 changes half a word after each word change
    data["v(ck750)"] = VDD * ((((time - 4 * UI) // (8 * UI)).astype(int)) % 2)
    return data


def test_every_word_is_compared():
    print("40 words of PRBS-7 give 38 bits' worth of pairs, none wrong")
    data = word_waves(measure.prbs7(320))
    result = lane_measure.compare_words(data, VDD, 0.0, 40 * 8 * UI)
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == 16 * (result["bits_checked"] // 16)
    assert result["bits_checked"] >= 8 * 36


def test_longer_run_checks_more_bits():
    print("twice the words give about twice the bits")
    short = lane_measure.compare_words(word_waves(measure.prbs7(320)), VDD, 0.0, 40 * 8 * UI)
    long = lane_measure.compare_words(word_waves(measure.prbs7(640)), VDD, 0.0, 80 * 8 * UI)
    assert long["bits_checked"] > 1.8 * short["bits_checked"]


def test_one_flipped_bit_counts_once():
    print("one flipped bit inside the window")
    data = word_waves(measure.prbs7(320), flip=100)
    result = lane_measure.compare_words(data, VDD, 0.0, 40 * 8 * UI)
    assert result["bit_errors"] == 1


def test_window_excludes_early_words():
    print("a wrong bit before the window is not counted")
    data = word_waves(measure.prbs7(320), flip=3)
    result = lane_measure.compare_words(data, VDD, 3 * 8 * UI, 40 * 8 * UI)
    assert result["bit_errors"] == 0


def test_missing_word_net_fails():
    print("a missing word net fails")
    data = word_waves(measure.prbs7(320))
    del data["v(word5)"]
    with pytest.raises(KeyError):
        lane_measure.compare_words(data, VDD, 0.0, data["time"][-1])


def test_too_few_edges_fail():
    print("a window with one edge fails")
    data = word_waves(measure.prbs7(320))
    with pytest.raises(measure.MeasurementError):
        lane_measure.compare_words(data, VDD, 0.0, 6 * UI)


def summer_waves(bits, high, low, step=1e-12):
    """Two phases of an ideal summer output: ones at high, zeros at low, sampled at bit centres."""
    time = np.arange(0, (len(bits) + 1) * UI, step)
    index = np.minimum((time // UI).astype(int), len(bits) - 1)
    levels = np.where(np.asarray(bits)[index] == 1, high, low)
    centres = (np.arange(len(bits)) + 0.5) * UI
    return time, {"even": (centres[0::2], levels), "odd": (centres[1::2], levels)}


def test_labels_follow_the_pattern():
    print("labels equal the transmitted bits, with no sign errors")
    bits = measure.prbs7(300)
    time, phases = summer_waves(bits, 0.2, -0.2)
    labels, errors = lane_measure.pattern_labels(time, phases)
    assert errors == 0
    assert np.array_equal(labels["even"], bits[0::2])
    assert np.array_equal(labels["odd"], bits[1::2])


def test_ones_level_is_the_median_of_ones():
    print("ones at 250 mV and zeros at -150 mV give a 250 mV level, not the mean")
    bits = measure.prbs7(300)
    time, phases = summer_waves(bits, 0.25, -0.15)
    labels, _ = lane_measure.pattern_labels(time, phases)
    assert lane_measure.ones_level(time, phases, labels) == pytest.approx(0.25, abs=1e-6)
    swapped = {"even": np.zeros_like(labels["even"]), "odd": labels["odd"]}
    with pytest.raises(measure.MeasurementError):
        lane_measure.ones_level(time, phases, swapped)
