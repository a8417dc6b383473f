#!/usr/bin/env python3
"""Error slicer reach"""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane_deck  # noqa: E402
import threshold  # noqa: E402
from tools import measure, mismatch, spice  # noqa: E402

H1_CODES = (0, 31)
REPORT_CODES = (64, 96, 115, 127)
LEVEL_CODE = 115
MARGIN = 1.25
# Boost code of the DC path, rx_ctrl's start code; boost moves no common mode
BOOST = 8
PARENTS = [ROOT / "circuits" / "rx_dfe.sp"]


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# Summer common mode and tail current

def summer_deck(header, netlist, boost, h1_codes, vdd, data_file):
    """The lane's DC path from the termination to rx_dfe, stepped through the h1 codes."""
    pins = {**bits("boost", boost, 4), **bits("h1c", 0, 5), **bits("tre", 64, 7),
            **bits("tro", 64, 7), **bits("trx", 64, 7), **bits("lvl", 64, 7)}
    lines = ["* Summer common mode at h1 codes", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in PARENTS]
    lines += ["", "* Latch nodes float at -40 C and leave no operating point, so every node gets",
              "* 10 Gohm to ground (at most 70 pA)", ".option rshunt=1e10 noopiter", "",
              "* Supplies and bias", "Vdd vdd 0 {vdd}", "Ibias 0 ibias 100u", "",
              "* Codes, clocks low so that the slicers sit in reset"]
    lines += [f"V{pin} {pin} 0 {'{vdd}' if level else '0'}" for pin, level in pins.items()]
    lines += ["Vcke cke 0 0", "Vcko cko 0 0", "Vcal cal 0 0", "",
              "* Decisions held at one so that each tap carries its whole current on one side",
              "Vd_even d_even 0 {vdd}", "Vd_odd d_odd 0 {vdd}", "",
              "Xbias ibias nbias vcm vdd 0 rx_bias",
              "Xterm pad_p pad_n in_p in_n vcm 0 rx_term",
              "Xctle1 in_p in_n mid_p mid_n boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle",
              "Xctle2 mid_p mid_n ctle_p ctle_n boost3 boost2 boost1 boost0 nbias vdd 0 rx_ctle",
              "Xdfe ctle_p ctle_n cke cko cal h1c4 h1c3 h1c2 h1c1 h1c0 "
              + " ".join(f"tre{bit}" for bit in range(6, -1, -1)) + " "
              + " ".join(f"tro{bit}" for bit in range(6, -1, -1)) + " "
              + " ".join(f"trx{bit}" for bit in range(6, -1, -1)) + " "
              + " ".join(f"lvl{bit}" for bit in range(6, -1, -1))
              + " nbias d_even d_odd d_err sume_p sume_n sumo_p sumo_n vdd vdd vdd 0 rx_dfe", "",
              ".control", f"echo h1 sume_p sume_n > {data_file}"]
    for code in h1_codes:
        lines += [f"alter vh1c{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
        lines += ["op", "let high = v(sume_p)", "let low = v(sume_n)",
                  f"echo {code} $&high $&low >> {data_file}", "destroy all"]
    lines += ["echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def summer_points(folder, header, netlist, vdd, boost, h1_codes=H1_CODES, draw=None):
    """{h1 code: (common mode, full-steering swing)} of the even summer, volts.

    The full-steering swing is the tail current times the load, read at h1 code 0 where no
    tap current shares the loads.
    """
    folder = Path(folder).resolve()
    codes = sorted(set(h1_codes) | {0})
    data_file = folder / "summer.txt"
    deck = folder / "summer.sp"
    text = summer_deck(header, netlist, boost, codes, vdd, data_file)
    if draw is not None:
        text = draw.apply("summer", text, [(f"{name}.", f"{name}.") for name in ("xbias", "xctle1", "xctle2", "xdfe")])
    deck.write_text(text)
    spice.run(deck, folder)
    data = measure.read_wrdata(data_file, ["h1", "sume_p", "sume_n"])
    found = {int(code): (high, low) for code, high, low in zip(data["h1"], data["sume_p"], data["sume_n"])}
    missing = [code for code in codes if code not in found]
    if missing:
        raise measure.MeasurementError(f"summer deck lacks h1 codes {missing}")
    swing = 2 * vdd - sum(found[0])
    return {code: (0.5 * sum(found[code]), swing) for code in h1_codes}


# Data level from a lane run

def lane_level(folder):
    """Median of the ones at the even summer's sampling instants of a lane run's waveforms."""
    import lane
    import lane_measure

    folder = Path(folder)
    vdd = float(lane_deck.header_values(folder / "header.spice")["vdd"])
    data = measure.read_wrdata(folder / "lane.txt", lane_deck.PROBES)
    start = (lane_deck.START_BITS + lane.SETTLE_BITS) * lane_deck.UI
    phases = lane_measure.summer_phases(data, vdd, start, data["time"][-1] - 1.5 * lane_deck.UI)
    labels, _ = lane_measure.pattern_labels(data["time"], phases)
    return lane_measure.ones_level(data["time"], phases, labels)


# Error slicer threshold at the reported codes

def error_thresholds(folder, header, netlist, commons, codes=REPORT_CODES, steps=10, draw=None):
    """{(common mode, code): probe} by binary search, each probe on a DAC of its own."""
    params = threshold.instance_parameters()
    dacs = threshold.dac_tables(folder, header, netlist, params, kinds=("err",), draw=draw)["err"]
    probes = []
    for code in codes:
        low, high = (gain * dacs[code] for gain in (0.5, 4.0))
        start, span = 0.5 * (low + high), 0.5 * abs(high - low) + 0.02
        probes += [threshold.Probe("err", code, common, start, span) for common in commons]
    threshold.run_servo(folder, header, netlist, params, probes, steps, name="reach", draw=draw)
    return {(probe.common, probe.code): probe for probe in probes}


def main():
    parser = argparse.ArgumentParser(description="error slicer threshold against the data level")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_25c"))
    parser.add_argument("--lane", help="folder of a lane run at this corner (lane.txt), for the data level")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--no-mismatch", action="store_true", help="leave out the lane's draw of mismatch")
    args = parser.parse_args()

    folder = Path(args.folder or ROOT / "build" / "runs" / "reach" / args.corner).resolve()
    header, netlist = spice.setup(folder, args.corner)
    vdd = threshold.corner_vdd(header)
    boost = BOOST
    print(f"reach: {args.corner}, {folder}", flush=True)

    try:
        draw = None if args.no_mismatch else lane_deck.lane_draw(folder, header, netlist)

        # Summer common mode at each h1 code
        print("reach: summer operating points", flush=True)
        points = summer_points(folder, header, netlist, vdd, boost, draw=draw)

        # Data level
        if args.lane:
            print(f"reach: data level from {args.lane}", flush=True)
            level = lane_level(args.lane)
            source = f"median of the ones at the even summer, lane run {args.lane}"
        else:
            level = points[H1_CODES[0]][1]
            source = "full-steering swing of the even summer, tail current times load"

        # Error slicer thresholds at both common modes
        print("reach: error slicer thresholds", flush=True)
        commons = [points[code][0] for code in H1_CODES]
        found = error_thresholds(folder, header, netlist, commons, draw=draw)
    except (spice.SimulationError, measure.MeasurementError, threshold.ThresholdError,
            mismatch.MismatchError) as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1

    print(f"data_level_mv = {level * 1e3:.1f}")
    print(f"data_level_source = {source}")
    print(f"full_steering_mv = {points[H1_CODES[0]][1] * 1e3:.1f}")
    margins = []
    for code, (common, _) in points.items():
        print(f"summer_cm_h1_{code}_v = {common:.4f}")
        for report in REPORT_CODES:
            probe = found[(common, report)]
            name = f"threshold_err_h1_{code}_code_{report}_mv"
            if probe.threshold is not None:
                print(f"{name} = {probe.threshold * 1e3:.1f}")
            elif probe.decisions.any():
                print(f"{name} = below {probe.inputs.min() * 1e3:.1f}")
            else:
                print(f"{name} = above {probe.inputs.max() * 1e3:.1f}")
        probe = found[(common, LEVEL_CODE)]
        if probe.threshold is not None:
            reach = probe.threshold
        elif not probe.decisions.any():
            reach = probe.inputs.max()
        else:
            reach = 0.0
        margin = reach / level
        margins.append(margin)
        print(f"reach_margin_h1_{code} = {margin:.3f}")
    print(f"reach_margin = {min(margins):.3f}")
    top = found[(points[H1_CODES[0]][0], LEVEL_CODE)]
    if top.threshold is not None:
        print(f"reach_over_full_steering = {top.threshold / points[H1_CODES[0]][1]:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    if min(margins) < MARGIN:
        print(f"reach: margin {min(margins):.3f} is below {MARGIN}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
