#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import measure, spice  # noqa: E402

UI = 1 / 12e9
BIT_RATE = 12e9
CLOCK_PERIOD = 2 * UI
TX_SWING = 0.4
TX_COMMON = 0.4
TX_SOURCE = 50.0
TX_PAD = 150e-15
TX_EDGE = 25e-12
CLOCK_EDGE = 15e-12

# A 2 ps ceiling on the time step gave the same decisions and an eye within 0.7 mV of a
# 1 ps ceiling at tt_25c, at half the CPU time; print steps stay at 1 ps
MAX_STEP = 2e-12
START_BITS = 2
SETTLE_BITS = 40
LATENCY_BITS = 40
COMPARED_WORDS = 16
TOTAL_BITS = START_BITS + SETTLE_BITS + LATENCY_BITS + 8 * COMPARED_WORDS + 10

SUPPLIES = ["ctle", "sum", "slc", "dac", "ckbuf", "div", "ret", "dmx", "bias"]
PARENT_FILES = ["rx_dfe", "rx_dmx4", "rx_lane"]
CODES = ROOT / "benches" / "lane_codes.toml"
CHANNEL = ROOT / "channel" / "channel.sp"


# Transmitter

def transmitter_pwl(bits, start, hold=True):
    """Differential PWL points of the pattern, with linear edges centred on bit boundaries.

    With hold the output sits at zero differential until start, so that the operating
    point charges the coupling capacitors with the common mode only. Without it the
    first bit is already driven at time zero.
    """
    levels = [TX_SWING * (2 * bit - 1) for bit in bits]
    half = TX_EDGE / 2
    if hold:
        points = [(0.0, 0.0), (start - half, 0.0)]
    else:
        points = [(0.0, levels[0])]
    points.append((start + half, levels[0]))
    for index in range(1, len(levels)):
        edge = start + index * UI
        if levels[index] != levels[index - 1]:
            points += [(edge - half, levels[index - 1]), (edge + half, levels[index])]
    points.append((start + len(levels) * UI, levels[-1]))
    return points


def transmitter_text(bits, start, hold=True):
    """Two PWL sources behind 50 ohm each with the transmitter's own pad capacitance."""
    points = transmitter_pwl(bits, start, hold)
    lines = ["* Transmitter, PRBS-7"]
    for side, sign in (("p", 1), ("n", -1)):
        pwl = " ".join(f"{time:.6e} {TX_COMMON + sign * level / 2:.6f}" for time, level in points)
        lines += [f"Vtx_{side} txs_{side} 0 PWL({pwl})",
                  f"Rtx_{side} txs_{side} tx_{side} {TX_SOURCE}",
                  f"Ctx_{side} tx_{side} 0 {TX_PAD}"]
    return "\n".join(lines) + "\n"


def pad_amplitude(rscale):
    """Peak differential at the pads at low frequency, source against termination."""
    termination = 100.0 * rscale
    return 2 * TX_SWING * termination / (2 * TX_SOURCE + termination)


def pad_deck(header, channel, bits, start, stop, hold, data_file):
    """Transmitter, channel and rx_term only, for the coupling capacitor check."""
    return (f"* Pad differential check\n.include {header}\n"
            f".include {ROOT / 'circuits' / 'rx_term.sp'}\n.include {channel}\n\n"
            + transmitter_text(bits, start, hold)
            + "\n* Channel and termination\nXchannel tx_p tx_n pad_p pad_n channel\n"
            "Xterm pad_p pad_n in_p in_n vcm 0 rx_term\nVvcm vcm 0 {0.65*vdd}\n\n"
            f".tran 1p {stop:.6e} 0 1p\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"run\nwrdata {data_file} v(pad_p) v(pad_n)\necho tuba-run-complete\n.endc\n.end\n")


def run_pad_check(folder, corner="tt_25c", hold=True, channel=CHANNEL):
    """Run the short pad deck; return the measured and expected pad means in V."""
    folder = Path(folder).resolve()
    header, _ = spice.setup(folder, corner)
    window_bits = measure.PRBS7_PERIOD
    bits = measure.prbs7(START_BITS + 40 + window_bits)
    start = START_BITS * UI
    stop = start + len(bits) * UI
    deck = folder / "pad.sp"
    deck.write_text(pad_deck(header, channel, bits, start, stop, hold, "pad.txt"))
    spice.run(deck, folder)
    data = measure.read_wrdata(folder / "pad.txt", ["v(pad_p)", "v(pad_n)"])
    differential = data["v(pad_p)"] - data["v(pad_n)"]
    measured = measure.average(data["time"], differential, stop - window_bits * UI, stop)
    rscale = spice.corners()[corner]["params"]["rscale"]
    expected = measure.pad_expected(measure.prbs7(window_bits), pad_amplitude(rscale))
    return measured, expected


# Lane deck

def read_codes(path=CODES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def code_pins(codes):
    """Pin name to logic level for every code pin of the lane."""
    pins = {"cal": codes["cal"]}
    for prefix, width, value in (("boost", 4, codes["boost"]), ("h1c", 5, codes["h1"]),
                                 ("tre", 7, codes["threshold_even"]),
                                 ("tro", 7, codes["threshold_odd"]),
                                 ("trx", 7, codes["threshold_error"])):
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{prefix} code {value} does not fit {width} bits")
        for bit in range(width):
            pins[f"{prefix}{bit}"] = (value >> bit) & 1
    return pins


LANE_PORTS = ("pad_p pad_n ck_p ck_n ibias rst cal boost3 boost2 boost1 boost0 "
              "h1c4 h1c3 h1c2 h1c1 h1c0 tre6 tre5 tre4 tre3 tre2 tre1 tre0 "
              "tro6 tro5 tro4 tro3 tro2 tro1 tro0 trx6 trx5 trx4 trx3 trx2 trx1 trx0 "
              "word0 word1 word2 word3 word4 word5 word6 word7 err0 err1 err2 err3 ck1p5 ck750 "
              "vdd_ctle vdd_sum vdd_slc vdd_dac vdd_ckbuf vdd_div vdd_ret vdd_dmx vdd_bias 0").split()

PROBES = (["v(pad_p)", "v(pad_n)", "v(ck750)", "v(ck1p5)"]
          + [f"v(word{index})" for index in range(8)] + [f"v(err{index})" for index in range(4)]
          + [f"v(xlane.{net})" for net in ("sume_p", "sume_n", "sumo_p", "sumo_n", "cke", "cko")]
          + [f"i(vdd_{name})" for name in SUPPLIES])


def lane_deck(header, netlist, includes, channel, codes, bits, stop, data_file):
    start = START_BITS * UI
    phase = codes["clock_phase_ps"] * 1e-12
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = ["* Receiver lane, PRBS-7 from pad to word",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {channel}", "", transmitter_text(bits, start, hold=True),
              "* Channel", "Xchannel tx_p tx_n pad_p pad_n channel", "",
              "* Clocks at 6 GHz through 50 ohm",
              f"Vck_p cks_p 0 PULSE(0 {{vdd}} {phase:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.6e} {CLOCK_PERIOD:.6e})",
              f"Vck_n cks_n 0 PULSE({{vdd}} 0 {phase:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.6e} {CLOCK_PERIOD:.6e})",
              "Rck_p cks_p ck_p 50", "Rck_n cks_n ck_n 50", "",
              "* Divider reset, bias and supplies",
              "Vrst rst 0 PWL(0 {vdd} 100p {vdd} 115p 0)",
              "Ibias 0 ibias 100u"]
    lines += [f"Vdd_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]
    lines += ["", "* Codes"]
    lines += [f"V{pin} {pin} 0 {'{vdd}' if level else '0'}" for pin, level in code_pins(codes).items()]
    lines += ["", "* Lane", "Xlane " + " ".join(LANE_PORTS) + " rx_lane", "",
              "* Latch nodes float at -40 C and leave no operating point, so every node gets",
              "* 10 Gohm to ground (at most 70 pA)",
              ".option rshunt=1e10",
              f".tran 1p {stop:.6e} 0 {MAX_STEP:.0e}", ".save " + " ".join(PROBES),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} " + " ".join(PROBES), "echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def check_netlist(netlist):
    """The leaf netlist must define every leaf of the lane."""
    text = Path(netlist).read_text().lower()
    missing = [name for name in spice.LEAVES if f".subckt {name} " not in text]
    if missing:
        raise measure.MeasurementError("leaf netlist lacks " + ", ".join(missing))


# Analysis

def measure_lane(data, vdd, rscale):
    time = data["time"]
    results = {}
    start = START_BITS * UI

    # Capture words on both edges of ck750
    edges = measure.crossings(time, data["v(ck750)"], vdd / 2)
    edges = edges[edges > start + (SETTLE_BITS + LATENCY_BITS) * UI]
    if edges.size < 2 * (COMPARED_WORDS // 2):
        raise measure.MeasurementError(f"only {edges.size} ck750 edges after settling")
    edges = edges[:COMPARED_WORDS]
    columns = [measure.sample_logic(time, data[f"v(word{index})"], edges, vdd, f"word{index}")
               for index in range(8)]
    words8 = [measure.word_value(bits) for bits in np.array(columns).T]
    received = measure.unpack_words(measure.pack_words(words8))
    offset, errors = measure.align_prbs(received)
    results["bit_errors"] = errors
    results["bits_checked"] = received.size
    results["prbs_offset"] = offset

    # Eye at both summers, labelled by the pattern
    eye_start = start + SETTLE_BITS * UI
    eye_stop = time[-1] - 1.5 * UI
    phases = {}
    for phase, clock in (("even", "cke"), ("odd", "cko")):
        instants = measure.crossings(time, data[f"v(xlane.{clock})"], vdd / 2, "rise")
        instants = instants[(instants > eye_start) & (instants < eye_stop)]
        summer = "sume" if phase == "even" else "sumo"
        differential = data[f"v(xlane.{summer}_p)"] - data[f"v(xlane.{summer}_n)"]
        phases[phase] = (instants, differential)
    instants = np.concatenate([phases[phase][0] for phase in phases])
    order = np.argsort(instants)
    signs = np.concatenate([np.interp(phases[phase][0], time, phases[phase][1]) > 0
                            for phase in phases])[order].astype(int)
    eye_offset, eye_errors = measure.align_prbs(signs)
    labels = np.empty(instants.size, dtype=int)
    labels[order] = measure.expected_bits(eye_offset, instants.size)
    eyes = []
    split = phases["even"][0].size
    for index, phase in enumerate(phases):
        mine = slice(0, split) if index == 0 else slice(split, None)
        height, width = measure.eye(time, phases[phase][1], phases[phase][0], labels[mine], UI)
        results[f"eye_{phase}_height_mv"] = height * 1e3
        results[f"eye_{phase}_width_ui"] = width
        eyes.append((height, width))
        best, _ = measure.best_offset(time, phases[phase][1], phases[phase][0], labels[mine], UI)
        results[f"eye_{phase}_best_offset_ps"] = best * 1e12
    height, width = measure.worst_eye(eyes)
    results["eye_height_mv"] = height * 1e3
    results["eye_width_ui"] = width
    results["summer_sign_errors"] = eye_errors

    # Energy over the compared bits
    stop = edges[-1]
    window = (stop - received.size * UI, stop)
    currents = {name: -data[f"i(vdd_{name})"] for name in SUPPLIES}
    energies = measure.energy_per_bit(time, currents, vdd, *window, BIT_RATE,
                                      extra_power={"bias": 100e-6 * vdd})
    results["energy_pj_per_bit"] = sum(energies.values())
    for name, value in energies.items():
        results[f"energy_{name}_pj"] = value
    for name in SUPPLIES:
        results[f"current_{name}_ma"] = measure.average(time, currents[name], *window) * 1e3

    # Pad mean over one pattern period
    differential = data["v(pad_p)"] - data["v(pad_n)"]
    pad_window = (stop - measure.PRBS7_PERIOD * UI, stop)
    results["pad_diff_mean_mv"] = measure.average(time, differential, *pad_window) * 1e3
    results["pad_diff_expected_mv"] = measure.pad_expected(
        measure.prbs7(measure.PRBS7_PERIOD), pad_amplitude(rscale)) * 1e3
    return results, phases, labels


def plot_eye(path, time, phases, labels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.linspace(-UI, UI, 201)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    split = phases["even"][0].size
    for axis, (phase, (instants, differential)), mine in zip(
            axes, phases.items(), (slice(0, split), slice(split, None))):
        for instant, label in zip(instants, labels[mine]):
            trace = np.interp(instant + offsets, time, differential) * 1e3
            axis.plot(offsets / UI, trace, color="tab:blue" if label else "tab:red", lw=0.5, alpha=0.5)
        axis.axvline(0, color="k", lw=0.5)
        axis.set_title(f"{phase} summer")
        axis.set_xlabel("time from sampling clock (UI)")
    axes[0].set_ylabel("differential (mV)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--param", action="append", default=[], help="name=value override")
    parser.add_argument("--plot", help="write the summer eye to this PNG")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--channel", default=str(CHANNEL))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--bits", type=int, default=TOTAL_BITS)
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "runs" / "lane" / args.corner).resolve()
    overrides = dict(item.split("=", 1) for item in args.param)
    header, netlist = spice.setup(folder, args.corner, **overrides)
    includes = [ROOT / "circuits" / f"{name}.sp" for name in PARENT_FILES]
    channel = Path(args.channel).resolve()
    check_netlist(netlist)
    for path in includes + [channel]:
        if not Path(path).exists():
            print(f"lane: {path} is missing", file=sys.stderr)
            return 1

    # Corner values from the header that the deck runs on
    params = {}
    for line in Path(header).read_text().lower().splitlines():
        if line.startswith(".param"):
            params.update(re.findall(r"(\w+)\s*=\s*\{?([-+.\w]+)", line[6:]))
    vdd = float(os.environ.get("SIGNOFF_VDD") or params["vdd"])
    rscale = float(os.environ.get("SIGNOFF_RSCALE") or params.get("rscale", 1.0))

    codes = read_codes(args.codes)
    bits = measure.prbs7(args.bits)
    stop = (START_BITS + args.bits) * UI
    deck = folder / "lane.sp"
    deck.write_text(lane_deck(header, netlist, includes, channel, codes, bits, stop, "lane.txt"))
    print(f"lane: {args.bits} bits at {args.corner}, {folder}", file=sys.stderr)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        spice.run(deck, folder)
    except spice.SimulationError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    try:
        data = measure.read_wrdata(folder / "lane.txt", PROBES)
        results, phases, labels = measure_lane(data, vdd, rscale)
    except measure.MeasurementError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    results["bits_simulated"] = args.bits
    results["cpu_seconds"] = cpu
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        plot_eye(args.plot, data["time"], phases, labels)
    try:
        measure.pad_check(results["pad_diff_mean_mv"] / 1e3, results["pad_diff_expected_mv"] / 1e3)
    except measure.PadCheckError as error:
        print(f"lane: pad check failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
