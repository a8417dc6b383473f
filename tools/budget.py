"""Link budget"""

import sys

import numpy as np
from scipy.optimize import brentq

BIT_RATE = 12e9

# Energy per bit at 12 Gb/s, typical corner (pJ)
ENERGY_PJ = {
    "ctle": 0.28,
    "summers": 0.19,
    "slicers": 0.03,
    "dacs_and_bias": 0.08,
    "clock_buffers": 0.20,
    "divider": 0.04,
    "demux": 0.08,
}
ENERGY_LIMIT_PJ = 1.5

# Termination half circuit, per side
PAD_C = 120e-15
SERIES_L = 0.5e-9
TERM_C = 80e-15
TERM_R = 50.0
Z_REF = 50.0
Q_FREQUENCY = 6e9
Q = 10.0
LSCALES = (0.85, 1.0, 1.15)
RL_START = 100e6
RL_BANDS = (6e9, 9e9)


# Peaking on an ideal RC

def bandwidth(response, top=10.0, points=20000):
    """First -3 dB crossing of response(x), x being frequency normalized to 1/(R C)."""
    x = np.geomspace(1e-3, top, points)
    reference = abs(response(1e-9)) / np.sqrt(2)
    below = np.abs(response(x)) < reference
    if not below.any():
        raise ValueError("response stays above -3 dB up to the top of the search")
    i = int(np.argmax(below))
    if i == 0:
        raise ValueError("response is below -3 dB at the bottom of the search")
    return brentq(lambda t: abs(response(t)) - reference, x[i - 1], x[i])


def peaking_db(response, top=10.0, points=20000):
    x = np.geomspace(1e-3, top, points)
    return max(0.0, 20 * np.log10(np.abs(response(x)).max() / abs(response(1e-9))))


def shunt_peaking(m):
    """(R + sL) parallel to C with L = m R^2 C, normalized to R and 1/(R C)."""
    def response(x):
        s = 1j * np.asarray(x)
        return (1 + s * m) / (1 + s + s * s * m)
    return response


def shunt_series_peaking(c1_over_c2=1.0, l1_ratio=1.0, l2_over_l1=0.5, lscale=1.0):
    """Vout/Iin of vdd, L2, RD to the drain (C1), then L1 to the output (C2).

    R = 1 and C1 + C2 = 1, so the plain RC has a bandwidth of 1. L1 = l1_ratio R^2 C2 and
    L2 = l2_over_l1 L1, both times lscale. l2_over_l1 = 0 gives series peaking.
    """
    c2 = 1 / (1 + c1_over_c2)
    c1 = c1_over_c2 * c2
    l1 = l1_ratio * c2 * lscale
    l2 = l2_over_l1 * l1_ratio * c2 * lscale

    def response(x):
        s = 1j * np.asarray(x)
        drain = 1 / (1 + s * l2) + s * c1 + s * c2 / (1 + s * s * l1 * c2)
        return 1 / drain / (1 + s * s * l1 * c2)
    return response


# Return loss of the termination

def reflection(z, z_ref=Z_REF):
    return (z - z_ref) / (z + z_ref)


def termination_impedance(f, pad_c=PAD_C, series_l=SERIES_L, term_c=TERM_C, gate_c=0.0,
                          lscale=1.0, rscale=1.0, cscale=1.0):
    """Half circuit: pad C, then L with its Q loss, then termination R with its C."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z = 1 / (1 / (TERM_R * rscale) + 1j * w * (term_c * cscale + gate_c))
    inductance = series_l * lscale
    if inductance > 0:
        z = z + 2 * np.pi * Q_FREQUENCY * inductance / Q + 1j * w * inductance
    return 1 / (1 / z + 1j * w * pad_c * cscale)


def worst_db(values):
    """Worst (highest) |S11| in dB of a set of reflection coefficients."""
    values = np.abs(np.asarray(values))
    if values.size == 0:
        raise ValueError("no reflection values")
    return 20 * np.log10(max(values.max(), 1e-15))


def corner_scales():
    """(rscale, cscale) pairs of the locked corners."""
    from tools import spice

    pairs = {(entry["params"]["rscale"], entry["params"]["cscale"]) for entry in spice.corners().values()}
    return sorted(pairs)


def return_loss_sweep(scales=None, lscales=LSCALES, **circuit):
    """Worst |S11| from RL_START to each band edge, for every lscale and corner pair."""
    scales = corner_scales() if scales is None else scales
    rows = []
    for lscale in lscales:
        for rscale, cscale in scales:
            row = {"lscale": lscale, "rscale": rscale, "cscale": cscale}
            for top in RL_BANDS:
                f = np.linspace(RL_START, top, 600)
                z = termination_impedance(f, lscale=lscale, rscale=rscale, cscale=cscale, **circuit)
                row[top] = worst_db(reflection(z))
            rows.append(row)
    return rows


def best_series_l(pad_c, term_c, top=9e9, scales=None, inductances=np.linspace(0, 1.5e-9, 151)):
    """Inductance whose worst |S11| over corners and spreads is lowest, and that figure."""
    scales = corner_scales() if scales is None else scales
    f = np.linspace(RL_START, top, 600)
    best = None
    for inductance in inductances:
        worst = max(worst_db(reflection(termination_impedance(
            f, pad_c=pad_c, series_l=inductance, term_c=term_c, lscale=lscale,
            rscale=rscale, cscale=cscale)))
            for lscale in LSCALES for rscale, cscale in scales)
        if best is None or worst < best[1]:
            best = (inductance, worst)
    return best


# Energy

def energy_total():
    return sum(ENERGY_PJ.values())


def energy_power_mw():
    return energy_total() * 1e-12 * BIT_RATE * 1e3


def report():
    print("Shunt peaking on an ideal RC, L = m R^2 C")
    for m in (0.41, 0.71, 1.0):
        print(f"  m = {m:<4}  bandwidth x {bandwidth(shunt_peaking(m)):.3f}"
              f"  peaking {peaking_db(shunt_peaking(m)):.2f} dB")

    print("Interstage peaking, L1 = RD^2 C2, against RD (C1 + C2)")
    print("  C1/C2  lscale  series x  peak dB  shunt-series x  peak dB")
    for c1_over_c2 in (0.8, 1.0, 1.25):
        for lscale in LSCALES:
            series = shunt_series_peaking(c1_over_c2, l2_over_l1=0.0, lscale=lscale)
            both = shunt_series_peaking(c1_over_c2, l2_over_l1=0.5, lscale=lscale)
            print(f"  {c1_over_c2:5.2f}  {lscale:6.2f}  {bandwidth(series):8.3f}  {peaking_db(series):7.2f}"
                  f"  {bandwidth(both):14.3f}  {peaking_db(both):7.2f}")
    both = shunt_series_peaking(1.0, l2_over_l1=0.5)
    print(f"series_peaking_gain = {bandwidth(shunt_series_peaking(1.0, l2_over_l1=0.0)):.3f}")
    print(f"shunt_series_peaking_gain = {bandwidth(both):.3f}")

    print("Return loss of the pi-split termination, worst |S11| from 100 MHz (dB)")
    print("  lscale  rscale  cscale  to 6 GHz  to 9 GHz")
    rows = return_loss_sweep()
    for row in rows:
        print(f"  {row['lscale']:6.2f}  {row['rscale']:6.2f}  {row['cscale']:6.2f}"
              f"  {row[6e9]:8.2f}  {row[9e9]:8.2f}")
    print(f"budget_rl_6g_db = {max(row[6e9] for row in rows):.2f}")
    print(f"budget_rl_9g_db = {max(row[9e9] for row in rows):.2f}")
    for gate_c in (10e-15, 20e-15):
        loaded = return_loss_sweep(gate_c=gate_c)
        print(f"  with {gate_c * 1e15:.0f} fF more at the termination:"
              f" {max(row[6e9] for row in loaded):.2f} dB to 6 GHz,"
              f" {max(row[9e9] for row in loaded):.2f} dB to 9 GHz")
    inductance, worst = best_series_l(PAD_C + TERM_C, 0.0)
    print(f"All 200 fF at the pad, best L {inductance * 1e9:.2f} nH over every corner and spread:")
    print(f"budget_rl_9g_all_at_pad_db = {worst:.2f}")

    print("Energy per bit at 12 Gb/s (pJ)")
    for name, value in ENERGY_PJ.items():
        print(f"  {name:<14} {value:.2f}")
    print(f"energy_pj_per_bit = {energy_total():.2f}")
    print(f"power_mw = {energy_power_mw():.1f}")
    print(f"energy_limit_pj_per_bit = {ENERGY_LIMIT_PJ:.2f}")


def main():
    report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
