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
            for kind in offset.DAC_KINDS for copy in offset.copies()}
    probes = level_probes(dacs[("level", offset.NOMINAL)]["difference"], 2.5, 0.2)
    for kind in offset.KINDS:
        for code in offset.GAIN_CODES[kind]:
            probe = offset.Probe(kind, offset.NOMINAL, code, 0.5, 0.0, 0.05)
            probe.threshold = 0.5 * dac[code]
            probes.append(probe)
        for seed in offset.SEEDS:
            probe = offset.Probe(kind, seed, 64, 0.5, 0.0, 0.05)
            probe.threshold = 1e-3 * seed
            probes.append(probe)
    tables, gains, levels = offset.threshold_tables(dacs, probes)
    assert {kind: gains[kind] for kind in offset.KINDS} == {kind: pytest.approx(0.5) for kind in offset.KINDS}
    assert gains["level"] == pytest.approx(2.5, rel=1e-3)
    assert levels[7][64] == 0.0 and levels[7][65] > 0
    assert tables[("odd", 7)][64] == pytest.approx(7e-3)
    assert tables[("odd", 7)][65] - tables[("odd", 7)][64] == pytest.approx(2e-3)
    probes[-1].threshold = None
    with pytest.raises(offset.OffsetError):
        offset.threshold_tables(dacs, probes)


def level_probes(dac, gain, limit, middle=0.0, low=None):
    """Probes of the error slicer without mismatch at trim code 64 on a known level curve, the
    codes below 64 on a second (gain, limit) when low is given."""
    low = low or (gain, limit)
    probes = []
    for code in (64,) + tuple(offset.LEVEL_CODES) + tuple(offset.LEVEL_CODES_LOW):
        side_gain, side_limit = (gain, limit) if code >= 64 else low
        probe = offset.Probe("err", offset.NOMINAL, 64, 0.5, 0.0, 0.05, level=code)
        probe.threshold = middle + float(offset.threshold.saturating(dac[code], side_gain, side_limit / side_gain,
                                                                     offset.threshold.LEVEL_KNEE))
        probes.append(probe)
    return probes


def test_level_curve_from_the_copy_without_mismatch():
    print("a level curve of 2.5 V/V reaching 200 mV comes back; a seed's DAC carries it to its codes")
    dac = 5.5e-3 * (CODES - 64) + 0.4e-3
    probes = level_probes(dac, 2.5, 0.2, middle=3e-3)
    curves = offset.level_curve(dac, probes)
    for gain, scale in curves:
        assert gain == pytest.approx(2.5, rel=1e-3) and gain * scale == pytest.approx(0.2, rel=2e-3)
    table = offset.level_table(dac, curves)
    assert table[64] == 0.0
    expected = offset.threshold.saturating(dac, 2.5, 0.08, offset.threshold.LEVEL_KNEE)
    assert table == pytest.approx(expected - expected[64], abs=2e-5)
    assert table[66] == pytest.approx(2.5 * 11e-3, rel=0.05)
    probes[1].threshold = None
    with pytest.raises(offset.OffsetError):
        offset.level_curve(dac, probes)
    with pytest.raises(offset.OffsetError):
        offset.level_table(dac[:90], curves)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_level_curve_keeps_each_side(order):
    print(f"upper codes at 2.5 V/V to 200 mV, lower at 2.0 V/V to 150 mV ({order}): each side keeps its own")
    dac = 5.5e-3 * (CODES - 64)
    probes = level_probes(dac, 2.5, 0.2, low=(2.0, 0.15))
    if order == "low first":
        probes.reverse()
    high, low = offset.level_curve(dac, probes)
    assert high[0] == pytest.approx(2.5, rel=1e-3) and low[0] == pytest.approx(2.0, rel=1e-3)
    table = offset.level_table(dac, (high, low))
    assert table[100] == pytest.approx(float(offset.threshold.saturating(dac[100], 2.5, 0.08, 1.5)), rel=1e-3)
    assert table[28] == pytest.approx(float(offset.threshold.saturating(dac[28], 2.0, 0.075, 1.5)), rel=1e-3)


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


def test_error_slicer_counts_in_the_worst():
    print("residual_mv is the worst of all three slicers; each slicer keeps its own figures")
    figures = offset.slicer_figures(seeded({("err", 1): 0.5}), SETTINGS)[0]
    assert figures["rails_err"] == 1 and figures["rails"] == 1
    assert figures["rails_even"] == 0 and figures["rails_odd"] == 0
    assert figures["residual_err_mv"] > 300 and figures["residual_mv"] == figures["residual_err_mv"]
    assert figures["residual_even_mv"] < 2.2 and figures["residual_odd_mv"] < 2.2
    figures = offset.slicer_figures(seeded({("err", 2): 16.0e-3, ("odd", 3): -17.3e-3}), SETTINGS)[0]
    assert figures["residual_err_mv"] == pytest.approx(1.6, abs=1e-9)
    assert figures["residual_odd_mv"] == pytest.approx(1.9, abs=1e-9)
    assert figures["residual_even_mv"] == pytest.approx(1.1, abs=1e-9)
    assert figures["residual_mv"] == pytest.approx(1.9, abs=1e-9)


def test_error_slicer_calibrates_on_the_even_summer():
    print("the error slicer's calibration sees the even summer's offset")
    front = {seed: {"summer_even": 3e-3, "summer_odd": -5e-3} for seed in offset.SEEDS}
    shifts = offset.summer_shifts(front)
    assert shifts[("err", 4)] == 3e-3 and shifts[("even", 4)] == 3e-3 and shifts[("odd", 4)] == -5e-3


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


def test_dac_tables_by_superposition(tmp_path):
    print("each DAC's sides and difference at every code from the basis files, the level DAC too")
    stem = tmp_path / "dac.txt"
    names = offset.dac_vectors()
    assert "v(p_level_0)" in names and "v(n_err_20)" in names
    for code in offset.BASIS_CODES + offset.CHECK_CODES:
        values = [0.5 + (2e-3 if "v(p_" in name else -2e-3) * (code - 64) * (1.5 if "level" in name else 1.0)
                  for name in names]
        offset.dac_file(stem, code).write_text(" ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")
    tables = offset.read_dacs(stem)
    assert tables[("even", 3)]["difference"] == pytest.approx(4e-3 * (CODES - 64), abs=1e-9)
    assert tables[("level", 0)]["difference"] == pytest.approx(6e-3 * (CODES - 64), abs=1e-9)
    offset.dac_file(stem, 8).unlink()
    with pytest.raises(offset.OffsetError):
        offset.read_dacs(stem)


def test_dac_deck_holds_one_code(tmp_path):
    print("code 5: every DAC copy on pins 0000101, its inverters guessed at their rails, one operating point")
    params = offset.instance_parameters()
    text = offset.dac_deck(tmp_path / "h.sp", tmp_path / "n.sp", params, "d.inc", 0.7, tmp_path / "dac.txt", 5)
    lines = text.splitlines()
    dacs = [line.split() for line in lines if line.startswith("Xdac_")]
    assert len(dacs) == len(offset.DAC_KINDS) * len(offset.copies())
    assert all(words[1:8] == offset.code_pins(5) for words in dacs)
    level = next(words for words in dacs if words[0] == "Xdac_level_7")
    assert level[8:10] == ["p_level_7", "n_level_7"] and " ".join(level).endswith(params["xlvdac_err"])
    guesses = dict(item.split("=") for line in lines if line.startswith(".nodeset") for item in line.split()[1:])
    assert guesses["v(xdac_odd_3.code0_b)"] == "0" and guesses["v(xdac_odd_3.code0_d)"] == "0.7"
    assert guesses["v(xdac_odd_3.code1_b)"] == "0.7" and guesses["v(xdac_odd_3.code1_d)"] == "0"
    assert guesses["v(xdac_level_20.code2_d)"] == "0.7" and guesses["v(xdac_err_0.code6_d)"] == "0"
    assert len(guesses) == 14 * len(dacs)
    option = next(line for line in lines if line.startswith(".option"))
    assert "klu" in option and "noopiter" not in option
    assert lines.count("op") == 1 and not [line for line in lines if line.startswith("alter")]
    assert f"wrdata {tmp_path / 'dac_5.txt'} " in text
    with pytest.raises(offset.OffsetError):
        offset.dac_deck(tmp_path / "h.sp", tmp_path / "n.sp", params, "d.inc", 0.7, tmp_path / "dac.txt", 128)


def test_dac_guesses_at_a_static_code():
    print("code 5: inverters of bits 0 and 2 at their rails the other way round, outputs from the DAC table")
    table = {"p": 0.5 + 1e-3 * CODES, "n": 0.5 - 1e-3 * CODES}
    text = offset.dac_guesses("thdac_x", "odd", 7, 5, {("odd", 7): table}, 0.7, "th_x")
    found = dict(item.split("=") for item in text.split())
    assert found["v(xthdac_x.code0_b)"] == "0" and found["v(xthdac_x.code0_d)"] == "0.7"
    assert found["v(xthdac_x.code1_b)"] == "0.7" and found["v(xthdac_x.code1_d)"] == "0"
    assert found["v(xthdac_x.code2_d)"] == "0.7" and found["v(xthdac_x.code6_b)"] == "0.7"
    assert float(found["v(th_x_p)"]) == pytest.approx(0.505) and float(found["v(th_x_n)"]) == pytest.approx(0.495)
    with pytest.raises(KeyError):
        offset.dac_guesses("thdac_x", "even", 7, 5, {("odd", 7): table}, 0.7, "th_x")


def test_servo_deck_holds_transistor_dacs(tmp_path):
    print("every slicer sits on a transistor rx_thdac at its code, the error slicer as rx_slicer_lv with its level DAC")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    texts = [(ROOT / "circuits" / f"{name}.sp").read_text() for name in ("rx_summer", "rx_retime", "rx_dmx2")]
    params = offset.instance_parameters()
    probes = [offset.Probe("even", 3, 64, 0.5, 0.0, 0.05), offset.Probe("odd", 0, 48, 0.5, 0.0, 0.05),
              offset.Probe("err", 0, 64, 0.5, 0.2, 0.1, level=80)]
    text = offset.servo_deck(header, tmp_path / "n.sp", texts, params, probes, 4, "a.inc", "a.txt")
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] and line[0] in "XRCVB"}
    assert lines["Xthdac_odd_0_48"].split()[1:8] == offset.code_pins(48)
    assert lines["Xthdac_odd_0_48"].split()[8:13] == ["th_odd_0_48_p", "th_odd_0_48_n", "0", "vdd_dac", "0"]
    assert lines["Xlvdac_err_0_64_80"].split()[1:8] == offset.code_pins(80)
    assert lines["Xlvdac_err_0_64_80"].endswith("rx_thdac " + params["xlvdac_err"])
    slicer = lines["Xslc_err_0_64_80"].split()
    assert slicer[3:7] == ["th_err_0_64_80_p", "th_err_0_64_80_n", "lv_err_0_64_80_p", "lv_err_0_64_80_n"]
    assert "rx_slicer_lv" in slicer and "rx_slicer" in lines["Xslc_even_3_64"].split()
    assert not [name for name in lines if name.startswith(("Vth", "Rth", "Cth"))]
    assert "v(step_cke) * v(win_cke)" in lines["Bacc_even_3_64"] and "v(step_cko) * v(win_cko)" in lines["Bacc_odd_0_48"]
    assert "v(step_cke) * v(win_cke)" in lines["Bacc_err_0_64_80"]
    mappings = dict((copy, mapping) for copy, mapping in offset.servo_mappings(probes))
    assert mappings == {3: {"xdfe.xslc_even.": "xslc_even_3_64.", "xdfe.xthdac_even.": "xthdac_even_3_64."}}
    seeded = [offset.Probe("err", 5, 64, 0.5, 0.0, 0.05)]
    assert offset.servo_mappings(seeded)[0][1]["xdfe.xlvdac_err."] == "xlvdac_err_5_64."
    with pytest.raises(offset.OffsetError):
        offset.Probe("odd", 1, 64, 0.5, 0.0, 0.05, level=70)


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
             ("rx_term", "rx_ctle", "rx_summer", "rx_h1dac", "rx_slicer", "rx_slicer_lv", "rx_thdac", "rx_ckbuf",
              "rx_div", "rx_retime", "rx_dmx2", "rx_bias", "rx_dfe", "rx_dmx4", "rx_lane")]
    found = dict(offset.lane_devices(texts, offset.instance_parameters()))
    prefixes = (tuple(offset.SLICER_PATHS.values()) + tuple(offset.DAC_PATHS.values())
                + tuple(offset.FRONT_PATHS))
    lane = {path: fins for path, fins in mismatch.devices("rx_lane", texts) if path.startswith(prefixes)}
    assert found == lane
    assert found["xdfe.xslc_err.nlv_p"] == 50 and found["xdfe.xslc_err.nth_p"] == 10
    assert found["xdfe.xslc_even.nth_p"] == 10 and "xdfe.xlvdac_err.ninv0" in found


# Centring in mission mode

def centring_tables(slope_trim=2e-3, slope_level=10e-3, offsets=None):
    offsets = offsets or {}
    thresholds = {kind: offsets.get(kind, 0.0) + slope_trim * (CODES - 64) for kind in offset.KINDS}
    return thresholds, slope_level * (CODES - 64)


def test_centring_settings(tmp_path):
    print("ratio 0x50 (5.0), 2 passes and the trim search read from the registers; a missing file fails")
    module, regs = tmp_path / "rx_ctrl_offset.sv", tmp_path / "rx_ctrl_regs.sv"
    regs.write_text("  localparam logic [7:0]  RatioReset    = 8'h30;\n  localparam logic [3:0]  PassesReset   = 4'd3;\n")
    with pytest.raises(offset.OffsetError):
        offset.centring_settings(module, regs)
    module.write_text("module rx_ctrl_offset;\nendmodule\n")
    with pytest.raises(offset.OffsetError):
        offset.centring_settings(module, tmp_path / "missing_regs.sv")
    regs.write_text("  localparam logic        FineReset     = 1'b1;\n  localparam logic [7:0]  RatioReset    = 8'h50;\n"
                    "  localparam logic [3:0]  PassesReset   = 4'd2;\n")
    found = offset.centring_settings(module, regs)
    assert found["ratio"] == 80 and found["passes"] == 2 and found["fine"] == 1
    regs.write_text("  localparam logic        FineReset     = 1'b0;\n  localparam logic [7:0]  RatioReset    = 8'h78;\n"
                    "  localparam logic [3:0]  PassesReset   = 4'd3;\n")
    assert offset.centring_settings(module, regs)["fine"] == 0
    regs.write_text("  localparam logic [7:0]  RatioReset    = 8'h50;\n")
    with pytest.raises(offset.OffsetError):
        offset.centring_settings(module, regs)
    # A longer name that ends in PassesReset is not the passes setting
    regs.write_text("  localparam logic [7:0]  RatioReset    = 8'h50;\n  localparam logic [3:0]  FinePassesReset = 4'd1;\n"
                    "  localparam logic        FineReset     = 1'b1;\n")
    with pytest.raises(offset.OffsetError):
        offset.centring_settings(module, regs)
    with pytest.raises(offset.OffsetError):
        offset.centring_settings(module, tmp_path / "none.sv")


def test_level_crossing_half_way_above_the_last_code_below():
    print("10 mV a code: +25 mV crosses at 66.5, -25 mV at 61.5, beyond either end gives none")
    _, level = centring_tables()
    assert offset.level_crossing(level, 25e-3) == 133
    assert offset.level_crossing(level, -25e-3) == 123
    assert offset.level_crossing(level, 0.7) is None
    assert offset.level_crossing(level, -0.7) is None
    with pytest.raises(offset.OffsetError):
        offset.level_crossing(level[:100], 0.0)
    with pytest.raises(offset.OffsetError):
        offset.level_crossing(np.where(CODES == 3, np.nan, level), 0.0)


def test_trim_move_rounds_as_the_rtl():
    print("2.5 level codes at ratio 5.0 move 12.5, rounded up to 13; -2.5 rounds to -12")
    assert offset.trim_move(163, 103, 80) == 13
    assert offset.trim_move(93, 153, 80) == -12
    assert offset.trim_move(161, 95, 48) == 0
    assert offset.trim_move(163, 103, 48) == 8


def test_trim_move_adds_the_trim_readings():
    print("readings 6 half trim codes above the error trim add 1.5 codes, rounded up; -6 give -1")
    assert offset.trim_move(128, 128, 80, 6) == 2
    assert offset.trim_move(128, 128, 80, -6) == -1
    assert offset.trim_move(128, 128, 80, 16) == 4
    assert offset.trim_move(162, 102, 80, 6) == 12
    assert offset.trim_move(152, 92, 80, 14) == -11


def test_held_code_moves_with_the_dither():
    print("173 mV on 10 mV a code crosses at 81.3: held 81, 80 half a code low, 82 above; 177 mV at 81.7 gives 82 "
          "half a code high")
    _, level = centring_tables()
    assert offset.level_crossing(level, 173e-3) == 163
    assert [offset.held_code(level, 173e-3, 163, dither) for dither in (-1, 0, 1)] == [80, 81, 81]
    assert [offset.held_code(level, 177e-3, 163, dither) for dither in (-1, 0, 1)] == [81, 81, 82]
    assert [offset.held_code(level, -127e-3, 103, dither) for dither in (-1, 0, 1)] == [50, 51, 51]
    assert [offset.held_code(level, 173e-3, 163, dither, upper=True) for dither in (-1, 0, 1)] == [81, 82, 82]


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_search_reads_the_path_offset_to_half_a_trim_code(sign):
    print(f"{sign * 23:+d} mV at 2 mV a trim code and 10 mV a level code, ratio 5.0: the trim search moves "
          f"{12 if sign > 0 else -11} codes and leaves +1 mV, the level alone {3 if sign > 0 else -1:+d} mV")
    thresholds, level = centring_tables()
    trims = {kind: 64 for kind in offset.KINDS}
    mission = {"even": sign * 23e-3, "odd": sign * 23e-3}
    moved, offsets = offset.centre(trims, thresholds, level, mission, 80, 1, fine=1)
    assert moved == {kind: 76 if sign > 0 else 53 for kind in offset.KINDS}
    assert offsets["even"] == pytest.approx(1e-3) and offsets["odd"] == pytest.approx(1e-3)
    assert offset.centre(trims, thresholds, level, mission, 80, 1)[1]["even"] == pytest.approx(3e-3 if sign > 0 else -1e-3)
    # Only the last pass searches the trim, so two passes end where one does
    assert offset.centre(trims, thresholds, level, mission, 80, 2, fine=1)[0] == moved


def test_trim_search_dither_and_rail():
    print("a trim reading half a code high moves 11.75 codes, both low 11.0, rounded to 12 and 11; a held code one "
          "lower changes nothing at the true ratio, and at ratio 6.0 moves 14 codes for 15; out of the trim's reach fails")
    thresholds, level = centring_tables()
    trims = {kind: 64 for kind in offset.KINDS}
    mission = {"even": 23e-3, "odd": 23e-3}
    assert offset.centre(trims, thresholds, level, mission, 80, 1, dither=[((0, 1), (0, 0))], fine=1)[0]["even"] == 76
    assert offset.centre(trims, thresholds, level, mission, 80, 1, dither=[((0, -1), (0, -1))], fine=1)[0]["even"] == 75
    assert offset.centre(trims, thresholds, level, mission, 80, 1, dither=[((-1, 0), (0, 0))], fine=1)[0]["even"] == 76
    assert offset.centre(trims, thresholds, level, mission, 96, 1, fine=1)[0]["even"] == 79
    assert offset.centre(trims, thresholds, level, mission, 96, 1, dither=[((-1, 0), (0, 0))], fine=1)[0]["even"] == 78
    # A trim range narrower than a level step cannot read the rest of it
    narrow, _ = centring_tables(slope_trim=0.05e-3)
    with pytest.raises(offset.OffsetError):
        offset.centre(trims, narrow, level, mission, 80, 1, fine=1)
    assert offset.centre(trims, narrow, level, mission, 80, 1)[0]["err"] == 64 + 13


def test_trim_search_moves_the_error_trim_towards_mid_scale():
    print("an error trim at 126 holds the codes above the crossings and reads 4 codes down, one at 40 the codes "
          "below and 1 code up; both move 12 codes")
    trims = {kind: 64 for kind in offset.KINDS}
    mission = {"even": 23e-3, "odd": 23e-3}
    level = centring_tables()[1]
    for start, offset_v in ((126, -124e-3), (40, 48e-3)):
        thresholds, _ = centring_tables(offsets={"err": offset_v})
        moved, _ = offset.centre(dict(trims, err=start), thresholds, level, mission, 80, 1, fine=1)
        assert moved == {"even": 76, "odd": 76, "err": min(start + 12, 127)}
        error = np.asarray(thresholds["err"])[start] + level
        crossing = offset.level_crossing(error, 173e-3)
        assert offset.held_code(error, 173e-3, crossing, 0, start >= 64) == (82 if start >= 64 else 81)


def test_path_offset_with_the_trim_search():
    print("ones at 150 mV, on a level code: seed 4's +23 mV path leaves 1 mV, the seeds without one 2 mV with both "
          "trim readings half a code low; the level alone leaves 10 mV")
    inputs = path_inputs({(4, "even"): 23e-3, (4, "odd"): 23e-3})
    coarse = offset.path_figures(offset.path_offsets(*inputs, {"ratio": 80, "passes": 1, "fine": 0}, ones=0.150))
    found = offset.path_offsets(*inputs, {"ratio": 80, "passes": 1, "fine": 1}, ones=0.150)
    fine = offset.path_figures(found)
    assert found[4]["centred"]["even"] == pytest.approx(1e-3)
    assert abs(found[4]["worst"]["even"]) == pytest.approx(1e-3)
    assert found[5]["centred"]["odd"] == 0.0
    assert found[5]["worst"]["odd"] == pytest.approx(-2e-3)
    assert fine["path_offset_mv"] == pytest.approx(2.0)
    assert fine["path_offset_centred_mv"] == pytest.approx(1.0)
    assert coarse["path_offset_mv"] == pytest.approx(10.0)
    with pytest.raises(KeyError):
        offset.path_offsets(*inputs, {"ratio": 80, "passes": 1}, ones=0.150)


@pytest.mark.parametrize("sign", [1, -1])
def test_centring_moves_the_data_trims_by_the_path_offset(sign):
    print(f"a mission offset of {sign * 23:+d} mV at 2 mV a trim code and 10 mV a level code, ratio 5.0")
    thresholds, level = centring_tables()
    trims = {kind: 64 for kind in offset.KINDS}
    mission = {"even": sign * 23e-3, "odd": sign * 23e-3}
    moved, offsets = offset.centre(trims, thresholds, level, mission, 80, 1)
    step = 13 if sign > 0 else -12
    assert moved == {kind: 64 + sign * 13 for kind in offset.KINDS} or moved == {kind: 64 + step for kind in offset.KINDS}
    assert offsets["even"] == pytest.approx(2e-3 * (moved["even"] - 64) - sign * 23e-3)
    assert abs(offsets["even"]) < 4e-3 and abs(offsets["odd"]) < 4e-3
    # The crossings are read half a code above the last code below, so a second pass can
    # move either way by up to half a level code
    moved, twice = offset.centre(trims, thresholds, level, mission, 80, 2)
    assert twice["even"] == pytest.approx(-1e-3 if sign > 0 else 5e-3)


def test_centring_known_passes():
    print("+23 mV: one pass leaves +3 mV, a second -1 mV; a ratio of 3.0 leaves more")
    thresholds, level = centring_tables()
    trims = {kind: 64 for kind in offset.KINDS}
    mission = {"even": 23e-3, "odd": 23e-3}
    assert offset.centre(trims, thresholds, level, mission, 80, 1)[1]["even"] == pytest.approx(3e-3)
    assert offset.centre(trims, thresholds, level, mission, 80, 2)[1]["odd"] == pytest.approx(-1e-3)
    assert offset.centre(trims, thresholds, level, mission, 48, 1)[1]["even"] == pytest.approx(-7e-3)
    assert offset.centre(trims, thresholds, level, mission, 80, 0)[1]["even"] == pytest.approx(-23e-3)


def test_centring_dither_and_rail():
    print("the ones' level half a code high moves 14 codes instead of 13, the zeros' half a code low 11; out of reach fails")
    thresholds, level = centring_tables()
    trims = {kind: 64 for kind in offset.KINDS}
    mission = {"even": 23e-3, "odd": 23e-3}
    assert offset.centre(trims, thresholds, level, mission, 80, 1, dither=[(1, 0)])[1]["even"] == pytest.approx(5e-3)
    assert offset.centre(trims, thresholds, level, mission, 80, 1, dither=[(0, -1)])[1]["even"] == pytest.approx(-1e-3)
    with pytest.raises(offset.OffsetError):
        offset.centre(trims, thresholds, level, mission, 80, 1, ones=0.7)
    with pytest.raises(offset.OffsetError):
        offset.centre({"even": 64, "odd": 64}, thresholds, level, mission, 80, 1)


def path_inputs(mission_values):
    thresholds, level = centring_tables()
    tables = {(kind, seed): thresholds[kind] for kind in offset.KINDS for seed in offset.SEEDS}
    levels = {seed: level for seed in offset.SEEDS}
    front = {seed: {"mission_even": mission_values.get((seed, "even"), 0.0),
                    "mission_odd": mission_values.get((seed, "odd"), 0.0)} for seed in offset.SEEDS}
    results = {(kind, seed): {"code": 64} for kind in offset.KINDS for seed in offset.SEEDS}
    return tables, levels, front, results


def test_path_offset_worst_over_seeds_slicers_and_dither():
    print("seed 4's +23 mV path gives the worst; both levels half a code high move 15 codes, not 13")
    centring = {"ratio": 80, "passes": 1, "fine": 0}
    found = offset.path_offsets(*path_inputs({(4, "even"): 23e-3, (4, "odd"): 23e-3}), centring, ones=0.1513)
    assert found[4]["calibrated"]["even"] == pytest.approx(-23e-3)
    assert found[4]["centred"]["even"] == pytest.approx(3e-3)
    assert found[4]["worst"]["even"] == pytest.approx(7e-3)
    assert found[5]["centred"]["even"] == 0.0
    figures = offset.path_figures(found)
    assert figures["path_offset_mv"] == pytest.approx(7.0)
    assert figures["path_offset_centred_mv"] == pytest.approx(3.0)
    assert figures["path_offset_calibrated_mv"] == pytest.approx(23.0)
    backward = offset.path_figures(dict(reversed(list(found.items()))))
    assert backward == figures


def test_path_offset_takes_the_odd_slicer_too():
    print("even 5 mV and odd 15 mV: both trims move 4 codes (8 mV), leaving +3 and -7 mV; the odd sets the worst")
    found = offset.path_offsets(*path_inputs({(2, "even"): 5e-3, (2, "odd"): 15e-3}), {"ratio": 48, "passes": 2, "fine": 0})
    figures = offset.path_figures(found)
    assert figures["path_offset_centred_mv"] == pytest.approx(abs(found[2]["centred"]["odd"]) * 1e3)
    assert found[2]["centred"]["even"] == pytest.approx(3e-3)
    assert found[2]["centred"]["odd"] == pytest.approx(-7e-3)
    assert figures["path_offset_centred_mv"] == pytest.approx(7.0)
    with pytest.raises(offset.OffsetError):
        offset.path_figures({})
