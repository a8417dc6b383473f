#!/usr/bin/env python3
"""Synthetic model parameter files"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

UI = 1 / 12e9
DT = UI / 16
H1_CODES = 32
THR_CODES = 128


def record(name, values):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    return f"{name} {values.size} " + " ".join(f"{value:g}" for value in values)


def threshold_table(step):
    """[h1][code], h1-major, offset binary with 64 at zero; step in V per LSB at each h1 code."""
    codes = np.arange(THR_CODES) - 64
    return np.concatenate([codes * step[h1] for h1 in range(H1_CODES)])


def write(path, first_line, records):
    lines = [f"# {first_line}"] + [record(name, values) for name, values in records.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def unit_records():
    """Unit gain everywhere, no poles, zero offsets: outputs equal the source voltage."""
    return {
        "samples_per_ui": 16,
        "ui_s": UI,
        "channel_delay_samples": 0,
        "channel_taps": [1.0],
        "term_taps": [1.0],
        "ctle_taps_per_code": 1,
        "ctle1_taps": np.ones(16),
        "ctle2_taps": np.ones(16),
        "ctle1_vsat": np.full(16, 1000.0),
        "ctle2_vsat": np.full(16, 1000.0),
        "ctle1_degen_gain": 0.0,
        "ctle2_degen_gain": 0.0,
        "ctle1_degen_tau_s": np.zeros(16),
        "ctle2_degen_tau_s": np.zeros(16),
        "summer_gain": 1.0,
        "summer_vsat": [1000.0, 1000.0],
        "summer_tau_s": 0.0,
        "summer_offset_v": [0.0, 0.0],
        "ctle_offset_v": 0.0,
        "h1_even_v": np.arange(H1_CODES) * 2.5e-3,
        "h1_odd_v": np.arange(H1_CODES) * 2.5e-3,
        "tap_tau_s": 0.0,
        "summer_cm_v": np.full(H1_CODES, 0.5),
        "thr_even_v": threshold_table(np.full(H1_CODES, 2e-3)),
        "thr_odd_v": threshold_table(np.full(H1_CODES, 2e-3)),
        "thr_err_v": threshold_table(np.full(H1_CODES, 4e-3)),
        "thdac_tau_s": 0.0,
        "offset_even_v": 0.0,
        "offset_odd_v": 0.0,
        "offset_err_v": 0.0,
        "clk_to_q_even_s": 20e-12,
        "clk_to_q_odd_s": 20e-12,
        "clk_to_q_err_s": 20e-12,
        "clock_to_cke_s": 0.0,
        "clock_to_cko_s": 0.0,
        "aperture_s": 0.0,
        "cal_leak": 0.25,
        "kickback_share": [0.0, 0.0],
        "kickback_delay_s": 0.0,
        "kickback_width_s": 0.0,
    }


# Plausible responses

def sampled_taps(response, count):
    """Taps at DT of a transfer function of frequency in Hz, for an input linear between samples."""
    fine = 8
    size = 1 << 17
    frequency = np.fft.rfftfreq(size, DT / fine)
    spectrum = response(frequency) * np.sinc(frequency * DT) ** 2
    impulse = np.fft.irfft(spectrum, size) * fine
    return impulse[::fine][:count]


def two_pole(gain, zero, pole1, pole2):
    def response(frequency):
        s = 2j * np.pi * frequency
        numerator = 1 + s / (2 * np.pi * zero) if zero else 1
        return gain * numerator / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    return response


def channel_taps(count=400, lead=4):
    """Source volts to pad volts: half the analytic S21 of channel/fit_channel.py (matched ends)."""
    sys.path.insert(0, str(ROOT / "channel"))
    import fit_channel

    skin = fit_channel.solve_skin()

    # The coupling caps droop over 10 us, so the DC bin takes the resistive through value
    def response(frequency):
        s21 = np.empty(frequency.size, dtype=complex)
        s21[1:] = fit_channel.analytic_s21(frequency[1:], skin)
        s21[0] = 2 / (2 + fit_channel.R_DC * fit_channel.LENGTH / fit_channel.Z_REF)
        return s21 / 2

    impulse = sampled_taps(response, 4096)
    delay = int(np.argmax(np.abs(impulse) > 1e-3 * np.abs(impulse).max())) - lead
    return delay, impulse[delay:delay + count]


def synthetic_records():
    delay, channel = channel_taps()
    taps_per_code = 96
    ctle1, ctle2, vsat1, vsat2 = [], [], [], []

    # A shelf that falls toward low boost leaves sign-sign LMS an inside target: near boost 4
    # the second post-cursor crosses zero with a few mV of first post-cursor left for h1
    for code in range(16):
        zero = 4e9 / (1 + 0.2 * code)
        ctle1.append(sampled_taps(two_pole(0.8, zero, 3 * zero, 6e9), taps_per_code))
        ctle2.append(sampled_taps(two_pole(0.8, zero, 3 * zero, 6.5e9), taps_per_code))
        vsat1.append(0.40 - 0.003 * code)
        vsat2.append(0.25 - 0.002 * code)
    common_mode = 0.52 - 0.002 * np.arange(H1_CODES)
    data_step = 2e-3 * (1 + 2 * (0.52 - common_mode))
    error_step = 4.5e-3 * (1 + 2 * (0.52 - common_mode))
    return {
        "samples_per_ui": 16,
        "ui_s": UI,
        "channel_delay_samples": delay,
        "channel_taps": channel,
        "term_taps": sampled_taps(two_pole(1.0, 0, 30e9, 45e9), 48),
        "ctle_taps_per_code": taps_per_code,
        "ctle1_taps": np.concatenate(ctle1),
        "ctle2_taps": np.concatenate(ctle2),
        "ctle1_vsat": vsat1,
        "ctle2_vsat": vsat2,
        "ctle1_degen_gain": 1.5,
        "ctle2_degen_gain": 1.5,
        "ctle1_degen_tau_s": 12e-12 * np.arange(16),
        "ctle2_degen_tau_s": 12e-12 * np.arange(16),
        "summer_gain": 2.0,
        "summer_vsat": [0.3, 0.32],
        "summer_tau_s": 7e-12,
        "summer_offset_v": [0.0, 0.0],
        "ctle_offset_v": 0.0,
        "h1_even_v": np.arange(H1_CODES) * 2.6e-3,
        "h1_odd_v": np.arange(H1_CODES) * 2.65e-3,
        "tap_tau_s": 5e-12,
        "summer_cm_v": common_mode,
        "thr_even_v": threshold_table(data_step),
        "thr_odd_v": threshold_table(data_step),
        "thr_err_v": threshold_table(error_step),
        "thdac_tau_s": 1.9e-9,
        "offset_even_v": 6e-3,
        "offset_odd_v": -9e-3,
        "offset_err_v": 4e-3,
        "clk_to_q_even_s": 25e-12,
        "clk_to_q_odd_s": 26e-12,
        "clk_to_q_err_s": 25e-12,
        "clock_to_cke_s": 18e-12,
        "clock_to_cko_s": 19e-12,
        "aperture_s": 4e-12,
        "cal_leak": 0.02,
        "kickback_share": [0.07, 0.06],
        "kickback_delay_s": -3e-12,
        "kickback_width_s": 22e-12,
    }


def main():
    write(HERE / "model_unit.txt",
          "synthetic, not from the transistors: unit gains, no poles, zero offsets (tests only)",
          unit_records())
    write(HERE / "model_synthetic.txt",
          "synthetic, not from the transistors: channel from channel/pulse_16.txt, "
          "made-up CTLE, summer, DAC and clock figures of plausible size; corner none, lscale 1.0",
          synthetic_records())
    return 0


if __name__ == "__main__":
    sys.exit(main())
