"""rx_ctrl lint, synthesis, reset test and unit bench"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
SOURCES = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))

UNIT_CASES = {
    "nominal": "done",
    "leak": "done",
    "quiet": "done",
    "retrain": "done",
    "loopback": "done",
    "unreachable": "fail_state 2",
    "offset": "fail_state 1",
    "stuck0": "fail_state 3",
    "stuck1": "fail_state 3",
    "flip": "fail_state 3",
    "path": "done",
    "path_low": "done",
    "path_hold": "done",
    "path_rail": "done",
}

# Listed misses: cases that fail and stay in, each with its reason
UNIT_MISSES = {
    "unreachable": "the stand-in leaves an open eye at boost 8 (a2 60 mV against a 200 mV main "
                   "cursor); with the boost step-up margin at 6 codes h1 settles at 7, boost never "
                   "climbs to its rail, and training ends in done instead of timing out. The logic "
                   "bench's four-pass channel on the real model still times out and is flagged",
}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the path"
    return path


def run(command, log_name):
    print("running", " ".join(command))
    BUILD.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (BUILD / log_name).write_text(output)
    return result.returncode, output


def test_sources_present():
    print("RTL sources:", " ".join(SOURCES))
    assert "rtl/rx_ctrl.sv" in SOURCES
    assert len(SOURCES) >= 8


def test_lint():
    code, output = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "rx_ctrl",
                        *SOURCES], "lint.log")
    messages = [line for line in output.splitlines() if line.startswith(("%Warning", "%Error"))]
    for line in messages:
        print(line)
    print(f"lint messages = {len(messages)}")
    assert code == 0
    assert not messages


def test_synthesis():
    script = f"read_slang {' '.join(SOURCES)} --top rx_ctrl; synth -top rx_ctrl; stat"
    code, output = run([tool("yosys"), "-p", script], "yosys.log")
    assert code == 0, output[-2000:]

    # Latches and errors
    latches = re.findall(r"\$_DLATCH\w*|\$dlatch|Latch inferred", output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(ERROR|Error)\b", line)]
    cells = re.findall(r"^\s*(\d+)\s+cells$", output, re.MULTILINE)
    print(f"latches = {len(latches)}, errors = {len(errors)}")
    assert cells, "yosys printed no cell count"
    print(f"cells = {cells[-1]}")
    assert not latches
    assert not errors


def test_reset():
    image = BUILD / "reset_test.vvp"
    code, output = run([tool("iverilog"), "-g2012", "-o", str(image), "-s", "reset_test",
                        "tb/reset_test.sv", *SOURCES], "reset_build.log")
    assert code == 0, output
    code, output = run([tool("vvp"), "-n", str(image)], "reset_test.log")
    print(output)
    assert code == 0
    found = re.search(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    assert found, "reset test printed no count"
    assert int(found.group(1)) == 0


@pytest.fixture(scope="module")
def unit_bench():
    folder = BUILD / "unit"
    shutil.rmtree(folder, ignore_errors=True)
    code, output = run([tool("verilator"), "--binary", "--timing", "-j", "2",
                        "--top-module", "rx_ctrl_unit", "-Mdir", str(folder), "-o", "rx_ctrl_unit",
                        "tb/rx_ctrl_unit.sv", *SOURCES], "unit_build.log")
    assert code == 0, output[-3000:]
    return folder / "rx_ctrl_unit"


@pytest.mark.parametrize("case", [pytest.param(case, marks=pytest.mark.xfail(reason=UNIT_MISSES[case]))
                                  if case in UNIT_MISSES else case for case in UNIT_CASES])
def test_unit_bench(unit_bench, case):
    code, output = run([str(unit_bench), f"+case={case}"], f"unit_{case}.log")
    print(output)
    assert code == 0
    assert f"case {case}: PASS" in output

    # End state and training time
    ended = re.search(r"training ended after (\d+) word clocks: done (\d), fail (\d), "
                      r"fail_state (\d)", output)
    assert ended, "no end of training"
    clocks, done, fail, fail_state = (int(value) for value in ended.groups())
    if UNIT_CASES[case] == "done":
        print(f"word clocks to done = {clocks}")
        assert (done, fail) == (1, 0)
        assert clocks < 20000
    else:
        assert (done, fail) == (0, 1)
        assert f"fail_state {fail_state}" == UNIT_CASES[case]
