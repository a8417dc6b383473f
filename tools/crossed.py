"""Crossed corners"""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tuba.toml"
BENCHES = ["input", "ctle", "summer", "offset"]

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


def run_crossing(name, folder, benches, cores):
    """signoff sim of the block benches and the clocking bench at one crossing; returns its summary."""
    corner, moves = CROSSINGS[name]
    out = folder / name
    out.mkdir(parents=True, exist_ok=True)
    at = [item for key, value in moves.items() for item in ("--at", f"{key}={value}")]
    lines = [f"## {name}: {corner} with " + ", ".join(f"{key} {value}" for key, value in moves.items()), ""]
    failed = False

    # Block benches under sign-off's own header and judgement
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, *at, "--out", str(out / "signoff"),
               "-j", str(cores)]
    print(f"crossed: {name}: {' '.join(command)}", flush=True)
    with open(out / "signoff.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    table = out / "signoff" / "spec" / "table.md"
    if done.returncode != 0 or not table.exists():
        failed = True
        lines.append(f"signoff sim exited {done.returncode}; see {out / 'signoff.log'}")
    if table.exists():
        lines += [table.read_text().strip(), ""]

    # Clocking bench, outside sign-off
    command = [sys.executable, "benches/clocking.py", "--corner", corner, "--folder", str(out / "clocking")]
    command += [item for key, value in moves.items() for item in ("--param", f"{key}={value}")]
    print(f"crossed: {name}: {' '.join(command)}", flush=True)
    with open(out / "clocking.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "clocking.log").read_text(errors="replace")
    found = CLOCKING_FIGURES.findall(text)
    if done.returncode != 0 or not found:
        failed = True
        lines.append(f"clocking exited {done.returncode}; see {out / 'clocking.log'}")
    lines += ["Clocking: " + ", ".join(f"{key} {value}" for key, value in found), ""]
    return name, failed, "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossed")
    parser.add_argument("--only", action="append", choices=sorted(CROSSINGS), help="one crossing (repeat)")
    parser.add_argument("--jobs", type=int, default=4, help="crossings run at once")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="one sign-off bench (repeat)")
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
    summary = ["# Block benches at the crossed corners", "",
               "Written by tools/crossed.py (`make crossed`); schematic figures from signoff sim and",
               "benches/clocking.py.", ""]
    summary += [results[name][1] for name in names]
    (folder / "summary.md").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 1 if any(failed for failed, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
