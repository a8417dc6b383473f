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
