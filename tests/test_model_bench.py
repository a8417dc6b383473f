"""Rails and error slicer reach of the model bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CODES = {"boost": 5, "h1": 3, "thr_even": 64, "thr_odd": 66, "thr_err": 90, "level": 26}


def test_inner_codes_are_not_on_rails():
    print("codes inside their ranges")
    assert model.codes_on_rail(CODES) == []


@pytest.mark.parametrize("name, value", [("boost", 15), ("boost", 0), ("h1", 0), ("h1", 31),
                                         ("thr_err", 127), ("thr_odd", 0), ("level", 0),
                                         ("level", 127)])
def test_each_rail_is_named(name, value):
    print(f"{name} at {value}")
    assert model.codes_on_rail({**CODES, name: value}) == [name]


def test_missing_code_fails():
    print("a code that training did not print fails")
    codes = dict(CODES)
    del codes["level"]
    with pytest.raises(KeyError):
        model.codes_on_rail(codes)


def table_file(path, slope_low, slope_high):
    """A parameter file stand-in holding a linear level table: slope a code, per h1."""
    table = np.zeros((32, 128))
    for h1 in range(32):
        slope = slope_low + (slope_high - slope_low) * h1 / 31
        table[h1] = slope * (np.arange(128) - 64)
    return {"level_err_v": table.ravel()}


def test_reach_and_level(monkeypatch):
    print("5 mV a code at h1 0, 7.5 mV at h1 31, trained level 90 at h1 0; the trim plays no part")
    records = table_file(None, 0.005, 0.0075)
    monkeypatch.setattr(model.char_params, "read", lambda path: records)
    found = model.error_reach("params", {"thr_err": 20, "level": 90, "h1": 0})
    assert found["level_mv"] == pytest.approx(130.0)
    assert found["err_reach_h1_0_mv"] == pytest.approx(315.0)
    assert found["err_reach_h1_31_mv"] == pytest.approx(472.5)
    assert found["err_reach_margin"] == pytest.approx(315.0 / 130.0)


def test_reach_takes_the_lower_h1_either_way(monkeypatch):
    print("the margin uses the smaller reach, whichever h1 code gives it")
    records = table_file(None, 0.0075, 0.005)
    monkeypatch.setattr(model.char_params, "read", lambda path: records)
    found = model.error_reach("params", {"thr_err": 64, "level": 80, "h1": 31})
    assert found["level_mv"] == pytest.approx(80.0)
    assert found["err_reach_margin"] == pytest.approx(315.0 / 80.0)


@pytest.mark.parametrize("level", [64, 40])
def test_level_at_or_under_zero_leaves_no_margin(monkeypatch, level):
    print(f"trained level {level}, at or under zero level: margin 0")
    records = table_file(None, 0.005, 0.005)
    monkeypatch.setattr(model.char_params, "read", lambda path: records)
    found = model.error_reach("params", {"thr_err": 64, "level": level, "h1": 0})
    assert found["level_mv"] == pytest.approx((level - 64) * 5.0)
    assert found["err_reach_margin"] == 0.0


def test_missing_level_table_fails(monkeypatch):
    print("a parameter file without level_err_v fails")
    monkeypatch.setattr(model.char_params, "read", lambda path: {"thr_err_v": np.zeros(4096)})
    with pytest.raises(model.model_run.ModelError, match="level_err_v"):
        model.error_reach("params", {"thr_err": 64, "level": 80, "h1": 0})


def test_missing_table_fails(tmp_path):
    print("a parameter file that does not exist fails")
    with pytest.raises(model.char_params.ParameterError):
        model.error_reach(tmp_path / "none.txt", {"thr_err": 64, "level": 80, "h1": 0})


# Settling of the training trace

TRACE = {"word_clock": np.array([0, 20, 50, 300, 400, 900, 1200]),
         "boost": np.array([8, 8, 8, 7, 6, 6, 6]),
         "h1": np.array([0, 0, 0, 2, 3, 4, 3]),
         "thr_even": np.array([64, 32, 55, 55, 55, 55, 55]),
         "thr_odd": np.array([64, 96, 66, 66, 66, 66, 66]),
         "thr_err": np.array([64, 32, 60, 60, 60, 60, 60]),
         "level": np.array([64, 64, 64, 84, 83, 84, 84])}


def test_last_move_of_each_code():
    print("the word clock of each code's last change, and of its last time outside one code")
    moves = model.settling(TRACE)
    assert moves == {"boost": 400, "h1": 1200, "thr_even": 50, "thr_odd": 50, "thr_err": 50, "level": 900}
    within = model.settling(TRACE, band=1)
    assert within == {"boost": 300, "h1": 300, "thr_even": 50, "thr_odd": 50, "thr_err": 50, "level": 300}


def test_code_that_never_moves_settles_at_the_first_row():
    print("a constant code settles at the first traced word clock")
    trace = {name: np.full(3, 5) for name in model.TRACED_CODES}
    trace["word_clock"] = np.array([10, 20, 30])
    assert set(model.settling(trace).values()) == {10}


def test_a_move_back_counts_as_a_move():
    print("a code that leaves its final value and returns moved last on its return")
    trace = {name: np.array([1, 1, 1]) for name in model.TRACED_CODES}
    trace["word_clock"] = np.array([0, 100, 700])
    trace["h1"] = np.array([1, 2, 1])
    assert model.settling(trace)["h1"] == 700
    trace["h1"] = np.array([2, 1, 1])
    assert model.settling(trace)["h1"] == 100


@pytest.mark.parametrize("trace", [{}, {"word_clock": np.array([])},
                                   {**TRACE, "h1": np.array([0, 1])},
                                   {key: value for key, value in TRACE.items() if key != "thr_err"},
                                   {key: value for key, value in TRACE.items() if key != "level"}])
def test_missing_or_ragged_trace_fails(trace):
    print("an empty, ragged or incomplete trace fails")
    with pytest.raises(model.model_run.ModelError):
        model.settling(trace)
