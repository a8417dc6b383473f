"""Ring ratio after the front-end kicks"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

TIME = np.linspace(0, 2e-9, 20001)


def damped(alpha, omega, time=TIME, start=20e-12):
    """Unit step response 1 - exp(-a t) cos(w t), starting at start."""
    t = np.clip(time - start, 0, None)
    return 1 - np.exp(-alpha * t) * np.cos(omega * t)


def piecewise(points, time=TIME):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def write_kicks(folder, responses, cpu="3.5"):
    """wrdata files for every kick of ring.KICKS; responses maps file to {vector: values}."""
    for file_name, vectors in ring.KICKS.items():
        columns = responses.get(file_name, {})
        names = ["time"] + vectors
        table = [TIME] + [columns.get(vector, damped(1e11, 2e11)) for vector in vectors]
        rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*table))
        (folder / file_name).write_text(" ".join(names) + "\n" + rows + "\n")
    if cpu is not None:
        (folder / ring.CPU_FILE).write_text(cpu + "\n")


# Known answers

def test_damped_sine():
    print("damped sine: peaks half a period apart, ratio exp(-a pi / w)")
    omega = 2 * math.pi * 10e9
    alpha = -math.log(0.4) * omega / math.pi
    ratio = ring.ring_ratio(TIME, damped(alpha, omega))
    assert ratio == pytest.approx(0.4, rel=2e-3)


def test_lightly_damped_sine():
    print("lightly damped sine, ratio 0.8")
    omega = 2 * math.pi * 20e9
    alpha = -math.log(0.8) * omega / math.pi
    time = np.linspace(0, 8e-9, 80001)
    assert ring.ring_ratio(time, damped(alpha, omega, time)) == pytest.approx(0.8, rel=2e-3)


def test_overdamped_reads_zero():
    print("critically damped step never crosses its final value")
    tau = 20e-12
    t = np.clip(TIME - 20e-12, 0, None)
    values = 1 - (1 + t / tau) * np.exp(-t / tau)
    assert ring.ring_ratio(TIME, values) == 0.0


def test_factor_two():
    print("overshoot 0.2, undershoot 0.1: ratio 0.5")
    values = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.2), (100e-12, 0.9), (140e-12, 1.0), (2e-9, 1.0)])
    assert ring.ring_ratio(TIME, values) == pytest.approx(0.5, rel=1e-6)


def test_third_peak_ignored():
    print("a larger third peak does not enter the ratio")
    values = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.2), (100e-12, 0.95), (140e-12, 1.3),
                        (180e-12, 1.0), (2e-9, 1.0)])
    assert ring.ring_ratio(TIME, values) == pytest.approx(0.25, rel=1e-6)


def test_overshoot_without_undershoot_reads_zero():
    print("overshoot that decays without turning back")
    values = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.3), (400e-12, 1.0), (2e-9, 1.0)])
    assert ring.ring_ratio(TIME, values) == 0.0


def test_small_overshoot_reads_zero():
    print("an overshoot of 4 % on a tail is not a crossing, one of 6 % is")
    values = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.04), (100e-12, 0.99), (1.5e-9, 1.0), (2e-9, 1.0)])
    assert ring.ring_ratio(TIME, values) == 0.0
    values = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.06), (100e-12, 0.99), (1.5e-9, 1.0), (2e-9, 1.0)])
    assert ring.ring_ratio(TIME, values) == pytest.approx(1 / 6, rel=1e-6)


@pytest.mark.parametrize("scale, offset", [(-1, 0.0), (-0.01, 0.5), (0.01, 0.5), (-3, -0.2)])
def test_sign_and_offset(scale, offset):
    print(f"response scaled by {scale} on {offset} V reads the same")
    values = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.2), (100e-12, 0.9), (140e-12, 1.0), (2e-9, 1.0)])
    assert ring.ring_ratio(TIME, offset + scale * values) == pytest.approx(0.5, rel=1e-6)


def test_worst_both_orders():
    print("worst of two outputs, in both orders")
    assert ring.worst({"a": 0.1, "b": 0.3}) == ("b", 0.3)
    assert ring.worst({"b": 0.3, "a": 0.1}) == ("b", 0.3)
    assert ring.worst({"a": 0.3, "b": 0.1}) == ("a", 0.3)


@pytest.mark.parametrize("worse", ["ctle1_diff", "ctle2_diff"])
def test_measure_worst_vector(tmp_path, worse, capsys):
    print(f"files with the worse ringing on {worse}")
    mild = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.2), (100e-12, 0.96), (140e-12, 1.0), (2e-9, 1.0)])
    strong = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.2), (100e-12, 0.9), (140e-12, 1.0), (2e-9, 1.0)])
    other = "ctle2_diff" if worse == "ctle1_diff" else "ctle1_diff"
    write_kicks(tmp_path, {"ring_diff_code0.dat": {worse: strong, other: mild}})
    assert ring.main(["ring.py", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["ring_ratio"]) == pytest.approx(0.5, rel=1e-3)
    assert float(lines[f"ring_diff_code0_{other}"]) == pytest.approx(0.2, rel=1e-3)
    assert float(lines["cpu_s"]) == pytest.approx(3.5)


def test_measure_worst_kick(tmp_path, capsys):
    print("the supply kick can hold the worst ringing")
    strong = piecewise([(0, 0), (20e-12, 0), (60e-12, 1.2), (100e-12, 0.88), (140e-12, 1.0), (2e-9, 1.0)])
    write_kicks(tmp_path, {"ring_supply.dat": {"ctle1_cm": 0.5 + 0.02 * strong}})
    assert ring.main(["ring.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ring_ratio = 0.6000" in out
    assert "worst ringing in ring_supply_ctle1_cm" in out


# Inputs that must fail

def test_unsettled_fails():
    print("a run too short to settle fails")
    omega = 2 * math.pi * 10e9
    alpha = -math.log(0.9) * omega / math.pi
    with pytest.raises(MeasurementError, match="not settled"):
        ring.ring_ratio(TIME, damped(alpha, omega))


def test_dead_output_fails():
    print("an output that does not move fails")
    with pytest.raises(MeasurementError, match="did not arrive"):
        ring.ring_ratio(TIME, 0.5 + 1e-6 * damped(1e11, 2e11))


@pytest.mark.parametrize("values", [np.full(TIME.size, np.nan), np.zeros(5)])
def test_bad_samples_fail(values):
    with pytest.raises(MeasurementError):
        ring.ring_ratio(TIME, values)


def test_missing_file_fails(tmp_path):
    print("a missing kick file fails")
    write_kicks(tmp_path, {})
    (tmp_path / "ring_supply.dat").unlink()
    with pytest.raises(MeasurementError, match="was not written"):
        ring.measure(tmp_path)
    assert ring.main(["ring.py", str(tmp_path)]) != 0


def test_missing_vector_fails(tmp_path):
    print("a kick file without one of its outputs fails")
    write_kicks(tmp_path, {})
    path = tmp_path / "ring_diff_code15.dat"
    path.write_text(path.read_text().replace("ctle2_diff", "ctle3_diff", 1))
    with pytest.raises(MeasurementError, match="ctle2_diff missing"):
        ring.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    print("a garbled kick file fails")
    write_kicks(tmp_path, {})
    path = tmp_path / "ring_diff_code0.dat"
    lines = path.read_text().splitlines()
    lines[500] = "0.1 oops 0.2"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="garbled"):
        ring.measure(tmp_path)
    assert ring.main(["ring.py", str(tmp_path)]) != 0


@pytest.mark.parametrize("cpu", [None, "", "fast"])
def test_cpu_record_missing_or_garbled_fails(tmp_path, cpu):
    write_kicks(tmp_path, {}, cpu=cpu)
    assert ring.main(["ring.py", str(tmp_path)]) != 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ring.main(["ring.py"]) != 0
