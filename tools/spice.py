"""ngspice runs for the project's benches"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tuba.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

LEAVES = ["rx_term", "rx_ctle", "rx_summer", "rx_h1dac", "rx_slicer", "rx_slicer_lv", "rx_thdac",
          "rx_ckbuf", "rx_div", "rx_retime", "rx_dmx2", "rx_bias"]
PARENTS = ["rx_dfe", "rx_dmx4", "rx_lane"]

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Lines that void a run: the same kinds of failure that sign-off looks for
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def exact(value):
    """A time for a deck, written to full double precision.

    Rounded to a few digits, two edges meant to coincide land attoseconds apart, and ngspice
    keeps both breakpoints and cuts the step after the first to a tenth of the gap.
    """
    return f"{value:.17g}"


def header_text(corner="tt_25c", **overrides):
    """The model include, temperature and corner parameters, as sign-off writes them.

    temp and vdd among the overrides move the corner's temperature and supply, for the
    crossed corners that the locked ones leave out.
    """
    entry = corners()[corner]
    params = dict(entry.get("params", {}))
    overrides = dict(overrides)
    temp = overrides.pop("temp", entry["temp"])
    vdd = overrides.pop("vdd", entry["vdd"])
    params.update(overrides)
    lines = [f"* {corner}",
             f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILES[entry['process']]}",
             ".option seed=1",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def leaf_netlist_text():
    return "".join((ROOT / "circuits" / f"{name}.sp").read_text() + "\n" for name in LEAVES
                   if (ROOT / "circuits" / f"{name}.sp").exists())


def setup(folder, corner="tt_25c", **overrides):
    """Header, leaf netlist and start-up file for a run folder.

    Under sign-off the header and netlist come from SIGNOFF_HEADER and SIGNOFF_NETLIST;
    elsewhere they are written here for the corner asked for.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        header.write_text(header_text(corner, **overrides))
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text(leaf_netlist_text())
    write_spiceinit(folder)
    return Path(header), Path(netlist)


def write_spiceinit(folder):
    """ngspice start-up file of a run folder: one thread and the BSIM-CMG model."""
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    spiceinit = Path(folder) / ".spiceinit"
    if not spiceinit.exists() or spiceinit.read_text() != text:
        spiceinit.write_text(text)


def run(deck, folder, done_marker="tuba-run-complete", timeout=None):
    """Run one deck in batch mode on one thread; raise on any sign of failure.

    ASAP7 runs can abort with exit code 0, so the deck must echo done_marker as its
    last action, and a log without it counts as a failed run.
    """
    folder = Path(folder).resolve()
    deck = Path(deck).resolve()
    write_spiceinit(folder)
    log = folder / (deck.stem + ".log")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0:
        problems.append(f"ngspice exit code {done.returncode}")
    if done_marker and done_marker not in text:
        problems.append(f"run stopped before its end ({done_marker} not printed)")
    if problems:
        raise SimulationError(f"{deck.name}: " + "; ".join(problems[:5]) + f" (log {log})")
    return text


def values(text):
    """name = number lines of a log, last value of each name."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", text):
        found[match[1].lower()] = float(match[2])
    return found


def main():
    """python3 -m tools.spice DECK [--corner C] [--folder F]: run a deck on a corner header."""
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--param", action="append", default=[], help="name=value override")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.param)
    folder = Path(args.folder or ROOT / "build" / "runs" / Path(args.deck).stem / args.corner)
    header, netlist = setup(folder, args.corner, **overrides)
    text = Path(args.deck).read_text()
    text = text.replace("$HEADER", str(header)).replace("$NETLIST", str(netlist)).replace("$ROOT", str(ROOT))
    deck = folder / Path(args.deck).name
    deck.write_text(text)
    try:
        log = run(deck, folder)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in values(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
