"""Flow bench parsing and figures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "flow_sta_slow.rpt").read_text()
FAST = (CASES / "flow_sta_fast.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()


def test_slow_case():
    print("the slow case: ps to ns, setup and hold each from its own line")
    figures = flow.parse_sta(SLOW, "slow")
    assert figures["period_ns"] == pytest.approx(1.3334, rel=1e-9)
    assert figures["setup_slack_ns"] == pytest.approx(0.04125, rel=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.0125, rel=1e-9)
    assert figures["derate_late_pct"] == pytest.approx(5.0, rel=1e-9)
    assert figures["derate_early_pct"] == pytest.approx(5.0, rel=1e-9)


def test_fast_case():
    print("the fast case, its derate a float's width off 5 %")
    figures = flow.parse_sta(FAST, "fast")
    assert figures["setup_slack_ns"] == pytest.approx(0.388, rel=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.00375, rel=1e-9)
    assert figures["derate_late_pct"] == pytest.approx(5.00001, rel=1e-6)
    assert figures["derate_early_pct"] == pytest.approx(5.00001, rel=1e-6)


def test_unit_is_read():
    print("the same report in ns gives the same figures")
    text = (SLOW.replace("time_unit_s 1e-12", "time_unit_s 1e-9")
            .replace("period 1333.4", "period 1.3334")
            .replace("slack 41.25", "slack 0.04125")
            .replace("slack 12.5", "slack 0.0125"))
    assert flow.parse_sta(text, "slow") == pytest.approx(flow.parse_sta(SLOW, "slow"), rel=1e-9)


def test_swapped_corner_fails():
    print("the fast report read as the slow corner")
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.parse_sta(FAST, "slow")


@pytest.mark.parametrize("start", ["corner", "time_unit_s", "clock ck750", "unannotated", "partially", "floating",
                                   "worst setup", "worst hold", "derate late"])
def test_missing_line_fails(start):
    print(f"report without its {start!r} line")
    text = "\n".join(line for line in SLOW.splitlines() if not line.startswith(start))
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst setup slack 41.25", "worst setup slack 41.25 ps"),
    ("worst hold slack 12.5", "worst hold slack INF"),
    ("worst hold slack 12.5", "worst hold slack"),
    ("worst setup slack 41.25", "worst setup slack 1e+30"),
    ("time_unit_s 1e-12", "time_unit_s 1ps"),
    ("time_unit_s 1e-12", "time_unit_s 1"),
    ("propagated 1", "propagated 0"),
    ("unannotated drivers 0", "unannotated drivers 12"),
    ("partially_unannotated drivers 0", "partially_unannotated drivers 1"),
    ("derate late 1.05 early 0.95", "derate late 1.05"),
    ("derate late 1.05 early 0.95", "derate late 1.05 early 0"),
    ("corner slow", "Error: sta.tcl, 40 invalid command name"),
])
def test_garbled_report_fails(old, new):
    print(f"{old!r} printed as {new!r}")
    with pytest.raises(flow.FlowError):
        flow.parse_sta(SLOW.replace(old, new), "slow")


def test_repeated_line_fails():
    print("a second setup slack line, the first one positive")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_sta(SLOW + "worst setup slack -80\n", "slow")


def test_empty_report_fails():
    print("an empty report")
    with pytest.raises(flow.FlowError):
        flow.parse_sta("", "slow")


def corner(period=1.3334, setup=0.1, hold=0.02, late=5.0, early=5.0):
    return {"period_ns": period, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "derate_late_pct": late, "derate_early_pct": early}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_smallest_derate_is_taken(order):
    print(f"derates 6 and 5 at slow, 5 and 3 at fast, given as {order}")
    given = {"slow": corner(late=6.0, early=5.0), "fast": corner(late=5.0, early=3.0)}
    figures = flow.combine({name: given[name] for name in order}, 0, 1.0)
    assert figures["derate_pct"] == 3.0
    given = {"slow": corner(late=4.0, early=6.0), "fast": corner(late=5.0, early=7.0)}
    figures = flow.combine({name: given[name] for name in order}, 0, 1.0)
    assert figures["derate_pct"] == 4.0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corners_keep_their_slacks(order):
    print(f"unequal slacks at each corner, given as {order}")
    given = {"slow": corner(setup=0.011, hold=0.022), "fast": corner(setup=0.033, hold=0.044)}
    figures = flow.combine({name: given[name] for name in order}, 3, 2.5)
    assert figures["setup_slack_slow_ns"] == 0.011
    assert figures["hold_slack_slow_ns"] == 0.022
    assert figures["setup_slack_fast_ns"] == 0.033
    assert figures["hold_slack_fast_ns"] == 0.044
    assert figures["route_violations"] == 3
    assert figures["cpu_s"] == 2.5


def test_figures_as_printed():
    print("the bench prints exactly its eight figures, from the two case reports")
    reports = {"slow": flow.parse_sta(SLOW, "slow"), "fast": flow.parse_sta(FAST, "fast")}
    text = flow.format_figures(flow.combine(reports, 0, 612.3))
    assert text.splitlines() == [
        "period_ns = 1.3334",
        "derate_pct = 5",
        "setup_slack_slow_ns = 0.04125",
        "hold_slack_slow_ns = 0.0125",
        "setup_slack_fast_ns = 0.388",
        "hold_slack_fast_ns = 0.00375",
        "route_violations = 0",
        "cpu_s = 612.3",
    ]


def test_derate_below_five_shows():
    print("a derate of 4.9 % is not rounded up to 5")
    reports = {"slow": corner(late=4.9), "fast": corner()}
    assert flow.combine(reports, 0, 1.0)["derate_pct"] == pytest.approx(4.9)


def test_one_corner_fails():
    print("the fast corner's report is missing")
    with pytest.raises(flow.FlowError, match="slow only"):
        flow.combine({"slow": corner()}, 0, 1.0)


def test_corners_disagree_on_period():
    print("the corners read different periods")
    with pytest.raises(flow.FlowError, match="periods"):
        flow.combine({"slow": corner(), "fast": corner(period=1.3)}, 0, 1.0)


def test_route_case():
    print("the router's last count, which its report lists")
    assert flow.parse_route(ROUTE_LOG, ROUTE_DRC) == 2


def test_route_clean():
    print("no violation left and an empty report")
    log = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.parse_route(log, "") == 0


@pytest.mark.parametrize("log, drc", [
    (ROUTE_LOG, ""),
    (ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0."), ROUTE_DRC),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("", ""),
])
def test_route_mismatch_fails(log, drc):
    print("a count that the report does not match, or no count")
    with pytest.raises(flow.FlowError):
        flow.parse_route(log, drc)


def test_missing_report_fails(tmp_path):
    print("a report that the flow did not write")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("rules", ["{home}/platforms/asap7/rcx_patterns.rules",
                                   "{home}/platforms/nokit/rcx_patterns.rules", None])
def test_extraction_rules(tmp_path, monkeypatch, rules):
    print(f"final report extracted with {rules}")
    home = tmp_path / "orfs"
    monkeypatch.setenv("FLOW_HOME", str(home))
    log = tmp_path / "logs" / flow.DESIGN / "6_report.log"
    log.parent.mkdir(parents=True)
    lines = ["[INFO RCX-0431] Defined process_corner X with ext_model_index 0"]
    if rules:
        lines.append(f"[INFO RCX-0435] Reading extraction model file {rules.format(home=home)} ...")
    lines.append("[INFO RCX-0045] Extract 7151 nets, 57583 rsegs, 57583 caps, 65629 ccs")
    log.write_text("\n".join(lines) + "\n")
    if rules and "asap7" in rules:
        flow.check_extraction(tmp_path)
    else:
        with pytest.raises(flow.FlowError, match="extracted"):
            flow.check_extraction(tmp_path)


def test_netlist_is_opened(tmp_path, monkeypatch):
    print("SIGNOFF_NETLIST is read when set, and a missing one fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    flow.open_netlist()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(OSError):
        flow.open_netlist()


CONSTRAINTS = (CASES / "flow_constraints.rpt").read_text()


def test_constraints_case():
    print("the synthesised block's constraints: a 1333.4 ps clock and 5 % either way")
    figures = flow.parse_constraints(CONSTRAINTS)
    assert figures["period_ns"] == pytest.approx(1.3334, rel=1e-6)
    assert figures["derate_pct"] == pytest.approx(5.0, abs=0.01)
    assert flow.constraint_misses(figures, (1.3334, 5)) == []


def test_constraints_in_ns_read_as_ps():
    print("a period written in ns where the SDC wants ps is a 1.3 ps clock")
    text = CONSTRAINTS.replace("period 1333.399902", "period 1.3334")
    figures = flow.parse_constraints(text)
    assert figures["period_ns"] == pytest.approx(0.0013334, rel=1e-6)


@pytest.mark.parametrize("late, early, expected", [(1.05, 0.97, 3.0), (1.02, 0.95, 2.0)])
def test_constraints_take_the_smaller_derate_either_way(late, early, expected):
    print(f"late {late}, early {early}: the smaller side counts")
    text = CONSTRAINTS.replace("derate late 1.0499999355831833 early 0.9500001490997922",
                               f"derate late {late} early {early}")
    figures = flow.parse_constraints(text)
    assert figures["derate_pct"] == pytest.approx(expected, abs=0.01)
    assert flow.constraint_misses(figures, (1.3334, 5)) == [f"a {expected:g} % derate against at least 5 %"]


def test_constraints_without_derate_miss():
    print("no derate: ratio 1 both ways, a miss before any placement")
    text = CONSTRAINTS.replace("derate late 1.0499999355831833 early 0.9500001490997922", "derate late 1 early 1")
    misses = flow.constraint_misses(flow.parse_constraints(text), (1.3334, 5))
    assert misses == ["a 0 % derate against at least 5 %"]


def test_long_period_misses():
    print("a 1.5 ns clock misses the 1.3334 ns row")
    text = CONSTRAINTS.replace("period 1333.399902", "period 1500")
    misses = flow.constraint_misses(flow.parse_constraints(text), (1.3334, 5))
    assert misses == ["a 1.5 ns period against at most 1.3334 ns"]


@pytest.mark.parametrize("damage", ["drop_clock", "garble", "twice"])
def test_garbled_constraints_fail(damage):
    print(f"a constraints report with its clock line damaged ({damage}) fails")
    lines = CONSTRAINTS.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("clock "))
    if damage == "drop_clock":
        del lines[index]
    elif damage == "garble":
        lines[index] = "clock ck750 period ?"
    else:
        lines.append(lines[index])
    with pytest.raises(flow.FlowError):
        flow.parse_constraints("\n".join(lines))


def test_limits_from_the_specification(tmp_path):
    print("the flow's limits come from the locked rows, and a file without them fails")
    assert flow.flow_limits() == (1.3334, 5)
    empty = tmp_path / "limits.toml"
    empty.write_text('[[spec]]\nname = "other"\nmax = 1\n')
    with pytest.raises(flow.FlowError):
        flow.flow_limits(empty)
