"""Slicer residual after trim"""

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
from tools import measure, spice  # noqa: E402

UI = lane_deck.UI
PERIOD = 2 * UI
KINDS = ("even", "odd", "err")

# Slicer, the summer it watches, its clock, and the other phase's decision nets that are held
SLICERS = {"even": ("d_even", "sume", "cke"), "odd": ("d_odd", "sumo", "cko"), "err": ("d_err", "sume", "cke")}
HELD = {"sume": ("d_odd", "xdfe.qo_n"), "sumo": ("d_even", "xdfe.qe_n")}

# The deck holds the lane's front end, rx_dfe, clock buffer and decision loads under the
# lane's instance names; the decision loads' single rx_dmx2 stands for the first stage of
# the lane's odd demultiplexer, and rx_term has no transistor
MAPPING = ([(f"{name}.", f"{name}.") for name in ("xbias", "xctle1", "xctle2", "xdfe", "xckbuf", "xdiv",
                                                  "xret_even", "xret_err")]
           + [("xdmx_odd.xfirst.", "xdmx_odd.")])
GROUPS = {"sume": ("even", "err"), "sumo": ("odd",)}
HELD_KIND = {"sume": "even", "sumo": "odd"}

# Binary search at the summer output: span either side of the model's threshold, one decision
# a clock period, the input moving in a window after each decision
SPAN = 0.064
STEPS = 7
RETRY_SPAN = 4.0
SETTLE_PERIODS = 2
MOVE_DELAY = 50e-12
MOVE_WIDTH = 30e-12
MOVE_EDGE = 5e-12
MOVE_AREA = MOVE_WIDTH + MOVE_EDGE
STEP_EDGE = 1e-12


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
    """Input-referred threshold left after trim, volts, by slicer, and the worst magnitude of
    the data slicers ("max").

    Each slicer is measured at its trim code, and its residual is its trip point at the summer
    output less that summer's own output offset. The error slicer sits on the even summer. Its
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
    """Front-end DC gain from pad to summer output, h1, offsets and thresholds at the codes."""
    records = char_params.read(params)
    per_code = int(records["ctle_taps_per_code"][0])
    boost = int(codes["boost"])
    stages = [records[name].reshape(char_params.BOOST_CODES, per_code)[boost].sum()
              for name in ("ctle1_taps", "ctle2_taps")]
    gain = float(records["term_taps"].sum() * stages[0] * stages[1] * records["summer_gain"][0])
    if not gain > 0:
        raise ResidualError(f"front-end DC gain {gain} is not positive")
    h1 = int(codes["h1"])
    facts = {"gain": gain, "aperture": float(records["aperture_s"][0]),
             "clock": {"cke": float(records["clock_to_cke_s"][0]), "cko": float(records["clock_to_cko_s"][0])},
             "h1": {"sume": float(records["h1_even_v"][h1]), "sumo": float(records["h1_odd_v"][h1])},
             "offset": {kind: float(records[f"offset_{kind}_v"][0])
                        - float(records["summer_offset_v"][1 if kind == "odd" else 0]) for kind in KINDS},
             "threshold": {}}
    for kind, name in (("even", "thr_even"), ("odd", "thr_odd"), ("err", "thr_err")):
        table = records[f"thr_{kind}_v"].reshape(char_params.H1_CODES, char_params.THRESHOLD_CODES)
        facts["threshold"][kind] = float(table[h1, int(codes[name])])
    return facts


# Deck

class Search:
    """One slicer's binary search at the summer output, driven from the pads."""

    def __init__(self, kind, start, span, first):
        self.kind, self.start, self.span, self.first = kind, start, span, first
        self.trip = self.width = None
        self.levels = self.decisions = None

    def instants(self):
        return self.first + np.arange(STEPS) * PERIOD


def plan(facts, summer, kinds, phase, spans=None):
    """Searches of one summer, one after another, each started where the model puts the trip."""
    searches = []
    period = 0
    for kind in kinds:
        clock = SLICERS[kind][2]
        edge = phase + lane_deck.CLOCK_EDGE / 2 + facts["clock"][clock] + (UI if clock == "cko" else 0.0)
        period += SETTLE_PERIODS
        first = edge + facts["aperture"] + period * PERIOD
        period += STEPS
        # The held decision is 0, so the tap adds h1 at the summer output
        main = facts["threshold"][kind] - facts["h1"][summer] + facts["offset"][kind]
        span = (spans or {}).get(kind, SPAN)
        searches.append(Search(kind, main / facts["gain"], span / facts["gain"], first))
    return searches


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def deck(header, netlist, codes, phase, summer, searches, vdd, data_file, offset_file):
    """The lane's front end, rx_dfe, clock buffer and decision loads under the lane's instance
    names, the pads driven about vcm and the other phase's decisions held; cal asserted for two
    operating points and released for the searches."""
    held, held_n = HELD[summer]
    lines = char_decks.preamble("Slicer residual on the lane's front end and DFE", header, netlist, dfe=True)
    lines += char_decks.supply_and_bias() + char_decks.front_end()
    lines += ["* Codes from the model, cal by its own source"]
    lines += char_decks.code_sources("boost", 4, int(codes["boost"]))
    lines += char_decks.code_sources("h1c", 5, int(codes["h1"])) + ["Vcal cal 0 DC 0", ""]
    lines += char_decks.dfe_instance(tuple(int(codes[name]) for name in ("thr_even", "thr_odd", "thr_err")))
    half = PERIOD / 2 - lane_deck.CLOCK_EDGE
    edge = lane_deck.CLOCK_EDGE
    lines += ["* Clocks at 6 GHz through 50 ohm, as the lane deck drives them",
              f"Vck_p cks_p 0 PULSE(0 {{vdd}} {phase:.6e} {edge} {edge} {half:.6e} {PERIOD:.6e})",
              f"Vck_n cks_n 0 PULSE({{vdd}} 0 {phase:.6e} {edge} {edge} {half:.6e} {PERIOD:.6e})",
              "Rck_p cks_p ck_p 50", "Rck_n cks_n ck_n 50", ""]
    lines += ["* Clock buffer", "Xckbuf ck_p ck_n cke cko ckdiv vdd 0 rx_ckbuf", ""]
    lines += char_decks.decision_loads()
    lines += ["* Decisions of the other phase held, so that the summer's tap is static",
              f"Vhold {held} 0 DC 0", f"Vhold_n {held_n} 0 DC {vdd:.6g}", ""]

    # Searches: each accumulates signed steps in the windows after its decisions
    lines.append("* Searches, the pads driven about the termination's centre")
    base = [(0.0, 0.0)]
    terms = []
    for index, search in enumerate(searches):
        begin = search.first - SETTLE_PERIODS * PERIOD + MOVE_DELAY + MOVE_WIDTH
        end = search.first + (STEPS - 1) * PERIOD + MOVE_DELAY + MOVE_WIDTH
        base += [(begin, base[-1][1]), (begin + STEP_EDGE, search.start)]
        steps = [(0.0, 0.0)]
        for number in range(STEPS - 1):
            at = search.first + number * PERIOD + STEP_EDGE
            steps += [(at, steps[-1][1]), (at + STEP_EDGE, search.span * 2.0 ** -(number + 1))]
        at = search.first + (STEPS - 1) * PERIOD + STEP_EDGE
        steps += [(at, steps[-1][1]), (at + STEP_EDGE, 0.0)]
        active = [(0.0, 0.0), (begin, 0.0), (begin + STEP_EDGE, 1.0), (end, 1.0), (end + STEP_EDGE, 0.0)]
        decision = SLICERS[search.kind][0]
        lines += [f"Vstep{index} step{index} 0 {pwl(steps)}",
                  f"Vwin{index} win{index} 0 PULSE(0 1 {search.first + MOVE_DELAY:.6e} {MOVE_EDGE:.3e} "
                  f"{MOVE_EDGE:.3e} {MOVE_WIDTH:.3e} {PERIOD:.6e})",
                  f"Vact{index} act{index} 0 {pwl(active)}",
                  f"Cacc{index} acc{index} 0 1",
                  f"Bacc{index} 0 acc{index} I = v(step{index}) * v(win{index}) / {MOVE_AREA:.4e} "
                  f"* (v({decision}) > {vdd / 2:.6g} ? -1 : 1)"]
        terms.append(f"v(act{index}) * v(acc{index})")
    lines += [f"Vbase base 0 {pwl(base)}", "Binput input 0 V = v(base) + " + " + ".join(terms),
              "Bpad_p pad_p vcm V = v(input) / 2", "Bpad_n pad_n vcm V = -v(input) / 2", ""]

    stop = searches[-1].first + (STEPS - 1) * PERIOD + MOVE_DELAY + MOVE_WIDTH
    decisions = sorted({SLICERS[search.kind][0] for search in searches})
    probes = (["v(input)", f"v({summer}_p)", f"v({summer}_n)", "v(cke)", "v(cko)"]
              + [f"v({name})" for name in decisions])
    body = [".control", "set wr_singlescale", "set wr_vecnames",
            f"echo held summer ctle > {offset_file}", f"alter vcal dc = {vdd:.6g}"]
    for state in (0, 1):
        body += [f"alter vhold dc = {state * vdd:.6g}", f"alter vhold_n dc = {(1 - state) * vdd:.6g}", "op",
                 f"let summer = v({summer}_p) - v({summer}_n)", "let ctle = v(ctle_p) - v(ctle_n)",
                 f"echo {state} $&summer $&ctle >> {offset_file}", "destroy all"]
    body += ["alter vcal dc = 0", "alter vhold dc = 0", f"alter vhold_n dc = {vdd:.6g}",
             f"tran 1p {stop:.6e} 0 {lane_deck.MAX_STEP:.0e}",
             f"wrdata {data_file} " + " ".join(probes), "echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines + body)


def read_offsets(path):
    """Summer output offset (mean over both held decisions) and the CTLE's offset, volts."""
    path = Path(path)
    if not path.exists():
        raise ResidualError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ResidualError(f"{path.name} is garbled") from None
    if values.shape != (2, 3) or sorted(values[:, 0]) != [0.0, 1.0] or not np.all(np.isfinite(values)):
        raise ResidualError(f"{path.name} does not hold both held states")
    return float(values[:, 1].mean()), float(values[:, 2].mean())


def read_searches(path, summer, searches, aperture, vdd):
    """Each search's summer levels at its decision instants, its decisions and its trip point."""
    decisions = sorted({SLICERS[search.kind][0] for search in searches})
    names = [f"v({summer}_p)", f"v({summer}_n)", "v(cke)", "v(cko)"]
    data = measure.read_wrdata(path, names + [f"v({name})" for name in decisions])
    time = data["time"]
    differential = data[f"v({summer}_p)"] - data[f"v({summer}_n)"]
    for search in searches:
        decision, _, clock = SLICERS[search.kind]
        edges = measure.crossings(time, data[f"v({clock})"], vdd / 2, "rise") + aperture
        planned = search.instants()
        if edges.size == 0 or planned[-1] + MOVE_DELAY > time[-1]:
            raise ResidualError(f"{Path(path).name} stops before the last {search.kind} decision")
        nearest = edges[np.argmin(np.abs(edges[None, :] - planned[:, None]), axis=1)]
        if np.max(np.abs(nearest - planned)) > PERIOD / 4:
            raise ResidualError(f"{clock} edges lie {np.max(np.abs(nearest - planned)) * 1e12:.0f} ps "
                                f"from the planned {search.kind} instants")
        search.levels = np.interp(nearest, time, differential)
        search.decisions = np.interp(nearest + MOVE_DELAY + MOVE_WIDTH / 2, time,
                                     data[f"v({decision})"]) > vdd / 2
        search.trip, search.width = bracket(search.levels, search.decisions)
    return searches


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_summer(folder, header, netlist, draw, codes, phase, facts, summer, kinds, vdd, name, spans=None):
    searches = plan(facts, summer, kinds, phase, spans)
    data_file, offset_file = folder / f"{name}.txt", folder / f"{name}_offset.txt"
    text = deck(header, netlist, codes, phase, summer, searches, vdd, data_file, offset_file)
    (folder / f"{name}.sp").write_text(draw.apply(name, text, MAPPING))
    print(f"residual: {name}, {', '.join(kinds)} at the {summer} summer", flush=True)
    spice.run(folder / f"{name}.sp", folder)
    offset, ctle = read_offsets(offset_file)
    return read_searches(data_file, summer, searches, facts["aperture"], vdd), offset, ctle


def check(folder, header, netlist, draw, codes, phase, params, vdd, kinds=KINDS):
    """Residual of each slicer on the lane's own blocks with the model's codes and sampling
    phase, under the lane's draw of mismatch. A search whose
    trip lies outside its span is run again, four times wider. Returns the residuals, the
    trips, the summer offsets, the CTLE offset and the ngspice CPU time.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = cpu_children()
    facts = model_facts(params, codes)
    trips, widths, offsets, ctle = {}, {}, {}, []
    for summer, group in GROUPS.items():
        chosen = [kind for kind in group if kind in kinds]
        if not chosen:
            continue
        searches, offsets[HELD_KIND[summer]], ctle_offset = run_summer(
            folder, header, netlist, draw, codes, phase, facts, summer, chosen, vdd, f"residual_{summer}")
        ctle.append(ctle_offset)
        missed = [search.kind for search in searches if search.trip is None]
        if missed:
            print(f"residual: {', '.join(missed)} outside the span, searching again wider", flush=True)
            spans = {kind: RETRY_SPAN * SPAN for kind in missed}
            again, _, _ = run_summer(folder, header, netlist, draw, codes, phase, facts, summer, missed,
                                     vdd, f"retry_{summer}", spans)
            searches = [search for search in searches if search.trip is not None] + again
        for search in searches:
            if search.trip is None:
                raise ResidualError(f"the {search.kind} slicer's trip lies beyond "
                                    f"{RETRY_SPAN * SPAN * 1e3:.0f} mV of the model's threshold")
            trips[search.kind], widths[search.kind] = search.trip, search.width
    found = residuals(trips, offsets)
    return {"residual": found, "trips": trips, "widths": widths, "summer_offsets": offsets,
            "ctle_offset": float(np.mean(ctle)), "model_threshold": facts["threshold"],
            "cpu_seconds": cpu_children() - before}

