"""CPU time of the bench runs, of a command and of the whole CI run"""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^\s*cpu_s(?:econds)?\s*=\s*([-+0-9.eE]+)")
TIMES = re.compile(r"^(\d+)m([\d.]+)s$")


def collect(folder):
    """{(bench, run): seconds or None} from the logs of every bench run under folder.

    A command bench prints its CPU time in command.log, a deck bench's post script in
    post.log; runs of the planted faults sit deeper in the tree and are kept by their path.
    """
    folder = Path(folder)
    found = {}
    for log in sorted(folder.rglob("*.log")):
        if log.name not in ("command.log", "post.log") or log.parent.parent.parent.name != "spec":
            continue
        match = FIGURE.findall(log.read_text(errors="replace"))
        # Drop the configuration's folder and spec/ from the path: config/[...]/spec/bench/run
        parts = log.parent.relative_to(folder).parts
        bench = "/".join(parts[1:-3] + parts[-2:-1])
        found[(bench, parts[-1])] = float(match[-1]) if match else None
    return found


def report(runs):
    """Lines of the per-run table, the per-bench sums and the total printed."""
    lines = ["bench run CPU time"]
    sums = {}
    for (bench, run), seconds in runs.items():
        if seconds is None:
            lines.append(f"  {bench:24s} {run:28s} not printed")
            continue
        lines.append(f"  {bench:24s} {run:28s} {seconds:8.1f} s")
        count, total = sums.get(bench, (0, 0.0))
        sums[bench] = (count + 1, total + seconds)
    lines.append("bench CPU time in all")
    for bench, (count, total) in sums.items():
        lines.append(f"  {bench:24s} {count:3d} runs {total / 60:8.1f} CPU minutes")
    printed = sum(total for _, total in sums.values())
    lines.append(f"  total printed: {printed / 60:.1f} CPU minutes")
    return lines


def shell_times(text):
    """Children's user plus system seconds from the two lines that the shell's `times` prints."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(line) != 2 for line in lines):
        raise ValueError(f"`times` printed {text!r}")
    seconds = 0.0
    for field in lines[1]:
        match = TIMES.match(field)
        if not match:
            raise ValueError(f"`times` field {field!r} is not minutes and seconds")
        seconds += 60 * int(match[1]) + float(match[2])
    return seconds


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_command(label, command):
    """Run a command and print the user plus system time of it and everything it waited for."""
    before = children_seconds()
    status = subprocess.call(command)
    seconds = children_seconds() - before
    print(f"cpu: {label} {seconds:.1f} s ({seconds / 60:.1f} CPU minutes), exit {status}", flush=True)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode")
    runs = sub.add_parser("runs", help="CPU time of every bench run in a sign-off folder")
    runs.add_argument("folder", nargs="?", default="build/signoff")
    total = sub.add_parser("total", help="a CI run's total from the shell's `times`")
    total.add_argument("file")
    total.add_argument("--budget", type=float, help="CPU minutes the run may take")
    command = sub.add_parser("run", help="run a command and print its CPU time")
    command.add_argument("--label", required=True)
    command.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)

    if args.mode == "run":
        words = args.command[1:] if args.command[:1] == ["--"] else args.command
        if not words:
            parser.error("no command to run")
        return run_command(args.label, words)

    if args.mode == "total":
        try:
            seconds = shell_times(Path(args.file).read_text())
        except (OSError, ValueError) as error:
            print(f"cpu: {error}")
            return 1
        line = f"cpu: CI total {seconds / 60:.1f} CPU minutes (children's user plus system, {seconds:.0f} s)"
        if args.budget is None:
            print(line)
            return 0
        over = seconds / 60 > args.budget
        print(line + f", {'over' if over else 'within'} the budget of {args.budget:g}")
        return 1 if over else 0

    folder = args.folder if args.mode == "runs" else "build/signoff"
    found = collect(folder)
    if not found:
        print(f"no bench runs found under {folder}")
        return 1
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
