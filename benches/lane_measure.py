"""Lane measurements"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402

UI = 1 / 12e9
PHASES = (("even", "cke", "sume"), ("odd", "cko", "sumo"))


def received_words(time, words, edges, vdd):
    """Bit stream of the 8-bit words at each capture edge, paired into 16-bit words."""
    if edges.size < 2:
        raise measure.MeasurementError(f"only {edges.size} word clock edges to compare")
    edges = edges[: 2 * (edges.size // 2)]
    columns = [measure.sample_logic(time, words[index], edges, vdd, f"word{index}")
               for index in range(8)]
    words8 = [measure.word_value(bits) for bits in np.array(columns).T]
    return measure.unpack_words(measure.pack_words(words8))


def compare_words(data, vdd, first, last):
    """PRBS-7 errors of every word captured on either ck750 edge in [first, last]."""
    time = data["time"]
    edges = measure.crossings(time, data["v(ck750)"], vdd / 2)
    edges = edges[(edges > first) & (edges < last)]
    received = received_words(time, [data[f"v(word{index})"] for index in range(8)], edges, vdd)
    offset, errors = measure.align_prbs(received)
    return {"bit_errors": errors, "bits_checked": received.size, "prbs_offset": offset,
            "last_word_edge": edges[: 2 * (edges.size // 2)][-1]}


def summer_phases(data, vdd, start, stop):
    """Sampling instants and summer differential of each phase between start and stop."""
    time = data["time"]
    phases = {}
    for phase, clock, summer in PHASES:
        instants = measure.crossings(time, data[f"v(xlane.{clock})"], vdd / 2, "rise")
        instants = instants[(instants > start) & (instants < stop)]
        differential = data[f"v(xlane.{summer}_p)"] - data[f"v(xlane.{summer}_n)"]
        phases[phase] = (instants, differential)
    return phases


def pattern_labels(time, phases):
    """Transmitted bit behind each sampling instant, from the summer signs aligned to PRBS-7.

    The labels come from the best alignment of the signs with the pattern, so a few wrong
    signs still get their true label. Returns the labels per phase and the sign errors.
    """
    instants = np.concatenate([phases[phase][0] for phase in phases])
    order = np.argsort(instants)
    signs = np.concatenate([np.interp(phases[phase][0], time, phases[phase][1]) > 0
                            for phase in phases])[order].astype(int)
    offset, errors = measure.align_prbs(signs)
    labels = np.empty(instants.size, dtype=int)
    labels[order] = measure.expected_bits(offset, instants.size)
    split = np.cumsum([phases[phase][0].size for phase in phases])[:-1]
    return dict(zip(phases, np.split(labels, split))), errors


def summer_eyes(time, phases, labels):
    """Eye height and width of each phase at its instants, and the worst of the two."""
    results = {}
    eyes = []
    for phase, (instants, differential) in phases.items():
        height, width = measure.eye(time, differential, instants, labels[phase], UI)
        best, _ = measure.best_offset(time, differential, instants, labels[phase], UI)
        results[f"eye_{phase}_height_mv"] = height * 1e3
        results[f"eye_{phase}_width_ui"] = width
        results[f"eye_{phase}_best_offset_ps"] = best * 1e12
        eyes.append((height, width))
    height, width = measure.worst_eye(eyes)
    results["eye_height_mv"] = height * 1e3
    results["eye_width_ui"] = width
    return results


def ones_level(time, phases, labels, phase="even"):
    """Median of the summer output at the instants that carry a one."""
    instants, differential = phases[phase]
    values = np.interp(instants, time, differential)[labels[phase] == 1]
    if values.size == 0:
        raise measure.MeasurementError(f"no ones at the {phase} summer")
    return float(np.median(values))


def energy(data, supplies, vdd, window, bias_power):
    """Energy per bit of every supply over the window, and each supply's mean current."""
    time = data["time"]
    currents = {name: -data[f"i(vdd_{name})"] for name in supplies}
    energies = measure.energy_per_bit(time, currents, vdd, *window, 12e9,
                                      extra_power={"bias": bias_power})
    results = {"energy_pj_per_bit": sum(energies.values())}
    for name, value in energies.items():
        results[f"energy_{name}_pj"] = value
    for name in supplies:
        results[f"current_{name}_ma"] = measure.average(time, currents[name], *window) * 1e3
    return results


def pad_mean(data, stop):
    """Mean pad differential over the last PRBS-7 period before stop."""
    differential = data["v(pad_p)"] - data["v(pad_n)"]
    window = (stop - measure.PRBS7_PERIOD * UI, stop)
    return measure.average(data["time"], differential, *window)


def plot_eye(path, time, phases, labels, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.linspace(-UI, UI, 201)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for axis, (phase, (instants, differential)) in zip(axes, phases.items()):
        for instant, label in zip(instants, labels[phase]):
            trace = np.interp(instant + offsets, time, differential) * 1e3
            axis.plot(offsets / UI, trace, color="tab:blue" if label else "tab:red", lw=0.5, alpha=0.5)
        axis.axvline(0, color="k", lw=0.5)
        axis.set_title(f"{phase} summer")
        axis.set_xlabel("time from sampling clock (UI)")
    axes[0].set_ylabel("differential (mV)")
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
