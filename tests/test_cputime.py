"""CPU time report of the sign-off runs"""

from tools import cputime


def write_log(root, bench, run, text):
    folder = root / "tuba" / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_known_times_add_up(tmp_path, capsys):
    write_log(tmp_path, "lane", "tt_25c_lscale_1.0", "bit_errors = 0\ncpu_seconds = 200.5\n")
    write_log(tmp_path, "lane", "ss_m40c_lscale_1.0", "cpu_seconds = 99.5\n")
    write_log(tmp_path, "model", "tt_25c", "trained = 1\n")
    write_log(tmp_path, "logic", "tt_25c", "failures = 0\ncpu_s = 60.0\n")
    runs = cputime.collect(tmp_path)
    assert runs[("logic", "tt_25c")] == 60.0
    assert runs[("lane", "tt_25c_lscale_1.0")] == 200.5
    assert runs[("model", "tt_25c")] is None
    assert cputime.main(str(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "6.0 CPU minutes" in out
    assert "not printed" in out


def test_empty_folder_fails(tmp_path):
    assert cputime.main(str(tmp_path)) == 1
