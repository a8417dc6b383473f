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


def write_sweep(path, even, odd, common=0.02, skip=None, swing=None):
    """A DC sweep file as the bench writes it: the codes in sweep order at their step values,
    with ramp points between them where one pin sits between the rails. Copy low holds the
    odd decision at 1 and copy high at 0, so the even output reads -h1 in low and +h1 in high;
    swing sets every held decision's q_p - q_n magnitude."""
    codes = summer.sweep_codes()
    steps = summer.code_steps(codes)
    swing = VDD if swing is None else swing
    lines = [" ".join(["v-sweep"] + summer.sweep_columns())]

    def row(step, pins, values):
        held = []
        for name, state in summer.HELD.items():
            held += [(2 * state[kind] - 1) * swing for kind in summer.SLICERS]
        numbers = [step, step] + pins + values + held
        lines.append(" ".join(f"{value:.9e}" for value in numbers))

    for index, (code, step) in enumerate(zip(codes, steps)):
        pins = [VDD * ((code >> bit) & 1) for bit in range(4, -1, -1)]
        values = [common - even[code], -common + odd[code], common + even[code], -common - odd[code]]
        if code != skip:
            row(step, pins, values)
        if index + 1 < len(codes):
            after = [VDD * ((codes[index + 1] >> bit) & 1) for bit in range(4, -1, -1)]
            count = round((steps[index + 1] - step) / summer.SWEEP_STEP)
            for point in range(1, count):
                share = point / count
                middle = [a + (b - a) * share for a, b in zip(pins, after)]
                row(step + point * summer.SWEEP_STEP, middle, [0.3, -0.3, 0.3, -0.3])
    Path(path).write_text("\n".join(lines) + "\n")


def ramp(top_mv, zero_mv=0.0):
    return (zero_mv + np.arange(32) * (top_mv - zero_mv) / 31) * 1e-3


# h1 from the two held states

def test_signed_h1_is_half_the_difference_of_the_states(tmp_path):
    print("h1 = (out(d=0) - out(d=1)) / 2, exactly, on both summers, from the two copies")
    path = tmp_path / "h1.txt"
    even, odd = ramp(100.0), ramp(90.0, 0.2)
    write_sweep(path, even, odd)
    tables = summer.read_h1(path, VDD)
    assert np.allclose(tables["even"], even, atol=1e-9)
    assert np.allclose(tables["odd"], odd, atol=1e-9)
    assert tables["even"][31] == pytest.approx(0.100, abs=1e-9)
    assert tables["swing"] == pytest.approx(VDD, abs=1e-9)


def test_swapped_feedback_pair_reads_negative(tmp_path):
    print("a summer whose tap adds the post-cursor gives a negative h1_max_mv")
    path = tmp_path / "h1.txt"
    write_sweep(path, -ramp(100.0), ramp(100.0))
    tables = summer.read_h1(path, VDD)
    assert tables["even"][31] == pytest.approx(-0.100, abs=1e-9)
    figures = summer.h1_figures({1: tables})
    assert figures["h1_max_mv"] == pytest.approx(-100.0, abs=1e-6)


def test_swapped_copies_read_negative(tmp_path):
    print("the copies' outputs swapped, as with the held states the wrong way round, read negative")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(90.0))
    lines = path.read_text().splitlines()
    header = lines[0].split()
    order = list(range(len(header)))
    for summer_name in ("sume", "sumo"):
        low, high = header.index(f"{summer_name}_low"), header.index(f"{summer_name}_high")
        order[low], order[high] = high, low
    lines = [" ".join(line.split()[index] for index in order) if number else line
             for number, line in enumerate(lines)]
    path.write_text("\n".join(lines) + "\n")
    tables = summer.read_h1(path, VDD)
    assert tables["even"][31] == pytest.approx(-0.100, abs=1e-9)
    assert tables["odd"][31] == pytest.approx(-0.090, abs=1e-9)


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


def code_row(path, step):
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[1:], start=1):
        if abs(float(line.split()[1]) - step) < 1e-9:
            return lines, index
    raise AssertionError(f"no row at step {step}")


def test_code_pin_between_rails_fails(tmp_path):
    print("a code pin at half the supply at a code fails")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0))
    lines, index = code_row(path, summer.code_steps(summer.sweep_codes())[3])
    words = lines[index].split()
    words[3] = f"{VDD / 2:.6e}"
    lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_h1(path, VDD)


@pytest.mark.parametrize("swing", [0.5 * VDD, -VDD, 0.0])
def test_held_swing_is_the_smallest_with_its_sign(tmp_path, swing):
    print(f"held decisions of {swing:.2f} V with their sign read back, and fail the check")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0), swing=swing)
    tables = summer.read_h1(path, VDD)
    assert tables["swing"] == pytest.approx(swing, abs=1e-9)
    with pytest.raises(MeasurementError):
        summer.swing_check(tables["swing"], VDD, "test")


def test_one_slicer_off_its_side_sets_the_swing(tmp_path):
    print("one odd slicer of copy high at 0.6 V against 0.7 V elsewhere sets the swing")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0))
    lines = path.read_text().splitlines()
    column = lines[0].split().index("q_odd_high")
    lines, index = code_row(path, summer.code_steps(summer.sweep_codes())[7])
    words = lines[index].split()
    words[column] = f"{-0.6:.6e}"
    lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    tables = summer.read_h1(path, VDD)
    assert tables["swing"] == pytest.approx(0.6, abs=1e-9)
    summer.swing_check(0.631, VDD, "test")
    with pytest.raises(MeasurementError):
        summer.swing_check(tables["swing"], VDD, "test")


def test_ramp_points_are_left_out(tmp_path):
    print("ramp points between codes, with outputs of 300 mV, leave h1 exact")
    path = tmp_path / "h1.txt"
    even, odd = ramp(95.0, 0.1), ramp(85.0, -0.2)
    write_sweep(path, even, odd)
    rows = len(path.read_text().splitlines()) - 1
    assert rows > 2 * len(summer.sweep_codes())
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


def test_file_without_a_swing_column_fails(tmp_path):
    print("a sweep without the held decisions, as the old bench wrote it, fails")
    path = tmp_path / "h1.txt"
    write_sweep(path, ramp(100.0), ramp(100.0))
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_h1(path, VDD)


# Sweep order, ramps and the held states

def test_codes_cover_every_code_once_one_pin_at_a_time():
    print("32 codes from 0, one pin changing between codes")
    codes = summer.sweep_codes()
    assert len(codes) == 32 and sorted(codes) == list(range(32))
    assert codes[0] == 0
    for code, following in zip(codes, codes[1:]):
        assert bin(code ^ following).count("1") == 1


def test_falls_ramp_and_rises_step():
    print("a falling pin and the rise out of code 0 ramp over FALL_POINTS points")
    codes = summer.sweep_codes()
    steps = np.array(summer.code_steps(codes))
    gaps = np.round(np.diff(steps) / summer.SWEEP_STEP).astype(int)
    assert np.all(np.diff(steps) > 0)
    for gap, code, following in zip(gaps, codes, codes[1:]):
        slow = bool(code & ~following) or (code == 0 and following > 0)
        assert gap == (summer.FALL_POINTS if slow else 1), (code, following)
    assert summer.FALL_POINTS >= 6
    # 15 falls and the rise out of 0
    assert np.count_nonzero(gaps == summer.FALL_POINTS) == 16


def test_held_states_are_opposite_and_held_by_end_codes():
    print("the phases held opposite, the error slicer with the even, code 127 for 0 and 0 for 1")
    assert summer.HOLD_CODES == {0: 127, 1: 0}
    for held in summer.HELD.values():
        assert held["even"] != held["odd"]
        assert held["err"] == held["even"]
        codes = summer.held_codes(held)
        assert codes["tre"] == (127 if held["even"] == 0 else 0)
        assert codes["tro"] == (127 if held["odd"] == 0 else 0)
        assert codes["lvl"] == 64
    assert {state["even"] for state in summer.HELD.values()} == {0, 1}


def pwl_levels(line):
    numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", line.split("V(step),")[1])]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_deck_pins_follow_the_codes():
    print("the deck's pin sources give every code at its step, rails only, clocks high")
    lines = summer.codes_circuit(VDD)
    codes = summer.sweep_codes()
    steps = np.array(summer.code_steps(codes))
    for bit in range(5):
        line = next(item for item in lines if item.startswith(f"Bh1c{bit} "))
        at, levels = pwl_levels(line)
        assert np.allclose(np.interp(steps, at, levels), [VDD * (code >> bit & 1) for code in codes])
    assert "Vclock clock 0 {vdd}" in lines


def decision_sources(lines):
    """Sources and resistors that touch a decision net."""
    nets = {"d_even", "d_odd", "d_err", "qe_n", "qo_n", "qx_n"}
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() not in "VBEIGR":
            continue
        for word in words[1:]:
            base = word.split(".")[-1]
            if any(base == net or base.startswith(net + "_") for net in nets):
                found.append(line)
    return found


def test_sweep_deck_forces_no_decision():
    print("nothing but rx_dfe touches a decision net, and the threshold pins sit at the end codes")
    lines = summer.codes_circuit(VDD)
    assert decision_sources(lines) == []
    assert decision_sources(["Vhold d_odd_low 0 0", "Bhold xdfe_high.qe_n 0 V=0.7"]) != []
    for name, held in summer.HELD.items():
        start = lines.index(next(line for line in lines if line.startswith(f"Xdfe_{name} ")))
        pins = [word for word in " ".join(lines[start:start + 3]).split() if word != "+"]
        tre, tro = pins[11:18], pins[18:25]
        assert tre == ["vdd" if bit else "0" for bit in reversed(summer.bits_of(summer.HOLD_CODES[held["even"]], 7))]
        assert tro == ["vdd" if bit else "0" for bit in reversed(summer.bits_of(summer.HOLD_CODES[held["odd"]], 7))]
        assert pins[3:6] == ["clock", "clock", "cal"]


# Clocked hold check

def hold_run(final=VDD, late=None):
    """Every decision of the clocked run on its held side from 60 ps, at final volts; late
    moves one decision (copy, slicer, volts) in the last clock period."""
    time = np.arange(0, summer.hold_stop() + 0.25e-12, 0.5e-12)
    data = {"time": time}
    for name, _, held in summer.hold_copies():
        for kind, (decision, complement) in summer.SLICERS.items():
            sign = 2 * held[kind] - 1
            swing = np.where(time > 60e-12, final, 0.0) * sign
            if late and late[:2] == (name, kind):
                swing = np.where(time > summer.hold_stop() - 50e-12, late[2] * sign, swing)
            data[f"v({decision}_{name})"] = VDD / 2 + swing / 2
            data[f"v(xdfe_{name}.{complement})"] = VDD / 2 - swing / 2
    return data


def test_hold_copies_cover_both_codes_and_states():
    print("copies at h1 codes 0 and 31, each in both held states")
    copies = summer.hold_copies()
    assert sorted((code, held["even"]) for _, code, held in copies) == [(0, 0), (0, 1), (31, 0), (31, 1)]
    assert len({name for name, _, _ in copies}) == 4


def test_hold_figures_known_answer():
    print("decisions at 0.69 V with their sign read 0.69 V")
    figures, where = summer.hold_figures(hold_run(0.69), VDD, summer.hold_stop())
    assert figures["held_swing_clocked_min_v"] == pytest.approx(0.69, abs=1e-9)


@pytest.mark.parametrize("late", [("high31", "odd", -0.69), ("low0", "err", 0.5), ("low31", "even", 0.01)])
def test_hold_figures_catch_a_decision_off_its_side(late):
    print(f"{late[1]} slicer of copy {late[0]} at {late[2]} V in the last period sets the figure")
    figures, where = summer.hold_figures(hold_run(0.69, late), VDD, summer.hold_stop())
    assert figures["held_swing_clocked_min_v"] == pytest.approx(late[2], abs=1e-9)
    assert where == f"{late[1]} slicer of copy {late[0]}"
    with pytest.raises(MeasurementError):
        summer.swing_check(figures["held_swing_clocked_min_v"], VDD, where)


def test_hold_figures_refuse_short_or_missing_runs():
    print("a run that stops early or lacks a probe fails")
    data = hold_run()
    short = {name: values[: values.size // 2] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        summer.hold_figures(short, VDD, summer.hold_stop())
    del data["v(d_err_high0)"]
    with pytest.raises(MeasurementError):
        summer.hold_figures(data, VDD, summer.hold_stop())


def test_hold_deck_starts_free_on_running_clocks():
    print("the clocked run has bench clocks, clock buffers, no guess and no forced decision")
    deck = summer.hold_deck(Path("/tmp/h.spice"), Path("/tmp/n.spice"), VDD, summer.hold_stop(),
                            Path("/tmp/hold.txt"))
    lines = deck.splitlines()
    assert decision_sources(lines) == []
    assert not any(line.startswith((".nodeset", ".ic")) for line in lines)
    assert sum(line.startswith("Xckbuf_") for line in lines) == 4
    assert sum(line.startswith("Xdfe_") for line in lines) == 4
    ceiling = float(next(line for line in lines if line.startswith(".tran")).split()[4])
    assert ceiling <= summer.CLOCK_EDGE / 2
    # Each slicer's first decision, near 100 ps (even) and 180 ps (odd), lies before the window read
    assert summer.hold_stop() - summer.CLOCK_PERIOD > summer.PHASE + summer.UI + 60e-12


def test_held_swing_figure_is_the_worst_seed():
    print("held_swing_min_v is the smallest over the seeds, in both orders")
    for order in ((1, 2), (2, 1)):
        swings = {1: 0.69, 2: 0.65}
        tables = {seed: {"even": ramp(90.0), "odd": ramp(90.0), "swing": swings[seed]} for seed in order}
        assert summer.h1_figures(tables)["held_swing_min_v"] == pytest.approx(0.65)
    tables[1].pop("swing")
    with pytest.raises(MeasurementError):
        summer.h1_figures(tables)


def test_deck_sweeps_every_code():
    print("the DC sweep runs from 0 to the last code in SWEEP_STEP with the tighter reltol")
    runs = [(Path("/tmp/a.inc"), Path("/tmp/h1_a.txt"))]
    deck = summer.codes_deck(Path("/tmp/h.spice"), Path("/tmp/n.spice"), VDD, runs, {"nbias_low": 0.37})
    last = summer.code_steps(summer.sweep_codes())[-1]
    assert f"dc vstep 0 {last:g} {summer.SWEEP_STEP:g}" in deck
    assert f".option reltol={summer.RELTOL:g}" in deck
    assert "wrdata /tmp/h1_a.txt " + " ".join(summer.sweep_columns()) in deck
    assert ".nodeset v(nbias_low)=0.37" in deck
    assert "let q_odd_high = v(d_odd_high) - v(xdfe_high.qo_n)" in deck


def test_guess_deck_raises_the_clocks_once():
    print("the guess run starts with the clocks low and ends with them high")
    deck = summer.guess_deck(Path("/tmp/h.spice"), Path("/tmp/n.spice"), VDD, Path("/tmp/g.raw"))
    line = next(item for item in deck.splitlines() if item.startswith("Vclock "))
    values = [float(word.replace("{vdd}", str(VDD))) for word in re.findall(r"[-+0-9.e]+|\{vdd\}", line.split("PWL(")[1])]
    assert values[1] == 0 and values[-1] == VDD
    assert values[-2] < summer.SETTLE_STOP - summer.SETTLE_KEEP
    assert "write /tmp/g.raw" in deck


def write_raw(path, names, points):
    lines = ["Title: test", "Plotname: Transient Analysis", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names, start=1)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def test_read_final_takes_the_last_point(tmp_path):
    print("the last point's node voltages, currents and device-internal nodes left out")
    names = [(f"v(node{index})", "voltage") for index in range(24)]
    names += [("i(vdd)", "current"), ("v(n.xa.n1#dint)", "voltage")]
    first = [1e-12] + [0.1] * 26
    last = [2e-12] + [0.01 * index for index in range(24)] + [5e-3, 0.3]
    write_raw(tmp_path / "g.raw", names, [first, last])
    found = summer.read_final(tmp_path / "g.raw")
    assert len(found) == 24
    assert found["node7"] == pytest.approx(0.07)
    assert "i(vdd)" not in found and not any("#" in name for name in found)


def test_read_final_refuses_bad_files(tmp_path):
    print("a missing, cut or garbled raw file fails")
    with pytest.raises(MeasurementError):
        summer.read_final(tmp_path / "none.raw")
    names = [(f"v(node{index})", "voltage") for index in range(24)]
    write_raw(tmp_path / "g.raw", names, [[1e-12] + [0.1] * 24])
    text = (tmp_path / "g.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-4]) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_final(tmp_path / "cut.raw")
    (tmp_path / "bad.raw").write_text("\n".join(text).replace("1.000000000000000e-01", "nope", 1) + "\n")
    with pytest.raises(MeasurementError):
        summer.read_final(tmp_path / "bad.raw")


def test_cells_missing_from_the_leaf_netlist(tmp_path):
    print("rx_slicer_lv comes from circuits/ when the leaf netlist holds only rx_slicer")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_slicer a b\n.ends rx_slicer\n.subckt rx_div a\n.ends\n")
    assert summer.missing_cells(netlist) == ["rx_slicer_lv", "rx_retime", "rx_dmx2"]
    path = summer.extra_cells(tmp_path, netlist)
    text = path.read_text()
    assert ".subckt rx_slicer_lv " in text and ".ends rx_slicer_lv" in text
    assert not re.search(r"(?m)^\.subckt rx_slicer ", text)
    with pytest.raises(summer.SummerError):
        summer.cell_text("rx_nothing")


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
