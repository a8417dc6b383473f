#!/usr/bin/env python3
"""Stand-in parameter files with the error slicer's level table"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

H1_CODES = 32
THR_CODES = 128
ZERO_CODE = 64

# Reach of the stand-in level DAC at codes 0 and 127, in V
LEVEL_REACH = 0.330

NOTE = ("# self-written stand-in for the logic tests, not from the transistors: thr_err_v holds "
        "thr_even_v's trim, level_err_v is the bent transfer of the single-DAC thr_err_v of {source} "
        "{scale}")
NOTE_SAME = ("# self-written stand-in for the model tests, not from the transistors: level_err_v is "
             "thr_err_v of {source} less its value at code 64")


class StandinError(RuntimeError):
    pass


def read_records(path, allow_level=False):
    """Lines of a parameter file, with the values of every record by name."""
    lines = Path(path).read_text().splitlines()
    records = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            count = int(fields[1])
            values = np.array([float(item) for item in fields[2:]])
        except (IndexError, ValueError):
            raise StandinError(f"{path} line {number}: record {fields[0]} is garbled") from None
        if values.size != count:
            raise StandinError(f"{path} line {number}: {fields[0]} says {count} values, holds {values.size}")
        records[fields[0]] = values
    for name in ("thr_even_v", "thr_err_v"):
        if records.get(name, np.zeros(0)).size != H1_CODES * THR_CODES:
            raise StandinError(f"{path}: {name} is missing or not {H1_CODES} x {THR_CODES}")
    if "level_err_v" in records and not allow_level:
        raise StandinError(f"{path} already holds level_err_v")
    return lines, records


def level_table(thr_err, reach=None):
    """Shift against code 64 per h1 code; with a reach, each half scaled to it at its end code."""
    table = np.asarray(thr_err, float).reshape(H1_CODES, THR_CODES)
    shift = table - table[:, ZERO_CODE:ZERO_CODE + 1]
    if reach is None:
        return shift
    top = shift[:, -1:]
    bottom = shift[:, :1]
    if np.any(top <= 0) or np.any(bottom >= 0):
        raise StandinError("thr_err_v does not rise through code 64 at every h1 code")
    scaled = np.where(np.arange(THR_CODES) >= ZERO_CODE, shift * reach / top, shift * -reach / bottom)
    scaled[:, ZERO_CODE] = 0.0
    return scaled


def record(name, values):
    values = np.asarray(values, float).ravel()
    return f"{name} {values.size} " + " ".join(f"{value:.9g}" for value in values)


def write(source, out, standin=True, reach=LEVEL_REACH):
    """Copy source to out with level_err_v after thr_err_v; a stand-in also takes the data trim.

    The stand-in's level reaches reach V at codes 0 and 127, or keeps the single DAC's reach
    with None.
    """
    lines, records = read_records(source)
    if standin:
        level = level_table(records["thr_err_v"], reach)
        scale = "unscaled" if reach is None else f"scaled to {reach * 1e3:.0f} mV at codes 0 and 127"
        note = NOTE.format(source=Path(source).name, scale=scale)
    else:
        level = level_table(records["thr_err_v"])
        note = NOTE_SAME.format(source=Path(source).name)
    result = [note]
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "thr_err_v":
            result.append(record("thr_err_v", records["thr_even_v"]) if standin else line)
            result.append(record("level_err_v", level))
        else:
            result.append(line)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(result) + "\n")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default=str(ROOT / "model" / "params_tt_25c.txt"))
    parser.add_argument("--out", default=str(ROOT / "build" / "ctrl" / "params_standin_tt_25c.txt"))
    args = parser.parse_args()
    try:
        path = write(args.source, args.out)
    except (StandinError, OSError) as error:
        print(f"params_standin: {error}", file=sys.stderr)
        return 1
    print(f"params_standin: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
