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
    print("summer offset as the mean of both held states; a missing state or file fails")
    path = tmp_path / "offset.txt"
    path.write_text("held summer ctle\n0 0.026 0.006\n1 -0.060 0.006\n")
    summer, ctle = residual.read_offsets(path)
    assert summer == pytest.approx(-0.017)
    assert ctle == pytest.approx(0.006)
    path.write_text("held summer ctle\n0 0.026 0.006\n")
    with pytest.raises(residual.ResidualError):
        residual.read_offsets(path)
    path.write_text("held summer ctle\n0 0.026 0.006\n1 nope 0.006\n")
    with pytest.raises(residual.ResidualError):
        residual.read_offsets(path)
    with pytest.raises(residual.ResidualError):
        residual.read_offsets(tmp_path / "none.txt")


def test_searches_read_from_a_known_waveform(tmp_path):
    print("levels at clock crossing plus aperture, decisions in the window, trip of a known slicer")
    vdd, aperture, trip = 0.7, 7e-12, 0.0032
    search = residual.Search("even", 0.0, 0.01, 100e-12)
    time = np.arange(0.0, search.instants()[-1] + 150e-12, 0.5e-12)
    clock = np.where(((time - (100e-12 - aperture)) % residual.PERIOD) < residual.PERIOD / 2, vdd, 0.0)
    levels = trip + 0.004 * np.cos(np.arange(residual.STEPS) * 1.7)
    summer = np.full(time.size, levels[0])
    decision = np.zeros(time.size)
    for index, instant in enumerate(search.instants()):
        summer[time >= instant - 20e-12] = levels[index]
        decision[time >= instant + 20e-12] = vdd * (levels[index] > trip)
    columns = {"v(sume_p)": 0.5 + summer / 2, "v(sume_n)": 0.5 - summer / 2, "v(cke)": clock,
               "v(cko)": np.roll(clock, int(residual.UI / 0.5e-12)), "v(d_even)": decision}
    path = tmp_path / "search.txt"
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header="time " + " ".join(columns), comments="")
    residual.read_searches(path, "sume", [search], aperture, vdd)
    assert search.trip == pytest.approx(trip, abs=0.5 * search.width + 1e-9)
    assert 0 < search.width < 0.003
    assert list(search.decisions) == list(levels > trip)


def test_model_facts_of_the_committed_file():
    print("front-end gain, h1 and thresholds at the codes from the tt_25c parameter file")
    codes = {"boost": 3, "h1": 4, "thr_even": 64, "thr_odd": 70, "thr_err": 78}
    facts = residual.model_facts(PARAMS, codes)
    records = char_params.read(PARAMS)
    assert facts["h1"]["sume"] == pytest.approx(records["h1_even_v"][4])
    assert facts["threshold"]["odd"] == pytest.approx(records["thr_odd_v"][4 * 128 + 70])
    assert facts["threshold"]["err"] == pytest.approx(records["thr_err_v"][4 * 128 + 78])
    assert 0.3 < facts["gain"] < 5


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


# Planted even-to-odd offset on transistors

PLANT = 0.06
CODES = {"boost": 3, "h1": 4, "thr_err": 78}
PHASE = 45e-12


def run_check(folder, header, netlist, draw, even, odd):
    codes = {**CODES, "thr_even": even, "thr_odd": odd}
    found = residual.check(folder, header, netlist, draw, codes, PHASE, PARAMS, 0.7, kinds=("even", "odd"))
    print(f"trims {even} and {odd}: residual even {found['residual']['even'] * 1e3:+.2f} mV, "
          f"odd {found['residual']['odd'] * 1e3:+.2f} mV, {found['cpu_seconds']:.0f} CPU s", flush=True)
    return found


def test_swapped_trims_fail_the_check(tmp_path):
    """A 60 mV delvtrand on one input device of the even slicer (about 50 mV input-referred):
    the trims computed from the measured thresholds pass the check, and the same trims
    swapped fail it."""
    header, netlist = spice.setup(tmp_path, "tt_25c")
    draw = lane_deck.lane_draw(tmp_path, header, netlist).planted({"xdfe.xslc_even.nin_p": PLANT})

    # Residual at code 64, then each trim from the table's step at the trained h1 code, refined
    # once from the two measured thresholds when the first guess is not inside the limit
    middle = run_check(tmp_path / "middle", header, netlist, draw, 64, 64)
    assert abs(middle["residual"]["even"] - middle["residual"]["odd"]) > 24e-3
    tables = {kind: char_params.read(PARAMS)[f"thr_{kind}_v"].reshape(32, 128)[CODES["h1"]]
              for kind in ("even", "odd")}
    trims = {kind: int(np.argmin(np.abs(tables[kind] - (tables[kind][64] - middle["residual"][kind]))))
             for kind in ("even", "odd")}
    print(f"trims from the table's step: even {trims['even']}, odd {trims['odd']}")
    right = run_check(tmp_path / "guess", header, netlist, draw, trims["even"], trims["odd"])
    if right["residual"]["max"] > LIMIT:
        for kind in ("even", "odd"):
            first, second = middle["residual"][kind], right["residual"][kind]
            if trims[kind] != 64 and first != second:
                trims[kind] = int(round(trims[kind] - second * (trims[kind] - 64) / (second - first)))
        print(f"trims from both measurements: even {trims['even']}, odd {trims['odd']}")
        right = run_check(tmp_path / "right", header, netlist, draw, trims["even"], trims["odd"])
    assert right["residual"]["max"] <= LIMIT
    assert abs(trims["even"] - trims["odd"]) > 24e-3 / 2e-3

    swapped = run_check(tmp_path / "swapped", header, netlist, draw, trims["odd"], trims["even"])
    assert swapped["residual"]["max"] > LIMIT
    assert abs(swapped["residual"]["even"]) > LIMIT and abs(swapped["residual"]["odd"]) > LIMIT
    assert swapped["residual"]["even"] * swapped["residual"]["odd"] < 0
