"""Slicer offset after trim"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from tools import measure, mismatch  # noqa: E402

SETTINGS = {"wait": 8, "latency": 3, "window": 16, "timeout": 2000}
CODES = np.arange(128)
LSB = 2.2e-3


def linear(offset_v, gain=LSB):
    """Input-referred threshold against code, offset_v at code 64."""
    return offset_v + gain * (CODES - 64)


def seeded(offsets):
    """Tables without mismatch and of three seeds, each seed 1.1 mV off unless given, which
    leaves a residual of -1.1 mV."""
    tables = {}
    for kind in offset.KINDS:
        tables[(kind, offset.NOMINAL)] = linear(0.0)
        for seed in (1, 2, 3):
            tables[(kind, seed)] = linear(offsets.get((kind, seed), 1.1e-3))
    return tables


# Calibration settings

def test_settings_come_from_the_rtl():
    print("wait, window, capture latency and time-out read from rx_ctrl")
    assert offset.rtl_settings() == SETTINGS


def test_settings_missing_fail(tmp_path):
    print("an RTL file without the window, or no file at all, fails")
    regs = tmp_path / "regs.sv"
    regs.write_text("\n".join(line for line in offset.REGS_RTL.read_text().splitlines()
                              if "CalWindowReset  *=" not in line and "CalWindowReset =" not in line))
    with pytest.raises(offset.OffsetError):
        offset.rtl_settings(regs_path=regs)
    with pytest.raises(offset.OffsetError):
        offset.rtl_settings(cal_path=tmp_path / "none.sv")


# The search

def test_search_walks_as_rx_ctrl():
    print("a 17.3 mV offset at 2.2 mV a code: seven SAR steps, then the pair 56 and 57")
    code, done, measured = offset.replay(linear(17.3e-3), SETTINGS)
    assert measured == [64, 32, 48, 56, 60, 58, 57, 56, 57]
    assert done and code == 56


def test_search_ends_on_the_last_code_below_zero():
    print("a noiseless slicer ends on the highest code whose threshold is below zero")
    for offset_v, expected in ((17.3e-3, 56), (-17.3e-3, 71), (16.0e-3, 56), (0.5e-3, 63)):
        residual, code, done = offset.trim(linear(offset_v), SETTINGS)
        assert done and code == expected
        assert -LSB < residual < 0
        assert residual == pytest.approx(offset_v + LSB * (expected - 64), abs=1e-12)


def test_search_with_noise_keeps_the_nearer_code():
    print("with 1 mV of noise the pair's count picks the code within half an LSB")
    code, done, _ = offset.replay(linear(16.0e-3), SETTINGS, noise=1e-3)
    assert done and code == 57
    assert abs(linear(16.0e-3)[code]) <= LSB / 2
    code, done, _ = offset.replay(linear(17.3e-3), SETTINGS, noise=1e-3)
    assert done and code == 56
    assert abs(linear(17.3e-3)[code]) <= LSB / 2


def test_large_offsets_stay_on_a_rail():
    print("beyond the range the search holds its rail until the sequencer's time-out")
    limit = SETTINGS["timeout"] // (SETTINGS["wait"] + SETTINGS["latency"] + SETTINGS["window"])
    for offset_v, rail in ((0.2, 0), (-0.2, 127)):
        code, done, measured = offset.replay(linear(offset_v), SETTINGS)
        assert code == rail and not done
        assert len(measured) == limit == 74
        assert measured[-1] == rail


def test_swapped_dac_sign_runs_to_a_rail():
    print("a DAC whose threshold falls with the code drives the search to a rail")
    residual, code, done = offset.trim(linear(10e-3, -LSB), SETTINGS)
    assert code == 0 and not done
    assert residual == pytest.approx(10e-3 + 64 * LSB)
    residual, code, done = offset.trim(linear(-10e-3, -LSB), SETTINGS)
    assert code == 127 and not done


def test_climb_after_a_late_reading():
    print("a code read as above once settled low ends the walk on the pair below")
    search = offset.Search(16)
    for _ in range(7):
        search.measure(128)
    assert (search.state, search.code) == (offset.SEARCH_LOW, 127)
    search = offset.Search(16)
    for count in (0, 128, 0, 0, 128, 0, 128):
        search.measure(count)
    low = search.code
    search.measure(100)
    assert (search.state, search.code) == (offset.SEARCH_HIGH, low + 1)
    search.measure(100)
    assert (search.state, search.low) == (offset.SEARCH_LOW, low + 1) and search.climbed
    search.measure(30)
    assert search.done and search.code == low + 1
    search = offset.Search(16)
    for count in (0, 128, 0, 0, 128, 0, 128, 100, 100):
        search.measure(count)
    search.measure(20)
    assert search.done and search.code == low


def test_counts_and_window():
    print("a window of 16 words counts 128 decisions; half of them is not above")
    assert offset.window_ones(-1e-3, 16) == 128
    assert offset.window_ones(1e-3, 16) == 0
    assert offset.window_ones(0.0, 16, noise=1e-3) == 64
    search = offset.Search(16)
    search.measure(64)
    assert search.code == 32
    search = offset.Search(16)
    search.measure(65)
    assert search.code == 96


def test_garbled_tables_fail():
    print("a short table or one with NaN fails")
    with pytest.raises(offset.OffsetError):
        offset.replay(np.zeros(127), SETTINGS)
    table = linear(0.0)
    table[3] = np.nan
    with pytest.raises(offset.OffsetError):
        offset.replay(table, SETTINGS)
    with pytest.raises(offset.OffsetError):
        offset.Search(256)


# Tables

def test_seeded_table_and_gain():
    print("gain from two codes, each seed's table through its code 64 threshold")
    dac = 4e-3 * (CODES - 64) + 0.3e-3
    gain = offset.gain_of(dac, (48, 0.5 * dac[48]), (80, 0.5 * dac[80]))
    assert gain == pytest.approx(0.5)
    table = offset.seeded_table(dac, 21e-3, gain)
    assert table[64] == pytest.approx(21e-3)
    assert table[54] - table[64] == pytest.approx(-20e-3)
    residual, code, done = offset.trim(table, SETTINGS)
    assert done and code == 53 and residual == pytest.approx(-1e-3)
    with pytest.raises(offset.OffsetError):
        offset.gain_of(dac, (48, 0.0), (48, 1.0))
    with pytest.raises(offset.OffsetError):
        offset.seeded_table(dac[:100], 0.0, gain)


def test_threshold_tables_from_probes():
    print("probes give the gain of the copy without mismatch and each seed's table")
    dac = 4e-3 * (CODES - 64)
    dacs = {(kind, copy): {"difference": dac + 1e-4 * copy}
            for kind in offset.KINDS for copy in offset.copies()}
    probes = []
    for kind in offset.KINDS:
        for code in offset.GAIN_CODES[kind]:
            probe = offset.Probe(kind, offset.NOMINAL, code, 0.5, 0.0, 0.05)
            probe.threshold = 0.5 * dac[code]
            probes.append(probe)
        for seed in offset.SEEDS:
            probe = offset.Probe(kind, seed, 64, 0.5, 0.0, 0.05)
            probe.threshold = 1e-3 * seed
            probes.append(probe)
    tables, gains = offset.threshold_tables(dacs, probes)
    assert gains == {kind: pytest.approx(0.5) for kind in offset.KINDS}
    assert tables[("odd", 7)][64] == pytest.approx(7e-3)
    assert tables[("odd", 7)][65] - tables[("odd", 7)][64] == pytest.approx(2e-3)
    probes[-1].threshold = None
    with pytest.raises(offset.OffsetError):
        offset.threshold_tables(dacs, probes)


# Figures

def test_residual_is_the_threshold_left():
    print("residual_mv is the threshold at the final code, in mV, as a magnitude")
    figures, results = offset.slicer_figures(seeded({("odd", 2): 16.0e-3}), SETTINGS)
    assert results[("even", 1)]["residual"] == pytest.approx(-1.1e-3)
    assert results[("odd", 2)]["code"] == 56
    assert figures["residual_mv"] == pytest.approx(1.6, abs=1e-9)
    assert figures["offset_max_mv"] == pytest.approx(16.0, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(2.2, abs=1e-9)
    assert figures["seeds"] == 3
    assert figures["rails"] == 0


def test_worst_seed_in_either_order():
    print("the worst residual is found whichever seed holds it and in any order")
    values = {("even", 1): 17.3e-3, ("odd", 3): -17.3e-3, ("even", 2): 0.5e-3}
    forward = offset.slicer_figures(seeded(values), SETTINGS)[0]
    tables = seeded(values)
    backward = offset.slicer_figures(dict(reversed(list(tables.items()))), SETTINGS)[0]
    assert forward == backward
    assert forward["residual_mv"] == pytest.approx(1.9, abs=1e-9)
    assert offset.worst([1.0, -5.0, 3.0]) == offset.worst([3.0, -5.0, 1.0]) == 5.0


def test_error_slicer_is_its_own_figure():
    print("an error slicer on a rail leaves the data figures alone")
    figures = offset.slicer_figures(seeded({("err", 1): 0.5}), SETTINGS)[0]
    assert figures["rails_err"] == 1 and figures["rails"] == 0
    assert figures["residual_err_mv"] > 300
    assert figures["residual_mv"] < 2.2


def test_summer_offset_shifts_the_trim():
    print("a summer offset in calibration moves the trim so that the sum is cancelled")
    tables = seeded({("even", 1): 5e-3})
    plain = offset.trim_results(tables, SETTINGS)
    shifted = offset.trim_results(tables, SETTINGS, {("even", 1): 5e-3})
    assert plain[("even", 1)]["code"] == 61
    assert shifted[("even", 1)]["code"] == 63
    assert shifted[("even", 1)]["offset"] == pytest.approx(0.0, abs=1e-12)


def test_missing_seeds_or_tables_fail():
    print("a seed missing from one slicer, or no table without mismatch, fails")
    tables = seeded({})
    del tables[("odd", 2)]
    with pytest.raises(offset.OffsetError):
        offset.slicer_figures(tables, SETTINGS)
    tables = seeded({})
    del tables[("err", offset.NOMINAL)]
    with pytest.raises(offset.OffsetError):
        offset.slicer_figures(tables, SETTINGS)
    with pytest.raises(offset.OffsetError):
        offset.worst([])
    with pytest.raises(offset.OffsetError):
        offset.rms([1.0, np.nan])


def test_front_figures():
    print("3 sigma of the CTLE offset is three times its rms over the seeds")
    front = {seed: {"ctle": (3e-3 if seed % 2 else -4e-3), "summer_even": 1e-3 * seed,
                    "summer_odd": -2e-3, "common": 0.5} for seed in offset.copies()}
    figures = offset.front_figures(front)
    assert figures["ctle_offset_3sigma_mv"] == pytest.approx(3 * np.sqrt(12.5), rel=1e-9)
    assert figures["ctle_offset_max_mv"] == pytest.approx(4.0)
    assert figures["summer_offset_max_mv"] == pytest.approx(20.0)


# Simulator files

def test_read_point(tmp_path):
    print("one operating point read by name; missing, garbled and ragged files fail")
    path = tmp_path / "point.txt"
    path.write_text(" v(a)  v(b)\n 1.5e-01  2.5e-01\n")
    assert offset.read_point(path, ["v(a)", "v(b)"]) == {"v(a)": 0.15, "v(b)": 0.25}
    with pytest.raises(offset.OffsetError):
        offset.read_point(path, ["v(c)"])
    for text in (" v(a) v(b)\n 1.5e-01 x\n", " v(a) v(b)\n 1.5e-01\n", " v(a) v(b)\n",
                 " v(a) v(b)\n 1 2\n 3 4\n", " v(a) v(b)\n nan 2\n"):
        path.write_text(text)
        with pytest.raises(offset.OffsetError):
            offset.read_point(path, ["v(a)", "v(b)"])
    with pytest.raises(offset.OffsetError):
        offset.read_point(tmp_path / "none.txt", ["v(a)"])


def test_superposition():
    print("every code from the basis codes; a check code off the sum fails")
    measured = {code: 4e-3 * code - 0.256 for code in offset.BASIS_CODES + offset.CHECK_CODES}
    table = offset.superpose(measured)
    assert table == pytest.approx(4e-3 * CODES - 0.256)
    measured[127] += 1e-4
    with pytest.raises(offset.OffsetError):
        offset.superpose(measured)
    del measured[16]
    with pytest.raises(offset.OffsetError):
        offset.superpose(measured)


def test_dac_output_resistance(tmp_path):
    print("output resistance from the test current at code 64; a missing vector fails")
    stem = tmp_path / "dac.txt"
    names = offset.dac_vectors()
    values = {name: 0.5 for name in names}
    values.update({f"v(z_{kind})": 0.5 + 37e3 * offset.TEST_CURRENT * (index + 1)
                   for index, kind in enumerate(offset.KINDS)})
    path = offset.dac_file(stem, 64)
    row = " ".join(f"{values[name]:.10e}" for name in names)
    path.write_text(" ".join(names) + "\n" + row + "\n")
    found = offset.output_resistance(stem)
    for index, kind in enumerate(offset.KINDS):
        assert found[kind] == pytest.approx(37e3 * (index + 1), rel=1e-6)
    path.write_text(" ".join(names[:-1]) + "\n" + row.rsplit(" ", 1)[0] + "\n")
    with pytest.raises(offset.OffsetError):
        offset.output_resistance(stem)


def test_dac_capacitance_from_the_netlist(tmp_path):
    print("hold and wire capacitors on th_p, scaled by the corner")
    texts = [(ROOT / "circuits" / "rx_thdac.sp").read_text()]
    scope = {"cscale": 1.1, "cwire": 1.5e-16}
    assert offset.capacitance(texts, "rx_thdac", "th_p", scope) == pytest.approx((50e-15 + 1.5e-16) * 1.1)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param cscale=0.9\n.param cwire=1.5e-16\n")
    assert offset.header_parameters(header) == {"vdd": 0.7, "cscale": 0.9, "cwire": 1.5e-16}
    with pytest.raises(mismatch.MismatchError):
        offset.capacitance(texts, "rx_thdac", "th_p", {"cwire": 1.5e-16})


def write_servo(path, probes, decisions, vdd=0.7, steps=4):
    """A servo waveform file: clocks, each probe's accumulated input and its decisions."""
    time = np.arange(0.0, offset.window_starts("odd", steps)[-1] + 10e-12, 1e-12)
    columns = {}
    for number in range(len(offset.sets_of(probes))):
        for clock, delay in (("cke", 0.0), ("cko", offset.UI)):
            phase = (time - offset.CLOCK_DELAY - delay) % offset.CLOCK_PERIOD
            columns[f"v({clock}{number})"] = np.where(phase < offset.CLOCK_PERIOD / 2, vdd, 0.0)
    for probe, (inputs, levels) in zip(probes, decisions):
        starts = offset.window_starts(probe.kind, steps)
        edges = np.concatenate(([0.0], starts[1:] - 20e-12))
        index = np.searchsorted(edges, time, side="right") - 1
        columns[f"v(acc_{probe.name})"] = np.asarray(inputs)[index] - probe.start
        columns[f"v(q_p_{probe.name})"] = np.where(np.asarray(levels)[index] > 0, vdd, 0.0)
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="")


def test_read_servo(tmp_path):
    print("threshold between the highest input decided low and the lowest decided high")
    probes = [offset.Probe("even", 1, 64, 0.5, 2e-3, 16e-3), offset.Probe("odd", 1, 64, 0.5, 0.0, 16e-3)]
    decisions = [([10e-3, 5e-3, 7.5e-3, 6.25e-3], [1, 0, 1, 1]), ([1e-3, 2e-3, 3e-3, 4e-3], [0, 0, 0, 0])]
    path = tmp_path / "servo.txt"
    write_servo(path, probes, decisions)
    offset.read_servo(path, probes, 0.7, 4)
    assert probes[0].threshold == pytest.approx(5.625e-3)
    assert probes[1].threshold is None
    write_servo(path, probes, [(decisions[0][0], [0, 1, 0, 0]), decisions[1]])
    offset.read_servo(path, probes, 0.7, 4)
    assert probes[0].threshold != pytest.approx(5.625e-3)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:1] + [line.rsplit(" ", 1)[0] for line in text[1:]]) + "\n")
    with pytest.raises(measure.MeasurementError):
        offset.read_servo(path, probes, 0.7, 4)


# Circuit facts

def test_input_loads_from_the_netlists():
    print("tap gates, flop and demux inputs read from the circuits")
    texts = [(ROOT / "circuits" / f"{name}.sp").read_text() for name in ("rx_summer", "rx_retime", "rx_dmx2")]
    taps = offset.input_loads(texts, "rx_summer", "fb_p")
    assert len(taps) == 1 and "nfin=20" in taps[0][1]["rest"]
    lines = offset.load_lines(taps, "x", "q_p_x", "vdd_next", "tap")
    assert lines[0].split()[:5] == ["Nld0_x", "tap", "q_p_x", "tap", "0"]
    flop = offset.load_lines(offset.input_loads(texts, "rx_retime", "d"), "y", "q_p_y", "vdd_next", "tap")
    assert sorted(line.split()[1] for line in flop) == ["0", "vdd_next"]
    assert len(offset.input_loads(texts, "rx_dmx2", "d")) == 4
    with pytest.raises(offset.OffsetError):
        offset.input_loads(texts, "rx_summer", "nothere")
    with pytest.raises(offset.OffsetError):
        offset.input_loads(texts, "rx_none", "d")


def test_code_pins_and_seeds():
    print("code pins, at least 20 fixed seeds, no seed shared with the copy without mismatch")
    assert offset.code_pins(64) == ["vdd_dac"] + ["0"] * 6
    with pytest.raises(offset.OffsetError):
        offset.code_pins(128)
    assert len(set(offset.SEEDS)) >= 20 and offset.NOMINAL not in offset.SEEDS


def test_draw_paths_are_the_lanes():
    print("each cell read on its own gives the devices and fins that rx_lane gives them")
    texts = [(ROOT / "circuits" / f"{name}.sp").read_text() for name in
             ("rx_term", "rx_ctle", "rx_summer", "rx_h1dac", "rx_slicer", "rx_thdac", "rx_ckbuf",
              "rx_div", "rx_retime", "rx_dmx2", "rx_bias", "rx_dfe", "rx_dmx4", "rx_lane")]
    found = dict(offset.lane_devices(texts, offset.instance_parameters()))
    prefixes = (tuple(offset.SLICER_PATHS.values()) + tuple(offset.DAC_PATHS.values())
                + tuple(offset.FRONT_PATHS))
    lane = {path: fins for path, fins in mismatch.devices("rx_lane", texts) if path.startswith(prefixes)}
    assert found == lane
    assert found["xdfe.xslc_err.nth_p"] == 50 and found["xdfe.xslc_even.nth_p"] == 10
