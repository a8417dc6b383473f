"""Capture setup and hold requirements"""

import gzip
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import measure, spice  # noqa: E402

MeasurementError = measure.MeasurementError

LIBERTY_DIR = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
LIBRARY_CORNER = {"tt": "TT", "ss": "SS", "ff": "FF"}
SEQUENTIAL_LIBRARY = "asap7sc7p5t_SEQ_RVT_{}_nldm_220123.lib"
BUFFER_LIBRARY = "asap7sc7p5t_INVBUF_RVT_{}_nldm_220122.lib.gz"

# Cells that synthesis maps the word capture onto, and the root of the rest of the clock tree
RISE_FLOP = "DFFHQNx1_ASAP7_75t_R"
FALL_FLOP = "DFFLQNx1_ASAP7_75t_R"
CLOCK_ROOT = "BUFx4_ASAP7_75t_R"

PS = 1e-12

# Trial window and stimulus
SOURCE_OHMS = 50
START_BEFORE = 50 * PS
END_AFTER = 100 * PS
EDGE_BAND = 0.05

# A capture is missed when its output crosses mid-supply more than 10 % later than the
# slowest clock-to-q of the whole bench, because the next level's gap assumes that delay
PUSHOUT = 0.1

# Search: four trials a bracket, and a bracket that misses the requirement moves by its own
# width, at most twice
STEPS = 4
SHIFTS = 2

# Trial step ceiling. Against 1 ps steps, 2 ps steps moved a requirement by 0.2 ps or less
# at ss_105c and ff_m40c, well inside the search resolution.
TRIAL_STEP = 2 * PS

# Largest jump allowed where one tiled clock period meets the next
TILE_JOIN = 0.02


# Liberty

def _liberty_text(path):
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"Liberty file {path} not found")
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")

    # Refuse units other than the ps and fF that the readers below assume
    picoseconds = re.search(r'time_unit\s*:\s*"1ps"', text)
    femtofarads = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*ff\s*\)", text)
    if not picoseconds or not femtofarads:
        raise MeasurementError(f"{path.name} is not in ps and fF")
    return text


_TOKEN = re.compile(r'"[^"]*"|[(){}:;,\n]|[^\s(){}:;,"]+')


def _parse_group(tokens, position):
    """One Liberty group body from just after its brace to its closing brace."""
    group = {"attributes": {}, "groups": []}
    while position < len(tokens):
        token = tokens[position]
        if token == "\n":
            position += 1
            continue
        if token == "}":
            return group, position + 1
        name = token
        position += 1
        while tokens[position] == "\n":
            position += 1
        if tokens[position] == ":":
            value = []
            position += 1
            # A simple attribute may end at the line instead of a semicolon
            while tokens[position] not in (";", "\n"):
                value.append(tokens[position].strip('"'))
                position += 1
            group["attributes"][name] = " ".join(value)
            position += 1
        elif tokens[position] == "(":
            arguments = []
            position += 1
            while tokens[position] != ")":
                if tokens[position] not in (",", "\n"):
                    arguments.append(tokens[position].strip('"'))
                position += 1
            position += 1
            while position < len(tokens) and tokens[position] == "\n":
                position += 1
            if position < len(tokens) and tokens[position] == "{":
                child, position = _parse_group(tokens, position + 1)
                child["kind"] = name
                child["arguments"] = arguments
                group["groups"].append(child)
            else:
                group["attributes"][name] = arguments
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
        else:
            raise MeasurementError(f"Liberty syntax near {name!r}")
    raise MeasurementError("Liberty group is not closed")


def liberty_cell(path, cell):
    """The parsed group of one cell of a Liberty file."""
    text = _liberty_text(path)
    match = re.search(r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
    if not match:
        raise MeasurementError(f"{cell} not in {Path(path).name}")
    tokens = _TOKEN.findall(text[match.end():])
    try:
        group, _ = _parse_group(tokens, 0)
    except IndexError:
        raise MeasurementError(f"{cell} is cut short in {Path(path).name}") from None
    group["kind"], group["arguments"] = "cell", [cell]
    return group


def _children(group, kind, argument=None):
    return [child for child in group["groups"]
            if child["kind"] == kind and (argument is None or child["arguments"][:1] == [argument])]


def pin_capacitance(cell, pin):
    """Input capacitance of a pin in farads."""
    pins = _children(cell, "pin", pin)
    if len(pins) != 1 or "capacitance" not in pins[0]["attributes"]:
        raise MeasurementError(f"{cell['arguments'][0]} has no capacitance on pin {pin}")
    return float(pins[0]["attributes"]["capacitance"]) * 1e-15


def _numbers(text):
    return np.array([float(value) for value in re.split(r"[,\s]+", text.strip()) if value])


def constraint(cell, pin, timing_type, direction, data_slew, clock_slew, related="CLK"):
    """Setup or hold of a data pin in seconds at the given 10 to 90 % slews.

    direction is "rise" or "fall" of the data pin. The table is interpolated bilinearly and
    extrapolated linearly beyond its last index, as a timer does.
    """
    pins = _children(cell, "pin", pin)
    arcs = [timing for entry in pins for timing in _children(entry, "timing")
            if timing["attributes"].get("timing_type") == timing_type
            and timing["attributes"].get("related_pin") == related]
    if len(arcs) != 1:
        raise MeasurementError(f"{cell['arguments'][0]}: {len(arcs)} {timing_type} arcs on {pin}")
    tables = _children(arcs[0], f"{direction}_constraint")
    if len(tables) != 1:
        raise MeasurementError(f"{cell['arguments'][0]}: no {direction}_constraint for {timing_type}")
    attributes = tables[0]["attributes"]
    data_index = _numbers(attributes["index_1"][0])
    clock_index = _numbers(attributes["index_2"][0])
    values = np.array([_numbers(row) for row in attributes["values"]])
    if values.shape != (data_index.size, clock_index.size):
        raise MeasurementError(f"{cell['arguments'][0]}: {timing_type} table shape {values.shape}")
    return interpolate(data_index, clock_index, values, data_slew / PS, clock_slew / PS) * PS


def interpolate(rows, columns, values, row, column):
    """Bilinear lookup with linear extrapolation outside the indices."""
    def bracket(index, x):
        i = int(np.clip(np.searchsorted(index, x) - 1, 0, index.size - 2))
        return i, (x - index[i]) / (index[i + 1] - index[i])
    i, u = bracket(np.asarray(rows, float), row)
    j, v = bracket(np.asarray(columns, float), column)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def library_files(process):
    """Sequential and buffer Liberty files of a process corner."""
    if process not in LIBRARY_CORNER:
        raise MeasurementError(f"no Liberty corner for process {process}")
    tag = LIBRARY_CORNER[process]
    return LIBERTY_DIR / SEQUENTIAL_LIBRARY.format(tag), LIBERTY_DIR / BUFFER_LIBRARY.format(tag)


def flop_loads(process):
    """Pin capacitances of the word capture cells and the clock root, in farads."""
    sequential, buffers = library_files(process)
    rise, fall = liberty_cell(sequential, RISE_FLOP), liberty_cell(sequential, FALL_FLOP)
    return {"sequential_library": sequential.name, "buffer_library": buffers.name,
            "rise_flop_d": pin_capacitance(rise, "D"), "fall_flop_d": pin_capacitance(fall, "D"),
            "rise_flop_clk": pin_capacitance(rise, "CLK"), "fall_flop_clk": pin_capacitance(fall, "CLK"),
            "clock_root": pin_capacitance(liberty_cell(buffers, CLOCK_ROOT), "A")}


def worst_constraints(cell, clock_edge, data_slews, clock_slew):
    """Setup and hold of a flip-flop on one clock edge, each at its worse data direction.

    data_slews maps "rise" and "fall" of the data pin to its 10 to 90 % time.
    """
    suffix = "rising" if clock_edge == "rise" else "falling"
    return tuple(max(constraint(cell, "D", f"{check}_{suffix}", direction, data_slews[direction], clock_slew)
                     for direction in ("rise", "fall"))
                 for check in ("setup", "hold"))


def flop_requirement(process, clock_edge, data_slews, clock_slew):
    """Setup and hold of the word capture flip-flop that takes the given edge of ck750."""
    sequential, _ = library_files(process)
    cell = liberty_cell(sequential, RISE_FLOP if clock_edge == "rise" else FALL_FLOP)
    return worst_constraints(cell, clock_edge, data_slews, clock_slew)


# Edges

def transition_times(time, volts, vdd, edge):
    """10 to 90 % time of each complete edge of one direction."""
    low, high = (measure.crossings(time, volts, fraction * vdd, edge) for fraction in (0.1, 0.9))
    middle = measure.crossings(time, volts, 0.5 * vdd, edge)
    every = np.sort(measure.crossings(time, volts, 0.5 * vdd, "both"))
    first, last = (low, high) if edge == "rise" else (high, low)
    times = []
    for crossing in middle:
        previous = every[every < crossing]
        following = every[every > crossing]
        begin = first[(first <= crossing) & (first > (previous[-1] if previous.size else -np.inf))]
        end = last[(last >= crossing) & (last < (following[0] if following.size else np.inf))]
        if begin.size and end.size:
            times.append(end[0] - begin[-1])
    return np.array(times)


def edge_shape(time, volts, vdd, crossing, edge, band=EDGE_BAND):
    """One recorded edge, times relative to its mid-supply crossing and ends set on the rails.

    The edge runs from the last sample inside the starting rail's band to the first sample
    inside the final rail's band.
    """
    time, volts = measure._waveform(time, volts, "edge")
    start, final = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    centre = int(np.searchsorted(time, crossing))
    near_start = np.nonzero(np.abs(volts[:centre] - start) <= band * vdd)[0]
    near_final = np.nonzero(np.abs(volts[centre:] - final) <= band * vdd)[0]
    if not near_start.size or not near_final.size:
        raise MeasurementError(f"edge at {crossing * 1e9:.3f} ns does not reach both rails")
    first, last = near_start[-1], centre + near_final[0]
    offsets = time[first:last + 1] - crossing
    levels = volts[first:last + 1].copy()
    levels[0], levels[-1] = start, final
    if not offsets[0] < 0 < offsets[-1]:
        raise MeasurementError("edge crossing lies outside its own samples")
    return offsets, levels


def slowest_edge(waves, nets, vdd, edge, start, stop):
    """Shape of the slowest 10 to 90 % edge of one direction on a group of nets."""
    best = None
    for net in nets:
        time, volts = waves["time"], waves[net]
        for crossing in measure.crossings(time, volts, 0.5 * vdd, edge):
            if not start < crossing < stop:
                continue
            inside = (time > crossing - 60 * PS) & (time < crossing + 60 * PS)
            duration = transition_times(time[inside], volts[inside], vdd, edge)
            if duration.size and (best is None or duration[0] > best[0]):
                best = (duration[0], net, crossing)
    if best is None:
        raise MeasurementError(f"no complete {edge} edge on {', '.join(nets)}")
    duration, net, crossing = best
    return edge_shape(waves["time"], waves[net], vdd, crossing, edge), duration


# Stimulus

def pwl_text(points):
    """Arguments of a behavioural pwl(time, ...) source, six points a line."""
    rows = [", ".join(f"{t:.6e}, {v:.5f}" for t, v in points[index:index + 6])
            for index in range(0, len(points), 6)]
    return ",\n+ ".join(rows)


def simplify(points, tolerance=1e-3):
    """Fewest PWL points that follow the given ones within tolerance volts."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[0] < 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise MeasurementError("PWL points must be at least two with rising times")
    keep = np.zeros(len(points), dtype=bool)
    keep[[0, -1]] = True
    pending = [(0, len(points) - 1)]
    while pending:
        first, last = pending.pop()
        if last - first < 2:
            continue
        inner = points[first + 1:last]
        line = np.interp(inner[:, 0], points[[first, last], 0], points[[first, last], 1])
        worst = int(np.argmax(np.abs(inner[:, 1] - line)))
        if abs(inner[worst, 1] - line[worst]) > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            pending += [(first, middle), (middle, last)]
    return [tuple(point) for point in points[keep]]


def replay(time, volts, start, stop):
    """A recorded waveform over [start, stop] as PWL points that begin at zero."""
    time, volts = measure._waveform(time, volts, "replay")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("replay window lies outside the recorded time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return simplify(list(zip(grid - start, np.interp(grid, time, volts))))


def tile(time, volts, start, period, count, vdd):
    """PWL points of count copies of one recorded period from start, the first at zero.

    The clocks of the bench are periodic once settled, so one period replayed end to end
    stands for a longer recording. A period whose ends differ by more than TILE_JOIN of the
    supply is not steady and fails.
    """
    time, volts = measure._waveform(time, volts, "tile")
    if count < 1:
        raise MeasurementError("tile count must be at least one")
    ends = np.interp([start, start + period], time, volts)
    if abs(ends[1] - ends[0]) > TILE_JOIN * vdd:
        raise MeasurementError(f"clock is not periodic over {period / PS:.1f} ps from {start * 1e9:.3f} ns")
    one = replay(time, volts, start, start + period)
    points = list(one)
    for copy in range(1, count):
        points += [(t + copy * period, v) for t, v in one[1:]]
    return points


def data_points(shapes, events, vdd, stop):
    """PWL points of a data pin that starts low and changes at the given crossing times.

    shapes maps "rise" and "fall" to recorded edges; events are crossing times, and the
    directions alternate from a rising first edge.
    """
    points = [(0.0, 0.0)]
    level = 0.0
    for index, crossing in enumerate(events):
        edge = "rise" if index % 2 == 0 else "fall"
        offsets, levels = shapes[edge]
        times = crossing + offsets
        if times[0] <= points[-1][0]:
            raise MeasurementError(f"data edges overlap at {crossing / PS:.1f} ps")
        points.extend(zip(times, levels))
        level = levels[-1]
    if points[-1][0] >= stop:
        raise MeasurementError("data edge runs past the end of the trial")
    points.append((stop, level))
    return simplify(points)


# Judging one capture

def capture_ok(time, output, release, expected, vdd, limit, end):
    """Whether an output takes its expected level in time after its release edge and keeps it.

    The output must cross mid-supply towards the expected level no later than limit after
    the release edge, stay on that side until end, and sit beyond 25 % of the supply from
    mid-supply at end.
    """
    time, output = measure._waveform(time, output, "capture output")
    half = vdd / 2
    before = np.interp(release, time, output)
    if (before > half) == bool(expected):
        raise MeasurementError(f"output already at the expected level at {release / PS:.1f} ps")
    edge = "rise" if expected else "fall"
    toward = measure.crossings(time, output, half, edge)
    toward = toward[toward > release - 5 * PS]
    if not toward.size or toward[0] - release > limit or toward[0] > end:
        return False
    away = measure.crossings(time, output, half, "fall" if expected else "rise")
    if np.any((away > toward[0]) & (away <= end)):
        return False
    final = np.interp(end, time, output)
    return bool(final >= 0.75 * vdd) if expected else bool(final <= 0.25 * vdd)


# Search

def bisect(trial, brackets, steps=STEPS, shifts=SHIFTS):
    """Smallest passing offset of each search, by bisection in a bracket that can move.

    brackets maps a name to (failing, passing) offsets that should hold the requirement.
    trial takes a dict of offsets and returns a dict of pass flags, so that searches sharing
    a deck run together. A search whose probes all pass moves its bracket one width towards
    the failing side, one whose probes all fail one width towards the passing side, each
    keeping the probe that bounded it, and searches again; after shifts moves it raises.
    """
    active = {name: (float(failing), float(passing)) for name, (failing, passing) in brackets.items()}
    moves = dict.fromkeys(active, 0)
    found = {}
    while active:
        bounds = dict(active)
        outcomes = {name: set() for name in active}
        for _ in range(steps):
            probes = {name: (failing + passing) / 2 for name, (failing, passing) in bounds.items()}
            passed = trial(probes)
            if set(passed) != set(probes):
                raise MeasurementError("trial did not judge every search")
            for name, probe in probes.items():
                failing, passing = bounds[name]
                bounds[name] = (failing, probe) if passed[name] else (probe, passing)
                outcomes[name].add(bool(passed[name]))
        for name in list(active):
            failing, passing = bounds[name]
            if outcomes[name] == {True, False}:
                found[name] = passing
                del active[name]
                continue
            if moves[name] == shifts:
                raise MeasurementError(f"{name}: capture {'passes' if True in outcomes[name] else 'fails'} "
                                       f"across every search range")
            moves[name] += 1
            width = active[name][1] - active[name][0]
            active[name] = (passing - width, passing) if True in outcomes[name] else (failing, failing + width)
            print(f"  {name}: requirement outside the bracket, moved to "
                  f"{active[name][0] / PS:.2f} .. {active[name][1] / PS:.2f} ps", flush=True)
    return found


# Trial decks

CELLS = {
    "rx_retime": "{d} {ck} {q} vdd 0 rx_retime",
    "rx_dmx2_rise": "{d} {ck} {other} {q} vdd 0 rx_dmx2",
    "rx_dmx2_fall": "{d} {ck} {q} {other} vdd 0 rx_dmx2",
}


def trial_deck(title, header, netlist, clocks, data, cell, clock, load, stop, waves, step=TRIAL_STEP):
    """A short transient of the setup and hold copies of one capture latch."""
    lines = [f"* {title}", "", f".include {header}", f".include {netlist}", "", "Vdd vdd 0 {vdd}", "",
             "* Clocks as recorded at the pins of the whole bench, through its source resistance",
             "* Behavioural sources set no breakpoints, which in a pwl source cut the step at every corner"]
    for name, points in clocks.items():
        lines += [f"B{name} {name}_src 0 V=pwl(time, {pwl_text(points)})",
                  f"R{name} {name}_src {name} {SOURCE_OHMS}"]
    lines += ["", "* Data pins, recorded edges at the trial offsets"]
    for copy, points in data.items():
        lines += [f"Bd_{copy} d_{copy}_src 0 V=pwl(time, {pwl_text(points)})",
                  f"Rd_{copy} d_{copy}_src d_{copy} {SOURCE_OHMS}"]
    lines += ["", "* Latch under test and its next stage"]
    for copy in data:
        lines.append(f"X{copy} " + CELLS[cell].format(d=f"d_{copy}", ck=clock, q=f"q_{copy}",
                                                      other=f"idle_{copy}"))
        lines += [line.format(q=f"q_{copy}", copy=copy) for line in load]
    saved = " ".join([*clocks, *(f"q_{copy}" for copy in data), *(f"d_{copy}" for copy in data)])
    lines += ["", "* Start from zero volts, because stepping finds no operating point for these latch",
              "* copies; the first capture edge sets every state",
              f".tran 1p {stop / PS:.1f}p 0 {step / PS:g}p uic", "", ".control", f"save time {saved}", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} {saved}",
              "echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def search_path(path, waves, vdd, folder, corner, brackets, steps=STEPS, overrides=None):
    """Setup and hold requirement of one capture path on recorded clock and data edges.

    path holds: cell (key of CELLS), clock (recorded net at the clock pin), edge (capturing
    clock edge), period (a whole period of that clock and of every load clock), nets
    (recorded data nets at the pin), after (first usable time), limit (latest output
    crossing after its release edge), load (netlist lines of the next stage on {q} for each
    {copy}) and load_clocks (recorded nets that clock the load). brackets maps "setup" and
    "hold" to (failing, passing) offsets for bisect.
    The setup copy sees the data change s before the second and third capture edges, the
    hold copy h after them, so that each copy tests a rising and a falling data edge.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.setup(folder, corner, **(overrides or {}))

    # Last recorded period that begins just before a capture edge
    time, clock = waves["time"], waves[path["clock"]]
    period = path["period"]
    edges = measure.crossings(time, clock, vdd / 2, path["edge"])
    fits = edges[(edges - START_BEFORE >= path["after"]) & (edges - START_BEFORE + period <= time[-1])]
    if not fits.size:
        raise MeasurementError(f"no whole {period / PS:.0f} ps period of {path['clock']} after "
                               f"{path['after'] * 1e9:.2f} ns")
    start = fits[-1] - START_BEFORE

    # Capture and release edges of that period replayed end to end
    clock_names = list(dict.fromkeys([path["clock"], *path.get("load_clocks", [])]))
    trial_clock = np.array(tile(time, clock, start, period, 4, vdd))
    captures = measure.crossings(trial_clock[:, 0], trial_clock[:, 1], vdd / 2, path["edge"])
    rising = measure.crossings(trial_clock[:, 0], trial_clock[:, 1], vdd / 2, "rise")
    captures = captures[captures > START_BEFORE - 1 * PS][:3]
    if captures.size < 3:
        raise MeasurementError(f"fewer than three {path['edge']} edges of {path['clock']} in the trial")
    releases = np.array([rising[rising >= edge - 1 * PS][0] for edge in captures])
    stop = releases[-1] + END_AFTER
    copies = int(np.ceil(stop / period))
    clocks = {net: tile(time, waves[net], start, period, copies, vdd) for net in clock_names}

    # Slowest recorded data edges
    shapes, slews = {}, {}
    for edge in ("rise", "fall"):
        shapes[edge], slews[edge] = slowest_edge(waves, path["nets"], vdd, edge, path["after"], time[-1] - END_AFTER)
    steady = time > path["after"]
    clock_slew = transition_times(time[steady], clock[steady], vdd, path["edge"])
    print(f"  data edges {slews['rise'] / PS:.1f} ps rising, {slews['fall'] / PS:.1f} ps falling, "
          f"clock edge {np.median(clock_slew) / PS:.1f} ps, output within {path['limit'] / PS:.1f} ps",
          flush=True)
    expected = (1, 0)
    ends = [releases[2] - 5 * PS, stop - 1 * PS]
    runs = itertools.count()

    def trial(probes):
        events = {"setup": lambda s: [captures[1] - s, captures[2] - s],
                  "hold": lambda h: [(captures[0] + captures[1]) / 2, captures[1] + h, captures[2] + h]}
        data = {copy: data_points(shapes, events[copy](offset), vdd, stop) for copy, offset in probes.items()}

        # Run one short transient of the copies still searching
        name = f"trial{next(runs)}"
        deck = folder / f"{name}.sp"
        title = ", ".join(f"{copy} {offset / PS:.2f} ps" for copy, offset in probes.items())
        deck.write_text(trial_deck(f"Capture trial, {title}", header, netlist, clocks, data, path["cell"],
                                   path["clock"], path["load"], stop, folder / f"{name}.txt", TRIAL_STEP))
        spice.run(deck, folder)
        result = measure.read_wrdata(folder / f"{name}.txt")

        # Judge the second and third captures of each copy
        passed = {}
        for copy in probes:
            passed[copy] = all(capture_ok(result["time"], result[f"q_{copy}"], release, level,
                                          vdd, path["limit"], end)
                               for release, level, end in zip(releases[1:], expected, ends))
        verdict = {True: "captured", False: "missed"}
        print(f"  {name}: " + ", ".join(f"{copy} {offset / PS:6.2f} ps {verdict[passed[copy]]}"
                                        for copy, offset in probes.items()), flush=True)
        return passed

    return bisect(trial, brackets, steps)
