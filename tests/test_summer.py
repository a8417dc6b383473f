"""h1 tap bench figures"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import summer  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

VDD = 0.7
UI = summer.UI


def write_sweep(path, even, odd, common=0.02, skip=None):
    """A DC sweep file as the bench writes it: the states in sweep order at their step values,
    with ramp points between them where one pin sits between the rails."""
    states = summer.sweep_states()
    steps = summer.state_steps(states)
    lines = ["v-sweep v(step) v(held) v(h1c4) v(h1c3) v(h1c2) v(h1c1) v(h1c0) sume sumo"]

    def row(step, held, pins, even_value, odd_value):
        values = [step, step, held] + pins + [even_value, odd_value]
        lines.append(" ".join(f"{value:.9e}" for value in values))

    for index, ((code, held), step) in enumerate(zip(states, steps)):
        pins = [VDD * ((code >> bit) & 1) for bit in range(4, -1, -1)]
        sign = 1 - 2 * held
        if code != skip:
            row(step, held, pins, common + sign * even[code], -common + sign * odd[code])
        if index + 1 < len(states):
            following, held_next = states[index + 1]
            after = [VDD * ((following >> bit) & 1) for bit in range(4, -1, -1)]
            count = round((steps[index + 1] - step) / summer.SWEEP_STEP)
            for point in range(1, count):
                share = point / count
                middle = [a + (b - a) * share for a, b in zip(pins, after)]
                row(step + point * summer.SWEEP_STEP, held + (held_next - held) * share, middle, 0.3, -0.3)
    Path(path).write_text("\n".join(lines) + "\n")


def ramp(top_mv, zero_mv=0.0):
    return (zero_mv + np.arange(32) * (top_mv - zero_mv) / 31) * 1e-3


# h1 from the two held states

def test_signed_h1_is_half_the_difference_of_the_states(tmp_path):
    print("h1 = (out(d=0) - out(d=1)) / 2, exactly, on both summers")
    path = tmp_path / "h1.txt"
    even, odd = ramp(100.0), ramp(90.0, 0.2)
    write_sweep(path, even, odd)
    tables = summer.read_h1(path, VDD)
    assert np.allclose(tables["even"], even, atol=1e-9)
    assert np.allclose(tables["odd"], odd, atol=1e-9)
    assert tables["even"][31] == pytest.approx(0.100, abs=1e-9)


def test_swapped_feedback_pair_reads_negative(tmp_path):
    print("a summer whose tap adds the post-cursor gives a negative h1_max_mv")
    path = tmp_path / "h1.txt"
    write_sweep(path, -ramp(100.0), ramp(100.0))
    tables = summer.read_h1(path, VDD)
    assert tables["even"][31] == pytest.approx(-0.100, abs=1e-9)
    figures = summer.h1_figures({1: tables})
    assert figures["h1_max_mv"] == pytest.approx(-100.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    print("a sweep that was not written fails")
    with pytest.raises(MeasurementError):
        summer.read_h1(tmp_path / "none.txt", VDD)


def test_garbled_file_fails(tmp_path):
    print("a sweep with a non-numeric row fails")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_h1(path, VDD)


def test_sweep_missing_a_code_fails(tmp_path):
    print("a sweep without code 17 fails")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0), skip=17)
    with pytest.raises(MeasurementError):
        summer.read_h1(path, VDD)


def state_row(path, step):
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[1:], start=1):
        if abs(float(line.split()[1]) - step) < 1e-9:
            return lines, index
    raise AssertionError(f"no row at step {step}")


def test_code_pin_between_rails_fails(tmp_path):
    print("a code pin at half the supply at a state fails")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0))
    lines, index = state_row(path, summer.state_steps(summer.sweep_states())[3])
    words = lines[index].split()
    words[4] = f"{VDD / 2:.6e}"
    lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_h1(path, VDD)


def test_held_decision_between_rails_fails(tmp_path):
    print("a held decision at one half at a state fails")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0))
    lines, index = state_row(path, summer.state_steps(summer.sweep_states())[40])
    words = lines[index].split()
    words[2] = "5.0e-01"
    lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_h1(path, VDD)


def test_ramp_points_are_left_out(tmp_path):
    print("ramp points between states, with outputs of 300 mV, leave h1 exact")
    path = tmp_path / "h1.txt"
    even, odd = ramp(95.0, 0.1), ramp(85.0, -0.2)
    write_sweep(path, even, odd)
    rows = len(path.read_text().splitlines()) - 1
    assert rows > 2 * len(summer.sweep_states())
    tables = summer.read_h1(path, VDD)
    assert np.allclose(tables["even"], even, atol=1e-9)
    assert np.allclose(tables["odd"], odd, atol=1e-9)


def test_sweep_cut_short_fails(tmp_path):
    print("a sweep that stopped half way, as after an aborted point, fails")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_h1(path, VDD)


def test_old_file_without_step_fails(tmp_path):
    print("a sweep without v(step), written on whole steps only, fails")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0))
    lines = [" ".join(line.split()[:1] + line.split()[2:]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_h1(path, VDD)


# Sweep order and ramps

def test_states_cover_every_code_in_both_decisions_once():
    print("64 states, every code at both held decisions once, one pin changing a state")
    states = summer.sweep_states()
    assert len(states) == 64 and len(set(states)) == 64
    assert states[0] == (0, 0)
    for (code, held), (following, held_next) in zip(states, states[1:]):
        changed = bin(code ^ following).count("1") + (held != held_next)
        assert changed == 1


def test_falls_ramp_and_rises_step():
    print("a falling pin, the rise out of code 0 and the held swap ramp over FALL_POINTS points")
    states = summer.sweep_states()
    steps = np.array(summer.state_steps(states))
    gaps = np.round(np.diff(steps) / summer.SWEEP_STEP).astype(int)
    assert np.all(np.diff(steps) > 0)
    assert np.allclose(steps / summer.SWEEP_STEP, np.round(steps / summer.SWEEP_STEP), atol=0)
    for gap, (code, held), (following, held_next) in zip(gaps, states, states[1:]):
        falls = code & ~following
        slow = bool(falls) or (code == 0 and following > 0) or held != held_next
        assert gap == (summer.FALL_POINTS if slow else 1), (code, held, following, held_next)
    assert summer.FALL_POINTS >= 6
    # 31 falls, the rise out of 0 and the held swap
    assert np.count_nonzero(gaps == summer.FALL_POINTS) == 33


def pwl_levels(line):
    numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", line.split("V(step),")[1])]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_deck_pins_follow_the_states():
    print("the deck's pin and held sources give every state's code at its step, rails only")
    lines = summer.codes_circuit(VDD)
    states = summer.sweep_states()
    steps = np.array(summer.state_steps(states))
    for bit in range(5):
        line = next(item for item in lines if item.startswith(f"Bh1c{bit} "))
        at, levels = pwl_levels(line)
        assert np.allclose(np.interp(steps, at, levels), [VDD * (code >> bit & 1) for code, _ in states])
    line = next(item for item in lines if item.startswith("Bheld "))
    at, levels = pwl_levels(line)
    assert np.allclose(np.interp(steps, at, levels), [held for _, held in states])
    assert not any(item.startswith("Vheld") for item in lines)


def test_deck_sweeps_every_state():
    print("the DC sweep runs from 0 to the last state in SWEEP_STEP with the tighter reltol")
    runs = [(Path("/tmp/a.inc"), Path("/tmp/h1_a.txt"))]
    deck = summer.codes_deck(Path("/tmp/h.spice"), Path("/tmp/n.spice"), VDD, runs, {"nbias": 0.37})
    last = summer.state_steps(summer.sweep_states())[-1]
    assert f"dc vstep 0 {last:g} {summer.SWEEP_STEP:g}" in deck
    assert f".option reltol={summer.RELTOL:g}" in deck
    assert "wrdata /tmp/h1_a.txt v(step) v(held)" in deck
    assert ".nodeset v(nbias)=0.37" in deck


def test_fallbacks_are_counted():
    print("two gmin fallbacks, one source stepping and a transient op count 4")
    log = "\n".join(["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
                     "Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                     "Note: Starting source stepping", "Note: Transient op started", "tuba-run-complete"])
    assert summer.fallbacks(log) == 4
    assert summer.fallbacks("tuba-run-complete") == 0


# Worst over seeds and summers

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_over_seeds_and_summers_in_both_orders(order):
    print(f"seed order {order}: smallest top, largest zero magnitude, largest even-odd gap")
    tables = {
        1: {"even": ramp(95.0, -0.3), "odd": ramp(88.0, 0.1)},
        2: {"even": ramp(84.0, 0.2), "odd": ramp(97.0, -0.1)},
    }
    figures = summer.h1_figures({seed: tables[seed] for seed in order})
    assert figures["h1_max_mv"] == pytest.approx(84.0, abs=1e-9)
    assert figures["h1_zero_mv"] == pytest.approx(0.3, abs=1e-9)
    assert figures["h1_even_odd_mv"] == pytest.approx(13.0, abs=1e-9)
    assert figures["seeds"] == 2


@pytest.mark.parametrize("where", ["even", "odd"])
def test_one_big_step_is_caught(where):
    print(f"a 6 mV step from code 15 to 16 on the {where} summer of the second seed")
    plain = np.arange(32) * 3.0e-3
    jumped = plain.copy()
    jumped[16:] += 3.0e-3
    tables = {1: {"even": plain, "odd": plain},
              2: {"even": jumped if where == "even" else plain, "odd": jumped if where == "odd" else plain}}
    figures = summer.h1_figures(tables)
    assert figures["h1_step_mv"] == pytest.approx(6.0, abs=1e-9)
    assert figures["h1_min_step_mv"] == pytest.approx(3.0, abs=1e-9)


def test_falling_step_counts_by_magnitude():
    print("a step down of 7 mV is a 7 mV step")
    table = np.arange(32) * 3.0e-3
    table[20:] -= 10e-3
    figures = summer.h1_figures({1: {"even": table, "odd": np.arange(32) * 3.0e-3}})
    assert figures["h1_step_mv"] == pytest.approx(7.0, abs=1e-9)
    assert figures["h1_min_step_mv"] == pytest.approx(-7.0, abs=1e-9)


def test_step_spread_in_lsb():
    print("every step of one DAC 0.1 LSB long and of the other 0.1 LSB short")
    base = np.arange(32, dtype=float)
    long_steps = np.concatenate([[0.0], np.cumsum(np.full(31, 1.1))])
    short_steps = np.concatenate([[0.0], np.cumsum(np.full(31, 0.9))])
    tables = {1: {"even": long_steps * 1e-3, "odd": base * 1e-3},
              2: {"even": short_steps * 1e-3, "odd": base * 1e-3}}
    figures = summer.h1_figures(tables)
    # Each DAC is measured in its own LSB, so uniform steps carry no spread
    assert figures["h1_step_sigma_lsb"] == pytest.approx(0.0, abs=1e-9)
    base_jump = base.copy()
    base_jump[16:] += 0.5
    tables[2]["odd"] = base_jump * 1e-3
    assert summer.h1_figures(tables)["h1_step_sigma_lsb"] > 0.2


def test_wrong_table_length_fails():
    print("a table of 31 codes fails")
    with pytest.raises(MeasurementError):
        summer.h1_figures({1: {"even": np.zeros(31), "odd": np.zeros(32)}})
    with pytest.raises(MeasurementError):
        summer.h1_figures({})


# Tap residual

def exponential_tap(time, changes, size, tau, delay):
    """Differential tap: +size before the first change, alternating after, each step exponential."""
    wave = np.full(time.size, size)
    level = size
    for change in changes:
        start = change + delay
        after = time >= start
        target = -level
        wave[after] = target + (level - target) * np.exp(-(time[after] - start) / tau)
        level = target
    return wave


def clock_edges(first, count):
    return first + np.arange(count) * 2 * UI


def test_residual_of_a_known_exponential():
    print("residual one UI after the driving edge matches the exponential, both polarities")
    time = np.arange(0, 2e-9, 0.25e-12)
    drive = clock_edges(UI + 10e-12, 12)
    own = clock_edges(10e-12, 12)
    changes = np.array([drive[2] + 15e-12, drive[6] + 15e-12])
    tau, delay, size = 10e-12, 30e-12, 0.1
    wave = exponential_tap(time, changes, size, tau, delay)
    found = summer.tap_residuals(time, wave, drive, own, changes, start=drive[1])
    assert len(found) == 2
    for (edge, sample, residual, final), change, sign in zip(found, changes, (1, -1)):
        assert sample == pytest.approx(edge + UI)
        start = change + delay
        expected = 2 * size * sign * (np.exp(-(sample - start) / tau) - np.exp(-(sample + 4 * UI - start) / tau))
        assert residual == pytest.approx(expected, rel=1e-3)
        assert final == pytest.approx(-sign * size, abs=1e-9)
    # Twice the time constant leaves e^(38 ps / 20 ps), about 7 times, the residual
    slow = exponential_tap(time, changes, size, tau * 2, delay)
    slow_found = summer.tap_residuals(time, slow, drive, own, changes, start=drive[1])
    elapsed = slow_found[0][1] - changes[0] - delay
    assert slow_found[0][2] == pytest.approx(2 * size * (np.exp(-elapsed / (2 * tau))
                                                         - np.exp(-(elapsed + 4 * UI) / (2 * tau))), rel=1e-3)
    assert abs(slow_found[0][2]) > 5 * abs(found[0][2])


def test_residual_ignores_changes_before_start():
    print("a change before the first input edge is left out")
    time = np.arange(0, 2e-9, 0.25e-12)
    drive = clock_edges(UI + 10e-12, 12)
    own = clock_edges(10e-12, 12)
    changes = np.array([drive[0] + 15e-12, drive[4] + 15e-12])
    wave = exponential_tap(time, changes, 0.1, 10e-12, 30e-12)
    found = summer.tap_residuals(time, wave, drive, own, changes, start=drive[2])
    assert len(found) == 1 and found[0][0] == pytest.approx(drive[4])


def test_residual_fails_when_the_tap_does_not_hold():
    print("a second change before the settled reading fails")
    time = np.arange(0, 2e-9, 0.25e-12)
    drive = clock_edges(UI + 10e-12, 12)
    own = clock_edges(10e-12, 12)
    changes = np.array([drive[2] + 15e-12, drive[3] + 15e-12])
    wave = exponential_tap(time, changes, 0.1, 10e-12, 30e-12)
    with pytest.raises(MeasurementError):
        summer.tap_residuals(time, wave, drive, own, changes, start=drive[1])


def test_residual_fails_without_a_driving_edge():
    print("a decision with no clock edge in the UI before it fails")
    time = np.arange(0, 2e-9, 0.25e-12)
    drive = clock_edges(UI + 10e-12, 12)
    own = clock_edges(10e-12, 12)
    changes = np.array([drive[2] + 1.2 * UI])
    wave = exponential_tap(time, changes, 0.1, 10e-12, 30e-12)
    with pytest.raises(MeasurementError):
        summer.tap_residuals(time, wave, drive, own, changes, start=drive[1])


def test_residual_fails_when_the_run_is_too_short():
    print("a run that ends before the settled reading fails")
    time = np.arange(0, 1.2e-9, 0.25e-12)
    drive = clock_edges(UI + 10e-12, 7)
    own = clock_edges(10e-12, 7)
    changes = np.array([drive[5] + 15e-12])
    wave = exponential_tap(time, changes, 0.1, 10e-12, 30e-12)
    with pytest.raises(MeasurementError):
        summer.tap_residuals(time, wave, drive, own, changes, start=drive[1])


def synthetic_run(tau_even, tau_odd, size=0.1, delay=30e-12):
    """Both copies of the tap run: clocks, decisions, summer outputs with a main input that cancels."""
    time = np.arange(0, 2e-9, 0.25e-12)
    first = 50e-12
    data = {"time": time}
    phase = np.mod(time - first, 2 * UI)
    for copy in summer.COPIES:
        data[f"v(cke_{copy})"] = np.where(phase < UI, VDD, 0.0)
        data[f"v(cko_{copy})"] = np.where(phase >= UI, VDD, 0.0)
    cke = first + np.arange(12) * 2 * UI
    cko = cke + UI
    transitions = [cke[2] - UI / 2, cke[6] - UI / 2]
    even_changes = np.array([cke[2], cke[6]]) + 15e-12
    odd_changes = np.array([cko[2], cko[6]]) + 15e-12
    main = np.where((time > transitions[0]) & (time < transitions[1]), 0.2, -0.2)
    for copy in summer.COPIES:
        for name, changes in (("d_even", even_changes), ("d_odd", odd_changes)):
            level = np.zeros(time.size)
            level[(time > changes[0]) & (time < changes[1])] = VDD
            data[f"v({name}_{copy})"] = level
    # sume carries the tap from d_odd, sumo from d_even; only the top copy has a tap
    taps = {"sume": -exponential_tap(time, odd_changes, size, tau_even, delay),
            "sumo": -exponential_tap(time, even_changes, size, tau_odd, delay)}
    for own in ("sume", "sumo"):
        for copy in summer.COPIES:
            total = main + (taps[own] if copy == "top" else 0.0)
            data[f"v({own}_p_{copy})"] = 0.45 + total / 2
            data[f"v({own}_n_{copy})"] = 0.45 - total / 2
    return data, transitions, cke, cko


@pytest.mark.parametrize("taus", [(8e-12, 16e-12), (16e-12, 8e-12)])
def test_tap_figures_pick_the_slower_summer(taus):
    print(f"tap tau even {taus[0] * 1e12:.0f} ps, odd {taus[1] * 1e12:.0f} ps: the slower sets the figure")
    data, transitions, cke, cko = synthetic_run(*taus)
    figures = summer.tap_figures(data, VDD, transitions)
    slow = max(taus)
    # The sample instant is the own clock's next edge, one UI after the driving edge
    elapsed = UI - 15e-12 - 30e-12
    expected = 0.2 * (np.exp(-elapsed / slow) - np.exp(-(elapsed + 4 * UI) / slow)) * 1e3
    assert figures["tap_residual_mv"] == pytest.approx(expected, rel=1e-2)
    fast = min(taus)
    other = 0.2 * (np.exp(-elapsed / fast) - np.exp(-(elapsed + 4 * UI) / fast)) * 1e3
    slower_side = "even" if taus[0] > taus[1] else "odd"
    faster_side = "odd" if slower_side == "even" else "even"
    assert figures[f"tap_residual_{slower_side}_mv"] == pytest.approx(expected, rel=1e-2)
    assert figures[f"tap_residual_{faster_side}_mv"] == pytest.approx(other, rel=1e-2)
    assert figures["tap_step_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures["tap_edges"] == 4


def test_tap_figures_fail_when_decisions_do_not_follow():
    print("a decision that never changes fails")
    data, transitions, _, _ = synthetic_run(8e-12, 8e-12)
    data["v(d_odd_top)"] = np.zeros(data["time"].size)
    with pytest.raises(MeasurementError):
        summer.tap_figures(data, VDD, transitions)


def test_input_pattern_holds_long_enough():
    print("the input holds each level long enough for the settled reading")
    points, transitions, stop = summer.input_pwl()
    assert len(transitions) == summer.TRANSITIONS
    assert np.all(np.diff(transitions) >= summer.HOLD_UI * UI - 1e-15)
    # Even summer: driven one UI and a half after the edge, read one UI later and again
    # settle_periods clock periods after that, all before the next edge
    last_reading = 2.5 * UI + summer.SETTLE_PERIODS * 2 * UI
    assert summer.HOLD_UI * UI > last_reading + UI / 2
    assert stop > transitions[-1] + last_reading
    values = [value for _, value in points]
    assert max(values) == pytest.approx(summer.INPUT_SWING / 2)
    assert min(values) == pytest.approx(-summer.INPUT_SWING / 2)


def test_seed_list_is_fixed_and_long_enough():
    print("at least 20 distinct fixed seeds")
    assert len(set(summer.SEEDS)) == len(summer.SEEDS) >= 20
    assert summer.TAP_SEED in summer.SEEDS
