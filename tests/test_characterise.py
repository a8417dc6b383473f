"""Characterisation measurements and the model parameter file"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import char_decks  # noqa: E402
import char_fit  # noqa: E402
import char_params  # noqa: E402
import characterise  # noqa: E402
import threshold  # noqa: E402
from char_fit import DT, UI  # noqa: E402
from tools import measure, mismatch, spice  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

PS = 1e-12


def one_pole(freq, gain, tau):
    return gain / (1 + 2j * np.pi * freq * tau)


def block_grid():
    return np.arange(char_decks.BLOCK_POINTS) * char_decks.BLOCK_STEP


# AC tables and impulse responses

def test_read_ac_known_columns(tmp_path):
    print("two complex differentials by name")
    path = tmp_path / "ac.txt"
    path.write_text("frequency in_re in_im mid_re mid_im\n0 1 0 0.5 0\n1e9 0.9 -0.1 0.4 -0.3\n")
    freq, data = char_fit.read_ac(path, ["in", "mid"])
    assert np.allclose(freq, [0, 1e9])
    assert data["mid"][1] == pytest.approx(0.4 - 0.3j)


def test_read_ac_missing_part_fails(tmp_path):
    print("a table without the imaginary column")
    path = tmp_path / "ac.txt"
    path.write_text("frequency in_re\n0 1\n1e9 0.9\n")
    with pytest.raises(MeasurementError):
        char_fit.read_ac(path, ["in"])


def test_ratio_rejects_zero_and_length():
    print("zero reference node, unequal lengths")
    assert char_fit.ratio([2.0], [4.0])[0] == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        char_fit.ratio([1.0, 2.0], [1.0, 0.0])
    with pytest.raises(MeasurementError):
        char_fit.ratio([1.0, 2.0], [1.0])


def test_grid_step_from_zero_or_step():
    print("uniform grids pass, a bent one fails")
    assert char_fit.grid_step([0, 2, 4, 6]) == pytest.approx(2)
    assert char_fit.grid_step([2, 4, 6, 8]) == pytest.approx(2)
    with pytest.raises(MeasurementError):
        char_fit.grid_step([0, 2, 4, 7])


def test_impulse_response_of_a_delay():
    print("a 40-sample delay: a 3 GHz tone comes out 40 samples late and whole")
    freq = np.arange(1, 4000) * 25e6
    response = 0.5 * np.exp(-2j * np.pi * freq * 40 * DT)
    taps = char_fit.impulse_response(freq, response, dc=0.5, stop=freq[-1])
    assert np.argmax(taps) == 40
    assert np.sum(taps) == pytest.approx(0.5, rel=1e-9)
    tone = np.sin(2 * np.pi * 3e9 * np.arange(3000) * DT)
    out = char_fit.fir(tone, taps[:200])
    assert np.max(np.abs(out[300:] - 0.5 * tone[260:-40])) < 1e-3
    delay, rest = char_fit.split_delay(taps, threshold=0.05, margin=8)
    assert 28 <= delay <= 32 and np.argmax(rest) == 40 - delay
    with pytest.raises(MeasurementError):
        char_fit.split_delay(np.zeros(10))


def test_impulse_response_needs_dc():
    print("a grid above zero without its DC value")
    freq = np.arange(1, 4000) * 25e6
    with pytest.raises(MeasurementError):
        char_fit.impulse_response(freq, np.ones(freq.size), stop=freq[-1])


def test_causal_length_of_a_decay():
    print("exp(-n/20) settles to 1e-3 near 20 ln 1000 = 138 samples")
    taps = np.concatenate([np.exp(-np.arange(512) / 20), np.zeros(512)])
    length = char_fit.causal_length(taps, 1e-3, step=16)
    assert 128 < length <= 160
    with pytest.raises(MeasurementError):
        char_fit.causal_length(np.concatenate([np.ones(512), np.zeros(512)]), 1e-3)


def test_fit_fir_follows_a_pole():
    print("a 10 ps pole of gain 0.8 as 64 taps, checked at 5 and 20 GHz")
    freq = block_grid()
    taps, error = char_fit.fit_fir(freq, one_pole(freq, 0.8, 10 * PS), 64)
    assert error < 1e-3
    assert np.sum(taps) == pytest.approx(0.8, rel=1e-3)
    for tone in (5e9, 20e9):
        response = np.sum(taps * np.exp(-2j * np.pi * tone * np.arange(64) * DT))
        assert response == pytest.approx(one_pole(tone, 0.8, 10 * PS), rel=2e-3)
    with pytest.raises(MeasurementError):
        char_fit.fit_fir(freq[1:], one_pole(freq[1:], 0.8, 10 * PS), 64)


def test_shortest_fir_grows_with_the_pole():
    print("a slower pole needs more taps")
    freq = block_grid()
    fast, _ = char_fit.shortest_fir(freq, [one_pole(freq, 1.0, 5 * PS)])
    slow, _ = char_fit.shortest_fir(freq, [one_pole(freq, 1.0, 40 * PS)])
    assert len(slow[0]) > len(fast[0])


def test_fit_one_pole_known_answer():
    print("gain 2 and 6 ps recovered, not 1 or -6 ps")
    freq = block_grid()
    gain, tau, error = char_fit.fit_one_pole(freq, one_pole(freq, 2.0, 6 * PS), np.ones(freq.size))
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert tau == pytest.approx(6 * PS, rel=1e-6)
    assert error < 1e-9
    with pytest.raises(MeasurementError):
        char_fit.fit_one_pole(freq, one_pole(freq, 2.0, 6 * PS), np.zeros(freq.size))


def test_nrz_weight_shape():
    print("random NRZ power: the cascade squared under sinc squared, nothing at the bit rate")
    weight = char_fit.nrz_weight([0.0, 6e9, 12e9], [2.0, 1.0, 1.0])
    assert weight[0] == pytest.approx(4.0)
    assert weight[1] == pytest.approx((2 / np.pi) ** 2)
    assert weight[2] == pytest.approx(0.0, abs=1e-30)


# Model replay

def test_one_pole_lags_a_ramp_by_tau():
    print("a ramp through a 7 ps pole comes out 7 ps late")
    count = 400
    ramp = np.arange(count) * DT * 1e9
    out = char_fit.one_pole(ramp, 7 * PS)
    assert ramp[-1] - out[-1] == pytest.approx(7 * PS * 1e9, rel=1e-6)


@pytest.mark.parametrize("decay", [0.1, 0.5, 0.999])
def test_recursion_matches_the_sample_loop(decay):
    print(f"decay {decay}: blocked recursion against the loop over samples, a step against its sum")
    drive = np.random.default_rng(3).standard_normal(200)
    expected = np.zeros(drive.size)
    for index, value in enumerate(drive):
        expected[index] = value + (decay * expected[index - 1] if index else 0.0)
    assert char_fit.recursion(drive, decay) == pytest.approx(expected, rel=1e-9, abs=1e-12)
    steps = char_fit.recursion(np.ones(130), decay)
    assert steps == pytest.approx((1 - decay ** np.arange(1, 131)) / (1 - decay), rel=1e-9)
    assert char_fit.recursion(np.ones(3), decay, block=2) == pytest.approx([1, 1 + decay, 1 + decay + decay ** 2])


def linear_values(**changes):
    """Compression values that leave every block linear, with changes."""
    values = {"ctle1_vsat": np.full(16, 1e3), "ctle2_vsat": np.full(16, 1e3), "ctle1_degen_gain": 0.0,
              "ctle2_degen_gain": 0.0, "ctle1_degen_tau": np.zeros(16), "ctle2_degen_tau": np.zeros(16),
              "summer_vsat": np.array([1e3, 1e3]), "kickback_share": np.zeros(2), "kickback_delay": 0.0,
              "kickback_width": 20 * PS}
    values.update(changes)
    return values


def test_front_end_passes_and_compresses():
    print("unit taps pass the source; vsat bounds each summer")
    count = 200
    unit = np.zeros(4)
    unit[0] = 1.0
    model = {"channel_delay": 3, "channel_taps": unit, "term_taps": unit,
             "ctle1_taps": np.tile(unit, (16, 1)), "ctle2_taps": np.tile(unit, (16, 1)),
             "summer_gain": 2.0, "summer_tau": 0.0}
    source = np.full(count, 0.1)
    waves = char_fit.front_end(source, model, np.zeros(count, dtype=int))
    assert waves["ctle"][2] == 0.0 and waves["ctle"][3] == pytest.approx(0.1, rel=1e-12)
    assert waves["sum"][-1] == pytest.approx(0.2, rel=1e-12)
    squeezed = char_fit.front_end(source, model, np.zeros(count, dtype=int),
                                  linear_values(summer_vsat=np.array([0.05, 0.08])))
    assert squeezed["sume"][-1] == pytest.approx(0.05 * np.tanh(4.0), rel=1e-6)
    assert squeezed["sumo"][-1] == pytest.approx(0.08 * np.tanh(2.5), rel=1e-6)


def test_degenerated_pair_is_linear_for_small_signals():
    print("a 1 uV input passes unchanged whatever the loop gain and pole; a step settles where "
          "u + g vsat tanh(u / vsat) = x")
    wave = 1e-6 * np.sin(np.arange(300) / 7)
    for gain, decay in ((0.0, 0.0), (3.0, 0.0), (3.0, 0.9)):
        assert char_fit.degenerated_pair(wave, 0.2, gain, decay) == pytest.approx(wave, abs=1e-12)
    step = np.full(400, 0.8)
    drive = char_fit.degenerated_pair(step, 0.2, 3.0, 0.9)
    inner = optimize.brentq(lambda u: u + 3.0 * 0.2 * np.tanh(u / 0.2) - 0.8, 0.0, 0.8)
    assert drive[-1] == pytest.approx(4.0 * 0.2 * np.tanh(inner / 0.2), rel=1e-9)

    # The boost capacitor charges from zero, so the drive starts at the bare pair's limit and rises
    assert drive[0] == pytest.approx(0.2 * np.tanh(0.8 / 0.2) + 0.1 * 3.0 * 0.2 * np.tanh(0.8 / 0.2), rel=0.05)
    assert np.all(np.diff(drive) > -1e-12) and drive[0] < 0.5 * drive[-1]
    assert char_fit.degenerated_pair(-step, 0.2, 3.0, 0.9) == pytest.approx(-drive, abs=1e-12)


def test_degenerated_pair_rejects_nan():
    print("a NaN input never settles and fails")
    with pytest.raises(char_fit.FitError):
        char_fit.degenerated_pair(np.array([0.1, np.nan]), 0.2, 3.0, 0.5)


def test_kickback_dips_after_each_crossing():
    print("sin^2 over 20 ps from 2 ps after each crossing, nothing elsewhere")
    crossings = np.array([10 * DT, 42 * DT])
    bump = char_fit.kickback_bump(80, crossings, 2 * PS, 20 * PS)
    time = np.arange(80) * DT
    peak = crossings[0] + 12 * PS
    assert bump[int(round(peak / DT))] == pytest.approx(np.sin(np.pi * (round(peak / DT) * DT - 12 * PS - 10 * DT
                                                                        + 10 * PS) / (20 * PS)) ** 2)
    assert np.all(bump[time <= crossings[0] + 2 * PS] == 0) and np.all(bump[(time > 36 * DT) & (time < 42 * DT)] == 0)
    assert bump[:40] == pytest.approx(bump[32:72])
    assert np.max(bump) <= 1.0 and np.max(bump) > 0.9


def test_fir_switched_follows_the_code():
    print("taps follow the code of each output sample")
    signal = np.ones(10)
    taps = np.zeros((16, 1))
    taps[2, 0], taps[5, 0] = 2.0, -1.0
    codes = np.array([2] * 5 + [5] * 5)
    assert np.allclose(char_fit.fir_switched(signal, taps, codes), [2] * 5 + [-1] * 5)


def test_sample_pwl_and_grid():
    print("PWL on the model grid, and a run too short for the grid")
    values = char_fit.sample_pwl([(0, 0), (16 * DT, 1.0)], 33)
    assert values[8] == pytest.approx(0.5) and values[32] == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        char_fit.on_grid([0, DT], [0, 1], 10)


def synthetic_model():
    taps = np.array([0.5, 0.3, 0.2])
    return {"channel_delay": 5, "channel_taps": np.array([0.2, 0.4, 0.2]), "term_taps": np.array([1.0]),
            "ctle1_taps": np.tile(taps, (16, 1)), "ctle2_taps": np.tile([1.2, -0.2, 0.0], (16, 1)),
            "summer_gain": 1.9, "summer_tau": 6 * PS}


SYNTHETIC = {"ctle1_vsat": np.full(16, 0.12), "ctle2_vsat": np.full(16, 0.1), "ctle1_degen_gain": 1.5,
             "ctle2_degen_gain": 2.0, "ctle1_degen_tau": 12 * PS * np.arange(16),
             "ctle2_degen_tau": 9 * PS * np.arange(16), "kickback_share": np.array([0.08, 0.05]),
             "kickback_delay": -3 * PS, "kickback_width": 25 * PS}


def fit_synthetic(seed, summer_vsat, code=6):
    """Fit the compression to the model's own waves; returns the fitted values and the sume misfit."""
    model = synthetic_model()
    bits = np.random.default_rng(seed).integers(0, 2, 60)
    source = np.repeat(2.0 * bits - 1, 16)
    codes = np.full(source.size, code)
    truth_values = {**SYNTHETIC, "summer_vsat": np.array(summer_vsat)}
    clocks = {"even": np.arange(2, 60, 2) * UI + 7 * PS, "odd": np.arange(3, 60, 2) * UI + 7 * PS}
    truth = char_fit.front_end(source, model, codes, truth_values, clocks=clocks)
    reference = {name: truth[name] for name in ("mid", "ctle", "sume", "sumo")}
    window = np.arange(source.size) > 20
    values, waves = char_fit.fit_compression(source, model, codes, [window], reference,
                                             {code: 0 for code in range(16)}, clocks)
    return values, char_fit.relative_rms(reference["sume"][window], waves["sum"][window])


def test_fit_compression_recovers_the_values():
    print("pair levels 0.12 and 0.1 V, loop gains 1.5 and 2, boost poles, summers 0.35 and 0.3 V and "
          "their kickback recovered from the model's own waves")
    values, error = fit_synthetic(1, [0.35, 0.3])
    assert values["ctle1_vsat"][0] == pytest.approx(0.12, rel=0.02)
    assert values["ctle2_vsat"][7] == pytest.approx(0.1, rel=0.02)
    assert values["ctle1_degen_gain"] == pytest.approx(1.5, rel=0.05)
    assert values["ctle2_degen_gain"] == pytest.approx(2.0, rel=0.05)
    assert values["ctle1_degen_tau"][6] == pytest.approx(72 * PS, rel=0.05)
    assert values["summer_vsat"] == pytest.approx([0.35, 0.3], rel=0.02)
    assert values["kickback_share"] == pytest.approx([0.08, 0.05], abs=0.005)
    assert values["kickback_delay"] == pytest.approx(-3 * PS, abs=1 * PS)
    assert values["kickback_width"] == pytest.approx(25 * PS, rel=0.05)
    assert error < 1e-3


def test_fit_compression_bounds_a_linear_stage():
    print("a summer that does not compress: its vsat stops at the 100 V bound instead of running off")
    values, _ = fit_synthetic(2, [1e9, 1e9])
    assert char_fit.VSAT_LIMITS == (1e-3, 100.0)
    assert np.all(values["summer_vsat"] > 5.0) and np.all(values["summer_vsat"] <= 100.0 * (1 + 1e-9))
    assert values["ctle1_vsat"][0] == pytest.approx(0.12, rel=0.02)


def test_interpolate_codes():
    print("between two codes, flat beyond, codes must rise")
    values = char_fit.interpolate_codes([3, 11], [1.0, 3.0])
    assert values[3] == 1.0 and values[7] == pytest.approx(2.0) and values[15] == 3.0 and values[0] == 1.0
    with pytest.raises(MeasurementError):
        char_fit.interpolate_codes([11, 3], [1.0, 3.0])


# Fit errors and eyes

def test_relative_rms_known_and_bad():
    print("10 % error, a zero reference, unequal lengths")
    reference = np.sin(np.linspace(0, 10, 500))
    assert char_fit.relative_rms(reference, 1.1 * reference) == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        char_fit.relative_rms(np.zeros(5), np.ones(5))
    with pytest.raises(MeasurementError):
        char_fit.relative_rms(np.ones(5), np.ones(4))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    print("the larger error wins whichever comes first")
    errors = {order[0]: 0.05 if order[0] == "a" else 0.12, order[1]: 0.05 if order[1] == "a" else 0.12}
    assert char_fit.worst(errors) == ("b", 0.12)


def test_inner_eye_and_labels():
    print("ones at 0.2 and 0.1, zeros at -0.15: eye 0.25")
    assert char_fit.inner_eye([0.2, -0.15, 0.1, -0.3], [1, 0, 1, 0]) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        char_fit.inner_eye([0.2, 0.1], [1, 1])
    index, valid, labels = char_fit.bit_labels([2 * UI + 30 * PS + 3 * UI], [0, 1, 0, 1, 1], 2 * UI, 30 * PS)
    assert index[0] == 3 and valid[0] and labels[0] == 1


def test_eye_error_uses_the_floor():
    print("a nearly shut eye is compared against the floor")
    assert char_fit.eye_error(0.11, 0.10, 0.05) == pytest.approx(0.1)
    assert char_fit.eye_error(0.03, 0.01, 0.1) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        char_fit.eye_error(0.1, 0.1, 0.0)


# Timing

def test_delays_after_edges():
    print("events 20 and 25 ps after edges, one before the first edge")
    edges = np.array([100, 266, 433]) * PS
    delays, owner = char_fit.delays_after(edges, np.array([50, 120, 291]) * PS)
    assert np.allclose(delays, [20 * PS, 25 * PS]) and list(owner) == [0, 1]
    with pytest.raises(MeasurementError):
        char_fit.delays_after(edges, np.array([10]) * PS)


def test_flip_time_and_bad_orders():
    print("ones up to 6 ps, zeros from 8 ps: 7 ps")
    times = np.arange(-4, 16, 2) * PS
    decisions = (times <= 6 * PS).astype(int)
    assert char_fit.flip_time(times, decisions) == pytest.approx(7 * PS)
    with pytest.raises(MeasurementError):
        char_fit.flip_time(times, 1 - decisions)
    broken = decisions.copy()
    broken[-1] = 1
    with pytest.raises(MeasurementError):
        char_fit.flip_time(times, broken)


@pytest.mark.parametrize("size", [0.2, -0.2])
def test_fit_tap_tau_known(size):
    print(f"3 ps tap behind a 6 ps output pole, step {size} V")
    time = np.arange(-20, 80, 0.25) * PS
    wave = 0.1 + size * char_fit.two_pole_step(time - 10 * PS, 3 * PS, 6 * PS)
    tau, fitted, error = char_fit.fit_tap_tau(time, wave, 10 * PS, 6 * PS, 45 * PS)
    assert tau == pytest.approx(3 * PS, rel=0.02)
    assert fitted == pytest.approx(size, rel=0.01)
    assert error < 1e-3
    with pytest.raises(MeasurementError):
        char_fit.fit_tap_tau(time, np.full(time.size, 0.1), 10 * PS, 6 * PS, 45 * PS)


def test_fit_settling_known():
    print("2 ns settling from 0 to 30 mV")
    time = np.linspace(0, 8e-9, 800)
    wave = np.where(time > 1e-9, 0.03 * (1 - np.exp(-(time - 1e-9) / 2e-9)), 0.0)
    tau, final, error = char_fit.fit_settling(time, wave, 1e-9, 8e-9)
    assert tau == pytest.approx(2e-9, rel=0.01) and final == pytest.approx(0.03, rel=0.01)
    with pytest.raises(MeasurementError):
        char_fit.fit_settling(time, wave, 9e-9, 10e-9)


def test_clock_delays_known():
    print("cke 17 ps and cko 15 ps after their bench edges")
    phase = 30 * PS
    time = np.arange(0, 1.2e-9, 0.5 * PS)

    def clock(first):
        edges = first + np.arange(8) * 2 * UI
        level = np.zeros(time.size)
        for edge in edges:
            level = np.where((time > edge - 5 * PS) & (time < edge + UI - 5 * PS),
                             np.clip((time - edge + 5 * PS) / (10 * PS), 0, 1), level)
        return 0.7 * level

    data = {"time": time, "v(cke)": clock(phase + 7.5 * PS + 17 * PS),
            "v(cko)": clock(phase + UI + 7.5 * PS + 15 * PS)}
    delays = characterise.clock_delays(data, phase, 0.7)
    assert delays["cke"] == pytest.approx(17 * PS, abs=0.05 * PS)
    assert delays["cko"] == pytest.approx(15 * PS, abs=0.05 * PS)
    data["v(cko)"] = np.zeros(time.size)
    with pytest.raises(MeasurementError):
        characterise.clock_delays(data, phase, 0.7)


# Cal leak

def test_leak_share_known_and_signed():
    print("a third of the reference leaks, then minus a third")
    freq = block_grid()
    reference = one_pole(freq, 1.5, 8 * PS)
    weight = np.ones(freq.size)
    share, misfit = char_fit.leak_share(freq, reference / 3, reference, weight)
    assert share == pytest.approx(1 / 3) and misfit < 1e-9
    assert char_fit.leak_share(freq, -reference / 3, reference, weight)[0] == pytest.approx(-1 / 3)
    with pytest.raises(MeasurementError):
        char_fit.leak_share(freq, reference, np.zeros(freq.size), weight)


# Deck pieces

def test_code_schedule_edges():
    print("code 3 to 6 at 1 ns: bit 0 falls, bit 2 rises, bits 1 and 3 stay")
    lines = char_decks.code_schedule("b", 4, [(0.0, 3), (1e-9, 6)], 0.7)
    assert lines[0] == "Vb0 b0 0 PWL(0.000000e+00 0.7000 1.000000e-09 0.7000 1.020000e-09 0.0000)"
    assert lines[1].endswith("PWL(0.000000e+00 0.7000)")
    assert lines[2].endswith("PWL(0.000000e+00 0.0000 1.000000e-09 0.0000 1.020000e-09 0.7000)")
    assert lines[3].endswith("PWL(0.000000e+00 0.0000)")
    with pytest.raises(char_decks.DeckError):
        char_decks.code_schedule("b", 4, [(1e-9, 3)], 0.7)
    with pytest.raises(char_decks.DeckError):
        char_decks.code_schedule("b", 4, [(0.0, 16)], 0.7)


def pulse_times(line):
    """Delay, edges, width and period of a PULSE source line, as floats."""
    words = line.split("PULSE(")[1].rstrip(")").split()
    return [float(word) for word in words[2:7]]


def test_bench_clocks_share_their_edges():
    print("every ck_n edge falls on a ck_p edge to the last bit, ck_n one UI behind")
    lines = char_decks.bench_clocks(4.341666666666667e-11)
    delay_p, rise, fall, width, period = pulse_times(lines[3])
    delay_n, *rest_n = pulse_times(lines[4])
    assert rest_n == [rise, fall, width, period]
    assert period == 2 * UI and rise == fall == 15e-12 and width == pytest.approx(UI - 15e-12)
    assert delay_n - delay_p == pytest.approx(UI, rel=1e-12)

    # ngspice merges breakpoints closer than 1e-10 of the step ceiling, 3e-22 s at 3 ps
    def apart(delay_p, delay_n, width, period):
        return max(max(abs(delay_n + cycle * period + rise + width - (delay_p + (cycle + 1) * period)),
                       abs(delay_p + cycle * period + rise + width - (delay_n + cycle * period)))
                   for cycle in range(40))

    assert apart(delay_p, delay_n, width, period) < 3e-22
    rounded = [float(f"{value:.6e}") for value in (delay_p, delay_n, width, period)]
    assert apart(*rounded) > 1e-18
    assert "{vdd}" in lines[3] and lines[5] == "Rck_p cks_p ck_p 50"


def test_nodesets_leave_out_loads_where_asked():
    print("loads get guesses only where asked; a prefix map renames")
    seed = {"boost2": 0.7, "mid_p": 0.45, "xdfe.xslc_even.tail": 0.5, "xdiv.n1": 0.3,
            "ck3": 0.7, "xdmx_odd.n2": 0.1}
    with_loads = char_decks.nodesets(seed)
    assert with_loads[1:-1] == [".nodeset v(boost2)=0.7", ".nodeset v(mid_p)=0.45",
                                ".nodeset v(xdfe.xslc_even.tail)=0.5", ".nodeset v(xdiv.n1)=0.3",
                                ".nodeset v(ck3)=0.7", ".nodeset v(xdmx_odd.n2)=0.1"]
    without = char_decks.nodesets(seed, {"xdfe.": ""}, loads=False)
    assert without[1:-1] == [".nodeset v(boost2)=0.7", ".nodeset v(mid_p)=0.45", ".nodeset v(xslc_even.tail)=0.5"]


def test_seed_deck_is_the_transient_decks_at_rest(tmp_path):
    print("the seed deck: clock buffer and decision loads, clocks low, thresholds at 64, no decision forced")
    text = char_decks.seed_deck(tmp_path / "h.sp", tmp_path / "n.sp", 0.7, "seed.txt")
    lines = text.splitlines()
    for line in ("Vck_p cks_p 0 0", "Vck_n cks_n 0 0", "Xckbuf ck_p ck_n cke cko ckdiv vdd 0 rx_ckbuf",
                 "Xret_even d_even cko r_even vdd 0 rx_retime", "Xdmx_odd d_odd ck3 s_odd0 s_odd1 vdd 0 rx_dmx2",
                 "Vtre6 tre6 0 {vdd}", "Vtre0 tre0 0 0", "Vlvl6 lvl6 0 {vdd}"):
        assert line in lines
    assert decision_sources(lines) == []
    assert "print all > seed.txt" in text


# Decisions held by the slicers

def decision_sources(lines):
    """Sources and resistors that touch a decision net."""
    nets = {"d_even", "d_odd", "d_err", "qe_n", "qo_n", "qx_n"}
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() not in "VBEIGR":
            continue
        if any(word.split(".")[-1] in nets or word.split(".")[-1].rsplit("_", 1)[0] in nets for word in words[1:3]):
            found.append(line)
    return found


def test_decision_source_finder_sees_the_old_holds():
    print("the finder flags a source on a decision net, plain or in a copy")
    assert decision_sources(["Vhold_even d_even 0 0", "Bhold xdfe.qe_n 0 V=0.7", "Vx d_odd_low 0 0"]) != []
    assert len(decision_sources(["Vhold_even d_even 0 0", "Bhold xdfe.qe_n 0 V=0.7", "Vx d_odd_low 0 0"])) == 3
    assert decision_sources(["Vtre0 tre0 0 0", "Xret_even d_even cko r_even vdd 0 rx_retime"]) == []


def held_guess():
    return {"vdd": 0.7, "nbias_low": 0.37, "nbias_high": 0.38, "xdfe_low.xsum_even.calb": 0.7,
            "xdfe_low.qe_n": 0.7, "d_even_low": 0.0, "xdfe_high.qe_n": 0.0, "xbias_low.n1": 0.2}


def test_single_copy_takes_the_low_copy():
    print("the low copy's guesses under the single-copy names, the high copy's left out")
    found = char_decks.single_copy(held_guess())
    assert found == {"vdd": 0.7, "nbias": 0.37, "xdfe.xsum_even.calb": 0.7, "xdfe.qe_n": 0.7, "d_even": 0.0,
                     "xbias.n1": 0.2}
    assert char_decks.cal_guess(found)["xdfe.xsum_even.calb"] == 0.0
    assert char_decks.cal_guess(found)["xdfe.qe_n"] == 0.7


def test_single_copy_decks_hold_the_low_state(tmp_path):
    print("AC, cal and channel decks: clocks high, the end codes, no decision forced, swings written")
    header, netlist = tmp_path / "h.sp", tmp_path / "n.sp"
    decks = {"ac_codes": char_decks.ac_codes_deck(header, netlist, held_guess(), 0.7),
             "ac_cal": char_decks.ac_cal_deck(header, netlist, held_guess(), 0.7, 8),
             "ac_channel": char_decks.ac_channel_deck(header, netlist, held_guess(), 8)}
    assert char_decks.held_thresholds() == (127, 0, 127)
    for name, text in decks.items():
        lines = text.splitlines()
        assert decision_sources(lines) == [], name
        assert "Vcke cke 0 {vdd}" in lines and "Vcko cko 0 {vdd}" in lines, name
        assert "Vtre0 tre0 0 {vdd}" in lines and "Vtro6 tro6 0 0" in lines and "Vtrx3 trx3 0 {vdd}" in lines, name
        assert "let q_odd = v(d_odd) - v(xdfe.qo_n)" in text, name
        assert ".nodeset v(nbias)=0.37" in lines, name
    assert "Vcal cal 0 {vdd}" in decks["ac_cal"] and ".nodeset v(xdfe.xsum_even.calb)=0" in decks["ac_cal"]
    assert "Vcal cal 0 0" in decks["ac_codes"] and ".nodeset v(xdfe.xsum_even.calb)=0.7" in decks["ac_codes"]


def test_held_and_h1_decks_hold_both_states(tmp_path):
    print("held and h1 decks: two copies held opposite by their end codes, cal swept, no decision forced")
    header, netlist = tmp_path / "h.sp", tmp_path / "n.sp"
    held = char_decks.held_deck(header, netlist, "held.raw")
    h1 = char_decks.h1_deck(header, netlist, held_guess(), 0.7)
    for text in (held, h1):
        lines = text.splitlines()
        assert decision_sources(lines) == []
        assert sum(line.startswith("Xdfe_") for line in lines) == 2
    assert "Vclock clock 0 PWL(" in held and "write held.raw" in held
    assert "Vclock clock 0 {vdd}" in h1
    assert f"dc vcal 0 0.7 {0.7 / char_decks.CAL_POINTS:.17g}" in h1
    for vdd in (0.665, 0.7, 0.735):
        line = next(line for line in char_decks.h1_deck(header, netlist, {}, vdd).splitlines()
                    if line.startswith("dc vcal"))
        stop, step = float(line.split()[3]), float(line.split()[4])
        assert stop == vdd and abs(round(stop / step) * step - vdd) < 1e-12
    assert "wrdata offset.txt " + " ".join(char_decks.offset_columns()) in h1
    assert "wrdata h1.txt " + " ".join(char_decks.h1_columns()) in h1
    assert h1.index("dc vcal") < h1.index("dc vstep")


def write_swings(path, rows):
    Path(path).write_text("".join(f"{label} " + " ".join(f"{value:.6f}" for value in values) + "\n"
                                  for label, values in rows))


def test_read_swings_with_the_state_signs(tmp_path):
    print("low state: even and error at 0, odd at 1; the smallest signed swing, either row order")
    path = tmp_path / "held.txt"
    for rows in ([("0", (-0.69, 0.70, -0.70)), ("1", (-0.70, 0.66, -0.70))],
                 [("1", (-0.70, 0.66, -0.70)), ("0", (-0.69, 0.70, -0.70))]):
        write_swings(path, rows)
        assert char_decks.read_swings(path, ["low", "low"]) == pytest.approx(0.66)
    write_swings(path, [("low", (-0.69, 0.70, -0.70)), ("high", (0.70, -0.68, 0.70))])
    assert char_decks.read_swings(path, ["low", "high"]) == pytest.approx(0.68)
    assert char_decks.read_swings(path, ["low", "low"]) == pytest.approx(-0.70)


def test_read_swings_refuses_bad_files(tmp_path):
    print("a missing file, a short row, a garbled value or a missing operating point fails")
    path = tmp_path / "held.txt"
    with pytest.raises(char_decks.DeckError):
        char_decks.read_swings(path, ["low"])
    for text in ("op -0.7 0.7\n", "op -0.7 0.7 x\n", "op -0.7 0.7 -0.7\n"):
        path.write_text(text)
        with pytest.raises(char_decks.DeckError):
            char_decks.read_swings(path, ["low", "low"])


def write_offsets(path, sweep, low, high, swing=0.7):
    header = ["v-sweep"] + char_decks.offset_columns()
    lines = [" ".join(header)]
    for point in sweep:
        values = [point] + list(low) + list(high)
        for name, held in char_decks.HELD.items():
            values += [(2 * held[kind] - 1) * swing for kind in char_decks.SLICERS]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def test_offsets_are_the_mean_of_the_states_at_cal_asserted(tmp_path):
    print("offsets at the last point of the cal sweep, the mean over both held states")
    path = tmp_path / "offset.txt"
    write_offsets(path, np.linspace(0, 0.7, 9), (-0.016, 0.006, 0.0062), (-0.018, 0.004, 0.0062))
    summers, ctle, swing = characterise.read_offsets(path, 0.7)
    assert summers == {"even": pytest.approx(-0.017), "odd": pytest.approx(0.005)}
    assert ctle == pytest.approx(0.0062)
    assert swing == pytest.approx(0.7)


def test_offsets_refuse_a_sweep_short_of_cal(tmp_path):
    print("a cal sweep that stops before vdd, or a missing file, fails")
    path = tmp_path / "offset.txt"
    write_offsets(path, np.linspace(0, 0.6, 8), (0, 0, 0), (0, 0, 0))
    with pytest.raises(measure.MeasurementError):
        characterise.read_offsets(path, 0.7)
    with pytest.raises(measure.MeasurementError):
        characterise.read_offsets(tmp_path / "none.txt", 0.7)


def test_aperture_deck_merges_close_breakpoints(tmp_path):
    print("the aperture deck merges breakpoints under 0.1 ps apart, and its DAC starts from the seed")
    seed = {"xdfe.xthdac_even.n3": 0.2, "xdfe.the_p": 0.41, "xdfe.the_n": 0.39, "xdfe.xslc_even.tail": 0.5}
    text = char_decks.aperture_deck(tmp_path / "h.sp", tmp_path / "n.sp", seed, {"xslc_even": ""},
                                    [(0.0, 0.0), (1e-11, 0.7)], [1e-11, 2e-11], 0.05, 0.5, 5e-11, "a.txt")
    lines = text.splitlines()
    assert ".option minbreak=1e-13" in lines
    assert lines.index(".option minbreak=1e-13") < lines.index(".tran 5.000e-13 5.000000e-11 0 1.000e-12")
    assert ".nodeset v(xdac.n3)=0.2" in lines and ".nodeset v(th_p)=0.41" in lines
    assert ".nodeset v(xslc1.tail)=0.5" in lines


def test_dac_seed_names_the_aperture_dac():
    print("the even DAC's nodes and outputs from the seed, renamed; other nodes left out")
    seed = {"xdfe.xthdac_even.n3": 0.2, "xdfe.the_p": 0.41, "xdfe.the_n": 0.39, "xdfe.xthdac_err.n3": 0.9,
            "xdfe.tho_p": 0.5}
    assert char_decks.dac_seed(seed) == {"xdac.n3": 0.2, "th_p": 0.41, "th_n": 0.39}


def thevenin_source(line):
    """Times and volts of a pwl(time, ...) B source line."""
    numbers = [float(word) for word in line.split("pwl(time,")[1].rstrip(")").split(",")]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_thevenin_pads_carry_the_open_voltage():
    print("transmitter at rest behind its own impedance, each pad's source in series with the channel")
    times = np.array([0.0, 1e-12, 2e-12, 5e-12])
    lines = char_decks.thevenin_pads({"p": (times, [0.0, 0.01, 0.03, -0.02]), "n": (times, [0.0, -0.01, -0.03, 0.02])})
    assert "Vtx_p txs_p 0 DC 0.4" in lines and "Rtx_n txs_n tx_n 50.0" in lines and "Ctx_p tx_p 0 1.5e-13" in lines
    assert "Xchannel tx_p tx_n open_p open_n channel" in lines
    source = [line for line in lines if line.startswith("Bopen_p pad_p open_p V = pwl(time,")]
    assert len(source) == 1
    found_times, found_volts = thevenin_source(source[0])
    assert found_times == pytest.approx(times) and found_volts == pytest.approx([0.0, 0.01, 0.03, -0.02])
    for bad in ((times[::-1], [0.0] * 4), (times + 1e-12, [0.0] * 4), (times, [0.0] * 3), (times[:1], [0.0])):
        with pytest.raises(char_decks.DeckError):
            char_decks.thevenin_pads({"p": bad, "n": (times, [0.0] * 4)})


def test_dfe_parameters(tmp_path):
    print("instance words from a parent")
    dfe = tmp_path / "dfe.sp"
    whole = ("* dfe\n.subckt rx_dfe a b\n"
             + "".join(f"X{name} a b rx_x\n" for name in ("sum_even", "sum_odd", "h1dac", "slc_even", "slc_odd",
                                                             "thdac_even", "thdac_odd", "thdac_err"))
             + "Xslc_err a b\n+ rx_slicer_lv level_fingers=2 $ reach\n"
             + "Xlvdac_err a b rx_thdac pull_up=85.7k pull_down=1.8meg $ level\n.ends\n")
    dfe.write_text(whole)
    params = char_decks.dfe_parameters(dfe)
    assert params["xslc_err"] == "level_fingers=2" and params["xslc_even"] == ""
    assert params["xlvdac_err"] == "pull_up=85.7k pull_down=1.8meg"
    for missing in ("Xsum_even", "Xlvdac_err", "Xthdac_err"):
        dfe.write_text("".join(line + "\n" for line in whole.splitlines() if not line.startswith(missing)))
        with pytest.raises(char_decks.DeckError):
            char_decks.dfe_parameters(dfe)


def test_read_seed_known_and_short(tmp_path):
    print("node voltages without branches or internal nodes")
    path = tmp_path / "seed.txt"
    path.write_text("".join(f"n{index} = {index / 10:.3e}\n" for index in range(25))
                    + "vdd#branch = -1e-3\nxdfe.tail = 1.5e-01\n")
    seed = char_decks.read_seed(path)
    assert seed["n3"] == pytest.approx(0.3) and seed["xdfe.tail"] == pytest.approx(0.15)
    assert "vdd#branch" not in seed
    path.write_text("n0 = 0.1\n")
    with pytest.raises(char_decks.DeckError):
        char_decks.read_seed(path)


# Pass and fail

def test_check_raises_on_a_poor_fit():
    print("an 11 % compression error fails, 9 % passes")
    pulse = {"pad": 0.01, "in": 0.01, "mid": 0.02, "ctle": 0.02}
    characterise.check({"worst": ("sume_code10", 0.09)}, pulse)
    with pytest.raises(characterise.CharacterisationError):
        characterise.check({"worst": ("sume_code10", 0.11)}, pulse)
    with pytest.raises(characterise.CharacterisationError):
        characterise.check({"worst": ("sume_code10", 0.05)}, {**pulse, "ctle": 0.2})


# Parameter file

def records(taps=4):
    values = {name: np.linspace(0.1, 0.2, count) if count else None for name, count in char_params.RECORDS.items()}
    values.update({"samples_per_ui": 16, "ui_s": UI, "channel_delay_samples": 239, "channel_taps": [0.1, 0.2, 0.05],
                   "term_taps": [0.3, 0.6, 0.1], "ctle_taps_per_code": taps,
                   "ctle1_taps": np.arange(16 * taps) / 100, "ctle2_taps": -np.arange(16 * taps) / 100})
    return values


def test_parameter_file_round_trip(tmp_path):
    print("write then read: every record and count comes back")
    path = char_params.write(tmp_path / "p.txt", records(), ["written by a test", "second line"])
    text = path.read_text()
    assert text.startswith("# written by a test\n")
    assert "ui_s 1 8.33333e-11\n" in text
    back = char_params.read(path)
    assert set(back) == set(char_params.RECORDS)
    assert back["channel_delay_samples"][0] == 239
    assert back["ctle2_taps"].size == 64 and back["thr_err_v"].size == 4096
    assert back["h1_odd_v"][-1] == pytest.approx(0.2)


def test_writer_refuses_missing_and_bad_records(tmp_path):
    print("a missing record, an unknown one, a wrong count, a NaN")
    for change in ({"drop": "cal_leak"}, {"add": "gain_db"}, {"set": ("ctle1_vsat", np.ones(15))},
                   {"set": ("summer_tau_s", float("nan"))}, {"set": ("ctle_taps_per_code", 5)}):
        values = records()
        if "drop" in change:
            values.pop(change["drop"])
        if "add" in change:
            values[change["add"]] = 1.0
        if "set" in change:
            values[change["set"][0]] = change["set"][1]
        with pytest.raises(char_params.ParameterError):
            char_params.write(tmp_path / "p.txt", values, ["test"])


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cal_leak")),
    lambda text: text.replace("summer_gain 1 ", "summer_gain 2 "),
    lambda text: text.replace("summer_vsat 2 ", "summer_vsat 2 x"),
    lambda text: text + "cal_leak 1 0.1\n",
    lambda text: text + "unknown_record 1 0.1\n",
    lambda text: text.replace("aperture_s 1 ", "aperture_s one "),
])
def test_reader_refuses_garbled_files(tmp_path, edit):
    print("missing, miscounted, garbled, repeated and unknown records")
    path = char_params.write(tmp_path / "p.txt", records(), ["test"])
    path.write_text(edit(path.read_text()))
    with pytest.raises(char_params.ParameterError):
        char_params.read(path)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(char_params.ParameterError):
        char_params.read(tmp_path / "none.txt")


# Mismatch in the decks

@pytest.mark.parametrize("name", ["seed", "held", "h1", "ac_codes", "ac_cal", "ac_channel", "compression",
                                  "dfe", "thdac", "pulse", "aperture"])
def test_every_deck_maps_onto_lane_devices(tmp_path, name):
    print(f"{name}: every prefix of its mapping holds devices of the lane's draw")
    texts = [(spice.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in spice.LEAVES + spice.PARENTS]
    values = mismatch.draw(characterise.lane_deck.LANE_MISMATCH_SEED, mismatch.devices("rx_lane", texts), 0.027)
    lines = mismatch.alter_lines(values, characterise.deck_mapping(name))
    assert len(lines) > 10


def test_unknown_deck_has_no_mapping():
    with pytest.raises(characterise.CharacterisationError):
        characterise.deck_mapping("lane")


def test_model_carries_each_summer_offset():
    print("the model's summer offsets are the measured ones, each on its own summer")
    offsets = characterise.model_summer_offsets({"summer_offset": {"even": 0.012, "odd": -0.005},
                                                 "ctle_offset": 0.002})
    assert offsets == {"ctle": 0.002, "even": 0.012, "odd": -0.005}


def test_summer_offsets_compress_with_the_signal():
    print("offsets at rest: CTLE offset times the gain plus the summer's own, squeezed by its vsat")
    count = 400
    model = {"channel_delay": 0, "channel_taps": np.array([1.0]), "term_taps": np.array([1.0]),
             "ctle1_taps": np.ones((16, 1)), "ctle2_taps": np.ones((16, 1)), "summer_gain": 2.0,
             "summer_tau": 1e-12}
    source = np.zeros(count)
    offsets = {"ctle": 0.003, "even": 0.010, "odd": -0.020}
    linear = char_fit.front_end(source, model, np.zeros(count, dtype=int), offsets=offsets)
    assert linear["ctle"][-1] == pytest.approx(0.003)
    assert linear["sume"][-1] == pytest.approx(0.016, rel=1e-4)
    assert linear["sumo"][-1] == pytest.approx(-0.014, rel=1e-4)
    squeezed = char_fit.front_end(source, model, np.zeros(count, dtype=int),
                                  linear_values(summer_vsat=np.array([0.01, 0.01])), offsets=offsets)
    assert squeezed["sume"][-1] == pytest.approx(0.01 * np.tanh(1.6), rel=1e-4)
    assert squeezed["sumo"][-1] == pytest.approx(0.01 * np.tanh(-1.4), rel=1e-4)
    assert squeezed["sum"][-1] == squeezed["sume"][-1]


def test_offset_is_taken_out_before_the_signal():
    print("the mean before the arrival comes out; too little quiet time fails")
    time = np.arange(100) * 1e-12
    wave = 0.006 + np.where(time > 50e-12, 0.1, 0.0)
    clean = characterise.without_offset(wave, time, 50e-12)
    assert clean[:20] == pytest.approx(np.zeros(20))
    assert clean[-1] == pytest.approx(0.1)
    with pytest.raises(measure.MeasurementError):
        characterise.without_offset(wave, time, 22e-12)


# Compression run through the channel's open-circuit voltage

def simple_model(delay):
    return {"channel_delay": delay, "channel_taps": np.array([1.0]), "term_taps": np.array([1.0]),
            "ctle1_taps": np.ones((16, 1)), "ctle2_taps": np.ones((16, 1)), "summer_gain": 2.0,
            "summer_tau": 5e-12}


def test_compression_plan_skips_whole_clock_periods():
    print("the skipped part of the delay is whole clock periods and leaves two of them before the arrival")
    period = 2 * UI
    plan = characterise.compression_plan(simple_model(239))
    assert plan["arrival"] == pytest.approx(characterise.START + 239 * DT)
    assert plan["shift"] / period == pytest.approx(round(plan["shift"] / period)) and plan["shift"] > 0
    lead = plan["arrival"] - plan["shift"] - plan["phase"]
    assert characterise.LEAD_PERIODS * period <= lead < (characterise.LEAD_PERIODS + 1) * period
    assert plan["schedule"][1] == (pytest.approx(plan["arrival"] + characterise.CHECK_BITS * UI), 10)
    assert characterise.compression_plan(simple_model(0))["shift"] == 0


def write_open_pads(path, stop, step=1e-12):
    time = np.arange(0.0, stop + step / 2, step)
    wave = np.where(time > 1e-9, (time - 1e-9) * 1e8, 0.0)
    np.savetxt(path, np.column_stack([time, 0.1 + wave, 0.1 - wave]), header="time v(pad_p) v(pad_n)", comments="")


def test_open_voltage_is_shifted_and_taken_from_rest(tmp_path):
    print("a ramp from 1 ns seen 0.5 ns early, less the value at rest; a short or missing run fails")
    write_open_pads(tmp_path / "open_pads.txt", 3e-9)
    plan = {"stop": 2.5e-9, "shift": 0.5e-9}
    found = characterise.open_voltage(tmp_path, plan)
    times, volts = found["p"]
    assert times[0] == 0 and times[-1] == pytest.approx(2e-9) and np.all(np.diff(times) > 0)
    assert np.interp(0.4e-9, times, volts) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(1.5e-9, times, volts) == pytest.approx(0.1, rel=1e-6)
    assert np.interp(1.5e-9, *found["n"]) == pytest.approx(-0.1, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        characterise.open_voltage(tmp_path, {"stop": 3.5e-9, "shift": 0.5e-9})
    with pytest.raises(measure.MeasurementError):
        characterise.open_voltage(tmp_path / "none", plan)


def test_quiet_time_starts_where_asked():
    print("the mean from start to the arrival; a start past the arrival fails")
    time = np.arange(100) * 1e-12
    wave = np.where(time < 30e-12, 0.5, 0.006) + np.where(time > 80e-12, 0.1, 0.0)
    clean = characterise.without_offset(wave, time, 80e-12, start=30e-12)
    assert clean[40] == pytest.approx(0.0) and clean[-1] == pytest.approx(0.1)
    with pytest.raises(measure.MeasurementError):
        characterise.without_offset(wave, time, 80e-12, start=70e-12)


def test_open_pads_deck_carries_no_draw(tmp_path):
    print("the channel alone maps no device and gets no mismatch include")
    assert characterise.deck_mapping("open_pads") == []
    texts = [(spice.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in spice.LEAVES + spice.PARENTS]
    values = mismatch.draw(characterise.lane_deck.LANE_MISMATCH_SEED, mismatch.devices("rx_lane", texts), 0.027)
    draw = mismatch.Draw(7, values, tmp_path)
    with characterise.Runner(tmp_path, tmp_path / "h.sp", tmp_path / "n.sp", draw) as runner:
        assert ".include" not in runner.deck("open_pads", ".control\nrun\n.endc\n").read_text()
        assert "seed.mismatch.inc" in runner.deck("seed", ".control\nrun\n.endc\n").read_text()


def loaded_pads(title, header, source_lines, stop, data_file):
    """Pads loaded by 50 ohm to a common mode and 200 fF each, as a linear stand-in for rx_term."""
    lines = [f"* {title}", f".include {header}", f".include {char_decks.CHANNEL}", ".option rshunt=1e10", ""]
    lines += source_lines
    lines += ["Vcm vcm 0 0.35", "Rl_p pad_p vcm 50", "Rl_n pad_n vcm 50", "Cl_p pad_p 0 200f", "Cl_n pad_n 0 200f", ""]
    lines += char_decks.transient(stop, 1e-12, ["v(pad_p)", "v(pad_n)"], data_file, 25e-12, max_step=1e-12)
    return "\n".join(lines)


def test_thevenin_pads_match_the_channel(tmp_path):
    print("pads behind the channel's open-circuit voltage match the pads driven through the channel")
    header, _ = spice.setup(tmp_path, "tt_25c")
    bits = measure.prbs7(12)
    stop = characterise.START + (239 + 16 * 14) * DT
    shift = 12 * UI
    plan = {"bits": bits, "stop": stop, "shift": shift}
    direct = [characterise.lane_deck.transmitter_text(bits, characterise.START),
              "Xchannel tx_p tx_n pad_p pad_n channel"]
    (tmp_path / "direct.sp").write_text(loaded_pads("Through the channel", header, direct, stop, "direct.txt"))
    spice.run(tmp_path / "direct.sp", tmp_path)
    (tmp_path / "open_pads.sp").write_text(char_decks.open_pads_deck(header, bits, characterise.START,
                                                                     stop + 2e-12, "open_pads.txt"))
    spice.run(tmp_path / "open_pads.sp", tmp_path)
    thevenin = char_decks.thevenin_pads(characterise.open_voltage(tmp_path, plan))
    (tmp_path / "thevenin.sp").write_text(loaded_pads("Open-circuit voltage", header, thevenin, stop - shift,
                                                      "thevenin.txt"))
    spice.run(tmp_path / "thevenin.sp", tmp_path)

    reference = measure.read_wrdata(tmp_path / "direct.txt", ["v(pad_p)", "v(pad_n)"])
    found = measure.read_wrdata(tmp_path / "thevenin.txt", ["v(pad_p)", "v(pad_n)"])
    grid = np.arange(shift + 50e-12, stop - 5e-12, 1e-12)
    want = np.interp(grid, reference["time"], reference["v(pad_p)"] - reference["v(pad_n)"])
    scale = np.sqrt(np.mean(want ** 2))

    def misfit(offset):
        got = np.interp(grid - offset, found["time"], found["v(pad_p)"] - found["v(pad_n)"])
        return np.sqrt(np.mean((got - want) ** 2)) / scale

    print(f"pad rms {scale * 1e3:.1f} mV, misfit {misfit(shift):.2e}")
    assert scale > 0.05
    assert misfit(shift) < 2e-3
    assert misfit(shift - UI) > 0.2 and misfit(shift + UI) > 0.2


# Step ceilings

def tran_ceiling(text):
    line = next(line for line in text.splitlines() if line.startswith(".tran"))
    return float(line.split()[4])


def test_transient_fits_its_ceiling_to_the_edges():
    print("two steps across a 15 ps clock edge pass, a 20 ps ceiling against it fails")
    lines = char_decks.transient(1e-9, 1e-12, ["v(a)"], "a.txt", 15e-12, max_step=7.5e-12)
    assert lines[0] == ".tran 1.000e-12 1.000000e-09 0 7.500e-12"
    for ceiling in (7.6e-12, 20e-12):
        with pytest.raises(char_decks.DeckError):
            char_decks.transient(1e-9, 1e-12, ["v(a)"], "a.txt", 15e-12, max_step=ceiling)


def test_step_limit_lowers_every_ceiling(monkeypatch):
    print("a 1 ps convergence check lowers a 3 ps ceiling and leaves a 0.5 ps one")
    monkeypatch.setattr(char_decks, "STEP_LIMIT", 1e-12)
    assert char_decks.transient(1e-9, 1e-12, ["v(a)"], "a.txt", 15e-12, max_step=3e-12)[0].endswith(" 1.000e-12")
    assert char_decks.transient(1e-9, 1e-12, ["v(a)"], "a.txt", 15e-12, max_step=0.5e-12)[0].endswith(" 5.000e-13")


def test_threshold_dac_deck_steps_inside_its_code_edges(tmp_path):
    print("the threshold DAC run takes four steps across each 20 ps code edge, never the old 20 ps")
    text = char_decks.thdac_deck(tmp_path / "h.sp", tmp_path / "n.sp", char_decks.dfe_parameters(), 64, 96,
                                 0.2e-9, 6e-9, 0.7, "thdac.txt")
    assert tran_ceiling(text) == pytest.approx(5e-12)
    assert tran_ceiling(text) <= char_decks.CODE_EDGE / char_decks.EDGE_STEPS


def test_threshold_dac_deck_places_the_error_slicer_as_rx_dfe(tmp_path):
    print("the error slicer is rx_slicer_lv with its trim DAC and its level DAC at code 64, rx_dfe's parameters")
    params = char_decks.dfe_parameters()
    text = char_decks.thdac_deck(tmp_path / "h.sp", tmp_path / "n.sp", params, 64, 96, 0.2e-9, 6e-9, 0.7,
                                 "thdac.txt")
    lines = text.splitlines()
    slicer = next(line for line in lines if line.startswith("Xerr_slc "))
    assert slicer.split()[1:12] == ["in", "in", "therr_p", "therr_n", "lverr_p", "lverr_n", "clk", "qerr_p",
                                    "qerr_n", "vdd", "0"]
    assert " rx_slicer_lv " in slicer and slicer.endswith(params["xslc_err"])
    level = next(line for line in lines if line.startswith("Xerr_lvdac "))
    assert level.split()[1:8] == [f"lvl{bit}" for bit in range(6, -1, -1)]
    assert level.endswith("rx_thdac " + params["xlvdac_err"]) and "pull_up=" in params["xlvdac_err"]
    assert next(line for line in lines if line.startswith("Xerr_dac ")).endswith("rx_thdac " + params["xthdac_err"])
    assert "Vlvl6 lvl6 0 {vdd}" in lines and "Vlvl0 lvl0 0 0" in lines
    assert not any(" rx_slicer " in line and line.startswith("Xerr") for line in lines)


def test_timing_decks_step_inside_the_clock_edge(tmp_path):
    print("the DFE run at 2 ps and the aperture run at 1 ps against 15 ps clock and 2 to 10 ps input edges")
    seed = {"mid_p": 0.45, "mid_n": 0.45}
    dfe = char_decks.dfe_deck(tmp_path / "h.sp", tmp_path / "n.sp", seed, [(0.0, 0.01), (1e-9, 0.01)],
                              [(0.0, 0)], 30e-12, 1e-9, 0.7, "dfe.txt", thresholds=(60, 70, 80))
    assert tran_ceiling(dfe) == pytest.approx(2e-12) and 2e-12 <= char_decks.MID_EDGE / char_decks.EDGE_STEPS
    assert "Vtre2 tre2 0 {vdd}" in dfe and "Vtro1 tro1 0 {vdd}" in dfe and "Vtrx4 trx4 0 {vdd}" in dfe
    assert "Vtre0 tre0 0 0" in dfe
    params = char_decks.dfe_parameters()
    aperture = char_decks.aperture_deck(tmp_path / "h.sp", tmp_path / "n.sp", {}, params,
                                        [(0.0, 0.0), (1e-11, 0.7)], [1e-11, 2e-11], 0.05, 0.5, 5e-11, "a.txt",
                                        threshold=70)
    assert tran_ceiling(aperture) == pytest.approx(1e-12)
    assert "Vtre1 tre1 0 {vdd}" in aperture and "Vtre0 tre0 0 0" in aperture
    assert threshold.MAX_STEP <= threshold.CLOCK_EDGE / char_decks.EDGE_STEPS


def fake_threshold(tables):
    def threshold_tables(folder, header, netlist, common_modes, draw=None):
        return tables
    threshold_tables.__module__ = "threshold"
    return threshold_tables


def threshold_answer(level=True):
    codes = np.arange(128)
    rows = np.tile((codes - 64) * 2e-3, (32, 1))
    found = {"even": rows + 0.01, "odd": rows - 0.01, "err": rows + 0.02,
             "offset": {kind: np.full(32, 0.001) for kind in ("even", "odd", "err")}}
    if level:
        found["level"] = np.tile((codes - 64) * 5e-3, (32, 1))
    return found


def test_level_table_reaches_the_parameter_file(tmp_path, monkeypatch):
    print("the level table, zero at code 64, is written as level_err_v beside thr_err_v")
    monkeypatch.setattr(characterise.threshold, "threshold_tables", fake_threshold(threshold_answer()))
    tables = characterise.threshold_tables(tmp_path, None, None, np.linspace(0.52, 0.47, 32))
    assert tables["level"].shape == (32, 128) and tables["level"][0][64] == 0.0
    assert tables["level"][5][127] == pytest.approx(0.315)
    values = records()
    values["level_err_v"] = tables["level"].ravel()
    back = char_params.read(char_params.write(tmp_path / "p.txt", values, ["test"]))
    assert back["level_err_v"].size == back["thr_err_v"].size == 32 * 128
    assert back["level_err_v"][127] == pytest.approx(0.315) and back["level_err_v"][128] == pytest.approx(-0.32)
    assert char_params.RECORDS["level_err_v"] == char_params.RECORDS["thr_err_v"]


def test_threshold_tables_without_a_level_table_fail(tmp_path, monkeypatch):
    print("a threshold module that returns no level table, or a table of the wrong shape, fails")
    monkeypatch.setattr(characterise.threshold, "threshold_tables", fake_threshold(threshold_answer(level=False)))
    with pytest.raises(measure.MeasurementError):
        characterise.threshold_tables(tmp_path, None, None, np.linspace(0.52, 0.47, 32))
    bad = threshold_answer()
    bad["level"] = bad["level"][:, :127]
    monkeypatch.setattr(characterise.threshold, "threshold_tables", fake_threshold(bad))
    with pytest.raises(measure.MeasurementError):
        characterise.threshold_tables(tmp_path, None, None, np.linspace(0.52, 0.47, 32))


def test_parameter_file_needs_the_level_table(tmp_path):
    print("a parameter file without level_err_v, or with 4095 values of it, fails")
    values = records()
    values.pop("level_err_v")
    with pytest.raises(char_params.ParameterError):
        char_params.write(tmp_path / "p.txt", values, ["test"])
    with pytest.raises(char_params.ParameterError):
        char_params.write(tmp_path / "p.txt", {**records(), "level_err_v": np.zeros(4095)}, ["test"])


def test_slicer_trims_find_each_threshold_nearest_zero():
    print("thresholds of 2 mV a code from offsets of +30, -8 and +50.6 mV at h1 code 0: trims 49, 68 and 39")
    codes = np.arange(128)
    tables = {"even": np.tile((codes - 64) * 2e-3 + 0.030, (32, 1)),
              "odd": np.tile((codes - 64) * 2e-3 - 0.008, (32, 1)),
              "err": np.tile((codes - 64) * 2e-3 + 0.0506, (32, 1))}
    tables["even"][1:] += 0.5
    assert characterise.slicer_trims(tables) == {"even": 49, "odd": 68, "err": 39}


def test_parameter_file_refuses_negative_or_full_values(tmp_path):
    print("a negative loop gain or boost pole, a kickback of the whole output or a zero summer vsat fail")
    for name, value in (("ctle1_degen_gain", -0.1), ("ctle2_degen_tau_s", -np.ones(16)),
                        ("kickback_share", [0.05, 1.0]), ("summer_vsat", [0.3, 0.0])):
        with pytest.raises(char_params.ParameterError):
            char_params.write(tmp_path / "p.txt", {**records(), name: value}, ["test"])
    char_params.write(tmp_path / "p.txt", {**records(), "kickback_share": [0.0, 0.99]}, ["test"])


def test_dac_guesses_follow_the_code():
    print("code 63 flips every inverter of code 64 and leaves the ladder and outputs to Newton; code 64 keeps all")
    seed = {"xdfe.xthdac_odd.code6_b": 0.001, "xdfe.xthdac_odd.code6_d": 0.699, "xdfe.xthdac_odd.code0_b": 0.699,
            "xdfe.xthdac_odd.code0_d": 0.001, "xdfe.xthdac_odd.ladp3": 0.06, "xdfe.tho_p": 0.5,
            "xdfe.xthdac_even.code0_b": 0.699, "mid_p": 0.45}
    moved = char_decks.dac_guesses(seed, "xdfe.xthdac_odd.", ("xdfe.tho_p", "xdfe.tho_n"), 63, 0.7)
    assert moved == {"xdfe.xthdac_odd.code6_b": 0.7, "xdfe.xthdac_odd.code6_d": 0.0,
                     "xdfe.xthdac_odd.code0_b": 0.0, "xdfe.xthdac_odd.code0_d": 0.7,
                     "xdfe.xthdac_even.code0_b": 0.699, "mid_p": 0.45}
    assert char_decks.dac_guesses(seed, "xdfe.xthdac_odd.", ("xdfe.tho_p",), 64, 0.7) == seed


# Shared parameter files

class StubDraw:
    def __init__(self, seed, values):
        self.seed, self.values = seed, values


def shared_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt_25c\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n.subckt a x y\nR1 x y 1k\n.ends\n")
    return header, netlist


def test_inputs_key_follows_every_input(tmp_path):
    print("the key ignores comment lines and follows the netlist, supply, parameters and draw")
    header, netlist = shared_inputs(tmp_path)
    draw = StubDraw(7, {"xa.m1": 0.01})
    key = characterise.inputs_key(header, netlist, 0.7, {"lscale": 1.0}, draw)
    netlist.write_text("* The cells of bench lane\n.subckt a x y\nR1 x y 1k\n.ends\n")
    assert characterise.inputs_key(header, netlist, 0.7, {"lscale": 1.0}, draw) == key
    assert characterise.inputs_key(header, netlist, 0.665, {"lscale": 1.0}, draw) != key
    assert characterise.inputs_key(header, netlist, 0.7, {"lscale": 1.15}, draw) != key
    assert characterise.inputs_key(header, netlist, 0.7, {"lscale": 1.0}, StubDraw(8, draw.values)) != key
    assert characterise.inputs_key(header, netlist, 0.7, {"lscale": 1.0}, StubDraw(7, {"xa.m1": 0.02})) != key
    assert characterise.inputs_key(header, netlist, 0.7, {"lscale": 1.0}, None) != key
    netlist.write_text("* The cells of bench lane\n.subckt a x y\nR1 x y 2k\n.ends\n")
    assert characterise.inputs_key(header, netlist, 0.7, {"lscale": 1.0}, draw) != key


def test_characterise_shared_runs_once_for_the_same_inputs(tmp_path, monkeypatch):
    print("the second bench takes the first one's file and report; other inputs characterise again")
    header, netlist = shared_inputs(tmp_path)
    monkeypatch.setattr(characterise, "SHARED", tmp_path / "shared")
    calls = []

    def stub(folder, header, netlist, vdd, params, draw=None):
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        print(f"h1_step_mv = {len(calls) * 10}")
        path = folder / characterise.PARAMETER_FILE
        path.write_text(f"# run {len(calls)} vdd {vdd}\n")
        return path

    monkeypatch.setattr(characterise, "characterise", stub)
    first = characterise.characterise_shared(tmp_path / "model", header, netlist, 0.7, {"lscale": 1.0})
    second = characterise.characterise_shared(tmp_path / "lane", header, netlist, 0.7, {"lscale": 1.0})
    assert len(calls) == 1
    assert second == tmp_path / "lane" / characterise.PARAMETER_FILE
    assert second.read_text() == first.read_text() == "# run 1 vdd 0.7\n"
    other = characterise.characterise_shared(tmp_path / "slow", header, netlist, 0.665, {"lscale": 1.0})
    assert len(calls) == 2
    assert other.read_text() == "# run 2 vdd 0.665\n"


def test_characterise_shared_reprints_the_report(tmp_path, monkeypatch, capsys):
    print("the copy prints the report that the characterisation printed, without its CPU time")
    header, netlist = shared_inputs(tmp_path)
    monkeypatch.setattr(characterise, "SHARED", tmp_path / "shared")

    def stub(folder, header, netlist, vdd, params, draw=None):
        folder.mkdir(parents=True, exist_ok=True)
        print("h1_step_mv = 12.5")
        print("cpu_s = 80.5")
        path = folder / characterise.PARAMETER_FILE
        path.write_text("# file\n")
        return path

    monkeypatch.setattr(characterise, "characterise", stub)
    characterise.characterise_shared(tmp_path / "model", header, netlist, 0.7, {})
    assert "cpu_s = 80.5" in capsys.readouterr().out
    characterise.characterise_shared(tmp_path / "lane", header, netlist, 0.7, {})
    printed = capsys.readouterr().out
    assert "h1_step_mv = 12.5" in printed
    assert "cpu_s" not in printed


def test_characterise_shared_keeps_nothing_from_a_failure(tmp_path, monkeypatch):
    print("a failed characterisation is run again by the next bench")
    header, netlist = shared_inputs(tmp_path)
    monkeypatch.setattr(characterise, "SHARED", tmp_path / "shared")
    calls = []

    def failing(folder, header, netlist, vdd, params, draw=None):
        calls.append(folder)
        raise characterise.CharacterisationError("compression fit missed")

    monkeypatch.setattr(characterise, "characterise", failing)
    for name in ("model", "lane"):
        with pytest.raises(characterise.CharacterisationError):
            characterise.characterise_shared(tmp_path / name, header, netlist, 0.7, {})
    assert len(calls) == 2


def test_characterise_shared_fails_on_a_garbled_store(tmp_path, monkeypatch):
    print("a kept file without its report is an error, not a pass")
    header, netlist = shared_inputs(tmp_path)
    monkeypatch.setattr(characterise, "SHARED", tmp_path / "shared")
    key = characterise.inputs_key(header, netlist, 0.7, {})
    store = tmp_path / "shared" / key
    store.mkdir(parents=True)
    (store / characterise.PARAMETER_FILE).write_text("# file\n")
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: pytest.fail("ran again"))
    with pytest.raises(FileNotFoundError):
        characterise.characterise_shared(tmp_path / "lane", header, netlist, 0.7, {})
