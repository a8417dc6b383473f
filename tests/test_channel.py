"""Channel ladder against its analytic RLGC model"""

import numpy as np
import pytest

from channel import fit_channel
from tools import spice


@pytest.fixture(scope="module")
def analytic():
    print("analytic pulse from the FFT of S21")
    time, wave = fit_channel.analytic_pulse()
    return time, wave, time[np.argmax(wave)]


def test_loss_at_6ghz(tmp_path):
    print("ngspice AC on channel/channel.sp")
    f, magnitude = fit_channel.ladder_loss(tmp_path)
    loss = fit_channel.loss_at(f, magnitude)
    print(f"loss_6g_db = {loss:.3f}")
    assert abs(loss - 14.0) <= 0.3


def test_loss_rises_with_frequency(tmp_path):
    f, magnitude = fit_channel.ladder_loss(tmp_path)
    losses = [fit_channel.loss_at(f, magnitude, frequency) for frequency in (1e9, 3e9, 6e9, 9e9)]
    assert all(np.diff(losses) > 1.0)


def test_pulse_matches_analytic(tmp_path, analytic):
    time, wave, peak_time = analytic
    print("ngspice transient pulse on channel/channel.sp")
    spice_time, spice_wave = fit_channel.ladder_pulse(tmp_path, stop=1.8e-9)
    expected = fit_channel.cursors(time, wave, peak_time)
    got = fit_channel.cursors(spice_time, spice_wave, peak_time)
    print(f"peak {spice_wave.max():.4f} against {wave.max():.4f}, cursors {np.round(got, 4)} against {np.round(expected, 4)}")
    assert spice_wave.max() == pytest.approx(wave.max(), rel=0.03)
    assert got[1] == pytest.approx(expected[1], rel=0.03)
    assert got[2] == pytest.approx(expected[2], rel=0.03)
    assert abs(spice_time[np.argmax(spice_wave)] - peak_time) < 5e-12


def test_analytic_pulse_is_causal_and_lossy(analytic):
    time, wave, peak_time = analytic
    assert 1.0e-9 < peak_time < 2.0e-9
    assert np.abs(wave[time < 1.0e-9]).max() < 1e-3
    assert 0.25 < wave.max() < 0.6


def test_analytic_loss_on_target():
    loss = -20 * np.log10(abs(fit_channel.analytic_s21([6e9])[0]))
    assert loss == pytest.approx(14.0, abs=0.01)


def test_missing_ladder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fit_channel.ladder_loss(tmp_path, ladder=tmp_path / "absent.sp")


def test_garbled_ladder_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".subckt channel tx_p tx_n rx_p\nR1 tx_p rx_p 50\n.ends channel\n")
    with pytest.raises(spice.SimulationError):
        fit_channel.ladder_loss(tmp_path, ladder=garbled)
