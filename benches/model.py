#!/usr/bin/env python3
"""Model bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import char_params  # noqa: E402
import characterise  # noqa: E402
import lane_deck  # noqa: E402
import model_run  # noqa: E402
from tools import measure, mismatch, spice, stateye  # noqa: E402

# Codes before training: boost at mid-scale, no tap, thresholds and level at zero
START_CODES = {"cal": 0, "boost": 8, "h1": 0, "thr_even": 64, "thr_odd": 64, "thr_err": 64, "level": 64}

# Lowest and highest value of every code that training sets
RAILS = {"boost": (0, 15), "h1": (0, 31), "thr_even": (0, 127), "thr_odd": (0, 127),
         "thr_err": (0, 127), "level": (0, 127)}

BATHTUB_BITS = model_run.SETTLE_BITS + 3 * measure.PRBS7_PERIOD

# Codes that the training trace follows
TRACED_CODES = ("boost", "h1", "thr_even", "thr_odd", "thr_err", "level")


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def corner_setup(folder, corner, overrides):
    """Header, netlist, supply and corner parameters of the run."""
    header, netlist = spice.setup(folder, corner, **overrides)
    lane_deck.check_netlist(netlist)
    values = lane_deck.header_values(header)
    vdd = float(os.environ.get("SIGNOFF_VDD") or values["vdd"])
    return header, netlist, vdd, values


def codes_on_rail(codes):
    """Names of the trained codes that sit at an end of their range."""
    return [name for name, (low, high) in RAILS.items() if codes[name] in (low, high)]


def error_reach(params, figures, h1_codes=(0, 31)):
    """Trained data level against the error slicer's reach at h1 codes 0 and 31, in mV.

    The level is the level DAC's shift at the trained level code and h1 code; the reach is its
    shift at code 127.
    """
    records = char_params.read(params)
    if "level_err_v" not in records:
        raise model_run.ModelError(f"{Path(params).name} holds no level_err_v")
    table = np.asarray(records["level_err_v"]).reshape(32, 128)
    code, h1 = figures["level"], figures["h1"]
    found = {"level_mv": table[h1, code] * 1e3}
    for h1_code in h1_codes:
        found[f"err_reach_h1_{h1_code}_mv"] = table[h1_code, 127] * 1e3
    # A level at or under zero has not found the ones, so it leaves no margin
    reach = min(found[f"err_reach_h1_{h1_code}_mv"] for h1_code in h1_codes)
    found["err_reach_margin"] = reach / found["level_mv"] if found["level_mv"] > 0 else 0.0
    return found


def settling(trace, band=0):
    """Word clock from which each traced code stays within band codes of its final value.

    With band 0 this is the word clock of the code's last move. Sign-sign LMS dithers by a
    code about its optimum, so band 1 tells when the loop converged.
    """
    clocks = np.asarray(trace.get("word_clock", []))
    if clocks.size == 0:
        raise model_run.ModelError("the training trace holds no rows")
    found = {}
    for name in TRACED_CODES:
        if name not in trace or len(trace[name]) != clocks.size:
            raise model_run.ModelError(f"the training trace has no column {name} of {clocks.size} rows")
        values = np.asarray(trace[name])
        outside = np.flatnonzero(np.abs(values - values[-1]) > band)
        found[name] = int(clocks[outside[-1] + 1]) if outside.size else int(clocks[0])
    return found


def trained_codes(figures):
    return {"cal": 0, **{name: figures[name] for name in ("boost", "h1", "thr_even", "thr_odd", "thr_err", "level")}}


def train_slice(folder, header, netlist, vdd, values, draw):
    """Characterise the blocks under the lane's draw of mismatch, find the sampling phase and
    train rx_ctrl on the model.

    The phase is the centre of the model's eye, first at the start codes and then again at
    the trained codes; the figures are those of a training from reset at that final phase.
    """
    folder = Path(folder)
    params = characterise.characterise_shared(folder / "characterise", header, netlist, vdd, values, draw)
    binary = model_run.build()
    phase = model_run.sweep_phase(binary, params, START_CODES, folder / "sweep_start")
    first = model_run.train(binary, params, phase, folder / "train_start")
    if not first["trained"]:
        print(f"model: training at the start phase ended in state {first['fail_state']}", file=sys.stderr)
        codes = START_CODES
    else:
        codes = trained_codes(first)
    phase = model_run.sweep_phase(binary, params, codes, folder / "sweep_trained")
    final = model_run.train(binary, params, phase, folder / "train")
    final["phase_ps"] = phase
    final["params"] = params
    final["binary"] = binary
    return final


def plot_trace(path, trace, title, moves=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    clocks = trace["word_clock"]
    for name in ("boost", "h1"):
        axes[0].step(clocks, trace[name], where="post", label=name)
    axes[0].set_ylabel("code")
    axes[0].legend(loc="upper right", fontsize=8)
    for name in ("thr_even", "thr_odd", "thr_err", "level"):
        axes[1].step(clocks, trace[name], where="post", label=name)
    axes[1].set_ylabel("threshold code")
    axes[1].legend(loc="upper right", fontsize=8)
    # Mark each code's last move
    moves = moves or {}
    for axis in axes[:2]:
        for line in list(axis.get_lines()):
            if line.get_label() in moves:
                axis.axvline(moves[line.get_label()], color=line.get_color(), linestyle=":", linewidth=1)
    axes[2].step(clocks, trace["cal"], where="post", label="cal")
    axes[2].step(clocks, trace["done"] * 2, where="post", label="done (2)")
    axes[2].step(clocks, trace["fail"] * 3, where="post", label="fail (3)")
    axes[2].set_ylabel("state")
    axes[2].set_xlabel("word clocks from reset")
    axes[2].legend(loc="upper right", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--param", action="append", default=[], help="name=value override")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--plot", help="write the training trace to this PNG")
    parser.add_argument("--bathtub", help="write the statistical eye's bathtub to this PNG")
    parser.add_argument("--seed", type=int, default=lane_deck.LANE_MISMATCH_SEED, help="mismatch draw")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / "runs" / "model" / args.corner).resolve()
    overrides = dict(item.split("=", 1) for item in args.param)
    start = cpu_seconds()
    try:
        header, netlist, vdd, values = corner_setup(folder, args.corner, overrides)
        draw = lane_deck.lane_draw(folder, header, netlist, args.seed)
        final = train_slice(folder, header, netlist, vdd, values, draw)
        codes = trained_codes(final)
        result = model_run.fixed(final["binary"], final["params"], codes, final["phase_ps"],
                                 BATHTUB_BITS, folder / "bathtub")
        bathtub = model_run.bathtub_ui(result)
        reach = error_reach(final["params"], final)
    except (spice.SimulationError, measure.MeasurementError, model_run.ModelError,
            characterise.CharacterisationError, char_params.ParameterError, mismatch.MismatchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {"trained": final["trained"], "train_word_clocks": final["train_word_clocks"],
               "fail_state": final["fail_state"], "phase_ps": final["phase_ps"]}
    try:
        moves, within = settling(final["trace"]), settling(final["trace"], band=1)
    except model_run.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in TRACED_CODES:
        figures[f"last_move_{name}_word_clocks"] = moves[name]
        figures[f"within_one_{name}_word_clocks"] = within[name]
    figures["last_move_word_clocks"] = max(moves.values())
    figures["within_one_word_clocks"] = max(within.values())
    for name in ("boost", "h1", "level", "thr_even", "thr_odd", "thr_err"):
        figures[name] = final[name]
    rails = codes_on_rail(final)
    figures["codes_on_rail"] = len(rails)
    figures.update(reach)
    figures["bathtub_ui"] = bathtub
    figures["mismatch_seed"] = draw.seed
    figures["cpu_seconds"] = cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        plot_trace(args.plot, final["trace"],
                   f"rx_ctrl training from reset on the model, {args.corner}, benches/model.py "
                   "(dotted: each code's last move)", moves)
    if args.bathtub:
        stateye.bathtub_plot(result["time"], model_run.stateye_phases(result), args.bathtub,
                             f"Bathtub on the model, {args.corner}, {BATHTUB_BITS} bits, benches/model.py\n"
                             f"estimate with {stateye.NOISE_V * 1e3:g} mV rms noise and {stateye.JITTER_UI:g} UI "
                             "rms jitter")
    if rails:
        print("model: trained codes on their rail: " + ", ".join(rails), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
