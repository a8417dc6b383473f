"""Peaking, return loss and energy arithmetic"""

import numpy as np
import pytest

from tools import budget


@pytest.mark.parametrize("m, gain", [(0.41, 1.72), (1.0, 1.82)])
def test_shunt_peaking_gain(m, gain):
    assert budget.bandwidth(budget.shunt_peaking(m)) == pytest.approx(gain, abs=0.01)


def test_shunt_peaking_catches_doubled_inductor():
    assert abs(budget.bandwidth(budget.shunt_peaking(2.0)) - 1.82) > 0.1
    assert abs(budget.bandwidth(budget.shunt_peaking(0.5 * 0.41)) - 1.72) > 0.1


def test_plain_rc_has_unit_bandwidth():
    assert budget.bandwidth(budget.shunt_peaking(0.0)) == pytest.approx(1.0, abs=1e-4)
    assert budget.bandwidth(budget.shunt_series_peaking(1.0, l1_ratio=0.0, l2_over_l1=0.0)) == \
        pytest.approx(1.0, abs=1e-4)


def test_shunt_series_beats_series_at_chosen_ratios():
    series = budget.bandwidth(budget.shunt_series_peaking(1.0, l2_over_l1=0.0))
    both = budget.bandwidth(budget.shunt_series_peaking(1.0, l2_over_l1=0.5))
    assert 2.5 < series < both < 4.0


def test_bandwidth_without_crossing_fails():
    with pytest.raises(ValueError):
        budget.bandwidth(lambda x: np.ones_like(np.asarray(x, dtype=float)))


def test_matched_load_reflects_nothing():
    assert abs(budget.reflection(50.0)) == pytest.approx(0.0, abs=1e-12)
    assert budget.worst_db([budget.reflection(50.0)]) < -200


def test_shunt_capacitor_reflection_closed_form():
    f = np.array([1e9, 6e9, 9e9])
    x = 2 * np.pi * f * 50.0 * 200e-15
    z = budget.termination_impedance(f, pad_c=200e-15, series_l=0.0, term_c=0.0)
    assert np.abs(budget.reflection(z)) == pytest.approx(x / np.sqrt(4 + x * x), rel=1e-9)


def test_worst_picks_highest_in_either_order():
    values = [0.05, 0.2, 0.1]
    assert budget.worst_db(values) == pytest.approx(20 * np.log10(0.2))
    assert budget.worst_db(values[::-1]) == pytest.approx(20 * np.log10(0.2))


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        budget.worst_db([])


def test_pi_split_sweep_meets_plan():
    rows = budget.return_loss_sweep(scales=[(0.9, 0.9), (1.0, 1.0), (1.1, 1.1)])
    assert len(rows) == 9
    assert max(row[6e9] for row in rows) < -20.0
    assert max(row[9e9] for row in rows) < -18.5


def test_corner_scales_come_from_the_lock():
    assert budget.corner_scales() == [(0.9, 0.9), (1.0, 1.0), (1.1, 1.1)]


def test_all_at_pad_misses_nine_gigahertz():
    inductance, worst = budget.best_series_l(200e-15, 0.0, scales=[(0.9, 0.9), (1.0, 1.0), (1.1, 1.1)],
                                             inductances=np.linspace(0, 1.0e-9, 51))
    assert -13.5 < worst < -12.5
    assert 0.3e-9 < inductance < 0.5e-9


def test_energy_table_sum():
    assert budget.energy_total() == pytest.approx(0.90, abs=1e-9)
    assert budget.energy_power_mw() == pytest.approx(10.8, abs=1e-6)
    assert budget.energy_total() < budget.ENERGY_LIMIT_PJ
