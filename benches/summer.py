#!/usr/bin/env python3
"""h1 tap bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from tools import measure, mismatch, spice  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

DFE = ROOT / "circuits" / "rx_dfe.sp"
UI = 1 / 12e9
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 15e-12
BIAS_CURRENT = 100e-6
CODES = 32
TOP_CODE = CODES - 1
BOOST_CODE = 0
THRESHOLD_CODE = 64

# Mismatch draws, each over every device of rx_dfe
SEEDS = [1101, 1102, 1103, 1104, 1105, 1106, 1107, 1108, 1109, 1110,
         1111, 1112, 1113, 1114, 1115, 1116, 1117, 1118, 1119, 1120]
TAP_SEED = SEEDS[0]

# Tap transient: a slow square wave at the first CTLE's input, so that each decision holds
# for four clock periods and the tap is settled two clock periods after it switched
PHASE = 50e-12
HOLD_UI = 8
LEAD_UI = 4
TRANSITIONS = 2
INPUT_SWING = 0.3
INPUT_EDGE = 20e-12
PATH_GUESS = 25e-12
SETTLE_PERIODS = 2
TAP_STEP = 0.5e-12
TAP_MAX_STEP = 2e-12

# h1 sweep: v(step) moves in eighths and each code sits on a step value of its own. Where a
# code pin falls or the code leaves 0, the change ramps over FALL_POINTS sweep points. At
# ff_m40c Newton cannot take those changes as a whole-rail step: a DAC branch that turns off
# must collapse its stack nodes against the gate tunnelling of its mirror fins, and each
# fallback to gmin stepping costs about 1.5 s. Ramps of 2 to 4 points fail as well, and 6
# converge at every corner.
SWEEP_STEP = 1 / 8
FALL_POINTS = 6
RELTOL = 1e-4
STATE_MATCH = 1e-6

# Held decisions (tuba-port architecture, Benches and sign-off). Each slicer holds its decision
# by its threshold code at an end of the range, code 127 raising the threshold so that the
# slicer decides 0. The two phases are held opposite, so that each tap pushes its summer the way
# that summer's slicer is held, and the error slicer follows the even slicer on the same summer.
# Each copy of the sweep holds one state.
HOLD_CODES = {0: 127, 1: 0}
LEVEL_CODE = 64
HELD = {"low": {"even": 0, "odd": 1, "err": 0}, "high": {"even": 1, "odd": 0, "err": 1}}
SLICERS = {"even": ("d_even", "qe_n"), "odd": ("d_odd", "qo_n"), "err": ("d_err", "qx_n")}
SWING_SHARE = 0.9

# Clocked hold check: copies of the sweep's circuit at h1 codes 0 and 31 in both states, on
# the bench clocks through the clock buffer, from the operating point with the clocks low, for
# HOLD_PERIODS clock periods; the decisions are read over the last period. It times no edge, so
# its step ceiling is the clock edge over three.
HOLD_PERIODS = 2
HOLD_MAX_STEP = 5e-12
HOLD_CODES_H1 = (0, TOP_CODE)

# Settling run for the guesses: the clocks rise once, and the last SETTLE_KEEP is written. The
# decisions are taken within 100 ps; the tap nodes are still 12 mV from their end at 250 ps,
# which Newton takes from there.
SETTLE_RISE = 50e-12
SETTLE_STOP = 250e-12
SETTLE_KEEP = 5e-12

COPIES = {"top": TOP_CODE, "zero": 0}
LOAD_CELLS = ("rx_div", "rx_retime", "rx_dmx2")
DFE_CELLS = ("rx_slicer_lv",)


class SummerError(RuntimeError):
    pass


# Circuit pieces

def bits_of(code, width=5):
    if not 0 <= code < 2 ** width:
        raise SummerError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def sweep_codes(codes=CODES):
    """h1 codes in sweep order, Gray code up, so that one pin changes between codes."""
    return [index ^ (index >> 1) for index in range(codes)]


def code_steps(codes):
    """v(step) of each code: FALL_POINTS sweep steps after a code where a pin falls or the code
    leaves 0, one sweep step after any other."""
    steps = [0.0]
    for code, following in zip(codes, codes[1:]):
        slow = code & ~following or code == 0 and following
        steps.append(steps[-1] + (FALL_POINTS if slow else 1) * SWEEP_STEP)
    return steps


def step_pwl(steps, levels, scale=1.0):
    """B-source pwl of V(step) through (step, level) pairs."""
    points = ", ".join(f"{step:g},{scale * level:.6g}" for step, level in zip(steps, levels))
    return f"pwl(V(step), {points})"


def held_codes(held):
    """Threshold code of each slicer's DAC for a held state, the level at zero."""
    return {"tre": HOLD_CODES[held["even"]], "tro": HOLD_CODES[held["odd"]],
            "trx": HOLD_CODES[held["err"]], "lvl": LEVEL_CODE}


def cell_text(name):
    """One subcircuit, .subckt to .ends, from whichever file under circuits/ defines it."""
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        match = re.search(rf"(?msi)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", path.read_text())
        if match:
            return match[0]
    raise SummerError(f"no file under circuits/ defines {name}")


def missing_cells(netlist, names=DFE_CELLS + LOAD_CELLS):
    """Cells that the decks place and the leaf netlist does not define."""
    text = Path(netlist).read_text()
    return [name for name in names if not re.search(rf"(?mi)^\.subckt\s+{name}\b", text)]


def extra_cells(folder, netlist):
    """An include of the cells that the leaf netlist lacks, taken from circuits/; None if none."""
    names = missing_cells(netlist)
    if not names:
        return None
    print("cells from circuits/, not in the leaf netlist: " + " ".join(names), flush=True)
    path = Path(folder) / "extra_cells.sp"
    path.write_text("* Cells that the leaf netlist lacks\n" + "".join(cell_text(name) for name in names))
    return path


def preamble(title, header, netlist, extra=None):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".include {DFE}"]
    if extra:
        lines.append(f".include {extra}")
    return lines + ["", "* Latch and stack nodes float at -40 C, so every node gets 10 Gohm to ground",
                    ".option rshunt=1e10", ""]


def front_end(suffix, source):
    """Bias, and both CTLE stages at the boost code fed through the termination's 50 ohm.

    source is the differential input expression about the bias block's vcm.
    """
    s = suffix
    lines = [f"* Bias and front end{' of copy ' + s.strip('_') if s else ''}",
             f"Ibias{s} 0 ibias{s} {BIAS_CURRENT:g}",
             f"Xbias{s} ibias{s} nbias{s} vcm{s} vdd 0 rx_bias",
             f"Bin_p{s} ins_p{s} vcm{s} V=({source})/2",
             f"Bin_n{s} ins_n{s} vcm{s} V=-({source})/2",
             f"Rterm_p{s} ins_p{s} in_p{s} {{50*rscale}}",
             f"Rterm_n{s} ins_n{s} in_n{s} {{50*rscale}}",
             f"Xctle1{s} in_p{s} in_n{s} mid_p{s} mid_n{s} boost3 boost2 boost1 boost0 nbias{s} vdd 0 rx_ctle",
             f"Xctle2{s} mid_p{s} mid_n{s} ctle_p{s} ctle_n{s} boost3 boost2 boost1 boost0 nbias{s} vdd 0 rx_ctle",
             ""]
    return lines


def boost_codes():
    lines = ["* Boost code"]
    for bit, level in enumerate(bits_of(BOOST_CODE, 4)):
        lines.append(f"Vboost{bit} boost{bit} 0 {'{vdd}' if level else '0'}")
    return lines + [""]


def static_codes():
    lines = boost_codes()[:-1]
    lines[0] = "* Boost and threshold codes"
    for prefix in ("tre", "tro", "trx", "lvl"):
        for bit, level in enumerate(bits_of(THRESHOLD_CODE, 7)):
            lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if level else '0'}")
    return lines + [""]


def dfe_instance(suffix, h1_pins, clocks=("cke", "cko"), codes=None):
    """rx_dfe of a copy; codes ties each threshold DAC's pins to the rails at its code, and
    without it the pins are the static code sources."""
    s = suffix
    pins = []
    for prefix in ("tre", "tro", "trx", "lvl"):
        for bit in range(6, -1, -1):
            if codes is None:
                pins.append(f"{prefix}{bit}")
            else:
                pins.append("vdd" if bits_of(codes[prefix], 7)[bit] else "0")
    return [f"Xdfe{s} ctle_p{s} ctle_n{s} {clocks[0]} {clocks[1]} cal {' '.join(h1_pins)}",
            f"+ {' '.join(pins)} nbias{s}",
            f"+ d_even{s} d_odd{s} d_err{s} sume_p{s} sume_n{s} sumo_p{s} sumo_n{s} vdd vdd vdd 0 rx_dfe", ""]


def control(body):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + body + [
        "echo tuba-run-complete", ".endc", ".end", ""]


# h1 at every code from operating points

def codes_circuit(vdd, clock="{vdd}"):
    """One copy of rx_dfe behind both CTLEs for each held state, the h1 code following v(step)
    through sweep_codes and the clocks high; clock is the clock source's value."""
    codes = sweep_codes()
    steps = code_steps(codes)
    lines = ["* Supply", "Vdd vdd 0 {vdd}", ""]
    lines += boost_codes()
    lines += ["* Clocks high, so that each slicer holds the decision of its threshold code, and cal off",
              f"Vclock clock 0 {clock}", "Vcal cal 0 0", ""]
    lines += ["* h1 code against v(step), one pin ramping between codes", "Vstep step 0 0"]
    for bit in range(5):
        lines.append(f"Bh1c{bit} h1c{bit} 0 V={step_pwl(steps, [code >> bit & 1 for code in codes], vdd)}")
    lines.append("")
    pins = [f"h1c{bit}" for bit in range(4, -1, -1)]
    for name, held in HELD.items():
        lines += front_end(f"_{name}", "0")
        lines += [f"* DFE of copy {name}, even slicer held at {held['even']} and odd at {held['odd']} "
                  "by their threshold codes"]
        lines += dfe_instance(f"_{name}", pins, ("clock", "clock"), held_codes(held))
    return lines


def swing_lets():
    """ngspice lets of each slicer's q_p - q_n in each copy, and their names."""
    lets, names = [], []
    for name in HELD:
        for kind, (decision, complement) in SLICERS.items():
            vector = f"q_{kind}_{name}"
            lets.append(f"let {vector} = v({decision}_{name}) - v(xdfe_{name}.{complement})")
            names.append(vector)
    return lets, names


def settle_clock():
    """PWL of a clock that is low at the operating point and rises once."""
    rise = SETTLE_RISE + CLOCK_EDGE
    return f"PWL(0 0 {SETTLE_RISE:.6e} 0 {rise:.6e} {{vdd}})"


def settle_control(data_file):
    """Control lines of a settling transient that writes every node at its last few points."""
    return [f"tran {TAP_STEP:.3e} {SETTLE_STOP:.6e} {SETTLE_STOP - SETTLE_KEEP:.6e} {HOLD_MAX_STEP:.3e}",
            "set filetype=ascii", f"write {data_file}"]


def guess_deck(header, netlist, vdd, data_file, extra=None):
    """The sweep's circuit at code 0 without mismatch, its clocks rising once after the
    operating point, so that every slicer decides by its threshold code; every node written at
    the end."""
    lines = preamble("Held decisions at code 0, the h1 sweep's initial guesses", header, netlist, extra)
    lines += ["* Plain Newton never converges from zero here, so go straight to gmin stepping",
              ".option noopiter", ""]
    lines += codes_circuit(vdd, settle_clock())
    lines += control(settle_control(data_file))
    return "\n".join(lines)


def read_final(path):
    """{node: V} at the last point of an ASCII raw file, currents and device internal nodes
    left out."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    text = path.read_text(errors="replace")
    head, _, values = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t(\S+)$", head)
    if not names or not values.strip():
        raise MeasurementError(f"{path.name} holds no variables or no values")
    count = len(names)
    numbers = values.split()
    if len(numbers) % (count + 1):
        raise MeasurementError(f"{path.name}: the last point is cut short")
    last = numbers[-count:]
    found = {}
    for (_, name, kind), value in zip(names, last):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in name:
            try:
                found[match[1].lower()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path.name}: {name} reads {value}") from None
    if len(found) < 20:
        raise MeasurementError(f"{path.name} holds only {len(found)} node voltages")
    return found


def sweep_columns():
    lets, names = swing_lets()
    columns = (["v(step)"] + [f"v(h1c{bit})" for bit in range(4, -1, -1)]
               + [f"{summer}_{name}" for name in HELD for summer in ("sume", "sumo")] + names)
    return columns


def codes_deck(header, netlist, vdd, runs, guess, extra=None):
    """One DC sweep over the codes a seed, both held states side by side; runs is
    [(include, data file)], each include setting every device's mismatch, and guess the
    nodesets."""
    lines = preamble("h1 at every code with the decisions held by the slicers, over the mismatch seeds",
                     header, netlist, extra)
    lines += ["* At the default reltol of 1e-3 the outputs at a state move by up to 20 uV with the path",
              "* to it, more than h1 at code 0. 1e-4 agrees with 1e-5 within 0.2 uV.",
              f".option reltol={RELTOL:g}", ""]
    lines += codes_circuit(vdd)
    lines += ["* Initial guesses, each slicer on its held side, from the clocks' rise without mismatch.",
              "* From the operating point a latch needs gmin stepping, which brings it to its",
              "* metastable point, and without guesses every sweep starts that way."]
    lines += [f".nodeset v({name})={value:.6g}" for name, value in guess.items()] + [""]
    last = code_steps(sweep_codes())[-1]
    lets, _ = swing_lets()
    body = []
    for include, data_file in runs:
        body += [f".include {include}", f"dc vstep 0 {last:g} {SWEEP_STEP:g}"]
        body += [f"let {summer}_{name} = v({summer}_p_{name}) - v({summer}_n_{name})"
                 for name in HELD for summer in ("sume", "sumo")]
        body += lets + [f"wrdata {data_file} " + " ".join(sweep_columns()), "destroy all"]
    lines += control(body)
    return "\n".join(lines)


def code_rows(path, vdd, columns):
    """Columns of a sweep file at the codes' step values, in code order; the points between
    them are ramps."""
    data = measure.read_wrdata(path, columns)
    steps = code_steps(sweep_codes())
    distance = np.abs(data["v(step)"][:, None] - np.array(steps)[None, :])
    chosen = np.min(distance, axis=1) < STATE_MATCH
    if np.count_nonzero(chosen) != len(steps):
        raise MeasurementError(f"{Path(path).name}: {np.count_nonzero(chosen)} sweep points at the codes, "
                               f"{len(steps)} wanted")
    data = {name: values[chosen] for name, values in data.items()}
    pins = np.column_stack([data[f"v(h1c{bit})"] for bit in range(4, -1, -1)])
    if np.any((pins > 0.1 * vdd) & (pins < 0.9 * vdd)):
        raise MeasurementError(f"{Path(path).name}: a code pin sits between the rails at a code")
    codes = (pins > vdd / 2).astype(int) @ (2 ** np.arange(4, -1, -1))
    if np.unique(codes).size != CODES:
        raise MeasurementError(f"{Path(path).name}: the sweep lacks codes or repeats them")
    order = np.argsort(codes)
    return {name: values[order] for name, values in data.items()}


def read_h1(path, vdd):
    """Signed h1 of both summers at every code, volts, and the held decisions' smallest swing,
    from one seed's sweep.

    h1 = (output with the driving decision held at 0 - output held at 1) / 2, the two states
    taken from the two copies. The swing is q_p - q_n times the sign of the held decision, the
    smallest over the slicers, copies and codes.
    """
    outputs = code_rows(path, vdd, sweep_columns())
    tables = {"even": (outputs["sume_high"] - outputs["sume_low"]) / 2,
              "odd": (outputs["sumo_low"] - outputs["sumo_high"]) / 2}
    swings = [(2 * held[kind] - 1) * outputs[f"q_{kind}_{name}"]
              for name, held in HELD.items() for kind in SLICERS]
    tables["swing"] = float(np.min(swings))
    return tables


def swing_check(swing, vdd, what):
    """Fail unless the held decisions swing more than SWING_SHARE vdd with their sign."""
    if not swing > SWING_SHARE * vdd:
        raise MeasurementError(f"{what}: a held decision swings {swing * 1e3:.1f} mV with its threshold's "
                               f"sign, {SWING_SHARE * vdd * 1e3:.0f} mV or more needed")


def h1_figures(tables):
    """Figures in mV over seeds and both summers; tables is {seed: {"even": h1, "odd": h1}} in V."""
    if not tables:
        raise MeasurementError("no seed has an h1 table")
    rows = []
    for seed, pair in tables.items():
        for name in ("even", "odd"):
            if name not in pair:
                raise MeasurementError(f"seed {seed} has no {name} table")
            row = np.asarray(pair[name], dtype=float)
            if row.shape != (CODES,) or not np.all(np.isfinite(row)):
                raise MeasurementError(f"seed {seed}, {name} summer: {row.size} finite codes wanted {CODES}")
            rows.append(row)
    rows = np.array(rows) * 1e3
    steps = np.diff(rows, axis=1)
    lsb = rows[:, TOP_CODE] / TOP_CODE
    figures = {
        "h1_max_mv": float(np.min(rows[:, TOP_CODE])),
        "h1_step_mv": float(np.max(np.abs(steps))),
        "h1_min_step_mv": float(np.min(steps)),
        "h1_zero_mv": float(np.max(np.abs(rows[:, 0]))),
        "h1_lsb_mv": float(np.mean(lsb)),
        "seeds": len(tables),
    }
    even_odd = rows[0::2, TOP_CODE] - rows[1::2, TOP_CODE]
    figures["h1_even_odd_mv"] = float(np.max(np.abs(even_odd)))
    if len(tables) > 1:
        figures["h1_even_odd_3sigma_mv"] = float(3 * np.std(even_odd, ddof=1))
        # Spread of each code step in LSB of its own DAC, the worst step of the 31
        figures["h1_step_sigma_lsb"] = float(np.max(np.std(steps / lsb[:, None], axis=0, ddof=1)))
    swings = [pair["swing"] for pair in tables.values() if "swing" in pair]
    if swings:
        if len(swings) != len(tables) or not np.all(np.isfinite(swings)):
            raise MeasurementError("a seed has no held decision swing")
        figures["held_swing_min_v"] = float(np.min(swings))
    return figures


# Decisions held with the clocks running

def hold_copies():
    """(name, h1 code, held state) of each copy of the clocked hold check."""
    return [(f"{state}{code}", code, held) for code in HOLD_CODES_H1 for state, held in HELD.items()]


def hold_deck(header, netlist, vdd, stop, data_file, extra=None):
    """A copy of the sweep's circuit, with its own clock buffer, for each h1 code and held
    state, the input at zero and the threshold codes at their ends, from the operating point
    with the clocks low and no guess of the decisions."""
    lines = preamble("Decisions held by the threshold codes on running clocks", header, netlist, extra)
    lines += ["* Plain Newton never converges from zero here, so go straight to gmin stepping, which",
              "* leaves every latch near its balanced point", ".option noopiter", ""]
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines += ["* Supply", "Vdd vdd 0 {vdd}", "",
              "* Bench clocks at 6 GHz, both low at the operating point",
              f"Vck_p cks_p 0 PULSE(0 {{vdd}} {PHASE:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.6e} {CLOCK_PERIOD:.6e})",
              f"Vck_n cks_n 0 PULSE(0 {{vdd}} {PHASE + UI:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.6e} "
              f"{CLOCK_PERIOD:.6e})", "Vcal cal 0 0", ""]
    lines += boost_codes()
    probes = ["v(cke_" + hold_copies()[0][0] + ")"]
    for name, code, held in hold_copies():
        s = f"_{name}"
        lines += front_end(s, "0")
        lines += [f"* Clock buffer and DFE of copy {name}, h1 code {code}, even slicer held at "
                  f"{held['even']} and odd at {held['odd']}",
                  f"Rck_p{s} cks_p ck_p{s} 50", f"Rck_n{s} cks_n ck_n{s} 50",
                  f"Xckbuf{s} ck_p{s} ck_n{s} cke{s} cko{s} ckdiv{s} vdd 0 rx_ckbuf"]
        pins = ["vdd" if bit else "0" for bit in reversed(bits_of(code))]
        lines += dfe_instance(s, pins, (f"cke{s}", f"cko{s}"), held_codes(held))
        for decision, complement in SLICERS.values():
            probes += [f"v({decision}{s})", f"v(xdfe{s}.{complement})"]
    lines += [f".tran {TAP_STEP:.3e} {stop:.6e} 0 {HOLD_MAX_STEP:.3e}", ".save " + " ".join(probes)]
    lines += control([f".include {data_file.with_suffix('.inc')}", "run",
                      "linearize " + " ".join(probes), f"wrdata {data_file} " + " ".join(probes)])
    return "\n".join(lines)


def hold_stop():
    return PHASE + HOLD_PERIODS * CLOCK_PERIOD


def hold_figures(data, vdd, stop):
    """Smallest swing of each held decision with its threshold's sign over the last clock
    period of the run, worst of the copies, and the worst copy and slicer."""
    time = np.asarray(data.get("time", []), dtype=float)
    if time.size < 2 or time[-1] < stop - 2 * TAP_STEP:
        raise MeasurementError("the clocked hold run stops early")
    window = time >= stop - CLOCK_PERIOD
    worst, where = np.inf, ""
    for name, _, held in hold_copies():
        for kind, (decision, complement) in SLICERS.items():
            try:
                swing = data[f"v({decision}_{name})"] - data[f"v(xdfe_{name}.{complement})"]
            except KeyError as error:
                raise MeasurementError(f"the clocked hold run lacks {error.args[0]}") from None
            found = float(np.min((2 * held[kind] - 1) * swing[window]))
            if not np.isfinite(found):
                raise MeasurementError(f"{kind} slicer of copy {name} is not a number")
            if found < worst:
                worst, where = found, f"{kind} slicer of copy {name}"
    return {"held_swing_clocked_min_v": worst}, where


# Tap settling in one transient

def sampling_guess(index, odd=False):
    """Approximate clock crossing at the slicers, for placing the input's edges."""
    return PHASE + CLOCK_EDGE / 2 + 18e-12 + (2 * index + (1 if odd else 0)) * UI


def input_pwl():
    """Differential (time, V) points: low for LEAD_UI, then TRANSITIONS steps HOLD_UI apart.

    Each edge reaches the summers about half a UI before an even sampling instant.
    """
    levels = [-INPUT_SWING / 2 * (-1) ** index for index in range(TRANSITIONS + 1)]
    points = [(0.0, levels[0])]
    times = []
    for index in range(1, TRANSITIONS + 1):
        clock = (LEAD_UI + (index - 1) * HOLD_UI) // 2
        centre = sampling_guess(clock) - UI / 2 - PATH_GUESS
        points += [(centre - INPUT_EDGE / 2, levels[index - 1]), (centre + INPUT_EDGE / 2, levels[index])]
        times.append(centre)
    stop = times[-1] + (HOLD_UI - 0.5) * UI
    return points, times, stop


def tap_deck(header, netlist, vdd, points, stop, data_file, extra=None):
    """Two copies of the front end and rx_dfe on the same input and bench clocks, h1 at the top
    code in one and at code 0 in the other, slicers on rx_ckbuf and the decisions' real loads.

    extra is an include of the cells that the leaf netlist lacks.
    """
    lines = preamble("Tap settling at the top h1 code", header, netlist, extra)
    text = " ".join(f"{time:.6e} {value:.5f}" for time, value in points)
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines += ["* Supply", "Vdd vdd 0 {vdd}", "",
              "* Differential input, a slow square wave", f"Vpattern pattern 0 PWL({text})", "",
              "* Bench clocks at 6 GHz, both low at the operating point",
              f"Vck_p cks_p 0 PULSE(0 {{vdd}} {PHASE:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.6e} {CLOCK_PERIOD:.6e})",
              f"Vck_n cks_n 0 PULSE(0 {{vdd}} {PHASE + UI:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.6e} "
              f"{CLOCK_PERIOD:.6e})",
              "Vrst rst 0 PWL(0 {vdd} 100p {vdd} 115p 0)", "Vcal cal 0 0", ""]
    lines += static_codes()
    for name, code in COPIES.items():
        s = f"_{name}"
        lines += front_end(s, "V(pattern)")
        lines += [f"* Clock buffer and DFE of copy {name}, h1 code {code}",
                  f"Rck_p{s} cks_p ck_p{s} 50", f"Rck_n{s} cks_n ck_n{s} 50",
                  f"Xckbuf{s} ck_p{s} ck_n{s} cke{s} cko{s} ckdiv{s} vdd 0 rx_ckbuf"]
        pins = ["vdd" if bit else "0" for bit in reversed(bits_of(code))]
        lines += dfe_instance(s, pins, (f"cke{s}", f"cko{s}"))
        lines += [f"* Decision loads of copy {name} as in rx_lane",
                  f"Xdiv{s} ckdiv{s} rst ck3{s} ck1p5{s} ck750{s} vdd 0 rx_div",
                  f"Xret_even{s} d_even{s} cko{s} r_even{s} vdd 0 rx_retime",
                  f"Xret_err{s} d_err{s} cko{s} r_err{s} vdd 0 rx_retime",
                  f"Xdmx_odd{s} d_odd{s} ck3{s} s_odd0{s} s_odd1{s} vdd 0 rx_dmx2", ""]
        lines += [f"* Latches of copy {name} start resolved to the input's first level. Left to the",
                  "* operating point they sit half way, the tap and DAC nodes collapse, and the DAC then",
                  "* recharges them for nanoseconds while kicking nbias"]
        for decision, complement in (("d_even", "qe_n"), ("d_odd", "qo_n"), ("d_err", "qx_n")):
            lines.append(f".ic v({decision}{s})=0 v(xdfe{s}.{complement})={vdd:.6g}")
        lines.append("")
    probes = []
    for name in COPIES:
        probes += [f"v({net}_{name})" for net in ("sume_p", "sume_n", "sumo_p", "sumo_n", "cke", "cko",
                                                   "d_even", "d_odd")]
    lines += [f".tran {TAP_STEP:.3e} {stop:.6e} 0 {TAP_MAX_STEP:.3e}", ".save " + " ".join(probes)]
    lines += control([f".include {data_file.with_suffix('.inc')}", "run",
                      "linearize " + " ".join(probes), f"wrdata {data_file} " + " ".join(probes)])
    return "\n".join(lines)


def tap_residuals(time, wave, drive_clock, sample_clock, decisions, start, settle_periods=SETTLE_PERIODS):
    """Settling residual of a tap at each change of its driving decision, volts, signed.

    Each decision change is owned by the last driving clock crossing before it. The output is
    read at the next crossing of the summer's own clock after that edge, and again
    settle_periods crossings later, where the tap has settled; the residual is the first
    reading less the second. Changes before start are left out.
    """
    time, wave = measure._waveform(time, wave, "summer output")
    drive_clock = np.asarray(drive_clock, dtype=float)
    sample_clock = np.asarray(sample_clock, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    found = []
    for change in decisions[decisions > start]:
        earlier = drive_clock[drive_clock < change]
        if earlier.size == 0 or change - earlier[-1] > UI:
            raise MeasurementError(f"no driving clock edge within a UI before the decision at "
                                   f"{change * 1e12:.1f} ps")
        edge = earlier[-1]
        later = np.nonzero(sample_clock > edge)[0]
        if later.size <= settle_periods:
            raise MeasurementError(f"the run ends before the tap switched at {change * 1e12:.1f} ps settles")
        sample, settled = sample_clock[later[0]], sample_clock[later[settle_periods]]
        if sample - edge > 1.5 * UI:
            raise MeasurementError(f"no sampling edge within 1.5 UI after {edge * 1e12:.1f} ps")
        if np.any((decisions > change) & (decisions < settled)) or settled > time[-1]:
            raise MeasurementError(f"the tap switched at {change * 1e12:.1f} ps does not hold until it settles")
        reading, final = np.interp([sample, settled], time, wave)
        found.append((edge, sample, float(reading - final), float(final)))
    return found


def tap_figures(data, vdd, transitions):
    """Worst tap residual over both summers and every change, with the settled tap step."""
    residuals, steps, worst = [], [], {}
    for own, drive, clock_own, clock_drive in (("sume", "d_odd", "cke", "cko"), ("sumo", "d_even", "cko", "cke")):
        waves, changes = {}, {}
        for name in COPIES:
            waves[name] = data[f"v({own}_p_{name})"] - data[f"v({own}_n_{name})"]
            changes[name] = measure.crossings(data["time"], data[f"v({drive}_{name})"], vdd / 2)
            changes[name] = changes[name][changes[name] > transitions[0]]
            if changes[name].size != len(transitions):
                raise MeasurementError(f"{drive} of copy {name} changed {changes[name].size} times "
                                       f"after the first input edge, {len(transitions)} wanted")
        tap = waves["top"] - waves["zero"]
        clocks = {kind: measure.crossings(data["time"], data[f"v({kind}_top)"], vdd / 2, "rise")
                  for kind in (clock_own, clock_drive)}
        found = tap_residuals(data["time"], tap, clocks[clock_drive], clocks[clock_own], changes["top"],
                              transitions[0])
        residuals += [abs(item[2]) for item in found]
        worst["even" if own == "sume" else "odd"] = max(abs(item[2]) for item in found)
        finals = [item[3] for item in found]
        steps += list(np.abs(np.diff(finals)))
    return {"tap_residual_mv": max(residuals) * 1e3, "tap_residual_even_mv": worst["even"] * 1e3,
            "tap_residual_odd_mv": worst["odd"] * 1e3, "tap_step_mv": min(steps) * 1e3,
            "tap_edges": len(residuals)}


# Bench

def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def header_vdd(header):
    value = spice.values(Path(header).read_text().replace(".param", "")).get("vdd")
    if value is None:
        raise SummerError(f"{header} sets no vdd")
    return value


def mismatch_include(path, seed, device_list, sigma, prefixes):
    values = mismatch.draw(seed, device_list, sigma)
    count = 0
    lines = []
    for prefix in prefixes:
        lines += mismatch.alter_lines(values, {"": prefix})
        count += len(values)
    Path(path).write_text(f"* Threshold mismatch of rx_dfe, seed {seed}\n" + "\n".join(lines) + "\n")
    return count


def fallbacks(log):
    """Fallbacks of a DC run from Newton to gmin stepping, source stepping or the transient op."""
    return len(re.findall(r"(?m)^Note: Starting (dynamic gmin|true gmin|source) stepping|"
                          r"^Note: Transient op started", log))


def show(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def run_bench(folder, header, netlist, vdd, sigma, seeds=SEEDS, tap=True):
    """Run the sweep and the transients, printing the figures of each as they come."""
    folder = Path(folder).resolve()
    started = cpu_children()
    results = {}
    try:
        measure_all(folder, header, netlist, vdd, sigma, seeds, tap, results)
    finally:
        results["cpu_s"] = cpu_children() - started
        show({"cpu_s": results["cpu_s"]})
    return results


def measure_all(folder, header, netlist, vdd, sigma, seeds, tap, results):
    extra = extra_cells(folder, netlist)
    texts = mismatch.netlist_texts(netlist, parents=("rx_dfe",)) + ([extra.read_text()] if extra else [])
    device_list = mismatch.devices("rx_dfe", texts)
    started = cpu_children()

    # Initial guesses, then one DC sweep a seed in one run
    runs = []
    for seed in seeds:
        include = folder / f"seed_{seed}.inc"
        mismatch_include(include, seed, device_list, sigma, [f"xdfe_{name}." for name in HELD])
        data_file = folder / f"h1_{seed}.txt"
        data_file.unlink(missing_ok=True)
        runs.append((include, data_file))
    guess_file = folder / "guess.raw"
    deck = folder / "h1_guess.sp"
    deck.write_text(guess_deck(header, netlist, vdd, guess_file, extra))
    spice.run(deck, folder)
    deck = folder / "h1_codes.sp"
    deck.write_text(codes_deck(header, netlist, vdd, runs, read_final(guess_file), extra))
    print(f"h1 sweep over {len(seeds)} seeds, decisions held by the slicers", flush=True)
    log = spice.run(deck, folder)
    tables = {seed: read_h1(data_file, vdd) for seed, (_, data_file) in zip(seeds, runs)}
    figures = h1_figures(tables)
    figures["h1_fallbacks"] = fallbacks(log)
    figures["h1_cpu_s"] = cpu_children() - started
    show(figures)
    results.update(figures)
    swing_check(figures["held_swing_min_v"], vdd, "h1 sweep")

    # Decisions from the end codes alone, on running clocks
    data_file = folder / "hold.txt"
    mismatch_include(data_file.with_suffix(".inc"), TAP_SEED, device_list, sigma,
                     [f"xdfe_{name}." for name, _, _ in hold_copies()])
    deck = folder / "hold.sp"
    stop = hold_stop()
    deck.write_text(hold_deck(header, netlist, vdd, stop, data_file, extra))
    print(f"clocked hold at h1 codes {' and '.join(str(code) for code in HOLD_CODES_H1)}, seed {TAP_SEED}",
          flush=True)
    spice.run(deck, folder)
    figures, where = hold_figures(measure.read_wrdata(data_file), vdd, stop)
    show(figures)
    print(f"smallest clocked swing at the {where}", flush=True)
    results.update(figures)
    swing_check(figures["held_swing_clocked_min_v"], vdd, f"clocked hold, {where}")

    # Tap residual at the top code
    if tap:
        points, transitions, stop = input_pwl()
        data_file = folder / "tap.txt"
        mismatch_include(data_file.with_suffix(".inc"), TAP_SEED, device_list, sigma,
                         [f"xdfe_{name}." for name in COPIES])
        deck = folder / "tap.sp"
        deck.write_text(tap_deck(header, netlist, vdd, points, stop, data_file, extra))
        print(f"tap transient at code {TOP_CODE}, seed {TAP_SEED}", flush=True)
        spice.run(deck, folder)
        figures = tap_figures(measure.read_wrdata(data_file), vdd, transitions)
        figures["tap_seed"] = TAP_SEED
        show(figures)
        results.update(figures)


def main():
    parser = argparse.ArgumentParser(description="h1 tap of rx_dfe over every code and the mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N of the fixed seeds")
    parser.add_argument("--no-tap", action="store_true", help="leave out the tap transient")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / "runs" / "summer" / args.corner).resolve()
    header, netlist = spice.setup(folder, args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or header_vdd(header))
    sigma_text = os.environ.get("SIGNOFF_VT_SIGMA_FIN")
    sigma = float(sigma_text) if sigma_text else mismatch.sigma_from_header(header)
    try:
        run_bench(folder, header, netlist, vdd, sigma, SEEDS[:args.seeds], not args.no_tap)
    except (spice.SimulationError, MeasurementError, mismatch.MismatchError, SummerError, OSError) as error:
        print(f"summer bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
