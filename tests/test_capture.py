"""Capture requirement search"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import capture  # noqa: E402

from tools import measure  # noqa: E402

PS = 1e-12
VDD = 0.7

# Two flip-flops with known tables, one attribute ended by its line
LIBERTY = r"""library (capture_cases) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 20, 40");
    index_2 ("10, 20, 40");
  }
  cell (FLOPH) {
area : 0.29
    pin (CLK) {
      direction : input;
      capacitance : 0.40;
    }
    pin (D) {
      direction : input;
      capacitance : 0.50;
      rise_capacitance : 0.50;
      fall_capacitance : 0.48;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("10, 20, 40");
          values ( \
            "10, 12, 16", \
            "14, 16, 20", \
            "22, 24, 28" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("10, 20, 40");
          values ( \
            "30, 32, 36", \
            "34, 36, 40", \
            "42, 44, 48" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("10, 20, 40");
          values ("-5, -4, -2", "-6, -5, -3", "-8, -7, -5");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("10, 20, 40");
          values ("5, 6, 8", "4, 5, 7", "2, 3, 5");
        }
      }
    }
  }
  cell (FLOPL) {
    area : 0.29;
    pin (CLK) {
      direction : input;
      capacitance : 0.41;
    }
    pin (D) {
      direction : input;
      capacitance : 0.52;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("10, 20, 40");
          values ("1, 1, 1", "2, 2, 2", "4, 4, 4");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("10, 20, 40");
          values ("3, 3, 3", "3, 3, 3", "3, 3, 3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("10, 20, 40");
          values ("7, 7, 7", "6, 6, 6", "4, 4, 4");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("10, 20, 40");
          values ("5, 5, 5", "5, 5, 5", "5, 5, 5");
        }
      }
    }
  }
}
"""


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "flops.lib"
    path.write_text(LIBERTY)
    return path


def ramps(edges, stop, step=0.25 * PS, start_high=False):
    """Signal toggling at the given 50 % times with linear ramps of the given 0 to 100 % lengths."""
    time = np.arange(0.0, stop, step)
    level = np.full(time.shape, VDD if start_high else 0.0)
    state = start_high
    for crossing, length in edges:
        state = not state
        ramp = np.clip((time - crossing) / length + 0.5, 0.0, 1.0)
        level = np.where(time > crossing - length / 2, VDD * ramp if state else VDD * (1 - ramp), level)
    return time, level


# Liberty

def test_pin_capacitances(library):
    print("D and CLK pins of both case flip-flops")
    high, low = capture.liberty_cell(library, "FLOPH"), capture.liberty_cell(library, "FLOPL")
    assert capture.pin_capacitance(high, "D") == pytest.approx(0.50e-15)
    assert capture.pin_capacitance(high, "CLK") == pytest.approx(0.40e-15)
    assert capture.pin_capacitance(low, "D") == pytest.approx(0.52e-15)


def test_constraint_axes_and_direction(library):
    print("data slew on index_1, clock slew on index_2, rise and fall tables apart")
    cell = capture.liberty_cell(library, "FLOPH")
    setup = lambda direction, data, clock: capture.constraint(
        cell, "D", "setup_rising", direction, data * PS, clock * PS) / PS
    assert setup("rise", 40, 10) == pytest.approx(22)
    assert setup("rise", 10, 40) == pytest.approx(16)
    assert setup("fall", 20, 20) == pytest.approx(36)
    hold = capture.constraint(cell, "D", "hold_rising", "rise", 10 * PS, 10 * PS) / PS
    assert hold == pytest.approx(-5)


def test_constraint_interpolates_and_extrapolates(library):
    print("between the indices and beyond the last")
    cell = capture.liberty_cell(library, "FLOPH")
    inside = capture.constraint(cell, "D", "setup_rising", "rise", 15 * PS, 30 * PS) / PS
    beyond = capture.constraint(cell, "D", "setup_rising", "rise", 80 * PS, 10 * PS) / PS
    assert inside == pytest.approx(16)
    assert beyond == pytest.approx(38)


@pytest.mark.parametrize("slews, setup, hold", [({"rise": 40 * PS, "fall": 10 * PS}, 4, 5),
                                                ({"rise": 10 * PS, "fall": 40 * PS}, 3, 7)])
def test_worst_direction_in_both_orders(library, slews, setup, hold):
    print("falling-edge flip-flop, the worse data direction wins")
    cell = capture.liberty_cell(library, "FLOPL")
    found = capture.worst_constraints(cell, "fall", slews, 20 * PS)
    assert found == pytest.approx((setup * PS, hold * PS))


def test_worst_constraints_rising_flop(library):
    print("setup from the fall table, hold from the fall table")
    cell = capture.liberty_cell(library, "FLOPH")
    setup, hold = capture.worst_constraints(cell, "rise", {"rise": 20 * PS, "fall": 20 * PS}, 20 * PS)
    assert setup == pytest.approx(36 * PS)
    assert hold == pytest.approx(5 * PS)


def test_liberty_missing_or_garbled(library, tmp_path):
    print("missing file, cell, arc and pin, an unclosed group, a cut attribute and ns units")
    with pytest.raises(capture.MeasurementError):
        capture.liberty_cell(tmp_path / "none.lib", "FLOPH")
    with pytest.raises(capture.MeasurementError):
        capture.liberty_cell(library, "FLOPX")
    cell = capture.liberty_cell(library, "FLOPL")
    with pytest.raises(capture.MeasurementError):
        capture.constraint(cell, "D", "setup_rising", "rise", 10 * PS, 10 * PS)
    with pytest.raises(capture.MeasurementError):
        capture.pin_capacitance(cell, "Q")
    units = 'library (x) {\n  time_unit : "1ps";\n  capacitive_load_unit (1,ff);\n'
    broken = tmp_path / "broken.lib"
    for tail in ("  cell (FLOPH) {\n    pin (D) {\n      capacitance : 0.5;\n", "  cell (FLOPH) {\n    pin (D) {\n      capacitance :"):
        broken.write_text(units + tail)
        with pytest.raises(capture.MeasurementError):
            capture.liberty_cell(broken, "FLOPH")
    broken.write_text(LIBERTY.replace('"1ps"', '"1ns"'))
    with pytest.raises(capture.MeasurementError):
        capture.liberty_cell(broken, "FLOPH")


def test_interpolate_plane():
    print("a plane is reproduced exactly inside and outside")
    rows, columns = np.array([1.0, 2.0, 4.0]), np.array([10.0, 30.0])
    values = 3 * rows[:, None] + 0.5 * columns[None, :]
    for row, column in ((1.5, 20.0), (6.0, 50.0), (0.0, 0.0)):
        assert capture.interpolate(rows, columns, values, row, column) == pytest.approx(3 * row + 0.5 * column)


# Edges

def test_transition_times_known_ramps():
    print("rising ramps of 50 ps and falling ramps of 20 ps")
    time, level = ramps([(100 * PS, 50 * PS), (200 * PS, 20 * PS), (300 * PS, 50 * PS), (400 * PS, 20 * PS)],
                        500 * PS)
    assert np.allclose(capture.transition_times(time, level, VDD, "rise"), 40 * PS, atol=0.3 * PS)
    assert np.allclose(capture.transition_times(time, level, VDD, "fall"), 16 * PS, atol=0.3 * PS)


def test_transition_times_skip_a_runt():
    print("a pulse that reaches 60 % is not an edge")
    time, level = ramps([(100 * PS, 20 * PS)], 300 * PS)
    runt = np.where((time > 180 * PS) & (time < 200 * PS), 0.6 * VDD, 0.0)
    level = np.where(time > 150 * PS, runt, level)
    assert capture.transition_times(time, level, VDD, "rise").size == 1


def test_edge_shape_on_rails():
    print("a 40 ps rising ramp centred at 100 ps")
    time, level = ramps([(100 * PS, 40 * PS)], 300 * PS)
    offsets, levels = capture.edge_shape(time, level, VDD, 100 * PS, "rise")
    assert levels[0] == 0.0 and levels[-1] == VDD
    assert offsets[0] < -15 * PS and offsets[-1] > 15 * PS
    assert np.interp(0.0, offsets, levels) == pytest.approx(VDD / 2, abs=0.01)


def test_edge_shape_rejects_half_swing():
    print("an edge that stops at 70 %")
    time, level = ramps([(100 * PS, 40 * PS)], 300 * PS)
    with pytest.raises(capture.MeasurementError):
        capture.edge_shape(time, 0.7 * level, VDD, 100 * PS, "rise")


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_edge_in_both_orders(slow_first):
    print("one net with 60 ps edges, one with 20 ps edges")
    slow = ramps([(150 * PS, 60 * PS), (450 * PS, 60 * PS)], 600 * PS)
    fast = ramps([(150 * PS, 20 * PS), (450 * PS, 20 * PS)], 600 * PS)
    waves = {"time": slow[0], "a": (slow if slow_first else fast)[1], "b": (fast if slow_first else slow)[1]}
    for edge in ("rise", "fall"):
        _, duration = capture.slowest_edge(waves, ["a", "b"], VDD, edge, 0.0, 600 * PS)
        assert duration == pytest.approx(48 * PS, abs=0.5 * PS)
    with pytest.raises(capture.MeasurementError):
        capture.slowest_edge(waves, ["a", "b"], VDD, "rise", 500 * PS, 600 * PS)


# Stimulus

def test_simplify_keeps_corners_only():
    print("a straight line, a triangle and sub-tolerance noise")
    line = [(t, 2 * t) for t in np.linspace(0, 1, 50)]
    assert len(capture.simplify(line)) == 2
    triangle = [(t, min(t, 1 - t)) for t in np.linspace(0, 1, 101)]
    kept = capture.simplify(triangle)
    assert len(kept) == 3 and kept[1][1] == pytest.approx(0.5)
    noisy = [(t, 0.3 + 0.0004 * (-1) ** n) for n, t in enumerate(np.linspace(0, 1, 40))]
    assert len(capture.simplify(noisy)) == 2
    assert len(capture.simplify(noisy, tolerance=1e-4)) > 2
    with pytest.raises(capture.MeasurementError):
        capture.simplify([(1.0, 0.0), (0.5, 0.1)])


def test_replay_window():
    print("a ramp replayed from 20 to 80 ps starts at zero time")
    time = np.linspace(0, 100 * PS, 101)
    points = capture.replay(time, time / (100 * PS), 20 * PS, 80 * PS)
    assert points[0] == pytest.approx((0.0, 0.2)) and points[-1] == pytest.approx((60 * PS, 0.8))
    with pytest.raises(capture.MeasurementError):
        capture.replay(time, time, 50 * PS, 150 * PS)


def test_data_points_cross_at_events():
    print("rise at 100 ps, fall at 180 ps, rise at 300 ps")
    shapes = {"rise": (np.array([-15, 0, 15]) * PS, np.array([0, VDD / 2, VDD])),
              "fall": (np.array([-10, 0, 10]) * PS, np.array([VDD, VDD / 2, 0]))}
    points = np.array(capture.data_points(shapes, [100 * PS, 180 * PS, 300 * PS], VDD, 400 * PS))
    rising = measure.crossings(points[:, 0], points[:, 1], VDD / 2, "rise")
    falling = measure.crossings(points[:, 0], points[:, 1], VDD / 2, "fall")
    assert np.allclose(rising, [100 * PS, 300 * PS]) and np.allclose(falling, [180 * PS])
    with pytest.raises(capture.MeasurementError):
        capture.data_points(shapes, [100 * PS, 110 * PS], VDD, 400 * PS)
    with pytest.raises(capture.MeasurementError):
        capture.data_points(shapes, [100 * PS, 390 * PS], VDD, 400 * PS)


def clock_wave(period, stop, shift=0.0):
    """A 50 % clock of the given period with 20 ps ramps, rising at shift + k period."""
    rises = np.arange(shift, stop, period)
    edges = sorted([(t, 20 * PS) for t in rises] + [(t + period / 2, 20 * PS) for t in rises])
    return ramps([edge for edge in edges if edge[0] > 10 * PS], stop)


def test_tile_repeats_one_period():
    print("a 333 ps clock, one period from 450 ps replayed three times")
    period = 1e-9 / 3
    time, level = clock_wave(period, 1.5e-9, shift=100 * PS)
    points = np.array(capture.tile(time, level, 450 * PS, period, 3, VDD))
    assert points[0, 0] == 0.0 and points[-1, 0] == pytest.approx(3 * period)
    rising = measure.crossings(points[:, 0], points[:, 1], VDD / 2, "rise")
    falling = measure.crossings(points[:, 0], points[:, 1], VDD / 2, "fall")
    assert np.allclose(rising, 100 * PS + np.arange(2, 5) * period - 450 * PS, atol=0.2 * PS)
    assert np.allclose(falling, 100 * PS + period / 2 + np.arange(1, 4) * period - 450 * PS, atol=0.2 * PS)


def test_tile_rejects_an_unsteady_or_missing_period():
    print("a period that ends on the other rail, a window past the recording, no copies")
    period = 1e-9 / 3
    time, level = clock_wave(period, 1.5e-9, shift=100 * PS)
    with pytest.raises(capture.MeasurementError):
        capture.tile(time, level, 450 * PS, period * 0.75, 2, VDD)
    with pytest.raises(capture.MeasurementError):
        capture.tile(time, level, 1.3e-9, period, 2, VDD)
    with pytest.raises(capture.MeasurementError):
        capture.tile(time, level, 450 * PS, period, 0, VDD)


# Judging

def output(crossings, stop=400 * PS, start_high=False):
    return ramps([(t, 10 * PS) for t in crossings], stop, start_high=start_high)


@pytest.mark.parametrize("expected", [1, 0])
def test_capture_in_time_passes_late_fails(expected):
    print("output 15 ps after release against a 20 ps limit, then 25 ps")
    for delay, result in ((15 * PS, True), (25 * PS, False)):
        time, level = output([100 * PS + delay], start_high=not expected)
        assert capture.capture_ok(time, level, 100 * PS, expected, VDD, 20 * PS, 300 * PS) is result


@pytest.mark.parametrize("expected", [1, 0])
def test_capture_that_reverts_fails(expected):
    print("right level at 15 ps, back to the old one at 150 ps")
    time, level = output([115 * PS, 250 * PS], start_high=not expected)
    assert capture.capture_ok(time, level, 100 * PS, expected, VDD, 20 * PS, 200 * PS)
    assert not capture.capture_ok(time, level, 100 * PS, expected, VDD, 20 * PS, 300 * PS)


def test_capture_stuck_between_rails_fails():
    print("output crosses mid-supply but settles at 60 %")
    time, level = output([115 * PS])
    settled = np.minimum(level, 0.6 * VDD)
    assert not capture.capture_ok(time, settled, 100 * PS, 1, VDD, 20 * PS, 300 * PS)


def test_capture_already_there_raises():
    print("output high before a release that expects a rise")
    time, level = output([50 * PS])
    with pytest.raises(capture.MeasurementError):
        capture.capture_ok(time, level, 100 * PS, 1, VDD, 20 * PS, 300 * PS)


# Search

@pytest.mark.parametrize("setup_need, hold_need", [(23e-12, -7e-12), (61e-12, -33e-12)])
def test_bisect_finds_both_requirements(setup_need, hold_need):
    print(f"setup needs {setup_need / PS} ps and hold {hold_need / PS} ps")
    calls = []

    def trial(probes):
        calls.append(probes)
        return {"setup": probes["setup"] >= setup_need, "hold": probes["hold"] >= hold_need}

    found = capture.bisect(trial, {"setup": (-16 * PS, 80 * PS), "hold": (-40 * PS, 40 * PS)}, steps=5)
    assert len(calls) == 5
    assert setup_need <= found["setup"] <= setup_need + 3 * PS
    assert hold_need <= found["hold"] <= hold_need + 2.5 * PS


@pytest.mark.parametrize("setup_need, hold_need", [(31e-12, -27e-12), (-9e-12, 13e-12)])
def test_bisect_moves_a_bracket_that_misses(setup_need, hold_need):
    print(f"brackets of 24 and 20 ps around 10 and 0 ps, needs of {setup_need / PS} and {hold_need / PS} ps")
    calls = []

    def trial(probes):
        calls.append(sorted(probes))
        return {name: probes[name] >= need for name, need in (("setup", setup_need), ("hold", hold_need))
                if name in probes}

    found = capture.bisect(trial, {"setup": (-2 * PS, 22 * PS), "hold": (-10 * PS, 10 * PS)}, steps=4)
    assert len(calls) == 8 and calls[-1] == ["hold", "setup"]
    assert setup_need <= found["setup"] <= setup_need + 1.5 * PS
    assert hold_need <= found["hold"] <= hold_need + 1.25 * PS


def test_bisect_finished_search_leaves_the_deck():
    print("setup inside its bracket, hold one width above")
    calls = []

    def trial(probes):
        calls.append(sorted(probes))
        return {name: probes[name] >= need for name, need in (("setup", 5e-12), ("hold", 14e-12)) if name in probes}

    found = capture.bisect(trial, {"setup": (-2 * PS, 22 * PS), "hold": (-10 * PS, 10 * PS)}, steps=4)
    assert calls[:4] == [["hold", "setup"]] * 4 and calls[4:] == [["hold"]] * 4
    assert 5 * PS <= found["setup"] <= 6.5 * PS and 14 * PS <= found["hold"] <= 15.25 * PS


def test_bisect_always_passing_raises_after_its_moves():
    print("a capture that passes everywhere moves twice, then fails")
    calls = []

    def trial(probes):
        calls.append(probes)
        return {"setup": True}

    with pytest.raises(capture.MeasurementError, match="passes across every search range"):
        capture.bisect(trial, {"setup": (-16 * PS, 80 * PS)}, steps=4, shifts=2)
    assert len(calls) == 12 and calls[-1]["setup"] < -16 * PS


def test_bisect_never_passing_or_garbled_raises():
    print("no passing offset, then a trial that drops a search")
    with pytest.raises(capture.MeasurementError, match="fails across every search range"):
        capture.bisect(lambda probes: {"setup": False}, {"setup": (-16 * PS, 80 * PS)}, steps=5)
    with pytest.raises(capture.MeasurementError):
        capture.bisect(lambda probes: {"setup": True}, {"setup": (0, 1), "hold": (0, 1)}, steps=2)


# Trial deck

def test_trial_deck_wiring():
    print("falling-edge demux copy takes q0, rising takes q1, deck ends with the marker")
    clocks = {"ck3": [(0.0, 0.0), (1e-10, 0.7)]}
    data = {"setup": [(0.0, 0.0), (1e-10, 0.7)], "hold": [(0.0, 0.0), (1e-10, 0.7)]}
    load = ["Xload_{copy} {q} ck1p5 a_{copy} b_{copy} vdd 0 rx_dmx2"]
    fall = capture.trial_deck("t", "h", "n", clocks, data, "rx_dmx2_fall", "ck3", load, 1e-10, "w.txt")
    rise = capture.trial_deck("t", "h", "n", clocks, data, "rx_dmx2_rise", "ck3", load, 1e-10, "w.txt")
    assert "Xsetup d_setup ck3 q_setup idle_setup vdd 0 rx_dmx2" in fall
    assert "Xhold d_hold ck3 idle_hold q_hold vdd 0 rx_dmx2" in rise
    assert "Xload_hold q_hold ck1p5 a_hold b_hold vdd 0 rx_dmx2" in rise
    assert "uic" in rise and "Bck3 ck3_src 0 V=pwl(time, " in rise
    assert f" 0 {capture.TRIAL_STEP / PS:g}p uic" in rise and capture.TRIAL_STEP <= 15 * PS
    control = rise[rise.index(".control"):]
    assert control.strip().splitlines()[-3] == "echo tuba-run-complete"
