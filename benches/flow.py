#!/usr/bin/env python3
"""Flow bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = Path("asap7") / "rx_ctrl" / "base"

# Liberty of each sign-off corner, as the platform lists it
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# Arrivals are single-precision floats, so a measured derate is good to about 1e-4 %
DERATE_DIGITS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STA_LINES = {
    "corner": re.compile(r"^corner (\w+)$"),
    "unit": re.compile(rf"^time_unit_s ({NUMBER})$"),
    "clock": re.compile(rf"^clock ck750 period ({NUMBER}) propagated ([01])$"),
    "unannotated": re.compile(r"^unannotated drivers (\d+)$"),
    "partial": re.compile(r"^partially_unannotated drivers (\d+)$"),
    "floating": re.compile(r"^floating drivers (\d+)$"),
    "setup": re.compile(rf"^worst setup slack ({NUMBER})$"),
    "hold": re.compile(rf"^worst hold slack ({NUMBER})$"),
    "derate": re.compile(rf"^derate late ({NUMBER}) early ({NUMBER})$"),
}
DERATE_PATH = re.compile(r"^derate path \S+ to \S+ points (\d+)$")
CONSTRAINT_LINES = {key: STA_LINES[key] for key in ("unit", "derate")}
CONSTRAINT_LINES["clock"] = re.compile(rf"^clock ck750 period ({NUMBER})$")
LIMITS = ROOT / "signoff" / "tuba.limits.toml"
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
EXTRACTION = re.compile(r"^\[INFO RCX-0435\] Reading extraction model file (\S+) \.\.\.$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def open_netlist():
    """Read $SIGNOFF_NETLIST when signoff sets it; the flow takes nothing from it."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        Path(path).read_bytes()


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


# Parsing

def parse_sta(text, corner):
    """Figures of one corner's sign-off report, times in ns."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or DERATE_PATH.match(line):
            continue
        for key, pattern in STA_LINES.items():
            match = pattern.match(line)
            if match:
                if key in found:
                    raise FlowError(f"{corner} report: {key} line twice")
                found[key] = match.groups()
                break
        else:
            raise FlowError(f"{corner} report: unparsed line {line!r}")
    missing = [key for key in STA_LINES if key not in found]
    if missing:
        raise FlowError(f"{corner} report: no " + ", ".join(missing) + " line")
    if found["corner"][0] != corner:
        raise FlowError(f"{corner} report is for corner {found['corner'][0]}")

    unit_s = float(found["unit"][0])
    if not 1e-15 <= unit_s <= 1e-6:
        raise FlowError(f"{corner} report: time unit of {unit_s} s")
    to_ns = unit_s * 1e9
    period, propagated = found["clock"]
    if propagated != "1":
        raise FlowError(f"{corner} report: ck750 is not propagated")
    for key in ("unannotated", "partial"):
        if int(found[key][0]) != 0:
            raise FlowError(f"{corner} report: {found[key][0]} drivers without parasitics ({key})")
    for key in ("setup", "hold"):
        if not abs(float(found[key][0])) < 10 * float(period):
            raise FlowError(f"{corner} report: worst {key} slack {found[key][0]}, no constrained path")
    late, early = (float(value) for value in found["derate"])
    if not (late > 0 and early > 0):
        raise FlowError(f"{corner} report: derate ratios {late} and {early}")
    return {
        "period_ns": float(period) * to_ns,
        "setup_slack_ns": float(found["setup"][0]) * to_ns,
        "hold_slack_ns": float(found["hold"][0]) * to_ns,
        "derate_late_pct": (late - 1) * 100,
        "derate_early_pct": (1 - early) * 100,
    }


def parse_constraints(text):
    """Period and derate of the constraints on the synthesised block, in ns and %."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or DERATE_PATH.match(line):
            continue
        for key, pattern in CONSTRAINT_LINES.items():
            match = pattern.match(line)
            if match:
                if key in found:
                    raise FlowError(f"constraints report: {key} line twice")
                found[key] = match.groups()
                break
        else:
            raise FlowError(f"constraints report: unparsed line {line!r}")
    missing = [key for key in CONSTRAINT_LINES if key not in found]
    if missing:
        raise FlowError("constraints report: no " + ", ".join(missing) + " line")
    unit_s = float(found["unit"][0])
    if not 1e-15 <= unit_s <= 1e-6:
        raise FlowError(f"constraints report: time unit of {unit_s} s")
    late, early = (float(value) for value in found["derate"])
    if not (late > 0 and early > 0):
        raise FlowError(f"constraints report: derate ratios {late} and {early}")
    derate = min((late - 1) * 100, (1 - early) * 100)
    return {"period_ns": float(found["clock"][0]) * unit_s * 1e9, "derate_pct": round(derate, DERATE_DIGITS)}


def flow_limits(path=LIMITS):
    """The specification's longest period and least derate of the flow."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return rows["flow_period"]["max"], rows["flow_derate"]["min"]
    except KeyError as error:
        raise FlowError(f"{path} has no flow_period max or flow_derate min ({error})") from None


def constraint_misses(figures, limits):
    """What the constraints miss of the specification, before any placement."""
    period, derate = limits
    misses = []
    if figures["period_ns"] > period:
        misses.append(f"a {figures['period_ns']:g} ns period against at most {period:g} ns")
    if figures["derate_pct"] < derate:
        misses.append(f"a {figures['derate_pct']:g} % derate against at least {derate:g} %")
    return misses


def parse_route(log_text, drc_text):
    """Violations after detailed routing: the router's last count, which its DRC report must match."""
    counts = [int(match.group(1)) for line in log_text.splitlines()
              for match in [ROUTE_COUNT.search(line)] if match]
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if entries != counts[-1]:
        raise FlowError(f"the router counted {counts[-1]} violations and its report lists {entries}")
    return counts[-1]


def combine(reports, violations, cpu):
    """The bench's figures from both corners' reports."""
    if set(reports) != set(CORNERS):
        raise FlowError("reports for " + ", ".join(sorted(reports)) + " only")
    periods = {corner: report["period_ns"] for corner, report in reports.items()}
    if abs(periods["slow"] - periods["fast"]) > 1e-6:
        raise FlowError(f"the corners hold different periods: {periods}")
    derate = min(min(report["derate_late_pct"], report["derate_early_pct"]) for report in reports.values())
    figures = {"period_ns": periods["slow"], "derate_pct": round(derate, DERATE_DIGITS)}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = reports[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = reports[corner]["hold_slack_ns"]
    figures["route_violations"] = violations
    figures["cpu_s"] = cpu
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


# Runs

def run(command, log, cwd=ROOT, env=None):
    """Run a command with its output in log; raise with the log's tail if it fails."""
    with open(log, "w") as handle:
        done = subprocess.run([str(item) for item in command], cwd=cwd, env=env, stdout=handle,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-5:]
        raise FlowError(f"{Path(str(command[0])).name} exited with {done.returncode}: " + " / ".join(tail))
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def liberty(folder, variable):
    """A platform Liberty list as the flow's own configuration sets it."""
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    text = run(["make", "-s", "-f", Path(os.environ["FLOW_HOME"]) / "Makefile",
                f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}", f"print-{variable}"],
               folder / f"liberty_{variable}.log", cwd=folder, env=env)
    match = re.search(rf"^{variable}: (.+)$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"the flow's configuration gives no {variable}")
    files = match.group(1).split()
    for path in files:
        if not Path(path).is_file():
            raise FlowError(f"{variable} names a missing file {path}")
    return files


def check_extraction(folder):
    """The final SPEF must come from the platform's own extraction rules."""
    text = read(folder / "logs" / DESIGN / "6_report.log")
    rules = EXTRACTION.findall(text)
    expected = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "rcx_patterns.rules"
    if [Path(rule) for rule in rules] != [expected]:
        raise FlowError(f"the final report extracted with {rules or 'no rules'}, not {expected}")


def run_sta(folder, corner, files):
    results = folder / "results" / DESIGN
    report = folder / f"sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, STA_CORNER=corner, STA_LIBERTY=" ".join(files),
               STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
               STA_SDC=str(FLOW / "rx_ctrl.sdc"), STA_REPORT=str(report),
               STA_PATHS=str(folder / f"sta_{corner}_paths.rpt"))
    for name in ("STA_ODB", "STA_SPEF"):
        read(Path(env[name]))
    progress(f"timing the routed block at the {corner} corner")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", FLOW / "sta.tcl"],
        folder / f"sta_{corner}.log", cwd=folder, env=env)
    return parse_sta(read(report), corner)


def check_constraints(folder, files):
    """Time the synthesised netlist on the constraints at one corner, before placement."""
    netlist = folder / "results" / DESIGN / "1_2_yosys.v"
    read(netlist)
    report = folder / "constraints.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, STA_LIBERTY=" ".join(files), STA_NETLIST=str(netlist),
               STA_SDC=str(FLOW / "rx_ctrl.sdc"), STA_REPORT=str(report))
    progress("checking the constraints on the synthesised block")
    run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", FLOW / "check_sdc.tcl"],
        folder / "constraints.log", cwd=folder, env=env)
    return parse_constraints(read(report))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--png", type=Path, default=None, help="render the routed GDS to this PNG")
    args = parser.parse_args()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder = folder.resolve()
    try:
        open_netlist()
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        folder.mkdir(parents=True, exist_ok=True)
        progress(f"synthesising into {folder}")
        run(["bash", FLOW / "run.sh", folder, "--target", "synth"], folder / "flow_script_synth.log")

        # Route nothing against constraints that miss the specification
        constraints = check_constraints(folder, liberty(folder, CORNERS["slow"]))
        misses = constraint_misses(constraints, flow_limits())
        if misses:
            # Print what was measured and leave the layout's figures unprinted, so that their
            # rows read as not measured
            print(format_figures({**constraints, "cpu_s": cpu_seconds()}), flush=True)
            progress("the constraints give " + " and ".join(misses) + ", so the block is not placed")
            return 0

        command = ["bash", FLOW / "run.sh", folder, "--keep"] + (["--png", args.png.resolve()] if args.png else [])
        progress("placing and routing")
        run(command, folder / "flow_script.log")
        check_extraction(folder)
        reports = {corner: run_sta(folder, corner, liberty(folder, variable))
                   for corner, variable in CORNERS.items()}
        violations = parse_route(read(folder / "logs" / DESIGN / "5_2_route.log"),
                                 read(folder / "reports" / DESIGN / "5_route_drc.rpt"))
        figures = combine(reports, violations, cpu_seconds())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
