"""Energy per bit from supply currents"""

import numpy as np
import pytest

from tools import measure

VDD = 0.7
RATE = 12e9


def square_current(peak, period=166.67e-12, stop=10e-9):
    time = np.arange(0, stop, 0.5e-12)
    return time, np.where((time % period) < period / 2, peak, 0.0)


def test_known_square_wave():
    print("2 mA square wave at half duty from 0.7 V is 0.0583 pJ a bit")
    time, current = square_current(2e-3)
    energy = measure.energy_per_bit(time, {"ctle": current}, VDD, 1e-9, 9e-9, RATE)
    assert energy["ctle"] == pytest.approx(1e-3 * VDD / RATE * 1e12, rel=2e-3)


def test_factor_of_two_and_blocks():
    print("two blocks, one drawing twice the other, plus the bias current")
    time, current = square_current(2e-3)
    energy = measure.energy_per_bit(time, {"ctle": current, "sum": 2 * current, "bias": 0 * current},
                                    VDD, 1e-9, 9e-9, RATE, extra_power={"bias": 100e-6 * VDD})
    assert energy["sum"] == pytest.approx(2 * energy["ctle"], rel=1e-6)
    assert energy["bias"] == pytest.approx(100e-6 * VDD / RATE * 1e12, rel=1e-9)
    assert sum(energy.values()) == pytest.approx((3e-3 + 100e-6) * VDD / RATE * 1e12, rel=2e-3)


def test_window_is_honoured():
    print("current that flows only outside the window counts nothing")
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 2e-9, 5e-3, 0.0)
    energy = measure.energy_per_bit(time, {"div": current}, VDD, 3e-9, 9e-9, RATE)
    assert energy["div"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("case", ["no supplies", "outside", "nan"])
def test_bad_input_fails(case):
    print(f"{case} fails")
    time, current = square_current(1e-3)
    with pytest.raises(measure.MeasurementError):
        if case == "no supplies":
            measure.energy_per_bit(time, {}, VDD, 1e-9, 9e-9, RATE)
        elif case == "outside":
            measure.energy_per_bit(time, {"ctle": current}, VDD, 1e-9, 20e-9, RATE)
        else:
            current[10] = np.nan
            measure.energy_per_bit(time, {"ctle": current}, VDD, 1e-9, 9e-9, RATE)
