#!/usr/bin/env python3
"""Clocking and word order bench"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import measure, spice  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import capture  # noqa: E402
import reach  # noqa: E402
import threshold  # noqa: E402

UI = 1e-9 / 12
CLOCK_PERIOD = 2 * UI
CLOCK_DELAY = 92.5e-12
CLOCK_EDGE = CLOCK_DELAY + 7.5e-12
BUFFER_DELAY = 20e-12
DATA_EDGE = 25e-12
COMMON_MODE = 0.5
AMPLITUDES = (0.2, 0.005)
MARGIN_FLOOR_PS = 15

# Run length. The divider leaves reset before the first ckdiv edge, every level is measured
# from SETTLE on, and the first word after reset, which the tree fills before the slicers'
# bits reach it, is not read. The run ends once two words are read. This short run relies on
# its 28 bits holding every slicer timing case of TIMING_CASES inside the measured window:
# the marker's seed and its 5 mV bits were chosen for that, and the run checks it.
BITS = 28
RESET_RELEASE = CLOCK_DELAY - 50e-12
SETTLE = 0.45e-9
FIRST_WORD = 0.75e-9
SMALL_BITS = (3, 4, 9, 10, 13, 15)
SUPPLIES = {"slicers": "vslc#branch", "ckbuf": "vckbuf#branch", "div": "vdiv#branch",
            "retime": "vretime#branch", "dmx": "vdmx#branch"}

STAGE1_NETS = ["r_even", "r_err", "d_odd"]
STAGE2_NETS = [f"xtree_{tree}.s{k}" for tree in ("even", "odd", "err") for k in (0, 1)]
WORD_NETS = [f"w{k}" for k in range(8)] + [f"e{k}" for k in range(4)]

# Launching clock, capturing clock, capturing edges and data nets of each level
LEVELS = {
    "retime": ("cke", "cko", ("rise",), ["d_even", "d_err"]),
    "stage1": ("cko", "ck3", ("rise", "fall"), STAGE1_NETS),
    "stage2": ("ck3", "ck1p5", ("rise", "fall"), STAGE2_NETS),
    "word": ("ck1p5", "ck750", ("rise", "fall"), WORD_NETS),
}

# Transistor captures: latch, clock-to-q figure of its cell, the clock of the rx_dmx2 that
# follows it (the second demux stage drives the flip-flop D pins instead), and the expected
# setup and hold requirement as a multiple of the capture's output limit
CAPTURES = {
    ("retime", "rise"): {"cell": "rx_retime", "tcq": "retime", "next_clock": "ck3", "guess": (-0.07, 0.42)},
    ("stage1", "rise"): {"cell": "rx_dmx2_rise", "tcq": "dmx_stage1", "next_clock": "ck1p5", "guess": (1.95, -0.65)},
    ("stage1", "fall"): {"cell": "rx_dmx2_fall", "tcq": "dmx_stage1", "next_clock": "ck1p5", "guess": (1.5, -0.86)},
    ("stage2", "rise"): {"cell": "rx_dmx2_rise", "tcq": "dmx_stage2", "guess": (1.4, -0.5)},
    ("stage2", "fall"): {"cell": "rx_dmx2_fall", "tcq": "dmx_stage2", "guess": (1.09, -0.62)},
}

# The first demux edge lands close to the next cko edge, before it at the fast corner and
# after it at the slow one, so it samples the bit launched half a clock period or more before it
LEADS = {"stage1": CLOCK_PERIOD / 2}

# Period of each recorded clock, for the capture trials that replay one period end to end
PERIODS = {"cko": CLOCK_PERIOD, "ck3": 2 * CLOCK_PERIOD, "ck1p5": 4 * CLOCK_PERIOD}

# Search brackets, centred on the expected requirement as a multiple of the capture's output
# limit (found at ss_105c and ff_m40c at both wire loads), 1.5 ps and 1.25 ps after four trials
SETUP_WIDTH = 24e-12
HOLD_WIDTH = 20e-12


# Tap current of the loading summers at the top code, the heaviest switching on a decision
TAP_CODE = 31

# The error slicer's level sits at the ones, the furthest from balance that its level pair
# works in use. Its threshold there is found first, by a search whose last bracket is 0.1 mV,
# and the error slicer's bits are centred on it.
LEVEL_CODE = reach.ONES_CODE
LEVEL_SEARCH = (0.4, 0.4, 13)

MeasurementError = measure.MeasurementError


def marker(count, seed=0x38):
    """PRBS-7 bits from a fixed seed; every 8-bit window of a period is distinct."""
    return measure.prbs7(count, seed)


def crossings(time_s, volts, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    return (measure.crossings(time_s, volts, level, "rise"),
            measure.crossings(time_s, volts, level, "fall"))


def margins(launch, capture, transitions, lead=0.0):
    """Worst setup and hold of capture edges against data launched by launch edges.

    Each capture edge samples the bit launched by the latest launch edge at least lead
    before it, and each data transition belongs to the latest launch edge before it. Setup
    is the capture edge less the transition of its own bit, negative when that bit arrives
    late; hold is the next bit's transition less the capture edge.
    """
    launch = np.sort(np.asarray(launch, dtype=float))
    capture = np.asarray(capture, dtype=float)
    transitions = np.sort(np.asarray(transitions, dtype=float))
    if launch.size < 2 or capture.size == 0:
        raise MeasurementError("too few clock edges")
    owner = np.searchsorted(launch, transitions, side="right") - 1
    setup, hold = [], []
    for edge in capture:
        cycle = np.searchsorted(launch, edge - lead, side="left") - 1
        if cycle < 0 or cycle + 1 >= launch.size:
            continue
        own = transitions[owner == cycle]
        following = transitions[owner == cycle + 1]
        if own.size:
            setup.append(edge - own.max())
        if following.size:
            hold.append(following.min() - edge)
    if not setup or not hold:
        raise MeasurementError("no data transitions around the capture edges")
    return min(setup), min(hold)


def clock_to_q(launch, transitions):
    """Delays from each launch edge to the data transitions that follow it, before the next."""
    launch = np.sort(np.asarray(launch, dtype=float))
    transitions = np.asarray(transitions, dtype=float)
    owner = np.searchsorted(launch, transitions, side="right") - 1
    keep = owner >= 0
    delays = transitions[keep] - launch[owner[keep]]
    if delays.size == 0:
        raise MeasurementError("no data transitions after the launch edges")
    return delays.min(), delays.max()


def word_order(words, errors, pattern):
    """Start bit of the received words in the pattern, or raise if none fits.

    words[j][i] must be pattern[start + 8 j + i] and errors[j][i] the complement of
    pattern[start + 8 j + 2 i], with start even so that word[0] is an even-slicer bit.
    """
    words = np.asarray(words, dtype=int)
    errors = np.asarray(errors, dtype=int)
    pattern = np.asarray(pattern, dtype=int)
    if words.ndim != 2 or words.shape[1] != 8 or words.shape[0] < 2:
        raise MeasurementError("too few words")
    if errors.shape != (words.shape[0], 4):
        raise MeasurementError("error words do not match the data words")
    if np.all(words == words.flat[0]):
        raise MeasurementError("words carry no data")
    span = 8 * words.shape[0]
    for start in range(0, pattern.size - span + 1, 2):
        expected = pattern[start:start + span].reshape(-1, 8)
        if np.array_equal(words, expected) and np.array_equal(errors, 1 - expected[:, 0::2]):
            return start
    raise MeasurementError("word order does not match the marker pattern")


def amplitudes(count):
    """Differential amplitude of each bit: 5 mV on SMALL_BITS, 200 mV elsewhere."""
    amplitude = np.full(count, AMPLITUDES[0])
    amplitude[[n for n in SMALL_BITS if n < count]] = AMPLITUDES[1]
    return amplitude


def timing_cases(bits, amplitude, first, last):
    """Phase, decision edge, amplitude, amplitude of the bit before, its sign against this
    one and the bit's place in four, for every decision change of bits first to last."""
    found = set()
    for n in range(max(first, 2), min(last, len(bits) - 1) + 1):
        if bits[n] == bits[n - 2]:
            continue
        found.add(("even" if n % 2 == 0 else "odd", "rise" if bits[n] else "fall",
                   float(amplitude[n]), float(amplitude[n - 1]),
                   "opposite" if bits[n - 1] != bits[n] else "same", n % 4))
    return found


def matching(cases, found):
    """The cases, None a wildcard, that some found decision change matches."""
    return {case for case in cases
            if any(all(want is None or want == have for want, have in zip(case, change)) for change in found)}


# Decision changes that the measured window must hold, for each slicer phase and edge. The
# slowest decision is a 5 mV bit right after an opposite bit, at 200 mV on the odd phase. On
# the even phase that bit is at 5 mV too, because the error slicer keeps up to 7 mV of its
# last decision and decided a 5 mV bit wrongly after an opposite 200 mV one at ss_105c with
# twice the wire load. The fastest is any 200 mV change (within 0.3 ps whatever the bit
# before); on the odd phase it must come at both places in four, because the two ck3 edges
# take alternate odd bits and each sees that change as its earliest.
TIMING_CASES = {case for edge in ("rise", "fall") for case in (
    ("even", edge, AMPLITUDES[1], AMPLITUDES[1], "opposite", None),
    ("odd", edge, AMPLITUDES[1], AMPLITUDES[0], "opposite", None),
    ("even", edge, AMPLITUDES[0], None, None, None),
    ("odd", edge, AMPLITUDES[0], None, None, 1),
    ("odd", edge, AMPLITUDES[0], None, None, 3))}
AVOIDED_CASES = {("even", None, AMPLITUDES[1], AMPLITUDES[0], "opposite", None)}


def measured_bits(stop):
    """First and last bit whose decisions fall inside the measured window of every level."""
    first = int(np.ceil((SETTLE - CLOCK_EDGE - BUFFER_DELAY) / UI))
    last = int(np.floor((stop - 2 * CLOCK_PERIOD - CLOCK_EDGE - BUFFER_DELAY) / UI))
    return first, last


def sampled_bit(edge):
    """Index of the bit centred on a slicer clock edge."""
    return np.rint((np.asarray(edge) - CLOCK_EDGE - BUFFER_DELAY) / UI).astype(int)


def data_pwl(bits, amplitude, sign):
    """pwl(time, ...) points of one side of the slicer input, bit n centred on the n-th
    sampling edge."""
    return side_pwl([a * (2 * bit - 1) for bit, a in zip(bits, amplitude)], sign)


def error_pwl(bits, amplitude, sign, center):
    """pwl(time, ...) points of one side of the error slicer's input, centred on its threshold
    and reversed, so that each error bit is the complement of the data bit. With the level at
    the ones the summer cannot swing far above it, so every decision above the threshold is a
    small one; a data one at 200 mV is a decision 200 mV below."""
    small = min(AMPLITUDES)
    return side_pwl([center - a if bit else center + small for bit, a in zip(bits, amplitude)], sign)


def side_pwl(differential, sign):
    level = [COMMON_MODE + sign * value / 2 for value in differential]
    first = CLOCK_EDGE + BUFFER_DELAY - UI / 2
    points = [(0.0, level[0])]
    for n in range(1, len(level)):
        edge = first + n * UI
        points.append((edge - DATA_EDGE / 2, level[n - 1]))
        points.append((edge + DATA_EDGE / 2, level[n]))
    points.append((first + (len(level) + 1) * UI, level[-1]))
    return capture.pwl_text(points)


def analyse(waves, pattern, amplitude, vdd, stop):
    """Word order, margins and clock-to-q figures of one run."""
    half = vdd / 2
    edges = {name: crossings(waves["time"], waves[name], half)
             for name in ("cke", "cko", "ckdiv", "ck3", "ck1p5", "ck750")}

    def changes(name):
        rising, falling = crossings(waves["time"], waves[name], half)
        return np.sort(np.concatenate([rising, falling]))

    def window(times):
        return times[(times > SETTLE) & (times < stop - CLOCK_PERIOD)]

    figures = {}
    for level, (launch, clock, kinds, nets) in LEVELS.items():
        transitions = np.concatenate([changes(net) for net in nets])
        for kind in kinds:
            capture_edges = window(edges[clock][0 if kind == "rise" else 1])
            setup, hold = margins(edges[launch][0], capture_edges, transitions, LEADS.get(level, 0.0))
            figures[f"setup_gap_{level}_{kind}_ps"] = setup * 1e12
            figures[f"hold_gap_{level}_{kind}_ps"] = hold * 1e12

    # Clock-to-q of each launching cell
    delays = {
        "slicer": (edges["cke"][0], ["d_even", "d_err"]),
        "retime": (edges["cko"][0], ["r_even", "r_err"]),
        "dmx_stage1": (edges["ck3"][0], STAGE2_NETS),
        "dmx_stage2": (edges["ck1p5"][0], WORD_NETS),
    }
    for name, (launch, nets) in delays.items():
        fastest, slowest = clock_to_q(launch, window(np.concatenate([changes(net) for net in nets])))
        figures[f"tcq_{name}_min_ps"] = fastest * 1e12
        figures[f"tcq_{name}_max_ps"] = slowest * 1e12

    # Slicer clock-to-q at each input amplitude
    for clock, nets in (("cke", ["d_even", "d_err"]), ("cko", ["d_odd"])):
        launch = edges[clock][0]
        for net in nets:
            moves = window(changes(net))
            owner = np.searchsorted(launch, moves, side="right") - 1
            keep = owner >= 0
            bit = sampled_bit(launch[owner[keep]])
            delay = moves[keep] - launch[owner[keep]]
            for value, tag in ((0.005, "5mv"), (0.2, "200mv")):
                chosen = delay[(bit >= 0) & (bit < amplitude.size)
                               & (amplitude[np.clip(bit, 0, amplitude.size - 1)] == value)]
                if chosen.size == 0:
                    raise MeasurementError(f"{net}: no decisions at {tag}")
                key = f"tcq_slicer_{tag}_max_ps"
                figures[key] = max(figures.get(key, 0.0), chosen.max() * 1e12)

    # Clock skews at the block pins
    reference = window(edges["cke"][0])
    for name in ("cko", "ckdiv", "ck3"):
        later = edges[name][0]
        nearest = later[np.clip(np.searchsorted(later, reference), 0, later.size - 1)]
        skew = (nearest - reference + CLOCK_PERIOD / 4) % CLOCK_PERIOD - CLOCK_PERIOD / 4
        figures[f"{name}_after_cke_ps"] = np.median(skew) * 1e12

    # Read the words half a word after each change
    delay = figures["tcq_dmx_stage2_max_ps"] * 1e-12
    word_changes = window(edges["ck1p5"][0])
    samples = word_changes[word_changes > FIRST_WORD] + 2 * CLOCK_PERIOD + delay
    samples = samples[samples < stop - 10e-12]
    def levels_at(nets):
        return np.array([[np.interp(t, waves["time"], waves[net]) > half for net in nets]
                         for t in samples], dtype=int)
    words = levels_at(WORD_NETS[:8])
    errors = levels_at(WORD_NETS[8:])
    figures["word_start_bit"] = word_order(words, errors, pattern)
    figures["words_checked"] = len(words)
    return figures


def h1_pins(code):
    """An h1 code as DAC pin levels, most significant bit first."""
    if not 0 <= code < 32:
        raise MeasurementError(f"h1 code {code} out of range")
    return " ".join("vdd_sum" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


def requirements(waves, figures, vdd, corner, folder, loads, overrides=None):
    """Setup and hold requirement of every capture, in seconds, and the slews they were found at."""
    found, slews = {}, {}
    for (level, kind), path in CAPTURES.items():
        _, clock, _, nets = LEVELS[level]
        if "next_clock" in path:
            load = [f"Xload_{{copy}} {{q}} {path['next_clock']} load_{{copy}}_0 load_{{copy}}_1 vdd 0 rx_dmx2"]
            load_clocks = [path["next_clock"]]
        else:
            load = [f"Cload_{{copy}} {{q}} 0 {loads['word']:.6g}"]
            load_clocks = []
        limit = (1 + capture.PUSHOUT) * figures[f"tcq_{path['tcq']}_max_ps"] * 1e-12
        spec = {"cell": path["cell"], "clock": clock, "edge": kind, "nets": nets, "after": SETTLE,
                "limit": limit, "load": load, "load_clocks": load_clocks,
                "period": max(PERIODS[net] for net in [clock, *load_clocks])}
        setup_guess, hold_guess = (ratio * limit for ratio in path["guess"])
        brackets = {"setup": (setup_guess - SETUP_WIDTH / 2, setup_guess + SETUP_WIDTH / 2),
                    "hold": (hold_guess - HOLD_WIDTH / 2, hold_guess + HOLD_WIDTH / 2)}
        print(f"capture {level} on the {kind} edge of {clock}", flush=True)
        try:
            result = capture.search_path(spec, waves, vdd, folder / f"{level}_{kind}", corner, brackets,
                                         overrides=overrides)
        except MeasurementError as error:
            raise MeasurementError(f"{level} capture on the {kind} edge of {clock}: {error}") from None
        found[(level, kind)] = (result["setup"], result["hold"])

    # Word capture flip-flops from Liberty at the slowest edges of this run
    steady = waves["time"] > SETTLE

    def slowest(nets, edge):
        times = np.concatenate([capture.transition_times(waves["time"][steady], waves[net][steady], vdd, edge)
                                for net in nets])
        if times.size == 0:
            raise MeasurementError(f"no complete {edge} edges on {', '.join(nets)}")
        return times.max()

    data_slews = {edge: slowest(WORD_NETS, edge) for edge in ("rise", "fall")}
    process = spice.corners()[corner]["process"]
    for kind in ("rise", "fall"):
        clock_slew = slowest(["ck750"], kind)
        found[("word", kind)] = capture.flop_requirement(process, kind, data_slews, clock_slew)
        slews[f"slew_ck750_{kind}_ps"] = clock_slew * 1e12
        slews[f"slew_word_{kind}_ps"] = data_slews[kind] * 1e12
    return found, slews


def timing(figures, found):
    """Gap, requirement and margin at every level, the worst capture edge last."""
    lines = {}
    for level, (_, _, kinds, _) in LEVELS.items():
        for check in ("setup", "hold"):
            worst = None
            for kind in kinds:
                gap = figures[f"{check}_gap_{level}_{kind}_ps"]
                need = found[(level, kind)][0 if check == "setup" else 1] * 1e12
                lines[f"{check}_gap_{level}_{kind}_ps"] = gap
                lines[f"{check}_req_{level}_{kind}_ps"] = need
                lines[f"{check}_margin_{level}_{kind}_ps"] = gap - need
                worst = gap - need if worst is None else min(worst, gap - need)
            lines[f"{check}_margin_{level}_ps"] = worst
    return lines


def negative_margins(figures):
    return below_floor(figures, 0.0)


def below_floor(figures, floor=MARGIN_FLOOR_PS):
    """Names of the setup and hold margins under floor picoseconds, or not a number, and of
    every level's worst margin that is missing."""
    found = [name for name, value in figures.items()
             if name.startswith(("setup_margin_", "hold_margin_")) and not value >= floor]
    found += [f"{check}_margin_{level}_ps (missing)" for level in LEVELS for check in ("setup", "hold")
              if f"{check}_margin_{level}_ps" not in figures]
    return found


def rx_dfe_parameters():
    """Parameters of the slicers and DACs as rx_dfe places them."""
    params = threshold.instance_parameters()
    names = ("xslc_even", "xslc_odd", "xslc_err", "xthdac_even", "xthdac_odd", "xthdac_err", "xlvdac_err")
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"rx_dfe lacks {', '.join(missing)}")
    return params


def slicer_fields(pattern, amplitude, params, level):
    """Deck fields of the slicers and their DACs as rx_dfe places them, and the error slicer's
    input at its threshold at the level code."""
    return {"ERROR_P": error_pwl(pattern, amplitude, +1, level),
            "ERROR_N": error_pwl(pattern, amplitude, -1, level),
            "ERROR_THRESHOLD": f"{level * 1e3:.2f} mV",
            "LEVEL_PINS": " ".join(threshold.code_pins(LEVEL_CODE)),
            "SLICER_EVEN": params["xslc_even"], "SLICER_ODD": params["xslc_odd"],
            "SLICER_ERR": params["xslc_err"], "TRIM_DAC_EVEN": params["xthdac_even"],
            "TRIM_DAC_ODD": params["xthdac_odd"], "TRIM_DAC_ERR": params["xthdac_err"],
            "LEVEL_DAC": params["xlvdac_err"]}


def error_threshold(folder, header, netlist, params):
    """Differential input at which the error slicer decides, trim at code 64 and level at
    LEVEL_CODE, at the bench's common mode."""
    start, span, steps = LEVEL_SEARCH
    probe = reach.ErrorProbe(threshold.MID_CODE, LEVEL_CODE, COMMON_MODE, start, span)
    try:
        reach.run_error(folder, header, netlist, params, [probe], "level", steps=steps)
    except (reach.ReachError, threshold.ThresholdError) as error:
        raise MeasurementError(f"error slicer threshold: {error}") from None
    if probe.threshold is None:
        raise MeasurementError(f"error slicer threshold at level code {LEVEL_CODE} is outside "
                               f"{(start - span) * 1e3:.0f} to {(start + span) * 1e3:.0f} mV")
    return probe.threshold


def run(folder, corner, overrides=None):
    """One transient of the whole clocking path, the capture searches, then the figures.

    overrides move the corner's parameters, temperature or supply (crossed corners).
    """
    overrides = dict(overrides or {})
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.setup(folder, corner, **overrides)
    process = spice.corners()[corner]["process"]
    flops = capture.flop_loads(process)
    loads = {"word": flops["rise_flop_d"] + flops["fall_flop_d"],
             "ck750": 12 * (flops["rise_flop_clk"] + flops["fall_flop_clk"]) + flops["clock_root"]}
    note = (f"* {corner}: D pins {flops['rise_flop_d'] * 1e15:.4f} + {flops['fall_flop_d'] * 1e15:.4f} fF, "
            f"CLK pins {flops['rise_flop_clk'] * 1e15:.4f} and {flops['fall_flop_clk'] * 1e15:.4f} fF "
            f"from {flops['sequential_library']}, root {flops['clock_root'] * 1e15:.4f} fF "
            f"from {flops['buffer_library']}")
    pattern = marker(BITS)
    amplitude = amplitudes(BITS)
    stop = CLOCK_EDGE + BITS * UI
    if len(matching(TIMING_CASES, timing_cases(pattern, amplitude, *measured_bits(stop)))) < len(TIMING_CASES):
        raise MeasurementError("marker pattern lacks a slicer timing case in its window")
    if matching(AVOIDED_CASES, timing_cases(pattern, amplitude, 0, BITS)):
        raise MeasurementError("marker pattern has a 5 mV even bit after an opposite 200 mV bit")

    # Error slicer threshold at the level code
    params = rx_dfe_parameters()
    print(f"searching the error slicer threshold at level code {LEVEL_CODE}", flush=True)
    level = error_threshold(folder / "level", header, netlist, params)
    print(f"error slicer threshold {level * 1e3:.2f} mV", flush=True)

    waves = folder / "waves.txt"
    text = (ROOT / "benches" / "clocking.sp").read_text()
    for key, value in {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT,
                       "CLOCK_DELAY": f"{CLOCK_DELAY * 1e12:.3f}p",
                       "RESET_RELEASE": f"{RESET_RELEASE * 1e12:.3f}p",
                       "DATA_P": data_pwl(pattern, amplitude, +1),
                       "DATA_N": data_pwl(pattern, amplitude, -1),
                       **slicer_fields(pattern, amplitude, params, level),
                       "H1_CODE": h1_pins(TAP_CODE), "LIBERTY_NOTE": note,
                       "C_WORD": f"{loads['word']:.6g}", "C_CK750": f"{loads['ck750']:.6g}",
                       "STOP": f"{stop * 1e12:.0f}p", "WAVES": waves}.items():
        text = text.replace(f"@{key}@", str(value))
    deck = folder / "clocking.sp"
    deck.write_text(text)
    print(f"running {deck}", flush=True)
    spice.run(deck, folder)

    print("measuring", flush=True)
    data = measure.read_wrdata(waves)
    vdd = float(overrides.get("vdd", spice.corners()[corner]["vdd"]))
    figures = analyse(data, pattern, amplitude, vdd, stop)
    figures["error_threshold_mv"] = level * 1e3
    start = SETTLE
    end = start + int((stop - start) / (4 * CLOCK_PERIOD)) * 4 * CLOCK_PERIOD
    for block, vector in SUPPLIES.items():
        current = -measure.average(data["time"], data[vector], start, end)
        figures[f"i_{block}_ua"] = current * 1e6
        figures[f"energy_{block}_pj_per_bit"] = current * vdd / 12e9 * 1e12

    found, slews = requirements(data, figures, vdd, corner, folder / "capture", loads, overrides)
    ordered = timing(figures, found)
    ordered.update(slews)
    ordered.update({name: value for name, value in figures.items() if name not in ordered})
    return ordered


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--param", action="append", default=[],
                        help="name=value override of a corner parameter, temp or vdd")
    args = parser.parse_args()
    folder = (args.folder or ROOT / "build" / "runs" / "clocking" / args.corner).resolve()
    overrides = dict(item.split("=", 1) for item in args.param)
    try:
        figures = run(folder, args.corner, overrides)
    except (spice.SimulationError, MeasurementError, threshold.ThresholdError, OSError) as error:
        print(f"clocking: {error}", file=sys.stderr)
        print("word_order_ok = 0")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("word_order_ok = 1")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    negative = negative_margins(figures)
    if negative:
        print("clocking: negative margin in " + ", ".join(negative), file=sys.stderr)
        return 1
    short = below_floor(figures)
    if short:
        print(f"clocking: margin under {MARGIN_FLOOR_PS} ps in " + ", ".join(short), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
