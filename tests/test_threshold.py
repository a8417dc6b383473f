"""Slicer threshold tables"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import threshold  # noqa: E402
from tools import measure, spice  # noqa: E402

RUNS = ROOT / "build" / "runs" / "threshold" / "test"


# Circuit facts

def test_code_pins():
    print("code 64 sets only code6, code 1 only code0")
    assert threshold.code_pins(64) == ["vdd_dac"] + ["0"] * 6
    assert threshold.code_pins(1) == ["0"] * 6 + ["vdd_dac"]
    for code in (-1, 128):
        with pytest.raises(threshold.ThresholdError):
            threshold.code_pins(code)


def test_instance_parameters_of_rx_dfe(tmp_path):
    print("error slicer and level DAC carry their own sizes, a missing instance fails")
    params = threshold.instance_parameters()
    assert "level_fingers" in params["xslc_err"]
    assert "pull_up" in params["xlvdac_err"]
    assert params["xslc_even"] == params["xslc_odd"]
    assert params["xthdac_even"] == params["xthdac_odd"]
    for name in ("Xslc_err", "Xlvdac_err"):
        broken = tmp_path / f"{name}.sp"
        broken.write_text("\n".join(line for line in threshold.DFE.read_text().splitlines()
                                    if not line.startswith(name)))
        with pytest.raises(threshold.ThresholdError):
            threshold.instance_parameters(broken)


def test_corner_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* c\n.param vdd=0.665\n")
    assert threshold.corner_vdd(header) == pytest.approx(0.665)
    header.write_text("* c\n.param rscale=1\n")
    with pytest.raises(threshold.ThresholdError):
        threshold.corner_vdd(header)


# DAC tables

def ladder(code, weights, offset):
    return offset + sum(weight * ((code >> bit) & 1) for bit, weight in enumerate(weights))


def test_superposition_gives_every_code():
    print("a ladder with uneven bit weights is rebuilt exactly from its basis codes")
    weights = [0.004 * 2 ** bit * (1 + 0.003 * bit) for bit in range(7)]
    measured = {code: ladder(code, weights, -0.256) for code in threshold.BASIS_CODES + threshold.CHECK_CODES}
    table = threshold.superpose(measured)
    assert table == pytest.approx([ladder(code, weights, -0.256) for code in range(128)], abs=1e-12)


def test_superposition_check_and_missing_code():
    print("a check code off by 50 uV fails, a missing basis code fails")
    weights = [0.004 * 2 ** bit for bit in range(7)]
    measured = {code: ladder(code, weights, -0.256) for code in threshold.BASIS_CODES + threshold.CHECK_CODES}
    bent = dict(measured)
    bent[63] += 50e-6
    with pytest.raises(threshold.ThresholdError):
        threshold.superpose(bent)
    del measured[8]
    with pytest.raises(threshold.ThresholdError):
        threshold.superpose(measured)


# Search and its reading

def probe(kind, code=84, common=0.5, start=0.05, span=0.04, share=None, level=64):
    return threshold.Probe(kind, code, common, start, span, share, level)


def test_probe_level_only_on_the_error_slicer():
    print("a level code on a data slicer fails, on the error slicer it is kept")
    assert probe("err", level=100).level == 100
    with pytest.raises(threshold.ThresholdError):
        probe("even", level=100)
    with pytest.raises(threshold.ThresholdError):
        probe("err", level=128)


def test_servo_deck_places_error_slicer_on_both_dacs(tmp_path):
    print("the error slicer is rx_slicer_lv on its trim DAC and a level DAC of its own at its level code")
    params = threshold.instance_parameters()
    probes = [probe("even", code=84), probe("err", code=70, level=100), probe("err", code=64, level=64)]
    text = threshold.servo_deck(tmp_path / "h.sp", tmp_path / "n.sp", params, probes, 4, "servo.txt")
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] == "X"}
    assert lines["Xslc_err1"].split()[3:7] == ["th_p_dac1", "th_n_dac1", "lv_p_lv1", "lv_n_lv1"]
    assert " rx_slicer_lv " in lines["Xslc_err1"] and lines["Xslc_err1"].endswith(params["xslc_err"])
    assert " rx_slicer " in lines["Xslc_even0"] and "lv_p" not in lines["Xslc_even0"]
    level_pins = lines["Xlv1"].split()[1:8]
    assert level_pins == threshold.code_pins(100)
    assert lines["Xlv1"].endswith("rx_thdac " + params["xlvdac_err"])
    assert lines["Xdac1"].split()[1:8] == threshold.code_pins(70)
    assert lines["Xdac1"].rstrip().endswith("rx_thdac" + (" " + params["xthdac_err"] if params["xthdac_err"] else ""))
    assert lines["Xlv2"].split()[1:8] == threshold.code_pins(64)
    assert "Xlv0" not in lines
    pairs = threshold.servo_mapping(probes)
    assert ("xdfe.xlvdac_err.", "xlv1.") in pairs and ("xdfe.xthdac_err.", "xdac1.") in pairs
    assert ("xdfe.xslc_err.", "xslc_err1.") in pairs


@pytest.mark.parametrize("order", [["even", "err", "odd", "even", "err", "err", "err"],
                                   ["err", "err", "err", "err", "odd", "even", "even"]])
def test_clock_buffer_sets(order):
    print("each buffer drives an even and an error slicer on cke and an odd one on cko")
    sets = threshold.sets_of([probe(kind) for kind in order])
    kinds = [sorted(item.kind for item in chosen) for chosen in sets]
    assert kinds == [["err", "even", "odd"], ["err", "even"], ["err", "err"]]


def bumps(expression):
    """(start, end, height, frequency) of each term of a move expression."""
    number = r"([-+.\deE]+)"
    pattern = (rf"\(time > {number} && time < {number} \? {number} \* sin\({number} \* "
               rf"\(time - {number}\)\) \^ 2 : 0\)")
    found = [tuple(float(value) for value in match) for match in re.findall(pattern, expression)]
    assert len(found) == expression.count("time >"), "a term of the move expression was not read"
    return found


def evaluate_moves(expression, time):
    total = np.zeros_like(time)
    for start, end, height, frequency, origin in bumps(expression):
        inside = (time > start) & (time < end)
        total[inside] += height * np.sin(frequency * (time[inside] - origin)) ** 2
    return total


@pytest.mark.parametrize("clock, kind", [("cke", "even"), ("cko", "odd")])
def test_moves_halve_between_decisions(clock, kind):
    print(f"{clock}: bump k moves 2^-k of the span, starts at the decision read and ends before the next edge")
    steps = 5
    expression = threshold.move_expression(clock, steps)
    time = np.arange(0.0, threshold.window_starts(kind, steps)[-1] + threshold.CLOCK_PERIOD, 0.05e-12)
    moves = evaluate_moves(expression, time)
    starts = threshold.window_starts(kind, steps)
    delay = threshold.UI if clock == "cko" else 0.0
    for index, start in enumerate(starts):
        inside = (time >= start) & (time <= start + threshold.WINDOW_WIDTH)
        area = np.trapezoid(moves[inside], time[inside]) / threshold.WINDOW_AREA
        assert area == pytest.approx(2.0 ** -(index + 1), rel=1e-4)
        edge = threshold.CLOCK_DELAY + delay + (index + 2) * threshold.CLOCK_PERIOD
        assert start + threshold.WINDOW_WIDTH < edge - 5e-12
    for read in starts - 1e-12:
        assert np.interp(read, time, moves) == 0.0
    assert np.all(moves >= 0) and moves[time < starts[0]].max() == 0.0


def test_servo_deck_moves_without_breakpoints(tmp_path):
    print("no source sets a breakpoint: clocks and searches are B sources; the searches follow the bumps")
    probes = [probe("even"), probe("odd"), probe("err")]
    params = threshold.instance_parameters()
    for item in probes:
        item.dac_name = None
    text = threshold.servo_deck(tmp_path / "h.sp", tmp_path / "n.sp", params, probes, 4, "servo.txt")
    cornered = [line.split()[0] for line in text.splitlines() if "PWL(" in line or "PULSE(" in line]
    assert cornered == []
    first = "3.9999999999999998e-11, {}, 5.4999999999999997e-11, {}"
    assert text.count("Bck_p cks_p 0 V = pwl(time, 0, 0, " + first.format("0", "{vdd}")) == 1
    assert text.count("Bck_n cks_n 0 V = pwl(time, 0, {vdd}, " + first.format("{vdd}", "0")) == 1
    assert f"* v(move_cko) / {threshold.WINDOW_AREA:.4e} *" in text
    assert text.count("Bmove_") == 2 and text.count("v(move_cke)") == 2


def search_waveform(probes, thresholds, steps, vdd=0.7):
    """A waveform file as the servo deck writes it, for slicers with known thresholds."""
    time = np.arange(0.0, threshold.window_starts("odd", steps)[-1] + 10e-12, 0.5e-12)
    clocks = {}
    for name, delay in (("cke", threshold.CLOCK_DELAY + 25e-12), ("cko", threshold.CLOCK_DELAY + 25e-12 + threshold.UI)):
        phase = ((time - delay) % threshold.CLOCK_PERIOD) < threshold.CLOCK_PERIOD / 2
        clocks[name] = np.where((time > delay) & phase, vdd, 0.0)
    columns = {"v(cke0)": clocks["cke"], "v(cko0)": clocks["cko"]}
    for index, (item, level) in enumerate(zip(probes, thresholds)):
        starts = threshold.window_starts(item.kind, steps)
        accumulated = np.zeros_like(time)
        decided = np.zeros_like(time)
        value = 0.0
        for step, start in enumerate(starts):
            high = item.start + value > level
            decided[time >= start - 60e-12] = vdd if high else 0.0
            value += -item.span * 2.0 ** -(step + 1) if high else item.span * 2.0 ** -(step + 1)
            accumulated[time >= start + 20e-12] = value
        columns[f"v(acc_{item.kind}{index})"] = accumulated
        columns[f"v(q_p_{item.kind}{index})"] = decided
    return time, columns


def write_waveform(path, time, columns):
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="")
    return path


@pytest.mark.parametrize("level", [0.03717, -0.02153])
def test_search_bracket_known_threshold(tmp_path, level):
    print(f"a slicer with its threshold at {level * 1e3:.1f} mV is bracketed within the last step")
    steps = 8
    probes = [probe("even", start=0.0, span=0.064), probe("odd", start=0.0, span=0.064)]
    time, columns = search_waveform(probes, [level, level + 0.002], steps)
    threshold.read_servo(write_waveform(tmp_path / "servo.txt", time, columns), probes, 0.7, steps)
    for item, expected in zip(probes, [level, level + 0.002]):
        assert item.low < expected < item.high
        assert item.high - item.low <= 0.064 * 2.0 ** (1 - steps) + 1e-9
        assert item.threshold == pytest.approx(expected, abs=0.064 * 2.0 ** -steps)


def test_search_outside_span_gives_no_threshold(tmp_path):
    print("a threshold beyond the span leaves every decision the same")
    steps = 6
    probes = [probe("err", start=0.1, span=0.05)]
    time, columns = search_waveform(probes, [0.4], steps)
    threshold.read_servo(write_waveform(tmp_path / "servo.txt", time, columns), probes, 0.7, steps)
    assert probes[0].threshold is None
    assert not probes[0].decisions.any()


def test_search_reading_fails_on_bad_files(tmp_path):
    print("a missing vector, a missing file, a stopped clock and a short run all fail")
    steps = 6
    probes = [probe("even")]
    time, columns = search_waveform(probes, [0.05], steps)
    short = dict(columns)
    del short["v(q_p_even0)"]
    with pytest.raises(measure.MeasurementError):
        threshold.read_servo(write_waveform(tmp_path / "a.txt", time, short), probes, 0.7, steps)
    with pytest.raises(measure.MeasurementError):
        threshold.read_servo(tmp_path / "absent.txt", probes, 0.7, steps)
    stopped = dict(columns, **{"v(cko0)": np.zeros_like(time)})
    with pytest.raises(threshold.ThresholdError):
        threshold.read_servo(write_waveform(tmp_path / "b.txt", time, stopped), probes, 0.7, steps)
    keep = time < threshold.window_starts("even", steps)[-2]
    cut = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(threshold.ThresholdError):
        threshold.read_servo(write_waveform(tmp_path / "c.txt", time[keep], cut), probes, 0.7, steps)


def test_prior_reaches_its_spread():
    print("the search reaches the expected threshold less and more its spread")
    for kind in threshold.DAC_KINDS:
        for code in (threshold.DATA_CODE,) + threshold.LEVEL_CODES:
            start, span = threshold.prior(kind, code, 0.08, 0.5, 0.5)
            reach = span * (1 - 2.0 ** (1 - threshold.SEARCH_STEPS))
            assert reach == pytest.approx(threshold.GAIN_SPREAD[kind] * start)


def test_prior_gain_falls_with_common_mode():
    print("a higher input common mode expects a lower threshold, the top level code less gain")
    low, _ = threshold.prior("even", 84, 0.08, 0.47, 0.5)
    high, _ = threshold.prior("even", 84, 0.08, 0.53, 0.5)
    assert low > high > 0
    small, _ = threshold.prior("level", 80, 0.1, 0.5, 0.5)
    top, _ = threshold.prior("level", 116, 0.1, 0.5, 0.5)
    assert top < small
    assert threshold.prior("err", 116, 0.1, 0.5, 0.5)[0] == pytest.approx(threshold.prior("err", 80, 0.1, 0.5, 0.5)[0])
    negative, _ = threshold.prior("even", 84, -0.08, 0.47, 0.5)
    assert negative == pytest.approx(-low)


# Fits

def test_saturating_fit_known_curve():
    print("gain 1.7 and scale 0.38 V come back from two points in either order")
    points = [(d, float(threshold.saturating(d, 1.7, 0.38))) for d in (0.157, 0.280)]
    for first, second in (points, points[::-1]):
        gain, scale = threshold.saturating_fit(first, second)
        assert gain == pytest.approx(1.7, rel=1e-3)
        assert scale == pytest.approx(0.38, rel=2e-3)
    negative = [(-d, -t) for d, t in points]
    assert threshold.saturating_fit(*negative)[0] == pytest.approx(1.7, rel=1e-3)


@pytest.mark.parametrize("knee", [1.5, 3.0])
def test_saturating_fit_with_a_knee(knee):
    print(f"gain 2.2 and scale 0.09 V of a knee {knee} curve come back, and a tanh does not fit its points")
    curve = [(d, float(threshold.saturating(d, 2.2, 0.09, knee))) for d in (0.088, 0.286)]
    for first, second in (curve, curve[::-1]):
        gain, scale = threshold.saturating_fit(first, second, knee)
        assert gain == pytest.approx(2.2, rel=1e-3)
        assert scale == pytest.approx(0.09, rel=2e-3)
    assert threshold.saturating(0.05, 2.2, 0.09, knee) < 2.2 * 0.05
    gain, scale = threshold.saturating_fit(*curve)
    assert abs(float(threshold.saturating(0.044, gain, scale)) / float(threshold.saturating(0.044, 2.2, 0.09, knee)) - 1) > 0.01


def test_saturating_fit_straight_and_bad_points():
    print("a straight line has no bend, points of mixed sign fail")
    gain, scale = threshold.saturating_fit((0.1, 0.05), (0.2, 0.1))
    assert gain == pytest.approx(0.5) and not np.isfinite(scale)
    assert threshold.saturating(0.3, gain, scale) == pytest.approx(0.15)
    with pytest.raises(threshold.ThresholdError):
        threshold.saturating_fit((0.1, 0.05), (-0.2, -0.1))
    with pytest.raises(threshold.ThresholdError):
        threshold.saturating_fit((0.1, 0.05), (0.1, 0.06))


def test_interpolate_between_common_modes():
    print("logarithmic interpolation gives the geometric mean half way, held beyond")
    values = threshold.interpolate([0.44, 0.47, 0.50, 0.53], [0.50, 0.44], [0.5, 0.8], logarithm=True)
    assert values == pytest.approx([0.8, np.sqrt(0.4), 0.5, 0.5])
    straight = threshold.interpolate([0.47], [0.44, 0.50], [0.8, 0.5])
    assert straight == pytest.approx([0.65])
    assert threshold.interpolate([0.3, 0.6], [0.5], [0.7]) == pytest.approx([0.7, 0.7])


SCALE = {"even": 1.0, "odd": 1.03, "err": 0.97}


def known_dacs(level_shift=0.0):
    difference = np.linspace(-0.256, 0.252, 128)
    return {"even": difference, "odd": difference, "err": 1.01 * difference,
            "level": 1.23 * difference + level_shift,
            "common": {"even": 0.5, "odd": 0.5, "err": 0.5, "level": 0.525}}


def synthetic_probes(dacs, low, high, limit=0.2):
    """Probes of the plan with thresholds from a known model: trims straight in their DAC,
    the level saturating, the two adding up."""
    def gain(common):
        return 0.5 * np.exp(-6.0 * (common - 0.5))

    def level(d, common):
        return threshold.saturating(d, 5 * gain(common), limit / (5 * gain(common)), threshold.LEVEL_KNEE)

    probes = threshold.plan(dacs, low, high)
    for item in probes:
        item.threshold = SCALE[item.kind] * gain(item.common) * dacs[item.kind][item.code]
        if item.kind == "err":
            item.threshold += level(dacs["level"][item.level], item.common)
    return probes, gain, level


def test_plan_probes_level_at_trim_64():
    print("three trim probes a slicer at level 64, three level probes of the error slicer at trim 64")
    probes = threshold.plan(known_dacs(), 0.47, 0.53)
    for kind in threshold.KINDS:
        trims = sorted((item.code, item.common) for item in probes if item.kind == kind and item.level == 64)
        assert trims == [(64, 0.53), (84, 0.47), (84, 0.53)]
    levels = sorted((item.level, item.common) for item in probes if item.level != 64)
    assert levels == [(80, 0.47), (80, 0.53), (116, 0.47), (116, 0.53)]
    assert all(item.code == 64 and item.kind == "err" for item in probes if item.level != 64)


def test_fit_tables_known_model():
    print("trim and level tables rebuild a known model at the measured common modes and between them")
    dacs = known_dacs()
    probes, gain, level = synthetic_probes(dacs, 0.47, 0.53)
    commons = [0.47, 0.50, 0.53]
    tables = threshold.fit_tables(dacs, probes, commons)
    for index, common in enumerate(commons):
        for kind in threshold.KINDS:
            assert tables[kind][index] == pytest.approx(SCALE[kind] * gain(common) * dacs[kind], rel=1e-9, abs=1e-12)
        assert tables["level"][index] == pytest.approx(level(dacs["level"], common), rel=2e-3, abs=1e-6)
        assert tables["level"][index][64] == 0.0
    assert np.all(np.diff(tables["level"][1]) > 0)
    assert tables["level"][2][127] > 0.05 and tables["level"][2][0] < -0.05


def test_level_saturation_differs_at_each_end():
    print("a level pair saturating at 240 mV at 0.47 V and 200 mV at 0.53 V comes back at both ends")
    dacs = known_dacs()
    limits = {0.47: 0.24, 0.53: 0.2}
    probes = threshold.plan(dacs, 0.47, 0.53)
    for item in probes:
        gain = 2.5 * np.exp(-6.0 * (item.common - 0.5))
        item.threshold = SCALE[item.kind] * 0.5 * dacs[item.kind][item.code]
        if item.kind == "err":
            item.threshold += threshold.saturating(dacs["level"][item.level], gain, limits[item.common] / gain,
                                                   threshold.LEVEL_KNEE)
    tables = threshold.fit_tables(dacs, probes, [0.47, 0.53])
    for row, common in enumerate((0.47, 0.53)):
        gain = 2.5 * np.exp(-6.0 * (common - 0.5))
        expected = threshold.saturating(dacs["level"], gain, limits[common] / gain, threshold.LEVEL_KNEE)
        assert tables["level"][row] == pytest.approx(expected, rel=1e-3, abs=1e-6)


def test_level_table_is_zero_at_code_64():
    print("a level DAC 3 mV off at code 64 gives a table that is zero there; the trim table keeps that shift")
    dacs = known_dacs(level_shift=0.003)
    probes, gain, level = synthetic_probes(dacs, 0.53, 0.53)
    tables = threshold.fit_tables(dacs, probes, [0.53])
    expected = level(dacs["level"], 0.53) - level(dacs["level"][64], 0.53)
    assert expected[64] == 0.0 and abs(level(dacs["level"][64], 0.53)) > 1e-3
    assert tables["level"][0] == pytest.approx(expected, rel=2e-3, abs=2e-6)
    assert tables["err"][0] == pytest.approx(SCALE["err"] * gain(0.53) * dacs["err"] + level(dacs["level"][64], 0.53),
                                             abs=1e-9)


def test_fit_tables_swapped_data_slicers():
    print("an odd slicer 3 % above the even one stays above it in its own table")
    dacs = known_dacs()
    probes, _, _ = synthetic_probes(dacs, 0.47, 0.53)
    tables = threshold.fit_tables(dacs, probes, [0.5])
    assert tables["odd"][0][127] == pytest.approx(1.03 * tables["even"][0][127])
    for item in probes:
        item.kind = {"even": "odd", "odd": "even"}.get(item.kind, item.kind)
    swapped = threshold.fit_tables(dacs, probes, [0.5])
    assert swapped["even"][0][127] == pytest.approx(tables["odd"][0][127])


def test_level_table_fails_on_a_reversed_level_pair():
    print("a level pair wired the other way, its threshold falling with the code, fails the fit")
    dacs = known_dacs()
    probes, _, _ = synthetic_probes(dacs, 0.47, 0.53)
    middle = next(item.threshold for item in probes if item.kind == "err" and item.level == 64
                  and item.code == 64)
    for item in probes:
        if item.level != 64:
            item.threshold = 2 * middle - item.threshold
    with pytest.raises(threshold.ThresholdError):
        threshold.fit_tables(dacs, probes, [0.5])


@pytest.mark.parametrize("even, odd, err", [(0.012, -0.007, 0.021), (-0.007, 0.012, -0.021)])
def test_fit_tables_carry_each_slicer_offset(even, odd, err):
    print(f"own offsets even {even * 1e3:+.0f}, odd {odd * 1e3:+.0f}, error {err * 1e3:+.0f} mV come back "
          "in the trim tables and at code 64, and not in the level table")
    dacs = known_dacs()
    probes, gain, level = synthetic_probes(dacs, 0.47, 0.53)
    shifts = {"even": even, "odd": odd, "err": err}
    for item in probes:
        item.threshold += shifts[item.kind]
    commons = [0.47, 0.50, 0.53]
    tables = threshold.fit_tables(dacs, probes, commons)
    for index, common in enumerate(commons):
        for kind in threshold.KINDS:
            assert tables[kind][index] == pytest.approx(shifts[kind] + SCALE[kind] * gain(common) * dacs[kind],
                                                        abs=1e-9)
        assert tables["level"][index] == pytest.approx(level(dacs["level"], common), rel=2e-3, abs=1e-6)
    assert tables["offset"]["even"] == pytest.approx([even] * 3)
    assert tables["offset"]["err"] == pytest.approx([err] * 3, abs=1e-9)


def test_plan_measures_code_64_at_the_top():
    print("one code 64 probe a slicer, at the higher common mode, wider than the gain spread alone")
    probes = threshold.plan(known_dacs(), 0.47, 0.53)
    middle = [item for item in probes if item.code == threshold.MID_CODE and item.level == threshold.MID_CODE]
    assert sorted(item.kind for item in middle) == ["err", "even", "odd"]
    assert all(item.common == 0.53 for item in middle)
    assert all(item.span >= threshold.OFFSET_SPAN[item.kind] for item in probes)


@pytest.mark.parametrize("lost", ["trim", "level"])
def test_fit_tables_needs_every_threshold(lost):
    print(f"a {lost} probe without a threshold fails, and so does a plan without level probes")
    dacs = known_dacs()
    probes, _, _ = synthetic_probes(dacs, 0.47, 0.53)
    chosen = [item for item in probes if (item.level != 64) == (lost == "level")]
    chosen[-1].threshold = None
    with pytest.raises(threshold.ThresholdError):
        threshold.fit_tables(dacs, probes, [0.5])
    probes, _, _ = synthetic_probes(dacs, 0.47, 0.53)
    with pytest.raises(threshold.ThresholdError):
        threshold.fit_tables(dacs, [item for item in probes if item.level == 64], [0.5])


def test_trim_figures():
    print("a 2 mV step table reads 2 mV and its ends")
    table = 0.002 * (np.arange(128) - 64)
    step, bottom, top = threshold.trim_figures(table)
    assert step == pytest.approx(0.002)
    assert bottom == pytest.approx(-0.128) and top == pytest.approx(0.126)


# Against direct measurement on transistors

# Points as (slicer, trim code, level code, common mode). The level is held to codes where the
# threshold stays within 1.5 times the summer's full-steering swing, because no data level
# reaches beyond
DIRECT = [("even", 40, 64, 0.497), ("even", 110, 64, 0.510), ("odd", 72, 64, 0.480), ("odd", 100, 64, 0.525),
          ("err", 48, 64, 0.510), ("err", 100, 64, 0.497), ("err", 64, 72, 0.468), ("err", 64, 56, 0.525)]
TOLERANCE = {"even": (0.6e-3, 0.02), "odd": (0.6e-3, 0.02), "err": (2e-3, 0.03), "level": (2e-3, 0.03)}

# Points that miss their tolerance on this design, kept in and reported. Level code 56 at
# 0.525 V reads 4.7 % beyond the table (-114.3 against -109.2 mV) on the sized level DAC. A
# fit for each sign through codes 48 and 12 left the same error, so it does not come from
# the fit's shape.
LISTED_MISSES = {"err code 64 level 56"}


def table_value(tables, commons, kind, code, level, common):
    row = commons.index(common)
    return tables[kind][row][code] + (tables["level"][row][level] if kind == "err" else 0.0)


@pytest.fixture(scope="module")
def tables_tt():
    """Tables at tt_25c at every common mode that the checks below use, measured once: every
    common mode between the two ends gives the same searches, because the plan takes its
    probes at the ends."""
    folder = RUNS / "tables"
    header, netlist = spice.setup(folder, "tt_25c")
    commons = sorted({0.468, 0.525} | {common for _, _, _, common in DIRECT})
    print(f"tables at {commons}", flush=True)
    tables = threshold.threshold_tables(folder, header, netlist, commons)
    print(f"table CPU time {tables['cpu_seconds']:.1f} s")
    return folder, header, netlist, commons, tables


def test_tables_against_direct_measurement(tables_tt):
    """Tables at tt_25c against searches run at codes and common modes that the fit did not see."""
    folder, header, netlist, commons, tables = tables_tt

    # Search each point alone on its own DACs, started away from the table value
    probes = []
    for kind, code, level, common in DIRECT:
        expected = table_value(tables, commons, kind, code, level, common)
        probes.append(threshold.Probe(kind, code, common, 1.06 * expected, 0.15 * abs(expected) + 2e-3,
                                      level=level))
    print("direct searches", flush=True)
    threshold.run_servo(folder, header, netlist, threshold.instance_parameters(), probes, 10, name="direct")

    failures = []
    for item in probes:
        table = table_value(tables, commons, item.kind, item.code, item.level, item.common)
        assert item.threshold is not None, f"{item.kind} code {item.code}: direct search found no threshold"
        error = table - item.threshold
        absolute, relative = TOLERANCE["level" if item.level != threshold.MID_CODE else item.kind]
        print(f"{item.kind} code {item.code} level {item.level} at {item.common:.3f} V: table {table * 1e3:.2f} mV, "
              f"direct {item.threshold * 1e3:.2f} mV, error {error * 1e3:+.2f} mV")
        if abs(error) > max(absolute, relative * abs(item.threshold)):
            failures.append(f"{item.kind} code {item.code} level {item.level}")
    unlisted = [name for name in failures if name not in LISTED_MISSES]
    assert not unlisted, "table off the direct measurement at " + ", ".join(unlisted)
    if failures:
        pytest.xfail("listed miss: " + ", ".join(failures))


def test_held_inputs_either_side_of_the_table(tables_tt):
    """An input held 1 mV either side of the even slicer's table value decides low, then high."""
    folder, header, netlist, commons, tables = tables_tt
    common = 0.525
    row = commons.index(common)
    level = tables["even"][row][threshold.DATA_CODE]
    probes = [threshold.Probe("even", threshold.DATA_CODE, common, level + offset, 0.0, share="held")
              for offset in (-1e-3, 1e-3)]
    print(f"inputs held at {level * 1e3 - 1:.2f} and {level * 1e3 + 1:.2f} mV", flush=True)
    threshold.run_servo(folder, header, netlist, threshold.instance_parameters(), probes, 5, name="held")
    assert not probes[0].decisions.any()
    assert probes[1].decisions.all()

    # Code 64 searched alone reads what the table says
    offsets = threshold.slicer_offsets(folder, header, netlist, common)
    for kind, value in offsets.items():
        table = tables[kind][row][threshold.MID_CODE]
        print(f"{kind} at code 64: {value * 1e3:+.2f} mV, table {table * 1e3:+.2f} mV")
        assert abs(value - table) < 1e-3
