"""Clocking bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import capture  # noqa: E402
import clocking  # noqa: E402

PS = 1e-12


def square(edges, stop, step=0.5 * PS, high=0.7, start_high=False, rise=10 * PS):
    """Trapezoid waveform toggling at the given 50 % crossing times."""
    time = np.arange(0.0, stop, step)
    level = np.full(time.shape, high if start_high else 0.0)
    state = start_high
    for edge in edges:
        state = not state
        ramp = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        level = np.where(time > edge - rise / 2, high * ramp if state else high * (1 - ramp), level)
    return time, level


def test_crossings_known_times():
    print("crossings of a trapezoid at 40, 140 and 300 ps")
    time, level = square([40 * PS, 140 * PS, 300 * PS], 400 * PS)
    rising, falling = clocking.crossings(time, level, 0.35)
    assert np.allclose(rising, [40 * PS, 300 * PS], atol=0.05 * PS)
    assert np.allclose(falling, [140 * PS], atol=0.05 * PS)


def test_crossings_rejects_missing_or_garbled():
    print("empty and non-finite waveforms")
    with pytest.raises(clocking.MeasurementError):
        clocking.crossings([], [], 0.35)
    with pytest.raises(clocking.MeasurementError):
        clocking.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.7], 0.35)


def test_margins_known_answer():
    print("launch every 166 ps, data 30 ps later, capture 100 ps after launch")
    period = 166 * PS
    launch = np.arange(10) * period
    transitions = launch + 30 * PS
    capture = launch[2:8] + 100 * PS
    setup, hold = clocking.margins(launch, capture, transitions)
    assert setup == pytest.approx(70 * PS)
    assert hold == pytest.approx(96 * PS)


def test_margins_late_data_is_negative():
    print("data launched 120 ps late against a capture at 100 ps")
    launch = np.arange(10) * 166 * PS
    setup, hold = clocking.margins(launch, launch[2:8] + 100 * PS, launch + 120 * PS)
    assert setup == pytest.approx(-20 * PS)


@pytest.mark.parametrize("slow_first", [True, False])
def test_margins_pick_worst_in_both_orders(slow_first):
    print("one slow and one fast transition, either order")
    launch = np.arange(10) * 166 * PS
    delays = np.full(10, 30 * PS)
    delays[3 if slow_first else 6] = 60 * PS
    delays[6 if slow_first else 3] = 10 * PS
    setup, hold = clocking.margins(launch, launch[1:9] + 100 * PS, launch + delays)
    assert setup == pytest.approx(40 * PS)
    assert hold == pytest.approx(76 * PS)


@pytest.mark.parametrize("after", [4 * PS, 30 * PS])
def test_margins_lead_takes_the_bit_launched_before(after):
    print(f"capture {after / PS:.0f} ps after the next launch edge, data 40 to 60 ps after launch")
    period = 166 * PS
    launch = np.arange(10) * period
    transitions = np.sort(np.concatenate([launch + 40 * PS, launch + 60 * PS]))
    capture = launch[2:8] + period + after
    setup, hold = clocking.margins(launch, capture, transitions, lead=period / 2)
    assert setup == pytest.approx(period + after - 60 * PS)
    assert hold == pytest.approx(40 * PS - after)
    setup, _ = clocking.margins(launch, capture, transitions)
    assert setup < 0


def test_margins_reject_missing_data():
    print("no transitions, no edges")
    launch = np.arange(10) * 166 * PS
    with pytest.raises(clocking.MeasurementError):
        clocking.margins(launch, launch[2:8] + 100 * PS, [])
    with pytest.raises(clocking.MeasurementError):
        clocking.margins([], launch, launch)


def test_clock_to_q_range():
    print("delays of 20 and 35 ps")
    launch = np.arange(4) * 166 * PS
    low, high = clocking.clock_to_q(launch, launch + np.array([20, 35, 25, 30]) * PS)
    assert low == pytest.approx(20 * PS)
    assert high == pytest.approx(35 * PS)


def received(pattern, start, count):
    words = pattern[start:start + 8 * count].reshape(-1, 8)
    return words, 1 - words[:, 0::2]


def test_word_order_found_at_any_even_boundary():
    print("words cut from the marker at bits 2, 4 and 10")
    pattern = clocking.marker(64)
    for start in (2, 4, 10):
        words, errors = received(pattern, start, 4)
        assert clocking.word_order(words, errors, pattern) == start


def test_word_order_catches_swapped_bits():
    print("bits 0 and 1 swapped, then error bits 1 and 2 swapped")
    pattern = clocking.marker(64)
    words, errors = received(pattern, 4, 4)
    swapped = words.copy()
    swapped[:, [0, 1]] = swapped[:, [1, 0]]
    with pytest.raises(clocking.MeasurementError):
        clocking.word_order(swapped, errors, pattern)
    mixed = errors.copy()
    mixed[:, [1, 2]] = mixed[:, [2, 1]]
    with pytest.raises(clocking.MeasurementError):
        clocking.word_order(words, mixed, pattern)


def test_word_order_catches_odd_start():
    print("word[0] taken from an odd-slicer bit")
    pattern = clocking.marker(64)
    words, errors = received(pattern, 3, 4)
    with pytest.raises(clocking.MeasurementError):
        clocking.word_order(words, errors, pattern)


def test_word_order_rejects_garbled_or_missing():
    print("constant words, too few words, wrong error width")
    pattern = clocking.marker(64)
    with pytest.raises(clocking.MeasurementError):
        clocking.word_order(np.zeros((4, 8), int), np.ones((4, 4), int), pattern)
    words, errors = received(pattern, 4, 1)
    with pytest.raises(clocking.MeasurementError):
        clocking.word_order(words, errors, pattern)
    words, errors = received(pattern, 4, 3)
    with pytest.raises(clocking.MeasurementError):
        clocking.word_order(words, errors[:, :3], pattern)


def test_marker_windows_distinct():
    print("every 8-bit window of one PRBS-7 period differs")
    bits = clocking.marker(127 + 7)
    windows = {tuple(bits[n:n + 8]) for n in range(127)}
    assert len(windows) == 127


def test_h1_pins_most_significant_first():
    print("codes 3 and 16 on the DAC pins")
    assert clocking.h1_pins(3) == "0 0 0 vdd_sum vdd_sum"
    assert clocking.h1_pins(16) == "vdd_sum 0 0 0 0"
    with pytest.raises(clocking.MeasurementError):
        clocking.h1_pins(32)


def gaps(setup_rise, setup_fall, hold=50.0):
    figures = {}
    for level, (_, _, kinds, _) in clocking.LEVELS.items():
        for kind in kinds:
            figures[f"setup_gap_{level}_{kind}_ps"] = setup_rise if kind == "rise" else setup_fall
            figures[f"hold_gap_{level}_{kind}_ps"] = hold
    return figures


def needs(setup, hold):
    return {(level, kind): (setup * PS, hold * PS)
            for level, (_, _, kinds, _) in clocking.LEVELS.items() for kind in kinds}


@pytest.mark.parametrize("rise, fall", [(60.0, 45.0), (45.0, 60.0)])
def test_margin_is_gap_less_requirement_worst_edge(rise, fall):
    print("gaps of 60 and 45 ps against 30 ps of setup, -10 ps of hold")
    lines = clocking.timing(gaps(rise, fall), needs(30.0, -10.0))
    assert lines["setup_margin_stage1_ps"] == pytest.approx(15.0)
    assert lines["setup_margin_stage1_rise_ps"] == pytest.approx(rise - 30.0)
    assert lines["setup_margin_retime_ps"] == pytest.approx(rise - 30.0)
    assert lines["hold_margin_word_ps"] == pytest.approx(60.0)
    assert lines["setup_req_stage2_fall_ps"] == pytest.approx(30.0)


def test_negative_margin_only_from_margins():
    print("a negative hold gap with a more negative requirement is no failure")
    lines = clocking.timing(gaps(60.0, 60.0, hold=-5.0), needs(30.0, -12.0))
    assert clocking.negative_margins(lines) == []
    lines = clocking.timing(gaps(60.0, 25.0), needs(30.0, -12.0))
    assert clocking.negative_margins(lines) == [
        "setup_margin_stage1_fall_ps", "setup_margin_stage1_ps",
        "setup_margin_stage2_fall_ps", "setup_margin_stage2_ps",
        "setup_margin_word_fall_ps", "setup_margin_word_ps"]


@pytest.mark.parametrize("rise, fall", [(44.9, 70.0), (70.0, 44.9)])
def test_floor_catches_a_margin_just_under(rise, fall):
    print("setup gaps giving 14.9 and 40 ps of margin, in either edge order")
    lines = clocking.timing(gaps(rise, fall, hold=60.0), needs(30.0, -10.0))
    short = clocking.below_floor(lines)
    worse = "rise" if rise < fall else "fall"
    assert lines["setup_margin_stage1_ps"] == pytest.approx(14.9)
    assert "setup_margin_stage1_ps" in short and f"setup_margin_stage1_{worse}_ps" in short
    assert not any(name.startswith("hold_") for name in short)
    assert clocking.negative_margins(lines) == []


def test_floor_passes_a_margin_just_over():
    print("every margin 15.1 ps or more")
    lines = clocking.timing(gaps(45.1, 60.0, hold=5.1), needs(30.0, -10.0))
    assert min(value for name, value in lines.items() if "_margin_" in name) == pytest.approx(15.1)
    assert clocking.below_floor(lines) == []
    assert clocking.MARGIN_FLOOR_PS == 15


def test_floor_catches_a_short_hold():
    print("hold gap 4 ps against a hold requirement of -10 ps")
    lines = clocking.timing(gaps(60.0, 60.0, hold=4.0), needs(30.0, -10.0))
    assert "hold_margin_retime_ps" in clocking.below_floor(lines)
    assert lines["hold_margin_retime_ps"] == pytest.approx(14.0)


def test_floor_fails_a_missing_or_garbled_margin():
    print("a level's margin that is missing or not a number fails the floor")
    lines = clocking.timing(gaps(60.0, 60.0, hold=60.0), needs(30.0, -10.0))
    assert clocking.below_floor(lines) == []
    missing = {name: value for name, value in lines.items() if name != "hold_margin_word_ps"}
    assert clocking.below_floor(missing) == ["hold_margin_word_ps (missing)"]
    garbled = dict(lines, setup_margin_retime_ps=float("nan"))
    assert clocking.below_floor(garbled) == ["setup_margin_retime_ps"]


def test_amplitudes_small_bits():
    print("5 mV on the listed bits, 200 mV on every other")
    amplitude = clocking.amplitudes(clocking.BITS)
    assert amplitude.size == clocking.BITS
    assert [n for n, value in enumerate(amplitude) if value == 0.005] == list(clocking.SMALL_BITS)
    assert np.count_nonzero(amplitude == 0.2) == clocking.BITS - len(clocking.SMALL_BITS)


def test_timing_cases_known_answer():
    print("bits 0 1 1 0 0 1 1 0 with 5 mV on bit 3: the cases of bits 3 and 4")
    bits = [0, 1, 1, 0, 0, 1, 1, 0]
    amplitude = np.where(np.arange(8) == 3, 0.005, 0.2)
    cases = clocking.timing_cases(bits, amplitude, 3, 4)
    assert cases == {("odd", "fall", 0.005, 0.2, "opposite", 3), ("even", "fall", 0.2, 0.005, "same", 0)}
    wanted = {("even", "fall", 0.2, None, None, None), ("even", "rise", 0.2, None, None, None),
              ("odd", "fall", 0.005, None, None, 1)}
    assert clocking.matching(wanted, cases) == {("even", "fall", 0.2, None, None, None)}


def test_marker_covers_every_timing_case():
    print("the bench pattern holds the slowest and a fast decision of both phases in its window")
    pattern = clocking.marker(clocking.BITS)
    amplitude = clocking.amplitudes(clocking.BITS)
    stop = clocking.CLOCK_EDGE + clocking.BITS * clocking.UI
    first, last = clocking.measured_bits(stop)
    found = clocking.timing_cases(pattern, amplitude, first, last)
    assert clocking.matching(clocking.TIMING_CASES, found) == clocking.TIMING_CASES
    assert len(clocking.TIMING_CASES) == 10
    assert not clocking.matching(clocking.AVOIDED_CASES, clocking.timing_cases(pattern, amplitude, 0, clocking.BITS))

    print("200 mV only, 5 mV moved one bit later, and a window one bit shorter each miss a case")
    flat = np.full(pattern.size, 0.2)
    assert clocking.matching(clocking.TIMING_CASES, clocking.timing_cases(pattern, flat, first, last)) < \
        clocking.TIMING_CASES
    moved = np.roll(amplitude, 1)
    assert clocking.matching(clocking.TIMING_CASES, clocking.timing_cases(pattern, moved, first, last)) < \
        clocking.TIMING_CASES or clocking.matching(clocking.AVOIDED_CASES,
                                                   clocking.timing_cases(pattern, moved, 0, clocking.BITS))
    for window in ((first + 1, last), (first, last - 1)):
        shorter = clocking.timing_cases(pattern, amplitude, *window)
        assert clocking.matching(clocking.TIMING_CASES, shorter) < clocking.TIMING_CASES


def test_avoided_case_is_caught():
    print("a 5 mV even change right after an opposite 200 mV bit")
    bits = [0, 0, 0, 0, 1]
    amplitude = np.array([0.2, 0.2, 0.2, 0.2, 0.005])
    assert clocking.matching(clocking.AVOIDED_CASES, clocking.timing_cases(bits, amplitude, 0, 4))
    amplitude[3] = 0.005
    assert not clocking.matching(clocking.AVOIDED_CASES, clocking.timing_cases(bits, amplitude, 0, 4))


def test_every_transistor_capture_is_searched():
    print("retime and both demux stages on each of their edges, the word level from Liberty")
    searched = set(clocking.CAPTURES)
    expected = {(level, kind) for level, (_, _, kinds, _) in clocking.LEVELS.items() if level != "word"
                for kind in kinds}
    assert searched == expected
    for (level, kind), path in clocking.CAPTURES.items():
        assert path["cell"] == "rx_retime" or path["cell"].endswith(kind)


@pytest.mark.skipif(not capture.LIBERTY_DIR.exists(), reason="kit Liberty not installed")
def test_deck_comments_match_the_kit():
    print("pin capacitances quoted in clocking.sp against the kit's Liberty")
    deck = (Path(clocking.ROOT) / "benches" / "clocking.sp").read_text()
    for process, tag in (("tt", "TT"), ("ss", "SS"), ("ff", "FF")):
        loads = capture.flop_loads(process)
        word = f"{tag} {loads['rise_flop_d'] * 1e15:.3f} + {loads['fall_flop_d'] * 1e15:.3f} fF"
        clock = (f"{tag} 12 x {loads['rise_flop_clk'] * 1e15:.3f} + 12 x {loads['fall_flop_clk'] * 1e15:.3f}"
                 f" + {loads['clock_root'] * 1e15:.3f} fF")
        assert word in deck
        assert clock in deck


def differential(points_p, points_n):
    """Differential values of two pwl point texts at their common times."""
    values = []
    for text in (points_p, points_n):
        numbers = [float(word) for word in text.replace("\n+", " ").replace(",", " ").split()]
        values.append(np.array(numbers[1::2]))
    return values[0] - values[1]


def test_error_input_centred_and_reversed():
    print("bits 1 0 1 at 200, 200 and 5 mV against a 350 mV threshold")
    bits = [1, 0, 1]
    amplitude = np.array([0.2, 0.2, 0.005])
    plain = differential(clocking.data_pwl(bits, amplitude, +1), clocking.data_pwl(bits, amplitude, -1))
    assert plain[0] == pytest.approx(0.2) and plain[-1] == pytest.approx(0.005)
    error = differential(clocking.error_pwl(bits, amplitude, +1, 0.35),
                         clocking.error_pwl(bits, amplitude, -1, 0.35))
    print("a data one 200 mV below the threshold, a data zero 5 mV above, a 5 mV one 5 mV below")
    assert error[0] == pytest.approx(0.15)
    assert error[2] == pytest.approx(0.355) and error[3] == pytest.approx(0.355)
    assert error[-1] == pytest.approx(0.345)
    print("a swapped side is caught")
    swapped = differential(clocking.error_pwl(bits, amplitude, -1, 0.35),
                           clocking.error_pwl(bits, amplitude, +1, 0.35))
    assert swapped[0] == pytest.approx(-0.15)


def test_deck_places_the_slicers_as_rx_dfe():
    print("the clocking deck takes every slicer and DAC parameter from rx_dfe")
    params = clocking.rx_dfe_parameters()
    fields = clocking.slicer_fields([1, 0], np.array([0.2, 0.2]), params, 0.3)
    deck = (Path(clocking.ROOT) / "benches" / "clocking.sp").read_text()
    for key in fields:
        assert f"@{key}@" in deck, key
    assert "rx_slicer_lv @SLICER_ERR@" in deck
    assert fields["SLICER_ERR"] == params["xslc_err"] and "level_fingers" in fields["SLICER_ERR"]
    assert fields["LEVEL_DAC"] == params["xlvdac_err"] and fields["TRIM_DAC_ERR"] == params["xthdac_even"]
    assert fields["LEVEL_PINS"].split() == ["vdd_dac" if clocking.LEVEL_CODE >> bit & 1 else "0"
                                            for bit in range(6, -1, -1)]
    assert clocking.LEVEL_CODE > 64
