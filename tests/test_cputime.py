"""CPU time report of the sign-off runs and of CI"""

import sys

import pytest

from tools import cputime


def write_log(root, bench, run, text, name="command.log", prefix="tuba"):
    folder = root / prefix / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_known_times_add_up(tmp_path, capsys):
    print("command and deck benches, a run that printed nothing, and a fault run")
    write_log(tmp_path, "lane", "tt_25c_lscale_1.0", "bit_errors = 0\ncpu_seconds = 200.5\n")
    write_log(tmp_path, "lane", "ss_m40c_lscale_1.0", "cpu_seconds = 99.5\n")
    write_log(tmp_path, "model", "tt_25c", "trained = 1\n")
    write_log(tmp_path, "logic", "tt_25c", "failures = 0\ncpu_s = 60.0\n")
    write_log(tmp_path, "ctle", "tt_25c_lscale_1.0", "boost_db = 16\ncpu_s = 20.0\n", name="post.log")
    write_log(tmp_path, "summer", "ff_m40c", "cpu_s = 40.0\n", prefix="tuba/faults/fault_h1_sign")
    runs = cputime.collect(tmp_path)
    assert runs[("logic", "tt_25c")] == 60.0
    assert runs[("lane", "tt_25c_lscale_1.0")] == 200.5
    assert runs[("ctle", "tt_25c_lscale_1.0")] == 20.0
    assert runs[("model", "tt_25c")] is None
    assert runs[("faults/fault_h1_sign/summer", "ff_m40c")] == 40.0
    assert cputime.main(["runs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "7.0 CPU minutes" in out
    assert "not printed" in out
    assert "lane" in out and "2 runs" in out


def test_empty_folder_fails(tmp_path):
    print("a folder with no bench runs fails")
    assert cputime.main(["runs", str(tmp_path)]) == 1


def test_shell_times_known_answer():
    print("children's user 90 min 30 s plus system 1 min 15.5 s")
    assert cputime.shell_times("0m0.010s 0m0.004s\n90m30.000s 1m15.500s\n") == pytest.approx(5505.5)


def test_shell_times_reads_the_children_not_the_shell():
    print("the first line is the shell's own time and is left out")
    assert cputime.shell_times("5m0.000s 0m0.000s\n0m2.000s 0m1.000s\n") == pytest.approx(3.0)


@pytest.mark.parametrize("text", ["", "0m1.000s 0m1.000s\n", "0m1s 0m1s\n1.5 2.5\n",
                                  "0m1.000s 0m1.000s\n1m2.000s\n"])
def test_garbled_times_fail(text):
    print(f"garbled `times` output {text!r}")
    with pytest.raises(ValueError):
        cputime.shell_times(text)


@pytest.mark.parametrize("minutes, status", [(100, 0), (170, 0), (190, 1)])
def test_total_against_the_budget(tmp_path, capsys, minutes, status):
    print(f"{minutes} CPU minutes against a budget of 180")
    path = tmp_path / "times.txt"
    path.write_text(f"0m0.000s 0m0.000s\n{minutes - 1}m60.000s 0m0.000s\n")
    assert cputime.main(["total", str(path), "--budget", "180"]) == status
    assert f"{minutes:.1f} CPU minutes" in capsys.readouterr().out


def test_missing_times_file_fails(tmp_path):
    print("a missing `times` file fails")
    assert cputime.main(["total", str(tmp_path / "none.txt")]) == 1


def test_command_time_and_status(capsys):
    print("a child that burns CPU is counted, and its exit status is passed on")
    code = "import sys\nx = 0\nfor i in range(3000000): x += i\nsys.exit(3)"
    assert cputime.main(["run", "--label", "busy", "--", sys.executable, "-c", code]) == 3
    out = capsys.readouterr().out
    assert "cpu: busy" in out and "exit 3" in out
    seconds = float(out.split("cpu: busy ")[1].split(" s")[0])
    assert seconds > 0.05
