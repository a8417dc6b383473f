"""Calibration leak and trim search"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cal_leak  # noqa: E402
from tools import measure  # noqa: E402

UI = cal_leak.UI
VDD = 0.7
GATES = ("xdfe.xsum_even.gate_p", "xdfe.xsum_even.gate_n")


def clock(time, delay):
    """Full-swing square wave at half the bit rate, rising at delay + 2k UI."""
    phase = np.mod(time - delay, 2 * UI)
    return np.where(phase < UI, VDD, 0.0)


def run_data(share, gain=2.0, offset=0.0, bits=200, step=UI / 32):
    """Waveforms of a cal-off and a cal-on run with a known leak.

    The CTLE output holds each bit flat, so its value at every sampling instant is known.
    """
    time = np.arange(0, bits * UI, step)
    pattern = measure.prbs7(bits)
    ctle = 0.1 * (2 * pattern[np.minimum((time / UI).astype(int), bits - 1)] - 1)
    common = np.full_like(time, 0.5)
    base = {"time": time, "v(cke)": clock(time, 0.5 * UI), "v(cko)": clock(time, 1.5 * UI)}
    off = dict(base, **{"v(ctle_p)": common + ctle / 2, "v(ctle_n)": common - ctle / 2})
    leaked = share * ctle
    on = dict(base, **{f"v({GATES[0]})": common + leaked / 2, f"v({GATES[1]})": common - leaked / 2})
    for summer in ("sume", "sumo"):
        on[f"v({summer}_p)"] = common + (gain * leaked + offset) / 2
        on[f"v({summer}_n)"] = common - (gain * leaked + offset) / 2
    return off, on


def figures(off, on):
    start = 10 * UI
    return cal_leak.leak_figures(off, on, GATES, VDD, start, start + 128 * UI)


# Leak figures

def test_known_leak():
    print("a third of the CTLE output at the gates, summer gain 2: 33.3 mV and 66.7 mV")
    results = figures(*run_data(1 / 3))
    assert results["cal_leak"] == pytest.approx(1 / 3, rel=1e-6)
    assert abs(results["leak_gate_mv"]) == pytest.approx(100 / 3, rel=1e-6)
    assert abs(results["leak_mv"]) == pytest.approx(200 / 3, rel=1e-6)
    assert results["leak_instants"] == 128


def test_factor_of_two():
    print("twice the share doubles every figure")
    small, large = figures(*run_data(0.05)), figures(*run_data(0.1))
    assert large["cal_leak"] == pytest.approx(2 * small["cal_leak"], rel=1e-6)
    assert large["leak_mv"] == pytest.approx(2 * small["leak_mv"], rel=1e-6)


def test_swapped_gates_flip_the_sign():
    print("gates swapped in the cal-on run give a negative share")
    off, on = run_data(0.2)
    on[f"v({GATES[0]})"], on[f"v({GATES[1]})"] = on[f"v({GATES[1]})"], on[f"v({GATES[0]})"]
    assert figures(off, on)["cal_leak"] == pytest.approx(-0.2, rel=1e-6)


def test_offset_without_leak():
    print("no leak and a 3 mV summer offset: zero share, leak_mv 3 mV")
    results = figures(*run_data(0.0, offset=3e-3))
    assert results["cal_leak"] == pytest.approx(0.0, abs=1e-12)
    assert results["leak_mv"] == pytest.approx(3.0, rel=1e-6)
    assert results["leak_mean_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("missing", ["v(ctle_p)", "v(cko)", f"v({GATES[1]})", "v(sumo_n)"])
def test_missing_vector_fails(missing):
    print(f"a run without {missing} fails")
    off, on = run_data(0.2)
    off.pop(missing, None)
    on.pop(missing, None)
    with pytest.raises(measure.MeasurementError):
        figures(off, on)


def test_garbled_waveform_fails():
    print("a NaN in the CTLE output fails")
    off, on = run_data(0.2)
    off["v(ctle_p)"] = off["v(ctle_p)"].copy()
    off["v(ctle_p)"][100] = np.nan
    with pytest.raises(measure.MeasurementError):
        figures(off, on)


def test_ratio_checks():
    print("least-squares share, sign kept; unequal lengths and silent reference fail")
    reference = np.array([0.1, -0.1, 0.1, 0.1])
    assert cal_leak.leak_ratio(reference, 0.25 * reference) == pytest.approx(0.25)
    assert cal_leak.leak_ratio(reference, -0.25 * reference) == pytest.approx(-0.25)
    with pytest.raises(measure.MeasurementError):
        cal_leak.leak_ratio(reference, reference[:3])
    with pytest.raises(measure.MeasurementError):
        cal_leak.leak_ratio(np.zeros(4), reference)
    with pytest.raises(measure.MeasurementError):
        cal_leak.leak_ratio([], [])


def test_largest_in_both_orders():
    print("largest magnitude keeps its sign whichever comes first")
    assert cal_leak.largest([0.1, -0.3]) == pytest.approx(-0.3)
    assert cal_leak.largest([-0.3, 0.1]) == pytest.approx(-0.3)
    assert cal_leak.largest([0.3, -0.1]) == pytest.approx(0.3)
    assert cal_leak.largest([-0.1, 0.3]) == pytest.approx(0.3)


def test_instants_on_rising_edges():
    print("cke rises at 0.5 UI + 2k UI, no edge in a short window fails")
    time = np.arange(0, 20 * UI, UI / 64)
    instants = cal_leak.sampling_instants(time, clock(time, 0.5 * UI), VDD, 2 * UI, 10 * UI)
    assert np.allclose(instants, (np.array([2.5, 4.5, 6.5, 8.5])) * UI, atol=UI / 64)
    with pytest.raises(measure.MeasurementError):
        cal_leak.sampling_instants(time, clock(time, 0.5 * UI), VDD, 3 * UI, 4 * UI)


# Decisions and the search

def decision_run(ones, count=60):
    """Decisions that change 30 ps after each cke edge, ones where the list says so."""
    time = np.arange(0, (2 * count + 4) * UI, UI / 32)
    levels = np.zeros_like(time)
    for index, bit in enumerate(ones[:count]):
        edge = (0.5 + 2 * index) * UI
        levels[(time >= edge + 30e-12) & (time < edge + 2 * UI + 30e-12)] = VDD * bit
    return {"time": time, "v(cke)": clock(time, 0.5 * UI), "v(d_even)": levels}


def test_decision_fraction_known():
    print("three ones in four decisions")
    data = decision_run([1, 1, 0, 1] * 15)
    fraction, undecided = cal_leak.decision_fraction(data, "cke", "d_even", VDD, 0.1 * UI, 48)
    assert fraction == pytest.approx(0.75)
    assert undecided == 0


def test_decision_fraction_reads_after_the_edge():
    print("alternating decisions read at the edge itself would all be stale")
    data = decision_run([1, 0] * 30)
    fraction, _ = cal_leak.decision_fraction(data, "cke", "d_even", VDD, 0.1 * UI, 48)
    assert fraction == pytest.approx(0.5)
    first = cal_leak.sample(data["time"], data["v(d_even)"], [2.5 * UI + UI], "d_even")
    assert first[0] == 0.0


def test_decision_fraction_needs_enough():
    print("fewer decisions than asked for fails, a missing decision vector fails")
    data = decision_run([1, 0] * 30, count=20)
    with pytest.raises(measure.MeasurementError):
        cal_leak.decision_fraction(data, "cke", "d_even", VDD, 0.1 * UI, 48)
    data = decision_run([1, 0] * 30)
    with pytest.raises(measure.MeasurementError):
        cal_leak.decision_fraction(data, "cke", "d_odd", VDD, 0.1 * UI, 48)


def test_undecided_counts_half():
    print("a level at vdd/2 counts half a one")
    fraction, undecided = cal_leak.ones_fraction([VDD, 0.0, VDD / 2, 0.0], VDD)
    assert fraction == pytest.approx(0.375)
    assert undecided == 1


@pytest.mark.parametrize("point", [77, 30, 64, 65, 2, 127])
def test_search_finds_the_point(point):
    print(f"a slicer whose ones drop below half at code {point}")
    found, tried = cal_leak.search_code(lambda code: 0.9 if code < point else 0.1)
    assert found == point
    assert len(tried) == 7


def test_search_half_is_low_enough():
    print("exactly half the decisions at a code ends the search there")
    found, _ = cal_leak.search_code(lambda code: 1.0 if code < 70 else (0.5 if code == 70 else 0.0))
    assert found == 70


@pytest.mark.parametrize("fraction, message", [(lambda code: 1.0, "always ones"),
                                               (lambda code: 0.0, "always zeros")])
def test_search_on_a_rail_fails(fraction, message):
    print(f"a slicer with {message} ends on a rail and fails")
    with pytest.raises(cal_leak.RailError) as error:
        cal_leak.search_code(fraction)
    assert error.value.code in (1, 128)


def test_search_rejects_bad_fraction():
    print("a fraction above one fails")
    with pytest.raises(measure.MeasurementError):
        cal_leak.search_code(lambda code: 1.5)


# Deck and netlist

def test_summer_gate_nets(tmp_path):
    print("isolated gates are probed inside the summer, plain gates on the CTLE output")
    isolated = tmp_path / "isolated.spice"
    isolated.write_text(".subckt rx_summer in_p in_n\nN1 a gate_p b c nmos_lvt\n"
                        "N2 a gate_n b c nmos_lvt\n.ends rx_summer\n")
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt rx_summer in_p in_n\nN1 a in_p b c nmos_lvt\n.ends rx_summer\n")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt rx_ctle a b\n.ends rx_ctle\n")
    assert cal_leak.summer_gates(isolated) == GATES
    assert cal_leak.summer_gates(plain) == ("ctle_p", "ctle_n")
    with pytest.raises(measure.MeasurementError):
        cal_leak.summer_gates(empty)


def test_repository_summer_isolates_its_gates():
    print("circuits/rx_summer.sp names its gate nets")
    assert cal_leak.summer_gates(ROOT / "circuits" / "rx_summer.sp") == GATES


def deck(quiet, cal=1, thresholds=None):
    codes = {"boost": 5, "clock_phase_ps": 34.0}
    return cal_leak.deck_text("header.spice", "cells.spice", codes, cal, quiet,
                              thresholds or {"tre": 77}, 60 * UI, ["v(cke)"], "run.txt")


def source(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_deck_codes():
    print("cal high, h1 at zero, even threshold 77, the others at 64")
    text = deck(quiet=False)
    assert source(text, "Vcal").endswith("{vdd}")
    assert all(source(text, f"Vh1c{bit}").endswith(" 0") for bit in range(5))
    high = {bit for bit in range(7) if source(text, f"Vtre{bit}").endswith("{vdd}")}
    assert high == {0, 2, 3, 6}
    assert {bit for bit in range(7) if source(text, f"Vtro{bit}").endswith("{vdd}")} == {6}
    assert source(deck(quiet=False, cal=0), "Vcal").endswith(" 0")


def test_quiet_transmitter_holds_zero():
    print("the quiet transmitter stays at its common mode, the PRBS one moves")
    for side in ("p", "n"):
        values = source(deck(quiet=True), f"Vtx_{side}").split("PWL(")[1].rstrip(")").split()[1::2]
        assert {float(value) for value in values} == {cal_leak.lane_deck.TX_COMMON}
    values = source(deck(quiet=False), "Vtx_p").split("PWL(")[1].rstrip(")").split()[1::2]
    assert len({float(value) for value in values}) == 3
