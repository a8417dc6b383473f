#!/usr/bin/env python3
"""Model characterisation"""

import argparse
import contextlib
import fcntl
import hashlib
import io
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import char_decks  # noqa: E402
import char_fit  # noqa: E402
import char_params  # noqa: E402
import lane_deck  # noqa: E402
import summer as summer_bench  # noqa: E402
import threshold  # noqa: E402
from char_fit import DT, UI  # noqa: E402
from tools import mismatch, measure, spice  # noqa: E402

START = lane_deck.START_BITS * UI
PARAMETER_FILE = "model_params.txt"

# Parameter files kept for the benches that characterise the same corner, keyed by a hash of
# everything that the characterisation reads
SHARED = ROOT / "build" / "characterised"
SHARED_SOURCES = ("benches", "tools", "circuits", "channel")

# Channel, termination, summer and cal leak are taken at the middle boost code
BLOCK_BOOST = 8
CHANNEL_TOLERANCE = 5e-3
CHANNEL_LIMIT = 4096
BLOCK_TOLERANCE = 3e-3

# Compression run: PRBS-7 with the boost code switched once, and the share of each part
# left out after the switch while the bank settles
CHECK_CODES = (3, 10)
CHECK_BITS = 20
SWITCH_SETTLE = 3 * UI
FIT_LIMIT = 0.10

# The compression run skips whole clock periods of the channel's delay and keeps this many
# periods of running clocks before the pattern arrives; its open-circuit pad voltage is
# sampled at this step
LEAD_PERIODS = 2
OPEN_STEP = 1e-12

# An eye smaller than this share of the distance between the mean one and mean zero is
# compared against that distance instead
EYE_FLOOR = 0.25

# Estimates that place the DFE run's pattern and the compression run's clocks before the
# measured values exist; only the margins around them depend on these
CLOCK_DELAY_GUESS = 17e-12
APERTURE_GUESS = 5e-12
PATH_GUESS = 15e-12

# DFE run: slicer input for clock-to-q, and the tap code for its settling
SLICER_LEVEL = 0.05
TAP_CODE = 31
APERTURE_OFFSETS = np.arange(-10, 28, 2) * 1e-12
APERTURE_EDGE = 40e-12
APERTURE_CLOCK_STEP = 3e-12
DFE_PHASE = 30e-12

# DFE run pattern: every decision flips at the small level, then runs of three at the large
# level after the tap code has switched and settled. In a run starting at bit k the tap edges
# follow bits k and k + 1, and bit k + 2 is quiet for its own summer.
SMALL_BITS = [1, 1, 0, 0, 1, 1]
SETTLE_BITS = 4
TAP_BITS = [0] * SETTLE_BITS + [1] * 3 + [0] * 3 + [1] * 3

# The large level is three times the top h1 before the summer compresses it, because the tap
# step grows with the signal and the decisions must still follow the pattern at ff_m40c
LARGE_SHARE = 3.0
KICKBACK_BITS = (12, 15, 18)
KICKBACK_WINDOW = 25e-12
PULSE_SCALE = 0.1
THDAC_STEP = (64, 96)
THDAC_TIME = 0.2e-9
THDAC_STOP = 6e-9


# Threshold tables, each [summer common mode at every h1 code][128 codes]
TABLE_KINDS = ("even", "odd", "err", "level")


class CharacterisationError(RuntimeError):
    pass


def deck_mapping(name):
    """Prefixes of the lane's draw and the deck instances that stand for them.

    The decks name their instances as rx_lane does (rx_term has no transistor). The decision loads' single rx_dmx2 stands
    for the first stage of the lane's odd demultiplexer, and block copies take the values of
    the lane's block that they stand for, as both held states of the held and h1 decks do. The
    open-pads deck holds the channel alone.
    """
    def same(*names):
        return [(f"{item}.", f"{item}.") for item in names]

    def copies(*names):
        return [(f"{item}.", f"{item}_{state}.") for item in names for state in char_decks.HELD]

    front = ("xbias", "xctle1", "xctle2")
    loads = same("xckbuf", "xdiv", "xret_even", "xret_err") + [("xdmx_odd.xfirst.", "xdmx_odd.")]
    mappings = {
        "seed": same(*front, "xdfe") + loads,
        "held": copies(*front, "xdfe"),
        "h1": copies(*front, "xdfe"),
        "open_pads": [],
        "ac_codes": same(*front, "xdfe"),
        "ac_cal": same(*front, "xdfe"),
        "ac_channel": same(*front, "xdfe"),
        "compression": same(*front, "xdfe") + loads,
        "dfe": same("xbias", "xctle2", "xdfe") + loads,
        "thdac": [("xdfe.xthdac_even.", "xeven_dac."), ("xdfe.xslc_even.", "xeven_slc."),
                  ("xdfe.xthdac_err.", "xerr_dac."), ("xdfe.xlvdac_err.", "xerr_lvdac."),
                  ("xdfe.xslc_err.", "xerr_slc.")],
        "pulse": same(*front) + [("xdfe.xsum_even.", "xsum_even."), ("xdfe.xsum_odd.", "xsum_odd.")],
        "aperture": [("xdfe.xthdac_even.", "xdac.")] + [("xdfe.xslc_even.", f"xslc{index}.")
                                                        for index in range(APERTURE_OFFSETS.size)],
    }
    if name not in mappings:
        raise CharacterisationError(f"deck {name} has no mismatch mapping")
    return mappings[name]


class Runner:
    """Decks in one folder, one ngspice process at a time, each with the draw's mismatch.

    Sign-off runs one bench a core, so the decks of a run take turns rather than share it.
    """

    def __init__(self, folder, header, netlist, draw=None):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.draw = draw
        self.pool = ThreadPoolExecutor(max_workers=1)

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def deck(self, name, text):
        mapping = deck_mapping(name)
        if self.draw is not None and mapping:
            text = self.draw.apply(name, text, mapping)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, decks):
        """Run {name: text} decks in turn; returns when every one has finished."""
        for name in decks:
            print(f"characterise: running {name}", flush=True)
        jobs = {name: self.pool.submit(self.timed, self.deck(name, text)) for name, text in decks.items()}
        for name, job in jobs.items():
            print(f"characterise: {name} took {job.result():.1f} s", flush=True)

    def timed(self, deck):
        begin = time.monotonic()
        spice.run(deck, self.folder)
        return time.monotonic() - begin


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Linear responses, h1 and the cal leak

def linear_model(runner, guess, vdd):
    header, netlist = runner.header, runner.netlist
    folder = runner.folder
    for name in ("held_ac.txt", "held_cal.txt", "held_channel.txt"):
        (folder / name).unlink(missing_ok=True)
    runner.run({"ac_codes": char_decks.ac_codes_deck(header, netlist, guess, vdd),
                "ac_cal": char_decks.ac_cal_deck(header, netlist, guess, vdd, BLOCK_BOOST),
                "h1": char_decks.h1_deck(header, netlist, guess, vdd),
                "ac_channel": char_decks.ac_channel_deck(header, netlist, guess, BLOCK_BOOST)})
    names = ["in", "mid", "ctle", "sume", "sumo"]
    blocks = [char_fit.read_ac(folder / f"ac_boost_{code}.txt", names) for code in range(16)]
    freq = blocks[0][0]
    for other, _ in blocks[1:]:
        if other.size != freq.size or np.any(other != freq):
            raise measure.MeasurementError("boost code runs differ in frequency points")
    responses = [response for _, response in blocks]
    model = {}

    # Fit the CTLE stages and termination as short FIRs
    stage1 = [char_fit.ratio(response["mid"], response["in"], "ctle1") for response in responses]
    stage2 = [char_fit.ratio(response["ctle"], response["mid"], "ctle2") for response in responses]
    ctle_taps, ctle_error = char_fit.shortest_fir(freq, stage1 + stage2, BLOCK_TOLERANCE)
    model["ctle1_taps"] = np.array(ctle_taps[:16])
    model["ctle2_taps"] = np.array(ctle_taps[16:])
    term = responses[BLOCK_BOOST]["in"]
    (model["term_taps"],), term_error = char_fit.shortest_fir(freq, [term], BLOCK_TOLERANCE)
    print(f"characterise: {len(ctle_taps[0])} CTLE taps a code, {model['term_taps'].size} termination taps")
    show("fit_ctle_taps", ctle_error)
    show("fit_term_taps", term_error)

    # Turn the channel into taps after its pure delay
    chan_freq, chan = char_fit.read_ac(folder / "ac_channel.txt", ["pad", "in"])
    _, chan_dc = char_fit.read_ac(folder / "ac_channel_dc.txt", ["pad", "in"])
    dc = float(chan_dc["pad"][0].real)
    taps = char_fit.impulse_response(chan_freq, chan["pad"], dc=dc, triangle=True, stop=chan_freq[-1])
    delay, taps = char_fit.split_delay(taps)
    length = char_fit.causal_length(taps, CHANNEL_TOLERANCE, limit=CHANNEL_LIMIT)
    model["channel_delay"] = delay
    model["channel_taps"] = taps[:length]
    print(f"characterise: channel delay {delay} samples, {length} taps")
    show("channel_dc_gain", dc)
    show("channel_taps_sum", float(np.sum(model["channel_taps"])))
    on_block = np.interp(freq, chan_freq, chan["pad"].real) + 1j * np.interp(freq, chan_freq, chan["pad"].imag)
    on_block[0] = dc

    # Fit the summer's pole under the spectrum of random data at its input
    summer = char_fit.ratio(responses[BLOCK_BOOST]["sume"], responses[BLOCK_BOOST]["ctle"], "summer")
    weight = char_fit.nrz_weight(freq, on_block * responses[BLOCK_BOOST]["ctle"]) * (freq <= char_fit.TAPER_START)
    gain, tau, summer_error = char_fit.fit_one_pole(freq, summer, weight)
    model["summer_gain"], model["summer_tau"] = gain, tau
    show("summer_dc_gain", float(summer[0].real))
    show("fit_summer_pole", summer_error)

    # Compare the summer output with cal asserted and released
    _, cal = char_fit.read_ac(folder / "ac_cal.txt", names)
    leak, leak_error = char_fit.leak_share(freq, cal["sume"], responses[BLOCK_BOOST]["sume"], weight)
    model["cal_leak"] = leak
    show("cal_leak_misfit", leak_error)

    # Take each summer's output offset with cal asserted as the mean over the held states, and
    # the CTLE's own offset from the same points
    model["summer_offset"], model["ctle_offset"], offset_swing = read_offsets(folder / "offset.txt", vdd)

    # Read h1 and the summer common mode from the DC sweep
    model["h1"] = summer_bench.read_h1(folder / "h1.txt", vdd)
    rows = summer_bench.code_rows(folder / "h1.txt", vdd, char_decks.h1_columns())
    model["h1"]["cm"] = np.mean([rows[f"cm_{name}"] for name in char_decks.HELD], axis=0)

    # Check that every operating point held its decisions
    low = char_decks.HELD_STATE
    swings = [model["h1"]["swing"], offset_swing,
              char_decks.read_swings(folder / "held_ac.txt", [low] * 16),
              char_decks.read_swings(folder / "held_cal.txt", [low]),
              char_decks.read_swings(folder / "held_channel.txt", [low])]
    model["held_swing"] = float(min(swings))
    show("held_swing_min_v", model["held_swing"])
    summer_bench.swing_check(model["held_swing"], vdd, "characterisation")
    return model


def read_offsets(path, vdd):
    """Each summer's output offset and the CTLE's at the last point of the cal sweep, the mean
    over the held states, and the held decisions' smallest swing there."""
    data = measure.read_wrdata(path, char_decks.offset_columns())
    if abs(data["time"][-1] - vdd) > 1e-6:
        raise measure.MeasurementError(f"{Path(path).name} ends at cal = {data['time'][-1]:.4g} V, not at vdd")
    last = {name: float(values[-1]) for name, values in data.items()}
    offsets = {node: float(np.mean([last[f"{node}_{name}"] for name in char_decks.HELD]))
               for node in ("sume", "sumo", "ctle")}
    swing = min((2 * held[kind] - 1) * last[f"q_{kind}_{name}"]
                for name, held in char_decks.HELD.items() for kind in char_decks.SLICERS)
    return {"even": offsets["sume"], "odd": offsets["sumo"]}, offsets["ctle"], float(swing)


def pulse_peak(model, code):
    """Latency from the start of a bit to the peak of its pulse at the summer output."""
    count = model["channel_delay"] + model["channel_taps"].size + 32 * 16
    points = [(0, 0), (START - 12.5e-12, 0), (START + 12.5e-12, 1), (START + UI - 12.5e-12, 1),
              (START + UI + 12.5e-12, 0), (count * DT, 0)]
    waves = char_fit.front_end(char_fit.sample_pwl(points, count), model, np.full(count, code))
    return float(np.argmax(waves["sum"]) * DT - START)


# Compression

def without_offset(wave, time, arrival, guard=20e-12, start=0.0):
    """A differential less its mean from start until the signal arrives, the blocks' own
    offset under mismatch, which the model carries at the slicers instead."""
    before = (time >= start) & (time < arrival - guard)
    if np.sum(before) < 4:
        raise measure.MeasurementError("no quiet time before the signal arrives")
    return wave - np.mean(wave[before])


def compression_plan(model):
    """Pattern, boost schedule, clock phase and the part of the channel's delay to skip."""
    latency = pulse_peak(model, BLOCK_BOOST)
    phase = (START + latency - lane_deck.CLOCK_EDGE / 2 - CLOCK_DELAY_GUESS - APERTURE_GUESS) % (2 * UI)
    bits = measure.prbs7(len(CHECK_CODES) * CHECK_BITS)
    arrival = START + model["channel_delay"] * DT
    schedule = [(0.0, CHECK_CODES[0])] + [(arrival + index * CHECK_BITS * UI, code)
                                         for index, code in enumerate(CHECK_CODES) if index]
    stop = arrival + (len(bits) + 2) * UI
    periods = int((arrival - phase) // (2 * UI)) - LEAD_PERIODS
    return {"bits": bits, "schedule": schedule, "stop": stop, "arrival": arrival, "phase": phase,
            "shift": max(periods, 0) * 2 * UI}


def open_pads_run(runner, plan):
    return char_decks.open_pads_deck(runner.header, plan["bits"], START, plan["stop"] + 2 * OPEN_STEP,
                                     "open_pads.txt")


def open_voltage(folder, plan):
    """Each pad's open-circuit voltage on the compression deck's time axis, which starts
    plan["shift"] later, as the change from its value at the operating point."""
    data = measure.read_wrdata(Path(folder) / "open_pads.txt", ["v(pad_p)", "v(pad_n)"])
    if data["time"][0] != 0 or data["time"][-1] < plan["stop"]:
        raise measure.MeasurementError("the open-circuit run does not cover the compression run")
    end = plan["stop"] - plan["shift"]
    times = np.arange(0.0, end, OPEN_STEP)
    times = np.append(times[times < end - OPEN_STEP / 2], end)
    found = {}
    for side in ("p", "n"):
        wave = data[f"v(pad_{side})"]
        found[side] = (times, np.interp(times + plan["shift"], data["time"], wave) - wave[0])
    return found


def compression_run(runner, seed, plan, vdd):
    """The compression deck on its own time axis, plan["shift"] behind the plan's."""
    shift = plan["shift"]
    schedule = [(0.0, plan["schedule"][0][1])] + [(time - shift, code) for time, code in plan["schedule"][1:]]
    return char_decks.compression_deck(runner.header, runner.netlist, seed, open_voltage(runner.folder, plan),
                                       schedule, plan["phase"], plan["stop"] - shift, vdd, "compression.txt")


def compression_fit(folder, plan, model, aperture, vdd):
    """Large-signal values of both CTLE stages and both summers from the PRBS run; errors of every node and eye."""
    data = measure.read_wrdata(folder / "compression.txt")
    data["time"] = data["time"] + plan["shift"]
    count = int(plan["stop"] / DT)
    time = np.arange(count) * DT
    source = char_fit.sample_pwl(lane_deck.transmitter_pwl(plan["bits"], START), count)
    codes = np.zeros(count, dtype=int)
    for switch, code in plan["schedule"]:
        codes[time >= switch + char_decks.CODE_EDGE / 2] = code
    # The first CTLE's own offset is in no record of the model, so it is taken out of its
    # output; the second CTLE's and the summers' are carried by the model, inside the summers'
    # compression, which squeezes an offset as it squeezes the signal
    reference = {name: char_fit.on_grid(data["time"], data[f"v({name}_p)"] - data[f"v({name}_n)"], count)
                 for name in ("mid", "ctle", "sume", "sumo")}
    reference["mid"] = without_offset(reference["mid"], time, plan["arrival"], start=plan["shift"])
    offsets = model_summer_offsets(model)
    bounds = [plan["arrival"]] + [switch for switch, _ in plan["schedule"][1:]] + [plan["stop"]]
    windows = [(time > first + (SWITCH_SETTLE if index else 0)) & (time < last)
               for index, (first, last) in enumerate(zip(bounds[:-1], bounds[1:]))]
    check_codes = [code for _, code in plan["schedule"]]

    # Find the slicer clock crossings and the sampling instants
    crossings = {phase: measure.crossings(data["time"], data[f"v({clock})"], vdd / 2, "rise")
                 for phase, clock in (("even", "cke"), ("odd", "cko"))}
    instants = {phase: values + aperture for phase, values in crossings.items()}

    def errors(waves):
        found = {}
        for index, code in enumerate(check_codes):
            window = windows[index]
            for node, wave in (("mid", "mid"), ("ctle", "ctle"), ("sume", "sume"), ("sumo", "sumo")):
                found[f"{node}_code{code}"] = char_fit.relative_rms(reference[node][window], waves[wave][window])
            latency = pulse_peak(model, code)
            for phase, node in (("even", "sume"), ("odd", "sumo")):
                chosen = instants[phase][(instants[phase] > time[window][0]) & (instants[phase] < time[window][-1])]
                _, valid, labels = char_fit.bit_labels(chosen, plan["bits"], START, latency)
                chosen, labels = chosen[valid], labels[valid]
                levels = char_fit.sample_at(time, reference[node], chosen)
                eye = char_fit.inner_eye(levels, labels)
                floor = EYE_FLOOR * (levels[labels == 1].mean() - levels[labels == 0].mean())
                mine = char_fit.inner_eye(char_fit.sample_at(time, waves[node], chosen), labels)
                found[f"eye_{phase}_code{code}"] = char_fit.eye_error(mine, eye, floor)
                found[f"eye_{phase}_code{code}_mv"] = eye * 1e3
        return found

    # Fit one vsat a stage for every code, then one a check code if that is not enough
    fits = {}
    for mode, groups in (("shared", {code: 0 for code in range(16)}),
                         ("by_code", {code: int(np.argmin([abs(code - c) for c in check_codes])) for code in range(16)})):
        values, waves = char_fit.fit_compression(source, model, codes, windows, reference, groups, crossings,
                                                 offsets)
        found = errors(waves)
        scored = {name: value for name, value in found.items() if not name.endswith("_mv")}
        fits[mode] = (values, found, char_fit.worst(scored))
        print(f"characterise: compression fit {mode}, worst {fits[mode][2][0]} {fits[mode][2][1]:.3f}")
        if fits[mode][2][1] <= FIT_LIMIT:
            break
    mode = min(fits, key=lambda key: fits[key][2][1])
    values, found, worst = fits[mode]
    values = dict(values)
    if mode == "by_code":
        # Interpolate the compression strength 1/vsat between the check codes
        for stage in (1, 2):
            strength = 1 / values[f"ctle{stage}_vsat"][check_codes]
            values[f"ctle{stage}_vsat"] = 1 / char_fit.interpolate_codes(check_codes, strength)
    return {"values": values, "errors": found, "worst": worst, "mode": mode, "fits": fits}


# DFE timing

def dfe_plan(model):
    """Bits, amplitudes and times of the DFE run, from the estimated sampling instants."""
    phase = DFE_PHASE
    first = phase + lane_deck.CLOCK_EDGE / 2 + CLOCK_DELAY_GUESS + APERTURE_GUESS
    gain = float(np.sum(model["ctle2_taps"][0])) * model["summer_gain"]
    h1_top = float(np.max(np.abs(model["h1"]["even"])))
    small = SLICER_LEVEL / gain
    large = LARGE_SHARE * h1_top / gain
    bits = SMALL_BITS + TAP_BITS
    levels = [small] * len(SMALL_BITS) + [large] * len(TAP_BITS)
    values = [level * (2 * bit - 1) for bit, level in zip(bits, levels)]
    boundary = [first + (index - 0.5) * UI - PATH_GUESS for index in range(len(bits))]
    points = [(0.0, values[0])]
    for index in range(1, len(bits)):
        if values[index] != values[index - 1]:
            half = char_decks.MID_EDGE / 2
            points += [(boundary[index] - half, values[index - 1]), (boundary[index] + half, values[index])]
    stop = first + (len(bits) - 1) * UI + 70e-12
    points.append((stop, values[-1]))
    switch = first + (len(SMALL_BITS) - 0.5) * UI
    starts = [index for index in range(len(SMALL_BITS) + SETTLE_BITS, len(bits)) if bits[index] != bits[index - 1]]
    return {"phase": phase, "first": first, "points": points, "bits": bits, "stop": stop,
            "h1_schedule": [(0.0, 0), (switch, TAP_CODE)],
            "tap_bits": [index + offset for index in starts for offset in (0, 1)]}


def clock_delays(data, phase, vdd):
    delays = {}
    for clock, reference in (("cke", phase), ("cko", phase + UI)):
        edges = measure.crossings(data["time"], data[f"v({clock})"], vdd / 2, "rise")
        if edges.size < 4:
            raise measure.MeasurementError(f"{clock} rose only {edges.size} times")
        cycles = np.rint((edges - reference - lane_deck.CLOCK_EDGE / 2) / (2 * UI))
        delays[clock] = float(np.median(edges - reference - lane_deck.CLOCK_EDGE / 2 - cycles * 2 * UI))
    return delays


def decisions(data, vdd, name):
    return np.sort(np.concatenate([measure.crossings(data["time"], data[f"v({name})"], vdd / 2, edge)
                                   for edge in ("rise", "fall")]))


def dfe_timing(folder, plan, model, vdd):
    """Clock delays, clock-to-q from the clock crossing, tap settling and kickback of the DFE run."""
    data = measure.read_wrdata(folder / "dfe.txt")
    time = data["time"]
    results = clock_delays(data, plan["phase"], vdd)
    clocks = {name: measure.crossings(time, data[f"v({name})"], vdd / 2, "rise") for name in ("cke", "cko")}

    # Time each decision from its clock crossing on the small pattern. The first decision is
    # left out, because it starts from the operating point's balanced latch.
    small_end = plan["h1_schedule"][1][0]
    for kind, clock, node in (("even", "cke", "sume"), ("odd", "cko", "sumo"), ("err", "cke", "sume")):
        events = decisions(data, vdd, f"d_{kind}")
        events = events[(events > clocks[clock][1]) & (events < small_end)]
        delays, owner = char_fit.delays_after(clocks[clock], events)
        rising = data[f"v(d_{kind})"][np.searchsorted(time, events + 5e-12)] > vdd / 2
        if np.all(rising) or not np.any(rising):
            raise measure.MeasurementError(f"the {kind} slicer did not decide both ways on the small pattern")
        differential = data[f"v({node}_p)"] - data[f"v({node}_n)"]
        levels = np.abs(char_fit.sample_at(time, differential, clocks[clock][owner] + APERTURE_GUESS))
        results[f"crossing_to_q_{kind}"] = float(np.mean(delays))
        results[f"crossing_to_q_{kind}_spread"] = float(np.ptp(delays))
        results[f"slicer_level_{kind}"] = float(np.mean(levels))

    # Check that every decision after the tap code has settled follows the pattern
    first = plan["first"]
    for index in range(len(SMALL_BITS) + SETTLE_BITS, len(plan["bits"])):
        kind, clock = ("even", "cke") if index % 2 == 0 else ("odd", "cko")
        edge = clocks[clock][np.argmin(np.abs(clocks[clock] - (first + index * UI - APERTURE_GUESS)))]
        level = char_fit.sample_at(time, data[f"v(d_{kind})"], [edge + 0.6 * UI])[0]
        if (level > vdd / 2) != bool(plan["bits"][index]):
            raise measure.MeasurementError(f"the {kind} slicer missed bit {index} of the DFE run")

    # Fit the tap settling on the summer that each changed decision feeds back into
    taus, sizes, misfits = [], [], []
    for index in plan["tap_bits"]:
        kind, clock, node = ("even", "cke", "sumo") if index % 2 == 0 else ("odd", "cko", "sume")
        edge = clocks[clock][np.argmin(np.abs(clocks[clock] - (first + index * UI - APERTURE_GUESS)))]
        events = decisions(data, vdd, f"d_{kind}")
        events = events[(events > edge) & (events < edge + UI / 2)]
        if events.size != 1:
            raise measure.MeasurementError(f"bit {index} of the DFE run changed its decision {events.size} times")
        differential = data[f"v({node}_p)"] - data[f"v({node}_n)"]
        tau, size, misfit = char_fit.fit_tap_tau(time, differential, events[0], model["summer_tau"], 45e-12)
        taus.append(tau)
        sizes.append(abs(size))
        misfits.append(misfit)
    results["tap_tau"] = float(np.median(taus))
    results["tap_tau_spread"] = float(np.ptp(taus))
    results["tap_step"] = float(np.median(sizes))
    results["fit_tap"] = float(np.max(misfits))

    # Measure kickback at edges a bit after the summer's tap edge and before the next input step
    kicks, at_instant, common = [], [], []
    for index in KICKBACK_BITS:
        clock, node = ("cke", "sume") if index % 2 == 0 else ("cko", "sumo")
        edge = clocks[clock][np.argmin(np.abs(clocks[clock] - (first + index * UI - APERTURE_GUESS)))]
        differential = data[f"v({node}_p)"] - data[f"v({node}_n)"]
        middle = (data[f"v({node}_p)"] + data[f"v({node}_n)"]) / 2
        window = (time >= edge) & (time <= edge + KICKBACK_WINDOW)
        before = char_fit.sample_at(time, differential, [edge - 10e-12])[0]
        before_middle = char_fit.sample_at(time, middle, [edge - 10e-12])[0]
        kicks.append(np.max(np.abs(differential[window] - before)))
        common.append(np.max(np.abs(middle[window] - before_middle)))
        at_instant.append(abs(char_fit.sample_at(time, differential, [edge + APERTURE_GUESS])[0] - before))
    results["kickback_peak"] = float(np.max(kicks))
    results["kickback_common_peak"] = float(np.max(common))
    results["kickback_at_sample"] = float(np.max(at_instant))

    # Keep one cke edge for the aperture run
    edge = clocks["cke"][2]
    window = (time >= edge - 25e-12) & (time <= edge + 40e-12)
    results["cke_edge"] = list(zip(time[window] - edge, data["v(cke)"][window]))
    return results


def aperture_run(runner, seed, dfe, edge_shape, common, threshold, vdd):
    # Resample the edge coarsely, because every PWL corner is a breakpoint that cuts the step
    shape = np.array(edge_shape)
    grid = np.arange(shape[0, 0], shape[-1, 0], APERTURE_CLOCK_STEP)
    clock = [(0.0, shape[0, 1])] + [(APERTURE_EDGE + t, float(np.interp(t, shape[:, 0], shape[:, 1])))
                                     for t in grid]
    steps = APERTURE_EDGE + APERTURE_OFFSETS
    stop = APERTURE_EDGE + 70e-12
    return char_decks.aperture_deck(runner.header, runner.netlist, seed, dfe, clock, steps,
                                    SLICER_LEVEL, common, stop, "aperture.txt", threshold, vdd)


def aperture_fit(folder, vdd):
    data = measure.read_wrdata(folder / "aperture.txt")
    crossing = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    if crossing.size != 1:
        raise measure.MeasurementError(f"the aperture clock crosses {crossing.size} times")
    final = np.array([data[f"v(q{index}_p)"][-1] > vdd / 2 for index in range(APERTURE_OFFSETS.size)])
    return char_fit.flip_time(APERTURE_EDGE + APERTURE_OFFSETS, final) - crossing[0]


# Settling of the threshold DAC and the small-signal pulse check

def thdac_fit(folder):
    data = measure.read_wrdata(folder / "thdac.txt")
    found = {}
    for kind in ("even", "err"):
        step = data[f"v(th{kind}_p)"] - data[f"v(th{kind}_n)"]
        found[kind] = char_fit.fit_settling(data["time"], step, THDAC_TIME + 2 * char_decks.CODE_EDGE,
                                            THDAC_STOP)
    return found


def pulse_points():
    level = PULSE_SCALE * lane_deck.TX_SWING
    half = lane_deck.TX_EDGE / 2
    return [(0.0, 0.0), (START - half, 0.0), (START + half, level), (START + UI - half, level),
            (START + UI + half, 0.0)]


def pulse_check(folder, model, stop):
    data = measure.read_wrdata(folder / "pulse.txt")
    count = int(stop / DT)
    points = pulse_points() + [(stop, 0.0)]
    waves = char_fit.front_end(char_fit.sample_pwl(points, count), model, np.full(count, BLOCK_BOOST))
    start = START + model["channel_delay"] * DT
    window = np.arange(count) * DT > start
    found = {}
    for node in ("pad", "in", "mid", "ctle"):
        reference = without_offset(char_fit.on_grid(data["time"], data[f"v({node}_p)"] - data[f"v({node}_n)"], count),
                                   np.arange(count) * DT, START)
        found[node] = char_fit.relative_rms(reference[window], waves[node][window])
        if node == "ctle":
            peak = np.argmax(reference)
            cursors = peak + 16 * np.arange(-1, 4)
            found["cursors_transistor"] = reference[cursors]
            found["cursors_model"] = waves[node][cursors]
    return found


# Thresholds

def threshold_tables(folder, header, netlist, common_modes, draw=None):
    """Input-referred thresholds of the three slicers at every code, and the error slicer's
    threshold shift against its level code, from benches/threshold.py.

    The tables carry each slicer's whole threshold, its own offset and the DAC's included, the
    error slicer's at level code 64; "level" is zero at level code 64. "slicer_offset" keeps
    each slicer's own offset at the highest common mode for the report.
    """
    function = threshold.threshold_tables
    print(f"characterise: threshold tables from {function.__module__}", flush=True)
    found = function(folder, header, netlist, common_modes, draw=draw)
    missing = [kind for kind in TABLE_KINDS if kind not in found]
    if missing:
        raise measure.MeasurementError(f"{function.__module__} returned no {' or '.join(missing)} table")
    tables = {kind: np.asarray(found[kind], dtype=float) for kind in TABLE_KINDS}
    for kind, table in tables.items():
        if table.shape != (len(common_modes), char_params.THRESHOLD_CODES):
            raise measure.MeasurementError(f"{kind} threshold table is {table.shape}")
    top = int(np.argmax(common_modes))
    tables["slicer_offset"] = {kind: float(found["offset"][kind][top]) for kind in ("even", "odd", "err")}
    tables["source"] = found.get("source", f"benches/{function.__module__}.py")
    return tables


def slicer_trims(tables, row=0):
    """Code of each slicer whose whole threshold lies nearest zero at h1 code 0's common mode,
    so that the timing runs drive every slicer about its own threshold whatever its offset."""
    return {kind: int(np.argmin(np.abs(np.asarray(tables[kind])[row]))) for kind in ("even", "odd", "err")}


# Whole characterisation

def characterise(folder, header, netlist, vdd, params, draw=None):
    """Measure the slice at the header's corner and write the model's parameter file.

    A draw of the lane's mismatch reaches every deck under the deck's own instance names.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    try:
        with Runner(folder, header, netlist, draw) as runner:
            measured = measure_all(runner, vdd)
        model, compressed, timing, aperture, settling, pulse, tables = measured
        records = assemble(model, compressed, timing, aperture, settling, tables)
        path = char_params.write(folder / PARAMETER_FILE, records, comments(params, header, tables, draw))
    except (char_decks.DeckError, char_params.ParameterError) as error:
        raise CharacterisationError(str(error)) from error
    report(model, compressed, timing, aperture, settling, pulse, tables)
    show("cpu_s", cpu_seconds() - started)
    check(compressed, pulse)
    print(f"characterise: wrote {path}")
    return path


def inputs_key(header, netlist, vdd, params, draw=None):
    """Hash of every input of a characterisation: the header, the netlist without its comment
    lines, the project's benches, tools, circuits and channel, the supply, the corner's
    parameters, the mismatch draw and the step ceiling."""
    digest = hashlib.sha256()

    def add(label, data):
        data = data if isinstance(data, bytes) else str(data).encode()
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("header", Path(header).read_bytes())
    add("netlist", "".join(line for line in Path(netlist).read_text().splitlines(keepends=True)
                           if not line.lstrip().startswith("*")))
    for folder in SHARED_SOURCES:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                add(path.relative_to(ROOT).as_posix(), path.read_bytes())
    add("vdd", repr(float(vdd)))
    add("params", repr(sorted((str(name), str(value)) for name, value in params.items())))
    add("draw", "none" if draw is None else repr((draw.seed, sorted(draw.values.items()))))
    add("step_limit", repr(char_decks.STEP_LIMIT))
    return digest.hexdigest()[:24]


class Tee(io.TextIOBase):
    def __init__(self, *streams):
        self.streams = streams

    def write(self, text):
        for stream in self.streams:
            stream.write(text)
        return len(text)

    def flush(self):
        for stream in self.streams:
            stream.flush()


def characterise_shared(folder, header, netlist, vdd, params, draw=None):
    """characterise(), or a copy of the parameter file that an earlier characterisation wrote
    from exactly the same inputs.

    The model bench and the lane bench characterise the same corner and draw, so whichever
    starts second waits for the first and takes its file and its printed report. A failed
    characterisation leaves nothing to share.
    """
    folder = Path(folder).resolve()
    key = inputs_key(header, netlist, vdd, params, draw)
    store = SHARED / key
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / PARAMETER_FILE).is_file():
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / PARAMETER_FILE
            shutil.copyfile(store / PARAMETER_FILE, path)
            origin = (store / "origin.txt").read_text().strip()
            print(f"characterise: inputs {key} were characterised in {origin}, which counts its CPU time; "
                  "its report follows", flush=True)
            lines = (store / "report.txt").read_text().splitlines(keepends=True)
            print("".join(line for line in lines if not line.startswith("cpu_s")), end="", flush=True)
            print(f"characterise: copied {store / PARAMETER_FILE} to {path}", flush=True)
            return path

        report = io.StringIO()
        with contextlib.redirect_stdout(Tee(sys.stdout, report)):
            path = characterise(folder, header, netlist, vdd, params, draw)
        partial = SHARED / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        shutil.copyfile(path, partial / PARAMETER_FILE)
        (partial / "report.txt").write_text(report.getvalue())
        (partial / "origin.txt").write_text(f"{folder}\n")
        partial.rename(store)
        print(f"characterise: kept a copy as {store / PARAMETER_FILE}", flush=True)
        return path


def measure_all(runner, vdd):
    """Every deck and fit, in the order that their inputs need."""
    folder, header, netlist = runner.folder, runner.header, runner.netlist
    dfe = char_decks.dfe_parameters()

    # Find the seed operating point and the held decisions' guesses
    runner.run({"seed": char_decks.seed_deck(header, netlist, vdd, "seed.txt"),
                "held": char_decks.held_deck(header, netlist, "held.raw")})
    seed = char_decks.read_seed(folder / "seed.txt")
    guess = summer_bench.read_final(folder / "held.raw")

    # Measure the linear responses, h1 and cal leak
    model = linear_model(runner, guess, vdd)
    common_modes = model["h1"]["cm"]

    # Measure the threshold tables, which give each slicer's trim for the timing runs
    tables = threshold_tables(folder, header, netlist, common_modes, runner.draw)
    trims = slicer_trims(tables)
    print("characterise: timing runs at trims " + ", ".join(f"{kind} {code}" for kind, code in trims.items()),
          flush=True)

    # Run compression and DFE timing, then DAC settling and the pulse check
    compression = compression_plan(model)
    runner.run({"open_pads": open_pads_run(runner, compression)})
    timing_plan = dfe_plan(model)
    runner.run({"compression": compression_run(runner, seed, compression, vdd),
                "dfe": char_decks.dfe_deck(header, netlist, seed, timing_plan["points"],
                                           timing_plan["h1_schedule"], timing_plan["phase"],
                                           timing_plan["stop"], vdd, "dfe.txt",
                                           thresholds=tuple(trims[kind] for kind in ("even", "odd", "err")))})
    timing = dfe_timing(folder, timing_plan, model, vdd)
    pulse_stop = START + model["channel_delay"] * DT + 24 * UI
    runner.run({"thdac": char_decks.thdac_deck(header, netlist, dfe, THDAC_STEP[0], THDAC_STEP[1],
                                               THDAC_TIME, THDAC_STOP, vdd, "thdac.txt"),
                "pulse": char_decks.pulse_deck(header, netlist, seed, dfe, pulse_points() + [(pulse_stop, 0.0)],
                                               BLOCK_BOOST, pulse_stop, "pulse.txt"),
                "aperture": aperture_run(runner, seed, dfe, timing["cke_edge"], common_modes[0], trims["even"],
                                         vdd)})

    # Fit what the transients hold
    aperture = aperture_fit(folder, vdd)
    settling = thdac_fit(folder)
    pulse = pulse_check(folder, model, pulse_stop)
    compressed = compression_fit(folder, compression, model, aperture, vdd)
    return model, compressed, timing, aperture, settling, pulse, tables


def model_summer_offsets(model):
    """The offsets that the model carries in its summers: each summer's output offset with cal
    asserted, and the second CTLE's output offset with the pads at zero differential."""
    return {"ctle": model["ctle_offset"], "even": model["summer_offset"]["even"],
            "odd": model["summer_offset"]["odd"]}


def assemble(model, compressed, timing, aperture, settling, tables):
    offsets = model_summer_offsets(model)
    values = compressed["values"]
    threshold = {kind: np.asarray(tables[kind]).ravel() for kind in TABLE_KINDS}
    return {
        "samples_per_ui": 16, "ui_s": UI,
        "channel_delay_samples": model["channel_delay"], "channel_taps": model["channel_taps"],
        "term_taps": model["term_taps"], "ctle_taps_per_code": model["ctle1_taps"].shape[1],
        "ctle1_taps": model["ctle1_taps"].ravel(), "ctle2_taps": model["ctle2_taps"].ravel(),
        "ctle1_vsat": values["ctle1_vsat"], "ctle2_vsat": values["ctle2_vsat"],
        "ctle1_degen_gain": values["ctle1_degen_gain"], "ctle2_degen_gain": values["ctle2_degen_gain"],
        "ctle1_degen_tau_s": values["ctle1_degen_tau"], "ctle2_degen_tau_s": values["ctle2_degen_tau"],
        "summer_gain": model["summer_gain"], "summer_vsat": values["summer_vsat"],
        "summer_tau_s": model["summer_tau"],
        "kickback_share": values["kickback_share"], "kickback_delay_s": values["kickback_delay"],
        "kickback_width_s": values["kickback_width"],
        "summer_offset_v": [offsets["even"], offsets["odd"]], "ctle_offset_v": offsets["ctle"],
        "h1_even_v": model["h1"]["even"], "h1_odd_v": model["h1"]["odd"], "tap_tau_s": timing["tap_tau"],
        "summer_cm_v": model["h1"]["cm"],
        "thr_even_v": threshold["even"], "thr_odd_v": threshold["odd"], "thr_err_v": threshold["err"],
        "level_err_v": threshold["level"],
        "thdac_tau_s": settling["even"][0],
        "offset_even_v": 0.0, "offset_odd_v": 0.0, "offset_err_v": 0.0,
        "clk_to_q_even_s": timing["crossing_to_q_even"] - aperture,
        "clk_to_q_odd_s": timing["crossing_to_q_odd"] - aperture,
        "clk_to_q_err_s": timing["crossing_to_q_err"] - aperture,
        "clock_to_cke_s": timing["cke"], "clock_to_cko_s": timing["cko"],
        "aperture_s": aperture, "cal_leak": max(model["cal_leak"], 0.0),
    }


def comments(params, header, tables, draw=None):
    corner = params.get("corner") or os.environ.get("SIGNOFF_CORNER") or header_corner(header)
    mismatch_text = f"mismatch draw {draw.seed}" if draw is not None else "no mismatch"
    return [f"generated by benches/characterise.py at corner {corner}, lscale {params.get('lscale', 1.0)}, "
            f"{mismatch_text}; do not edit, rerun the script",
            "h1: summer output = main - h1 (2 d - 1), d the other phase's last decision",
            f"threshold tables from {tables.get('source', 'benches/threshold.py')}; "
            "thr = the slicer's whole input-referred threshold, its own offset included, the error "
            "slicer's at level code 64; level_err = the error slicer's threshold shift against its level "
            "code at trim code 64, zero at code 64",
            "summer_offset: each summer's output offset with cal asserted, inside its compression; "
            "ctle_offset: the second CTLE's output offset, added to the summer input outside cal; "
            "offset records stay 0, because the tables hold each slicer's own offset",
            "ctle vsat: each stage's degenerated pair, before its taps, with degen_gain (gm Rs / 2) and "
            "degen_tau (its boost pole) at each code; summer_vsat: even then odd",
            "kickback: share of each summer's output (even, odd) that its slicers take, sin^2 over the "
            "width from delay after each clock crossing; the slicers decide on the summer without it"]


def header_corner(header):
    first = Path(header).read_text().splitlines()[0]
    return first.lstrip("* ").strip() if first.startswith("*") else "unknown"


def report(model, compressed, timing, aperture, settling, pulse, tables):
    for node in ("pad", "in", "mid", "ctle"):
        show(f"fit_pulse_{node}", pulse[node])
    for index, label in enumerate(("pre1", "main", "post1", "post2", "post3")):
        show(f"pulse_{label}_transistor_mv", pulse["cursors_transistor"][index] * 1e3)
        show(f"pulse_{label}_model_mv", pulse["cursors_model"][index] * 1e3)
    for mode, (_, found, worst) in compressed["fits"].items():
        for name, value in found.items():
            show(f"{'eye' if name.endswith('_mv') else 'fit'}_{mode}_{name}", value)
    values = compressed["values"]
    for stage in (1, 2):
        show(f"ctle{stage}_vsat_code0", values[f"ctle{stage}_vsat"][0])
        show(f"ctle{stage}_vsat_code15", values[f"ctle{stage}_vsat"][15])
        show(f"ctle{stage}_degen_gain", values[f"ctle{stage}_degen_gain"])
        show(f"ctle{stage}_degen_tau_code15_ps", values[f"ctle{stage}_degen_tau"][15] * 1e12)
    show("summer_vsat_even", values["summer_vsat"][0])
    show("summer_vsat_odd", values["summer_vsat"][1])
    show("kickback_share_even", values["kickback_share"][0])
    show("kickback_share_odd", values["kickback_share"][1])
    show("kickback_delay_ps", values["kickback_delay"] * 1e12)
    show("kickback_width_ps", values["kickback_width"] * 1e12)
    show("summer_gain", model["summer_gain"])
    show("summer_tau_ps", model["summer_tau"] * 1e12)
    show("h1_even_top_mv", model["h1"]["even"][31] * 1e3)
    show("h1_odd_top_mv", model["h1"]["odd"][31] * 1e3)
    show("h1_even_zero_mv", model["h1"]["even"][0] * 1e3)
    show("summer_cm_code0", model["h1"]["cm"][0])
    show("summer_cm_code31", model["h1"]["cm"][31])
    show("tap_tau_ps", timing["tap_tau"] * 1e12)
    show("tap_tau_spread_ps", timing["tap_tau_spread"] * 1e12)
    show("tap_step_mv", timing["tap_step"] * 1e3)
    show("fit_tap", timing["fit_tap"])
    show("clock_to_cke_ps", timing["cke"] * 1e12)
    show("clock_to_cko_ps", timing["cko"] * 1e12)
    show("aperture_ps", aperture * 1e12)
    for kind in ("even", "odd", "err"):
        show(f"clk_to_q_{kind}_ps", (timing[f"crossing_to_q_{kind}"] - aperture) * 1e12)
        show(f"clk_to_q_{kind}_spread_ps", timing[f"crossing_to_q_{kind}_spread"] * 1e12)
        show(f"slicer_level_{kind}_mv", timing[f"slicer_level_{kind}"] * 1e3)
    show("kickback_peak_mv", timing["kickback_peak"] * 1e3)
    show("kickback_at_sample_mv", timing["kickback_at_sample"] * 1e3)
    show("kickback_common_peak_mv", timing["kickback_common_peak"] * 1e3)
    show("thdac_tau_even_ns", settling["even"][0] * 1e9)
    show("thdac_tau_err_ns", settling["err"][0] * 1e9)
    show("fit_thdac_even", settling["even"][2])
    show("fit_thdac_err", settling["err"][2])
    show("cal_leak", model["cal_leak"])
    for kind, value in model["summer_offset"].items():
        show(f"summer_offset_{kind}_mv", value * 1e3)
    for kind, value in tables["slicer_offset"].items():
        show(f"slicer_offset_{kind}_mv", value * 1e3)
    for code in (0, 127):
        show(f"level_err_code{code}_mv", float(np.asarray(tables["level"])[0][code]) * 1e3)
    show("ctle_offset_mv", model["ctle_offset"] * 1e3)


def check(compressed, pulse):
    """Raise when a response misses the share of the model's agreement that it may take."""
    failures = [f"pulse at {node} {pulse[node]:.3f}" for node in ("pad", "in", "mid", "ctle")
                if pulse[node] > FIT_LIMIT]
    name, value = compressed["worst"]
    if value > FIT_LIMIT:
        failures.append(f"compression {name} {value:.3f}")
    if failures:
        raise CharacterisationError(f"fit worse than {FIT_LIMIT:.0%}: " + ", ".join(failures))


def main():
    parser = argparse.ArgumentParser(description="Characterise the slice and write the model's parameter file.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--param", action="append", default=[], help="name=value override")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--out", required=True)
    parser.add_argument("--no-mismatch", action="store_true", help="leave out the lane's mismatch draw")
    parser.add_argument("--seed", type=int, default=lane_deck.LANE_MISMATCH_SEED, help="mismatch draw")
    parser.add_argument("--step-limit", type=float, help="lower every transient deck's step ceiling to this, "
                        "in s, for a convergence check")
    args = parser.parse_args()

    folder = Path(args.folder or ROOT / "build" / "runs" / "characterise" / args.corner).resolve()
    overrides = dict(item.split("=", 1) for item in args.param)
    header, netlist = spice.setup(folder, args.corner, **overrides)
    values = lane_deck.header_values(header)
    vdd = float(os.environ.get("SIGNOFF_VDD") or values["vdd"])
    params = {name: values[name] for name in ("rscale", "cscale", "lscale", "cwire") if name in values}
    params["corner"] = args.corner
    char_decks.STEP_LIMIT = args.step_limit
    try:
        draw = None if args.no_mismatch else lane_deck.lane_draw(folder, header, netlist, args.seed)
        path = characterise(folder, header, netlist, vdd, params, draw)
    except (spice.SimulationError, measure.MeasurementError, CharacterisationError,
            mismatch.MismatchError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(path.read_text())
    print(f"characterise: copied to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
