#!/usr/bin/env python3
"""Calibration leak bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane_deck  # noqa: E402
from tools import measure, spice  # noqa: E402

UI = lane_deck.UI
START_BITS = lane_deck.START_BITS
# rx_ctrl calibrates at its start codes (boost 8, h1 0); the bench clocks sit near the
# model's eye centre at those codes at tt_25c
CODES = {"boost": 8, "h1": 0, "clock_phase_ps": 41.0}

# Time step ceiling of the leak and search decks
MAX_STEP = 2e-12
SETTLE_BITS = 28
LEAK_BITS = 128
SEARCH_DECISIONS = 48
CODE_TOP = 128

SLICERS = {"even": ("cke", "d_even", "tre"),
           "odd": ("cko", "d_odd", "tro"),
           "err": ("cke", "d_err", "trx")}
PARENT_FILES = ["rx_dfe"]


# Measurements

class RailError(measure.MeasurementError):
    """A search that ended on an end of the code range, with the code it ended on."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


def sampling_instants(time, clock, vdd, start, stop):
    """Rising crossings of a slicer clock at vdd/2 inside [start, stop]."""
    instants = measure.crossings(time, clock, vdd / 2, "rise")
    instants = instants[(instants >= start) & (instants <= stop)]
    if instants.size == 0:
        raise measure.MeasurementError("no slicer clock edge inside the window")
    return instants


def sample(time, values, instants, name="waveform"):
    time, values = measure._waveform(time, values, name)
    instants = measure._series(f"{name} instants", instants)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise measure.MeasurementError(f"{name} sampled outside the simulated time")
    return np.interp(instants, time, values)


def leak_ratio(reference, leaked):
    """Least-squares share of the reference that appears in leaked, sign kept."""
    reference = measure._series("reference samples", reference)
    leaked = measure._series("leaked samples", leaked)
    if reference.size != leaked.size:
        raise measure.MeasurementError(f"{leaked.size} leaked samples against "
                                       f"{reference.size} reference samples")
    power = float(np.dot(reference, reference))
    if power == 0:
        raise measure.MeasurementError("reference carries no signal")
    return float(np.dot(reference, leaked) / power)


def largest(values):
    """Sample of largest magnitude, with its sign."""
    values = measure._series("samples", values)
    return float(values[np.argmax(np.abs(values))])


def ones_fraction(levels, vdd):
    """Share of decisions that are ones; a level between 25 % and 75 % of vdd counts half."""
    levels = measure._series("decision levels", levels)
    ones = levels >= 0.75 * vdd
    undecided = (levels > 0.25 * vdd) & ~ones
    count = int(np.sum(undecided))
    return (float(np.sum(ones)) + 0.5 * count) / levels.size, count


def vector(data, name):
    if name not in data:
        raise measure.MeasurementError(f"{name} missing from the run")
    return data[name]


def leak_figures(data_off, data_on, gates, vdd, start, stop):
    """Leak figures from a PRBS run with cal off and one with cal on.

    cal_leak is the share of the CTLE output of the cal-off run that appears across the
    summer gates of the cal-on run, fitted over the sampling instants of both phases.
    """
    gate_p, gate_n = gates
    ctle = vector(data_off, "v(ctle_p)") - vector(data_off, "v(ctle_n)")
    across = vector(data_on, f"v({gate_p})") - vector(data_on, f"v({gate_n})")
    reference, leaked, output = [], [], []
    for clock, summer in (("cke", "sume"), ("cko", "sumo")):
        summed = vector(data_on, f"v({summer}_p)") - vector(data_on, f"v({summer}_n)")
        edges_off = sampling_instants(data_off["time"], vector(data_off, f"v({clock})"), vdd,
                                      start, stop)
        edges_on = sampling_instants(data_on["time"], vector(data_on, f"v({clock})"), vdd,
                                     start, stop)
        count = min(edges_off.size, edges_on.size)
        reference.append(sample(data_off["time"], ctle, edges_off[:count], "CTLE output"))
        leaked.append(sample(data_on["time"], across, edges_on[:count], "summer gates"))
        output.append(sample(data_on["time"], summed, edges_on[:count], f"{summer} output"))
    reference, leaked, output = (np.concatenate(part) for part in (reference, leaked, output))
    return {"cal_leak": leak_ratio(reference, leaked),
            "leak_mv": largest(output) * 1e3,
            "leak_gate_mv": largest(leaked) * 1e3,
            "leak_mean_mv": float(np.mean(output)) * 1e3,
            "ctle_peak_mv": largest(reference) * 1e3,
            "leak_instants": int(reference.size)}


def decision_fraction(data, clock, decision, vdd, start, count):
    """Ones among the first count decisions after start, read one UI after each clock edge."""
    time = data["time"]
    instants = sampling_instants(time, vector(data, f"v({clock})"), vdd, start, time[-1] - UI)
    if instants.size < count:
        raise measure.MeasurementError(f"{instants.size} decisions, {count} needed")
    levels = sample(time, vector(data, f"v({decision})"), instants[:count] + UI, decision)
    return ones_fraction(levels, vdd)


def search_code(fraction_at, low=0, high=CODE_TOP):
    """Lowest threshold code at which at most half the decisions are ones.

    fraction_at(code) runs the slicer at one code. The search assumes more than half ones
    at low and at most half at high, and fails when the answer lands on either end.
    """
    tried = []
    bottom, top = low, high
    while top - bottom > 1:
        code = (bottom + top) // 2
        fraction = fraction_at(code)
        if not 0 <= fraction <= 1:
            raise measure.MeasurementError(f"ones fraction {fraction} at code {code}")
        tried.append((code, fraction))
        if fraction > 0.5:
            bottom = code
        else:
            top = code
    if bottom == low or top == high:
        raise RailError(f"50 % point outside codes {low + 1} to {high - 1}, search ended at {top}",
                        top)
    return top, tried


# Deck

def summer_gates(netlist):
    """Nets of the even summer's main pair gates, relative to the top of the deck.

    A summer that isolates its gates in calibration names them gate_p and gate_n, otherwise
    the gates sit on the second CTLE's output.
    """
    text = Path(netlist).read_text().lower()
    block = re.search(r"^\.subckt rx_summer .*?^\.ends", text, re.M | re.S)
    if block is None:
        raise measure.MeasurementError("netlist lacks rx_summer")
    if re.search(r"\sgate_p\s", block[0]) and re.search(r"\sgate_n\s", block[0]):
        return "xdfe.xsum_even.gate_p", "xdfe.xsum_even.gate_n"
    return "ctle_p", "ctle_n"


def transmitter(points, quiet):
    lines = ["* Transmitter, " + ("quiet" if quiet else "PRBS-7")]
    for side, sign in (("p", 1), ("n", -1)):
        pwl = " ".join(f"{time:.6e} {lane_deck.TX_COMMON + sign * level / 2:.6f}"
                       for time, level in points)
        lines += [f"Vtx_{side} txs_{side} 0 PWL({pwl})",
                  f"Rtx_{side} txs_{side} tx_{side} {lane_deck.TX_SOURCE}",
                  f"Ctx_{side} tx_{side} 0 {lane_deck.TX_PAD}"]
    return "\n".join(lines)


def code_sources(prefix, width, value):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if (value >> bit) & 1 else '0'}"
            for bit in range(width)]


def deck_text(header, netlist, codes, cal, quiet, thresholds, stop, probes, data_file):
    start = START_BITS * UI
    bits = measure.prbs7(int(round(stop / UI)) - START_BITS)
    points = [(0.0, 0.0), (stop, 0.0)] if quiet else lane_deck.transmitter_pwl(bits, start, hold=True)
    phase = codes["clock_phase_ps"] * 1e-12
    half = lane_deck.CLOCK_PERIOD / 2 - lane_deck.CLOCK_EDGE
    period = lane_deck.CLOCK_PERIOD
    edge = lane_deck.CLOCK_EDGE
    lines = [f"* Offset calibration, {'transmitter quiet' if quiet else 'PRBS-7'}, cal {cal}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in PARENT_FILES]
    lines += [f".include {lane_deck.CHANNEL}", "", transmitter(points, quiet), "",
              "* Channel", "Xchannel tx_p tx_n pad_p pad_n channel", "",
              "* Clocks at 6 GHz through 50 ohm",
              f"Vck_p cks_p 0 PULSE(0 {{vdd}} {phase:.6e} {edge} {edge} {half:.6e} {period:.6e})",
              f"Vck_n cks_n 0 PULSE({{vdd}} 0 {phase:.6e} {edge} {edge} {half:.6e} {period:.6e})",
              "Rck_p cks_p ck_p 50", "Rck_n cks_n ck_n 50", "",
              "* Divider reset, bias and supply",
              "Vrst rst 0 PWL(0 {vdd} 100p {vdd} 115p 0)",
              f"Ibias 0 ibias {lane_deck.BIAS_CURRENT}", "Vdd vdd 0 {vdd}", "", "* Codes",
              f"Vcal cal 0 {'{vdd}' if cal else '0'}"]
    lines += code_sources("boost", 4, codes["boost"])
    lines += code_sources("h1c", 5, 0)
    for prefix in ("tre", "tro", "trx", "lvl"):
        lines += code_sources(prefix, 7, thresholds.get(prefix, 64))
    lines += ["", "* Front end and DFE with the divider as clock load",
              "Xbias ibias nbias vcm vdd 0 rx_bias",
              "Xterm pad_p pad_n in_p in_n vcm 0 rx_term",
              "Xctle1 in_p in_n mid_p mid_n boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle",
              "Xctle2 mid_p mid_n ctle_p ctle_n boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle",
              "Xdfe ctle_p ctle_n cke cko cal h1c4 h1c3 h1c2 h1c1 h1c0",
              "+ tre6 tre5 tre4 tre3 tre2 tre1 tre0 tro6 tro5 tro4 tro3 tro2 tro1 tro0",
              "+ trx6 trx5 trx4 trx3 trx2 trx1 trx0 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 nbias",
              "+ d_even d_odd d_err sume_p sume_n sumo_p sumo_n vdd vdd vdd 0 rx_dfe",
              "Xckbuf ck_p ck_n cke cko ckdiv vdd 0 rx_ckbuf",
              "Xdiv ckdiv rst ck3 ck1p5 ck750 vdd 0 rx_div", "",
              "* Latch nodes float at -40 C and leave no operating point without a shunt",
              ".option rshunt=1e10",
              f".tran 1p {stop:.6e} 0 {MAX_STEP:.0e}", ".save " + " ".join(probes),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} " + " ".join(probes), "echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


class Bench:
    def __init__(self, folder, corner, overrides):
        self.folder = Path(folder).resolve()
        self.header, self.netlist = spice.setup(self.folder, corner, **overrides)
        lane_deck.check_netlist(self.netlist)
        for name in PARENT_FILES:
            if not (ROOT / "circuits" / f"{name}.sp").exists():
                raise measure.MeasurementError(f"circuits/{name}.sp is missing")
        if not lane_deck.CHANNEL.exists():
            raise measure.MeasurementError(f"{lane_deck.CHANNEL} is missing")
        self.vdd = float(lane_deck.header_values(self.header)["vdd"])
        self.codes = dict(CODES)
        self.gates = summer_gates(self.netlist)
        self.cpu = 0.0
        self.runs = 0

    def run(self, name, cal, quiet, thresholds, bits, probes):
        stop = (START_BITS + bits) * UI
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text(self.header, self.netlist, self.codes, cal, quiet, thresholds,
                                  stop, probes, f"{name}.txt"))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck, self.folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.runs += 1
        return measure.read_wrdata(self.folder / f"{name}.txt", probes)

    def window(self, count):
        start = (START_BITS + SETTLE_BITS) * UI
        return start, start + count * UI

    def leak(self):
        probes = ["v(ctle_p)", "v(ctle_n)", f"v({self.gates[0]})", f"v({self.gates[1]})",
                  "v(cke)", "v(cko)", "v(sume_p)", "v(sume_n)", "v(sumo_p)", "v(sumo_n)"]
        data = {}
        for cal in (0, 1):
            print(f"cal_leak: PRBS-7 run with cal {cal}", file=sys.stderr, flush=True)
            data[cal] = self.run(f"leak_cal{cal}", cal, False, {}, SETTLE_BITS + LEAK_BITS + 4, probes)
        return leak_figures(data[0], data[1], self.gates, self.vdd, *self.window(LEAK_BITS))

    def search(self, slicer, quiet):
        """Binary search of one slicer's threshold code for the 50 % point, cal asserted."""
        clock, decision, prefix = SLICERS[slicer]
        probes = [f"v({clock})", f"v({decision})"]
        bits = SETTLE_BITS + 2 * SEARCH_DECISIONS + 4
        start, _ = self.window(0)
        label = "quiet" if quiet else "prbs"

        def fraction_at(code):
            data = self.run(f"search_{slicer}_{label}_{code}", 1, quiet, {prefix: code}, bits, probes)
            fraction, undecided = decision_fraction(data, clock, decision, self.vdd, start,
                                                    SEARCH_DECISIONS)
            print(f"cal_leak: {slicer} {label} code {code} ones {fraction:.3f}"
                  + (f" ({undecided} undecided)" if undecided else ""), file=sys.stderr, flush=True)
            return fraction

        return search_code(fraction_at)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--param", action="append", default=[], help="name=value override")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--slicer", choices=sorted(SLICERS), default="even")
    parser.add_argument("--no-search", action="store_true", help="leak only")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / "runs" / "cal_leak" / args.corner)
    overrides = dict(item.split("=", 1) for item in args.param)
    try:
        bench = Bench(folder, args.corner, overrides)
        print(f"cal_leak: {args.corner}, summer gates at {bench.gates[0]}, {bench.folder}",
              file=sys.stderr, flush=True)
        results = bench.leak()
        failed = False
        if not args.no_search:
            for label, quiet in (("prbs", False), ("quiet", True)):
                try:
                    results[f"trim_code_{label}"], _ = bench.search(args.slicer, quiet)
                except RailError as error:
                    print(f"cal_leak: {args.slicer} {label}: {error}", file=sys.stderr)
                    results[f"trim_code_{label}"] = error.code
                    failed = True
            results["trim_code_difference"] = results["trim_code_prbs"] - results["trim_code_quiet"]
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"cal_leak: {error}", file=sys.stderr)
        return 1
    results["ngspice_runs"] = bench.runs
    results["cpu_seconds"] = bench.cpu
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    if "trim_code_difference" in results and abs(results["trim_code_difference"]) > 1:
        print("cal_leak: trim codes with and without data differ by more than 1 code", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
