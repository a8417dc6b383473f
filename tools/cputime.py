"""CPU time of every bench run in a sign-off folder"""

import re
import sys
from pathlib import Path


def collect(folder):
    """{(bench, run): seconds or None} from the command logs under folder."""
    found = {}
    for log in sorted(Path(folder).glob("*/spec/*/*/command.log")):
        match = re.findall(r"(?m)^\s*cpu_s(?:econds)?\s*=\s*([-+0-9.eE]+)", log.read_text(errors="replace"))
        found[(log.parent.parent.name, log.parent.name)] = float(match[-1]) if match else None
    return found


def main(folder="build/signoff"):
    runs = collect(folder)
    if not runs:
        print(f"no bench runs found under {folder}")
        return 1
    total = 0.0
    print("bench run CPU time")
    for (bench, run), seconds in runs.items():
        if seconds is None:
            print(f"  {bench:10s} {run:28s} not printed")
        else:
            total += seconds
            print(f"  {bench:10s} {run:28s} {seconds:8.1f} s")
    print(f"  total printed: {total / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
