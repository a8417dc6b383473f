#!/usr/bin/env python3
"""Board channel fit"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

LADDER = ROOT / "channel" / "channel.sp"
PULSE_TAPS = ROOT / "channel" / "pulse_16.txt"
PLOT = ROOT / "doc" / "channel_loss.png"
RUNS = ROOT / "build" / "runs" / "channel" / "fit"

C0 = 2.99792458e8
Z_REF = 50.0
UI = 1 / 12e9
EDGE = 25e-12
LOSS_FREQUENCY = 6e9
LOSS_TARGET_DB = 14.0

# Trace, odd mode of a 100 ohm pair
LENGTH = 0.20
EPS_R = 3.9
TAN_DELTA = 0.02
Z_ODD = 50.0
R_DC = 10.0

# Wideband Debye (Djordjevic-Sarkar) permittivity, poles in rad/s
DS_LOW = 1e4
DS_HIGH = 1e12

# Via stub at the cage end and the receive-end coupling caps
STUB_Z = 45.0
STUB_DELAY = 15e-12
COUPLING_C = 100e-9

# Ladder shape: corner frequencies of the skin and dielectric branches
SECTIONS = 8
SKIN_CORNERS = np.array([0.02e9, 0.1e9, 0.5e9, 2.5e9, 12e9, 60e9])
DIELECTRIC_CORNERS = np.array([0.1e9, 1e9, 8e9, 50e9])
PRUNE_OHM = 1e-3


def line_constants():
    """Per-metre L and C of the lossless part and the Debye spread that gives TAN_DELTA."""
    velocity = C0 / np.sqrt(EPS_R)
    inductance = Z_ODD / velocity
    capacitance = 1 / (Z_ODD * velocity)
    w_ref = 2 * np.pi * LOSS_FREQUENCY

    def loss_tangent(spread):
        eps = debye_permittivity(w_ref, EPS_R, spread)
        return -eps.imag / eps.real

    spread = brentq(lambda s: loss_tangent(s) - TAN_DELTA, 1e-3, 10)
    eps_inf = EPS_R - debye_permittivity(w_ref, 0.0, spread).real
    return inductance, capacitance, eps_inf, spread


def debye_permittivity(w, eps_inf, spread):
    span = np.log10(DS_HIGH) - np.log10(DS_LOW)
    return eps_inf + spread / span * np.log10((DS_HIGH + 1j * w) / (DS_LOW + 1j * w))


def abcd_line(w, skin, length=LENGTH):
    """ABCD of the lossy trace with skin coefficient skin (ohm/m per sqrt(rad/s))."""
    inductance, capacitance, eps_inf, spread = line_constants()
    series = R_DC + skin * np.sqrt(1j * w) + 1j * w * inductance
    shunt = 1j * w * capacitance * debye_permittivity(w, eps_inf, spread) / EPS_R
    gamma = np.sqrt(series * shunt)
    z_line = np.sqrt(series / shunt)
    return (np.cosh(gamma * length), z_line * np.sinh(gamma * length),
            np.sinh(gamma * length) / z_line, np.cosh(gamma * length))


def cascade(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)


def series_element(z):
    return (np.ones_like(z), z, np.zeros_like(z), np.ones_like(z))


def shunt_element(y):
    return (np.ones_like(y), np.zeros_like(y), y, np.ones_like(y))


def lossless_line(w, z_line, delay):
    theta = w * delay
    return (np.cos(theta) + 0j, 1j * z_line * np.sin(theta), 1j * np.sin(theta) / z_line,
            np.cos(theta) + 0j)


def s21(abcd, z=Z_REF):
    a, b, c, d = abcd
    return 2 / (a + b / z + c * z + d)


def stub_and_coupling(w):
    """Open via stub as a shunt, then the series coupling cap."""
    w = np.asarray(w, dtype=float)
    stub = shunt_element(1j * np.tan(w * STUB_DELAY) / STUB_Z)
    cap = series_element(1 / (1j * np.maximum(w, 1e-30) * COUPLING_C))
    return cascade(stub, cap)


def solve_skin():
    """Skin coefficient that puts the whole channel at LOSS_TARGET_DB at LOSS_FREQUENCY."""
    w = np.array([2 * np.pi * LOSS_FREQUENCY])

    def loss(skin):
        return -20 * np.log10(abs(s21(cascade(abcd_line(w, skin), stub_and_coupling(w)))[0]))

    return brentq(lambda k: loss(k) - LOSS_TARGET_DB, 1e-5, 1e-2)


def analytic_s21(f, skin=None):
    """Differential S21 (100 ohm reference) of trace, stub and coupling caps."""
    skin = solve_skin() if skin is None else skin
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return s21(cascade(abcd_line(w, skin), stub_and_coupling(w)))


# Ladder model

def unpack(params):
    series_r, series_l, shunt_c, delay = params[:4]
    skin_r = params[4:4 + len(SKIN_CORNERS)]
    dielectric_c = params[4 + len(SKIN_CORNERS):]
    return series_r, series_l, shunt_c, delay, skin_r, dielectric_c


def section_impedances(w, params):
    series_r, series_l, shunt_c, _, skin_r, dielectric_c = unpack(params)
    jw = 1j * w
    z = series_r + jw * series_l
    for r, corner in zip(skin_r, SKIN_CORNERS):
        z = z + r * (jw / (2 * np.pi * corner)) / (1 + jw / (2 * np.pi * corner))
    y = jw * shunt_c
    for c, corner in zip(dielectric_c, DIELECTRIC_CORNERS):
        y = y + c * jw / (1 + jw / (2 * np.pi * corner))
    return z, y


def ladder_abcd(w, params):
    z, y = section_impedances(w, params)
    section = cascade(series_element(z), shunt_element(y))
    total = series_element(np.zeros_like(z))
    for _ in range(SECTIONS):
        total = cascade(total, section)
    return cascade(total, lossless_line(w, Z_REF, unpack(params)[3]))


def fit_ladder(skin):
    """Least-squares fit of ladder and T line, with the stub and caps in place, to the analytic S21.

    The fit sees the whole channel because the stub reflects, so the ladder's output match
    shapes the loss near 6 GHz as much as its own S21 does.
    """
    f = np.unique(np.concatenate([np.geomspace(1e6, 1e9, 120), np.linspace(1e9, 25e9, 600)]))
    w = 2 * np.pi * f
    target = analytic_s21(f, skin)
    ending = stub_and_coupling(w)
    weight = np.where(f < 15e9, 1.0, 0.3)

    # Start from the physical line with a tenth of its delay in the ladder
    inductance, capacitance, _, _ = line_constants()
    piece = LENGTH / SECTIONS
    delay = LENGTH * np.sqrt(inductance * capacitance)
    start = np.concatenate([
        [R_DC * piece, 0.1 * inductance * piece, 0.1 * capacitance * piece, 0.9 * delay],
        np.full(len(SKIN_CORNERS), skin * np.sqrt(2 * np.pi * 3e9) * piece / 2),
        np.full(len(DIELECTRIC_CORNERS), TAN_DELTA * capacitance * piece)])

    def residual(log_params):
        model = s21(cascade(ladder_abcd(w, np.exp(log_params)), ending))
        error = (model - target) * weight
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log(start), max_nfev=4000)
    params = np.exp(result.x)
    error = np.abs(s21(cascade(ladder_abcd(w, params), ending)) - target)
    return params, float(error[f < 15e9].max())


# SPICE netlist

def netlist(params, skin):
    series_r, series_l, shunt_c, delay, skin_r, dielectric_c = unpack(params)
    lines = [
        "* Board channel, 14 dB at 6 GHz: RLGC ladder, T line, via stub and coupling caps",
        "* Generated by channel/fit_channel.py (python3 channel/fit_channel.py); do not edit",
        f"* Trace {LENGTH * 1e3:.0f} mm, eps_r {EPS_R}, tan_delta {TAN_DELTA}, "
        f"odd mode {Z_ODD:.0f} ohm, R_dc {R_DC} ohm/m, skin {skin:.4e} ohm/m/sqrt(rad/s)",
        f"* Ladder of {SECTIONS} sections fitted with the delay taken out, "
        f"then a lossless T line of {delay * 1e12:.2f} ps",
        "* Bench environment: the values do not scale with the corners",
        "",
        ".subckt channel_side in out",
    ]
    # Drop skin branches that the fit left below a milliohm
    live = [(r, corner) for r, corner in zip(skin_r, SKIN_CORNERS) if r > PRUNE_OHM]
    node = "in"
    for k in range(1, SECTIONS + 1):
        lines.append(f"* section {k}")
        chain = [f"s{k}r"] + [f"s{k}k{i}" for i in range(len(live))]
        lines.append(f"Rs{k} {node} {chain[0]} {series_r:.6e}")
        for i, (r, corner) in enumerate(live):
            inductance = r / (2 * np.pi * corner)
            lines.append(f"Rk{k}_{i} {chain[i]} {chain[i + 1]} {r:.6e}")
            lines.append(f"Lk{k}_{i} {chain[i]} {chain[i + 1]} {inductance:.6e}")
        lines.append(f"Ls{k} {chain[-1]} s{k} {series_l:.6e}")
        lines.append(f"Cs{k} s{k} 0 {shunt_c:.6e}")
        for j, (c, corner) in enumerate(zip(dielectric_c, DIELECTRIC_CORNERS)):
            resistance = 1 / (2 * np.pi * corner * c)
            lines.append(f"Rd{k}_{j} s{k} s{k}d{j} {resistance:.6e}")
            lines.append(f"Cd{k}_{j} s{k}d{j} 0 {c:.6e}")
        node = f"s{k}"
    lines += [
        "* delay",
        f"Tline {node} 0 via 0 z0={Z_REF:g} td={delay:.6e} rel=10",
        "* via stub, open",
        f"Tstub via 0 stub 0 z0={STUB_Z:g} td={STUB_DELAY:.6e} rel=10",
        "* coupling cap at the receive end",
        f"Cac via out {COUPLING_C:g}",
        ".ends channel_side",
        "",
        ".subckt channel tx_p tx_n rx_p rx_n",
        "Xp tx_p rx_p channel_side",
        "Xn tx_n rx_n channel_side",
        ".ends channel",
        "",
    ]
    return "\n".join(lines)


# Pulse response

def input_spectrum(f):
    """One UI pulse (50 % width) with linear edges, starting its rise at t = 0."""
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-1j * np.pi * f * (UI + EDGE))


def analytic_pulse(step=0.5e-12, span=32e-9, skin=None):
    """Pulse at the receive end for a unit incident wave, from an FFT of the analytic S21."""
    count = int(round(span / step))
    f = np.fft.rfftfreq(count, step)
    response = np.zeros(len(f), dtype=complex)
    response[1:] = analytic_s21(f[1:], skin) * input_spectrum(f[1:])

    # Take the DC bin through the caps: their 10 us droop is nil on this span, and a zero
    # bin would pull the whole periodic window down by the pulse area over the span
    response[0] = UI * 2 / (2 + R_DC * LENGTH / Z_REF)
    wave = np.fft.irfft(response, count) / step
    return np.arange(count) * step, wave


def cursors(time, wave, reference_time):
    """Samples one UI apart around reference_time (pre, main, post 1 to 3)."""
    offsets = np.arange(-1, 4)
    return np.interp(reference_time + offsets * UI, time, wave)


# ngspice checks

# Ports of both benches: 50 ohm sources and loads on each side
BENCH_PORTS = """\
Rtp tp tx_p 50
Rtn tn tx_n 50
Xch tx_p tx_n rx_p rx_n channel
Rrp rx_p 0 50
Rrn rx_n 0 50
"""

BENCH_AC = """\
* channel loss
.include {ladder}
Vp tp 0 dc 0 ac 1
Vn tn 0 dc 0 ac -1
{ports}.control
set wr_singlescale
set wr_vecnames
ac dec 40 10e6 30e9
let diff = abs(v(rx_p) - v(rx_n))
wrdata {stem}.txt diff
meas ac s21_6g find diff at=6e9
echo tuba-run-complete
.endc
.end
"""

BENCH_PULSE = """\
* channel pulse
.include {ladder}
Vp tp 0 dc 0 pulse(0 1 0 {edge} {edge} {flat} 1)
Vn tn 0 dc 0 pulse(0 -1 0 {edge} {edge} {flat} 1)
{ports}.control
set wr_singlescale
set wr_vecnames
tran 0.5p {stop} 0 0.5p
let diff = v(rx_p) - v(rx_n)
linearize diff
wrdata {stem}.txt diff
meas tran pulse_peak max diff
echo tuba-run-complete
.endc
.end
"""


def run_bench(template, folder, stem, ladder=LADDER, **fields):
    """Run one channel bench in folder and return its two-column data."""
    from tools import measure, spice

    if not Path(ladder).is_file():
        raise FileNotFoundError(f"channel ladder {ladder} not found")
    folder = Path(folder).resolve()
    spice.setup(folder)
    deck = folder / f"{stem}.sp"
    deck.write_text(template.format(ladder=Path(ladder).resolve(), stem=stem, ports=BENCH_PORTS, **fields))
    spice.run(deck, folder)
    data = measure.read_wrdata(folder / f"{stem}.txt", ["diff"])
    return data["time"], data["diff"]


def ladder_loss(folder, ladder=LADDER):
    """AC sweep of the ladder: frequency and differential S21 magnitude."""
    return run_bench(BENCH_AC, folder, "channel_ac", ladder)


def ladder_pulse(folder, ladder=LADDER, stop=3.2e-9):
    """Transient pulse of the ladder for a unit incident wave (source of 2 V differential)."""
    return run_bench(BENCH_PULSE, folder, "channel_pulse", ladder, edge=f"{EDGE:g}",
                     flat=f"{UI - EDGE:.6e}", stop=f"{stop:g}")


def loss_at(f, magnitude, frequency=LOSS_FREQUENCY):
    return -20 * np.log10(np.interp(np.log(frequency), np.log(f), magnitude))


def write_plot(f_ladder, magnitude, skin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.geomspace(10e6, 30e9, 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, 20 * np.log10(np.abs(analytic_s21(f, skin))), label="analytic RLGC")
    axes.plot(f_ladder / 1e9, 20 * np.log10(magnitude), "--", label="ladder in ngspice")
    axes.axvline(LOSS_FREQUENCY / 1e9, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_xlim(0, 30)
    axes.set_ylim(-60, 2)
    axes.grid(True, linewidth=0.4)
    axes.legend()
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=100)
    plt.close(figure)


def write_taps(skin):
    """Pulse at 16 samples a UI, from one UI before the main cursor to 24 UI after it."""
    time, wave = analytic_pulse(skin=skin)
    peak = time[np.argmax(wave)]
    step = UI / 16
    start = peak - UI
    samples = np.interp(start + np.arange(16 * 25) * step, time, wave)
    header = [f"# channel pulse, unit incident wave, 16 samples a UI, generated by channel/fit_channel.py",
              f"# first_sample_ps = {start * 1e12:.4f} after the start of the input pulse",
              f"# main_cursor_index = 16"]
    PULSE_TAPS.write_text("\n".join(header + [f"{value:.6e}" for value in samples]) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Fit the board channel ladder and check it in ngspice.")
    parser.add_argument("--no-plot", action="store_true")
    parser.add_argument("--taps", action="store_true", help="also write channel/pulse_16.txt")
    args = parser.parse_args()

    # Solve the trace for the loss target
    skin = solve_skin()
    delay = LENGTH * np.sqrt(EPS_R) / C0
    print(f"skin = {skin:.5e}")
    print(f"trace_delay_ps = {delay * 1e12:.1f}")
    print(f"analytic_loss_6g_db = {-20 * np.log10(abs(analytic_s21([LOSS_FREQUENCY], skin)[0])):.3f}")

    # Fit and write the ladder
    params, fit_error = fit_ladder(skin)
    print(f"fit_max_error = {fit_error:.4f}")
    LADDER.write_text(netlist(params, skin))
    print(f"wrote {LADDER.relative_to(ROOT)}")

    # Check the AC loss in ngspice
    f, magnitude = ladder_loss(RUNS)
    loss = loss_at(f, magnitude)
    print(f"ladder_loss_6g_db = {loss:.3f}")

    # Check the pulse against the FFT of the analytic S21
    time, wave = analytic_pulse(skin=skin)
    peak_time = time[np.argmax(wave)]
    spice_time, spice_wave = ladder_pulse(RUNS)
    expected = cursors(time, wave, peak_time)
    got = cursors(spice_time, spice_wave, peak_time)
    print(f"analytic_peak = {wave.max():.4f}")
    print(f"ladder_peak = {spice_wave.max():.4f}")
    print(f"peak_time_ps = {peak_time * 1e12:.1f}")
    for label, a, b in zip(["pre1", "main", "post1", "post2", "post3"], expected, got):
        print(f"cursor_{label}_analytic = {a:.4f}")
        print(f"cursor_{label}_ladder = {b:.4f}")
    peak_error = abs(spice_wave.max() / wave.max() - 1)
    main_error = abs(got[1] / expected[1] - 1)
    print(f"peak_error_pct = {100 * peak_error:.2f}")
    print(f"main_error_pct = {100 * main_error:.2f}")

    if not args.no_plot:
        write_plot(f, magnitude, skin)
        print(f"wrote {PLOT.relative_to(ROOT)}")
    if args.taps:
        write_taps(skin)
        print(f"wrote {PULSE_TAPS.relative_to(ROOT)}")

    passed = abs(loss - LOSS_TARGET_DB) <= 0.3 and peak_error < 0.03 and main_error < 0.03
    print("channel check " + ("passed" if passed else "FAILED"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
