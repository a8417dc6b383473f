#!/usr/bin/env python3
"""Real-number model runner"""

import argparse
import fcntl
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import lane_deck  # noqa: E402
from tools import measure, stateye  # noqa: E402

UI = 1 / 12e9
DT = UI / 16
START_BITS = 2
BUILD = ROOT / "build" / "model"

# rx_ctrl sources; MODEL_RTL points the build at another folder while rtl/ is not there
RTL = Path(os.environ.get("MODEL_RTL", ROOT / "rtl"))

VERILATOR = ["verilator", "--cc", "--exe", "--build", "-O3", "-j", "2", "-MAKEFLAGS", "OPT_FAST=-O3"]

# Testbench tops, each with its C++ driver and its own Verilator options
TOPS = {"tb_model": ("model_main.cpp", []), "tb_logic": ("logic_main.cpp", ["--timing"])}

TRAIN_FIGURES = ["trained", "done", "fail", "fail_state", "train_word_clocks", "boost", "h1", "level",
                 "trim_err", "thr_even", "thr_odd", "thr_err", "prbs_errors", "check_bits",
                 "check_errors"]
FIXED_FIGURES = ["bits", "samples", "thr_even_v", "thr_odd_v", "thr_err_v", "instant_even_s",
                 "instant_odd_s"]
WAVE_COLUMNS = ["sum_even", "sum_odd", "thr_even", "thr_odd", "thr_err", "word", "err", "ck1p5", "ck750"]
TRACE_COLUMNS = ["word_clock", "boost", "h1", "thr_even", "thr_odd", "thr_err", "level", "cal", "done", "fail"]
CODE_NAMES = ["cal", "boost", "h1", "thr_even", "thr_odd", "thr_err", "level"]
SLICERS = {"even": 0, "odd": 1, "err": 2}

# The first bits fill the channel and the CTLE; eyes and sweeps skip them
SETTLE_BITS = 64


class ModelError(RuntimeError):
    pass


# Build

def sources(rtl=None, top="tb_model"):
    rtl = Path(rtl or RTL)
    logic = sorted(rtl.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not any(path.name == "rx_ctrl.sv" for path in logic):
        raise ModelError(f"no rx_ctrl.sv in {rtl}")
    model = [ROOT / "model" / "rx_model_pkg.sv"] + sorted((ROOT / "model").glob("*_m.sv"))
    if top not in TOPS:
        raise ModelError(f"unknown testbench top {top}")
    return model + [ROOT / "tb" / f"{top}.sv"] + logic + [ROOT / "tb" / TOPS[top][0]]


def build(folder=BUILD, rtl=None, top="tb_model"):
    """Verilate and compile the testbench top (a key of TOPS) into folder; returns the binary.

    A lock keeps parallel runs from building at once, and the binary is rebuilt only when a
    source is newer or the source list has changed.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(rtl, top)
    binary = folder / "obj" / top
    manifest = folder / "sources.txt"
    listing = "\n".join(str(path.resolve()) for path in files) + "\n"
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        fresh = (binary.exists() and manifest.exists() and manifest.read_text() == listing
                 and binary.stat().st_mtime >= max(path.stat().st_mtime for path in files))
        if fresh:
            return binary
        print(f"model: building {binary}", file=sys.stderr)
        command = (VERILATOR + ["--top-module", top] + TOPS[top][1] + ["-Mdir", str(folder / "obj"), "-o", top]
                   + [str(path) for path in files])
        log = folder / "build.log"
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
        if result.returncode != 0 or not binary.exists():
            tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
            raise ModelError(f"verilator failed ({result.returncode}), see {log}:\n{tail}")
        manifest.write_text(listing)
    return binary


# Runs

def plusargs(values):
    """Testbench arguments; the transmitter swing always comes from the lane deck."""
    args = [f"+tx_swing={lane_deck.TX_SWING:.9g}"]
    for name, value in values.items():
        if value is True:
            args.append(f"+{name}")
        elif value is not False and value is not None:
            args.append(f"+{name}={value}")
    return args


def run(binary, args, folder, figures):
    """Run the binary; returns its printed figures, and cpu_s, or raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(Path(binary).resolve())] + args, capture_output=True, text=True, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"model exited with {result.returncode}: " + " / ".join(lines[-3:]))
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise ModelError(f"figure {name.strip()} is not a number: {value!r}") from None
    missing = [name for name in figures if name not in found]
    if missing:
        raise ModelError("model printed no " + ", ".join(missing))
    found["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return found


def train(binary, params, phase_ps, folder, **overrides):
    """Train rx_ctrl on the model; figures, the code trace and the CPU time."""
    folder = Path(folder).resolve()
    trace = folder / "trace.txt"
    args = plusargs({"params": Path(params).resolve(), "mode": "train", "phase_ps": phase_ps,
                     "trace": trace, **overrides})
    print(f"model: training at {phase_ps:.2f} ps, {Path(params).name}", file=sys.stderr)
    figures = run(binary, args, folder, TRAIN_FIGURES)
    for name in TRAIN_FIGURES:
        figures[name] = int(figures[name])
    figures["trace"] = read_trace(trace)
    return figures


def read_trace(path):
    """Codes against word clocks, one row at each change, as {column: int array}."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
    if header != TRACE_COLUMNS:
        raise ModelError(f"{path.name} has columns {header}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2, dtype=int)
    except ValueError as error:
        raise ModelError(f"{path.name} is garbled: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != len(header) or np.any(np.diff(table[:, 0]) < 0):
        raise ModelError(f"{path.name} is empty, ragged or out of order")
    return {name: table[:, index] for index, name in enumerate(header)}


def fixed(binary, params, codes, phase_ps, bits, folder, waves=True, **overrides):
    """Fixed codes, no rx_ctrl: summer waveforms, decisions and words of bits bits.

    codes maps cal, boost, h1, thr_even, thr_odd, thr_err and level to values (missing ones take
    the testbench's start values). Returns the figures, and waveforms, decisions and words as arrays.
    """
    folder = Path(folder).resolve()
    unknown = set(codes) - set(CODE_NAMES) - {f"{name}_after" for name in CODE_NAMES}
    if unknown:
        raise ModelError("unknown codes " + ", ".join(sorted(unknown)))
    prefix = folder / "fixed"
    args = plusargs({"params": Path(params).resolve(), "mode": "fixed", "phase_ps": phase_ps,
                     "bits": bits, "dump": prefix, "waves": int(waves), **codes, **overrides})
    result = run(binary, args, folder, FIXED_FIGURES)
    samples = int(result["samples"])
    if int(result["bits"]) != bits or samples != (START_BITS + bits) * 16:
        raise ModelError(f"model ran {result['bits']:.0f} bits in {samples} samples for {bits} bits")
    result.update(read_fixed(prefix, bits, waves))
    return result


def read_fixed(prefix, bits, waves=True):
    """Waveform, decision and word dumps of a fixed run of bits bits."""
    found = {}
    samples = (START_BITS + bits) * 16

    # Waveforms, one row a sample
    if waves:
        data = measure.read_wrdata(f"{prefix}_waves.txt", WAVE_COLUMNS)
        if data["time"].size != samples or not np.allclose(np.diff(data["time"]), DT, rtol=1e-5, atol=0):
            raise ModelError(f"waveform dump holds {data['time'].size} rows, not {samples} samples at UI/16")
        for name in ("word", "err", "ck1p5", "ck750"):
            data[name] = data[name].astype(int)
        found.update({name: data[name] for name in ["time"] + WAVE_COLUMNS})

    # Decisions, one row a sampling instant
    data = measure.read_wrdata(f"{prefix}_decisions.txt", ["slicer", "level", "decision"])
    if not np.all(np.isin(data["slicer"], [0, 1, 2])) or not np.all(np.isin(data["decision"], [0, 1])):
        raise ModelError("decision dump holds an unknown slicer or a decision other than 0 and 1")
    decisions = {}
    for name, index in SLICERS.items():
        mine = data["slicer"] == index
        decisions[name] = {"instant": data["time"][mine], "level": data["level"][mine],
                           "decision": data["decision"][mine].astype(int)}
        if decisions[name]["instant"].size < bits // 2 - 2 or np.any(np.diff(decisions[name]["instant"]) <= 0):
            raise ModelError(f"{name} decisions are too few or out of order")
    found["decisions"] = decisions

    # Words as rx_ctrl captures them on both edges of ck750
    data = measure.read_wrdata(f"{prefix}_words.txt", ["edge", "word", "err"])
    if not (np.all(np.isin(data["edge"], [0, 1])) and np.all((data["word"] >= 0) & (data["word"] < 256))
            and np.all((data["err"] >= 0) & (data["err"] < 16))):
        raise ModelError("word dump holds values out of range")
    found["words"] = {"time": data["time"], "edge": data["edge"].astype(int),
                      "word": data["word"].astype(int), "err": data["err"].astype(int)}
    return found


# Eye at the sampling instants

def data_labels(decisions, settle_bits=SETTLE_BITS):
    """Transmitted bit at every data sampling instant after settling, from the PRBS alignment.

    Returns {phase: (mask, labels)} and the number of decisions that disagree with the pattern.
    """
    start = (START_BITS + settle_bits) * UI
    instants = np.concatenate([decisions[phase]["instant"] for phase in ("even", "odd")])
    bits = np.concatenate([decisions[phase]["decision"] for phase in ("even", "odd")])
    keep = instants > start
    order = np.argsort(instants[keep])
    offset, errors = measure.align_prbs(bits[keep][order])
    labels = np.empty(order.size, dtype=int)
    labels[order] = measure.expected_bits(offset, order.size)
    split = int(np.sum(decisions["even"]["instant"] > start))
    found = {}
    for phase, mine in (("even", slice(0, split)), ("odd", slice(split, None))):
        found[phase] = (decisions[phase]["instant"] > start, labels[mine])
    return found, errors


def eye_margin(result, settle_bits=SETTLE_BITS):
    """Worst distance of a data sample from its slicer's threshold, signed, over both summers."""
    decisions = result["decisions"]
    labels, _ = data_labels(decisions, settle_bits)
    worst = np.inf
    for phase in ("even", "odd"):
        mask, label = labels[phase]
        level = decisions[phase]["level"][mask] - result[f"thr_{phase}_v"]
        if label.min() == label.max():
            raise ModelError(f"{phase} samples carry one level only")
        worst = min(worst, level[label == 1].min(), -level[label == 0].max())
    return float(worst)


def stateye_phases(result, settle_bits=SETTLE_BITS):
    """Both summers with their instants, labels and thresholds, one PRBS-7 period or more each."""
    if "time" not in result:
        raise ModelError("the statistical eye needs the waveforms of a fixed run")
    labels, _ = data_labels(result["decisions"], settle_bits)
    reach = 1 + stateye.JITTER_SPAN * stateye.JITTER_UI
    phases = {}
    for phase in ("even", "odd"):
        mask, label = labels[phase]
        instants = result["decisions"][phase]["instant"][mask]
        inside = instants + reach * UI < result["time"][-1]
        if np.sum(inside) < measure.PRBS7_PERIOD:
            raise ModelError(f"{phase} summer holds {np.sum(inside)} instants, one PRBS-7 period needs 127")
        phases[phase] = (result[f"sum_{phase}"], instants[inside], label[inside], result[f"thr_{phase}_v"])
    return phases


def bathtub_ui(result, settle_bits=SETTLE_BITS):
    """Statistical eye width at 1e-12 of a fixed PRBS-7 run, the narrower of the two summers."""
    return stateye.bathtub_ui(result["time"], stateye_phases(result, settle_bits))[0]


def sweep_phase(binary, params, codes, folder, steps=32, bits=SETTLE_BITS + 2 * measure.PRBS7_PERIOD + 16):
    """Bench clock phase in ps at the centre of the span over one UI where both summers are open."""
    folder = Path(folder).resolve()
    phases = np.arange(steps) * UI / steps * 1e12
    margins = np.empty(steps)
    for index, phase in enumerate(phases):
        result = fixed(binary, params, codes, phase, bits, folder / f"phase_{index:02d}", waves=False)
        margins[index] = eye_margin(result)
        print(f"model: phase {phase:6.2f} ps, margin {margins[index] * 1e3:8.2f} mV", file=sys.stderr)
    np.savetxt(folder / "sweep.txt", np.column_stack([phases, margins]), header="phase_ps margin_v", comments="")
    return centre_phase(phases, margins, UI * 1e12)


def centre_phase(phases, margins, period):
    """Middle of the longest run of positive margins on a circle of the given period."""
    phases = np.asarray(phases, dtype=float)
    margins = np.asarray(margins, dtype=float)
    steps = phases.size
    open_ = margins > 0
    if not open_.any():
        raise ModelError("the eye is closed at every phase")
    if open_.all():
        return float(phases[np.argmax(margins)])
    step = period / steps

    # Longest run, counted from a closed point so that a run across the wrap stays whole
    first = int(np.argmin(open_))
    best_start, best_length, start, length = 0, 0, 0, 0
    for count in range(1, steps + 1):
        index = (first + count) % steps
        if open_[index]:
            if length == 0:
                start = index
            length += 1
            if length > best_length:
                best_start, best_length = start, length
        else:
            length = 0

    # Edges where the margin crosses zero between the run's end points and their closed neighbours
    last = (best_start + best_length - 1) % steps
    before = (best_start - 1) % steps
    after = (last + 1) % steps
    lower = phases[best_start] - step * margins[best_start] / (margins[best_start] - margins[before])
    upper = phases[best_start] + (best_length - 1) * step
    upper += step * margins[last] / (margins[last] - margins[after])
    return float(((lower + upper) / 2) % period)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["build", "train", "sweep", "fixed"])
    parser.add_argument("--params")
    parser.add_argument("--phase-ps", type=float)
    parser.add_argument("--code", action="append", default=[], help="name=value, fixed and sweep")
    parser.add_argument("--bits", type=int, default=1000)
    parser.add_argument("--folder", default=str(BUILD / "runs"))
    parser.add_argument("--plusarg", action="append", default=[], help="name=value for the testbench")
    args = parser.parse_args()

    if args.mode == "build":
        try:
            print(f"model: {build()}")
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.params:
        parser.error("--params is needed to run the model")
    codes = {name: int(value) for name, value in (item.split("=", 1) for item in args.code)}
    overrides = dict(item.split("=", 1) if "=" in item else (item, True) for item in args.plusarg)
    try:
        binary = build()
        phase = args.phase_ps
        if phase is None or args.mode == "sweep":
            phase = sweep_phase(binary, args.params, codes, Path(args.folder) / "sweep")
            print(f"phase_ps = {phase:.6g}")
        if args.mode == "train":
            figures = train(binary, args.params, phase, Path(args.folder) / "train", **overrides)
        elif args.mode == "fixed":
            figures = fixed(binary, args.params, codes, phase, args.bits, Path(args.folder) / "fixed", **overrides)
            figures["eye_margin_mv"] = eye_margin(figures) * 1e3
            figures["bathtub_ui"] = bathtub_ui(figures)
        else:
            figures = {}
    except (ModelError, measure.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
