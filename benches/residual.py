"""Slicer residual after trim"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import char_decks  # noqa: E402
import char_params  # noqa: E402
import lane_deck  # noqa: E402
import summer as summer_bench  # noqa: E402
from tools import measure, spice  # noqa: E402

UI = lane_deck.UI
PERIOD = 2 * UI
KINDS = ("even", "odd", "err")

# Slicer, the summer it watches and its clock
SLICERS = {"even": ("d_even", "sume", "cke"), "odd": ("d_odd", "sumo", "cko"), "err": ("d_err", "sume", "cke")}

# Held decisions (tuba-port architecture, Benches and sign-off). Each search holds the other
# phase's decision through that phase's own slicer, its threshold code at an end of the range,
# on the side to which the search's summer level pushes it. The seed holds both states side by
# side, the phases opposite, on clocks held high.
HELD = {"sume": ("odd", "d_odd", "xdfe.qo_n"), "sumo": ("even", "d_even", "xdfe.qe_n")}
COPIES = summer_bench.HELD
SWING_SHARE = summer_bench.SWING_SHARE

# The seed's guesses come from a run in which the clocks rise once at 50 ps and every slicer
# decides within about 40 ps. Newton takes the taps' last few mV from its end.
GUESS_STOP = 150e-12

# The search decks hold the lane's front end, rx_dfe, clock buffer and decision loads under the
# lane's instance names; the decision loads' single rx_dmx2 stands for the first stage of the
# lane's odd demultiplexer, and rx_term has no transistor. The seed's copies leave out the
# clock buffer and the loads.
INSTANCES = ("xbias", "xctle1", "xctle2", "xdfe")
MAPPING = ([(f"{name}.", f"{name}.") for name in INSTANCES + ("xckbuf", "xdiv", "xret_even", "xret_err")]
           + [("xdmx_odd.xfirst.", "xdmx_odd.")])
SEED_MAPPING = [(f"{name}.", f"{name}_{copy}.") for copy in COPIES for name in INSTANCES]

# Search at the summer output from the model's trip point, one decision a clock period: the
# step doubles until a decision differs from the first, then halves, and the run stops once a
# step of RESOLUTION has brought a decision against the first. A search that has not turned
# after DOUBLINGS steps, FIRST_STEP * (2**DOUBLINGS - 1) from its start, gives up and is run
# again with steps RETRY_STEP times longer.
FIRST_STEP = 1e-3
RESOLUTION = 1e-3
DOUBLINGS = 6
RETRY_STEP = 8.0
MAX_STEP = 3e-12

# Windows after each decision instant, (delay, width): the decision's sign is taken, the input
# moves and the step's scale follows. The decision is read for the trip at READ, where the
# stop flag rises. The sign waits 50 ps because a decision within a fraction of a mV of the
# trip can take 40 ps at ss_105c.
SIGN = (50e-12, 10e-12)
READ = 60e-12
DONE = (60e-12, 5e-12)
MOVE = (65e-12, 30e-12)
SCALE = (100e-12, 10e-12)


class ResidualError(RuntimeError):
    pass


# Arithmetic

def _finite(name, value):
    if value is None:
        raise ResidualError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ResidualError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise ResidualError(f"{name} is not finite")
    return value


def residuals(trips, summer_offsets):
    """Decision offset in mission mode left by the trims, volts at the summer output, by slicer,
    and the worst magnitude of the data slicers ("max").

    Each slicer is measured at its trim code, and its residual is its trip point at the summer
    output less that summer's output with cal released and zero differential at the pads, which
    carries the CTLE's offset through the summer. The error slicer sits on the even summer. Its
    trim only starts the level, which adaptation then moves to the data, so it is printed but
    left out of the worst.
    """
    if not trips:
        raise ResidualError("no slicer was measured")
    unknown = sorted(set(trips) - set(KINDS))
    if unknown:
        raise ResidualError("unknown slicers " + ", ".join(unknown))
    found = {}
    for kind in KINDS:
        if kind not in trips:
            continue
        trip = _finite(f"{kind} trip point", trips[kind])
        summer = "even" if kind == "err" else kind
        found[kind] = trip - _finite(f"{summer} summer offset", summer_offsets.get(summer))
    data = [abs(found[kind]) for kind in ("even", "odd") if kind in found]
    if not data:
        raise ResidualError("no data slicer was measured")
    found["max"] = max(data)
    return found


def figures(found):
    """The bench's printed figures in mV."""
    return {f"residual_{kind}_mv": value * 1e3 for kind, value in found.items()}


def bracket(levels, decisions):
    """Trip point between the highest level decided low and the lowest decided high, and the
    bracket's width (negative where the two overlap)."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.size != decisions.size or levels.size == 0:
        raise ResidualError(f"{levels.size} levels against {decisions.size} decisions")
    if not np.all(np.isfinite(levels)):
        raise ResidualError("a summer level is not finite")
    if decisions.all() or not decisions.any():
        return None, None
    low, high = levels[~decisions].max(), levels[decisions].min()
    return float(0.5 * (low + high)), float(high - low)


# Model facts

def model_facts(params, codes):
    """Front-end DC gain from pad to summer output, h1, offsets and thresholds at the codes.

    A slicer's offset here is its own in the model less the summer's output offset and the
    CTLE's offset carried through the summer, because cal leaves the CTLE out of the summer's.
    """
    records = char_params.read(params)
    per_code = int(records["ctle_taps_per_code"][0])
    boost = int(codes["boost"])
    stages = [records[name].reshape(char_params.BOOST_CODES, per_code)[boost].sum()
              for name in ("ctle1_taps", "ctle2_taps")]
    gain = float(records["term_taps"].sum() * stages[0] * stages[1] * records["summer_gain"][0])
    if not gain > 0:
        raise ResidualError(f"front-end DC gain {gain} is not positive")
    h1 = int(codes["h1"])
    ctle = float(records["ctle_offset_v"][0] * records["summer_gain"][0])
    facts = {"gain": gain, "aperture": float(records["aperture_s"][0]),
             "clock": {"cke": float(records["clock_to_cke_s"][0]), "cko": float(records["clock_to_cko_s"][0])},
             "h1": {"sume": float(records["h1_even_v"][h1]), "sumo": float(records["h1_odd_v"][h1])},
             "offset": {kind: float(records[f"offset_{kind}_v"][0]) - ctle
                        - float(records["summer_offset_v"][1 if kind == "odd" else 0]) for kind in KINDS},
             "threshold": {}}
    for kind, name in (("even", "thr_even"), ("odd", "thr_odd"), ("err", "thr_err")):
        table = records[f"thr_{kind}_v"].reshape(char_params.H1_CODES, char_params.THRESHOLD_CODES)
        facts["threshold"][kind] = float(table[h1, int(codes[name])])
    return facts


# Searches

class Search:
    """One slicer's search: start and first step at the pads in volts, first decision instant,
    the first step against FIRST_STEP and the other phase's held decision."""

    def __init__(self, kind, start, step, first, scale=1.0, held=0):
        self.kind, self.start, self.step, self.first, self.scale = kind, start, step, first, scale
        self.held = held
        self.count = 2 * DOUBLINGS + int(round(np.log2(scale * FIRST_STEP / RESOLUTION)))
        self.trip = self.width = None
        self.levels = self.decisions = None

    def instants(self, count=None):
        return self.first + np.arange(self.count if count is None else count) * PERIOD


def plan(facts, kind, phase, scale=1.0):
    """The search of one slicer, started at the input where the model puts its trip.

    The slicer's own clock rises first, at the model's phase. Both clocks start low, so that
    edge finds the slicer after a reset as long as the operating point, and its decision is
    left out. The other phase's decision is held at 1 where the trip lies above zero, because
    the other summer then sits above zero as well, and at 0 otherwise.
    """
    _, summer, clock = SLICERS[kind]
    edge = phase + lane_deck.CLOCK_EDGE / 2 + facts["clock"][clock]
    held = int(facts["threshold"][kind] + facts["offset"][kind] > 0)

    # A held 0 adds h1 at the summer output, a held 1 takes it away
    main = facts["threshold"][kind] + (2 * held - 1) * facts["h1"][summer] + facts["offset"][kind]
    return Search(kind, main / facts["gain"], scale * FIRST_STEP / facts["gain"],
                  edge + PERIOD + facts["aperture"], scale, held)


# Decks

def since(start):
    """Time since the last clock period boundary counted from start, as a B-source expression."""
    elapsed = f"(time - {start:.6e})"
    return f"({elapsed} - {PERIOD:.6e} * floor({elapsed} / {PERIOD:.6e}))"


def window(start, timing):
    """A raised cosine of unit area in every clock period from start, timing = (delay, width)."""
    delay, width = timing
    phase = since(start + delay)
    return (f"(time > {start:.6e}) * ({phase} < {width:.3e}) "
            f"* (1 - cos({2 * np.pi:.9f} * {phase} / {width:.3e})) / {width:.3e}")


def clock_lines(phase, first="p"):
    """6 GHz clocks through 50 ohm, ck_<first> rising from phase and the other one UI later, both
    low in the operating point so that it finds every slicer in reset; from there on the lane's."""
    edge = lane_deck.CLOCK_EDGE
    top = PERIOD / 2 - edge
    lines = ["* Clocks with the lane deck's edge times; raised-cosine edges set no breakpoints, each of",
             "* which would cut the time step tenfold"]
    for side in ("p", "n"):
        start = phase if side == first else phase + UI
        cycle = since(start)
        rise = f"0.5 - 0.5 * cos({np.pi:.9f} * {cycle} / {edge:.3e})"
        fall = f"0.5 + 0.5 * cos({np.pi:.9f} * ({cycle} - {edge + top:.6e}) / {edge:.3e})"
        shape = (f"(time < {start:.6e} ? 0 : ({cycle} < {edge:.3e} ? {rise} : "
                 f"({cycle} < {edge + top:.6e} ? 1 : ({cycle} < {2 * edge + top:.6e} ? {fall} : 0))))")
        lines += [f"Bck_{side} cks_{side} 0 V = {{vdd}} * {shape}", f"Rck_{side} cks_{side} ck_{side} 50"]
    return lines + [""]


def search_thresholds(codes, kind, held=0):
    """Even, odd and error threshold codes of a search: the trims, the other phase's slicer
    holding held. With no slicer searched, the trims."""
    found = {name: int(codes[f"thr_{name}"]) for name in ("even", "odd", "err")}
    if kind is not None:
        found[HELD[SLICERS[kind][1]][0]] = summer_bench.HOLD_CODES[held]
    return tuple(found[name] for name in ("even", "odd", "err"))


def circuit(codes, thresholds, phase, first="p"):
    """Supply, front end, rx_dfe at the codes with cal released, clocks, clock buffer and
    decision loads."""
    lines = char_decks.supply_and_bias() + char_decks.front_end()
    lines += ["* Codes from the model, cal released"]
    lines += char_decks.code_sources("boost", 4, int(codes["boost"]))
    lines += char_decks.code_sources("h1c", 5, int(codes["h1"]))
    lines += ["Vcal cal 0 0", ""]
    lines += char_decks.dfe_instance(thresholds)
    lines += clock_lines(phase, first)
    lines += ["* Clock buffer", "Xckbuf ck_p ck_n cke cko ckdiv vdd 0 rx_ckbuf", ""]
    lines += char_decks.decision_loads()
    return lines


def pads(source):
    """The pads driven about the termination's centre through the transmitter's source
    resistance, the sources raised to make up for its divider with the termination."""
    lift = f"{{({lane_deck.TX_SOURCE:g} + 50 * rscale) / (100 * rscale)}}"
    return ["* Pads", source,
            f"Bsrc_p src_p vcm V = v(input) * {lift}", f"Bsrc_n src_n vcm V = -v(input) * {lift}",
            f"Rsrc_p src_p pad_p {lane_deck.TX_SOURCE:g}", f"Rsrc_n src_n pad_n {lane_deck.TX_SOURCE:g}", ""]


def seed_copy(name, held):
    """One copy of the search decks' front end and rx_dfe without the clock buffer and the
    decision loads, whose dynamic nodes stop Newton, every slicer holding its decision by its
    threshold code at an end of the range, the pads at zero differential."""
    s = f"_{name}"
    lines = char_decks.supply_and_bias(s)
    lines += [f"* Pads of copy {name} at zero differential through the transmitter's source resistance",
              f"Vsrc_p{s} src_p{s} vcm{s} 0", f"Vsrc_n{s} src_n{s} vcm{s} 0",
              f"Rsrc_p{s} src_p{s} pad_p{s} {lane_deck.TX_SOURCE:g}",
              f"Rsrc_n{s} src_n{s} pad_n{s} {lane_deck.TX_SOURCE:g}", ""]
    lines += char_decks.front_end(s)
    lines += [f"* DFE of copy {name}, even slicer held at {held['even']} and odd at {held['odd']}"]
    pins = [f"h1c{bit}" for bit in range(4, -1, -1)]
    lines += summer_bench.dfe_instance(s, pins, ("clock", "clock"), summer_bench.held_codes(held))
    return lines


def seed_circuit(header, netlist, codes, title, clock):
    """Both held states side by side with cal released and zero differential at the pads, the
    clocks at clock."""
    lines = char_decks.preamble(title, header, netlist, dfe=True)
    lines += ["* Supply, codes from the model, cal released", "Vdd vdd 0 {vdd}"]
    lines += char_decks.code_sources("boost", 4, int(codes["boost"]))
    lines += char_decks.code_sources("h1c", 5, int(codes["h1"]))
    lines += ["Vcal cal 0 0", "", "* Slicer clocks of both copies", f"Vclock clock 0 {clock}", ""]
    for name, held in COPIES.items():
        lines += seed_copy(name, held)
    return lines


def rest_circuit(codes, latches):
    """The search decks' circuit at rest under the lane's names: the trims, the pads at zero, the
    clocks low, the divider in reset and the latches at latches."""
    lines = char_decks.supply_and_bias()[2:] + char_decks.front_end()
    lines += char_decks.dfe_instance(search_thresholds(codes, None))
    lines += ["* Clocks low, clock buffer", "Vck_p cks_p 0 0", "Vck_n cks_n 0 0", "Rck_p cks_p ck_p 50",
              "Rck_n cks_n ck_n 50", "Xckbuf ck_p ck_n cke cko ckdiv vdd 0 rx_ckbuf", ""]
    lines += [line if not line.startswith("Vrst ") else "Vrst rst 0 {vdd}" for line in char_decks.decision_loads()]
    lines += pads("Vinput input 0 0")
    return ["* Search circuit at rest"] + lines + resolved_latches(held=latches)


def resolved_latches(suffix="", held=None):
    """Every slicer's latch started resolved, at its held decision or else at 0. Left to gmin
    stepping a latch sits half way, the tap and DAC nodes collapse, and the summer output then
    drifts by tens of mV over the first 300 ps of a search."""
    lines = [f"* Latches{' of copy ' + suffix.strip('_') if suffix else ''} start resolved"]
    for kind, (decision, complement) in summer_bench.SLICERS.items():
        high = "{vdd}" if held and held[kind] else "0"
        low = "0" if held and held[kind] else "{vdd}"
        lines.append(f".ic v({decision}{suffix})={high} v(xdfe{suffix}.{complement})={low}")
    return lines + [""]


def guess_deck(header, netlist, codes, latches, nodes_file):
    """The seed's circuit, its clocks rising once after the operating point, so that every
    slicer decides by its threshold code, beside the search circuit at rest; every node
    written at the end."""
    lines = seed_circuit(header, netlist, codes, "Slicer residual, held decisions and the searches' guesses",
                         summer_bench.settle_clock())
    lines += rest_circuit(codes, latches)
    for name, held in COPIES.items():
        lines += resolved_latches(f"_{name}", held)
    lines += ["* Plain Newton never converges from zero here, so go straight to gmin stepping",
              ".option noopiter", ""]
    body = [f"tran {summer_bench.TAP_STEP:.3e} {GUESS_STOP:.6e} {GUESS_STOP - summer_bench.SETTLE_KEEP:.6e} "
            f"{summer_bench.HOLD_MAX_STEP:.3e}", "set filetype=ascii", f"write {nodes_file}"]
    return "\n".join(lines + char_decks.control(body))


def seed_deck(header, netlist, codes, vdd, guess, offset_file):
    """The seed's circuit from the held decisions' guesses: the summers' and the CTLE's outputs
    and the held decisions with the clocks high."""
    lines = seed_circuit(header, netlist, codes, "Slicer residual, mission-mode offsets",
                         "DC {vdd}")
    lines += [f".nodeset v({name})={value:.6g}" for name, value in held_copies(guess).items()] + [""]

    # Offsets and held decisions with the clocks high
    body = ["op", f"echo copy sume sumo ctle q_even q_odd q_err > {offset_file}"]
    for name in COPIES:
        s = f"_{name}"
        body += [f"let sume = v(sume_p{s}) - v(sume_n{s})", f"let sumo = v(sumo_p{s}) - v(sumo_n{s})",
                 f"let ctle = v(ctle_p{s}) - v(ctle_n{s})"]
        names = []
        for kind, (decision, complement) in summer_bench.SLICERS.items():
            body.append(f"let q_{kind} = v({decision}{s}) - v(xdfe{s}.{complement})")
            names.append(f"$&q_{kind}")
        body.append(f"echo {name} $&sume $&sumo $&ctle {' '.join(names)} >> {offset_file}")
    return "\n".join(lines + char_decks.control(body))


def search_lines(search, vdd):
    """The search's state, each on 1 F and moved in its own window: the first decision's sign,
    the count of decisions against it, the base-2 scale of the last step plus one, the stop flag
    and the input moved so far."""
    first = search.first
    sign = f"(v({SLICERS[search.kind][0]}) > {vdd / 2:.6g} ? -1 : 1)"
    turned = "(v(search_turns) > 0.5)"
    limit = np.log2(RESOLUTION / (search.scale * FIRST_STEP)) + 1.5
    lines = ["* Search state"]
    for node in ("first", "turns", "scale", "done", "moved"):
        lines.append(f"C{node} search_{node} 0 1")
    lines += [f"Bfirst 0 search_first I = {sign} * (time < {first + PERIOD / 2:.6e}) * {window(first, SIGN)}",
              f"Bturns 0 search_turns I = ({sign} * v(search_first) < -0.5 ? 1 : 0) * {window(first, SIGN)}",
              f"Bmoved 0 search_moved I = {sign} * {search.step:.6e} * pow(2, v(search_scale) - 1) "
              f"* ({turned} ? 0.5 : 2) * {window(first, MOVE)}",
              f"Bdone 0 search_done I = ({turned} ? v(search_scale) < {limit:.3f} : v(search_scale) > "
              f"{DOUBLINGS - 0.5}) * {window(first, DONE)}",
              f"Bscale 0 search_scale I = ({turned} ? -1 : 1) * {window(first, SCALE)}", ""]
    return lines


def search_guesses(guess, kind, codes, vdd, held=0):
    """The guesses of the search circuit at rest, its threshold DACs moved from the trims to
    the search's codes.

    Each moved DAC's code inverters follow the new code's bits, and its ladder and outputs are
    left to Newton.
    """
    guesses = at_rest(guess)
    rest = search_thresholds(codes, None)
    for (name, short), old, code in zip((("even", "e"), ("odd", "o"), ("err", "x")), rest,
                                        search_thresholds(codes, kind, held)):
        if code == old:
            continue
        inside = f"xdfe.xthdac_{name}."
        for node in [node for node in guesses if node.startswith(inside) or node in
                     (f"xdfe.th{short}_p", f"xdfe.th{short}_n")]:
            match = re.fullmatch(r"code(\d)_([bd])", node[len(inside):]) if node.startswith(inside) else None
            if match is None:
                del guesses[node]
                continue
            bit = (code >> int(match[1])) & 1
            guesses[node] = vdd * (1 - bit if match[2] == "b" else bit)
    return guesses


def in_copy(name):
    head = name.split(".")[0]
    return any(head.endswith(f"_{copy}") for copy in COPIES)


def at_rest(guess):
    """The guesses of the search circuit at rest, under the lane's names."""
    return {name: value for name, value in guess.items() if not in_copy(name) and name != "clock"}


def held_copies(guess):
    """The guesses of both held copies."""
    return {name: value for name, value in guess.items() if in_copy(name)}


def search_deck(header, netlist, codes, phase, search, vdd, seed, latches, data_file):
    """The lane's front end, rx_dfe, clock buffer and decision loads under the lane's instance
    names, cal released, the other phase's decision held by its slicer and the pads at the
    search's start. The operating point starts from the guess run's circuit at rest, every
    latch as there but the held one at its held decision."""
    decision, summer, clock = SLICERS[search.kind]
    _, held, held_n = HELD[summer]
    lines = char_decks.preamble("Slicer residual on the lane's front end and DFE", header, netlist, dfe=True)
    first = "p" if clock == "cke" else "n"
    lines += circuit(codes, search_thresholds(codes, search.kind, search.held), phase, first)
    lines += search_lines(search, vdd)
    lines += pads(f"Binput input 0 V = {search.start:.6e} + v(search_moved)")
    lines += char_decks.nodesets(search_guesses(seed, search.kind, codes, vdd, search.held))
    lines += resolved_latches(held={**latches, HELD[summer][0]: search.held})

    probes = ["v(input)", f"v({summer}_p)", f"v({summer}_n)", "v(cke)", "v(cko)", f"v({decision})",
              f"v({held})", f"v({held_n})"]
    stop = search.instants()[-1] + READ + DONE[1]
    body = ["stop when v(search_done) > 0.5", f"tran 1p {stop:.6e} 0 {MAX_STEP:.0e}",
            f"wrdata {data_file} " + " ".join(probes)]
    return "\n".join(lines + char_decks.control(body))


# Reading

def read_offsets(path, vdd):
    """Each summer's output offset in mission mode (mean over both held states) and the CTLE's,
    volts; fails unless every held decision swings more than SWING_SHARE vdd with its
    threshold's sign."""
    path = Path(path)
    if not path.exists():
        raise ResidualError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    if sorted(row[0] for row in rows if row) != sorted(COPIES) or any(len(row) != 7 for row in rows):
        raise ResidualError(f"{path.name} does not hold both held states")
    try:
        values = {row[0]: np.array([float(word) for word in row[1:]]) for row in rows}
    except ValueError:
        raise ResidualError(f"{path.name} is garbled") from None
    if not all(np.all(np.isfinite(row)) for row in values.values()):
        raise ResidualError(f"{path.name} holds a value that is not a number")
    for name, held in COPIES.items():
        for index, kind in enumerate(summer_bench.SLICERS):
            swing = (2 * held[kind] - 1) * values[name][3 + index]
            if not swing > SWING_SHARE * vdd:
                raise ResidualError(f"the {kind} slicer of copy {name} swings {swing * 1e3:.0f} mV with its "
                                    f"threshold's sign, more than {SWING_SHARE * vdd * 1e3:.0f} mV needed")
    mean = {index: float(np.mean([row[index] for row in values.values()])) for index in range(3)}
    return {"even": mean[0], "odd": mean[1], "ctle": mean[2]}


def read_nodes(path):
    try:
        return summer_bench.read_final(path)
    except (OSError, measure.MeasurementError) as error:
        raise ResidualError(f"seed operating point: {error}") from None


def held_check(data, kind, vdd, name="run", value=0):
    """Fail unless the other phase's decision stays at value, swinging more than SWING_SHARE
    vdd, at every point of the run."""
    other, held, held_n = HELD[SLICERS[kind][1]]
    swing = (2 * value - 1) * (data[f"v({held})"] - data[f"v({held_n})"])
    worst = float(np.min(swing))
    if not worst > SWING_SHARE * vdd:
        raise ResidualError(f"{name}: the held {other} decision swings down to {worst * 1e3:.0f} mV, more "
                            f"than {SWING_SHARE * vdd * 1e3:.0f} mV needed throughout")
    return worst


def read_search(data, search, aperture, vdd, name="run"):
    """The summer level at each decision instant that the run reached, the decisions and the
    trip point."""
    decision, summer, clock = SLICERS[search.kind]
    time = data["time"]
    planned = search.instants()
    planned = planned[planned + READ <= time[-1]]
    if planned.size < 2:
        raise ResidualError(f"{name} stops before its second {search.kind} decision")
    edges = measure.crossings(time, data[f"v({clock})"], vdd / 2, "rise") + aperture
    if edges.size == 0:
        raise ResidualError(f"{name} holds no {clock} edge")
    nearest = edges[np.argmin(np.abs(edges[None, :] - planned[:, None]), axis=1)]
    if np.max(np.abs(nearest - planned)) > PERIOD / 4:
        raise ResidualError(f"{clock} edges lie {np.max(np.abs(nearest - planned)) * 1e12:.0f} ps "
                            f"from the planned {search.kind} instants")
    search.levels = np.interp(nearest, time, data[f"v({summer}_p)"] - data[f"v({summer}_n)"])
    search.decisions = np.interp(nearest + READ, time, data[f"v({decision})"]) > vdd / 2
    search.trip, search.width = bracket(search.levels, search.decisions)
    return search


# Runs

def rest_latches(facts, phase, kinds):
    """Latch states of the circuit at rest: each data slicer at the decision that a search holds
    it at, so that the searches' operating points keep the guesses' latches. The error slicer's
    search gives way to the even slicer's."""
    found = dict.fromkeys(KINDS, 0)
    for kind in ("err", "even", "odd"):
        if kind in kinds:
            found[HELD[SLICERS[kind][1]][0]] = plan(facts, kind, phase).held
    return found


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_seed(folder, header, netlist, draw, codes, latches, vdd):
    guess_file, offset_file = folder / "residual_guess.raw", folder / "residual_seed_offset.txt"
    for path in (guess_file, offset_file):
        path.unlink(missing_ok=True)
    text = guess_deck(header, netlist, codes, latches, guess_file)
    (folder / "residual_guess.sp").write_text(draw.apply("residual_guess", text, MAPPING + SEED_MAPPING))
    print("residual: held decisions from the clocks' rise, and the search circuit at rest", flush=True)
    spice.run(folder / "residual_guess.sp", folder)
    guess = read_nodes(guess_file)
    text = seed_deck(header, netlist, codes, vdd, guess, offset_file)
    (folder / "residual_seed.sp").write_text(draw.apply("residual_seed", text, SEED_MAPPING))
    print("residual: mission-mode offsets with the decisions held", flush=True)
    spice.run(folder / "residual_seed.sp", folder)
    return read_offsets(offset_file, vdd), guess


def run_search(folder, header, netlist, draw, codes, phase, facts, seed, latches, kind, vdd, name, scale=1.0):
    search = plan(facts, kind, phase, scale)
    data_file = folder / f"{name}.txt"
    data_file.unlink(missing_ok=True)
    text = search_deck(header, netlist, codes, phase, search, vdd, seed, latches, data_file)
    (folder / f"{name}.sp").write_text(draw.apply(name, text, MAPPING))
    print(f"residual: {name}", flush=True)
    spice.run(folder / f"{name}.sp", folder)
    decision, summer, _ = SLICERS[kind]
    _, held, held_n = HELD[summer]
    try:
        data = measure.read_wrdata(data_file, [f"v({summer}_p)", f"v({summer}_n)", "v(cke)", "v(cko)",
                                               f"v({decision})", f"v({held})", f"v({held_n})"])
    except measure.MeasurementError as error:
        raise ResidualError(str(error)) from None
    held_check(data, kind, vdd, data_file.name, search.held)
    return read_search(data, search, facts["aperture"], vdd, data_file.name)


def check(folder, header, netlist, draw, codes, phase, params, vdd, kinds=KINDS):
    """Residual of each slicer in mission mode on the lane's own blocks with the model's codes
    and sampling phase, under the lane's draw of mismatch. A search that never turns is run
    again with steps RETRY_STEP times longer. Returns the residuals, the trips, the summer
    levels where the searches started, the summers' output offsets and the CTLE's output offset
    with cal released, and the ngspice CPU time.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    unknown = sorted(set(kinds) - set(KINDS))
    if unknown or not kinds:
        raise ResidualError("slicers to check: " + (", ".join(unknown) + " unknown" if unknown else "none"))
    before = cpu_children()
    facts = model_facts(params, codes)
    latches = rest_latches(facts, phase, kinds)
    offsets, seed = run_seed(folder, header, netlist, draw, codes, latches, vdd)
    trips, widths, counts, starts = {}, {}, {}, {}
    for kind in (kind for kind in KINDS if kind in kinds):
        search = run_search(folder, header, netlist, draw, codes, phase, facts, seed, latches, kind, vdd,
                            f"residual_{kind}")
        if search.trip is None:
            print(f"residual: the {kind} search never turned, searching again wider", flush=True)
            search = run_search(folder, header, netlist, draw, codes, phase, facts, seed, latches, kind,
                                vdd, f"retry_{kind}", RETRY_STEP)
        if search.trip is None:
            reach = RETRY_STEP * FIRST_STEP * (2 ** DOUBLINGS - 1)
            raise ResidualError(f"the {kind} slicer's trip lies more than {reach * 1e3:.0f} mV from the model's")
        trips[kind], widths[kind], counts[kind] = search.trip, search.width, search.levels.size
        starts[kind] = float(search.levels[0])
    summer_offsets = {summer: offsets[summer] for summer in ("even", "odd")
                      if summer in trips or (summer == "even" and "err" in trips)}
    return {"residual": residuals(trips, summer_offsets), "trips": trips, "widths": widths,
            "decisions": counts, "starts": starts, "summer_offsets": summer_offsets, "ctle_offset": offsets["ctle"],
            "model_threshold": facts["threshold"], "cpu_seconds": cpu_children() - before}
