"""Real-number model against known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal
from scipy.special import ndtri

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import char_fit  # noqa: E402
import char_params  # noqa: E402
import lane  # noqa: E402
import model_run  # noqa: E402
import params_standin  # noqa: E402
from tools import measure  # noqa: E402

UI = model_run.UI
DT = model_run.DT
CASES = ROOT / "tests" / "cases"
COPIES = ROOT / "build" / "model_cases"

# The synthetic files with a level table of the error threshold's own step added
UNIT = params_standin.write(CASES / "model_unit.txt", COPIES / "model_unit.txt", standin=False)
SYNTHETIC = params_standin.write(CASES / "model_synthetic.txt", COPIES / "model_synthetic.txt", standin=False)
SWING = lane.TX_SWING

# Bench clock phase that puts the even instants on the centre of bit 0 of the pattern
CENTRE_PS = (2.5 * UI - 7.5e-12) * 1e12


@pytest.fixture(scope="module")
def binary():
    return model_run.build()


def variant(folder, name="unit", base=UNIT, **records):
    """The base file with records replaced; a record given as None is left out."""
    lines = []
    for line in Path(base).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in records:
            value = records.pop(fields[0])
            if value is None:
                continue
            values = np.atleast_1d(value)
            line = f"{fields[0]} {values.size} " + " ".join(f"{item:.12g}" for item in values)
        lines.append(line)
    assert not records, f"records not in the base file: {sorted(records)}"
    path = Path(folder) / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def raw_variant(folder, old, new):
    text = UNIT.read_text()
    assert old in text
    path = Path(folder) / "raw.txt"
    path.write_text(text.replace(old, new, 1))
    return path


def source(time, pattern=None):
    """The bench transmitter's differential voltage at the given times."""
    bits = measure.prbs7(int(time[-1] / UI) + 2) if pattern is None else pattern
    points = np.array(lane.transmitter_pwl(bits, model_run.START_BITS * UI))
    return np.interp(time, points[:, 0], points[:, 1])


def taps(count, **values):
    array = np.zeros(count)
    for index, value in values.items():
        array[int(index[1:])] = value
    return array


def test_unit_chain_reproduces_the_transmitter(binary, tmp_path):
    print("unit gains: both summers equal the transmitter's PWL at every sample")
    result = model_run.fixed(binary, UNIT, {}, 0.0, 40, tmp_path)
    expected = source(result["time"])
    assert np.max(np.abs(result["sum_even"] - expected)) < 1e-6
    assert np.max(np.abs(result["sum_odd"] - expected)) < 1e-6
    assert np.all(result["sum_even"][result["time"] < 2 * UI - 12.5e-12] == 0)
    assert np.max(np.abs(result["sum_even"])) == pytest.approx(SWING, abs=1e-6)


def test_pure_delay_and_taps(binary, tmp_path):
    print("channel of 37 samples delay, 0.5 then 0.25 three samples later")
    params = variant(tmp_path, channel_delay_samples=37, channel_taps=taps(4, t0=0.5, t3=0.25))
    result = model_run.fixed(binary, params, {}, 0.0, 40, tmp_path)
    samples = source(result["time"])
    expected = np.zeros_like(samples)
    expected[37:] += 0.5 * samples[:-37]
    expected[40:] += 0.25 * samples[:-40]
    assert np.max(np.abs(result["sum_even"] - expected)) < 1e-6


@pytest.mark.parametrize("h1_code, residual", [(0, 0.05), (20, 0.0)])
def test_one_tap_summer(binary, tmp_path, h1_code, residual):
    print(f"post-cursor of 50 mV one UI late, h1 code {h1_code}: "
          f"{residual * 1e3:.0f} mV left at the bit centres")
    params = variant(tmp_path, channel_taps=taps(17, t0=1.0, t16=0.05 / SWING))
    result = model_run.fixed(binary, params, {"h1": h1_code}, CENTRE_PS, 80, tmp_path)
    bits = measure.prbs7(80)
    for phase, first in (("even", 0), ("odd", 1)):
        decisions = result["decisions"][phase]
        index = first + 2 * np.arange(decisions["instant"].size)
        keep = (index >= 4) & (index < bits.size)
        level = SWING * (2 * bits[index[keep]] - 1)
        previous = 2 * bits[index[keep] - 1] - 1
        assert np.allclose(decisions["instant"][keep], (2.5 + index[keep]) * UI, atol=1e-15)
        assert np.allclose(decisions["level"][keep], level + residual * previous, atol=1e-9)
        assert np.array_equal(decisions["decision"][keep], bits[index[keep]])


def exact_tap(times, instants, decisions, clk_to_q, h1, tau):
    """First-order tap h1 d' switched at each instant plus clock-to-Q, evaluated exactly."""
    due = instants + clk_to_q
    sign = 2 * np.asarray(decisions) - 1
    tap = np.empty_like(times)
    state, last_time, target = -h1, 0.0, -h1
    changes = iter(zip(due, sign))
    next_change = next(changes, None)
    for index, time in enumerate(times):
        while next_change is not None and next_change[0] <= time:
            state = target + (state - target) * np.exp(-(next_change[0] - last_time) / tau)
            last_time, target = next_change[0], h1 * next_change[1]
            next_change = next(changes, None)
        tap[index] = target + (state - target) * np.exp(-(time - last_time) / tau)
    return tap


def test_tap_follows_each_decision_with_tap_tau(binary, tmp_path):
    print("h1 50 mV, tap_tau 20 ps, clock at 3.3 ps: even summer = source minus the odd decisions' tap")
    params = variant(tmp_path, tap_tau_s=20e-12)
    result = model_run.fixed(binary, params, {"h1": 20}, 3.3, 60, tmp_path)
    odd = result["decisions"]["odd"]
    time = result["time"]
    tap = exact_tap(time, odd["instant"], odd["decision"], 20e-12, 0.05, 20e-12)
    later = time > 2 * DT
    assert np.max(np.abs(result["sum_even"] - (source(time) - tap))[later]) < 1e-6

    # A tap switched at the instant itself, or on the wrong phase, misses by millivolts
    early = exact_tap(time, odd["instant"], odd["decision"], 0.0, 0.05, 20e-12)
    assert np.max(np.abs(result["sum_even"] - (source(time) - early))[later]) > 5e-3
    even = result["decisions"]["even"]
    crossed = exact_tap(time, even["instant"], even["decision"], 20e-12, 0.05, 20e-12)
    assert np.max(np.abs(result["sum_even"] - (source(time) - crossed))[later]) > 5e-3


@pytest.mark.parametrize("tau", [10e-12, 20e-12])
def test_summer_pole(binary, tmp_path, tau):
    print(f"summer tau {tau * 1e12:.0f} ps against an exact one-pole solution")
    params = variant(tmp_path, summer_tau_s=tau)
    result = model_run.fixed(binary, params, {}, 0.0, 40, tmp_path)
    time = result["time"]
    _, expected, _ = signal.lsim(([1.0], [tau, 1.0]), source(time), time, interp=True)
    assert np.max(np.abs(result["sum_even"] - expected)) < 1e-6
    other = 30e-12 - tau
    _, wrong, _ = signal.lsim(([1.0], [other, 1.0]), source(time), time, interp=True)
    assert np.max(np.abs(result["sum_even"] - wrong)) > 0.01


def test_threshold_step_settles_with_thdac_tau(binary, tmp_path):
    print("even threshold code 64 to 100 after 1 ns, thdac_tau 100 ps: 72 mV with 100 ps")
    params = variant(tmp_path, thdac_tau_s=100e-12)
    codes = {"thr_even": 64, "thr_even_after": 100}
    result = model_run.fixed(binary, params, codes, 0.0, 40, tmp_path, change_ps=1002)
    time = result["time"]
    start = time[np.argmax(time >= 1.002e-9)]
    expected = np.where(time < start, 0.0, 0.072 * (1 - np.exp(-(time - start) / 100e-12)))
    assert np.max(np.abs(result["thr_even"] - expected)) < 1e-9
    assert np.all(result["thr_odd"] == 0)
    assert result["thr_even_v"] == pytest.approx(0.072, abs=1e-6)


@pytest.mark.parametrize("h1_code, code", [(10, 70), (3, 90)])
def test_threshold_table_is_h1_major(binary, tmp_path, h1_code, code):
    print(f"threshold [h1 {h1_code}][code {code}] of a table that holds 1 mV per h1 code and 2 mV per code")
    table = np.array([(c - 64) * 2e-3 + h * 1e-3 for h in range(32) for c in range(128)])
    params = variant(tmp_path, thr_even_v=table)
    result = model_run.fixed(binary, params, {"h1": h1_code, "thr_even": code}, 0.0, 20, tmp_path)
    assert result["thr_even_v"] == pytest.approx((code - 64) * 2e-3 + h1_code * 1e-3, abs=1e-9)


def test_boost_code_selects_its_taps(binary, tmp_path):
    print("first CTLE gain (code + 1) / 16, boost 3 then 12 after 1 ns")
    params = variant(tmp_path, ctle1_taps=(np.arange(16) + 1) / 16)
    result = model_run.fixed(binary, params, {"boost": 3, "boost_after": 12}, 0.0, 40, tmp_path,
                             change_ps=1002)
    time = result["time"]
    gain = np.where(time < 1.002e-9, 4 / 16, 13 / 16)
    assert np.max(np.abs(result["sum_even"] - gain * source(time))) < 1e-6


def test_cal_leak(binary, tmp_path):
    print("cal asserted: the summers see a quarter of the CTLE output")
    result = model_run.fixed(binary, UNIT, {"cal": 1}, 0.0, 30, tmp_path)
    assert np.max(np.abs(result["sum_even"] - 0.25 * source(result["time"]))) < 1e-6


def test_compression(binary, tmp_path):
    print("ctle1 vsat 0.2 V, summer gain 2 and vsat 0.3 V even, 0.2 V odd")
    params = variant(tmp_path, ctle1_vsat=np.full(16, 0.2), summer_gain=2.0, summer_vsat=[0.3, 0.2])
    result = model_run.fixed(binary, params, {}, 0.0, 30, tmp_path)
    first = 0.2 * np.tanh(source(result["time"]) / 0.2)
    assert np.max(np.abs(result["sum_even"] - 0.3 * np.tanh(2 * first / 0.3))) < 1e-6
    assert np.max(np.abs(result["sum_odd"] - 0.2 * np.tanh(2 * first / 0.2))) < 1e-6
    assert np.max(result["sum_even"]) == pytest.approx(0.3 * np.tanh(0.4 / 0.3 * np.tanh(SWING / 0.2)), abs=1e-6)


@pytest.mark.parametrize("gain, tau", [(2.0, 30e-12), (3.0, 0.0)])
def test_degenerated_pair_matches_the_fit(binary, tmp_path, gain, tau):
    print(f"ctle1 pair at 0.2 V, loop gain {gain}, boost pole {tau * 1e12:.0f} ps at code 8: "
          "the model follows char_fit.degenerated_pair")
    params = variant(tmp_path, ctle1_vsat=np.full(16, 0.2), ctle1_degen_gain=gain,
                     ctle1_degen_tau_s=np.full(16, tau))
    result = model_run.fixed(binary, params, {}, 0.0, 40, tmp_path)
    samples = source(result["time"])
    decay = np.exp(-DT / tau) if tau > 0 else 0.0
    expected = char_fit.degenerated_pair(samples, 0.2, gain, decay)
    assert np.max(np.abs(result["sum_even"] - expected)) < 1e-6

    # Settled at the full swing, u + gain 0.2 tanh(u / 0.2) = 0.8 and the drive is (1 + gain) 0.2 tanh(u / 0.2)
    inner = optimize.brentq(lambda u: u + gain * 0.2 * np.tanh(u / 0.2) - SWING, 0.0, SWING)
    settled = (1 + gain) * 0.2 * np.tanh(inner / 0.2)
    late = np.flatnonzero(np.convolve(samples == SWING, np.ones(65))[:samples.size] == 65)
    assert late.size > 10
    assert result["sum_even"][late] == pytest.approx(np.full(late.size, settled), abs=1e-6)

    # The boost capacitor keeps the charge of the last run, so the drive trails that level after
    # each edge; without it every sample at the full swing is there at once
    high = result["sum_even"][samples == SWING]
    if tau > 0:
        assert np.min(high) < settled - 0.1
    else:
        assert high == pytest.approx(np.full(high.size, settled), abs=1e-6)


def test_kickback_dips_the_summer_but_not_the_decision(binary, tmp_path):
    print("kickback of 10 % even and 5 % odd, 2 ps after each clock crossing over 20 ps: the summer "
          "outputs dip, the slicers decide on the undipped level")
    params = variant(tmp_path, kickback_share=[0.1, 0.05], kickback_delay_s=2e-12, kickback_width_s=20e-12)
    result = model_run.fixed(binary, params, {}, CENTRE_PS, 40, tmp_path)
    time = result["time"]
    samples = source(time)
    for phase, first in (("even", CENTRE_PS * 1e-12 + 7.5e-12), ("odd", CENTRE_PS * 1e-12 + 7.5e-12 + UI)):
        share = 0.1 if phase == "even" else 0.05
        crossings = first + 2 * UI * np.arange(-1, 25)
        bump = char_fit.kickback_bump(time.size, crossings, 2e-12, 20e-12)
        assert 0.9 < np.max(bump) <= 1.0
        assert np.max(np.abs(result[f"sum_{phase}"] - samples * (1 - share * bump))) < 1e-6
        decisions = result["decisions"][phase]
        keep = decisions["instant"] > 4 * UI
        assert np.allclose(decisions["level"][keep], np.interp(decisions["instant"][keep], time, samples),
                           atol=1e-9)


def test_model_follows_the_fit_front_end(binary, tmp_path):
    print("the characterised tt_25c file at boost 8 and h1 0: both summers as char_fit.front_end "
          "computes them, within the h1 tap at code 0")
    committed = ROOT / "model" / "params_tt_25c.txt"
    records = char_params.read(committed)
    # The summers take nothing from the level table, so a file from before the level DAC gets
    # one of the error threshold's own step
    if "level_err_v" in records:
        params = committed
    else:
        params = params_standin.write(committed, tmp_path / "params.txt", standin=False)
    phase = 30e-12
    result = model_run.fixed(binary, params, {"boost": 8, "h1": 0}, phase * 1e12, 120, tmp_path)
    time = result["time"]
    taps = int(records["ctle_taps_per_code"][0])
    model = {"channel_delay": int(records["channel_delay_samples"][0]), "channel_taps": records["channel_taps"],
             "term_taps": records["term_taps"], "ctle1_taps": records["ctle1_taps"].reshape(16, taps),
             "ctle2_taps": records["ctle2_taps"].reshape(16, taps), "summer_gain": records["summer_gain"][0],
             "summer_tau": records["summer_tau_s"][0]}
    compression = {"summer_vsat": records["summer_vsat"], "kickback_share": records["kickback_share"],
                   "kickback_delay": records["kickback_delay_s"][0], "kickback_width": records["kickback_width_s"][0]}
    for stage in (1, 2):
        compression.update({f"ctle{stage}_vsat": records[f"ctle{stage}_vsat"],
                            f"ctle{stage}_degen_gain": records[f"ctle{stage}_degen_gain"][0],
                            f"ctle{stage}_degen_tau": records[f"ctle{stage}_degen_tau_s"]})
    first = {"even": phase + 7.5e-12 + records["clock_to_cke_s"][0],
             "odd": phase + 7.5e-12 + UI + records["clock_to_cko_s"][0]}
    clocks = {name: value + 2 * UI * np.arange(-2, 125) for name, value in first.items()}
    offsets = {"ctle": records["ctle_offset_v"][0], "even": records["summer_offset_v"][0],
               "odd": records["summer_offset_v"][1]}
    waves = char_fit.front_end(source(time), model, np.full(time.size, 8), compression, offsets=offsets,
                               clocks=clocks)
    assert np.max(np.abs(waves["sume"])) > 0.2 and records["kickback_share"][0] > 0.01
    for phase_name, node in (("even", "sume"), ("odd", "sumo")):
        tap = abs(records[f"h1_{phase_name}_v"][0])
        assert np.max(np.abs(result[f"sum_{phase_name}"] - waves[node])) < tap + 1e-6


def test_word_order_against_a_marker(binary, tmp_path):
    print("47-bit marker pattern: words in order, err[j] with word[2j], changes half a word from ck750")
    marker = np.random.RandomState(7).randint(0, 2, 47)
    pattern = tmp_path / "marker.txt"
    pattern.write_text("".join(str(bit) for bit in marker) + "\n")
    result = model_run.fixed(binary, UNIT, {}, CENTRE_PS, 400, tmp_path, pattern="file",
                             pattern_file=pattern)

    # Both edges of ck750 take one word each, earliest bit at word[0]
    words = result["words"]
    order = np.argsort(words["time"])[10:]
    stream = np.array([(word >> bit) & 1 for word in words["word"][order] for bit in range(8)])
    errors = [int(np.sum(stream != marker[(shift + np.arange(stream.size)) % marker.size]))
              for shift in range(marker.size)]
    assert min(errors) == 0
    assert sorted(errors)[1] > stream.size // 4
    even = np.array([[(word >> (2 * j)) & 1 for j in range(4)] for word in words["word"][order]])
    err = np.array([[(value >> j) & 1 for j in range(4)] for value in words["err"][order]])
    assert np.array_equal(err, even)

    # Word changes on rising ck1p5, ck750 edges 64 samples from each change
    word = result["word"]
    change = np.nonzero(np.diff(word) != 0)[0] + 1
    rising = np.nonzero(np.diff(result["ck1p5"]) == 1)[0] + 1
    edges = np.nonzero(np.diff(result["ck750"]) != 0)[0] + 1
    assert change.size > 20 and set(change) <= set(rising)
    distance = np.min(np.abs(change[:, None] - edges[None, :]), axis=1)
    assert np.all(distance == 64)
    assert np.all(np.diff(edges) == 128)


def test_offset_beyond_the_trim_range(binary, tmp_path):
    offset = SWING + 0.2
    print(f"even slicer offset {offset:.1f} V by plusarg: even decisions stay 0 at every trim, "
          "odd ones follow the data")
    for code in (0, 127):
        result = model_run.fixed(binary, UNIT, {"thr_even": code}, CENTRE_PS, 60, tmp_path,
                                 offset_even=offset)
        assert result["thr_even_v"] == pytest.approx(offset + (code - 64) * 2e-3, abs=1e-9)
        assert np.all(result["decisions"]["even"]["decision"] == 0)
        odd = result["decisions"]["odd"]["decision"][2:29]
        assert np.array_equal(odd, measure.prbs7(60)[5:59:2])


@pytest.mark.parametrize("plusargs", [{"channel_passes": 2}, {"channel_twice": True}])
def test_channel_cascade(binary, tmp_path, plusargs):
    print(f"channel 0.6 then 0.2 one sample later, {plusargs}: (h * h) / 0.8")
    params = variant(tmp_path, channel_taps=[0.6, 0.2])
    result = model_run.fixed(binary, params, {}, 0.0, 30, tmp_path, **plusargs)
    samples = source(result["time"])
    expected = np.convolve(samples, np.convolve([0.6, 0.2], [0.6, 0.2]))[:samples.size] / 0.8
    assert np.max(np.abs(result["sum_even"] - expected)) < 1e-6


@pytest.mark.parametrize("old, new, message", [
    ("cal_leak 1 0.25", "", "cal_leak is missing"),
    ("cal_leak 1 0.25", "cal_leak 2 0.25", "says 2 values and holds 1"),
    ("cal_leak 1 0.25", "cal_leak 1 0.25 0.5", "says 1 values and holds 2"),
    ("cal_leak 1 0.25", "cal_leak 1 0.25x", "not a number"),
    ("cal_leak 1 0.25", "cal_leak 1 nan", "not a number"),
    ("cal_leak 1 0.25", "cal_leak 1.0 0.25", "has count"),
    ("cal_leak 1 0.25", "cal_leak 1 0.25\ncal_leak 1 0.25", "repeated"),
    ("cal_leak 1 0.25", "cal_leak 1 0.25\nkickback_v 1 0.02", "unknown record kickback_v"),
    ("ctle_taps_per_code 1 1", "ctle_taps_per_code 1 2", "ctle1_taps holds 16 values, 32 expected"),
    ("clk_to_q_odd_s 1 2e-11", "clk_to_q_odd_s 1 5e-12", "outside"),
    ("ctle2_degen_gain 1 0", "ctle2_degen_gain 1 -1", "outside"),
    ("summer_vsat 2 1000 1000", "summer_vsat 1 1000", "summer_vsat holds 1 values, 2 expected"),
    ("kickback_share 2 0 0", "kickback_share 2 0 1.5", "outside"),
    ("kickback_width_s 1 0", "kickback_width_s 1 2e-10", "outside"),
    ("level_err_v 4096", "", "level_err_v is missing"),
    ("level_err_v 4096", "level_err_v 10", "level_err_v holds 10 values, 4096 expected"),
])
def test_reader_rejects(binary, tmp_path, old, new, message):
    print(f"parameter file with {new.splitlines()[-1] if new else 'no ' + old.split()[0]}: fails")
    if old == "level_err_v 4096":
        # The whole line goes, or its values are cut to ten
        line = next(line for line in UNIT.read_text().splitlines() if line.startswith(old))
        old, new = line, (new + " " + " ".join(["0"] * 10) if new else "")
    params = raw_variant(tmp_path, old, new)
    with pytest.raises(model_run.ModelError, match=message):
        model_run.fixed(binary, params, {}, 0.0, 20, tmp_path)


def level_rows(slope, lift=0.0):
    """Level table of slope V a code, each h1 code's row lifted by lift V a code more."""
    return np.array([(c - 64) * (slope + lift * h) for h in range(32) for c in range(128)])


@pytest.mark.parametrize("h1_code, trim, level", [(0, 64, 64), (5, 70, 90), (31, 60, 10)])
def test_error_threshold_adds_the_level(binary, tmp_path, h1_code, trim, level):
    print(f"error threshold at h1 {h1_code}, trim {trim}, level {level}: trim table plus level table")
    records = params_standin.read_records(UNIT, allow_level=True)[1]
    params = variant(tmp_path, level_err_v=level_rows(5e-3, 0.1e-3))
    result = model_run.fixed(binary, params, {"h1": h1_code, "thr_err": trim, "level": level}, 0.0, 20,
                             tmp_path)
    expected = records["thr_err_v"][h1_code * 128 + trim] + (level - 64) * (5e-3 + 0.1e-3 * h1_code)
    assert result["thr_err_v"] == pytest.approx(expected, abs=1e-9)
    assert result["thr_even_v"] == pytest.approx(0.0, abs=1e-9)


def test_level_not_zero_at_code_64_fails(binary, tmp_path):
    print("level table 1 mV off zero at code 64 of h1 code 7: fails")
    table = level_rows(5e-3)
    table[7 * 128 + 64] = 1e-3
    params = variant(tmp_path, level_err_v=table)
    with pytest.raises(model_run.ModelError, match="h1 code 7, level code 64"):
        model_run.fixed(binary, params, {}, 0.0, 20, tmp_path)


def test_missing_parameter_file_fails(binary, tmp_path):
    print("parameter file that does not exist: fails")
    with pytest.raises(model_run.ModelError, match="cannot be opened"):
        model_run.fixed(binary, tmp_path / "none.txt", {}, 0.0, 20, tmp_path)


@pytest.mark.parametrize("dump, damage", [
    ("waves", lambda lines: lines[:-1]),
    ("waves", lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]),
    ("decisions", lambda lines: lines[:3] + [lines[3] + " 7"] + lines[4:]),
    ("decisions", lambda lines: lines[:3] + [lines[3][:-1] + "2"] + lines[4:]),
    ("words", lambda lines: lines[:4] + [lines[4].rsplit(" ", 2)[0] + " 300 2"] + lines[5:]),
])
def test_garbled_dump_fails(binary, tmp_path, dump, damage):
    print(f"{dump} dump damaged after the run: the reader fails")
    model_run.fixed(binary, UNIT, {}, 0.0, 40, tmp_path)
    path = tmp_path / f"fixed_{dump}.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises((model_run.ModelError, measure.MeasurementError)):
        model_run.read_fixed(tmp_path / "fixed", 40)


def test_centre_phase():
    print("open span on a circle of 16 points: middle of the zero crossings, also across the wrap")
    phases = np.arange(16) * 5.0
    margins = np.array([-3, -1, 1, 3, 5, 3, 1, -1, -3, -5, -5, -5, -5, -5, -5, -5], float)
    assert model_run.centre_phase(phases, margins, 80.0) == pytest.approx(20.0)
    assert model_run.centre_phase(phases, np.roll(margins, 10), 80.0) == pytest.approx(70.0)
    assert model_run.centre_phase(phases, np.roll(margins, 14), 80.0) == pytest.approx(10.0)
    with pytest.raises(model_run.ModelError, match="closed at every phase"):
        model_run.centre_phase(phases, -np.ones(16), 80.0)


def test_sweep_finds_the_centre_of_a_triangle_eye(binary, tmp_path):
    print("one-UI average channel: the eye peaks where the instant meets a bit boundary, 75.83 ps")
    params = variant(tmp_path, channel_taps=np.concatenate([[1 / 32], np.full(15, 1 / 16), [1 / 32]]))
    phase = model_run.sweep_phase(binary, params, {}, tmp_path)
    assert phase == pytest.approx(UI * 1e12 - 7.5, abs=0.5)


def test_training_reports_every_figure(binary, tmp_path):
    print("training on the synthetic file: every figure, a trace, and trained only with a clean check")
    phase = model_run.sweep_phase(binary, SYNTHETIC, {"boost": 8}, tmp_path / "sweep")
    result = model_run.train(binary, SYNTHETIC, phase, tmp_path / "train")
    print(f"trained = {result['trained']}, train_word_clocks = {result['train_word_clocks']}, "
          f"cpu_s = {result['cpu_s']:.1f}")
    trace = result["trace"]
    assert trace["word_clock"][0] == 0 and np.all(np.diff(trace["word_clock"]) >= 0)
    assert result["train_word_clocks"] <= 20000
    assert result["trained"] in (0, 1)
    if result["trained"]:
        assert result["done"] == 1 and result["fail"] == 0
        assert result["check_bits"] == 2048 and result["check_errors"] == 0
        assert result["trim_err"] == result["thr_err"]
        assert 64 < result["level"] < 127


def test_dead_pattern_never_trains(binary, tmp_path):
    print("stuck-at-1 transmitter, 4000 word clocks: not trained")
    result = model_run.train(binary, SYNTHETIC, 40.0, tmp_path, pattern="ones", max_word_clocks=4000)
    assert result["trained"] == 0


def test_statistical_eye_of_the_unit_chain(binary, tmp_path):
    print("unit chain sampled at the bit centres: the 25 ps edges leave the jitter-only width, "
          "1 - 0.02 Qinv(1e-12 127 / 64)")
    result = model_run.fixed(binary, UNIT, {}, CENTRE_PS, model_run.SETTLE_BITS + 280, tmp_path)
    expected = 1 - 0.02 * -ndtri(1e-12 * measure.PRBS7_PERIOD / 64)
    assert model_run.bathtub_ui(result) == pytest.approx(expected, abs=0.005)


# Stand-in parameter files

def thresholds(slope_even, slope_err):
    """A file's two threshold tables: linear through code 64, the error one 5 mV off zero."""
    codes = np.arange(128) - 64
    return {"thr_even_v": np.tile(codes * slope_even, 32), "thr_err_v": np.tile(codes * slope_err + 5e-3, 32)}


def stand_in_file(path, tables, extra=""):
    lines = ["# test file"] + [params_standin.record(name, values) for name, values in tables.items()]
    path.write_text("\n".join(lines) + extra + "\n")
    return path


def test_stand_in_known_answer(tmp_path):
    print("error threshold of 10 mV a code: level reaches 330 mV at codes 0 and 127, the trim is the data one")
    source = stand_in_file(tmp_path / "source.txt", thresholds(2e-3, 10e-3))
    lines, records = params_standin.read_records(params_standin.write(source, tmp_path / "out.txt"), allow_level=True)
    level = records["level_err_v"].reshape(32, 128)
    assert "self-written stand-in" in lines[0]
    assert level[:, 64] == pytest.approx(np.zeros(32))
    assert level[:, 127] == pytest.approx(np.full(32, 0.330))
    assert level[:, 0] == pytest.approx(np.full(32, -0.330))
    assert level[0, 96] == pytest.approx(0.330 * 32 / 63)
    assert level[0, 32] == pytest.approx(-0.330 * 32 / 64)
    assert records["thr_err_v"] == pytest.approx(records["thr_even_v"])


def test_stand_in_model_copy_keeps_the_step(tmp_path):
    print("model test copy: the level is the error threshold less its value at code 64, twice the slope twice the level")
    for slope in (10e-3, 20e-3):
        source = stand_in_file(tmp_path / "source.txt", thresholds(2e-3, slope))
        out = params_standin.write(source, tmp_path / "out.txt", standin=False)
        records = params_standin.read_records(out, allow_level=True)[1]
        assert records["level_err_v"].reshape(32, 128)[3, 90] == pytest.approx(26 * slope)
        assert records["thr_err_v"][64] == pytest.approx(5e-3)


def test_stand_in_falling_table_fails(tmp_path):
    print("an error threshold table that falls through code 64 has the wrong sign: fails")
    source = stand_in_file(tmp_path / "source.txt", thresholds(2e-3, -10e-3))
    with pytest.raises(params_standin.StandinError, match="does not rise"):
        params_standin.write(source, tmp_path / "out.txt")


@pytest.mark.parametrize("extra, message", [("\ncal_leak 2 0.25", "says 2 values"),
                                            ("\ncal_leak 1 0.2x", "garbled"),
                                            ("\nlevel_err_v 1 0", "already holds")])
def test_stand_in_garbled_source_fails(tmp_path, extra, message):
    print(f"source with {extra.strip()!r}: fails")
    source = stand_in_file(tmp_path / "source.txt", thresholds(2e-3, 10e-3), extra)
    with pytest.raises(params_standin.StandinError, match=message):
        params_standin.write(source, tmp_path / "out.txt")


def test_stand_in_unscaled_level(tmp_path):
    print("stand-in without a reach: the level keeps the error threshold's own 10 mV a code")
    source = stand_in_file(tmp_path / "source.txt", thresholds(2e-3, 10e-3))
    out = params_standin.write(source, tmp_path / "out.txt", reach=None)
    lines, records = params_standin.read_records(out, allow_level=True)
    assert "unscaled" in lines[0]
    assert records["level_err_v"].reshape(32, 128)[9, 127] == pytest.approx(0.63)
    assert records["thr_err_v"] == pytest.approx(records["thr_even_v"])
