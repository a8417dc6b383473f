"""Margins at one and two times the wire load"""

import argparse
import concurrent.futures
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import spice  # noqa: E402

CONFIG = "signoff/tuba.toml"
CORNERS = ["tt_25c", "ss_105c", "ss_m40c", "ff_m40c"]
SLOW = ["ss_105c", "ss_m40c"]
LOADS = {"1x": 1, "2x": 2}
BLOCK_BENCHES = ["input", "ctle", "summer", "offset", "model"]
LEVELS = ["retime", "stage1", "stage2", "word"]

# The lane at lscale 1.0 at every corner, and with the largest inductors at the slow corners
LANE_LSCALE = {corner: ["1.0", "1.15"] if corner in SLOW else ["1.0"] for corner in CORNERS}


class Margin:
    """One figure of the table: its bench, name, which end is worse, and where it is held."""

    def __init__(self, bench, name, worst, label, unit, kind, corners=None):
        self.bench, self.name, self.worst, self.label, self.unit, self.kind = bench, name, worst, label, unit, kind
        self.corners = corners or CORNERS


MARGINS = [
    Margin("lane", "bit_errors", "max", "PRBS-7 bit errors", "bits", "schematic"),
    Margin("lane", "eye_height_mv", "min", "Summer eye height, slow corners", "mV", "schematic", SLOW),
    Margin("lane", "eye_width_ui", "min", "Summer eye width, slow corners", "UI", "schematic", SLOW),
    Margin("lane", "energy_pj_per_bit", "max", "Energy, tt_25c", "pJ/bit", "schematic", ["tt_25c"]),
    Margin("lane", "model_error_pct", "max", "Model eye height against the transistors", "%",
           "model and schematic"),
    Margin("lane", "residual_max_mv", "max", "Data slicer residual on the lane's own blocks", "mV", "schematic"),
    Margin("ctle", "boost_db", "min", "CTLE boost at 6 GHz, slow corners", "dB", "schematic", SLOW),
    Margin("input", "rl_db", "max", "Return loss to 6 GHz", "dB", "schematic"),
    Margin("input", "rl_9g_db", "max", "Return loss to 9 GHz", "dB", "schematic"),
    Margin("input", "ring_ratio", "max", "Ringing, termination and CTLE", "ratio", "schematic"),
    Margin("ctle", "ring_ratio", "max", "Ringing, CTLE at code 15", "ratio", "schematic"),
    Margin("summer", "h1_max_mv", "min", "h1 at code 31", "mV", "schematic"),
    Margin("summer", "h1_step_mv", "max", "Largest h1 step", "mV", "schematic"),
    Margin("summer", "h1_zero_mv", "max", "h1 at code 0", "mV", "schematic"),
    Margin("summer", "tap_residual_mv", "max", "h1 tap left one UI after the slicer clock", "mV", "schematic"),
    Margin("offset", "residual_mv", "max", "Slicer offset after trim, all three slicers, 20 seeds", "mV",
           "schematic"),
    Margin("offset", "path_offset_mv", "max", "Data slicer offset in mission mode, CTLE included, 20 seeds", "mV",
           "schematic"),
    Margin("model", "trained", "min", "Training reaches done with a clean PRBS check", "flag", "model"),
    Margin("model", "train_word_clocks", "max", "Training time", "word clocks", "model"),
    Margin("model", "last_move_word_clocks", "max", "Last move of any code", "word clocks", "model"),
    Margin("model", "within_one_word_clocks", "max", "Every code within one of its final value", "word clocks",
           "model"),
    Margin("model", "bathtub_ui", "min", "Eye width at 1e-12, estimate", "UI", "model"),
] + [Margin("clocking", f"{check}_margin_{level}_ps", "min", f"{check.capitalize()} margin, {level}", "ps",
            "schematic") for level in LEVELS for check in ("setup", "hold")] + [
    Margin("clocking", "word_order_ok", "min", "Word order", "flag", "schematic")]


class WireError(RuntimeError):
    pass


def cwire(load):
    """The wire load of a multiple of the locked one, in farads."""
    with open(ROOT / "signoff" / "tuba.limits.toml", "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    values = {entry["params"]["cwire"] for entry in corners}
    if len(values) != 1:
        raise WireError(f"the locked corners hold more than one cwire: {sorted(values)}")
    return values.pop() * load


# Runs

def units(folder, corners, loads):
    """(name, command, out folder) of every run: sign-off benches through signoff sim, clocking directly."""
    found = []
    for load_name in loads:
        value = f"{cwire(LOADS[load_name]):.4g}"
        for corner in corners:
            out = folder / load_name / corner
            for bench in BLOCK_BENCHES:
                found.append((f"{load_name} {corner} {bench}",
                              ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"cwire={value}",
                               "--out", str(out / bench), "-j", "1"], out / bench))
            found.append((f"{load_name} {corner} lane",
                          ["signoff", "sim", CONFIG, "lane", "--corner", corner, "--at", f"cwire={value}",
                           "--at", "lscale=" + ",".join(LANE_LSCALE[corner]), "--out", str(out / "lane"),
                           "-j", "1"], out / "lane"))
            found.append((f"{load_name} {corner} clocking",
                          [sys.executable, "benches/clocking.py", "--corner", corner, "--param", f"cwire={value}",
                           "--folder", str(out / "clocking")], out / "clocking"))
    return found


def log_path(out):
    """A run's log sits beside its folder, because signoff sim wants a folder of its own."""
    return out.parent / f"{out.name}.log"


def run_unit(name, command, out, tag="wire2x"):
    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"{tag}: {name}: {' '.join(command)}", flush=True)
    with open(log_path(out), "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"{tag}: {name} exited {done.returncode}", flush=True)
    return name, done.returncode


def missed_rows(out):
    """The rows that a signoff sim log reports missed or failed, as printed."""
    log = log_path(out)
    if not log.exists():
        return [f"{log} is missing"]
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if line.startswith("row ") and any(word in line for word in ("missed", "fail", "not measured"))]


# Figures

def run_figures(out, bench):
    """{where: {figure: value}} of every run of a bench under its out folder."""
    if bench == "clocking":
        log = log_path(out)
        if not log.exists():
            raise WireError(f"{log} is missing")
        return {"": spice.values(log.read_text(errors="replace"))}
    found = {}
    for run in sorted((out / "spec" / bench).glob("*")):
        figures = {}
        for name in ("command.log", "run.log", "post.log"):
            if (run / name).exists():
                figures.update(spice.values((run / name).read_text(errors="replace")))
        found[run.name] = figures
    if not found:
        raise WireError(f"no {bench} runs under {out}")
    return found


def worst(margin, values):
    """The worst (value, where) of {where: value}, or None when no run printed the figure."""
    present = {where: value for where, value in values.items() if value is not None}
    if not present:
        return None
    pick = min if margin.worst == "min" else max
    where = pick(present, key=lambda key: present[key])
    return present[where], where


def collect(folder, corners, loads):
    """{(margin label, load): (value, where) or None}, and the runs that printed nothing."""
    table, missing = {}, []
    for margin in MARGINS:
        for load_name in loads:
            values = {}
            for corner in corners:
                if corner not in margin.corners:
                    continue
                out = folder / load_name / corner / margin.bench
                try:
                    runs = run_figures(out, margin.bench)
                except WireError as error:
                    missing.append(str(error))
                    continue
                for where, figures in runs.items():
                    key = f"{corner} {where}".strip() if margin.bench == "clocking" or corner not in where else where
                    values[key] = figures.get(margin.name.lower())
                    if values[key] is None:
                        missing.append(f"{load_name} {corner} {margin.bench} {where}: no {margin.name}")
            table[(margin, load_name)] = worst(margin, values)
    return table, missing


def place(where):
    """A run folder's name as a corner and spread: ss_105c_cwire_3e-16_lscale_1.0 reads
    ss_105c, lscale 1.0."""
    text = re.sub(r"_cwire_[^_]+", "", where)
    return text.replace("_lscale_", ", lscale ")


def rst_table(table, loads):
    """A list-table of every margin, the loads side by side."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Unit"]
    lines += [f"     - {load_name} wire load (worst, where)" for load_name in loads]
    lines += ["     - Kind"]
    for margin in MARGINS:
        lines += [f"   * - {margin.label}", f"     - {margin.unit}"]
        for load_name in loads:
            found = table[(margin, load_name)]
            lines.append("     - not printed" if found is None else f"     - {found[0]:.4g} ({place(found[1])})")
        lines.append(f"     - {margin.kind}")
    return lines


def margin_plot(table, loads, path, limit=15.0):
    """Bars of the worst setup and hold margin of every capture level at each load, with the
    margin that each capture must keep."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels, bars = [], {load_name: [] for load_name in loads}
    for level in LEVELS:
        for check in ("setup", "hold"):
            margin = next(item for item in MARGINS if item.name == f"{check}_margin_{level}_ps")
            labels.append(f"{check}\n{level}")
            for load_name in loads:
                found = table[(margin, load_name)]
                if found is None:
                    raise WireError(f"no {margin.name} at {load_name} for the plot")
                bars[load_name].append(found[0])
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    width = 0.8 / len(loads)
    for index, load_name in enumerate(loads):
        offsets = [position + (index - (len(loads) - 1) / 2) * width for position in range(len(labels))]
        axes.bar(offsets, bars[load_name], width, label=f"{load_name} wire load")
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"{limit:g} ps required")
    axes.set_xticks(range(len(labels)), labels, fontsize=8)
    axes.set_ylabel("worst margin over the corners (ps)")
    axes.set_title("Capture margins, clocking bench (schematic), make wire2x", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return bars


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "wire2x")
    parser.add_argument("--jobs", type=int, default=8, help="runs at once, one core each")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (repeat)")
    parser.add_argument("--load", action="append", choices=sorted(LOADS), help="one load (repeat)")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs already in the folder")
    parser.add_argument("--out", type=Path, help="also write the table to this .rst file")
    parser.add_argument("--png", type=Path, help="also plot the capture margins at each load to this PNG")
    args = parser.parse_args()
    corners, loads = args.corner or CORNERS, args.load or list(LOADS)
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failed = []
    planned = units(folder, corners, loads)
    if not args.table_only:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(run_unit, *unit) for unit in planned]
            for job in concurrent.futures.as_completed(jobs):
                name, status = job.result()
                if status:
                    failed.append(f"{name} exited {status}")
    for name, command, out in planned:
        if command[0] == "signoff":
            failed += [f"{name}: {row}" for row in missed_rows(out)]

    table, missing = collect(folder, corners, loads)
    loads_text = " and ".join(f"{cwire(LOADS[name]) * 1e15:.2f} fF ({name})" for name in loads)
    lines = [f".. Generated by tools/wire2x.py (make wire2x); do not edit.", "",
             f"Every local net carries {loads_text} of wire load, at {', '.join(corners)}. Each figure is",
             "the worst over the runs at that load, with the corner and inductor spread where it fell.", ""]
    lines += rst_table(table, loads)
    if failed or missing:
        lines += ["", "Runs that failed or printed no figure:", ""]
        lines += [f"- {item}" for item in sorted(failed) + missing]
    text = "\n".join(lines) + "\n"
    (folder / "summary.rst").write_text(text)
    if args.out:
        args.out.write_text(text)
    print(text)
    if args.png:
        try:
            margin_plot(table, loads, args.png)
            print(f"wire2x: wrote {args.png}")
        except WireError as error:
            print(f"wire2x: {error}")
            failed.append(str(error))
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
