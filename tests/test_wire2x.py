"""Margin table at one and two times the wire load"""

import pytest

from tools import wire2x


def margin(name):
    return next(item for item in wire2x.MARGINS if item.name == name)


def write_run(folder, load, corner, bench, run, text, name="command.log"):
    path = folder / load / corner / bench / "spec" / bench / run
    path.mkdir(parents=True)
    (path / name).write_text(text)


def test_wire_load_doubles_the_locked_one():
    print("the locked corners hold 0.15 fF; 2x is 0.3 fF")
    assert wire2x.cwire(1) == pytest.approx(1.5e-16)
    assert wire2x.cwire(2) == pytest.approx(3.0e-16)


@pytest.mark.parametrize("values", [{"a": 12.0, "b": 7.0}, {"b": 7.0, "a": 12.0}])
def test_worst_in_either_order(values):
    print(f"a floor picks the smaller, a ceiling the larger: {values}")
    assert wire2x.worst(margin("h1_max_mv"), values) == (7.0, "b")
    assert wire2x.worst(margin("h1_step_mv"), values) == (12.0, "a")


def test_worst_of_nothing_is_none():
    print("no run printed the figure")
    assert wire2x.worst(margin("h1_max_mv"), {"a": None}) is None


def test_table_reads_runs_and_lists_what_is_missing(tmp_path):
    print("h1 at two corners and both loads; the offset bench printed nothing at one corner")
    for load, top in (("1x", 90.0), ("2x", 85.0)):
        write_run(tmp_path, load, "tt_25c", "summer", "tt_25c", f"h1_max_mv = {top}\ncpu_s = 3\n")
        write_run(tmp_path, load, "ss_105c", "summer", "ss_105c", f"h1_max_mv = {top - 5}\n")
    write_run(tmp_path, "2x", "tt_25c", "ctle", "tt_25c_lscale_1.0", "ring_ratio = 0.1\n", name="post.log")
    write_run(tmp_path, "2x", "tt_25c", "ctle", "tt_25c_lscale_1.15", "ring_ratio = 0.2\n", name="post.log")
    table, missing = wire2x.collect(tmp_path, ["tt_25c", "ss_105c"], ["1x", "2x"])
    assert table[(margin("h1_max_mv"), "1x")] == (85.0, "ss_105c")
    assert table[(margin("h1_max_mv"), "2x")] == (80.0, "ss_105c")
    ring = next(item for item in wire2x.MARGINS if item.bench == "ctle" and item.name == "ring_ratio")
    assert table[(ring, "2x")] == (0.2, "tt_25c_lscale_1.15")
    assert table[(margin("residual_mv"), "1x")] is None
    assert any("no offset runs" in item for item in missing)
    text = "\n".join(wire2x.rst_table(table, ["1x", "2x"]))
    assert "80 (ss_105c)" in text and "not printed" in text
    assert "0.2 (tt_25c, lscale 1.15)" in text


def test_clocking_log_missing_fails_to_a_listed_item(tmp_path):
    print("a clocking run with no log is listed, not passed")
    (tmp_path / "1x" / "tt_25c" / "clocking").mkdir(parents=True)
    with pytest.raises(wire2x.WireError):
        wire2x.run_figures(tmp_path / "1x" / "tt_25c" / "clocking", "clocking")


def test_clocking_figures_from_its_log(tmp_path):
    print("the clocking log beside its folder gives the margins")
    (tmp_path / "clocking.log").write_text("setup_margin_retime_ps = 35.0\nword_order_ok = 1\n")
    found = wire2x.run_figures(tmp_path / "clocking", "clocking")
    assert found[""]["setup_margin_retime_ps"] == 35.0


def test_every_corner_gets_every_bench():
    print("five sign-off benches, the lane and clocking at each corner and load")
    found = wire2x.units(wire2x.ROOT / "build" / "unused", ["tt_25c", "ss_105c"], ["2x"])
    names = [name for name, _, _ in found]
    assert len(names) == 2 * 7
    lane = next(command for name, command, _ in found if name == "2x ss_105c lane")
    assert "lscale=1.0,1.15" in lane and "cwire=3e-16" in lane
    lane = next(command for name, command, _ in found if name == "2x tt_25c lane")
    assert "lscale=1.0" in lane


def test_missed_rows_from_a_signoff_sim_log(tmp_path):
    print("missed and failed rows are listed, met ones are not, a missing log is listed")
    out = tmp_path / "offset"
    (tmp_path / "offset.log").write_text(
        "row slicer_offset, met on the schematic: 1.9 mV (at most 12) at tt_25c\n"
        "row error_slicer_offset, missed on the schematic: 13.1 mV (at most 12) at tt_25c\n"
        "row h1_top, fail: the bench crashed\n"
        "row eye_height, not measured: 1 of 1 runs gave no value\n")
    found = wire2x.missed_rows(out)
    assert len(found) == 3 and "error_slicer_offset" in found[0] and "h1_top" in found[1]
    assert "eye_height" in found[2]
    assert wire2x.missed_rows(tmp_path / "none") == [f"{tmp_path / 'none.log'} is missing"]


def test_place_reads_corner_and_spread():
    print("run folder names read as corner and spread")
    assert wire2x.place("ss_105c_cwire_3e-16_lscale_1.0") == "ss_105c, lscale 1.0"
    assert wire2x.place("ff_m40c_cwire_1.5e-16") == "ff_m40c"
    assert wire2x.place("tt_25c") == "tt_25c"


def clocking_table(values):
    """A table with every clocking margin at both loads, the 2x ones smaller by 5 ps."""
    table = {}
    for item in wire2x.MARGINS:
        if item.bench == "clocking" and item.name != "word_order_ok":
            table[(item, "1x")] = (values.get(item.name, 40.0), "tt_25c")
            table[(item, "2x")] = (values.get(item.name, 40.0) - 5.0, "ss_105c")
    return table


def test_margin_plot_bars_follow_the_table(tmp_path):
    print("the plot's bars are the table's worst margins, setup before hold at each level")
    table = clocking_table({"setup_margin_retime_ps": 21.0, "hold_margin_retime_ps": 33.0})
    bars = wire2x.margin_plot(table, ["1x", "2x"], tmp_path / "margins.png")
    assert (tmp_path / "margins.png").stat().st_size > 1000
    assert bars["1x"][:2] == [21.0, 33.0]
    assert bars["2x"][:2] == [16.0, 28.0]
    assert len(bars["1x"]) == 2 * len(wire2x.LEVELS)


def test_margin_plot_fails_on_a_missing_margin(tmp_path):
    print("a margin that no run printed stops the plot")
    table = clocking_table({})
    missing = next(item for item in wire2x.MARGINS if item.name == "hold_margin_word_ps")
    table[(missing, "2x")] = None
    with pytest.raises(wire2x.WireError):
        wire2x.margin_plot(table, ["1x", "2x"], tmp_path / "margins.png")
    assert not (tmp_path / "margins.png").exists()
