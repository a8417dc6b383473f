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

# h1 sweep: v(step) moves in eighths and each (code, decision) state sits on a step value of
# its own. Where a code pin falls, the code leaves 0 or the held decisions swap, the change
# ramps over FALL_POINTS sweep points. At ff_m40c Newton cannot take those changes as a
# whole-rail step: a DAC branch that turns off must collapse its stack nodes against the
# gate tunnelling of its mirror fins, and each fallback to gmin stepping costs about 1.5 s.
# Ramps of 2 to 4 points fail as well, and 6 converge at every corner.
SWEEP_STEP = 1 / 8
FALL_POINTS = 6
RELTOL = 1e-4
STATE_MATCH = 1e-6

COPIES = {"top": TOP_CODE, "zero": 0}
LOAD_CELLS = ("rx_div", "rx_retime", "rx_dmx2")


class SummerError(RuntimeError):
    pass


# Circuit pieces

def bits_of(code, width=5):
    if not 0 <= code < 2 ** width:
        raise SummerError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def sweep_states(codes=CODES):
    """(code, held decision) in sweep order: Gray code up with the decisions at 0, then the
    decisions at 1 and the Gray code back down, so that one pin changes between states."""
    gray = [index ^ (index >> 1) for index in range(codes)]
    return [(code, 0) for code in gray] + [(code, 1) for code in reversed(gray)]


def state_steps(states):
    """v(step) of each state: FALL_POINTS sweep steps after a state where a code pin falls,
    the code leaves 0 or the decisions change, one sweep step after any other."""
    steps = [0.0]
    for (code, held), (following, held_next) in zip(states, states[1:]):
        slow = code & ~following or code == 0 and following or held != held_next
        steps.append(steps[-1] + (FALL_POINTS if slow else 1) * SWEEP_STEP)
    return steps


def step_pwl(steps, levels, scale=1.0):
    """B-source pwl of V(step) through (step, level) pairs."""
    points = ", ".join(f"{step:g},{scale * level:.6g}" for step, level in zip(steps, levels))
    return f"pwl(V(step), {points})"


def preamble(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", f".include {DFE}", "",
            "* Latch and stack nodes float at -40 C, so every node gets 10 Gohm to ground",
            ".option rshunt=1e10", ""]


def front_end(suffix, source):
    """Bias, and both CTLE stages at the boost code fed through the termination's 50 ohm.

    source is the differential input expression about the bias block's vcm.
    """
    s = suffix
    lines = [f"* Bias and front end{' of copy ' + s.strip('_') if s else ''}",
             f"Ibias{s} 0 ibias{s} {BIAS_CURRENT:g}",
             f"Xbias{s} ibias{s} nbias{s} vcm{s} vdd 0 rx_bias",
             f"Bin_p{s} ins_p{s} 0 V=V(vcm{s}) + ({source})/2",
             f"Bin_n{s} ins_n{s} 0 V=V(vcm{s}) - ({source})/2",
             f"Rterm_p{s} ins_p{s} in_p{s} {{50*rscale}}",
             f"Rterm_n{s} ins_n{s} in_n{s} {{50*rscale}}",
             f"Xctle1{s} in_p{s} in_n{s} mid_p{s} mid_n{s} boost3 boost2 boost1 boost0 nbias{s} vdd 0 rx_ctle",
             f"Xctle2{s} mid_p{s} mid_n{s} ctle_p{s} ctle_n{s} boost3 boost2 boost1 boost0 nbias{s} vdd 0 rx_ctle",
             ""]
    return lines


def static_codes():
    lines = ["* Boost and threshold codes"]
    for bit, level in enumerate(bits_of(BOOST_CODE, 4)):
        lines.append(f"Vboost{bit} boost{bit} 0 {'{vdd}' if level else '0'}")
    for prefix in ("tre", "tro", "trx", "lvl"):
        for bit, level in enumerate(bits_of(THRESHOLD_CODE, 7)):
            lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if level else '0'}")
    return lines + [""]


def dfe_instance(suffix, h1_pins, clocks=("cke", "cko")):
    s = suffix
    thresholds = " ".join(f"{prefix}{bit}" for prefix in ("tre", "tro", "trx", "lvl") for bit in range(6, -1, -1))
    return [f"Xdfe{s} ctle_p{s} ctle_n{s} {clocks[0]} {clocks[1]} cal {' '.join(h1_pins)}",
            f"+ {thresholds} nbias{s}",
            f"+ d_even{s} d_odd{s} d_err{s} sume_p{s} sume_n{s} sumo_p{s} sumo_n{s} vdd vdd vdd 0 rx_dfe", ""]


def control(body):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + body + [
        "echo tuba-run-complete", ".endc", ".end", ""]


# h1 at every code from operating points

def codes_circuit(vdd):
    """rx_dfe behind both CTLEs, its h1 code and held decisions following v(step) through
    sweep_states."""
    states = sweep_states()
    steps = state_steps(states)
    lines = ["* Supply", "Vdd vdd 0 {vdd}", ""]
    lines += front_end("", "0") + static_codes()
    lines += ["* Clocks low and cal off", "Vcke cke 0 0", "Vcko cko 0 0", "Vcal cal 0 0", ""]
    lines += ["* h1 code and held decisions against v(step), one pin ramping between states",
              "Vstep step 0 0"]
    for bit in range(5):
        lines.append(f"Bh1c{bit} h1c{bit} 0 V={step_pwl(steps, [code >> bit & 1 for code, _ in states], vdd)}")
    lines.append(f"Bheld held 0 V={step_pwl(steps, [held for _, held in states])}")
    lines += ["", "* Decisions held on both outputs of each slicer, so that no latch is left to settle",
              f"Bhold_even d_even 0 V={vdd:.6g}*V(held)", f"Bhold_even_n xdfe.qe_n 0 V={vdd:.6g}*(1-V(held))",
              f"Bhold_odd d_odd 0 V={vdd:.6g}*V(held)", f"Bhold_odd_n xdfe.qo_n 0 V={vdd:.6g}*(1-V(held))",
              "Vhold_err d_err 0 0", "Vhold_err_n xdfe.qx_n 0 {vdd}", ""]
    lines += ["* DFE"] + dfe_instance("", [f"h1c{bit}" for bit in range(4, -1, -1)])
    return lines


def guess_deck(header, netlist, vdd, data_file):
    """The sweep's circuit at code 0 without mismatch, every node printed."""
    lines = preamble("Operating point for the h1 sweep's initial guesses", header, netlist)
    lines += codes_circuit(vdd) + control(["op", f"print all > {data_file}"])
    return "\n".join(lines)


def read_guess(path):
    """{node: V} of a print-all file, branch currents and OSDI internal nodes left out."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text()):
        found[match[1].lower()] = float(match[2])
    if len(found) < 20:
        raise MeasurementError(f"{path.name} holds only {len(found)} node voltages")
    return found


def codes_deck(header, netlist, vdd, runs, guess):
    """One DC sweep over the codes and both decisions a seed; runs is [(include, data file)],
    each include setting every device's mismatch, and guess the nodesets."""
    lines = preamble("h1 at every code with the decisions held, over the mismatch seeds", header, netlist)
    lines += ["* At the default reltol of 1e-3 the outputs at a state move by up to 20 uV with the path",
              "* to it, more than h1 at code 0. 1e-4 agrees with 1e-5 within 0.2 uV.",
              f".option reltol={RELTOL:g}", ""]
    lines += codes_circuit(vdd)
    lines += ["* Initial guesses from the operating point without mismatch; without them every sweep",
              "* starts with gmin stepping, about half of its CPU time"]
    lines += [f".nodeset v({name})={value:.6g}" for name, value in guess.items()] + [""]
    last = state_steps(sweep_states())[-1]
    body = []
    for include, data_file in runs:
        body += [f".include {include}", f"dc vstep 0 {last:g} {SWEEP_STEP:g}",
                 "let sume = v(sume_p) - v(sume_n)", "let sumo = v(sumo_p) - v(sumo_n)",
                 f"wrdata {data_file} v(step) v(held) v(h1c4) v(h1c3) v(h1c2) v(h1c1) v(h1c0) sume sumo",
                 "destroy all"]
    lines += control(body)
    return "\n".join(lines)


def read_h1(path, vdd):
    """Signed h1 of both summers at every code, volts, from one seed's sweep.

    h1 = (output with the decision held at 0 - output held at 1) / 2. Only the points at the
    states' step values count; the points between them are ramps.
    """
    data = measure.read_wrdata(path, ["v(step)", "v(held)", "v(h1c4)", "v(h1c3)", "v(h1c2)",
                                      "v(h1c1)", "v(h1c0)", "sume", "sumo"])
    distance = np.abs(data["v(step)"][:, None] - np.array(state_steps(sweep_states()))[None, :])
    chosen = np.min(distance, axis=1) < STATE_MATCH
    if np.count_nonzero(chosen) != distance.shape[1]:
        raise MeasurementError(f"{Path(path).name}: {np.count_nonzero(chosen)} points at the states' "
                               f"steps, {distance.shape[1]} wanted")
    data = {name: column[chosen] for name, column in data.items()}
    pins = np.column_stack([data[f"v(h1c{bit})"] for bit in range(4, -1, -1)])
    if np.any((pins > 0.1 * vdd) & (pins < 0.9 * vdd)):
        raise MeasurementError(f"{Path(path).name}: a code pin sits between the rails at a state")
    codes = (pins > vdd / 2).astype(int) @ (2 ** np.arange(4, -1, -1))
    held = data["v(held)"]
    if np.any((held > 0.1) & (held < 0.9)):
        raise MeasurementError(f"{Path(path).name}: a held decision is neither 0 nor 1 at a state")
    ones = held > 0.5
    tables = {}
    for name, column in (("even", "sume"), ("odd", "sumo")):
        states = []
        for state in (~ones, ones):
            chosen = codes[state]
            if chosen.size != CODES or np.unique(chosen).size != CODES:
                raise MeasurementError(f"{Path(path).name}: the {name} summer lacks codes or repeats them")
            table = np.empty(CODES)
            table[chosen] = data[column][state]
            states.append(table)
        tables[name] = (states[0] - states[1]) / 2
    return tables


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
    return figures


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


def missing_cells(netlist, names=LOAD_CELLS):
    """Cells of the decision loads that the leaf netlist does not define."""
    text = Path(netlist).read_text()
    return [name for name in names if not re.search(rf"(?mi)^\.subckt\s+{name}\b", text)]


def tap_deck(header, netlist, vdd, points, stop, data_file, extra=()):
    """Two copies of the front end and rx_dfe on the same input and bench clocks, h1 at the top
    code in one and at code 0 in the other, slicers on rx_ckbuf and the decisions' real loads.

    extra names cells to include from circuits/, for those that the leaf netlist lacks.
    """
    lines = preamble("Tap settling at the top h1 code", header, netlist)
    if extra:
        lines += ["* Decision loads that the leaf netlist lacks"]
        lines += [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in extra] + [""]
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
    """Run the sweep and the transient, printing the figures of each as they come."""
    folder = Path(folder).resolve()
    device_list = mismatch.devices("rx_dfe", mismatch.netlist_texts(netlist, parents=("rx_dfe",)))
    started = cpu_children()
    results = {}

    # Initial guesses, then one DC sweep a seed in one run
    runs = []
    for seed in seeds:
        include = folder / f"seed_{seed}.inc"
        mismatch_include(include, seed, device_list, sigma, ["xdfe."])
        data_file = folder / f"h1_{seed}.txt"
        data_file.unlink(missing_ok=True)
        runs.append((include, data_file))
    guess_file = folder / "guess.txt"
    deck = folder / "h1_guess.sp"
    deck.write_text(guess_deck(header, netlist, vdd, guess_file))
    spice.run(deck, folder)
    deck = folder / "h1_codes.sp"
    deck.write_text(codes_deck(header, netlist, vdd, runs, read_guess(guess_file)))
    print(f"h1 sweep over {len(seeds)} seeds", flush=True)
    log = spice.run(deck, folder)
    tables = {seed: read_h1(data_file, vdd) for seed, (_, data_file) in zip(seeds, runs)}
    figures = h1_figures(tables)
    figures["h1_fallbacks"] = fallbacks(log)
    figures["h1_cpu_s"] = cpu_children() - started
    show(figures)
    results.update(figures)

    # Tap residual at the top code
    if tap:
        points, transitions, stop = input_pwl()
        data_file = folder / "tap.txt"
        mismatch_include(data_file.with_suffix(".inc"), TAP_SEED, device_list, sigma,
                         [f"xdfe_{name}." for name in COPIES])
        extra = missing_cells(netlist)
        if extra:
            print("decision loads from circuits/, not in the leaf netlist: " + " ".join(extra), flush=True)
        deck = folder / "tap.sp"
        deck.write_text(tap_deck(header, netlist, vdd, points, stop, data_file, extra))
        print(f"tap transient at code {TOP_CODE}, seed {TAP_SEED}", flush=True)
        spice.run(deck, folder)
        figures = tap_figures(measure.read_wrdata(data_file), vdd, transitions)
        figures["tap_seed"] = TAP_SEED
        show(figures)
        results.update(figures)
    results["cpu_s"] = cpu_children() - started
    show({"cpu_s": results["cpu_s"]})
    return results, tables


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
    except (spice.SimulationError, MeasurementError, mismatch.MismatchError, SummerError) as error:
        print(f"summer bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
