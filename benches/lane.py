#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import resource
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane_deck  # noqa: E402
import lane_measure  # noqa: E402
from lane_deck import CHANNEL, START_BITS, UI  # noqa: E402
from tools import measure, spice  # noqa: E402

SETTLE_BITS = 40
LATENCY_BITS = 40
DEFAULT_BITS = START_BITS + SETTLE_BITS + LATENCY_BITS + 128 + 8
CODES = ROOT / "benches" / "lane_codes.toml"

# Names kept for the tests of the pad check
transmitter_pwl = lane_deck.transmitter_pwl
run_pad_check = lane_deck.run_pad_check
TX_SWING = lane_deck.TX_SWING


def read_codes(path=CODES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_lane(folder, header, netlist, codes, phase, bits, vdd, rscale):
    """One transistor lane run; returns its figures and the summer waveforms."""
    includes = lane_deck.parent_includes()
    pattern = measure.prbs7(bits)
    stop = (START_BITS + bits) * UI
    deck = folder / "lane.sp"
    deck.write_text(lane_deck.lane_deck(header, netlist, includes, CHANNEL, codes, phase,
                                        pattern, stop, "lane.txt"))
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--param", action="append", default=[], help="name=value override")
    parser.add_argument("--plot", help="write the summer eye to this PNG")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--bits", type=int, default=DEFAULT_BITS)
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / "runs" / "lane" / args.corner).resolve()
    overrides = dict(item.split("=", 1) for item in args.param)
    header, netlist = spice.setup(folder, args.corner, **overrides)
    lane_deck.check_netlist(netlist)
    for path in lane_deck.parent_includes() + [CHANNEL]:
        if not Path(path).exists():
            print(f"lane: {path} is missing", file=sys.stderr)
            return 1
    values = lane_deck.header_values(header)
    vdd = float(os.environ.get("SIGNOFF_VDD") or values["vdd"])
    rscale = float(os.environ.get("SIGNOFF_RSCALE") or values.get("rscale", 1.0))

    codes = read_codes(args.codes)
    phase = codes["clock_phase_ps"] * 1e-12
    before = cpu_children()
    try:
        results, data, phases, labels = run_lane(folder, header, netlist, codes, phase,
                                                 args.bits, vdd, rscale)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    results["bits_simulated"] = args.bits
    results["cpu_seconds"] = cpu_children() - before
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        lane_measure.plot_eye(args.plot, data["time"], phases, labels)
    try:
        measure.pad_check(results["pad_diff_mean_mv"] / 1e3, results["pad_diff_expected_mv"] / 1e3)
    except measure.PadCheckError as error:
        print(f"lane: pad check failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
