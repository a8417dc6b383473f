"""Slicer residual check"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import char_params  # noqa: E402
import lane_deck  # noqa: E402
import residual  # noqa: E402
from tools import mismatch, spice  # noqa: E402

PARAMS = ROOT / "model" / "params_tt_25c.txt"
LIMIT = 12e-3


@pytest.fixture(scope="module")
def shaped():
    """The committed parameter file, for tests that need only its thresholds and offsets."""
    return PARAMS


# Arithmetic

def test_known_residuals():
    print("trip less its summer's offset, the error slicer against the even summer")
    found = residual.residuals({"even": 0.010, "odd": -0.004, "err": 0.009},
                               {"even": 0.006, "odd": -0.002})
    assert found["even"] == pytest.approx(0.004)
    assert found["odd"] == pytest.approx(-0.002)
    assert found["err"] == pytest.approx(0.003)
    assert found["max"] == pytest.approx(0.004)
    larger = residual.residuals({"even": 0.010, "odd": -0.004, "err": 0.030},
                                {"even": 0.006, "odd": -0.002})
    assert larger["err"] == pytest.approx(0.024) and larger["max"] == pytest.approx(0.004)
    figures = residual.figures(found)
    assert figures["residual_even_mv"] == pytest.approx(4.0)
    assert figures["residual_max_mv"] == pytest.approx(4.0)


def test_a_swapped_offset_sign_reads_the_sum():
    print("a summer offset of the other sign moves the residual by twice the offset")
    right = residual.residuals({"even": 0.010}, {"even": 0.006})
    wrong = residual.residuals({"even": 0.010}, {"even": -0.006})
    assert right["even"] == pytest.approx(0.004)
    assert wrong["even"] == pytest.approx(0.016)


@pytest.mark.parametrize("even, odd, worst", [(0.003, -0.009, 0.009), (-0.009, 0.003, 0.009),
                                              (0.011, -0.002, 0.011), (-0.002, 0.011, 0.011)])
def test_worst_slicer_in_either_order(even, odd, worst):
    print(f"even {even * 1e3:+.0f} mV, odd {odd * 1e3:+.0f} mV: worst magnitude {worst * 1e3:.0f} mV")
    found = residual.residuals({"even": even, "odd": odd}, {"even": 0.0, "odd": 0.0})
    assert found["max"] == pytest.approx(worst)
    assert found["max"] > 0


@pytest.mark.parametrize("trips, offsets", [
    ({}, {}),
    ({"even": 0.01}, {}),
    ({"even": 0.01}, {"even": float("nan")}),
    ({"even": None}, {"even": 0.0}),
    ({"err": 0.1}, {"odd": 0.0}),
    ({"err": 0.1}, {"even": 0.0}),
    ({"err": "high"}, {"even": 0.0}),
    ({"lost": 0.1}, {"even": 0.0}),
])
def test_missing_or_garbled_data_fails(trips, offsets):
    print(f"{trips} with offsets {offsets} must fail")
    with pytest.raises(residual.ResidualError):
        residual.residuals(trips, offsets)


def test_bracket_between_the_decisions():
    print("trip half way between the highest level decided low and the lowest decided high")
    trip, width = residual.bracket([0.0, 0.004, 0.002, 0.003, 0.0025], [0, 1, 0, 1, 1])
    assert trip == pytest.approx(0.00225)
    assert width == pytest.approx(0.0005)
    assert residual.bracket([0.01, 0.02], [1, 1]) == (None, None)
    assert residual.bracket([0.01, 0.02], [0, 0]) == (None, None)
    with pytest.raises(residual.ResidualError):
        residual.bracket([0.01, 0.02], [0, 1, 1])
    with pytest.raises(residual.ResidualError):
        residual.bracket([0.01, float("nan")], [0, 1])


def test_offsets_file(tmp_path):
    print("each summer's offset as the mean of both held copies; a lost hold, a missing copy or value fails")
    path = tmp_path / "offset.txt"
    head = "copy sume sumo ctle q_even q_odd q_err\n"
    low = "low 0.026 0.004 0.006 -0.69 0.69 -0.69\n"
    high = "high -0.060 -0.010 0.006 0.69 -0.69 0.69\n"
    path.write_text(head + low + high)
    offsets = residual.read_offsets(path, 0.7)
    assert offsets["even"] == pytest.approx(-0.017)
    assert offsets["odd"] == pytest.approx(-0.003)
    assert offsets["ctle"] == pytest.approx(0.006)
    path.write_text(head + high + low)
    assert residual.read_offsets(path, 0.7)["odd"] == pytest.approx(-0.003)
    for text in (head + low, head + low + low, head + low + high.replace("-0.060", "nope"),
                 head + low + "high -0.060 0.006 0.69 -0.69 0.69\n",
                 head + low + high.replace("0.69 -0.69 0.69", "0.69 0.69 0.69"),
                 head + low.replace("-0.69 0.69 -0.69", "-0.69 0.60 -0.69") + high):
        path.write_text(text)
        with pytest.raises(residual.ResidualError):
            residual.read_offsets(path, 0.7)
    with pytest.raises(residual.ResidualError):
        residual.read_offsets(tmp_path / "none.txt", 0.7)


def test_seed_nodes_file(tmp_path):
    print("node voltages of the seed's ASCII raw file; a missing or empty file fails")
    path = tmp_path / "nodes.raw"
    names = [f"node{index}" for index in range(30)]
    head = "".join(f"\t{index}\tv({name})\tvoltage\n" for index, name in enumerate(names))
    values = "".join(f" {index * 0.01:.4e}\n" for index in range(len(names)))
    path.write_text(f"Variables:\n{head}\nValues:\n 0\n{values}")
    nodes = residual.read_nodes(path)
    assert nodes["node7"] == pytest.approx(0.07)
    path.write_text("no values here\n")
    with pytest.raises(residual.ResidualError):
        residual.read_nodes(path)
    with pytest.raises(residual.ResidualError):
        residual.read_nodes(tmp_path / "none.txt")


def test_held_decision_checked_throughout():
    print("the held decision must stay at 0 at every point of the run; a lost hold, early or late, fails")
    time = np.arange(0.0, 600e-12, 1e-12)
    held = np.zeros(time.size)
    data = {"time": time, "v(d_odd)": held, "v(xdfe.qo_n)": 0.7 - held}
    assert residual.held_check(data, "even", 0.7) == pytest.approx(0.7)
    for start in (0.0, 400e-12):
        flipped = np.where((time >= start) & (time < start + 20e-12), 0.7, held)
        with pytest.raises(residual.ResidualError):
            residual.held_check(dict(data, **{"v(d_odd)": flipped, "v(xdfe.qo_n)": 0.7 - flipped}), "even", 0.7)
    weak = dict(data, **{"v(d_odd)": held + 0.05, "v(xdfe.qo_n)": 0.65 - held})
    with pytest.raises(residual.ResidualError):
        residual.held_check(weak, "even", 0.7)
    odd = {"time": time, "v(d_even)": held, "v(xdfe.qe_n)": 0.7 - held}
    assert residual.held_check(odd, "odd", 0.7) == pytest.approx(0.7)
    print("a decision held at 1 passes only as a 1")
    with pytest.raises(residual.ResidualError):
        residual.held_check(odd, "odd", 0.7, value=1)
    high = {"time": time, "v(d_even)": 0.7 - held, "v(xdfe.qe_n)": held}
    assert residual.held_check(high, "odd", 0.7, value=1) == pytest.approx(0.7)


def known_search(tmp_path, vdd=0.7, aperture=7e-12, trip=0.0032, count=6, edge=5e-12):
    """A written waveform: cke crossing half supply an aperture before each instant, the summer
    at a level of its own from 20 ps before each instant, the decision from 20 ps after it."""
    search = residual.Search("even", 0.0, 0.002, 200e-12)
    time = np.arange(0.0, search.instants(count)[-1] + residual.READ + edge, 0.5e-12)
    clock = np.where(((time - (200e-12 - aperture)) % residual.PERIOD) < residual.PERIOD / 2, vdd, 0.0)
    levels = trip + 0.004 * np.cos(np.arange(count) * 1.7)
    summer = np.full(time.size, levels[0])
    decision = np.zeros(time.size)
    for index, instant in enumerate(search.instants(count)):
        summer[time >= instant - 20e-12] = levels[index]
        decision[time >= instant + 20e-12] = vdd * (levels[index] > trip)
    data = {"time": time, "v(sume_p)": 0.5 + summer / 2, "v(sume_n)": 0.5 - summer / 2, "v(cke)": clock,
            "v(cko)": np.roll(clock, int(residual.UI / 0.5e-12)), "v(d_even)": decision}
    return search, data, levels


def test_search_read_from_a_known_waveform(tmp_path):
    print("levels at clock crossing plus aperture, decisions once the slicer is in reset, trip of a known slicer")
    search, data, levels = known_search(tmp_path)
    residual.read_search(data, search, 7e-12, 0.7)
    assert search.levels == pytest.approx(levels, abs=1e-9)
    assert list(search.decisions) == list(levels > 0.0032)
    assert search.trip == pytest.approx(0.0032, abs=0.5 * search.width + 1e-9)
    assert 0 < search.width < 0.003


def test_search_reads_only_the_decisions_the_run_reached(tmp_path):
    print("a run stopped early gives as many decisions as it reached; one decision alone fails")
    search, data, levels = known_search(tmp_path, count=4)
    residual.read_search(data, search, 7e-12, 0.7)
    assert search.levels.size == 4
    short = {name: values[data["time"] < search.first + residual.PERIOD] for name, values in data.items()}
    with pytest.raises(residual.ResidualError):
        residual.read_search(short, search, 7e-12, 0.7)


def test_search_with_clock_edges_out_of_place_fails(tmp_path):
    print("instants a quarter period away from the clock edges fail, as does a clock that never rises")
    search, data, _ = known_search(tmp_path)
    late = residual.Search("even", 0.0, 0.002, search.first + residual.PERIOD / 3)
    with pytest.raises(residual.ResidualError):
        residual.read_search(data, late, 7e-12, 0.7)
    still = dict(data, **{"v(cke)": np.zeros(data["time"].size)})
    with pytest.raises(residual.ResidualError):
        residual.read_search(still, search, 7e-12, 0.7)


def test_model_facts_of_the_committed_file():
    print("front-end gain, h1 and thresholds at the codes from the tt_25c parameter file")
    codes = {"boost": 3, "h1": 4, "thr_even": 64, "thr_odd": 70, "thr_err": 78}
    facts = residual.model_facts(PARAMS, codes)
    records = char_params.read(PARAMS)
    assert facts["h1"]["sume"] == pytest.approx(records["h1_even_v"][4])
    assert facts["threshold"]["odd"] == pytest.approx(records["thr_odd_v"][4 * 128 + 70])
    assert facts["threshold"]["err"] == pytest.approx(records["thr_err_v"][4 * 128 + 78])
    assert 0.3 < facts["gain"] < 5


def test_model_offsets_take_the_ctle_through_the_summer(tmp_path, shaped):
    print("slicer offset less the summer's and the CTLE's times the summer gain, each with its own sign")
    records = char_params.read(shaped)
    records.update(ctle_offset_v=[0.010], summer_gain=[2.0], summer_offset_v=[0.003, -0.004],
                   offset_even_v=[0.020], offset_odd_v=[-0.030])
    path = char_params.write(tmp_path / "params.txt", records, ["known offsets"])
    facts = residual.model_facts(path, {"boost": 3, "h1": 4, "thr_even": 64, "thr_odd": 64, "thr_err": 64})
    assert facts["offset"]["even"] == pytest.approx(0.020 - 0.020 - 0.003)
    assert facts["offset"]["odd"] == pytest.approx(-0.030 - 0.020 + 0.004)
    assert facts["offset"]["err"] == pytest.approx(0.0 - 0.020 - 0.003)


def test_plan_from_the_model_facts():
    print("start and step at the pads, first counted instant one period after the slicer's clock first rises")
    facts = {"gain": 2.0, "aperture": 7e-12, "clock": {"cke": 18e-12, "cko": 15e-12},
             "h1": {"sume": 0.010, "sumo": 0.012}, "offset": {"even": 0.004, "odd": -0.006, "err": 0.0},
             "threshold": {"even": 0.030, "odd": 0.020, "err": 0.2}}
    even, odd = residual.plan(facts, "even", 40e-12), residual.plan(facts, "odd", 40e-12)
    edge = residual.lane_deck.CLOCK_EDGE / 2
    assert even.first == pytest.approx(40e-12 + edge + 18e-12 + residual.PERIOD + 7e-12)
    assert odd.first == pytest.approx(40e-12 + edge + 15e-12 + residual.PERIOD + 7e-12)
    assert even.held == 1 and odd.held == 1
    assert even.start == pytest.approx((0.030 + 0.010 + 0.004) / 2.0)
    assert odd.start == pytest.approx((0.020 + 0.012 - 0.006) / 2.0)
    low = residual.plan(dict(facts, threshold={"even": -0.030, "odd": 0.004, "err": 0.2}), "odd", 40e-12)
    assert low.held == 0 and low.start == pytest.approx((0.004 - 0.012 - 0.006) / 2.0)
    assert even.step == pytest.approx(residual.FIRST_STEP / 2.0)
    assert residual.plan(facts, "even", 40e-12, 8.0).step == pytest.approx(8 * residual.FIRST_STEP / 2.0)


def test_latches_at_rest_follow_the_searches():
    print("each data latch at rest where a search holds it; the error slicer's search gives way to the even's")
    facts = {"gain": 2.0, "aperture": 7e-12, "clock": {"cke": 18e-12, "cko": 15e-12},
             "h1": {"sume": 0.010, "sumo": 0.012}, "offset": {"even": 0.0, "odd": 0.0, "err": 0.0},
             "threshold": {"even": 0.003, "odd": -0.002, "err": -0.2}}
    assert residual.rest_latches(facts, 40e-12, ("even", "odd")) == {"even": 0, "odd": 1, "err": 0}
    assert residual.rest_latches(facts, 40e-12, ("err", "odd")) == {"even": 0, "odd": 0, "err": 0}
    assert residual.rest_latches(facts, 40e-12, ("even", "err")) == {"even": 0, "odd": 1, "err": 0}


# Draw plumbing

def test_include_goes_first_in_the_control_block(tmp_path):
    print("the include opens the .control block; a deck without one fails")
    draw = mismatch.Draw(1, {"xdfe.xslc_even.nin_p": 0.001, "xdfe.xslc_odd.nin_p": 0.002}, tmp_path)
    text = draw.apply("deck", "* title\n.control\nop\n.endc\n", [("xdfe.xslc_even.", "xa."), ("xdfe.xslc_even.", "xb.")])
    lines = text.splitlines()
    assert lines[2] == f".include {tmp_path / 'deck.mismatch.inc'}"
    include = (tmp_path / "deck.mismatch.inc").read_text()
    assert "alter @n.xa.nin_p[delvtrand] = 1.000000e-03" in include
    assert "alter @n.xb.nin_p[delvtrand] = 1.000000e-03" in include
    assert "xslc_odd" not in include
    with pytest.raises(mismatch.MismatchError):
        draw.apply("bad", "* title\nop\n", [("xdfe.", "xdfe.")])


def test_planted_shift_adds_to_one_device(tmp_path):
    print("a planted shift moves the named device only; an unknown device fails")
    draw = mismatch.Draw(1, {"a.n1": 0.001, "a.n2": 0.002}, tmp_path)
    planted = draw.planted({"a.n1": 0.05})
    assert planted.values == pytest.approx({"a.n1": 0.051, "a.n2": 0.002})
    assert draw.values["a.n1"] == pytest.approx(0.001)
    with pytest.raises(mismatch.MismatchError):
        draw.planted({"a.n3": 0.05})


def test_residual_deck_maps_onto_the_lane_draw(tmp_path):
    print("every prefix of the residual deck's mapping holds lane devices")
    header, netlist = spice.setup(tmp_path, "tt_25c")
    draw = lane_deck.lane_draw(tmp_path, header, netlist)
    lines = mismatch.alter_lines(draw.values, residual.MAPPING)
    assert any(".xdfe.xslc_even.nin_p[" in line for line in lines)
    assert any("@n.xdmx_odd.n" in line for line in lines)
    assert not any("xdmx_even" in line or "xdmx_err" in line for line in lines)


# Search on a behavioural slicer

def behavioural_search(folder, trip, start=0.0, polarity=1, scale=1.0):
    """The deck's search driving an ideal summer (the input, one for one) and a slicer that
    takes its decision 5 to 15 ps after each instant; polarity -1 swaps its decision."""
    vdd = 0.7
    search = residual.Search("even", start, scale * residual.FIRST_STEP, 300e-12, scale)
    edge = residual.lane_deck.CLOCK_EDGE
    half = residual.PERIOD / 2 - edge
    capture = residual.window(search.first - residual.PERIOD, (5e-12, 10e-12))
    above = f"(v(sume_p) - v(sume_n) > {trip:.6e} ? 1 : 0)"
    decide = above if polarity > 0 else f"(1 - {above})"
    lines = ["* Behavioural search", "Vdd vdd 0 0.7",
             f"Vck cke 0 PULSE(0 {vdd} {search.first - residual.PERIOD - edge / 2:.6e} {edge} {edge} "
             f"{half:.6e} {residual.PERIOD:.6e})",
             "Bsum_p sume_p 0 V = 0.5 + v(input) / 2", "Bsum_n sume_n 0 V = 0.5 - v(input) / 2",
             "Cdecision d_even 0 1",
             f"Bdecision 0 d_even I = 40 * ({vdd} * {decide} - v(d_even)) * {capture}",
             f"Binput input 0 V = {start:.6e} + v(search_moved)"]
    lines += residual.search_lines(search, vdd)
    stop = search.instants()[-1] + residual.READ + residual.DONE[1]
    data = folder / "search.txt"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "stop when v(search_done) > 0.5",
              f"tran 0.1p {stop:.6e} 0 0.5p", f"wrdata {data} v(sume_p) v(sume_n) v(cke) v(d_even)",
              "echo tuba-run-complete", ".endc", ".end", ""]
    deck = folder / "search.sp"
    deck.write_text("\n".join(lines))
    spice.run(deck, folder)
    measured = residual.measure.read_wrdata(data)
    measured["v(cko)"] = measured["v(cke)"]
    return residual.read_search(measured, search, 0.0, vdd)


def test_search_near_its_start(tmp_path):
    print("trip 2.6 mV above the start: steps of 1 and 2 mV, then back by 1; stops there")
    search = behavioural_search(tmp_path, 0.0026)
    assert search.levels * 1e3 == pytest.approx([0, 1, 3, 2], abs=0.01)
    assert list(search.decisions) == [False, False, True, False]
    assert search.trip == pytest.approx(0.0025, abs=1e-5) and search.width == pytest.approx(0.001, abs=1e-5)


def test_search_stops_at_once_inside_a_step(tmp_path):
    print("trip 0.4 mV below the start: one step of 1 mV turns the decision, and the search stops")
    search = behavioural_search(tmp_path, -0.0004)
    assert search.levels * 1e3 == pytest.approx([0, -1], abs=0.01)
    assert list(search.decisions) == [True, False]
    assert search.trip == pytest.approx(-0.0005, abs=1e-5)


@pytest.mark.parametrize("trip", [0.0503, -0.0371])
def test_search_far_from_its_start(tmp_path, trip):
    print(f"trip {trip * 1e3:+.1f} mV: the steps double until the decision turns, then halve to 1 mV")
    search = behavioural_search(tmp_path, trip)
    assert 0.4 * residual.RESOLUTION < search.width <= 1.01 * residual.RESOLUTION
    assert abs(search.trip - trip) <= 0.5 * search.width + 1e-6
    assert search.levels.size <= search.count


def test_search_with_the_decision_swapped_never_turns(tmp_path):
    print("a slicer that decides the wrong way round drives the search away: no trip, given up after the doublings")
    search = behavioural_search(tmp_path, 0.0026, polarity=-1)
    assert search.trip is None
    assert search.levels.size == residual.DOUBLINGS + 1
    assert search.levels[-1] == pytest.approx(-(2 ** residual.DOUBLINGS - 1) * residual.FIRST_STEP, abs=1e-5)


def test_search_beyond_its_reach_gives_up_and_the_wider_one_finds_it(tmp_path):
    print("trip 90 mV away: the first search gives up at its reach, one with steps eight times longer brackets it")
    search = behavioural_search(tmp_path, 0.090)
    assert search.trip is None and search.levels.size == residual.DOUBLINGS + 1
    wider = behavioural_search(tmp_path, 0.090, scale=residual.RETRY_STEP)
    assert abs(wider.trip - 0.090) <= 0.5 * wider.width + 1e-6
    assert 0.4 * residual.RESOLUTION < wider.width <= 1.01 * residual.RESOLUTION


# Decks

def test_decks_hold_the_lane_blocks_with_their_loads(tmp_path, shaped):
    print("search deck: front end, DFE, clock buffer and decision loads, the other phase held by its top "
          "code and no source on a decision net; seed: both held copies, cal released, clocks high")
    codes = {"boost": 3, "h1": 4, "thr_even": 64, "thr_odd": 70, "thr_err": 78}
    facts = residual.model_facts(shaped, codes)
    search = residual.plan(facts, "odd", PHASE)
    search.held = 0
    guess = {"xdfe_low.xslc_odd.outp": 0.7, "xdfe.xslc_odd.outp": 0.0, "clock": 0.7, "sumo_p_high": 0.5,
             "xdfe.xthdac_even.code0_b": 0.7, "xdfe.xthdac_even.ladder": 0.3, "xdfe.the_p": 0.4,
             "xdfe.xthdac_odd.ladder": 0.2}
    latches = {"even": 0, "odd": 1, "err": 0}
    rest = residual.guess_deck("h.sp", "n.sp", codes, latches, tmp_path / "guess.raw")
    seed = residual.seed_deck("h.sp", "n.sp", codes, 0.7, guess, tmp_path / "offset.txt")
    deck = residual.search_deck("h.sp", "n.sp", codes, PHASE, search, 0.7, guess, latches, tmp_path / "data.txt")
    for instance in ("Xterm", "Xctle1", "Xctle2", "Xdfe", "Xckbuf", "Xdiv", "Xret_even", "Xret_err", "Xdmx_odd"):
        assert f"\n{instance} " in deck and f"\n{instance} " in rest
    for copy in ("low", "high"):
        for text in (seed, rest):
            assert f"\nXdfe_{copy} " in text and f"Rsrc_p_{copy} src_p_{copy} pad_p_{copy} 50" in text
    assert "\nXckbuf_" not in seed and "\nXdmx_odd_" not in seed
    assert "Vclock clock 0 DC {vdd}" in seed and "Vclock clock 0 PWL(" in rest
    assert ".ic v(d_odd_low)={vdd} v(xdfe_low.qo_n)=0" in rest and ".ic v(d_even_low)=0" in rest
    for text in (seed, deck, rest):
        assert "Vcal cal 0 0" in text
        assert not any(line.split()[0].lower().startswith(("vd_", "vhold", "vq")) for line in text.splitlines()
                       if line.strip())
    assert ".nodeset v(xdfe_low.xslc_odd.outp)=0.7" in seed and ".nodeset v(xdfe.xslc_odd.outp)" not in seed
    assert "Rsrc_p src_p pad_p 50" in deck and "Rck_p cks_p ck_p 50" in deck
    levels = [line.split()[-1] for line in deck.splitlines() if line.startswith("Vtre")]
    assert levels == ["{vdd}"] * 7
    assert ".ic v(d_even)=0 v(xdfe.qe_n)={vdd}" in deck and ".ic v(d_odd)={vdd} v(xdfe.qo_n)=0" in deck
    assert ".ic v(d_odd)={vdd} v(xdfe.qo_n)=0" in rest and ".ic v(d_err)=0 v(xdfe.qx_n)={vdd}" in rest
    assert ".nodeset v(xdfe.xslc_odd.outp)=0" in deck and "_low" not in deck and "v(clock)" not in deck
    assert "xthdac_even.ladder" not in deck and "v(xdfe.the_p)" not in deck
    assert ".nodeset v(xdfe.xthdac_even.code0_b)=0\n" in deck and ".nodeset v(xdfe.xthdac_odd.ladder)=0.2" in deck
    assert f"Bck_n cks_n 0 V = {{vdd}} * (time < {PHASE:.6e} ?" in deck
    assert f"Bck_p cks_p 0 V = {{vdd}} * (time < {PHASE + residual.UI:.6e} ?" in deck
    ceiling = float(deck.split("\ntran ")[1].split()[3])
    assert 0 < ceiling <= 3e-12

    print("the other phase held at 1 by its bottom code")
    search.held = 1
    deck = residual.search_deck("h.sp", "n.sp", codes, PHASE, search, 0.7, guess, latches, tmp_path / "data.txt")
    levels = [line.split()[-1] for line in deck.splitlines() if line.startswith("Vtre")]
    assert levels == ["0"] * 7
    assert ".ic v(d_even)={vdd} v(xdfe.qe_n)=0" in deck and ".ic v(d_odd)={vdd} v(xdfe.qo_n)=0" in deck


def test_check_without_a_known_slicer_fails(tmp_path):
    print("no slicer, or an unknown one, fails before any run")
    for kinds in ((), ("even", "lost")):
        with pytest.raises(residual.ResidualError):
            residual.check(tmp_path, "h.sp", "n.sp", None, CODES, PHASE, PARAMS, 0.7, kinds=kinds)


# Planted even-to-odd offset on transistors

PLANT = 0.06
CODES = {"boost": 3, "h1": 4, "thr_err": 78, "thr_even": 64, "thr_odd": 64}
PHASE = 10e-12


def run_check(folder, header, netlist, draw, params, even, odd):
    codes = {**CODES, "thr_even": even, "thr_odd": odd}
    found = residual.check(folder, header, netlist, draw, codes, PHASE, params, 0.7, kinds=("even", "odd"))
    print(f"trims {even} and {odd}: residual even {found['residual']['even'] * 1e3:+.2f} mV, "
          f"odd {found['residual']['odd'] * 1e3:+.2f} mV, {found['decisions']} decisions, "
          f"{found['cpu_seconds']:.0f} CPU s", flush=True)
    return found


def model_with(path, predicted, codes, error, source):
    """The committed parameter file with each data slicer's offset set so that the check starts
    at the predicted residual at the codes, less the error of the model's last start."""
    records = char_params.read(source)
    for index, kind in enumerate(("even", "odd")):
        threshold = records[f"thr_{kind}_v"].reshape(32, 128)[CODES["h1"], codes[kind]]
        records[f"offset_{kind}_v"] = [predicted[kind] - error[kind] - threshold + records["summer_offset_v"][index]]
    return char_params.write(path, records, ["data slicer offsets moved to the predicted residuals"])


def start_error(found, predicted, error):
    """Where the last check started each search against its prediction, in residual terms."""
    return {kind: error[kind] + found["starts"][kind] - found["summer_offsets"][kind] - predicted[kind]
            for kind in ("even", "odd")}


def test_swapped_trims_fail_the_check(tmp_path, shaped):
    """A 60 mV delvtrand on one input device of the even slicer: the trims computed from the
    measured thresholds pass the check, and the same trims swapped fail it."""
    header, netlist = spice.setup(tmp_path, "tt_25c")
    draw = lane_deck.lane_draw(tmp_path, header, netlist).planted({"xdfe.xslc_even.nin_p": PLANT})
    records = char_params.read(shaped)
    tables = {kind: records[f"thr_{kind}_v"].reshape(32, 128)[CODES["h1"]] for kind in ("even", "odd")}
    offsets = {"even": records["summer_offset_v"][0], "odd": records["summer_offset_v"][1]}

    # Each check starts its searches where the model puts the trips. The committed model knows
    # nothing of the planted device, which moves the even trip by about -PLANT, so before each
    # check the model's slicer offsets are set where the measurements so far put the residuals,
    # as a characterisation under the same draw would set them; that keeps every search short.
    codes = {"even": 64, "odd": 64}
    predicted = {kind: tables[kind][64] - offsets[kind] - (PLANT if kind == "even" else 0.0)
                 for kind in ("even", "odd")}
    error = {"even": 0.0, "odd": 0.0}
    middle = run_check(tmp_path / "middle", header, netlist, draw,
                       model_with(tmp_path / "middle.txt", predicted, codes, error, shaped), 64, 64)
    error = start_error(middle, predicted, error)
    assert abs(middle["residual"]["even"] - middle["residual"]["odd"]) > 24e-3

    # Each trim from the table's step at the trained h1 code, refined once from the two
    # measured thresholds when the first guess is not inside the limit
    trims = {kind: int(np.argmin(np.abs(tables[kind] - (tables[kind][64] - middle["residual"][kind]))))
             for kind in ("even", "odd")}
    print(f"trims from the table's step: even {trims['even']}, odd {trims['odd']}")
    aimed = {"even": 0.0, "odd": 0.0}
    right = run_check(tmp_path / "guess", header, netlist, draw,
                      model_with(tmp_path / "guess.txt", aimed, trims, error, shaped), trims["even"], trims["odd"])
    if right["residual"]["max"] > LIMIT:
        for kind in ("even", "odd"):
            first, second = middle["residual"][kind], right["residual"][kind]
            if trims[kind] != 64 and first != second:
                trims[kind] = int(round(trims[kind] - second * (trims[kind] - 64) / (second - first)))
        print(f"trims from both measurements: even {trims['even']}, odd {trims['odd']}")
        right = run_check(tmp_path / "right", header, netlist, draw,
                          model_with(tmp_path / "right.txt", aimed, trims, error, shaped), trims["even"], trims["odd"])
    assert right["residual"]["max"] <= LIMIT
    assert abs(trims["even"] - trims["odd"]) > 24e-3 / 2e-3

    # Residuals at the swapped codes on the line through the two measurements
    swapped_codes = {"even": trims["odd"], "odd": trims["even"]}
    for kind in ("even", "odd"):
        slope = (right["residual"][kind] - middle["residual"][kind]) / (trims[kind] - 64)
        predicted[kind] = middle["residual"][kind] + slope * (swapped_codes[kind] - 64)
    swapped = run_check(tmp_path / "swapped", header, netlist, draw,
                        model_with(tmp_path / "swapped.txt", predicted, swapped_codes, error, shaped),
                        trims["odd"], trims["even"])
    assert swapped["residual"]["max"] > LIMIT
    assert abs(swapped["residual"]["even"]) > LIMIT and abs(swapped["residual"]["odd"]) > LIMIT
    assert swapped["residual"]["even"] * swapped["residual"]["odd"] < 0


# Planted CTLE offset on transistors

CTLE_PLANT = 0.02


def test_ctle_offset_enters_the_residual(tmp_path, shaped):
    """A planted shift on one input device of the second CTLE moves both summers' outputs in
    mission mode. The even slicer's trip at the summer output stays, so its residual moves by
    the summer's shift with the other sign, which a check against the summer's offset with cal
    asserted would miss."""
    header, netlist = spice.setup(tmp_path, "tt_25c")
    draw = lane_deck.lane_draw(tmp_path, header, netlist)
    found = {}
    for name, used in (("plain", draw), ("planted", draw.planted({"xctle2.nin_p": CTLE_PLANT}))):
        found[name] = residual.check(tmp_path / name, header, netlist, used, CODES, PHASE, shaped, 0.7,
                                     kinds=("even",))
        print(f"{name}: CTLE {found[name]['ctle_offset'] * 1e3:+.2f} mV, even summer "
              f"{found[name]['summer_offsets']['even'] * 1e3:+.2f} mV, trip {found[name]['trips']['even'] * 1e3:+.2f} mV, "
              f"residual {found[name]['residual']['even'] * 1e3:+.2f} mV, {found[name]['cpu_seconds']:.0f} CPU s",
              flush=True)
    plain, planted = found["plain"], found["planted"]
    moved = planted["summer_offsets"]["even"] - plain["summer_offsets"]["even"]
    assert abs(planted["ctle_offset"] - plain["ctle_offset"]) > 5e-3
    assert abs(moved) > 10e-3
    assert planted["trips"]["even"] == pytest.approx(plain["trips"]["even"], abs=1.5e-3)
    assert planted["residual"]["even"] - plain["residual"]["even"] == pytest.approx(-moved, abs=1.5e-3)
