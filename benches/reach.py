#!/usr/bin/env python3
"""Error slicer reach"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane_deck  # noqa: E402
import threshold  # noqa: E402
from tools import measure, mismatch, spice  # noqa: E402

H1_CODES = (0, 31)
MID_CODE = 64
LEVEL_ENDS = (0, 127)
MARGIN = 1.5

# Codes either side of 64 that give the trim and level steps
TRIM_CODES = (56, 72)
LEVEL_CODES = (60, 68)

# A level code at the ones: at 0.5 V of input common mode its threshold puts in_p near the
# supply at the slow corners, as the ones do
ONES_CODE = 88

# The data slicers' trim step, which the error slicer's trim must keep
TRIM_STEP_LIMIT = 2.5e-3

# Search starts and spans, volts: a step near 2 mV a trim code and up to 12 mV a level
# code, each slicer's own offset under the lane's draw, and the level ends anywhere up to
# 0.8 V
SEARCH_STEPS = 10
NEAR_SPAN = 0.12
END_START = 0.4
END_SPAN = 0.4
MEMORY_SPAN = 0.02

# Decision memory: the threshold after a decision this far either side of it, at level 64
# and at the ones. The summer cannot swing much past the ones, so a larger step, or the top
# level code, would drive the inputs above the supply.
MEMORY_BIT = 0.1
MEMORY_LIMIT = 1e-3

# Boost code of the DC path, rx_ctrl's start code; boost moves no common mode
BOOST = 8
PARENTS = [ROOT / "circuits" / "rx_dfe.sp"]


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# Summer common mode and tail current

def summer_deck(header, netlist, boost, h1_codes, vdd, data_file):
    """The lane's DC path from the termination to rx_dfe, stepped through the h1 codes."""
    pins = {**bits("boost", boost, 4), **bits("h1c", 0, 5), **bits("tre", 64, 7),
            **bits("tro", 64, 7), **bits("trx", 64, 7), **bits("lvl", 64, 7)}
    lines = ["* Summer common mode at h1 codes", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in PARENTS]
    lines += ["", "* Latch nodes float at -40 C and leave no operating point, so every node gets",
              "* 10 Gohm to ground (at most 70 pA)", ".option rshunt=1e10 noopiter", "",
              "* Supplies and bias", "Vdd vdd 0 {vdd}", "Ibias 0 ibias 100u", "",
              "* Codes, clocks low so that the slicers sit in reset"]
    lines += [f"V{pin} {pin} 0 {'{vdd}' if level else '0'}" for pin, level in pins.items()]
    lines += ["Vcke cke 0 0", "Vcko cko 0 0", "Vcal cal 0 0", "",
              "* Decisions held at one so that each tap carries its whole current on one side",
              "Vd_even d_even 0 {vdd}", "Vd_odd d_odd 0 {vdd}", "",
              "Xbias ibias nbias vcm vdd 0 rx_bias",
              "Xterm pad_p pad_n in_p in_n vcm 0 rx_term",
              "Xctle1 in_p in_n mid_p mid_n boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle",
              "Xctle2 mid_p mid_n ctle_p ctle_n boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle",
              "Xdfe ctle_p ctle_n cke cko cal h1c4 h1c3 h1c2 h1c1 h1c0 "
              + " ".join(f"tre{bit}" for bit in range(6, -1, -1)) + " "
              + " ".join(f"tro{bit}" for bit in range(6, -1, -1)) + " "
              + " ".join(f"trx{bit}" for bit in range(6, -1, -1)) + " "
              + " ".join(f"lvl{bit}" for bit in range(6, -1, -1))
              + " nbias d_even d_odd d_err sume_p sume_n sumo_p sumo_n vdd vdd vdd 0 rx_dfe", "",
              ".control", f"echo h1 sume_p sume_n > {data_file}"]
    for code in h1_codes:
        lines += [f"alter vh1c{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
        lines += ["op", "let high = v(sume_p)", "let low = v(sume_n)",
                  f"echo {code} $&high $&low >> {data_file}", "destroy all"]
    lines += ["echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def summer_points(folder, header, netlist, vdd, boost, h1_codes=H1_CODES, draw=None):
    """{h1 code: (common mode, full-steering swing)} of the even summer, volts.

    The full-steering swing is the tail current times the load, read at h1 code 0 where no
    tap current shares the loads.
    """
    folder = Path(folder).resolve()
    codes = sorted(set(h1_codes) | {0})
    data_file = folder / "summer.txt"
    deck = folder / "summer.sp"
    text = summer_deck(header, netlist, boost, codes, vdd, data_file)
    if draw is not None:
        text = draw.apply("summer", text, [(f"{name}.", f"{name}.") for name in ("xbias", "xctle1", "xctle2", "xdfe")])
    deck.write_text(text)
    spice.run(deck, folder)
    data = measure.read_wrdata(data_file, ["h1", "sume_p", "sume_n"])
    found = {int(code): (high, low) for code, high, low in zip(data["h1"], data["sume_p"], data["sume_n"])}
    missing = [code for code in codes if code not in found]
    if missing:
        raise measure.MeasurementError(f"summer deck lacks h1 codes {missing}")
    swing = 2 * vdd - sum(found[0])
    return {code: (0.5 * sum(found[code]), swing) for code in h1_codes}


# Data level from a lane run

def lane_level(folder):
    """Median of the ones at the even summer's sampling instants of a lane run's waveforms."""
    import lane
    import lane_measure

    folder = Path(folder)
    vdd = float(lane_deck.header_values(folder / "header.spice")["vdd"])
    data = measure.read_wrdata(folder / "lane.txt", lane_deck.PROBES)
    start = (lane_deck.START_BITS + lane.SETTLE_BITS) * lane_deck.UI
    phases = lane_measure.summer_phases(data, vdd, start, data["time"][-1] - 1.5 * lane_deck.UI)
    labels, _ = lane_measure.pattern_labels(data["time"], phases)
    return lane_measure.ones_level(data["time"], phases, labels)


# Error slicer threshold against its trim and level codes

class ErrorProbe:
    """One error slicer, or a data slicer for reference, at a trim code, level code and
    input common mode, its input walked by a binary search from start over start +- span.

    A memory probe runs two searches on one slicer, interleaved: one whose decisions each
    follow a decision MEMORY_BIT above the input, and one whose decisions follow one below.
    A slow drift of the DACs under kickback moves both alike, and only the slicer's memory
    of its last decision separates them.
    """

    def __init__(self, trim, level, common, start, span, kind="err", memory=False):
        for code in (trim, level):
            threshold.code_pins(code)
        if kind not in ("err", "even"):
            raise ReachError(f"unknown slicer {kind}")
        self.trim, self.level, self.common = trim, level, common
        self.start, self.span, self.kind, self.memory = start, span, kind, memory
        self.inputs = self.decisions = self.threshold = None
        self.after_high = self.after_low = None
        self.kickback = self.kickback_common = None


class ReachError(RuntimeError):
    pass


def edge_count(memory):
    """Clock periods a search step takes: a decision, or two preceded by one each."""
    return 4 if memory else 1


def decision_times(steps, memory=False, order=0):
    """Bench times at which the search decisions are read and the inputs start to move. The
    first period, or group of four, is not used, because the latch starts from its balanced
    operating point. order 1 takes the second search of a memory probe."""
    stride = edge_count(memory)
    offset = (1 + 2 * order) if memory else 0
    return (threshold.CLOCK_DELAY + threshold.WINDOW_START
            + (np.arange(1, steps + 1) * stride + offset) * threshold.CLOCK_PERIOD)


def bump_expression(starts):
    """Sine-squared bumps, the k-th of height 2^-k and area 2^-k WINDOW_AREA."""
    width = threshold.WINDOW_WIDTH
    return " + ".join(f"(time > {spice.exact(start)} && time < {spice.exact(start + width)} ? "
                      f"{2.0 ** -(index + 1):.17g} * sin({np.pi / width:.17g} * "
                      f"(time - {spice.exact(start)})) ^ 2 : 0)"
                      for index, start in enumerate(starts))


def step_expression(levels, stop):
    """pwl() holding levels[k % 4] through the k-th clock period of each group of four, with
    edges inside the windows in which the inputs move."""
    width = threshold.WINDOW_WIDTH
    points = [f"0, {levels[0]:g}"]
    period = 0
    while True:
        edge = threshold.CLOCK_DELAY + threshold.WINDOW_START + period * threshold.CLOCK_PERIOD
        if edge + width > stop:
            break
        points += [f"{spice.exact(edge)}, {levels[period % 4]:g}",
                   f"{spice.exact(edge + width)}, {levels[(period + 1) % 4]:g}"]
        period += 1
    return "pwl(time, " + ", ".join(points) + ")"


def slicer_lines(probe, name, clock, params):
    """A slicer with its own DACs, as rx_dfe places it."""
    trim_pins = " ".join(threshold.code_pins(probe.trim))
    if probe.kind == "err":
        level_pins = " ".join(threshold.code_pins(probe.level))
        return [f"Xtrim_{name} {trim_pins} th_p_{name} th_n_{name} 0 vdd_dac 0 rx_thdac {params['xthdac_err']}",
                f"Xlevel_{name} {level_pins} lv_p_{name} lv_n_{name} 0 vdd_dac 0 rx_thdac {params['xlvdac_err']}",
                f"Xslc_{name} in_p_{name} in_n_{name} th_p_{name} th_n_{name} lv_p_{name} lv_n_{name} "
                f"{clock} q_p_{name} q_n_{name} vdd_slc 0 rx_slicer_lv {params['xslc_err']}"]
    junctions = "asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp}"
    return [f"Xtrim_{name} {trim_pins} th_p_{name} th_n_{name} 0 vdd_dac 0 rx_thdac {params['xthdac_even']}",
            f"Xslc_{name} in_p_{name} in_n_{name} th_p_{name} th_n_{name} {clock} q_p_{name} q_n_{name} "
            f"vdd_slc 0 rx_slicer {params['xslc_even']}",
            f"Ntap_p_{name} tap q_p_{name} tap 0 nmos_lvt l=20n nfin=20 {junctions}",
            f"Ntap_n_{name} tap q_n_{name} tap 0 nmos_lvt l=20n nfin=20 {junctions}"]


def buffer_pairs(probes):
    """Indices of the probes on each clock buffer. cke carries the even data slicer and the
    error slicer in rx_dfe, and the error slicer's threshold moves with that load, so each
    error probe shares its buffer with a data probe, or with a data slicer at rest (None)."""
    errors = [index for index, probe in enumerate(probes) if probe.kind == "err"]
    data = [index for index, probe in enumerate(probes) if probe.kind != "err"]
    pairs = [(index, data.pop(0) if data else None) for index in errors]
    return pairs + [tuple(data[start:start + 2]) for start in range(0, len(data), 2)]


def error_deck(header, netlist, params, probes, steps, data_file):
    """Slicers with their DACs, each input walked by a binary search under a running clock,
    each probe on DACs of its own, two slicers on each clock buffer as on cke."""
    memory = any(probe.memory for probe in probes)
    if memory and not all(probe.memory for probe in probes):
        raise ReachError("memory probes and plain probes need decks of their own")
    stop = decision_times(steps, memory, 1 if memory else 0)[-1] + 5e-12
    lines = ["* Slicer thresholds by binary search", f".include {header}", f".include {netlist}", "",
             "* Latch nodes float at -40 C and leave no operating point, so every node gets",
             "* 10 Gohm to ground (at most 70 pA)", ".option rshunt=1e10 noopiter",
             ".param ja=1.2e-15 jp=1.4e-7", "",
             "* Supplies, and the summer output that the data slicer's tap gates hang from",
             "Vslc vdd_slc 0 {vdd}", "Vdac vdd_dac 0 {vdd}", "Vckbuf vdd_ckbuf 0 {vdd}",
             "Vtap tap 0 {0.75*vdd}", "",
             "* Bench clocks at 6 GHz and the search steps. B sources set no breakpoints, where",
             "* PULSE and PWL sources would cut the time step at every edge.",
             f"Bck_p cks_p 0 V = {threshold.clock_expression(False, stop)}",
             f"Bck_n cks_n 0 V = {threshold.clock_expression(True, stop)}",
             f"Bmove move 0 V = {bump_expression(decision_times(steps, memory))}"]
    if memory:
        lines += [f"Bmove_low move_low 0 V = {bump_expression(decision_times(steps, memory, 1))}",
                  "* Which search drives the input, and the decision before each",
                  f"Bfirst first 0 V = {step_expression((1, 1, 0, 0), stop)}",
                  f"Bbefore before 0 V = {step_expression((1, 0, -1, 0), stop)}"]
    lines.append("")
    saves = ["v(cke0)"]
    for group, pair in enumerate(buffer_pairs(probes)):
        lines += [f"* Clock buffer {group} and its slicers",
                  f"Rck_p{group} cks_p ck_p{group} 50", f"Rck_n{group} cks_n ck_n{group} 50",
                  f"Xckbuf{group} ck_p{group} ck_n{group} cke{group} cko{group} ckdiv{group} "
                  "vdd_ckbuf 0 rx_ckbuf"]
        for index in pair:
            if index is None:
                companion = ErrorProbe(MID_CODE, MID_CODE, probes[pair[0]].common, 0.0, 0.0, kind="even")
                name = f"c{group}"
                lines += slicer_lines(companion, name, f"cke{group}", params)
                lines += [f"Bin_p_{name} in_p_{name} 0 V = {companion.common:.6g}",
                          f"Bin_n_{name} in_n_{name} 0 V = {companion.common:.6g}"]
                continue
            probe = probes[index]
            name = f"p{index}"
            lines += slicer_lines(probe, name, f"cke{group}", params)
            lines += [f"Rin_p_{name} src_p_{name} in_p_{name} {{600*rscale}}",
                      f"Rin_n_{name} src_n_{name} in_n_{name} {{600*rscale}}",
                      f"Cacc_{name} acc_{name} 0 1",
                      f"Bacc_{name} 0 acc_{name} I = {probe.span:.6g} * v(move) / {threshold.WINDOW_AREA:.4e} "
                      f"* (v(q_p_{name}) > {{vdd / 2}} ? -1 : 1)"]
            if probe.memory:
                drive = (f"({probe.start:.6g} + v(acc_{name}) * v(first) + v(low_{name}) * (1 - v(first)) "
                         f"+ {MEMORY_BIT:.6g} * v(before))")
                lines += [f"Clow_{name} low_{name} 0 1",
                          f"Blow_{name} 0 low_{name} I = {probe.span:.6g} * v(move_low) / "
                          f"{threshold.WINDOW_AREA:.4e} * (v(q_p_{name}) > {{vdd / 2}} ? -1 : 1)"]
                saves.append(f"v(low_{name})")
            else:
                drive = f"({probe.start:.6g} + v(acc_{name}))"
            lines += [f"Bin_p_{name} src_p_{name} 0 V = {probe.common:.6g} + {drive} / 2",
                      f"Bin_n_{name} src_n_{name} 0 V = {probe.common:.6g} - {drive} / 2"]
            saves += [f"v(acc_{name})", f"v(q_p_{name})", f"v(in_p_{name})", f"v(in_n_{name})",
                      f"v(src_p_{name})", f"v(src_n_{name})"]
        lines.append("")
    lines += [f".tran 1p {stop:.4e} 0 {threshold.MAX_STEP:.4e}", ".save " + " ".join(saves), ".control",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data_file} " + " ".join(saves),
              "echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def error_mapping(probes):
    """Draw prefixes of the lane for the deck's copies."""
    mapping = [("xckbuf.", f"xckbuf{group}.") for group in range(len(buffer_pairs(probes)))]
    for index, probe in enumerate(probes):
        if probe.kind == "err":
            mapping += [("xdfe.xslc_err.", f"xslc_p{index}."), ("xdfe.xthdac_err.", f"xtrim_p{index}."),
                        ("xdfe.xlvdac_err.", f"xlevel_p{index}.")]
        else:
            mapping += [("xdfe.xslc_even.", f"xslc_p{index}."), ("xdfe.xthdac_even.", f"xtrim_p{index}.")]
    return mapping


def search_result(inputs, decisions):
    """Midpoint of the highest input decided low and the lowest decided high, or None when
    the decisions never change. The two cross by a few tens of microvolts where the
    slicer's memory moves its threshold between the last steps."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.shape != decisions.shape or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ReachError("search inputs and decisions do not match")
    if decisions.all() or not decisions.any():
        return None
    return 0.5 * (inputs[~decisions].max() + inputs[decisions].min())


def kickback(time, inside, source, after):
    """Peak of the slicer's input less its source, volts, from after on."""
    time = np.asarray(time, dtype=float)
    chosen = time > after
    if not chosen.any():
        raise ReachError("no samples after the first decision")
    return float(np.max(np.abs(np.asarray(inside)[chosen] - np.asarray(source)[chosen])))


def read_error(path, probes, vdd, steps):
    memory = any(probe.memory for probe in probes)
    names = [f"p{index}" for index in range(len(probes))]
    wanted = ["v(cke0)"] + [f"v({net}_{name})" for name in names
                            for net in ("acc", "q_p", "in_p", "in_n", "src_p", "src_n")]
    wanted += [f"v(low_{name})" for name, probe in zip(names, probes) if probe.memory]
    data = measure.read_wrdata(path, wanted)
    time = data["time"]
    periods = (steps + 1) * edge_count(memory) - 1
    count = measure.crossings(time, data["v(cke0)"], vdd / 2, "rise").size
    if count < periods:
        raise ReachError(f"cke rose {count} times for {periods} clock periods")
    last = decision_times(steps, memory, 1 if memory else 0)[-1]
    if last > time[-1]:
        raise ReachError(f"{Path(path).name} stops before the last decision")

    def search(name, accumulator, order):
        times = decision_times(steps, memory, order)
        inputs = np.interp(times - 1e-12, time, data[f"v({accumulator}_{name})"])
        decisions = np.interp(times, time, data[f"v(q_p_{name})"]) > vdd / 2
        return inputs, decisions

    first = threshold.CLOCK_DELAY + threshold.CLOCK_PERIOD
    for probe, name in zip(probes, names):
        inputs, probe.decisions = search(name, "acc", 0)
        probe.inputs = probe.start + inputs
        probe.threshold = search_result(probe.inputs, probe.decisions)
        if probe.memory:
            probe.after_high = probe.threshold
            inputs, decisions = search(name, "low", 1)
            probe.after_low = search_result(probe.start + inputs, decisions)
        inside = data[f"v(in_p_{name})"] - data[f"v(in_n_{name})"]
        source = data[f"v(src_p_{name})"] - data[f"v(src_n_{name})"]
        common = 0.5 * (data[f"v(in_p_{name})"] + data[f"v(in_n_{name})"])
        probe.kickback = kickback(time, inside, source, first)
        probe.kickback_common = kickback(time, common, 0.5 * (data[f"v(src_p_{name})"]
                                                             + data[f"v(src_n_{name})"]), first)
    return probes


def run_error(folder, header, netlist, params, probes, name, steps=SEARCH_STEPS, draw=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    data_file = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    text = error_deck(header, netlist, params, probes, steps, data_file)
    if draw is not None:
        text = draw.apply(name, text, error_mapping(probes))
    deck.write_text(text)
    spice.run(deck, folder)
    return read_error(data_file, probes, threshold.corner_vdd(header), steps)


def level_probes(commons):
    """At each common mode: trim and level at 64, the level's ends, and the codes either side
    of 64 that give the trim and level steps."""
    probes = []
    for common in commons:
        probes.append(ErrorProbe(MID_CODE, MID_CODE, common, 0.0, NEAR_SPAN))
        probes += [ErrorProbe(MID_CODE, code, common, END_START if code > MID_CODE else -END_START, END_SPAN)
                   for code in LEVEL_ENDS + (ONES_CODE,)]
        probes += [ErrorProbe(code, MID_CODE, common, 0.0, NEAR_SPAN) for code in TRIM_CODES]
        probes += [ErrorProbe(MID_CODE, code, common, 0.0, NEAR_SPAN) for code in LEVEL_CODES]
        probes += [ErrorProbe(code, MID_CODE, common, 0.0, NEAR_SPAN, kind="even") for code in TRIM_CODES]
    return probes


def end_threshold(probe):
    """A probe's threshold. A level end whose threshold lies beyond the search gives the
    search's last input as a bound on the reach; one that lies on the wrong side gives none."""
    if probe.threshold is not None or probe.level == MID_CODE:
        return probe.threshold
    upward = probe.level > MID_CODE
    if upward and not probe.decisions.any():
        return float(probe.inputs.max())
    if not upward and probe.decisions.all():
        return float(probe.inputs.min())
    return None


def level_figures(thresholds, level, data):
    """Reach and steps at one common mode from the error slicer's {(trim, level): threshold}
    and the data slicer's {trim: threshold}, volts.

    The trim cancels the slicer's own offset, so the level's reach is counted from the
    threshold at level 64 up to the top code and down to code 0.
    """
    needed = [(MID_CODE, MID_CODE)] + [(MID_CODE, code) for code in LEVEL_ENDS + LEVEL_CODES] \
        + [(code, MID_CODE) for code in TRIM_CODES]
    missing = [key for key in needed if thresholds.get(key) is None]
    missing += [(code, "data") for code in TRIM_CODES if data.get(code) is None]
    if missing:
        raise ReachError(f"no threshold at trim and level codes {missing}")
    if not level > 0:
        raise ReachError(f"data level {level} is not positive")
    span = TRIM_CODES[1] - TRIM_CODES[0]
    zero = thresholds[(MID_CODE, MID_CODE)]
    up = thresholds[(MID_CODE, LEVEL_ENDS[1])] - zero
    down = zero - thresholds[(MID_CODE, LEVEL_ENDS[0])]
    trim = (thresholds[(TRIM_CODES[1], MID_CODE)] - thresholds[(TRIM_CODES[0], MID_CODE)]) / span
    step = (thresholds[(MID_CODE, LEVEL_CODES[1])] - thresholds[(MID_CODE, LEVEL_CODES[0])]) \
        / (LEVEL_CODES[1] - LEVEL_CODES[0])
    return {"offset": zero, "reach_up": up, "reach_down": down, "margin": min(up, down) / level,
            "trim_step": trim, "level_step": step, "ratio": step / trim if trim else float("nan"),
            "data_step": (data[TRIM_CODES[1]] - data[TRIM_CODES[0]]) / span,
            "data_offset": 0.5 * (data[TRIM_CODES[1]] + data[TRIM_CODES[0]])}


def problems(figures_by_h1, calibration):
    """What keeps the error slicer from its targets, as sentences. The trim is set in
    calibration, so its step is held to the data slicers' limit at that h1 code."""
    found = []
    for code, figures in figures_by_h1.items():
        if not figures["margin"] >= MARGIN:
            found.append(f"level reach {figures['margin']:.3f} of the data level at h1 code {code}, "
                         f"under {MARGIN}")
        if not figures["level_step"] > 0 or not figures["trim_step"] > 0:
            found.append(f"trim or level step at h1 code {code} does not raise the threshold")
    step = figures_by_h1[calibration]["trim_step"]
    if not step <= TRIM_STEP_LIMIT:
        found.append(f"trim step {step * 1e3:.3f} mV at h1 code {calibration}, over {TRIM_STEP_LIMIT * 1e3:.1f} mV")
    return found


def memory_probes(common, levels, data):
    """Error slicer at each level code of levels ({code: threshold}) and a data slicer at
    trim 64 (threshold data), each searched after decisions either side."""
    probes = [ErrorProbe(MID_CODE, code, common, value, MEMORY_SPAN, memory=True)
              for code, value in sorted(levels.items())]
    return probes + [ErrorProbe(MID_CODE, MID_CODE, common, data, MEMORY_SPAN, kind="even", memory=True)]


def memory(after_high, after_low):
    """Threshold after a decision above it less the threshold after one below, volts."""
    if after_high is None or after_low is None:
        raise ReachError("a memory search ended outside its span")
    return after_high - after_low


def main():
    parser = argparse.ArgumentParser(description="error slicer trim and level against the data level")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--lane", help="folder of a lane run at this corner (lane.txt), for the data level")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--no-mismatch", action="store_true", help="leave out the lane's draw of mismatch")
    parser.add_argument("--param", action="append", default=[],
                        help="name=value override of a corner parameter (cwire=3e-16)")
    args = parser.parse_args()

    folder = Path(args.folder or ROOT / "build" / "runs" / "reach" / args.corner).resolve()
    overrides = dict(item.split("=", 1) for item in args.param)
    header, netlist = spice.setup(folder, args.corner, **overrides)
    vdd = threshold.corner_vdd(header)
    print(f"reach: {args.corner}, {folder}", flush=True)

    try:
        draw = None if args.no_mismatch else lane_deck.lane_draw(folder, header, netlist)
        params = threshold.instance_parameters()
        for name in ("xslc_err", "xthdac_err", "xlvdac_err", "xslc_even", "xthdac_even"):
            if name not in params:
                raise ReachError(f"{name} is missing from rx_dfe")

        # Summer common mode at each h1 code
        print("reach: summer operating points", flush=True)
        points = summer_points(folder, header, netlist, vdd, BOOST, draw=draw)

        # Data level
        if args.lane:
            print(f"reach: data level from {args.lane}", flush=True)
            level = lane_level(args.lane)
            source = f"median of the ones at the even summer, lane run {args.lane}"
        else:
            level = points[H1_CODES[0]][1]
            source = "full-steering swing of the even summer, tail current times load"

        # Error slicer at both common modes
        print("reach: error slicer trim and level", flush=True)
        commons = [points[code][0] for code in H1_CODES]
        probes = run_error(folder, header, netlist, params, level_probes(commons), "level", draw=draw)
        figures = {}
        for code, common in zip(H1_CODES, commons):
            chosen = [probe for probe in probes if abs(probe.common - common) < 1e-9]
            figures[code] = level_figures({(probe.trim, probe.level): end_threshold(probe) for probe in chosen
                                           if probe.kind == "err"},
                                          level, {probe.trim: probe.threshold for probe in chosen
                                                  if probe.kind == "even"})

        # Decision memory and kickback at the calibration common mode, the highest
        print("reach: decision memory and kickback", flush=True)
        calibration = H1_CODES[int(np.argmax(commons))]
        top = max(commons)
        levels = {probe.level: probe.threshold for probe in probes if probe.kind == "err"
                  and abs(probe.common - top) < 1e-9 and probe.trim == MID_CODE
                  and probe.level in (MID_CODE, ONES_CODE)}
        if None in levels.values():
            raise ReachError(f"no threshold at level codes {sorted(levels)} for the memory search")
        memories = run_error(folder, header, netlist, params,
                             memory_probes(top, levels, figures[calibration]["data_offset"]), "memory",
                             draw=draw)
    except (spice.SimulationError, measure.MeasurementError, threshold.ThresholdError,
            mismatch.MismatchError, ReachError) as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1

    print(f"data_level_mv = {level * 1e3:.1f}")
    print(f"data_level_source = {source}")
    print(f"full_steering_mv = {points[H1_CODES[0]][1] * 1e3:.1f}")
    for code, common in zip(H1_CODES, commons):
        tag = f"h1_{code}"
        print(f"summer_cm_{tag}_v = {common:.4f}")
        for probe in probes:
            if abs(probe.common - common) < 1e-9:
                name = (f"threshold_err_{tag}_trim_{probe.trim}_level_{probe.level}_mv" if probe.kind == "err"
                        else f"threshold_data_{tag}_trim_{probe.trim}_mv")
                if probe.threshold is None and end_threshold(probe) is not None:
                    print(f"{name} = beyond {end_threshold(probe) * 1e3:.2f}")
                elif probe.threshold is None:
                    print(f"{name} = none ({probe.inputs.min() * 1e3:.1f} to {probe.inputs.max() * 1e3:.1f})")
                else:
                    print(f"{name} = {probe.threshold * 1e3:.2f}")
        result = figures[code]
        print(f"reach_up_{tag}_mv = {result['reach_up'] * 1e3:.1f}")
        print(f"reach_down_{tag}_mv = {result['reach_down'] * 1e3:.1f}")
        print(f"reach_margin_{tag} = {result['margin']:.3f}")
        print(f"trim_step_{tag}_mv = {result['trim_step'] * 1e3:.3f}")
        print(f"level_step_{tag}_mv = {result['level_step'] * 1e3:.3f}")
        print(f"level_over_trim_{tag} = {result['ratio']:.3f}")
        print(f"trim_step_data_{tag}_mv = {result['data_step'] * 1e3:.3f}")
    print(f"reach_margin = {min(result['margin'] for result in figures.values()):.3f}")
    short = problems(figures, calibration)

    for probe in memories:
        label = f"err_level_{probe.level}" if probe.kind == "err" else "data"
        held = memory(probe.after_high, probe.after_low)
        if probe.kind == "err" and not abs(held) <= MEMORY_LIMIT:
            short.append(f"decision memory {held * 1e3:.2f} mV at level code {probe.level}, "
                         f"over {MEMORY_LIMIT * 1e3:.1f} mV")
        print(f"memory_{label}_mv = {held * 1e3:.2f}")
        print(f"kickback_{label}_mv = {probe.kickback * 1e3:.2f}")
        print(f"kickback_common_{label}_mv = {probe.kickback_common * 1e3:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    if short:
        print("reach: " + "; ".join(short), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
