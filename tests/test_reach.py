"""Error slicer reach, steps and memory"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import reach  # noqa: E402

MV = 1e-3


def thresholds(offset=1.0, end=600.0, trim=2.0, level=12.0):
    """Error slicer thresholds in volts around an offset, mV arguments."""
    found = {(64, 64): offset, (64, 127): offset + end, (64, 0): offset - end,
             (56, 64): offset - 8 * trim, (72, 64): offset + 8 * trim,
             (64, 60): offset - 4 * level, (64, 68): offset + 4 * level}
    return {key: value * MV for key, value in found.items()}


DATA = {56: -16 * MV, 72: 16 * MV}


def test_level_figures_known_answer():
    print("600 mV either way against 300 mV of ones, 2 mV a trim code, 12 mV a level code")
    figures = reach.level_figures(thresholds(), 0.3, DATA)
    assert figures["reach_up"] == pytest.approx(0.6)
    assert figures["reach_down"] == pytest.approx(0.6)
    assert figures["margin"] == pytest.approx(2.0)
    assert figures["trim_step"] == pytest.approx(2 * MV)
    assert figures["level_step"] == pytest.approx(12 * MV)
    assert figures["ratio"] == pytest.approx(6.0)
    assert figures["data_step"] == pytest.approx(2 * MV)
    assert reach.problems({0: figures, 31: figures}, 0) == []


def test_level_reach_counted_from_the_zero_code():
    print("a 40 mV offset moves both ends alike and leaves the reach")
    figures = reach.level_figures(thresholds(offset=40.0), 0.3, DATA)
    assert figures["reach_up"] == pytest.approx(0.6)
    assert figures["offset"] == pytest.approx(40 * MV)


def test_half_the_reach_is_caught():
    print("ends at 300 mV against 300 mV of ones: margin 1, under 1.5")
    short = reach.level_figures(thresholds(end=300.0), 0.3, DATA)
    assert short["margin"] == pytest.approx(1.0)
    found = reach.problems({0: short, 31: reach.level_figures(thresholds(), 0.3, DATA)}, 0)
    assert len(found) == 1 and "h1 code 0" in found[0]


def test_one_short_sign_is_caught():
    print("the zeros' end at 400 mV against 300 mV of ones, the ones' end at 600 mV")
    values = thresholds()
    values[(64, 0)] = values[(64, 64)] - 0.4
    figures = reach.level_figures(values, 0.3, DATA)
    assert figures["margin"] == pytest.approx(0.4 / 0.3)
    assert reach.problems({0: figures}, 0)


def test_double_trim_step_is_caught():
    print("4 mV a trim code at the calibration common mode")
    wide = reach.level_figures(thresholds(trim=4.0), 0.3, DATA)
    assert wide["trim_step"] == pytest.approx(4 * MV)
    assert any("trim step" in line for line in reach.problems({0: wide}, 0))
    print("the same step at the other h1 code, away from calibration, passes")
    plain = reach.level_figures(thresholds(), 0.3, DATA)
    assert reach.problems({0: plain, 31: wide}, 0) == []


@pytest.mark.parametrize("swap", ["level", "trim"])
def test_swapped_pair_is_caught(swap):
    print(f"{swap} pair crossed the wrong way")
    values = thresholds()
    codes = ((64, 0), (64, 127), (64, 60), (64, 68)) if swap == "level" else ((56, 64), (72, 64))
    for low, high in zip(codes[::2], codes[1::2]):
        values[low], values[high] = values[high], values[low]
    figures = reach.level_figures(values, 0.3, DATA)
    assert reach.problems({0: figures}, 0)


def test_garbled_thresholds_fail():
    print("a missing or failed search, a level that is not positive, a NaN")
    values = thresholds()
    del values[(64, 127)]
    with pytest.raises(reach.ReachError):
        reach.level_figures(values, 0.3, DATA)
    values = thresholds()
    values[(56, 64)] = None
    with pytest.raises(reach.ReachError):
        reach.level_figures(values, 0.3, DATA)
    with pytest.raises(reach.ReachError):
        reach.level_figures(thresholds(), 0.0, DATA)
    with pytest.raises(reach.ReachError):
        reach.level_figures(thresholds(), 0.3, {56: None, 72: 0.0})
    values = thresholds()
    values[(64, 127)] = float("nan")
    assert reach.problems({0: reach.level_figures(values, 0.3, DATA)}, 0)


def test_search_result_brackets():
    print("decided low up to 4 mV and high from 5 mV")
    inputs = np.array([10.0, 5.0, 2.5, 3.75, 4.375]) * MV
    decisions = np.array([True, True, False, False, False])
    assert reach.search_result(inputs, decisions) == pytest.approx(4.6875 * MV)
    assert reach.search_result(inputs, np.ones(5, bool)) is None
    with pytest.raises(reach.ReachError):
        reach.search_result(inputs[:3], decisions)
    with pytest.raises(reach.ReachError):
        reach.search_result(np.array([np.nan, 1.0]), np.array([True, False]))


def test_memory_sign_and_failure():
    print("threshold 2 mV higher after a high decision, and a search that failed")
    assert reach.memory(3 * MV, 1 * MV) == pytest.approx(2 * MV)
    assert reach.memory(1 * MV, 3 * MV) == pytest.approx(-2 * MV)
    with pytest.raises(reach.ReachError):
        reach.memory(None, 1 * MV)


def test_kickback_peak_after_start():
    print("a 7 mV spike after the start, a 50 mV one before it")
    time = np.arange(10) * 1e-12
    source = np.zeros(10)
    inside = np.zeros(10)
    inside[1], inside[6] = 0.05, -0.007
    assert reach.kickback(time, inside, source, 3e-12) == pytest.approx(0.007)
    with pytest.raises(reach.ReachError):
        reach.kickback(time, inside, source, 1e-9)


def test_memory_searches_interleave():
    print("memory searches read periods 4m+1 and 4m+3, plain searches every period")
    period = 1 / 6e9
    plain = reach.decision_times(3)
    assert np.allclose(np.diff(plain), period)
    high, low = reach.decision_times(3, True, 0), reach.decision_times(3, True, 1)
    assert np.allclose(np.diff(high), 4 * period)
    assert np.allclose(low - high, 2 * period)
    assert high[0] == pytest.approx(plain[0] + 4 * period)


def test_deck_places_the_error_slicer_as_rx_dfe():
    print("each error probe gets the slicer, trim DAC and level DAC with rx_dfe's parameters")
    params = {"xslc_err": "threshold_fingers=1 level_fingers=7", "xthdac_err": "",
              "xlvdac_err": "pull_up=1k pull_down=2k", "xslc_even": "", "xthdac_even": ""}
    probes = [reach.ErrorProbe(64, 127, 0.5, 0.4, 0.4), reach.ErrorProbe(72, 64, 0.5, 0.0, 0.1, kind="even")]
    text = reach.error_deck("header.spice", "cells.spice", params, probes, 4, "out.txt")
    assert "rx_slicer_lv threshold_fingers=1 level_fingers=7" in text
    assert "0 vdd_dac 0 rx_thdac pull_up=1k pull_down=2k" in text
    assert "Xlevel_p0 vdd_dac vdd_dac vdd_dac vdd_dac vdd_dac vdd_dac vdd_dac lv_p_p0" in text
    assert "Xtrim_p1 vdd_dac 0 0 1" not in text and "Xtrim_p1 vdd_dac 0 0 vdd_dac 0 0 0" in text
    assert "Xlevel_p1" not in text
    with pytest.raises(reach.ReachError):
        reach.error_deck("h", "n", params, [probes[0], reach.ErrorProbe(64, 64, 0.5, 0, 0.02, memory=True)], 4, "o")


def test_level_end_beyond_the_search_is_a_bound():
    print("the top code never decided high up to 799 mV: a reach of at least that")
    probe = reach.ErrorProbe(64, 127, 0.5, 0.4, 0.4)
    probe.inputs, probe.decisions = np.array([0.4, 0.6, 0.7, 0.799]), np.zeros(4, bool)
    assert reach.end_threshold(probe) == pytest.approx(0.799)
    print("always high at the top code: the threshold is below the search, no bound")
    probe.decisions = np.ones(4, bool)
    assert reach.end_threshold(probe) is None
    print("code 0 always high down to -799 mV: a bound; a near code gives none")
    probe = reach.ErrorProbe(64, 0, 0.5, -0.4, 0.4)
    probe.inputs, probe.decisions = -np.array([0.4, 0.6, 0.7, 0.799]), np.ones(4, bool)
    assert reach.end_threshold(probe) == pytest.approx(-0.799)
    near = reach.ErrorProbe(64, 64, 0.5, 0.0, 0.1)
    near.inputs, near.decisions = np.array([0.0, 0.05]), np.ones(2, bool)
    assert reach.end_threshold(near) is None


def test_each_error_probe_shares_a_buffer_with_a_data_slicer():
    print("three error probes and one data probe: the data probe and two data slicers at rest")
    probes = [reach.ErrorProbe(64, 64, 0.5, 0.0, 0.1) for _ in range(3)]
    probes.insert(1, reach.ErrorProbe(64, 64, 0.5, 0.0, 0.1, kind="even"))
    assert reach.buffer_pairs(probes) == [(0, 1), (2, None), (3, None)]
    text = reach.error_deck("h", "n", {"xslc_err": "", "xthdac_err": "", "xlvdac_err": "", "xslc_even": "",
                                       "xthdac_even": ""}, probes, 3, "o")
    assert text.count("rx_ckbuf") == 3 and text.count(" rx_slicer ") == 3 and text.count("rx_slicer_lv") == 3
