#!/usr/bin/env python3
"""Slicer offset after trim"""

import argparse
import functools
import itertools
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import threshold  # noqa: E402
from tools import measure, mismatch, spice  # noqa: E402

# Fixed mismatch seeds, each a per-device draw by name in the lane's hierarchy
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20)
NOMINAL = 0

UI = 1 / 12e9
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 15e-12
CLOCK_DELAY = 40e-12
BIAS_CURRENT = 100e-6
CODES = 128
MID_CODE = 64
KINDS = ("even", "odd", "err")
DATA_KINDS = ("even", "odd")

DFE = ROOT / "circuits" / "rx_dfe.sp"
CAL_RTL = ROOT / "rtl" / "rx_ctrl_cal.sv"
REGS_RTL = ROOT / "rtl" / "rx_ctrl_regs.sv"

SLICER_INSTANCE = threshold.SLICER_INSTANCE
SLICER_CELL = threshold.SLICER_CELL
CLOCK = {"even": "cke", "odd": "cko", "err": "cke"}

# Each slicer's trim DAC, and the error slicer's level DAC under "level"
DAC_INSTANCE = threshold.DAC_INSTANCE
DAC_KINDS = KINDS + ("level",)

# rx_lane paths of the devices that the decks draw
SLICER_PATHS = {kind: f"xdfe.{SLICER_INSTANCE[kind]}." for kind in KINDS}
DAC_PATHS = {kind: f"xdfe.{DAC_INSTANCE[kind]}." for kind in DAC_KINDS}
FRONT_PATHS = {"xctle1.": "rx_ctle", "xctle2.": "rx_ctle", "xdfe.xsum_even.": "rx_summer",
               "xdfe.xsum_odd.": "rx_summer"}

# rx_ctrl calibrates at boost 8 with h1 and the level forced to zero
BOOST = 8

# Each seeded slicer is measured at code 64, the error slicer at level code 64. The copy
# without mismatch is also measured at two codes either side of the trims that 3 sigma of
# offset needs, which give the gain that carries each seed's threshold to the other codes,
# and the error slicer's at two level codes at trim code 64, which give its level curve.
GAIN_CODES = {"even": (48, 80), "odd": (48, 80), "err": (48, 80)}
LEVEL_CODES = threshold.LEVEL_CODES

# Level codes below 64, so that the zeros' levels, which the offset step reads, come from
# measured codes of their own sign rather than from a mirror of the ones' fit
LEVEL_CODES_LOW = (48, 12)

# Search priors: gain (threshold over DAC differential) falls exponentially as the input
# common mode rises above the DAC's. The reach covers 4 sigma of offset or the gain spread;
# the error slicer's level pair adds to its offset.
GAIN = threshold.GAIN
REACH = {"even": 0.048, "odd": 0.048, "err": 0.096}
LEVEL_SPREAD = 0.3

# Centring after adaptation, as rx_ctrl_offset does it: the level of the ones and of the
# zeros in half codes, their midpoint in quarter level codes, times the ratio (trim codes a
# level code, four fraction bits), rounded, moves every trim. In a pass that reads each level
# on the error slicer's trim, a level code beside each crossing is held and the trim search
# adds the rest in half trim codes.
OFFSET_RTL = ROOT / "rtl" / "rx_ctrl_offset.sv"
FRACTION_BITS = 4

# Level of the ones at the summer output that the centring searches for. A search on counted
# decisions can end half a step either side of its noiseless crossing, in half codes of the
# DAC that it searches. A trim-search pass holds a level code of the pair around the crossing,
# which such a search can leave one code lower or higher where the crossing lies within half
# a code of either code of the pair.
ONES_LEVEL = 0.150
DITHER = (-1, 0, 1)
HELD_DITHER = (-1, 0, 1)

SEARCH_STEPS = 7
RETRY_STEPS = 11

# Probes in one deck. Every latch's events set the time step of its whole deck, so on the
# transistor DACs a deck of 22 probes cost 3 CPU seconds a probe at tt_25c, one of 6 about 2
DECK_PROBES = 6

# Slicer nets in reset, in units of vdd, the operating point's first guess
RESET_STATE = {"dn": 1.0, "dp": 1.0, "outn": 1.0, "outp": 1.0, "rn": 0.0, "rp": 0.0, "tail": 0.3}

# Each input moves once a clock period, in the low half after its decision has settled
WINDOW_START = 110e-12
WINDOW_WIDTH = 30e-12
WINDOW_EDGE = 5e-12
WINDOW_AREA = WINDOW_WIDTH + WINDOW_EDGE

# A 2 ps ceiling moves thresholds by at most 0.6 mV against 1 ps; 5 ps moved them by 0.8 mV
MAX_STEP = 2e-12

# The ladders are linear, so the codes with one bit set give every other code by
# superposition, and one more code checks it. Each side alone carries the inverters' drop,
# which is not linear in the leg currents (0.2 mV at code 127 at ss_105c) but cancels in the
# difference; the sides set only the threshold pair's common mode.
BASIS_CODES = threshold.BASIS_CODES
CHECK_CODES = [127]
SUPERPOSITION_TOLERANCE = {"difference": 20e-6, "side": 1e-3}

# The next stages of each decision in rx_dfe and rx_lane: (cell, its input port, slicer output)
DECISION_LOADS = {"even": [("rx_summer", "fb_p", "q_p"), ("rx_summer", "fb_n", "q_n"),
                           ("rx_retime", "d", "q_p")],
                  "odd": [("rx_summer", "fb_p", "q_p"), ("rx_summer", "fb_n", "q_n"),
                          ("rx_dmx2", "d", "q_p")],
                  "err": [("rx_retime", "d", "q_p")]}


class OffsetError(RuntimeError):
    pass


# Calibration settings from the RTL

def rtl_settings(cal_path=CAL_RTL, regs_path=REGS_RTL):
    """Wait, window, capture latency and time-out of rx_ctrl's calibration, in word clocks."""
    found = {}
    patterns = {"latency": (cal_path, r"CaptureLatency\s*=\s*(\d+)"),
                "wait": (regs_path, r"CalWaitReset\s*=\s*\d+'d(\d+)"),
                "window": (regs_path, r"CalWindowReset\s*=\s*\d+'d(\d+)"),
                "timeout": (regs_path, r"CalTimeReset\s*=\s*\d+'d(\d+)")}
    for name, (path, pattern) in patterns.items():
        path = Path(path)
        if not path.exists():
            raise OffsetError(f"{path} does not exist")
        match = re.search(pattern, path.read_text())
        if not match:
            raise OffsetError(f"{path.name} sets no {name}")
        found[name] = int(match[1])
    return found


def centring_settings(offset_path=OFFSET_RTL, regs_path=REGS_RTL):
    """Ratio (in sixteenths of a trim code a level code), passes and whether the last pass
    reads each level on the error slicer's trim (fine, 0 or 1) of rx_ctrl's centring, the
    registers' reset values. A missing module or register file is an error."""
    for path in (offset_path, regs_path):
        if not Path(path).exists():
            raise OffsetError(f"no {Path(path).name} to take the centring from")
    text = Path(regs_path).read_text()
    found = {"source": Path(regs_path).name}
    for name, register in (("ratio", "RatioReset"), ("passes", "PassesReset"), ("fine", "FineReset")):
        match = re.search(rf"\b{register}\s*=\s*\d+'([hdb])([0-9a-fA-F]+)\b", text)
        if not match:
            raise OffsetError(f"{Path(regs_path).name} sets no centring {name}")
        found[name] = int(match[2], {"h": 16, "d": 10, "b": 2}[match[1]])
    return found


# rx_ctrl's search, replayed

SEARCH_SAR, SEARCH_LOW, SEARCH_HIGH, SEARCH_DONE = range(4)
WORD_SAMPLES = 8
COUNT_MASK = 0xFFF
CODE_MASK = 0x7F


class Search:
    """One slicer's search in rx_ctrl_cal, advanced once for each measured window."""

    def __init__(self, window):
        if not 0 <= window < 256:
            raise OffsetError(f"window {window} does not fit 8 bits")
        self.half = (window << 2) & COUNT_MASK
        self.state, self.bit, self.code = SEARCH_SAR, 6, 64
        self.low, self.ones_low, self.climbed = 0, 0, False

    def measure(self, ones_total):
        """Next state from one window's count of ones, as the flops take it when measured."""
        ones_total &= COUNT_MASK
        above = ones_total > self.half
        margin_low = (self.ones_low - self.half) & COUNT_MASK
        margin_high = (self.half - ones_total) & COUNT_MASK
        code = self.code

        # Binary search, more ones than zeros keeps the bit
        if self.state == SEARCH_SAR:
            if self.bit == 0:
                self.state = SEARCH_LOW
                self.code = self.low = code if above else code & ~1 & CODE_MASK
            else:
                kept = code if above else code & ~(1 << self.bit) & CODE_MASK
                self.code = kept | (1 << (self.bit - 1))
                self.bit -= 1

        # Lower code of the pair; a slicer beyond the range stays here at a rail
        elif self.state == SEARCH_LOW:
            if above and self.low != 127:
                self.state = SEARCH_HIGH
                self.code = self.low + 1
                self.ones_low = ones_total
            elif not above and self.climbed:
                self.state = SEARCH_DONE
                self.code = code if margin_high < margin_low else (self.low - 1) & CODE_MASK
            elif not above and self.low != 0:
                self.low -= 1
                self.code = self.low

        # Upper code of the pair, keep the one nearer the 50 % point
        elif self.state == SEARCH_HIGH:
            if not above:
                self.state = SEARCH_DONE
                self.code = code if margin_high < margin_low else self.low
            else:
                self.state = SEARCH_LOW
                self.low = code
                self.climbed = True

    @property
    def done(self):
        return self.state == SEARCH_DONE


def window_ones(threshold, window, noise=0.0):
    """Ones counted over a window of words at zero differential input. The decision is one
    when the input exceeds the threshold. noise is an input-referred rms, zero in ngspice."""
    samples = WORD_SAMPLES * window
    if noise > 0:
        return int(round(0.5 * math.erfc(threshold / (noise * math.sqrt(2))) * samples))
    return samples if threshold < 0 else 0


def replay(table, settings, noise=0.0):
    """Final code, whether the search finished before the sequencer's time-out, and the
    codes measured, on a table of input-referred thresholds against code."""
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise OffsetError("a threshold table holds 128 finite values")
    window = settings["window"]
    limit = settings["timeout"] // (settings["wait"] + settings["latency"] + window)
    search = Search(window)
    measured = []
    while not search.done and len(measured) < limit:
        measured.append(search.code)
        search.measure(window_ones(table[search.code], window, noise))
    return search.code, search.done, measured


def trim(table, settings):
    """Input-referred threshold left at the final code, the code and whether it finished."""
    code, done, _ = replay(table, settings)
    return float(table[code]), code, done


# Tables and figures

def gain_of(dac, first, second):
    """Threshold over DAC differential between two measured (code, threshold) points."""
    (code_a, threshold_a), (code_b, threshold_b) = first, second
    spread = dac[code_b] - dac[code_a]
    if code_a == code_b or spread == 0:
        raise OffsetError(f"codes {code_a} and {code_b} give no DAC difference")
    return (threshold_b - threshold_a) / spread


def seeded_table(dac, threshold_mid, gain):
    """Thresholds at every code from the one measured at code 64 and the gain."""
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (CODES,):
        raise OffsetError("a DAC table holds 128 values")
    return threshold_mid + gain * (dac - dac[MID_CODE])


def worst(values):
    """Value of largest magnitude, as a magnitude."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


def rms(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no finite values to take the rms of")
    return float(np.sqrt(np.mean(values ** 2)))


def largest_step(table, low, high):
    return float(np.max(np.abs(np.diff(np.asarray(table, dtype=float)[low:high + 1]))))


def trim_results(tables, settings, shifts=None):
    """{(kind, seed): residual, code, done, offset} of every seeded table. A shift is the
    differential input that the slicer sees in calibration, zero unless given."""
    results = {}
    for (kind, seed), table in tables.items():
        if seed == NOMINAL:
            continue
        table = np.asarray(table, dtype=float) - (shifts or {}).get((kind, seed), 0.0)
        residual, code, done = trim(table, settings)
        results[(kind, seed)] = {"residual": residual, "code": code, "done": done,
                                 "offset": float(table[MID_CODE])}
    return results


def slicer_figures(tables, settings, shifts=None):
    """Figures of the three slicers together and of each on its own.

    tables maps (kind, seed) to a threshold table; seed NOMINAL is the copy without mismatch,
    which gives the trim step.
    """
    results = trim_results(tables, settings, shifts)
    seeds = sorted({seed for _, seed in results})
    if not seeds:
        raise OffsetError("no seeded slicer table")
    for kind in KINDS:
        missing = [seed for seed in seeds if (kind, seed) not in results]
        if missing:
            raise OffsetError(f"{kind} slicer lacks seeds {missing}")
    figures = {"seeds": len(seeds)}
    for kinds, suffix in [(KINDS, "")] + [((kind,), f"_{kind}") for kind in KINDS]:
        chosen = [results[(kind, seed)] for kind in kinds for seed in seeds]
        figures[f"residual{suffix}_mv"] = 1e3 * worst(item["residual"] for item in chosen)
        figures[f"residual{suffix}_rms_mv"] = 1e3 * rms(item["residual"] for item in chosen)
        figures[f"offset{suffix}_max_mv"] = 1e3 * worst(item["offset"] for item in chosen)
        figures[f"rails{suffix}"] = sum(not item["done"] for item in chosen)
        nominal = [tables[(kind, NOMINAL)] for kind in kinds if (kind, NOMINAL) in tables]
        if len(nominal) != len(kinds):
            raise OffsetError(f"no table without mismatch for {', '.join(kinds)}")
        low, high = GAIN_CODES[kinds[0]]
        figures[f"step{suffix}_mv"] = 1e3 * max(largest_step(table, low, high) for table in nominal)
    return figures, results


# Circuit facts

def instance_parameters(path=DFE):
    """{instance name: 'name=value ...'} of the X lines of rx_dfe, names in lower case."""
    if not Path(path).exists():
        raise OffsetError(f"{path} does not exist")
    try:
        return threshold.instance_parameters(path)
    except threshold.ThresholdError as error:
        raise OffsetError(str(error)) from None


def input_loads(texts, cell, port):
    """Transistors whose gate is the port of the cell, and capacitors on it, as (kind, item):
    a transistor's item holds its drain, source and bulk nets and the rest of its line, a
    capacitor's its value."""
    return cell_loads("\n".join(texts), cell, port)


# Loads of each port, parsed once for all servo decks
@functools.lru_cache(maxsize=64)
def cell_loads(text, cell, port):
    loads, ports, inside = [], None, False
    for line in mismatch.logical_lines(text):
        words = mismatch.split_words(line)
        if words[0] == ".subckt" and words[1] == cell:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0] == ".ends" and inside:
            break
        elif inside and words[0][0] == "n" and len(words) > 5 and words[2] == port:
            loads.append(("device", {"drain": words[1], "source": words[3], "bulk": words[4],
                                     "rest": " ".join(words[5:])}))
        elif inside and words[0][0] == "c" and port in words[1:3]:
            loads.append(("capacitor", {"value": words[3]}))
    if ports is None:
        raise OffsetError(f"subcircuit {cell} is not defined")
    if port not in ports:
        raise OffsetError(f"{cell} has no port {port}")
    if not loads:
        raise OffsetError(f"nothing in {cell} loads {port}")
    return loads


def load_lines(loads, name, net, supply, bias):
    """A next stage's input as its own gates on net. Drain and source sit on their rail where
    the stage has one and on bias (the summer output under a tap gate) where it has none."""
    rails = {"vdd": supply, "vss": "0"}
    lines = []
    for index, (kind, item) in enumerate(loads):
        if kind == "capacitor":
            lines.append(f"Cld{index}_{name} {net} 0 {item['value']}")
            continue
        ends = [rails.get(item[end]) for end in ("drain", "source")]
        tie = next((end for end in ends if end), bias)
        ends = [end or tie for end in ends]
        bulk = rails.get(item["bulk"], "0")
        lines.append(f"Nld{index}_{name} {ends[0]} {net} {ends[1]} {bulk} {item['rest']}")
    return lines


def header_value(header, name):
    match = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([-+.\deE]+)", Path(header).read_text())
    if not match:
        raise OffsetError(f"{Path(header).name} sets no {name}")
    return float(match[1])


def code_pins(code, high="vdd_dac"):
    """Nets that set a 7-bit code on a DAC, code6 first."""
    try:
        return threshold.code_pins(code, high)
    except threshold.ThresholdError as error:
        raise OffsetError(str(error)) from None


def copies():
    return (NOMINAL,) + tuple(SEEDS)


def lane_devices(texts, params):
    """[(lane path, fins)] of the devices that the decks draw, each cell read on its own so
    that the netlist needs only the cells the decks hold. The paths are those of rx_lane,
    so a seed draws the same values as in any deck of the lane."""
    found = []
    blocks = [(SLICER_CELL[kind], SLICER_INSTANCE[kind], SLICER_PATHS[kind]) for kind in KINDS]
    blocks += [("rx_thdac", DAC_INSTANCE[kind], DAC_PATHS[kind]) for kind in DAC_KINDS]
    for cell, instance, prefix in blocks:
        scope = {name: mismatch.spice_number(value) for name, value in
                 (word.split("=", 1) for word in params[instance].lower().split())}
        found += mismatch.devices(cell, texts, scope, prefix)
    for prefix, cell in FRONT_PATHS.items():
        found += mismatch.devices(cell, texts, None, prefix)
    return found


def draws(netlist, params, sigma):
    """{seed: {lane path: V}} over the slicers, their DACs, the CTLE stages and the summers."""
    device_list = lane_devices([Path(netlist).read_text()], params)
    return {seed: mismatch.draw(seed, device_list, sigma) for seed in SEEDS}


def write_alters(path, values, mappings):
    """One include of alter commands for every seeded copy in a deck."""
    lines = ["* Threshold mismatch of this deck's seeded copies"]
    for seed, mapping in mappings:
        lines += mismatch.alter_lines(values[seed], mapping)
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines) - 1


def deck_head(title, header, netlist, newton=False, klu=False):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", "",
             "* Latch nodes float at -40 C and leave no operating point, so every node gets",
             "* 10 Gohm to ground (at most 70 pA)"]
    options = "rshunt=1e10"
    if not newton:
        lines += ["* The first Newton pass fails on the DAC inverters and only costs time, so",
                  "* operating points start with gmin stepping"]
        options += " noopiter"
    if klu:
        lines += ["* KLU orders the matrix of 21 copies in milliseconds, where Sparse 1.3 took 1.5 to 2 s"]
        options += " klu"
    return lines + [f".option {options}", ".param ja=1.2e-15 jp=1.4e-7", ""]


def deck_tail(body):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + body + [
        "echo tuba-run-complete", ".endc", ".end", ""]


def read_point(path, names):
    """{name: V} from the wrdata file of one operating point; a missing file or name and a
    garbled or ragged table fail."""
    path = Path(path)
    if not path.exists():
        raise OffsetError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise OffsetError(f"{path.name} is not one operating point")
    try:
        values = [float(word) for word in rows[1]]
    except ValueError:
        raise OffsetError(f"{path.name} is garbled") from None
    found = dict(zip((name.lower() for name in rows[0]), values))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise OffsetError(f"{path.name} lacks {', '.join(missing[:3])}")
    if not all(math.isfinite(found[name.lower()]) for name in names):
        raise OffsetError(f"{path.name} holds values that are not finite")
    return {name: found[name.lower()] for name in names}


# Front end in calibration

def front_deck(header, netlist, include, data_file):
    """Termination, both CTLE stages and both summers with cal asserted and h1 at code 0,
    one copy without mismatch and one for each seed, pads at zero differential."""
    lines = deck_head("Front end offset and summer common mode in calibration", header, netlist, klu=True)
    lines += ["* Supply, bias and codes", "Vdd vdd 0 {vdd}", f"Ibias 0 ibias {BIAS_CURRENT:g}",
              "Xbias ibias nbias vcm vdd 0 rx_bias", "Vcal cal 0 {vdd}"]
    lines += [f"Vboost{bit} boost{bit} 0 {'{vdd}' if (BOOST >> bit) & 1 else 0}" for bit in range(4)]
    lines.append("")
    for copy in copies():
        lines += [f"* Copy {copy}, pads open as behind the coupling capacitors",
                  f"Xterm_{copy} pad_p_{copy} pad_n_{copy} in_p_{copy} in_n_{copy} vcm 0 rx_term",
                  f"Xctle1_{copy} in_p_{copy} in_n_{copy} mid_p_{copy} mid_n_{copy} "
                  f"boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle",
                  f"Xctle2_{copy} mid_p_{copy} mid_n_{copy} ctle_p_{copy} ctle_n_{copy} "
                  f"boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle",
                  f"Xsume_{copy} ctle_p_{copy} ctle_n_{copy} vdd 0 cal sume_p_{copy} sume_n_{copy} "
                  f"ih1e_{copy} nbias vdd 0 rx_summer",
                  f"Xsumo_{copy} ctle_p_{copy} ctle_n_{copy} vdd 0 cal sumo_p_{copy} sumo_n_{copy} "
                  f"ih1o_{copy} nbias vdd 0 rx_summer",
                  f"Xh1dac_{copy} 0 0 0 0 0 nbias ih1e_{copy} ih1o_{copy} 0 rx_h1dac", ""]
    body = [f".include {include}", "op", f"wrdata {data_file} " + " ".join(front_vectors()),
            "alter vcal dc = 0", "op", f"wrdata {mission_file(data_file)} " + " ".join(front_vectors())]
    return "\n".join(lines + deck_tail(body))


def mission_file(data_file):
    path = Path(data_file)
    return path.with_name(f"{path.stem}_mission{path.suffix}")


def front_vectors():
    return [f"v({net}_{side}_{copy})" for copy in copies()
            for net in ("ctle", "sume", "sumo") for side in ("p", "n")]


def front_mappings():
    return [(seed, {"xctle1.": f"xctle1_{seed}.", "xctle2.": f"xctle2_{seed}.",
                    "xdfe.xsum_even.": f"xsume_{seed}.", "xdfe.xsum_odd.": f"xsumo_{seed}."})
            for seed in SEEDS]


def read_front(path):
    """{copy: ctle, summer_even, summer_odd (differential), common (even summer)} in V with cal
    asserted, and each summer's output offset in mission mode (mission_even, mission_odd),
    where the CTLE's offset reaches it."""
    point = read_point(path, front_vectors())
    mission = read_point(mission_file(path), front_vectors())
    found = {}
    for copy in copies():
        value = {net: (point[f"v({net}_p_{copy})"], point[f"v({net}_n_{copy})"])
                 for net in ("ctle", "sume", "sumo")}
        found[copy] = {"ctle": value["ctle"][0] - value["ctle"][1],
                       "summer_even": value["sume"][0] - value["sume"][1],
                       "summer_odd": value["sumo"][0] - value["sumo"][1],
                       "common": 0.5 * sum(value["sume"]),
                       "mission_even": mission[f"v(sume_p_{copy})"] - mission[f"v(sume_n_{copy})"],
                       "mission_odd": mission[f"v(sumo_p_{copy})"] - mission[f"v(sumo_n_{copy})"]}
    return found


# Threshold DACs at every code

def dac_deck(header, netlist, params, include, vdd, stem, code):
    """Each slicer's DAC and the error slicer's level DAC at one code, one copy without mismatch
    and one for each seed, in one operating point."""
    lines = deck_head(f"Threshold DAC outputs over the seeds at code {code}", header, netlist, newton=True,
                      klu=True)
    lines += ["Vdac vdd_dac 0 {vdd}", ""]
    pins = " ".join(code_pins(code))
    guesses = []
    for kind in DAC_KINDS:
        variant = params[DAC_INSTANCE[kind]]
        lines.append(f"* rx_thdac of the {kind} slicer" if kind in KINDS else "* Level rx_thdac of the error slicer")
        for copy in copies():
            lines.append(f"Xdac_{kind}_{copy} {pins} p_{kind}_{copy} n_{kind}_{copy} 0 vdd_dac 0 "
                         f"rx_thdac {variant}".rstrip())
            guesses.append(inverter_guesses(f"dac_{kind}_{copy}", code, vdd))
        lines.append("")
    lines += ["* Every inverter starts at its rail, which leaves Newton about 5 iterations where gmin",
              "* stepping from zero took 230. The guesses hold for one code, so each code has its own deck."]
    lines += [f".nodeset {guess}" for guess in guesses]
    body = [f".include {include}", "op", f"wrdata {dac_file(stem, code)} " + " ".join(dac_vectors())]
    return "\n".join(lines + deck_tail(body))


def run_dacs(folder, header, netlist, params, include, vdd, stem):
    """One deck for each basis and check code, each writing its own operating point."""
    for code in BASIS_CODES + CHECK_CODES:
        deck = Path(folder) / f"dac_{code}.sp"
        deck.write_text(dac_deck(header, netlist, params, include, vdd, stem, code))
        spice.run(deck, folder)


def dac_vectors():
    return [f"v({side}_{kind}_{copy})" for kind in DAC_KINDS for copy in copies() for side in ("p", "n")]


def dac_file(stem, code):
    stem = Path(stem)
    return stem.with_name(f"{stem.stem}_{code}{stem.suffix}")


def dac_mappings():
    return [(seed, {DAC_PATHS[kind]: f"xdac_{kind}_{seed}."}) for seed in SEEDS for kind in DAC_KINDS]


def superpose(measured, tolerance=SUPERPOSITION_TOLERANCE["difference"]):
    """Every code from the basis codes; measured maps a code to a DAC output."""
    try:
        return threshold.superpose(measured, tolerance, CHECK_CODES)
    except threshold.ThresholdError as error:
        raise OffsetError(str(error)) from None


def read_dacs(stem):
    """{(kind, copy): {"p": th_p, "n": th_n, "difference": th_p - th_n}} at every code, V, of
    each trim DAC and of the level DAC (kind "level")."""
    points = {code: read_point(dac_file(stem, code), dac_vectors()) for code in BASIS_CODES + CHECK_CODES}
    tables = {}
    for kind in DAC_KINDS:
        for copy in copies():
            sides = {}
            for side in ("p", "n"):
                measured = {code: point[f"v({side}_{kind}_{copy})"] for code, point in points.items()}
                sides[side] = superpose(measured, SUPERPOSITION_TOLERANCE["side"])
            sides["difference"] = superpose({code: point[f"v(p_{kind}_{copy})"] - point[f"v(n_{kind}_{copy})"]
                                             for code, point in points.items()})
            tables[(kind, copy)] = sides
    return tables


# Input-referred threshold by binary search

class Probe:
    """One slicer copy at one trim code and, for the error slicer, one level code, its input
    walked by a binary search that starts at start and whose first step is span / 2."""

    def __init__(self, kind, copy, code, common, start, span, level=MID_CODE):
        if kind not in KINDS:
            raise OffsetError(f"unknown slicer {kind}")
        code_pins(code)
        code_pins(level)
        if kind != "err" and level != MID_CODE:
            raise OffsetError(f"the {kind} slicer has no level pair")
        self.kind, self.copy, self.code, self.level = kind, copy, code, level
        self.common, self.start, self.span = common, start, span
        self.inputs = self.decisions = None
        self.low = self.high = self.threshold = None

    @property
    def name(self):
        suffix = f"_{self.level}" if self.level != MID_CODE else ""
        return f"{self.kind}_{self.copy}_{self.code}{suffix}"


def prior(kind, difference, common, dac_common, code=None):
    base, slope = GAIN[kind]
    saturation = threshold.SATURATION.get(code, 1.0) if kind == "level" else 1.0
    return base * math.exp(-slope * (common - dac_common)) * saturation * difference


def plan(dacs, common):
    """Every seeded slicer at code 64, the copies without mismatch at the gain codes, and the
    error slicer without mismatch at code 64 and at the level codes."""
    def dac_common(kind, copy):
        table = dacs[(kind, copy)]
        return 0.5 * (table["p"][MID_CODE] + table["n"][MID_CODE])

    def probe(kind, copy, code):
        start = prior(kind, dacs[(kind, copy)]["difference"][code], common, dac_common(kind, copy))
        return Probe(kind, copy, code, common, start, REACH[kind])

    def level_probe(code):
        start = prior("level", dacs[("level", NOMINAL)]["difference"][code], common,
                      dac_common("level", NOMINAL), code)
        return Probe("err", NOMINAL, MID_CODE, common, start, REACH["err"] + 2 * LEVEL_SPREAD * abs(start),
                     level=code)

    probes = [probe(kind, NOMINAL, code) for code_index in range(2) for kind in KINDS
              for code in [GAIN_CODES[kind][code_index]]]
    probes += [probe("err", NOMINAL, MID_CODE)] + [level_probe(code) for code in LEVEL_CODES + LEVEL_CODES_LOW]
    return probes + [probe(kind, seed, MID_CODE) for seed in SEEDS for kind in KINDS]


def window_starts(kind, steps):
    """Bench times of the decisions that the search uses, one a clock period from the first."""
    delay = UI if CLOCK[kind] == "cko" else 0.0
    return CLOCK_DELAY + delay + WINDOW_START + np.arange(steps) * CLOCK_PERIOD


def sets_of(probes):
    """Probes in threes on clock buffers as rx_dfe loads one: even and error slicers on cke,
    the odd slicer on cko."""
    queues = {kind: [probe for probe in probes if probe.kind == kind] for kind in KINDS}
    sets = []
    while any(queues.values()):
        sets.append([queues[kind].pop(0) for kind in KINDS if queues[kind]])
    return sets


def dac_lines(name, kind, code, params, net):
    """A transistor rx_thdac of the kind's variant, its code set by DC levels on its pins."""
    pins = " ".join(code_pins(code))
    return [f"X{name} {pins} {net}_p {net}_n 0 vdd_dac 0 rx_thdac {params[DAC_INSTANCE[kind]]}".rstrip()]


def inverter_guesses(name, code, vdd):
    """Operating-point guesses of a DAC's code inverters at a static code, each at its rail."""
    code_pins(code)
    bits = [(code >> bit) & 1 for bit in range(7)]
    return " ".join(f"v(x{name}.code{bit}_b)={(1 - level) * vdd:.4g} v(x{name}.code{bit}_d)={level * vdd:.4g}"
                    for bit, level in enumerate(bits))


def dac_guesses(name, kind, copy, code, dacs, vdd, net):
    """Operating-point guesses of a DAC at a static code: its inverters at their rails and its
    outputs where the DAC deck put that copy."""
    table = dacs[(kind, copy)]
    return (inverter_guesses(name, code, vdd)
            + f" v({net}_p)={table['p'][code]:.6g} v({net}_n)={table['n'][code]:.6g}")


def servo_deck(header, netlist, texts, params, probes, steps, include, data_file, dacs=None):
    """Slicers on their transistor DACs, with their decisions' next stages, each input walked
    by a binary search under a running clock, every seeded copy side by side. The DAC deck's
    tables, when given, start the operating point at each DAC's outputs."""
    lines = deck_head("Slicer thresholds over the seeds by binary search", header, netlist, newton=True)
    common = probes[0].common
    lines += ["* Supplies, and the other summer's output that the tap gates hang from",
              "Vslc vdd_slc 0 {vdd}", "Vckbuf vdd_ckbuf 0 {vdd}", "Vnext vdd_next 0 {vdd}",
              "Vdac vdd_dac 0 {vdd}", f"Vtap tap 0 {common:.6g}", "",
              "* Bench clocks at 6 GHz through 50 ohm. ck_n is held low until ck_p is high, so",
              "* that the operating point finds every slicer in reset: a latch evaluating there",
              "* can sit on its balanced point and take hundreds of tiny steps to leave it. ck_n is",
              "* taken from ck_p, because edges a few fs apart each restart the time step.",
              f"Vck_p cks_p 0 PULSE(0 {{vdd}} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
              f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.4e} {CLOCK_PERIOD:.4e})",
              f"Vck_hold ck_hold 0 PWL(0 0 {CLOCK_DELAY + CLOCK_EDGE + 5e-12:.4e} 0 "
              f"{CLOCK_DELAY + CLOCK_EDGE + 15e-12:.4e} 1)",
              "Bck_n cks_n 0 V = ({vdd} - v(cks_p)) * v(ck_hold)", ""]

    # Search step of each clock, halved each period
    lines.append("* Search steps and the windows in which the inputs move")
    for clock, delay in (("cke", 0.0), ("cko", UI)):
        begin = CLOCK_DELAY + delay + WINDOW_START
        points = []
        for index in range(steps):
            edge = max(begin - WINDOW_START / 2 + index * CLOCK_PERIOD, 0.0)
            size = f"{2.0 ** -(index + 1):.6g}"
            points += [f"{edge:.4e} {size}", f"{edge + CLOCK_PERIOD - 1e-12:.4e} {size}"]
        lines += [f"Vstep_{clock} step_{clock} 0 PWL(" + " ".join(points) + ")",
                  f"Vwin_{clock} win_{clock} 0 PULSE(0 1 {begin:.4e} {WINDOW_EDGE:.4e} "
                  f"{WINDOW_EDGE:.4e} {WINDOW_WIDTH:.4e} {CLOCK_PERIOD:.4e})"]
    lines.append("")

    loads = {kind: [(input_loads(texts, cell, port), output) for cell, port, output in DECISION_LOADS[kind]]
             for kind in KINDS}
    vdd = header_value(header, "vdd")
    saves, starts, guesses = [], [], []
    for number, chosen in enumerate(sets_of(probes)):
        lines += [f"* Clock buffer {number}",
                  f"Rck_p{number} cks_p ck_p{number} 50", f"Rck_n{number} cks_n ck_n{number} 50",
                  f"Xckbuf{number} ck_p{number} ck_n{number} cke{number} cko{number} ckdiv{number} "
                  "vdd_ckbuf 0 rx_ckbuf"]
        saves += [f"v(cke{number})", f"v(cko{number})"]
        guesses.append(f"v(cke{number})=0 v(cko{number})=0 v(xckbuf{number}.ckpb)={vdd:.6g} "
                       f"v(xckbuf{number}.cknb)={vdd:.6g}")
        for probe in chosen:
            name, clock = probe.name, f"{CLOCK[probe.kind]}{number}"
            step, window = f"step_{CLOCK[probe.kind]}", f"win_{CLOCK[probe.kind]}"
            lines.append(f"* {probe.kind} slicer, copy {probe.copy}, code {probe.code}"
                         + (f", level {probe.level}" if probe.kind == "err" else ""))
            lines += dac_lines(f"thdac_{name}", probe.kind, probe.code, params, f"th_{name}")
            pairs = f"th_{name}_p th_{name}_n"
            if dacs:
                guesses.append(dac_guesses(f"thdac_{name}", probe.kind, probe.copy, probe.code, dacs, vdd,
                                           f"th_{name}"))
            if probe.kind == "err":
                lines += dac_lines(f"lvdac_{name}", "level", probe.level, params, f"lv_{name}")
                pairs += f" lv_{name}_p lv_{name}_n"
                if dacs:
                    guesses.append(dac_guesses(f"lvdac_{name}", "level", probe.copy, probe.level, dacs, vdd,
                                               f"lv_{name}"))
            lines += [f"Xslc_{name} in_p_{name} in_n_{name} {pairs} {clock} q_p_{name} q_n_{name} vdd_slc 0 "
                      f"{SLICER_CELL[probe.kind]} {params[SLICER_INSTANCE[probe.kind]]}".rstrip(),
                      f"Rin_p_{name} src_p_{name} in_p_{name} {{600*rscale}}",
                      f"Rin_n_{name} src_n_{name} in_n_{name} {{600*rscale}}",
                      f"Cacc_{name} acc_{name} 0 1",
                      f"Bacc_{name} 0 acc_{name} I = {probe.span:.6g} * v({step}) * v({window}) "
                      f"/ {WINDOW_AREA:.4e} * (v(q_p_{name}) > {{vdd / 2}} ? -1 : 1)",
                      f"Bin_p_{name} src_p_{name} 0 V = {probe.common:.6g} + ({probe.start:.6g} + v(acc_{name})) / 2",
                      f"Bin_n_{name} src_n_{name} 0 V = {probe.common:.6g} - ({probe.start:.6g} + v(acc_{name})) / 2"]
            for index, (stage, output) in enumerate(loads[probe.kind]):
                lines += load_lines(stage, f"{name}_{index}", f"{output}_{name}", "vdd_next", "tap")
            saves += [f"v(acc_{name})", f"v(q_p_{name})"]
            starts.append(f"v(q_p_{name})={vdd:.6g} v(q_n_{name})=0")
            guesses.append(" ".join(f"v(xslc_{name}.{net})={level * vdd:.4g}" for net, level in RESET_STATE.items()))
        lines.append("")
    lines += ["* Each SR latch starts in a state, because its balanced point takes hundreds of",
              "* tiny time steps to leave. Slicers, clock buffers and DACs start from their reset",
              "* state and their DC outputs, which saves the operating point its gmin stepping."]
    lines += [f".ic {start}" for start in starts] + [f".nodeset {guess}" for guess in guesses]
    stop = window_starts("odd", steps)[-1] + 5e-12
    lines += [f".tran 1p {stop:.4e} 0 {MAX_STEP:.4g}", ".save " + " ".join(saves)]
    body = [f".include {include}", "run", f"wrdata {data_file} " + " ".join(saves)]
    return "\n".join(lines + deck_tail(body))


def servo_mappings(probes):
    """Each seeded copy takes the draw of the lane's slicer and DACs that it stands for."""
    mappings = []
    for probe in probes:
        if probe.copy == NOMINAL:
            continue
        mapping = {SLICER_PATHS[probe.kind]: f"xslc_{probe.name}.",
                   DAC_PATHS[probe.kind]: f"xthdac_{probe.name}."}
        if probe.kind == "err":
            mapping[DAC_PATHS["level"]] = f"xlvdac_{probe.name}."
        mappings.append((probe.copy, mapping))
    return mappings


def read_servo(path, probes, vdd, steps):
    """Each probe's inputs and decisions, and its bracket: the highest input decided low and
    the lowest decided high. A probe whose decisions never change gets no threshold."""
    count = len(sets_of(probes))
    names = [f"v({clock}{number})" for number in range(count) for clock in ("cke", "cko")]
    names += [f"v(acc_{probe.name})" for probe in probes] + [f"v(q_p_{probe.name})" for probe in probes]
    data = measure.read_wrdata(path, names)
    time = data["time"]
    for number in range(count):
        for clock in ("cke", "cko"):
            rises = measure.crossings(time, data[f"v({clock}{number})"], vdd / 2, "rise").size
            if rises < steps:
                raise OffsetError(f"{clock}{number} rose {rises} times for {steps} search steps")
    for probe in probes:
        starts = window_starts(probe.kind, steps)
        if starts[-1] > time[-1]:
            raise OffsetError(f"{Path(path).name} stops before the last decision")
        probe.inputs = probe.start + np.interp(starts - 1e-12, time, data[f"v(acc_{probe.name})"])
        levels = np.interp(starts, time, data[f"v(q_p_{probe.name})"])
        if np.any((levels > 0.25 * vdd) & (levels < 0.75 * vdd)):
            raise OffsetError(f"{probe.name} has a decision between the logic levels")
        probe.decisions = levels > vdd / 2
        probe.low = probe.high = probe.threshold = None
        if probe.decisions.all() or not probe.decisions.any():
            continue
        probe.low = probe.inputs[~probe.decisions].max()
        probe.high = probe.inputs[probe.decisions].min()
        probe.threshold = 0.5 * (probe.low + probe.high)
    return probes


def run_servo(folder, header, netlist, values, probes, steps, name, dacs=None):
    folder = Path(folder).resolve()
    include = folder / f"{name}_mismatch.inc"
    write_alters(include, values, servo_mappings(probes))
    deck = folder / f"{name}.sp"
    data_file = folder / f"{name}.txt"
    texts = [Path(netlist).read_text()]
    deck.write_text(servo_deck(header, netlist, texts, instance_parameters(), probes, steps, include, data_file,
                               dacs))
    spice.run(deck, folder)
    return read_servo(data_file, probes, header_value(header, "vdd"), steps)


def measure_probes(folder, header, netlist, values, probes, dacs=None):
    """Run the search in decks of a few clock buffers each; a probe that ends outside its
    reach is searched again, four times wider."""
    for index in range(0, len(probes), DECK_PROBES):
        run_servo(folder, header, netlist, values, probes[index:index + DECK_PROBES],
                  SEARCH_STEPS, f"servo{index // DECK_PROBES}", dacs)
    missed = [probe for probe in probes if probe.threshold is None]
    if not missed:
        return probes
    print(f"offset: {len(missed)} probes ended outside their reach, searching again", flush=True)
    for probe in missed:
        edge = probe.inputs[-1]
        probe.start = edge + np.sign(edge - probe.start) * probe.span
        probe.span *= 4
    for index in range(0, len(missed), DECK_PROBES):
        run_servo(folder, header, netlist, values, missed[index:index + DECK_PROBES],
                  RETRY_STEPS, f"retry{index // DECK_PROBES}", dacs)
    lost = [probe.name for probe in missed if probe.threshold is None]
    if lost:
        raise OffsetError(f"no threshold for {', '.join(lost)}")
    return probes


def level_curve(dac, probes):
    """Gain and scale of the error slicer's threshold shift against its level DAC's difference,
    one pair for the codes above 64 and one for those below, from the copy without mismatch at
    trim code 64 and level codes 64, LEVEL_CODES and LEVEL_CODES_LOW."""
    found = {probe.level: probe.threshold for probe in probes
             if probe.kind == "err" and probe.copy == NOMINAL and probe.code == MID_CODE}
    missing = [code for code in (MID_CODE,) + tuple(LEVEL_CODES) + tuple(LEVEL_CODES_LOW) if found.get(code) is None]
    if missing:
        raise OffsetError(f"the error slicer without mismatch lacks level codes {missing}")
    curves = []
    for codes in (LEVEL_CODES, LEVEL_CODES_LOW):
        zero = found[MID_CODE]
        points = [(dac[code], found[code]) for code in codes]
        try:
            for _ in range(4):
                gain, scale = threshold.saturating_fit(*[(d, level - zero) for d, level in points],
                                                       threshold.LEVEL_KNEE)
                zero = found[MID_CODE] - threshold.saturating(dac[MID_CODE], gain, scale, threshold.LEVEL_KNEE)
        except threshold.ThresholdError as error:
            raise OffsetError(str(error)) from None
        curves.append((gain, scale))
    return curves


def level_table(dac, curves):
    """Threshold shift at every level code, zero at code 64, each side on its own curve."""
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (CODES,):
        raise OffsetError("a DAC table holds 128 values")
    knee = threshold.LEVEL_KNEE
    sides = [threshold.saturating(dac, gain, scale, knee) - threshold.saturating(dac[MID_CODE], gain, scale, knee)
             for gain, scale in curves]
    return np.where(np.arange(CODES) >= MID_CODE, sides[0], sides[1])


def threshold_tables(dacs, probes):
    """{(kind, copy): input-referred threshold at every code}, {kind: gain} and
    {copy: level shift at every level code}. The copy without mismatch gives the gain between
    its two codes and the level curve, and each seed's tables run through its threshold at
    code 64 with that gain over its own DACs."""
    found = {(probe.kind, probe.copy, probe.code): probe.threshold for probe in probes
             if probe.level == MID_CODE}
    tables, gains = {}, {}
    for kind in KINDS:
        low, high = GAIN_CODES[kind]
        dac = dacs[(kind, NOMINAL)]["difference"]
        points = [(code, found.get((kind, NOMINAL, code))) for code in (low, high)]
        if any(value is None for _, value in points):
            raise OffsetError(f"the {kind} slicer without mismatch lacks a gain code")
        gains[kind] = gain_of(dac, *points)
        tables[(kind, NOMINAL)] = points[0][1] + gains[kind] * (dac - dac[low])
        for seed in SEEDS:
            value = found.get((kind, seed, MID_CODE))
            if value is None:
                raise OffsetError(f"the {kind} slicer of seed {seed} has no threshold")
            tables[(kind, seed)] = seeded_table(dacs[(kind, seed)]["difference"], value, gains[kind])
    curves = level_curve(dacs[("level", NOMINAL)]["difference"], probes)
    levels = {copy: level_table(dacs[("level", copy)]["difference"], curves) for copy in copies()}
    gains["level"] = curves[0][0]
    return tables, gains, levels


# Front-end figures

def front_figures(front):
    """CTLE offset at the summer input and the summers' own offset in calibration, V."""
    ctle = [front[seed]["ctle"] for seed in SEEDS]
    summers = [front[seed][name] for seed in SEEDS for name in ("summer_even", "summer_odd")]
    return {"ctle_offset_3sigma_mv": 3e3 * rms(ctle), "ctle_offset_max_mv": 1e3 * worst(ctle),
            "summer_offset_max_mv": 1e3 * worst(summers)}


def summer_shifts(front):
    """Differential input of each slicer in calibration, its summer's own offset; the error
    slicer sits on the even summer."""
    return {(kind, seed): front[seed][f"summer_{'even' if kind == 'err' else kind}"]
            for kind in KINDS for seed in SEEDS}


# Path offset in mission mode, after rx_ctrl's centring

def level_crossing(table, target):
    """Crossing of a level or trim search in half codes, as rx_ctrl_offset reads it without
    noise: a quarter code above the highest code whose threshold lies below the target, so half
    way to the next one. None when the target lies beyond either end."""
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise OffsetError("a level table holds 128 finite values")
    below = np.flatnonzero(table < target)
    if below.size == 0 or below[-1] == CODES - 1:
        return None
    return 2 * int(below[-1]) + 1


def trim_move(ones, zeros, ratio, fine=0):
    """Trim step of one pass: the midpoint of the two levels in quarter level codes from code
    64, times the ratio in sixteenths, plus the trim searches' midpoint (fine, the sum of both
    readings in half trim codes less four times the error trim), rounded to a trim code."""
    midpoint = ones + zeros - 4 * MID_CODE
    return (midpoint * ratio + 16 * fine + 32) >> 6


def held_code(table, target, crossing, dither, upper=False):
    """Level code that a trim-search pass holds: the code just below the crossing, or above it
    when upper, each one lower or higher where a search ending half a code low (dither -1) or
    high (+1) leaves its pair one code lower or higher."""
    below = crossing // 2
    fraction = (target - table[below]) / (table[below + 1] - table[below])
    if dither < 0 and fraction < 0.5:
        below -= 1
    elif dither > 0 and fraction >= 0.5:
        below += 1
    return below + int(upper)


def side_dithers(fine):
    """Ways one side's search can end beside its noiseless crossing: a half level code, or on a
    trim-search pass the held level code and the trim's half code."""
    return list(itertools.product(HELD_DITHER, DITHER)) if fine else list(DITHER)


def centring_pass(trims, thresholds, error_level, mission, ratio, fine, ones, shift):
    """Trims after one pass. shift holds the ones' and the zeros' dither, each a half-code
    count, or on a trim-search pass a (level code, half trim code) pair."""
    error = np.asarray(thresholds["err"], dtype=float)
    level = np.asarray(error_level, dtype=float)
    readings, trim_sum = [], 0
    for sign, dither in zip((1, -1), shift):
        target = sign * ones + mission["even"]
        crossing = level_crossing(error[trims["err"]] + level, target)
        if crossing is None:
            raise OffsetError(f"the error slicer's level cannot reach {sign * ones * 1e3:+.0f} mV")
        if not fine:
            readings.append(crossing + dither)
            continue

        # Hold the code on the side of the crossing that moves the error trim towards mid-scale,
        # and search that trim
        upper = trims["err"] >= MID_CODE
        held = min(max(held_code(error[trims["err"]] + level, target, crossing, dither[0], upper), 0), CODES - 1)
        reading = level_crossing(error + level[held], target)
        if reading is None:
            raise OffsetError(f"the error slicer's trim cannot reach {sign * ones * 1e3:+.0f} mV "
                              f"at level code {held}")
        readings.append(2 * held)
        trim_sum += reading + dither[1] - 2 * trims["err"]
    move = trim_move(readings[0], readings[1], ratio, trim_sum)
    return {kind: min(max(code + move, 0), CODES - 1) for kind, code in trims.items()}


def centre(trims, thresholds, error_level, mission, ratio, passes, ones=ONES_LEVEL, dither=None, fine=0):
    """Trims after the centring passes, and the data slicers' decision offsets in mission mode.

    trims: {kind: code} after calibration. thresholds: {kind: table against the trim code}.
    error_level: the error slicer's level shift against the level code. mission: {even, odd}
    summer output offset in mission mode. fine: 1 when the last pass reads each level on the
    error slicer's trim. dither: per pass, the ones' and the zeros' shifts as centring_pass
    takes them.
    """
    trims = dict(trims)
    if sorted(trims) != sorted(KINDS) or sorted(thresholds) != sorted(KINDS):
        raise OffsetError("centring needs the trims and tables of all three slicers")
    for index in range(passes):
        searched = bool(fine) and index == passes - 1
        shift = dither[index] if dither else ((0, 0), (0, 0)) if searched else (0, 0)
        trims = centring_pass(trims, thresholds, error_level, mission, ratio, searched, ones, shift)
    return trims, mission_offsets(trims, thresholds, mission)


def mission_offsets(trims, thresholds, mission):
    return {kind: float(np.asarray(thresholds[kind], dtype=float)[trims[kind]] - mission[kind])
            for kind in DATA_KINDS}


def path_offsets(tables, levels, front, lane_results, centring, ones=ONES_LEVEL):
    """{seed: calibrated, centred and worst dithered decision offsets of each data slicer} in
    mission mode, input-referred at the summer output. The dithered passes are followed as the
    set of trims that they can reach, which gives the same worst case as every combination."""
    ratio, passes, fine = centring["ratio"], centring["passes"], centring["fine"]
    found = {}
    for seed in SEEDS:
        trims = {kind: lane_results[(kind, seed)]["code"] for kind in KINDS}
        thresholds = {kind: tables[(kind, seed)] for kind in KINDS}
        mission = {kind: front[seed][f"mission_{kind}"] for kind in DATA_KINDS}
        calibrated = mission_offsets(trims, thresholds, mission)
        centred, offsets = centre(trims, thresholds, levels[seed], mission, ratio, passes, ones, fine=fine)
        reached = {tuple(trims[kind] for kind in KINDS)}
        for index in range(passes):
            searched = bool(fine) and index == passes - 1
            sides = side_dithers(searched)
            reached = {tuple(centring_pass(dict(zip(KINDS, state)), thresholds, levels[seed], mission, ratio,
                                           searched, ones, shift)[kind] for kind in KINDS)
                       for state in reached for shift in itertools.product(sides, sides)}
        worst_case = {kind: 0.0 for kind in DATA_KINDS}
        for state in sorted(reached):
            shifted = mission_offsets(dict(zip(KINDS, state)), thresholds, mission)
            for kind in DATA_KINDS:
                if abs(shifted[kind]) > abs(worst_case[kind]):
                    worst_case[kind] = shifted[kind]
        found[seed] = {"calibrated": calibrated, "centred": offsets, "worst": worst_case, "trims": centred}
    return found


def path_figures(found):
    """Worst magnitudes over seeds and both data slicers, mV."""
    if not found:
        raise OffsetError("no seed for the path offset")
    return {f"path_offset{suffix}_mv": 1e3 * worst(found[seed][key][kind] for seed in found for kind in DATA_KINDS)
            for key, suffix in (("worst", ""), ("centred", "_centred"), ("calibrated", "_calibrated"))}


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    parser = argparse.ArgumentParser(description="slicer offset after rx_ctrl's trim search")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()

    start = cpu_seconds()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / "runs" / "offset" / args.corner).resolve()
    print(f"offset: {args.corner}, {folder}", flush=True)
    try:
        header, netlist = spice.setup(folder, args.corner)
        vdd = header_value(header, "vdd")
        sigma = mismatch.sigma_from_header(header)
        settings = rtl_settings()
        params = instance_parameters()
        values = draws(netlist, params, sigma)

        # Front end and summer common mode in calibration
        print("offset: front end operating point", flush=True)
        include = folder / "front_mismatch.inc"
        write_alters(include, values, front_mappings())
        deck = folder / "front.sp"
        deck.write_text(front_deck(header, netlist, include, folder / "front.txt"))
        spice.run(deck, folder)
        front = read_front(folder / "front.txt")
        common = front[NOMINAL]["common"]

        # DAC outputs at every code
        print("offset: threshold and level DAC operating points", flush=True)
        include = folder / "dac_mismatch.inc"
        write_alters(include, values, dac_mappings())
        run_dacs(folder, header, netlist, params, include, vdd, folder / "dac.txt")
        dacs = read_dacs(folder / "dac.txt")

        # Thresholds on the transistor DACs, and the searches replayed on them
        print(f"offset: slicer thresholds at {common:.4f} V", flush=True)
        probes = measure_probes(folder, header, netlist, values, plan(dacs, common), dacs)
        tables, gains, levels = threshold_tables(dacs, probes)
        figures, results = slicer_figures(tables, settings)
        lane, lane_results = slicer_figures(tables, settings, summer_shifts(front))

        # Centring in mission mode
        centring = centring_settings()
        print(f"offset: centring with ratio {centring['ratio'] / 2 ** FRACTION_BITS:g}, "
              f"{centring['passes']} passes, {'the last on the error trim' if centring['fine'] else 'no trim search'} "
              f"({centring['source']}), ones at {ONES_LEVEL * 1e3:.0f} mV", flush=True)
        paths = path_offsets(tables, levels, front, lane_results, centring)
    except (spice.SimulationError, measure.MeasurementError, mismatch.MismatchError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for kind, seed in sorted(results, key=lambda key: (KINDS.index(key[0]), key[1])):
        item = results[(kind, seed)]
        print(f"offset: {kind} seed {seed:2d} offset {item['offset'] * 1e3:+7.2f} mV, code {item['code']:3d}, "
              f"residual {item['residual'] * 1e3:+6.2f} mV{'' if item['done'] else ', on a rail'}")
    for seed in SEEDS:
        item = paths[seed]
        print(f"offset: seed {seed:2d} mission offset even {item['calibrated']['even'] * 1e3:+7.2f} mV, "
              f"odd {item['calibrated']['odd'] * 1e3:+7.2f} mV after calibration; centred "
              f"{item['centred']['even'] * 1e3:+6.2f} and {item['centred']['odd'] * 1e3:+6.2f} mV, "
              f"with the level's dither {item['worst']['even'] * 1e3:+6.2f} and {item['worst']['odd'] * 1e3:+6.2f} mV")
    printed = dict(figures)
    printed.update(path_figures(paths))
    printed.update(front_figures(front))
    printed["offset_with_summer_max_mv"] = lane["offset_max_mv"]
    printed["residual_with_summer_mv"] = lane["residual_mv"]
    printed["rails_with_summer"] = lane["rails"]
    printed["common_mode_v"] = common
    for kind in DAC_KINDS:
        printed[f"gain_{kind}"] = gains[kind]
    printed["level_step_mv"] = 1e3 * float(np.mean(np.diff(levels[NOMINAL][MID_CODE - 4:MID_CODE + 5])))
    printed["centring_ratio"] = centring["ratio"] / 2 ** FRACTION_BITS
    printed["centring_passes"] = centring["passes"]
    printed["centring_trim_search"] = centring["fine"]
    printed["ones_level_mv"] = ONES_LEVEL * 1e3
    printed["cpu_s"] = cpu_seconds() - start
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
