"""The lane over further mismatch draws"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import wire2x  # noqa: E402

CONFIG = "signoff/tuba.toml"

# The slow hot corner with the largest inductors and the fast cold one with the smallest, each
# over six named draws and the lane's own (7)
POINTS = [("ss_105c", "1.15"), ("ff_m40c", "0.85")]
DRAWS = [1, 2, 3, 4, 5, 6, 7]

COLUMNS = [("bit_errors", "Bit errors", "{:.0f}"), ("bits_checked", "Bits checked", "{:.0f}"),
           ("eye_height_mv", "Eye height (mV)", "{:.1f}"), ("eye_width_ui", "Eye width (UI)", "{:.3f}"),
           ("model_error_pct", "Model error (%)", "{:.1f}"), ("residual_max_mv", "Residual (mV)", "{:.2f}"),
           ("boost", "Boost", "{:.0f}"), ("h1", "h1", "{:.0f}")]


class SeedError(RuntimeError):
    pass


def run_name(corner, lscale, draw):
    return f"{corner}_lscale_{lscale}_draw_{draw}"


def units(folder, points=POINTS, draws=DRAWS):
    """(name, signoff sim command, out folder) of every run."""
    found = []
    for corner, lscale in points:
        for draw in draws:
            out = folder / run_name(corner, lscale, draw)
            command = ["signoff", "sim", CONFIG, "lane", "--corner", corner, "--at", f"lscale={lscale}",
                       "--at", f"draw={draw}", "--out", str(out), "-j", "1"]
            found.append((f"{corner} lscale {lscale} draw {draw}", command, out))
    return found


def figures(out, draw):
    """The lane's figures of one run, checked to come from the draw asked for."""
    found = wire2x.run_figures(out, "lane")
    if len(found) != 1:
        raise SeedError(f"{out}: {len(found)} lane runs, expected one")
    values = next(iter(found.values()))
    if "mismatch_seed" not in values:
        raise SeedError(f"{out}: the lane printed no mismatch_seed")
    if values["mismatch_seed"] != draw:
        raise SeedError(f"{out}: the lane ran draw {values['mismatch_seed']:g}, not {draw}")
    return values


def stop_reason(out):
    """The lane's own last error line, for a run that printed no figures."""
    logs = sorted(out.glob("spec/lane/*/command.log"))
    if not logs:
        return f"no lane run under {out}"
    lines = [line.strip() for line in logs[0].read_text(errors="replace").splitlines() if line.startswith("lane:")]
    return lines[-1] if lines else f"no figures and no lane error in {logs[0]}"


def row(corner, lscale, draw, out, status):
    """One table row: the figures, or the reason that the run stopped, and its verdict."""
    cells = [corner, lscale, str(draw)]
    try:
        values = figures(out, draw)
    except (SeedError, wire2x.WireError):
        values = {}
    if values and all(name in values for name, _, _ in COLUMNS):
        cells += [text.format(values[name]) for name, _, text in COLUMNS]
    else:
        cells += ["--"] * len(COLUMNS)
    missed = wire2x.missed_rows(out)
    if status == 0 and values and not missed:
        verdict = "every lane row met"
    elif not values:
        verdict = "stopped: " + stop_reason(out)
    else:
        verdict = "missed: " + "; ".join(missed) if missed else f"signoff sim exited {status}"
    return cells, verdict, status == 0 and bool(values) and not missed


def rst(rows):
    """A list-table of the runs, failures included."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - lscale", "     - Draw"]
    lines += [f"     - {label}" for _, label, _ in COLUMNS] + ["     - Verdict"]
    for cells, verdict, _ in rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]] + [f"     - {verdict}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lane_seeds")
    parser.add_argument("--jobs", type=int, default=8, help="runs at once, one core each")
    parser.add_argument("--draw", type=int, action="append", help="one draw (repeat)")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs already in the folder")
    parser.add_argument("--out", type=Path, help="also write the table to this .rst file")
    args = parser.parse_args()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    draws = args.draw or DRAWS

    planned = units(folder, POINTS, draws)
    status = {}
    if not args.table_only:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for name, code in pool.map(lambda unit: wire2x.run_unit(*unit, tag="lane-seeds"), planned):
                status[name] = code
    else:
        status = {name: 0 if wire2x.log_path(out).exists() else 1 for name, _, out in planned}

    rows = []
    for (name, _, out), (corner, lscale, draw) in zip(planned, [(c, l, d) for c, l in POINTS for d in draws]):
        rows.append(row(corner, lscale, draw, out, status[name]))
    lines = [".. Generated by tools/lane_seeds.py (make lane-seeds); do not edit.", "",
             f"Schematic lane runs through signoff sim, {len(rows)} in all, each characterising, training",
             "and running the lane on its own mismatch draw (draw 7 is the lane's own in sign-off).", ""]
    lines += rst(rows)
    text = "\n".join(lines) + "\n"
    (folder / "summary.rst").write_text(text)
    if args.out:
        args.out.write_text(text)
    print(text)
    failed = [cells for cells, _, ok in rows if not ok]
    print(f"lane-seeds: {len(rows) - len(failed)} of {len(rows)} runs met every lane row", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
