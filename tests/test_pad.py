"""Pad differential and the coupling capacitor charge"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from tools import measure  # noqa: E402


def test_pattern_mean():
    print("PRBS-7 over one period has one more one than zeros")
    assert measure.pad_expected(measure.prbs7(127), 0.4) == pytest.approx(0.4 / 127)
    assert measure.pad_expected([1, 1, 1, 0], 0.2) == pytest.approx(0.1)


def test_known_mean_of_waveform():
    print("mean of a square wave with a 30 mV offset")
    time = np.linspace(0, 10e-9, 20001)
    wave = 0.03 + 0.2 * np.sign(np.sin(2 * np.pi * time / 1e-9))
    assert measure.average(time, wave, 1e-9, 9e-9) == pytest.approx(0.03, abs=2e-4)


def test_check_limits():
    print("4 mV apart passes, 6 mV apart fails")
    measure.pad_check(0.007, 0.003)
    with pytest.raises(measure.PadCheckError):
        measure.pad_check(0.009, 0.003)
    with pytest.raises(measure.MeasurementError):
        measure.pad_check(float("nan"), 0.003)


def test_transmitter_start():
    print("held start sits at zero differential, unheld start drives the first one")
    bits = measure.prbs7(10)
    assert bits[0] == 1
    held = lane.transmitter_pwl(bits, lane.START_BITS * lane.UI, hold=True)
    unheld = lane.transmitter_pwl(bits, lane.START_BITS * lane.UI, hold=False)
    assert held[0] == (0.0, 0.0)
    assert unheld[0] == (0.0, lane.TX_SWING)


@pytest.mark.parametrize("hold", [True, False])
def test_coupling_charge(tmp_path, hold):
    print(f"transmitter, channel and rx_term in ngspice, {'held' if hold else 'unheld'} start")
    if not lane.CHANNEL.exists():
        pytest.fail(f"{lane.CHANNEL} is missing, so the pad check cannot run")
    measured, expected = lane.run_pad_check(tmp_path, hold=hold)
    print(f"pad mean {measured * 1e3:.2f} mV, pattern mean {expected * 1e3:.2f} mV")
    if hold:
        measure.pad_check(measured, expected)
    else:
        with pytest.raises(measure.PadCheckError):
            measure.pad_check(measured, expected)
