"""Lane runs over further mismatch draws"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from tools import lane_seeds  # noqa: E402

FIGURES = ("bit_errors = 0\nbits_checked = 128\neye_height_mv = 328.9\neye_width_ui = 0.834\n"
           "model_error_pct = 3.1\nresidual_max_mv = 0.64\nboost = 4\nh1 = 4\nmismatch_seed = {seed}\n")


def write_run(folder, corner, lscale, draw, text, log):
    out = folder / lane_seeds.run_name(corner, lscale, draw)
    run = out / "spec" / "lane" / f"{corner}_draw_{draw}.0_lscale_{lscale}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)
    (folder / f"{out.name}.log").write_text(log)
    return out


def test_every_point_gets_every_draw(tmp_path):
    print("two corners, seven draws, each a signoff sim of the lane with its draw")
    found = lane_seeds.units(tmp_path)
    assert len(found) == 14
    name, command, out = found[0]
    assert name == "ss_105c lscale 1.15 draw 1"
    assert command[:4] == ["signoff", "sim", "signoff/tuba.toml", "lane"]
    assert "draw=1" in command and "lscale=1.15" in command and "ss_105c" in command
    assert any("ff_m40c" in command and "lscale=0.85" in command and "draw=7" in command for _, command, _ in found)


def test_met_run_reads_its_figures(tmp_path):
    print("a run that printed its draw's figures and met every row")
    out = write_run(tmp_path, "ss_105c", "1.15", 3, FIGURES.format(seed=3),
                    "row eye_height, met on the schematic: 328.9 mV (at least 40)\n")
    cells, verdict, ok = lane_seeds.row("ss_105c", "1.15", 3, out, 0)
    assert ok and verdict == "every lane row met"
    assert cells[:5] == ["ss_105c", "1.15", "3", "0", "128"] and "328.9" in cells


def test_run_of_another_draw_is_not_taken(tmp_path):
    print("figures from the lane's own draw do not stand for draw 3")
    out = write_run(tmp_path, "ss_105c", "1.15", 3, FIGURES.format(seed=7), "")
    with pytest.raises(lane_seeds.SeedError):
        lane_seeds.figures(out, 3)
    cells, verdict, ok = lane_seeds.row("ss_105c", "1.15", 3, out, 0)
    assert not ok and verdict.startswith("stopped")


def test_missed_row_is_listed(tmp_path):
    print("a run that missed model_agreement is listed with the row")
    out = write_run(tmp_path, "ff_m40c", "0.85", 2, FIGURES.format(seed=2),
                    "row model_agreement, missed on the schematic: 24 % (at most 20)\n")
    cells, verdict, ok = lane_seeds.row("ff_m40c", "0.85", 2, out, 1)
    assert not ok and "model_agreement" in verdict


def test_stopped_run_gives_the_lane_error(tmp_path):
    print("a run that stopped before its figures gives the lane's last error")
    out = write_run(tmp_path, "ff_m40c", "0.85", 4, "lane: characterisation: timestep too small\ncpu_s = 3\n", "")
    cells, verdict, ok = lane_seeds.row("ff_m40c", "0.85", 4, out, 1)
    assert not ok and verdict == "stopped: lane: characterisation: timestep too small"
    assert cells[3:] == ["--"] * len(lane_seeds.COLUMNS)


def test_missing_run_fails(tmp_path):
    print("no run folder at all is a failure, not a pass")
    cells, verdict, ok = lane_seeds.row("ss_105c", "1.15", 5, tmp_path / "absent", 0)
    assert not ok and verdict.startswith("stopped")


def test_table_holds_failures(tmp_path):
    print("the table lists met and failed runs alike")
    met = write_run(tmp_path, "ss_105c", "1.15", 1, FIGURES.format(seed=1), "")
    lines = lane_seeds.rst([lane_seeds.row("ss_105c", "1.15", 1, met, 0),
                            lane_seeds.row("ss_105c", "1.15", 2, tmp_path / "absent", 1)])
    text = "\n".join(lines)
    assert "every lane row met" in text and "stopped" in text


def test_lane_draw_from_option_condition_or_default():
    print("the option wins, then sign-off's draw condition, then the lane's own draw 7")
    assert lane.draw_seed(5, "3.0") == 5
    assert lane.draw_seed(None, "3.0") == 3
    assert lane.draw_seed(None, None) == 7 and lane.draw_seed(None, "") == 7


@pytest.mark.parametrize("condition", ["3.5", "-1", "three"])
def test_lane_draw_that_is_not_whole_fails(condition):
    print(f"draw condition {condition!r} is refused")
    with pytest.raises(ValueError):
        lane.draw_seed(None, condition)
