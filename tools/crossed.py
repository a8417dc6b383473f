"""Crossed corners"""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import wire2x  # noqa: E402

CONFIG = "signoff/tuba.toml"
BENCHES = ["lane", "input", "ctle", "summer", "offset"]

# Crossings that the specification's ranges allow and the locked corners leave out: each is a
# locked corner with its temperature, supply or passives moved
CROSSINGS = {
    "ss_cold_fast_passives": ("ss_m40c", {"rscale": 0.9, "cscale": 0.9}),
    "ss_hot_fast_passives": ("ss_105c", {"rscale": 0.9, "cscale": 0.9}),
    "ss_cold_high_supply": ("ss_m40c", {"vdd": 0.735}),
    "ff_hot_low_supply": ("ff_m40c", {"temp": 105, "vdd": 0.665}),
    "ff_hot_low_supply_slow_passives": ("ff_m40c", {"temp": 105, "vdd": 0.665, "rscale": 1.1, "cscale": 1.1}),
    "ff_cold_slow_passives": ("ff_m40c", {"rscale": 1.1, "cscale": 1.1}),
}

CLOCKING_FIGURES = re.compile(r"^(setup_margin_[a-z0-9]+_ps|hold_margin_[a-z0-9]+_ps|word_order_ok|cpu_s) = (\S+)$", re.M)


def signoff_sim(name, corner, at, benches, out, cores):
    """signoff sim of some benches at one crossing into out; returns (failed, summary lines)."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, *at, "--out", str(out), "-j", str(cores)]
    print(f"crossed: {name}: {' '.join(command)}", flush=True)
    log = out.parent / f"{out.name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode


def table_lines(name, out, status):
    """The table that a signoff sim left in out, with its failure, or why there is none."""
    log = out.parent / f"{out.name}.log"
    table = out / "spec" / "table.md"
    lines = []
    missed = [row for row in wire2x.missed_rows(out) if not row.endswith("is missing")]
    if status != 0 or not table.exists():
        lines.append(f"signoff sim exited {status}; see {log}")
    if table.exists():
        lines += [table.read_text().strip(), ""]
    return status != 0 or not table.exists() or bool(missed), lines


def run_crossing(name, folder, benches, cores):
    """The lane and the block benches through signoff sim and the clocking bench at one crossing.

    The lane has a sign-off folder of its own, so that either part can be run again alone; a
    part that is not run keeps its last tables in the summary. Returns the crossing's summary.
    """
    corner, moves = CROSSINGS[name]
    out = folder / name
    out.mkdir(parents=True, exist_ok=True)
    at = [item for key, value in moves.items() for item in ("--at", f"{key}={value}")]
    lines = [f"## {name}: {corner} with " + ", ".join(f"{key} {value}" for key, value in moves.items()), ""]
    failed = False
    blocks = [bench for bench in benches if bench != "lane"]

    # Lane, then the block benches, under sign-off's own header and judgement
    for part, chosen in (("lane", ["lane"] if "lane" in benches else []), ("signoff", blocks)):
        if chosen:
            status = signoff_sim(name, corner, at, chosen, out / part, cores)
        else:
            log = out / f"{part}.log"
            status = 0 if log.exists() else 1
            print(f"crossed: {name}: {part} not run now, its last tables stand", flush=True)
        part_failed, part_lines = table_lines(name, out / part, status)
        failed |= part_failed
        lines += part_lines

    # Clocking bench, outside sign-off, with the block benches
    if blocks:
        command = [sys.executable, "benches/clocking.py", "--corner", corner, "--folder", str(out / "clocking")]
        command += [item for key, value in moves.items() for item in ("--param", f"{key}={value}")]
        print(f"crossed: {name}: {' '.join(command)}", flush=True)
        with open(out / "clocking.log", "w") as log:
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        status = done.returncode
    else:
        status = 0
    text = (out / "clocking.log").read_text(errors="replace") if (out / "clocking.log").exists() else ""
    found = CLOCKING_FIGURES.findall(text)
    if status != 0 or not found:
        failed = True
        lines.append(f"clocking exited {status} or printed no margins; see {out / 'clocking.log'}")
    lines += ["Clocking: " + ", ".join(f"{key} {value}" for key, value in found), ""]
    return name, failed, "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="the lane and block benches at the crossed corners")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossed")
    parser.add_argument("--only", action="append", choices=sorted(CROSSINGS), help="one crossing (repeat)")
    parser.add_argument("--jobs", type=int, default=4, help="crossings run at once")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="one sign-off bench (repeat)")
    parser.add_argument("--out", type=Path, help="also write the summary to this file")
    args = parser.parse_args()
    names = args.only or list(CROSSINGS)
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run_crossing, name, folder, args.bench or BENCHES, 2) for name in names]
        for job in concurrent.futures.as_completed(jobs):
            name, failed, text = job.result()
            results[name] = (failed, text)
            print(f"crossed: {name} {'FAILED' if failed else 'done'}", flush=True)
    summary = ["# The lane and the block benches at the crossed corners", "",
               "Generated by tools/crossed.py (`make crossed`), do not edit; schematic figures from signoff",
               "sim (the lane at lscale 0.85, 1.0 and 1.15 with its model figures) and benches/clocking.py.", ""]
    summary += [results[name][1] for name in names]
    (folder / "summary.md").write_text("\n".join(summary) + "\n")
    if args.out:
        args.out.write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 1 if any(failed for failed, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
