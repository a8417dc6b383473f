#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import lane_deck  # noqa: E402
import lane_measure  # noqa: E402
import model  # noqa: E402
import model_run  # noqa: E402
import residual  # noqa: E402
from lane_deck import CHANNEL, START_BITS, UI  # noqa: E402
from tools import measure, mismatch, spice  # noqa: E402

# Bits to settle after the pattern starts, then the demux and word pipeline's latency, then
# eight 16-bit words and one spare word for the phase of the first ck750 edge
SETTLE_BITS = 40
LATENCY_BITS = 16
DEFAULT_BITS = START_BITS + SETTLE_BITS + LATENCY_BITS + 128 + 8

# Names kept for the tests of the pad check
transmitter_pwl = lane_deck.transmitter_pwl
run_pad_check = lane_deck.run_pad_check
TX_SWING = lane_deck.TX_SWING


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_eye(trained, codes, bits, folder, time, phases, labels):
    """Eye of the model run on the lane's codes, phase and pattern, at the lane's instants."""
    result = model_run.fixed(trained["binary"], trained["params"], codes, trained["phase_ps"], bits,
                             folder)
    replayed = {phase: (phases[phase][0], result[f"sum_{phase}"]) for phase in phases}
    return lane_measure.summer_eyes(result["time"], replayed, labels)


def run_lane(folder, header, netlist, codes, phase, bits, vdd, rscale, mismatch_include):
    """One transistor lane run; returns its figures and the summer waveforms."""
    includes = lane_deck.parent_includes()
    pattern = measure.prbs7(bits)
    stop = (START_BITS + bits) * UI
    deck = folder / "lane.sp"
    deck.write_text(lane_deck.lane_deck(header, netlist, includes, CHANNEL, codes, phase,
                                        pattern, stop, "lane.txt", mismatch_include))
    print(f"lane: {bits} bits, clock phase {phase * 1e12:.1f} ps, {folder}", file=sys.stderr)
    spice.run(deck, folder)
    data = measure.read_wrdata(folder / "lane.txt", lane_deck.PROBES)

    # Words after settling, every one that the run captured
    start = START_BITS * UI
    results = lane_measure.compare_words(data, vdd, start + (SETTLE_BITS + LATENCY_BITS) * UI,
                                         data["time"][-1] - UI)
    last = results.pop("last_word_edge")

    # Summer eyes after settling
    phases = lane_measure.summer_phases(data, vdd, start + SETTLE_BITS * UI,
                                        data["time"][-1] - 1.5 * UI)
    labels, sign_errors = lane_measure.pattern_labels(data["time"], phases)
    results.update(lane_measure.summer_eyes(data["time"], phases, labels))
    results["summer_sign_errors"] = sign_errors
    results["ones_level_even_mv"] = lane_measure.ones_level(data["time"], phases, labels) * 1e3

    # Energy and pad mean over the compared bits
    window = (last - results["bits_checked"] * UI, last)
    results.update(lane_measure.energy(data, lane_deck.SUPPLIES, vdd, window,
                                       lane_deck.BIAS_CURRENT * vdd))
    results["pad_diff_mean_mv"] = lane_measure.pad_mean(data, last) * 1e3
    results["pad_diff_expected_mv"] = measure.pad_expected(
        measure.prbs7(measure.PRBS7_PERIOD), lane_deck.pad_amplitude(rscale)) * 1e3
    return results, data, phases, labels


def draw_seed(option, condition):
    """The mismatch draw: the option, else sign-off's draw condition (a whole number), else the lane's own."""
    if option is not None:
        return option
    if condition in (None, ""):
        return lane_deck.LANE_MISMATCH_SEED
    value = float(condition)
    if not value.is_integer() or value < 0:
        raise ValueError(f"draw {condition} is not a whole number")
    return int(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--param", action="append", default=[], help="name=value override")
    parser.add_argument("--plot", help="write the summer eye to this PNG")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--bits", type=int, default=DEFAULT_BITS)
    parser.add_argument("--seed", type=int, default=None,
                        help="mismatch draw of the characterisation and the lane (default: the "
                             "condition draw under sign-off, else the lane's own)")
    args = parser.parse_args()
    try:
        seed = draw_seed(args.seed, os.environ.get("SIGNOFF_DRAW"))
    except ValueError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / "runs" / "lane" / args.corner).resolve()
    overrides = dict(item.split("=", 1) for item in args.param)
    for path in lane_deck.parent_includes() + [CHANNEL]:
        if not Path(path).exists():
            print(f"lane: {path} is missing", file=sys.stderr)
            return 1
    start = model.cpu_seconds()
    try:
        header, netlist, vdd, values = model.corner_setup(folder, args.corner, overrides)
        rscale = float(os.environ.get("SIGNOFF_RSCALE") or values.get("rscale", 1.0))

        # One draw of mismatch for the characterisation and the lane
        draw = lane_deck.lane_draw(folder, header, netlist, seed)
        include = draw.include("lane", lane_deck.LANE_MAPPING)

        # Codes and sampling phase from rx_ctrl on the model
        trained = model.train_slice(folder / "model", header, netlist, vdd, values, draw)
        if not trained["trained"]:
            print(f"lane: training on the model failed in state {trained['fail_state']}", file=sys.stderr)
            return 1
        codes = model.trained_codes(trained)
        phase = trained["phase_ps"] * 1e-12
        model_cpu = model.cpu_seconds() - start

        # Check each data slicer's residual on the lane netlist with the model's trims. The
        # error slicer's trim only starts its level, and the offset bench holds it over seeds.
        checked = residual.check(folder / "residual", header, netlist, draw, codes, phase,
                                 trained["params"], vdd, kinds=("even", "odd"))

        # Transistor lane on those codes
        before = cpu_children()
        results, data, phases, labels = run_lane(folder, header, netlist, codes, phase, args.bits, vdd,
                                                 rscale, include)
        lane_cpu = cpu_children() - before

        # Model on the same codes, phase and pattern
        replay = model_eye(trained, codes, args.bits, folder / "replay", data["time"], phases, labels)
    except (spice.SimulationError, measure.MeasurementError, model_run.ModelError,
            characterise.CharacterisationError, residual.ResidualError, mismatch.MismatchError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    results["model_eye_height_mv"] = replay["eye_height_mv"]
    results["model_eye_width_ui"] = replay["eye_width_ui"]
    results["model_error_pct"] = (100 * abs(replay["eye_height_mv"] - results["eye_height_mv"])
                                  / results["eye_height_mv"])
    for name in ("boost", "h1", "thr_even", "thr_odd", "thr_err", "level", "train_word_clocks"):
        results[name] = trained[name]
    results["clock_phase_ps"] = trained["phase_ps"]
    results.update(residual.figures(checked["residual"]))
    for kind, value in checked["trips"].items():
        results[f"trip_{kind}_mv"] = value * 1e3
        results[f"trip_bracket_{kind}_mv"] = checked["widths"][kind] * 1e3
    for kind, value in checked["summer_offsets"].items():
        results[f"summer_offset_{kind}_mv"] = value * 1e3
    results["model_threshold_err_mv"] = checked["model_threshold"]["err"] * 1e3
    results["ctle_offset_mv"] = abs(checked["ctle_offset"]) * 1e3
    results["ctle_offset_signed_mv"] = checked["ctle_offset"] * 1e3
    results["residual_cpu_seconds"] = checked["cpu_seconds"]
    results["mismatch_seed"] = draw.seed
    results["bits_simulated"] = args.bits
    results["model_cpu_seconds"] = model_cpu
    results["lane_cpu_seconds"] = lane_cpu
    results["cpu_seconds"] = model.cpu_seconds() - start
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        lane_measure.plot_eye(args.plot, data["time"], phases, labels,
                              f"summer eye, transistor lane, {args.corner}, {args.bits} bits")
    try:
        measure.pad_check(results["pad_diff_mean_mv"] / 1e3, results["pad_diff_expected_mv"] / 1e3)
    except measure.PadCheckError as error:
        print(f"lane: pad check failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
