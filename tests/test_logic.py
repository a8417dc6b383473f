"""Logic bench parsing and decisions"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

GOOD = """logic: phase 61.30 ps, unreachable channel of 4 passes, 31 clocks to settle a code
logic: case a, plain training from reset
logic:   plain training reaches done: done 1, fail 0, fail_state 0: pass

failures = 2
unreachable_flagged = 1
cases = 44
train_word_clocks = 3645
- /work/main/tb/tb_logic.sv:767: Verilog $finish
"""

RESET = """reset held for 6 clocks with unknown inputs
unknown outputs in reset = 0
reset released, inputs known
unknown_outputs = 3
"""


def test_bench_figures():
    print("progress lines and $finish are skipped, figures read as integers")
    figures = logic.parse_bench(GOOD)
    assert figures == {"failures": 2, "unreachable_flagged": 1, "cases": 44, "train_word_clocks": 3645}


@pytest.mark.parametrize("name", logic.BENCH_FIGURES)
def test_missing_figure_fails(name):
    print(f"{name} left out")
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(logic.LogicError, match=name):
        logic.parse_bench(text)


@pytest.mark.parametrize("old, new", [
    ("failures = 2", "failures = two"),
    ("failures = 2", "failures = 2.5"),
    ("cases = 44", "cases=44"),
    ("logic: case a", "case a"),
    ("train_word_clocks = 3645", "train_word_clocks = 3645 clocks"),
])
def test_garbled_line_fails(old, new):
    print(f"{old!r} printed as {new!r}")
    with pytest.raises(logic.LogicError):
        logic.parse_bench(GOOD.replace(old, new))


def test_repeated_figure_fails():
    print("failures printed twice, the second time 0")
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_bench(GOOD + "failures = 0\n")


@pytest.mark.parametrize("old, new", [
    ("failures = 2", "failures = 45"),
    ("failures = 2", "failures = -1"),
    ("cases = 44", "cases = 0"),
    ("unreachable_flagged = 1", "unreachable_flagged = 2"),
])
def test_impossible_counts_fail(old, new):
    print(f"{new} cannot be a result")
    with pytest.raises(logic.LogicError):
        logic.parse_bench(GOOD.replace(old, new))


def test_reset_figure():
    print("only the figure after release counts, not the count in reset")
    assert logic.parse_reset(RESET) == 3


@pytest.mark.parametrize("text", [
    RESET.replace("unknown_outputs = 3", ""),
    RESET.replace("unknown_outputs = 3", "unknown_outputs = x"),
    RESET + "unknown_outputs = 0\n",
])
def test_reset_figure_garbled(text):
    print("missing, garbled or repeated reset figure")
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


def test_command_failures(tmp_path):
    print("a non-zero exit and a crash both fail, a clean exit returns the output")
    output = logic.run_command([sys.executable, "-c", "print('a = 1')"], tmp_path / "ok.log", tmp_path)
    assert output == "a = 1\n"
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run_command([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "exit.log", tmp_path)
    with pytest.raises(logic.LogicError, match="exited with -9"):
        logic.run_command([sys.executable, "-c", "import os; os.kill(os.getpid(), 9)"], tmp_path / "kill.log",
                          tmp_path)


def test_missing_tool_fails(monkeypatch, capsys):
    print("iverilog not on the path: exit 1 and no figures")
    real_which = logic.shutil.which
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else real_which(tool))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "iverilog" in captured.err
    assert " = " not in captured.out


def test_netlist_is_opened(monkeypatch, tmp_path, capsys):
    print("a SIGNOFF_NETLIST that cannot be read fails before any build")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.sp"))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "missing.sp" in captured.err
    assert " = " not in captured.out
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    logic.open_netlist()
