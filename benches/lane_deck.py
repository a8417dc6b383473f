"""Lane deck"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import measure, mismatch, spice  # noqa: E402

UI = 1 / 12e9
BIT_RATE = 12e9
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 15e-12

# Bench transmitter: 800 mVppd into 100 ohm, so the source swings twice that open circuit
TX_SWING = 0.8
TX_COMMON = 0.4
TX_SOURCE = 50.0
TX_PAD = 150e-15
TX_EDGE = 25e-12
BIAS_CURRENT = 100e-6

# A 2 ps ceiling on the time step gave the same decisions and an eye within 0.7 mV of a
# 1 ps ceiling at tt_25c, at half the CPU time, and 3 ps kept the decisions and the eye within
# 0.9 mV of 2 ps at ss_105c with lscale 1.15, at four fifths of the CPU time; print steps stay
# at 1 ps
MAX_STEP = 3e-12
START_BITS = 2

# The lane, its characterisation and the model bench share this one draw of mismatch
LANE_MISMATCH_SEED = 7
LANE_MAPPING = [("", "xlane.")]

SUPPLIES = ["ctle", "sum", "slc", "dac", "ckbuf", "div", "ret", "dmx", "bias"]
PARENT_FILES = ["rx_dfe", "rx_dmx4", "rx_lane"]
CHANNEL = ROOT / "channel" / "channel.sp"

LANE_PORTS = ("pad_p pad_n ck_p ck_n ibias rst cal boost3 boost2 boost1 boost0 "
              "h1c4 h1c3 h1c2 h1c1 h1c0 tre6 tre5 tre4 tre3 tre2 tre1 tre0 "
              "tro6 tro5 tro4 tro3 tro2 tro1 tro0 trx6 trx5 trx4 trx3 trx2 trx1 trx0 "
              "lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 "
              "word0 word1 word2 word3 word4 word5 word6 word7 err0 err1 err2 err3 ck1p5 ck750 "
              "vdd_ctle vdd_sum vdd_slc vdd_dac vdd_ckbuf vdd_div vdd_ret vdd_dmx vdd_bias 0").split()

PROBES = (["v(pad_p)", "v(pad_n)", "v(ck750)", "v(ck1p5)"]
          + [f"v(word{index})" for index in range(8)] + [f"v(err{index})" for index in range(4)]
          + [f"v(xlane.{net})" for net in ("sume_p", "sume_n", "sumo_p", "sumo_n", "cke", "cko")]
          + [f"i(vdd_{name})" for name in SUPPLIES])

CODE_FIELDS = (("boost", 4, "boost"), ("h1c", 5, "h1"), ("tre", 7, "thr_even"),
               ("tro", 7, "thr_odd"), ("trx", 7, "thr_err"), ("lvl", 7, "level"))


# Transmitter

def transmitter_pwl(bits, start, hold=True):
    """Differential PWL points of the pattern, with linear edges centred on bit boundaries.

    With hold the output sits at zero differential until start, so that the operating
    point charges the coupling capacitors with the common mode only. Without it the
    first bit is already driven at time zero.
    """
    levels = [TX_SWING * (2 * bit - 1) for bit in bits]
    half = TX_EDGE / 2
    if hold:
        points = [(0.0, 0.0), (start - half, 0.0)]
    else:
        points = [(0.0, levels[0])]
    points.append((start + half, levels[0]))
    for index in range(1, len(levels)):
        edge = start + index * UI
        if levels[index] != levels[index - 1]:
            points += [(edge - half, levels[index - 1]), (edge + half, levels[index])]
    points.append((start + len(levels) * UI, levels[-1]))
    return points


def transmitter_sources(points, title):
    """Two PWL sources for differential (time, volts) points, behind 50 ohm each with the
    transmitter's own pad capacitance, as deck lines."""
    lines = [title]
    for side, sign in (("p", 1), ("n", -1)):
        pwl = " ".join(f"{time:.6e} {TX_COMMON + sign * level / 2:.6f}" for time, level in points)
        lines += [f"Vtx_{side} txs_{side} 0 PWL({pwl})",
                  f"Rtx_{side} txs_{side} tx_{side} {TX_SOURCE}",
                  f"Ctx_{side} tx_{side} 0 {TX_PAD}"]
    return lines


def transmitter_text(bits, start, hold=True):
    """The transmitter sending bits from start."""
    return "\n".join(transmitter_sources(transmitter_pwl(bits, start, hold), "* Transmitter, PRBS-7")) + "\n"


def pad_amplitude(rscale):
    """Peak differential at the pads at low frequency, source against termination."""
    termination = 100.0 * rscale
    return TX_SWING * termination / (2 * TX_SOURCE + termination)


# Pad check deck

def pad_deck(header, netlist, channel, bits, start, stop, hold, data_file):
    """Transmitter, channel, rx_term and rx_bias, for the coupling capacitor check."""
    return (f"* Pad differential check\n.include {header}\n.include {netlist}\n"
            f".include {channel}\n\n"
            + transmitter_text(bits, start, hold)
            + "\n* Channel, termination and its common mode from rx_bias\n"
            "Xchannel tx_p tx_n pad_p pad_n channel\n"
            "Xterm pad_p pad_n in_p in_n vcm 0 rx_term\n"
            "Xbias ibias nbias vcm vdd_bias 0 rx_bias\n"
            f"Ibias 0 ibias {BIAS_CURRENT}\nVdd_bias vdd_bias 0 {{vdd}}\n\n"
            f".tran 1p {stop:.6e} 0 1p\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"run\nwrdata {data_file} v(pad_p) v(pad_n)\necho tuba-run-complete\n.endc\n.end\n")


def run_pad_check(folder, corner="tt_25c", hold=True, channel=CHANNEL):
    """Run the short pad deck; return the measured and expected pad means in V."""
    folder = Path(folder).resolve()
    header, netlist = spice.setup(folder, corner)
    window_bits = measure.PRBS7_PERIOD
    bits = measure.prbs7(START_BITS + 40 + window_bits)
    start = START_BITS * UI
    stop = start + len(bits) * UI
    deck = folder / "pad.sp"
    deck.write_text(pad_deck(header, netlist, channel, bits, start, stop, hold, "pad.txt"))
    spice.run(deck, folder)
    data = measure.read_wrdata(folder / "pad.txt", ["v(pad_p)", "v(pad_n)"])
    differential = data["v(pad_p)"] - data["v(pad_n)"]
    measured = measure.average(data["time"], differential, stop - window_bits * UI, stop)
    rscale = spice.corners()[corner]["params"]["rscale"]
    expected = measure.pad_expected(measure.prbs7(window_bits), pad_amplitude(rscale))
    return measured, expected


# Lane deck

def code_pins(codes):
    """Pin name to logic level for every code pin of the lane."""
    pins = {"cal": int(codes["cal"])}
    for prefix, width, key in CODE_FIELDS:
        value = int(codes[key])
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{prefix} code {value} does not fit {width} bits")
        for bit in range(width):
            pins[f"{prefix}{bit}"] = (value >> bit) & 1
    return pins


def lane_draw(folder, header, netlist, seed=LANE_MISMATCH_SEED):
    """The lane's mismatch draw, written by device name into folder."""
    return mismatch.cell_draw(folder, "rx_lane", seed, header, netlist)


def lane_deck(header, netlist, includes, channel, codes, phase, bits, stop, data_file, mismatch_include=None):
    """Whole lane from the transmitter to the words; phase is the bench clock delay in s."""
    start = START_BITS * UI
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = ["* Receiver lane, PRBS-7 from pad to word",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {channel}", "", transmitter_text(bits, start, hold=True),
              "* Channel", "Xchannel tx_p tx_n pad_p pad_n channel", "",
              "* Clocks at 6 GHz through 50 ohm",
              f"Vck_p cks_p 0 PULSE(0 {{vdd}} {phase:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.6e} {CLOCK_PERIOD:.6e})",
              f"Vck_n cks_n 0 PULSE({{vdd}} 0 {phase:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.6e} {CLOCK_PERIOD:.6e})",
              "Rck_p cks_p ck_p 50", "Rck_n cks_n ck_n 50", "",
              "* Divider reset, bias and supplies",
              "Vrst rst 0 PWL(0 {vdd} 100p {vdd} 115p 0)",
              f"Ibias 0 ibias {BIAS_CURRENT}"]
    lines += [f"Vdd_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]
    lines += ["", "* Codes, standing for the outputs of rx_ctrl"]
    lines += [f"V{pin} {pin} 0 {'{vdd}' if level else '0'}" for pin, level in code_pins(codes).items()]
    lines += ["", "* Lane", "Xlane " + " ".join(LANE_PORTS) + " rx_lane", "",
              "* Latch nodes float at -40 C and leave no operating point, so every node gets",
              "* 10 Gohm to ground (at most 70 pA)",
              ".option rshunt=1e10",
              f".tran 1p {stop:.6e} 0 {MAX_STEP:.0e}", ".save " + " ".join(PROBES),
              ".control"]
    if mismatch_include:
        lines.append(f".include {mismatch_include}")
    lines += ["set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} " + " ".join(PROBES), "echo tuba-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def parent_includes():
    return [ROOT / "circuits" / f"{name}.sp" for name in PARENT_FILES]


def check_netlist(netlist):
    """The leaf netlist must define every leaf of the lane."""
    text = Path(netlist).read_text().lower()
    missing = [name for name in spice.LEAVES if f".subckt {name} " not in text]
    if missing:
        raise measure.MeasurementError("leaf netlist lacks " + ", ".join(missing))


def header_values(header):
    """Parameters that a corner header sets, by lower-case name."""
    values = {}
    for line in Path(header).read_text().lower().splitlines():
        if line.startswith(".param"):
            values.update(re.findall(r"(\w+)\s*=\s*\{?([-+.\w]+)", line[6:]))
        elif line.startswith(".temp"):
            values["temp"] = line.split()[1]
    return values
