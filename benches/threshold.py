#!/usr/bin/env python3
"""Slicer threshold tables"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import measure, spice  # noqa: E402

UI = 1 / 12e9
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 15e-12
CLOCK_DELAY = 40e-12

# Time step ceiling of the searches, two steps or more across every clock edge
MAX_STEP = 2e-12
CODES = 128
MID_CODE = 64
DFE = ROOT / "circuits" / "rx_dfe.sp"
KINDS = ("even", "odd", "err")

SLICER_INSTANCE = {"even": "xslc_even", "odd": "xslc_odd", "err": "xslc_err"}
SLICER_CELL = {"even": "rx_slicer", "odd": "rx_slicer", "err": "rx_slicer_lv"}
CLOCK = {"even": "cke", "odd": "cko", "err": "cke"}

# Each slicer's trim DAC, and the error slicer's level DAC under the name "level"
DAC_INSTANCE = {"even": "xthdac_even", "odd": "xthdac_odd", "err": "xthdac_err", "level": "xlvdac_err"}
DAC_KINDS = KINDS + ("level",)

# Each input moves once a clock period, in the low half after its decision has settled, along
# a sine-squared bump of this width
WINDOW_START = 110e-12
WINDOW_WIDTH = 40e-12
WINDOW_AREA = WINDOW_WIDTH / 2

# The ladders are linear, so the codes with one bit set give every other code by
# superposition, and two more codes check it
BASIS_CODES = [0] + [1 << bit for bit in range(7)]
CHECK_CODES = [63, 127]
SUPERPOSITION_TOLERANCE = 20e-6

# Every trim is measured where it lives and the error slicer's level where the data levels
# live, the level at trim code 64 and every trim at level code 64. Each search starts from
# where this design puts the threshold: a gain (threshold over DAC differential) that falls
# exponentially as the input common mode rises above the DAC's, less at the upper level code,
# where the level pair saturates. A search that misses costs one wider search.
DATA_CODE = 84
LEVEL_CODES = (80, 116)
GAIN = {"even": (0.55, 5.5), "odd": (0.55, 5.5), "err": (0.55, 5.5), "level": (2.6, 7.0)}
SATURATION = {80: 1.0, 116: 0.72, 48: 1.0, 12: 0.72}
GAIN_SPREAD = {"even": 0.25, "odd": 0.25, "err": 0.3, "level": 0.3}
SEARCH_STEPS = 7
RETRY_STEPS = 9

# Probes in one deck. Every latch's events set the time step of its whole deck, so smaller
# decks cost less a probe
DECK_PROBES = 6

# The level pair bends away from its gain sooner than a tanh: at tt_25c a tanh through level
# codes 80 and 116 read code 72 4 % low, this knee within 0.5 mV at both common-mode ends
LEVEL_KNEE = 1.5

# Each slicer's own offset under mismatch widens every search, and a probe at code 64 at the
# calibration common mode measures it; the error slicer's level pair gives it about twice the
# data slicers' 10 mV sigma
OFFSET_SPAN = {"even": 0.04, "odd": 0.04, "err": 0.08}


class ThresholdError(RuntimeError):
    pass


# Circuit facts

def instance_parameters(path=DFE):
    """{instance name: 'name=value ...'} of the X lines of rx_dfe, names in lower case."""
    path = Path(path)
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        code = line.split("$")[0].strip()
        if code[:1].lower() != "x":
            continue
        words = code.split()
        found[words[0].lower()] = " ".join(word for word in words[1:] if "=" in word)
    for name in list(SLICER_INSTANCE.values()) + list(DAC_INSTANCE.values()):
        if name not in found:
            raise ThresholdError(f"{name} is missing from {path.name}")
    return found


def code_pins(code, high="vdd_dac"):
    """Nets that set a 7-bit code on a DAC, code6 first."""
    if not 0 <= code < CODES:
        raise ThresholdError(f"threshold code {code} is out of range")
    return [high if (code >> bit) & 1 else "0" for bit in range(6, -1, -1)]


def corner_vdd(header):
    match = re.search(r"(?mi)^\.param\s+vdd\s*=\s*([-+.\deE]+)", Path(header).read_text())
    if not match:
        raise ThresholdError(f"{header} sets no vdd")
    return float(match[1])


# DAC output at every code

def dac_deck(header, netlist, variants, data_file):
    """One copy of each DAC variant at each basis and check code, in one operating point."""
    lines = ["* Threshold DAC outputs", f".include {header}", f".include {netlist}", "",
             "* The first Newton pass does not converge on these inverters and only costs",
             "* time, so the operating point starts with gmin stepping",
             ".option rshunt=1e10 noopiter", "", "Vdac vdd_dac 0 {vdd}", ""]
    names = []
    for index, variant in enumerate(variants):
        lines.append(f"* rx_thdac {variant}")
        for code in BASIS_CODES + CHECK_CODES:
            name = f"v{index}c{code}"
            lines.append(f"X{name} {' '.join(code_pins(code))} p_{name} n_{name} 0 vdd_dac 0 "
                         f"rx_thdac {variant}")
            names.append((index, code, name))
        lines.append("")
    lines += [".control", "op", f"echo variant code difference common > {data_file}"]
    for index, code, name in names:
        lines += [f"let difference = v(p_{name}) - v(n_{name})",
                  f"let common = (v(p_{name}) + v(n_{name})) / 2",
                  f"echo {index} {code} $&difference $&common >> {data_file}"]
    lines += ["echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def superpose(measured, tolerance=SUPERPOSITION_TOLERANCE, checks=CHECK_CODES):
    """Every code from the basis codes; measured maps a code to a DAC output, and the codes
    in checks must agree within tolerance."""
    missing = [code for code in BASIS_CODES + list(checks) if code not in measured]
    if missing:
        raise ThresholdError(f"DAC outputs lack codes {missing}")
    codes = np.arange(CODES)
    table = np.full(CODES, float(measured[0]))
    for bit in range(7):
        table += ((codes >> bit) & 1) * (measured[1 << bit] - measured[0])
    for code in checks:
        if abs(table[code] - measured[code]) > tolerance:
            raise ThresholdError(f"DAC code {code} reads {measured[code] * 1e3:.4f} mV against "
                                 f"{table[code] * 1e3:.4f} mV by superposition")
    return table


def dac_tables(folder, header, netlist, params, kinds=DAC_KINDS, draw=None):
    """th_p - th_n of each slicer's trim DAC at every code, and of the error slicer's level
    DAC under "level", volts, and the DAC's output common mode at code 64 under the key
    "common". With a draw each DAC gets copies of its own, carrying the mismatch of the
    lane's DAC that it stands for."""
    folder = Path(folder).resolve()
    if draw is None:
        variants = sorted({params[DAC_INSTANCE[kind]] for kind in kinds})
        owner = {kind: variants.index(params[DAC_INSTANCE[kind]]) for kind in kinds}
    else:
        variants = [params[DAC_INSTANCE[kind]] for kind in kinds]
        owner = {kind: index for index, kind in enumerate(kinds)}
    data_file = folder / "dac.txt"
    deck = folder / "dac.sp"
    text = dac_deck(header, netlist, variants, data_file)
    if draw is not None:
        mapping = [(f"xdfe.{DAC_INSTANCE[kind]}.", f"xv{owner[kind]}c{code}.")
                   for kind in kinds for code in BASIS_CODES + CHECK_CODES]
        text = draw.apply("dac", text, mapping)
    deck.write_text(text)
    spice.run(deck, folder)
    data = measure.read_wrdata(data_file, ["variant", "code", "difference", "common"])
    tables, commons = [], []
    for index in range(len(variants)):
        chosen = data["variant"] == index
        codes = data["code"][chosen].astype(int)
        tables.append(superpose(dict(zip(codes, data["difference"][chosen]))))
        commons.append(float(data["common"][chosen][codes == MID_CODE][0]))
    found = {kind: tables[owner[kind]] for kind in kinds}
    found["common"] = {kind: commons[owner[kind]] for kind in kinds}
    return found


# Input-referred threshold by binary search

class Probe:
    """One slicer at one trim code (and the error slicer at one level code) and input common
    mode, its input walked by a search.

    The search starts at start and its first step is span / 2. Probes that name the same
    share sit on one DAC. A span of zero holds the input at start.
    """

    def __init__(self, kind, code, common, start, span, share=None, level=MID_CODE):
        if kind not in KINDS:
            raise ThresholdError(f"unknown slicer {kind}")
        code_pins(code)
        code_pins(level)
        if kind != "err" and level != MID_CODE:
            raise ThresholdError(f"the {kind} slicer has no level pair")
        self.kind, self.code, self.common, self.level = kind, code, common, level
        self.start, self.span, self.share = start, span, share
        self.inputs = self.decisions = None
        self.low = self.high = self.threshold = None


def sets_of(probes):
    """Slicers grouped on clock buffers as rx_dfe loads one: even and error slicer on cke,
    odd slicer on cko."""
    queues = {kind: [probe for probe in probes if probe.kind == kind] for kind in KINDS}
    sets = []
    while any(queues.values()):
        early = [queues[kind].pop(0) for kind in ("even", "err") if queues[kind]]
        while len(early) < 2 and (queues["even"] or queues["err"]):
            early.append((queues["even"] or queues["err"]).pop(0))
        sets.append(early + ([queues["odd"].pop(0)] if queues["odd"] else []))
    return sets


def window_starts(kind, steps):
    """Bench times of the decisions that the search uses, one a clock period.

    The decision in the first period is not used, because the latch starts from its
    balanced operating point and can resolve either way.
    """
    delay = UI if CLOCK[kind] == "cko" else 0.0
    return CLOCK_DELAY + delay + WINDOW_START + np.arange(1, steps + 1) * CLOCK_PERIOD


def servo_deck(header, netlist, params, probes, steps, data_file):
    """Slicers with their DACs, each input walked by a binary search under a running clock."""
    lines = ["* Slicer thresholds by binary search", f".include {header}", f".include {netlist}", "",
             "* Latch nodes float at -40 C and leave no operating point, so every node gets",
             "* 10 Gohm to ground (at most 70 pA)", ".option rshunt=1e10 noopiter",
             ".param ja=1.2e-15 jp=1.4e-7", "",
             "* Supplies, and the summer output that the tap gates hang from",
             "Vslc vdd_slc 0 {vdd}", "Vdac vdd_dac 0 {vdd}", "Vckbuf vdd_ckbuf 0 {vdd}",
             "Vtap tap 0 {0.75*vdd}", ""]
    stop = window_starts("odd", steps)[-1] + 5e-12
    lines += ["* Bench clocks at 6 GHz, and the search steps, each a bump in the window in which the",
              "* inputs move. B sources set no breakpoints, where PULSE and PWL sources would cut the",
              "* time step at every corner.",
              f"Bck_p cks_p 0 V = {clock_expression(False, stop)}",
              f"Bck_n cks_n 0 V = {clock_expression(True, stop)}"]
    for clock in ("cke", "cko"):
        lines.append(f"Bmove_{clock} move_{clock} 0 V = {move_expression(clock, steps)}")
    lines += ["", "* DACs, the error slicer's level DACs after its trim DACs"]

    dacs = {}
    for index, probe in enumerate(probes):
        variant = params[DAC_INSTANCE[probe.kind]]
        key = (probe.kind, probe.code, probe.share) if probe.share else index
        if key not in dacs:
            dacs[key] = f"dac{len(dacs)}"
            name = dacs[key]
            lines.append(f"X{name} {' '.join(code_pins(probe.code))} th_p_{name} th_n_{name} 0 vdd_dac 0 "
                         f"rx_thdac {variant}")
        probe.dac_name = dacs[key]
    for index, probe in enumerate(probes):
        probe.level_name = None
        if probe.kind == "err":
            probe.level_name = f"lv{index}"
            lines.append(f"X{probe.level_name} {' '.join(code_pins(probe.level))} lv_p_{probe.level_name} "
                         f"lv_n_{probe.level_name} 0 vdd_dac 0 rx_thdac {params[DAC_INSTANCE['level']]}")
    lines.append("")

    saves = ["v(cke0)", "v(cko0)"]
    lines += ["* The retiming flops' clock gates are left off cko, because they move the odd",
              "* slicer's threshold by 0.06 mV at tt_25c", ""]
    for number, chosen in enumerate(sets_of(probes)):
        lines += [f"* Clock buffer {number} and its slicers",
                  f"Rck_p{number} cks_p ck_p{number} 50", f"Rck_n{number} cks_n ck_n{number} 50",
                  f"Xckbuf{number} ck_p{number} ck_n{number} cke{number} cko{number} ckdiv{number} "
                  "vdd_ckbuf 0 rx_ckbuf"]
        for probe in chosen:
            name = f"{probe.kind}{probes.index(probe)}"
            clock = CLOCK[probe.kind]
            dac, level = probe.dac_name, probe.level_name
            pairs = f"th_p_{dac} th_n_{dac}" + (f" lv_p_{level} lv_n_{level}" if level else "")
            lines += [f"Xslc_{name} in_p_{name} in_n_{name} {pairs} {clock}{number} "
                      f"q_p_{name} q_n_{name} vdd_slc 0 {SLICER_CELL[probe.kind]} "
                      f"{params[SLICER_INSTANCE[probe.kind]]}",
                      f"Rin_p_{name} src_p_{name} in_p_{name} {{600*rscale}}",
                      f"Rin_n_{name} src_n_{name} in_n_{name} {{600*rscale}}",
                      f"Cacc_{name} acc_{name} 0 1",
                      f"Bacc_{name} 0 acc_{name} I = {probe.span:.6g} * v(move_{clock}) "
                      f"/ {WINDOW_AREA:.4e} * (v(q_p_{name}) > {{vdd / 2}} ? -1 : 1)",
                      f"Bin_p_{name} src_p_{name} 0 V = {probe.common:.6g} + ({probe.start:.6g} + v(acc_{name})) / 2",
                      f"Bin_n_{name} src_n_{name} 0 V = {probe.common:.6g} - ({probe.start:.6g} + v(acc_{name})) / 2"]
            if probe.kind != "err":
                junctions = "asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp}"
                lines += [f"Ntap_p_{name} tap q_p_{name} tap 0 nmos_lvt l=20n nfin=20 {junctions}",
                          f"Ntap_n_{name} tap q_n_{name} tap 0 nmos_lvt l=20n nfin=20 {junctions}"]
            saves += [f"v(acc_{name})", f"v(q_p_{name})"]
        lines.append("")
    lines += [f".tran 1p {stop:.4e} 0 {MAX_STEP:.4e}", ".save " + " ".join(saves), ".control",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data_file} " + " ".join(saves),
              "echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def clock_expression(high_first, stop):
    """A full-swing square wave whose edges start at CLOCK_DELAY and every half period after,
    each CLOCK_EDGE long, as the pwl() of a B source."""
    levels = ["{vdd}", "0"] if high_first else ["0", "{vdd}"]
    corners = [f"0, {levels[0]}"]
    edge = 0
    while CLOCK_DELAY + edge * CLOCK_PERIOD / 2 <= stop:
        start = CLOCK_DELAY + edge * CLOCK_PERIOD / 2
        corners += [f"{spice.exact(start)}, {levels[edge % 2]}",
                    f"{spice.exact(start + CLOCK_EDGE)}, {levels[(edge + 1) % 2]}"]
        edge += 1
    return "pwl(time, " + ", ".join(corners) + ")"


def move_starts(clock, steps):
    """Bench times at which the inputs of the slicers on one clock start to move, one a
    clock period after each decision that the search uses."""
    delay = UI if clock == "cko" else 0.0
    return CLOCK_DELAY + delay + WINDOW_START + np.arange(1, steps + 1) * CLOCK_PERIOD


def move_expression(clock, steps):
    """Sum of sine-squared bumps, the k-th of height 2^-k and area 2^-k WINDOW_AREA."""
    terms = [f"(time > {spice.exact(start)} && time < {spice.exact(start + WINDOW_WIDTH)} ? "
             f"{2.0 ** -(index + 1):.17g} * sin({np.pi / WINDOW_WIDTH:.17g} * (time - {spice.exact(start)})) ^ 2 : 0)"
             for index, start in enumerate(move_starts(clock, steps))]
    return " + ".join(terms)


def servo_mapping(probes):
    """Draw prefixes of the lane for the servo deck's copies: each slicer and DAC copy takes the
    values of the lane's slicer and DAC that it stands for, each clock buffer those of the lane's.
    The tap gates that load the decisions are left out, because they stand for no one device."""
    mapping = [("xckbuf.", f"xckbuf{number}.") for number in range(len(sets_of(probes)))]
    dacs = {}
    for index, probe in enumerate(probes):
        mapping.append((f"xdfe.{SLICER_INSTANCE[probe.kind]}.", f"xslc_{probe.kind}{index}."))
        dacs[probe.dac_name] = probe.kind
        if getattr(probe, "level_name", None):
            dacs[probe.level_name] = "level"
    mapping += [(f"xdfe.{DAC_INSTANCE[kind]}.", f"x{name}.") for name, kind in dacs.items()]
    return mapping


def read_servo(path, probes, vdd, steps):
    """Each probe's inputs and decisions, and its bracket: the highest input decided low and
    the lowest decided high. A probe whose decisions never change gets no threshold."""
    names = [f"{probe.kind}{index}" for index, probe in enumerate(probes)]
    data = measure.read_wrdata(path, ["v(cke0)", "v(cko0)"] + [f"v(acc_{name})" for name in names]
                               + [f"v(q_p_{name})" for name in names])
    time = data["time"]
    for clock in ("cke", "cko"):
        count = measure.crossings(time, data[f"v({clock}0)"], vdd / 2, "rise").size
        if count < steps:
            raise ThresholdError(f"{clock} rose {count} times for {steps} search steps")
    for probe, name in zip(probes, names):
        starts = window_starts(probe.kind, steps)
        if starts[-1] > time[-1]:
            raise ThresholdError(f"{Path(path).name} stops before the last decision")
        probe.inputs = probe.start + np.interp(starts - 1e-12, time, data[f"v(acc_{name})"])
        probe.decisions = np.interp(starts, time, data[f"v(q_p_{name})"]) > vdd / 2
        probe.low = probe.high = probe.threshold = None
        if probe.decisions.all() or not probe.decisions.any():
            continue
        probe.low = probe.inputs[~probe.decisions].max()
        probe.high = probe.inputs[probe.decisions].min()
        probe.threshold = 0.5 * (probe.low + probe.high)
    return probes


def run_servo(folder, header, netlist, params, probes, steps, name="servo", draw=None):
    folder = Path(folder).resolve()
    data_file = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    text = servo_deck(header, netlist, params, probes, steps, data_file)
    if draw is not None:
        text = draw.apply(name, text, servo_mapping(probes))
    deck.write_text(text)
    spice.run(deck, folder)
    return read_servo(data_file, probes, corner_vdd(header), steps)


# Table fits

def prior(kind, code, difference, common, dac_common, steps=SEARCH_STEPS):
    """Start and span whose decisions reach the expected threshold less and more its spread.
    kind is a slicer's trim or "level". The last bracket is span / 2^(steps - 1) wide."""
    base, slope = GAIN[kind]
    gain = base * np.exp(-slope * (common - dac_common)) * (SATURATION.get(code, 1.0) if kind == "level" else 1.0)
    expected = gain * difference
    return expected, GAIN_SPREAD[kind] * abs(expected) / (1 - 2.0 ** (1 - steps))


def plan(dacs, low, high):
    """Probes of one search. Each trim is measured at its data code at both ends of the
    common-mode range on one DAC, which moves the even threshold by under 0.05 mV and the odd
    one by about 1 % against a slicer alone on its DAC, and at code 64 at the top, where
    calibration runs. The error slicer's level pair kicks back harder, so each error probe
    gets a level DAC of its own: both level codes at both ends, each at trim code 64."""
    ends = (high,) if abs(high - low) < 1e-3 else (low, high)

    def probe(kind, code, common, share=None):
        start, span = prior(kind, code, dacs[kind][code], common, dacs["common"][kind])
        return Probe(kind, code, common, start, span + OFFSET_SPAN[kind], share)

    def level_probe(code, common):
        start, span = prior("level", code, dacs["level"][code], common, dacs["common"]["level"])
        return Probe("err", MID_CODE, common, start, span + OFFSET_SPAN["err"], level=code)

    probes = []
    for kind in KINDS:
        probes += [probe(kind, DATA_CODE, common, kind) for common in ends]
        probes.append(probe(kind, MID_CODE, high))
    probes += [level_probe(code, common) for code in LEVEL_CODES for common in ends]
    return probes


def saturating(difference, gain, scale, knee=None):
    """T = gain * scale * f(d / scale), a straight line for an infinite scale. f is tanh, or
    x / (1 + |x|^knee)^(1 / knee) for a knee, which bends sooner for a smaller knee."""
    difference = np.asarray(difference, dtype=float)
    if not np.isfinite(scale):
        return gain * difference
    ratio = difference / scale
    if knee is None:
        return gain * scale * np.tanh(ratio)
    return gain * scale * ratio / (1 + np.abs(ratio) ** knee) ** (1 / knee)


def saturating_fit(first, second, knee=None):
    """Gain and scale of the saturating curve through two (d, T) points of one sign."""
    (d1, t1), (d2, t2) = sorted([first, second], key=lambda point: abs(point[0]))
    if d1 * d2 <= 0 or t1 * d1 <= 0 or t2 * d2 <= 0 or abs(d2) - abs(d1) < 1e-6:
        raise ThresholdError(f"cannot fit a saturating curve through {first} and {second}")
    target = (t2 / d2) / (t1 / d1)
    if target >= 1.0:
        return t2 / d2, np.inf

    def shape(scale, d):
        return float(saturating(abs(d), 1.0, scale, knee)) / abs(d)

    scales = np.geomspace(abs(d2) / 20, abs(d2) * 200, 800)
    ratios = np.array([shape(scale, d2) / shape(scale, d1) for scale in scales])
    if target < ratios[0]:
        raise ThresholdError(f"threshold falls too fast between {first} and {second}")
    scale = float(np.interp(target, ratios, scales))
    return (t1 / d1) / shape(scale, d1), scale


def interpolate(commons, measured, values, logarithm=False):
    """Values at the common modes, straight between the measured ones and held beyond."""
    measured = np.asarray(measured, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(measured)
    measured, values = measured[order], values[order]
    commons = np.asarray(commons, dtype=float)
    if measured.size == 1 or np.ptp(measured) < 1e-6:
        return np.full(commons.shape, np.mean(values))
    if logarithm:
        return np.exp(np.interp(commons, measured, np.log(values)))
    return np.interp(commons, measured, values)


def pick(probes, kind, code, common, level=MID_CODE):
    found = [probe for probe in probes if probe.kind == kind and probe.code == code
             and getattr(probe, "level", MID_CODE) == level and abs(probe.common - common) < 1e-9]
    if len(found) != 1:
        raise ThresholdError(f"{kind} slicer has {len(found)} probes at code {code}, level {level}, "
                             f"{common:.4f} V")
    return found[0]


def fit_tables(dacs, probes, commons):
    """Tables [common mode][code] from the measured probes, each slicer's own offset included.

    A trim's threshold is the slicer's offset plus a gain times the DAC difference. The offset
    is taken at the top common mode from code 64 and the data code and held at every common
    mode, and the gain at each end from the data code; it is straight in its logarithm against
    the common mode. The error slicer's trim table is taken at level code 64.

    The level table is the shift of the error slicer's threshold against its level code at
    trim code 64, zero at code 64. At each end it follows g d / (1 + |g d / A|^k)^(1/k) through
    the two level codes, and g and A are straight in their logarithms against the common mode.
    The curve's zero is placed from code 64 at the top over a few passes and held at every
    common mode.
    """
    commons = np.asarray(commons, dtype=float)
    missing = [f"{probe.kind} code {probe.code} level {probe.level}" for probe in probes if probe.threshold is None]
    if missing:
        raise ThresholdError("no threshold for " + ", ".join(missing))
    tables, offsets = {}, {}

    # Trims
    for kind in KINDS:
        ends = sorted({probe.common for probe in probes if probe.kind == kind and probe.level == MID_CODE})
        top = ends[-1]
        middle, data = pick(probes, kind, MID_CODE, top), pick(probes, kind, DATA_CODE, top)
        gain = (data.threshold - middle.threshold) / (dacs[kind][DATA_CODE] - dacs[kind][MID_CODE])
        own = middle.threshold - gain * dacs[kind][MID_CODE]
        gains = [(pick(probes, kind, DATA_CODE, common).threshold - own) / dacs[kind][DATA_CODE]
                 for common in ends]
        if not min(gains) > 0:
            raise ThresholdError(f"{kind} slicer threshold does not rise with its code")
        gain = interpolate(commons, ends, gains, logarithm=True)
        tables[kind] = own + gain[:, None] * dacs[kind][None, :]
        offsets[kind] = np.full(commons.shape, own)

    # Level, its gain and saturation at each end from the two codes
    levels = [probe for probe in probes if probe.kind == "err" and probe.code == MID_CODE]
    ends = sorted({probe.common for probe in levels if probe.level == LEVEL_CODES[0]})
    if not ends:
        raise ThresholdError(f"the error slicer has no probe at level code {LEVEL_CODES[0]}")
    middle = pick(levels, "err", MID_CODE, ends[-1]).threshold
    d_mid, d_low, d_high = (dacs["level"][code] for code in (MID_CODE,) + LEVEL_CODES)
    gains, limits = [], []
    for common in ends:
        lower, upper = (pick(levels, "err", MID_CODE, common, code).threshold for code in LEVEL_CODES)
        zero = middle
        for _ in range(4):
            gain, scale = saturating_fit((d_low, lower - zero), (d_high, upper - zero), LEVEL_KNEE)
            zero = middle - saturating(d_mid, gain, scale, LEVEL_KNEE)
        gains.append(gain)
        limits.append(gain * scale)
    gain = interpolate(commons, ends, gains, logarithm=True)
    if np.all(np.isfinite(limits)):
        limit = interpolate(commons, ends, limits, logarithm=True)
    else:
        limit = np.full(commons.shape, np.inf)
    tables["level"] = np.array([saturating(dacs["level"], local, reach / local, LEVEL_KNEE)
                                - saturating(d_mid, local, reach / local, LEVEL_KNEE)
                                for local, reach in zip(gain, limit)])
    tables["offset"] = offsets
    return tables


def measure_probes(folder, header, netlist, params, probes, steps=SEARCH_STEPS, draw=None):
    """Run the search in decks of DECK_PROBES; a probe that ends outside its span is searched
    again, wider and alone."""
    for index in range(0, len(probes), DECK_PROBES):
        run_servo(folder, header, netlist, params, probes[index:index + DECK_PROBES], steps,
                  name=f"servo{index // DECK_PROBES}", draw=draw)
    missed = [probe for probe in probes if probe.threshold is None]
    if not missed:
        return probes
    print(f"threshold: {len(missed)} probes ended outside their span, searching again", flush=True)
    for probe in missed:
        edge = probe.inputs[-1]
        probe.start = edge + np.sign(edge - probe.start) * probe.span
        probe.span, probe.share = 4 * probe.span, None
    run_servo(folder, header, netlist, params, missed, RETRY_STEPS, name="retry", draw=draw)
    return probes


def threshold_tables(folder, header, netlist, common_modes, draw=None):
    """Input-referred threshold of each slicer at every code, volts, [common mode][code].

    Each table holds the whole threshold at that input common mode: the slicer's own offset
    and the DAC's, under the draw's mismatch when one is given. The error slicer's table is
    its trim at level code 64. Also returned: the shift of the error slicer's threshold
    against its level code at trim code 64, zero at code 64 ("level"), each slicer's own
    offset at every common mode ("offset"), the DAC tables ("dac"), the measured probes
    ("probes") and the ngspice CPU time ("cpu_seconds").
    """
    before = cpu_children()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    commons = [float(value) for value in common_modes]
    if not commons:
        raise ThresholdError("no common mode given")
    params = instance_parameters()
    dacs = dac_tables(folder, header, netlist, params, draw=draw)
    probes = measure_probes(folder, header, netlist, params, plan(dacs, min(commons), max(commons)),
                            draw=draw)
    tables = fit_tables(dacs, probes, commons)
    tables.update(dac=dacs, probes=probes, cpu_seconds=cpu_children() - before)
    return tables


def slicer_offsets(folder, header, netlist, common_mode, steps=8, span=0.04, draw=None):
    """Threshold of each slicer at code 64, volts, the slicer's own offset with the DAC's at
    code 64 (decision = v - threshold > 0)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = instance_parameters()
    probes = [Probe(kind, MID_CODE, common_mode, 0.0, span) for kind in KINDS]
    run_servo(folder, header, netlist, params, probes, steps, name="offset", draw=draw)
    lost = [probe.kind for probe in probes if probe.threshold is None]
    if lost:
        raise ThresholdError(f"offset of {', '.join(lost)} is beyond {span * 1e3:.0f} mV")
    return {probe.kind: probe.threshold for probe in probes}


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Figures of the tables

def trim_figures(table, center=MID_CODE, reach=20):
    """Largest step within reach codes of the centre, and the thresholds at codes 0 and 127."""
    steps = np.abs(np.diff(table[center - reach:center + reach + 1]))
    return float(steps.max()), float(table[0]), float(table[-1])


def main():
    parser = argparse.ArgumentParser(description="slicer thresholds against their codes")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--common-mode", type=float, action="append",
                        help="input common mode, V (repeat); the summer's at h1 codes 0 and 31 if none")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()

    folder = Path(args.folder or ROOT / "build" / "runs" / "threshold" / args.corner).resolve()
    header, netlist = spice.setup(folder, args.corner)
    try:
        commons = args.common_mode
        if not commons:
            sys.path.insert(0, str(ROOT / "benches"))
            import reach
            print("threshold: summer common modes", flush=True)
            points = reach.summer_points(folder, header, netlist, corner_vdd(header), reach.BOOST)
            commons = [points[code][0] for code in reach.H1_CODES]
        print(f"threshold: {args.corner}, common modes {', '.join(f'{value:.4f}' for value in commons)} V",
              flush=True)
        tables = threshold_tables(folder, header, netlist, commons)
    except (spice.SimulationError, measure.MeasurementError, ThresholdError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1

    for probe in tables["probes"]:
        print(f"probe_{probe.kind}_code_{probe.code}_level_{probe.level}_cm_{probe.common:.4f}_mv = "
              f"{probe.threshold * 1e3:.2f}")
    for index, common in enumerate(commons):
        for kind in KINDS + ("level",):
            step, bottom, top = trim_figures(tables[kind][index])
            tag = f"{kind}_cm_{common:.4f}"
            print(f"step_{tag}_mv = {step * 1e3:.3f}")
            print(f"code_0_{tag}_mv = {bottom * 1e3:.1f}")
            print(f"code_127_{tag}_mv = {top * 1e3:.1f}")
    print(f"cpu_seconds = {tables['cpu_seconds']:.1f}")

    # Trims are set in calibration, where h1 is zero and the common mode is at its highest
    calibration = int(np.argmax(commons))
    short = []
    for kind in KINDS:
        step, bottom, top = trim_figures(tables[kind][calibration])
        if step > 2.5e-3 or min(-bottom, top) < 40e-3:
            short.append(kind)
    if short:
        print(f"threshold: {', '.join(short)} trim step above 2.5 mV or range inside 40 mV at "
              f"{commons[calibration]:.4f} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
