#!/usr/bin/env python3
"""Logic bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import model_run  # noqa: E402
from tools import measure  # noqa: E402

PARAMS = ROOT / "model" / "params_tt_25c.txt"

# Channel passes of the unreachable case. In the tt_25c file a pass loses 13.5 dB at 6 GHz, and
# the two CTLE stages peak by at most 16.5 dB (boost 15). Two passes still train. At three the
# loops settle on inner codes (boost 12, h1 20) and only the PRBS check fails. Four passes are the
# fewest at which boost sits on its top code with its loop still asking for more, so adaptation
# never settles and times out.
UNREACHABLE_PASSES = 4

BUILD = ROOT / "build" / "logic"
TOOLS = ("verilator", "iverilog", "vvp")
BENCH_FIGURES = ("failures", "listed_misses", "unreachable_flagged", "cases", "train_word_clocks")

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class LogicError(RuntimeError):
    pass


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def open_netlist():
    """Read $SIGNOFF_NETLIST when signoff sets it; the logic takes nothing from it."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        Path(path).read_bytes()


def require_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError("not on the path: " + ", ".join(missing))


def run_command(command, log, cwd, echo=False):
    """Run a command, keep its output in log and return its standard output.

    With echo, the testbench's progress lines go to stderr as they arrive.
    """
    Path(cwd).mkdir(parents=True, exist_ok=True)
    lines = []
    with subprocess.Popen([str(item) for item in command], cwd=cwd, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if echo and line.startswith("logic:"):
                print(line, end="", file=sys.stderr, flush=True)
    output = "".join(lines)
    Path(log).write_text(output)
    if process.returncode != 0:
        tail = " / ".join(output.strip().splitlines()[-3:])
        raise LogicError(f"{Path(str(command[0])).name} exited with {process.returncode}: {tail}")
    return output


# Parsing

def parse_bench(text):
    """Figures of the testbench; any line that is neither progress nor a figure fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("logic:") or FINISH.match(line):
            continue
        found = FIGURE.match(line)
        if not found:
            raise LogicError(f"unparsed testbench line {line!r}")
        name, value = found.groups()
        if name in figures:
            raise LogicError(f"testbench printed {name} twice")
        figures[name] = int(value)
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise LogicError("testbench printed no " + ", ".join(missing))
    if figures["cases"] < 1 or not 0 <= figures["failures"] <= figures["cases"]:
        raise LogicError(f"{figures['failures']} failures in {figures['cases']} cases")
    if figures["unreachable_flagged"] not in (0, 1):
        raise LogicError(f"unreachable_flagged = {figures['unreachable_flagged']}")
    return figures


def parse_reset(text):
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise LogicError(f"reset test printed unknown_outputs {len(found)} times")
    return int(found[0])


# Runs

def run_bench(binary, phase_ps, folder):
    args = model_run.plusargs({"params": PARAMS.resolve(), "phase_ps": f"{phase_ps:.6g}",
                               "unreachable_passes": UNREACHABLE_PASSES})
    print(f"logic: running {binary.name}, {PARAMS.name}, phase {phase_ps:.2f} ps", file=sys.stderr)
    return parse_bench(run_command([binary] + args, folder / "logic.log", folder, echo=True))


def run_reset_test(folder):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicError("no rtl/*.sv")
    image = BUILD / "reset" / "reset_test.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    print("logic: Icarus reset test", file=sys.stderr)
    command = ["iverilog", "-g2012", "-o", image, "-s", "reset_test", ROOT / "tb" / "reset_test.sv", *sources]
    run_command(command, folder / "reset_build.log", folder)
    return parse_reset(run_command(["vvp", "-n", image], folder / "reset_test.log", folder))


def main():
    start = cpu_seconds()
    folder = Path(os.environ.get("SIGNOFF_DIR") or BUILD / "run").resolve()
    try:
        open_netlist()
        require_tools()
        model = model_run.build(BUILD / "model")
        bench = model_run.build(BUILD / "bench", top="tb_logic")
        phase = model_run.sweep_phase(model, PARAMS, {}, folder / "sweep")
        figures = run_bench(bench, phase, folder)
        figures["unknown_outputs"] = run_reset_test(folder)
    except (LogicError, model_run.ModelError, measure.MeasurementError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    figures["phase_ps"] = phase
    figures["cpu_s"] = cpu_seconds() - start
    for name in ("failures", "listed_misses", "unreachable_flagged", "unknown_outputs", "cases", "train_word_clocks",
                 "phase_ps", "cpu_s"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
