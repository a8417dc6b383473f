"""Characterisation decks"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import lane_deck  # noqa: E402
import summer as summer_bench  # noqa: E402
from tools import spice  # noqa: E402

UI = lane_deck.UI
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = lane_deck.CLOCK_EDGE
# Timing decks keep a 2 ps ceiling, because they measure clock delays to a picosecond
MAX_STEP = 2e-12

# Every transient deck takes at least this many time steps across the shortest clock, code or
# data edge that it drives. A convergence check can lower every deck's ceiling further.
EDGE_STEPS = 2
STEP_LIMIT = None
DFE = ROOT / "circuits" / "rx_dfe.sp"
CHANNEL = lane_deck.CHANNEL
CODE_EDGE = 20e-12

# Edges of the DFE run's second CTLE input and of the aperture run's input steps
MID_EDGE = 10e-12
APERTURE_STEP_EDGE = 2e-12

THDAC = ROOT / "circuits" / "rx_thdac.sp"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# AC grids: every block on 375 MHz steps, the channel on 25 MHz steps for its slow tail
BLOCK_STEP = 375e6
BLOCK_POINTS = 214
CHANNEL_STEP = 25e6
CHANNEL_POINTS = 1920
CHANNEL_DC = 1e6

# Held decisions of the single-copy DC and AC decks: the even and error slicers at 0 and the odd
# slicer at 1, each by its threshold code at an end of the range, with the clocks high. The h1
# deck holds both states side by side, as the summer bench does.
HELD = summer_bench.HELD
HELD_STATE = "low"
SLICERS = summer_bench.SLICERS
SWING_SHARE = summer_bench.SWING_SHARE
CAL_POINTS = 32

# The clock buffer and decision loads, which the AC decks leave out
LOAD_PREFIXES = ("xckbuf.", "xdiv.", "xret_even.", "xret_err.", "xdmx_odd.")
LOAD_NETS = {"ck_p", "ck_n", "ckdiv", "rst", "ck3", "ck1p5", "ck750", "r_even", "r_err", "s_odd0", "s_odd1"}

DIFFERENTIALS = {"pad": ("pad_p", "pad_n"), "in": ("in_p", "in_n"), "mid": ("mid_p", "mid_n"),
                 "ctle": ("ctle_p", "ctle_n"), "sume": ("sume_p", "sume_n"),
                 "sumo": ("sumo_p", "sumo_n")}


class DeckError(ValueError):
    pass


# Pieces shared by every deck

def dfe_parameters(path=DFE):
    """Instance parameters (name=value words) of every X line of rx_dfe, by lower-case name."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = {}
    for line in text.splitlines():
        code = line.split("$")[0].strip()
        if code.lower().startswith("x"):
            words = code.split()
            found[words[0].lower()] = " ".join(word for word in words[1:] if "=" in word)
    for name in ("xslc_even", "xslc_odd", "xslc_err", "xsum_even", "xsum_odd", "xh1dac", "xthdac_even",
                 "xthdac_odd", "xthdac_err", "xlvdac_err"):
        if name not in found:
            raise DeckError(f"{name} is missing from {Path(path).name}")
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise DeckError(f"{text} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def preamble(title, header, netlist, channel=False, dfe=False):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if dfe:
        lines.append(f".include {DFE}")
    if channel:
        lines.append(f".include {CHANNEL}")
    lines += ["", "* Latch and stack nodes float at -40 C, so every node gets 10 Gohm to ground",
              ".option rshunt=1e10", ""]
    return lines


def supply_and_bias(suffix=""):
    """The supply and the bias block; a copy's suffix gives it a bias block of its own."""
    s = suffix
    lines = [f"* Bias of copy {s.strip('_')}"] if s else ["* Supply and bias", "Vdd vdd 0 {vdd}"]
    return lines + [f"Ibias{s} 0 ibias{s} {lane_deck.BIAS_CURRENT}", f"Xbias{s} ibias{s} nbias{s} vcm{s} vdd 0 rx_bias", ""]


def bits_of(value, width):
    if not 0 <= value < 2 ** width:
        raise DeckError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def code_sources(prefix, width, value):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if level else '0'}"
            for bit, level in enumerate(bits_of(value, width))]


def code_schedule(prefix, width, schedule, vdd):
    """PWL code pins: schedule is [(time, code), ...], the first at time 0."""
    if not schedule or schedule[0][0] != 0:
        raise DeckError("a code schedule starts at time 0")
    lines = []
    for bit in range(width):
        points = []
        previous = None
        for time, code in schedule:
            level = bits_of(code, width)[bit] * vdd
            if previous is not None and level != previous:
                points += [(time, previous), (time + CODE_EDGE, level)]
            elif previous is None:
                points.append((0.0, level))
            previous = level
        text = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 PWL({text})")
    return lines


def bench_clocks(phase):
    """6 GHz complementary clocks through 50 ohm, ck_p rising at phase.

    ck_n starts low and first rises one UI after ck_p, the same waveform as the lane's from
    phase on, so that the operating point finds every slicer in reset.
    """
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    timing = f"{spice.exact(CLOCK_EDGE)} {spice.exact(CLOCK_EDGE)} {spice.exact(half)} {spice.exact(CLOCK_PERIOD)}"
    return ["* Bench clocks at 6 GHz through 50 ohm, both low at the operating point",
            "* Times are written in full, because each edge of ck_p falls on an edge of ck_n, and",
            "* two breakpoints a rounding apart cut the next time step to a few attoseconds",
            f"Vck_p cks_p 0 PULSE(0 {{vdd}} {spice.exact(phase)} {timing})",
            f"Vck_n cks_n 0 PULSE(0 {{vdd}} {spice.exact(phase + UI)} {timing})",
            "Rck_p cks_p ck_p 50", "Rck_n cks_n ck_n 50", ""]


def front_end(suffix=""):
    s = suffix
    return ["* Termination and two CTLE stages" + (f" of copy {s.strip('_')}" if s else ""),
            f"Xterm{s} pad_p{s} pad_n{s} in_p{s} in_n{s} vcm{s} 0 rx_term",
            f"Xctle1{s} in_p{s} in_n{s} mid_p{s} mid_n{s} boost3 boost2 boost1 boost0 nbias{s} vdd 0 rx_ctle",
            f"Xctle2{s} mid_p{s} mid_n{s} ctle_p{s} ctle_n{s} boost3 boost2 boost1 boost0 nbias{s} vdd 0 rx_ctle", ""]


def held_thresholds(state=HELD_STATE):
    """Even, odd and error threshold codes that hold a state's decisions."""
    codes = summer_bench.held_codes(HELD[state])
    return tuple(codes[prefix] for prefix in ("tre", "tro", "trx"))


def dfe_instance(thresholds=(64, 64, 64)):
    """rx_dfe on the second CTLE with its own threshold DACs at static codes and the level at
    zero."""
    lines = ["* DFE with its own threshold DACs at static codes"]
    for prefix, value in zip(("tre", "tro", "trx", "lvl"), tuple(thresholds) + (summer_bench.LEVEL_CODE,)):
        lines += code_sources(prefix, 7, value)
    codes = " ".join(f"{prefix}{bit}" for prefix in ("tre", "tro", "trx", "lvl") for bit in range(6, -1, -1))
    lines += ["Xdfe ctle_p ctle_n cke cko cal h1c4 h1c3 h1c2 h1c1 h1c0",
              f"+ {codes} nbias",
              "+ d_even d_odd d_err sume_p sume_n sumo_p sumo_n vdd vdd vdd 0 rx_dfe", ""]
    return lines


def decision_loads():
    """The decisions' next stages as in rx_lane: retiming flops and the odd demux's first stage."""
    return ["* Divider for the demux clock, retiming flops and the first odd demux stage",
            "Vrst rst 0 PWL(0 {vdd} 100p {vdd} 115p 0)",
            "Xdiv ckdiv rst ck3 ck1p5 ck750 vdd 0 rx_div",
            "Xret_even d_even cko r_even vdd 0 rx_retime", "Xret_err d_err cko r_err vdd 0 rx_retime",
            "Xdmx_odd d_odd ck3 s_odd0 s_odd1 vdd 0 rx_dmx2", ""]


def nodesets(seed, prefix_map=None, loads=True):
    """Initial guesses from the seed operating point, renamed for this deck's hierarchy.

    The cold corners and the bistable latches otherwise send every operating point through
    gmin stepping, which costs about 0.6 s a point. loads=False leaves out the clock buffer
    and the decision loads.
    """
    lines = ["* Initial guesses from the seed operating point"]
    for name, value in seed.items():
        if not loads and is_load(name):
            continue
        for old, new in (prefix_map or {}).items():
            if name.startswith(old):
                name = new + name[len(old):]
                break
        lines.append(f".nodeset v({name})={value:.6g}")
    return lines + [""]


def dac_guesses(seed, prefix, outputs, code, vdd):
    """The seed's guesses with one threshold DAC moved from code 64, the seed's, to code.

    Its code inverters follow the code's bits, and its ladder and outputs, which the bits move,
    are left to Newton. Guesses of the old code send the operating point through gmin stepping.
    """
    if code == 64:
        return dict(seed)
    found = {}
    for name, value in seed.items():
        if name in outputs:
            continue
        if name.startswith(prefix):
            match = re.fullmatch(r"code(\d)_([bd])", name[len(prefix):])
            if match is None:
                continue
            bit = (code >> int(match[1])) & 1
            value = vdd * (1 - bit if match[2] == "b" else bit)
        found[name] = value
    return found


def is_load(name):
    return name.startswith(LOAD_PREFIXES) or name in LOAD_NETS


def control(body):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + body + [
        "echo tuba-run-complete", ".endc", ".end", ""]


def differential_lets(names):
    lines = []
    for name in names:
        p, n = DIFFERENTIALS[name]
        lines += [f"let {name}_re = real(v({p}) - v({n}))", f"let {name}_im = imag(v({p}) - v({n}))"]
    return lines


def ac_columns(names):
    return " ".join(f"{name}_re {name}_im" for name in names)


# Seed operating point and held decisions

def seed_deck(header, netlist, vdd, data_file):
    """The transient decks' circuit at rest: pads at zero differential, boost 0, h1 0, every
    threshold at code 64, the bench clocks low through the clock buffer and the divider in
    reset; every node printed. The latches sit near their balanced points."""
    lines = preamble("Seed operating point", header, netlist, dfe=True)
    lines += ["* Pads at the termination's own centre", "Vpad_p pad_p vcm 0", "Vpad_n pad_n vcm 0", ""]
    lines += supply_and_bias() + front_end()
    lines += code_sources("boost", 4, 0) + code_sources("h1c", 5, 0) + ["Vcal cal 0 0", ""]
    lines += dfe_instance()
    lines += ["* Bench clocks low, clock buffer", "Vck_p cks_p 0 0", "Vck_n cks_n 0 0", "Rck_p cks_p ck_p 50",
              "Rck_n cks_n ck_n 50", "Xckbuf ck_p ck_n cke cko ckdiv vdd 0 rx_ckbuf", ""]
    lines += decision_loads()
    lines += ["* Plain Newton never converges from zero here, so go straight to gmin stepping",
              ".option noopiter", ""]
    lines += control(["op", f"print all > {data_file}"])
    return "\n".join(lines)


def read_seed(path):
    """{node: volts} of a seed print, branch currents and OSDI internal nodes left out."""
    text = Path(path).read_text()
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[match[1].lower()] = float(match[2])
    if len(found) < 20:
        raise DeckError(f"{Path(path).name} holds only {len(found)} node voltages")
    return found


def held_circuit(vdd, clock="{vdd}", sweep=True):
    """A copy of the pads, front end and rx_dfe for each held state, side by side, the slicers
    holding their decisions by their threshold codes on clocks at clock. With sweep the h1
    code follows v(step) along the summer bench's path through the codes, else it is 0."""
    lines = ["Vdd vdd 0 {vdd}", ""] + code_sources("boost", 4, 0)
    lines += ["* Clocks high, so that each slicer holds the decision of its threshold code, and cal off",
              f"Vclock clock 0 {clock}", "Vcal cal 0 0", ""]
    if sweep:
        codes = summer_bench.sweep_codes()
        steps = summer_bench.code_steps(codes)
        lines += ["* h1 code against v(step), one pin ramping between codes", "Vstep step 0 0"]
        for bit in range(5):
            levels = [code >> bit & 1 for code in codes]
            lines.append(f"Bh1c{bit} h1c{bit} 0 V={summer_bench.step_pwl(steps, levels, vdd)}")
        lines.append("")
    else:
        lines += code_sources("h1c", 5, 0) + [""]
    pins = [f"h1c{bit}" for bit in range(4, -1, -1)]
    for name, held in HELD.items():
        s = f"_{name}"
        lines += [f"* Pads of copy {name} at zero differential", f"Vpad_p{s} pad_p{s} vcm{s} 0",
                  f"Vpad_n{s} pad_n{s} vcm{s} 0", ""]
        lines += supply_and_bias(s) + front_end(s)
        lines += [f"* DFE of copy {name}, even slicer held at {held['even']} and odd at {held['odd']}"]
        lines += summer_bench.dfe_instance(s, pins, ("clock", "clock"), summer_bench.held_codes(held))
    return lines


def held_deck(header, netlist, data_file):
    """Both held states at h1 code 0, the clocks rising once after the operating point so that
    every slicer decides by its threshold code; every node written at the end, as the guesses
    of the DC and AC decks."""
    lines = preamble("Held decisions, the guesses of the DC and AC decks", header, netlist, dfe=True)
    lines += held_circuit(None, summer_bench.settle_clock(), sweep=False)
    lines += ["* Plain Newton never converges from zero here, so go straight to gmin stepping",
              ".option noopiter", ""]
    lines += control(summer_bench.settle_control(data_file))
    return "\n".join(lines)


def single_copy(guess, state=HELD_STATE):
    """The guesses of one copy of the held deck, named as in the single-copy decks."""
    found = {}
    for name, value in guess.items():
        head, dot, rest = name.partition(".")
        if head.endswith(f"_{state}"):
            found[head[:-len(state) - 1] + dot + rest] = value
        elif not any(head.endswith(f"_{other}") for other in HELD):
            found[name] = value
    return found


def swing_lines(data_file, label, suffix=""):
    """Control lines that append label and each slicer's q_p - q_n of a copy to data_file."""
    lines, names = [], []
    for kind, (decision, complement) in SLICERS.items():
        lines.append(f"let q_{kind} = v({decision}{suffix}) - v(xdfe{suffix}.{complement})")
        names.append(f"$&q_{kind}")
    return lines + [f"echo {label} {' '.join(names)} >> {data_file}"]


def read_swings(path, states):
    """Smallest swing of the held decisions with their thresholds' sign in a file that
    swing_lines wrote; states names the held state of each row, in order."""
    path = Path(path)
    if not path.exists():
        raise DeckError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 1 + len(SLICERS):
            raise DeckError(f"{path.name}: cannot read {line!r}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise DeckError(f"{path.name}: cannot read {line!r}") from None
    if len(rows) != len(states):
        raise DeckError(f"{path.name} holds {len(rows)} operating points, {len(states)} wanted")
    signs = np.array([[2 * HELD[state][kind] - 1 for kind in SLICERS] for state in states])
    swings = np.array(rows) * signs
    if not np.all(np.isfinite(swings)):
        raise DeckError(f"{path.name} holds a value that is not a number")
    return float(np.min(swings))


# DC and AC runs

def ac_circuit(vdd):
    """Pads driven by ideal sources, termination, CTLEs and rx_dfe at h1 code 0, its slicers
    holding their decisions by their threshold codes on clocks held high."""
    lines = ["* Pads driven differentially about the termination's own centre",
             "Vpad_p pad_p vcm DC 0 AC 0.5", "Vpad_n pad_n vcm DC 0 AC -0.5", ""]
    lines += supply_and_bias() + front_end()
    lines += code_sources("boost", 4, 0) + code_sources("h1c", 5, 0)
    lines += ["* Clocks high, so that each slicer holds the decision of its threshold code, and cal off",
              "Vcal cal 0 0", "Vcke cke 0 {vdd}", "Vcko cko 0 {vdd}", ""]
    lines += dfe_instance(held_thresholds())
    return lines


def alter_code(prefix, width, variable, vdd):
    lines = []
    for bit in range(width):
        lines.append(f"  let level = floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})")
        lines.append(f"  alter v{prefix}{bit} dc = level * {vdd:.6g}")
    return lines


def ac_codes_deck(header, netlist, guess, vdd):
    """CTLE and summer responses at every boost code, with the decisions held.

    Files: ac_boost_<code>.txt, and held_ac.txt with the held decisions at each code's
    operating point.
    """
    names = ["in", "mid", "ctle", "sume", "sumo"]
    lines = preamble("Block responses at every boost code", header, netlist, dfe=True)
    lines += ac_circuit(vdd) + nodesets(single_copy(guess), loads=False)
    sweep = f"ac lin {BLOCK_POINTS} 0 {BLOCK_STEP * (BLOCK_POINTS - 1):.6e}"

    # An operating point at every code shows the decisions still held
    body = ["let code = 0", "while code < 16"]
    body += alter_code("boost", 4, "code", vdd)
    body += ["  op"] + ["  " + line for line in swing_lines("held_ac.txt", "$&code")] + ["  destroy all"]
    body += [f"  {sweep}"] + ["  " + line for line in differential_lets(names)]
    body += [f"  wrdata ac_boost_{{$&code}}.txt {ac_columns(names)}", "  destroy all",
             "  let code = code + 1", "end"]

    lines += control(body)
    return "\n".join(lines)


def ac_cal_deck(header, netlist, guess, vdd, cal_code):
    """Responses with cal asserted at one boost code, the decisions held.

    Files: ac_cal.txt, held_cal.txt. Newton takes cal asserted from the guesses only with the
    cal inverters' outputs guessed low, so the deck asserts cal from the start.
    """
    names = ["in", "mid", "ctle", "sume", "sumo"]
    lines = preamble("Block responses with cal asserted", header, netlist, dfe=True)
    lines += [line.replace("Vcal cal 0 0", "Vcal cal 0 {vdd}") for line in ac_circuit(vdd)]
    lines += nodesets(cal_guess(single_copy(guess)), loads=False)
    body = [f"let code = {cal_code}"] + alter_code("boost", 4, "code", vdd)
    body += ["op"] + swing_lines("held_cal.txt", "cal") + ["destroy all"]
    body += [f"ac lin {BLOCK_POINTS} 0 {BLOCK_STEP * (BLOCK_POINTS - 1):.6e}"] + differential_lets(names)
    body += [f"wrdata ac_cal.txt {ac_columns(names)}"]
    lines += control(body)
    return "\n".join(lines)


def cal_guess(guess):
    """The guesses with the summers' cal inverters turned, for decks that assert cal."""
    return {name: (0.0 if name.endswith(".calb") else value) for name, value in guess.items()}


def offset_columns():
    _, swings = summer_bench.swing_lets()
    return [f"{node}_{name}" for name in HELD for node in ("sume", "sumo", "ctle")] + swings


def h1_columns():
    return summer_bench.sweep_columns() + [f"cm_{name}" for name in HELD]


def h1_deck(header, netlist, guess, vdd):
    """h1 and the summers' common mode at every code, both held states side by side, and the
    summers' and the CTLE's offsets with cal asserted at code 0.

    Files: offset.txt (cal swept on, the last row asserted), h1.txt.
    """
    lines = preamble("h1 at every code and the offsets, the decisions held by the slicers", header, netlist,
                     dfe=True)
    lines += ["* At the default reltol of 1e-3 the outputs at a state move by up to 20 uV with the path",
              "* to it, more than h1 at code 0", f".option reltol={summer_bench.RELTOL:g}", ""]
    lines += held_circuit(vdd)
    lines += nodesets(guess, loads=False)
    lets, _ = summer_bench.swing_lets()

    # Cal asserted at code 0: the summers' own output offsets, and the CTLE's with the pads at
    # zero. Newton takes cal asserted only step by step from the held state, so cal is swept.
    body = [f"dc vcal 0 {vdd:.6g} {vdd / CAL_POINTS:.17g}"]
    for name in HELD:
        body += [f"let sume_{name} = v(sume_p_{name}) - v(sume_n_{name})",
                 f"let sumo_{name} = v(sumo_p_{name}) - v(sumo_n_{name})",
                 f"let ctle_{name} = v(ctle_p_{name}) - v(ctle_n_{name})"]
    body += lets + ["wrdata offset.txt " + " ".join(offset_columns()), "destroy all"]

    # Sweep the h1 code, each point starting from the last; the sweep above leaves cal off
    last = summer_bench.code_steps(summer_bench.sweep_codes())[-1]
    body += [f"dc vstep 0 {last:g} {summer_bench.SWEEP_STEP:g}"]
    body += [f"let {summer}_{name} = v({summer}_p_{name}) - v({summer}_n_{name})"
             for name in HELD for summer in ("sume", "sumo")]
    body += [f"let cm_{name} = (v(sume_p_{name}) + v(sume_n_{name}) + v(sumo_p_{name}) + v(sumo_n_{name})) / 4"
             for name in HELD]
    body += lets + ["wrdata h1.txt " + " ".join(h1_columns())]
    lines += control(body)
    return "\n".join(lines)


def ac_channel_deck(header, netlist, guess, boost):
    """Transmitter source to pad and pad to termination output, at one boost code.

    Files: ac_channel.txt (uniform grid from CHANNEL_STEP), ac_channel_dc.txt (CHANNEL_DC),
    held_channel.txt.
    """
    names = ["pad", "in"]
    lines = preamble("Channel and termination responses", header, netlist, channel=True, dfe=True)
    lines += ["* Transmitter, 1 V differential source behind 2 x 50 ohm and its pads",
              f"Vtx_p txs_p 0 DC {lane_deck.TX_COMMON} AC 0.5",
              f"Vtx_n txs_n 0 DC {lane_deck.TX_COMMON} AC -0.5",
              f"Rtx_p txs_p tx_p {lane_deck.TX_SOURCE}", f"Rtx_n txs_n tx_n {lane_deck.TX_SOURCE}",
              f"Ctx_p tx_p 0 {lane_deck.TX_PAD}", f"Ctx_n tx_n 0 {lane_deck.TX_PAD}", "",
              "Xchannel tx_p tx_n pad_p pad_n channel", ""]
    lines += supply_and_bias() + front_end()
    lines += code_sources("boost", 4, boost) + code_sources("h1c", 5, 0)
    lines += ["* Clocks high, so that each slicer holds the decision of its threshold code, and cal off",
              "Vcal cal 0 0", "Vcke cke 0 {vdd}", "Vcko cko 0 {vdd}", ""]
    lines += dfe_instance(held_thresholds()) + nodesets(single_copy(guess), loads=False)
    top = CHANNEL_STEP * CHANNEL_POINTS
    body = ["op"] + swing_lines("held_channel.txt", "op") + ["destroy all"]
    body += [f"ac lin {CHANNEL_POINTS} {CHANNEL_STEP:.6e} {top:.6e}"] + differential_lets(names)
    body += [f"wrdata ac_channel.txt {ac_columns(names)}", "destroy all",
             f"ac lin 4 {CHANNEL_DC:.6e} {4 * CHANNEL_DC:.6e}"] + differential_lets(names)
    body += [f"wrdata ac_channel_dc.txt {ac_columns(names)}"]
    lines += control(body)
    return "\n".join(lines)


# Transients

def transient(stop, step, probes, data_file, edge, max_step=MAX_STEP):
    """The analysis and the data file; edge is the shortest edge that the deck drives."""
    if max_step > edge / EDGE_STEPS:
        raise DeckError(f"a {max_step * 1e12:g} ps step ceiling against {edge * 1e12:g} ps edges")
    if STEP_LIMIT is not None:
        max_step = min(max_step, STEP_LIMIT)
    return ([f".tran {step:.3e} {stop:.6e} 0 {max_step:.3e}", ".save " + " ".join(probes)]
            + control(["run", "linearize " + " ".join(probes), f"wrdata {data_file} " + " ".join(probes)]))


def open_pads_deck(header, bits, start, stop, data_file):
    """Transmitter and channel with nothing at the receive end: the channel's open-circuit
    voltage at each pad, printed every picosecond."""
    lines = ["* Open-circuit pad voltage of the channel", f".include {header}", f".include {CHANNEL}", "",
             "* Every node gets 10 Gohm to ground, as in the decks that use this voltage",
             ".option rshunt=1e10", ""]
    lines += [lane_deck.transmitter_text(bits, start), "* Channel, its receive end open",
              "Xchannel tx_p tx_n pad_p pad_n channel", ""]
    lines += transient(stop, 1e-12, ["v(pad_p)", "v(pad_n)"], data_file, lane_deck.TX_EDGE, max_step=1e-12)
    return "\n".join(lines)


def thevenin_pads(open_voltage):
    """The channel behind a series source at each pad that carries its open-circuit voltage.

    open_voltage maps "p" and "n" to (times, volts) on the deck's own time axis, each the
    change from its value at the operating point. The transmitter rests at its common mode
    behind its own 50 ohm and pad, so the pads see the channel's whole source impedance.
    """
    lines = ["* Transmitter at rest and the channel, with the pattern's open-circuit voltage in",
             "* series at each pad. A B source sets no breakpoints, where a PWL source would set",
             "* one at every point and cut the time step after each."]
    for side in ("p", "n"):
        lines += [f"Vtx_{side} txs_{side} 0 DC {lane_deck.TX_COMMON}",
                  f"Rtx_{side} txs_{side} tx_{side} {lane_deck.TX_SOURCE}",
                  f"Ctx_{side} tx_{side} 0 {lane_deck.TX_PAD}"]
    lines.append("Xchannel tx_p tx_n open_p open_n channel")
    for side in ("p", "n"):
        times, volts = (np.asarray(item, dtype=float) for item in open_voltage[side])
        if times.size < 2 or times.size != volts.size or times[0] != 0 or np.any(np.diff(times) <= 0):
            raise DeckError(f"open-circuit voltage at pad_{side} needs rising times from 0")
        points = ", ".join(f"{time:.6e}, {volt:.6e}" for time, volt in zip(times, volts))
        lines.append(f"Bopen_{side} pad_{side} open_{side} V = pwl(time, {points})")
    return lines + [""]


def compression_deck(header, netlist, seed, open_voltage, schedule, phase, stop, vdd, data_file):
    """Channel, front end and summers with clocked slicers, h1 at 0, the pattern arriving as
    the channel's open-circuit voltage at the pads.

    schedule switches the boost code during the run; phase is the bench clock delay.
    """
    lines = preamble("Front end compression, PRBS-7 at two boost codes", header, netlist, channel=True,
                     dfe=True)
    lines += thevenin_pads(open_voltage)
    lines += supply_and_bias() + front_end()
    lines += ["* Boost code, switched once"] + code_schedule("boost", 4, schedule, vdd) + [""]
    lines += ["* h1 at code 0, cal off"] + code_sources("h1c", 5, 0) + ["Vcal cal 0 0", ""]
    lines += dfe_instance()
    lines += bench_clocks(phase)
    lines += ["* Clock buffer", "Xckbuf ck_p ck_n cke cko ckdiv vdd 0 rx_ckbuf", ""]
    lines += decision_loads()
    lines += nodesets(seed)
    probes = ["v(pad_p)", "v(pad_n)", "v(in_p)", "v(in_n)", "v(mid_p)", "v(mid_n)", "v(ctle_p)",
              "v(ctle_n)", "v(sume_p)", "v(sume_n)", "v(sumo_p)", "v(sumo_n)", "v(cke)", "v(cko)"]
    lines += ["* A 3 ps ceiling moved every compression fit error by under 0.005 against 2 ps at",
              "* tt_25c, at four fifths of the CPU time"]
    lines += transient(stop, 1e-12, probes, data_file, min(CLOCK_EDGE, CODE_EDGE), max_step=3e-12)
    return "\n".join(lines)


def dfe_deck(header, netlist, seed, mid_pwl, h1_schedule, phase, stop, vdd, data_file,
             thresholds=(64, 64, 64), max_step=MAX_STEP):
    """Clock buffer, divider, summers, h1 DAC, slicers and retiming flops on the bench clocks.

    The second CTLE is driven at its input by mid_pwl, (time, differential) points about its
    operating point, and h1_schedule switches the tap code during the run.
    """
    lines = preamble("DFE timing: clock delays, clock-to-q, tap settling, kickback", header, netlist,
                     dfe=True)
    common = (seed["mid_p"] + seed["mid_n"]) / 2
    lines += ["* Second CTLE input about its operating point, through the first stage's load resistance"]
    for side, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{time:.6e} {common + sign * value / 2:.6f}" for time, value in mid_pwl)
        lines += [f"Vmid_{side} mids_{side} 0 PWL({text})", f"Rmid_{side} mids_{side} mid_{side} {{170*rscale}}"]
    lines += [""] + supply_and_bias()
    lines += ["* Second CTLE at boost 0",
              "Xctle2 mid_p mid_n ctle_p ctle_n boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle"]
    lines += code_sources("boost", 4, 0) + [""]
    lines += ["* h1 code, switched during the run"] + code_schedule("h1c", 5, h1_schedule, vdd)
    lines += ["Vcal cal 0 0", ""]
    lines += dfe_instance(thresholds)
    lines += bench_clocks(phase)
    lines += ["* Clock buffer", "Xckbuf ck_p ck_n cke cko ckdiv vdd 0 rx_ckbuf", ""]
    lines += decision_loads()
    guesses = seed
    for (kind, short), code in zip((("even", "e"), ("odd", "o"), ("err", "x")), thresholds):
        guesses = dac_guesses(guesses, f"xdfe.xthdac_{kind}.", (f"xdfe.th{short}_p", f"xdfe.th{short}_n"), code, vdd)
    lines += nodesets(guesses)
    probes = ["v(ctle_p)", "v(ctle_n)", "v(sume_p)", "v(sume_n)", "v(sumo_p)", "v(sumo_n)",
              "v(ck_p)", "v(ck_n)", "v(cke)", "v(cko)", "v(d_even)", "v(d_odd)", "v(d_err)"]
    lines += transient(stop, 0.5e-12, probes, data_file, min(CLOCK_EDGE, CODE_EDGE, MID_EDGE), max_step=max_step)
    return "\n".join(lines)


def aperture_deck(header, netlist, seed, params, clock_pwl, step_times, amplitude, common,
                  stop, data_file, threshold=64, vdd=0.7):
    """Slicer copies on one clock edge, each with its input stepping at its own time."""
    lines = preamble("Slicer aperture from input steps around the clock edge", header, netlist)
    lines += ["* Breakpoints under 0.1 ps apart are merged. The resampled clock's corners fall a few",
              "* tens of femtoseconds from the input steps' corners, and each such pair would otherwise",
              "* cut the time step to femtoseconds.", ".option minbreak=1e-13", ""]
    lines += ["Vdd vdd 0 {vdd}", ""]
    text = " ".join(f"{time:.6e} {value:.5f}" for time, value in clock_pwl)
    lines += ["* The cke edge recorded at the slicer's clock pin in the DFE run, with its real buffer",
              "* and loads, replayed so that every copy sees that same edge",
              f"Vclk clk 0 PWL({text})", ""]
    lines += ["* One threshold DAC at the even slicer's trim for every copy"]
    lines += code_sources("tre", 7, threshold) + ["Vnbias nbias 0 0"]
    pins = " ".join(f"tre{bit}" for bit in range(6, -1, -1))
    lines += [f"Xdac {pins} th_p th_n nbias vdd 0 rx_thdac {params.get('xthdac_even', '')}", ""]
    lines += ["* Copies, each input stepping from minus to plus the amplitude through the summer's load"]
    for index, time in enumerate(step_times):
        for side, sign in (("p", 1), ("n", -1)):
            low = common - sign * amplitude / 2
            high = common + sign * amplitude / 2
            lines += [f"Vin{index}_{side} ins{index}_{side} 0 PWL(0 {low:.5f} {time - APERTURE_STEP_EDGE / 2:.6e} "
                      f"{low:.5f} {time + APERTURE_STEP_EDGE / 2:.6e} {high:.5f})",
                      f"Rin{index}_{side} ins{index}_{side} in{index}_{side} {{600*rscale}}"]
        lines.append(f"Xslc{index} in{index}_p in{index}_n th_p th_n clk q{index}_p q{index}_n "
                     f"vdd 0 rx_slicer {params['xslc_even']}")
    lines.append("")
    lines += nodesets(dac_guesses(dac_seed(seed), "xdac.", ("th_p", "th_n"), threshold, vdd))[1:-1]
    for index in range(len(step_times)):
        lines += nodesets(slicer_seed(seed), {"xslc_even.": f"xslc{index}."})[1:-1]
        lines += [f".nodeset v(q{index}_p)=0", f".nodeset v(q{index}_n)={{vdd}}"]
    probes = ["v(clk)"] + [f"v(q{index}_p)" for index in range(len(step_times))]
    lines += [""] + transient(stop, 0.5e-12, probes, data_file, APERTURE_STEP_EDGE, max_step=1e-12)
    return "\n".join(lines)


def slicer_seed(seed):
    """The even slicer's own nodes from the seed, named for a top-level copy."""
    return {name[len("xdfe."):]: value for name, value in seed.items()
            if name.startswith("xdfe.xslc_even.")}


def dac_seed(seed):
    """The even threshold DAC's nodes from the seed, at code 64 as there, named for the
    aperture deck's one DAC."""
    found = {"xdac." + name[len("xdfe.xthdac_even."):]: value for name, value in seed.items()
             if name.startswith("xdfe.xthdac_even.")}
    for side in ("p", "n"):
        if f"xdfe.the_{side}" in seed:
            found[f"th_{side}"] = seed[f"xdfe.the_{side}"]
    return found


def thdac_deck(header, netlist, params, first, second, when, stop, vdd, data_file):
    """Even and error threshold DACs with their slicers' threshold pairs as load, one code step;
    the error slicer with its level pair on its own level DAC at zero, as in rx_dfe."""
    lines = preamble("Threshold DAC settling after a code step", header, netlist)
    lines += ["Vdd vdd 0 {vdd}", "Vclk clk 0 0", "Vin in 0 {0.72*vdd}", ""]
    lines += ["* Code step"] + code_schedule("tr", 7, [(0.0, first), (when, second)], vdd) + [""]
    lines += ["* Level code at zero"] + code_sources("lvl", 7, summer_bench.LEVEL_CODE) + [""]
    pins = " ".join(f"tr{bit}" for bit in range(6, -1, -1))
    level_pins = " ".join(f"lvl{bit}" for bit in range(6, -1, -1))
    lines += [f"Xeven_dac {pins} theven_p theven_n nbias vdd 0 rx_thdac {params['xthdac_even']}",
              f"Xeven_slc in in theven_p theven_n clk qeven_p qeven_n vdd 0 rx_slicer {params['xslc_even']}",
              f"Xerr_dac {pins} therr_p therr_n nbias vdd 0 rx_thdac {params['xthdac_err']}",
              f"Xerr_lvdac {level_pins} lverr_p lverr_n nbias vdd 0 rx_thdac {params['xlvdac_err']}",
              f"Xerr_slc in in therr_p therr_n lverr_p lverr_n clk qerr_p qerr_n vdd 0 rx_slicer_lv "
              f"{params['xslc_err']}"]
    lines += ["Vnbias nbias 0 0", ""]
    probes = ["v(theven_p)", "v(theven_n)", "v(therr_p)", "v(therr_n)"]
    lines += ["* The slicers' clocks are held, so the code edges set the ceiling. At 20 ps the step",
              "* collapsed in a static code inverter of one draw at ff_m40c."]
    lines += transient(stop, 5e-12, probes, data_file, CODE_EDGE, max_step=CODE_EDGE / 4)
    return "\n".join(lines)


def pulse_source(points):
    """Transmitter sources for differential (time, volts) points, behind 50 ohm and the pads."""
    return lane_deck.transmitter_sources(points, "* Transmitter, one small pulse") + [""]


def pulse_deck(header, netlist, seed, params, points, boost, stop, data_file):
    """Small pulse through transmitter, channel, front end and the summers' inputs."""
    lines = preamble("Cascade pulse response, small signal", header, netlist, channel=True)
    lines += pulse_source(points) + ["Xchannel tx_p tx_n pad_p pad_n channel", ""]
    lines += supply_and_bias() + front_end() + code_sources("boost", 4, boost) + [""]
    lines += ["* Summers as the second CTLE's load, no tap current",
              "Xsum_even ctle_p ctle_n 0 vdd cal sume_p sume_n ih1_even nbias vdd 0 rx_summer "
              + params["xsum_even"],
              "Xsum_odd ctle_p ctle_n vdd 0 cal sumo_p sumo_n ih1_odd nbias vdd 0 rx_summer "
              + params["xsum_odd"], "Vcal cal 0 0", ""]
    lines += nodesets(seed, {"xdfe.": ""}, loads=False)
    probes = ["v(pad_p)", "v(pad_n)", "v(in_p)", "v(in_n)", "v(mid_p)", "v(mid_n)", "v(ctle_p)", "v(ctle_n)"]
    lines += transient(stop, 1e-12, probes, data_file, lane_deck.TX_EDGE)
    return "\n".join(lines)
