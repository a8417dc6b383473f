"""Ringing after the kicks"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools.measure import MeasurementError, read_wrdata  # noqa: E402

# Files that both front-end decks write, and the stage outputs in each
KICKS = {
    "ring_diff_code15.dat": ["ctle1_diff", "ctle2_diff"],
    "ring_diff_code0.dat": ["ctle1_diff", "ctle2_diff"],
    "ring_supply.dat": ["ctle1_cm", "ctle2_cm"],
}
CPU_FILE = "ngspice_cpu.txt"

# The final value is the time average of the last fifth of the window, and every sample
# there must lie within BAND of the step from it. An overshoot counts as a crossing only
# beyond CROSSING of the step. The bias node recovers from a supply kick over nanoseconds
# and leaves a tail of up to BAND, and a second lobe at that level must stay under the
# 0.25 limit, so CROSSING is at least four times BAND.
FINAL_SHARE = 0.2
BAND = 0.01
CROSSING = 0.05
# A smaller response means the kick never reached the output
MIN_STEP = 1e-4


def final_value(time, values):
    """Time average over the last FINAL_SHARE of the window."""
    start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    inside = time >= start
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("fewer than 10 samples in the final window")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ring_ratio(time, values, name="response"):
    """Second peak of the settling error over the first.

    e(t) = v(t) - v(final), and s is the sign of the step v(final) - v(0), so that s e is
    positive on an overshoot. The output has crossed its final value at the first sample
    where s e exceeds CROSSING of the step; a response that never does reads 0. The first peak is the
    largest s e from there until s e next turns negative, and the second peak is the largest
    -s e from there until s e turns positive again, or the end of the run. A response that
    never turns back reads 0.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 20:
        raise MeasurementError(f"{name}: too few samples or a ragged table")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: NaN or infinite samples")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{name}: time does not increase")

    final = final_value(time, values)
    step = final - values[0]
    if abs(step) < MIN_STEP:
        raise MeasurementError(f"{name}: the response is {abs(step) * 1e3:.3g} mV, the kick did not arrive")
    band = BAND * abs(step)

    # Settled check on the final window
    start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    spread = np.max(np.abs(values[time >= start] - final))
    if spread > band:
        raise MeasurementError(f"{name}: not settled, {spread * 1e3:.3g} mV from the final value in the "
                               f"last {FINAL_SHARE:.0%} of the run against a band of {band * 1e3:.3g} mV")

    # Error in the step's direction, overshoot positive
    error = np.sign(step) * (values - final)
    over = np.nonzero(error > CROSSING * abs(step))[0]
    if over.size == 0:
        return 0.0
    first = over[0]
    below = np.nonzero(error[first:] < 0)[0]
    if below.size == 0:
        return 0.0
    second = first + below[0]
    first_peak = float(np.max(error[first:second]))
    above = np.nonzero(error[second:] > 0)[0]
    stop = second + above[0] if above.size else error.size
    second_peak = float(np.max(-error[second:stop]))
    return second_peak / first_peak


def worst(ratios):
    """Largest ratio and its name, from a dict of name to ratio."""
    if not ratios:
        raise MeasurementError("no responses to compare")
    name = max(ratios, key=lambda key: ratios[key])
    return name, ratios[name]


def measure(folder):
    """Ring ratio of every stage output of every kick, by file stem and vector."""
    ratios = {}
    for file_name, vectors in KICKS.items():
        data = read_wrdata(Path(folder) / file_name, vectors)
        for vector in vectors:
            key = f"{Path(file_name).stem}_{vector}"
            ratios[key] = ring_ratio(data["time"], data[vector], key)
    return ratios


def cpu_seconds(folder):
    """CPU seconds of the ngspice run, as the deck wrote them."""
    path = Path(folder) / CPU_FILE
    if not path.exists():
        raise MeasurementError(f"{CPU_FILE} was not written")
    try:
        return float(path.read_text().split()[0])
    except (IndexError, ValueError):
        raise MeasurementError(f"{CPU_FILE} is garbled") from None


def record_cpu(path, depth=8):
    """Write the CPU seconds of the calling ngspice, found among this process's ancestors."""
    pid = os.getppid()
    for _ in range(depth):
        stat = Path(f"/proc/{pid}/stat").read_text()
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if command.startswith("ngspice"):
            ticks = int(fields[11]) + int(fields[12])
            Path(path).write_text(f"{ticks / os.sysconf('SC_CLK_TCK'):.2f}\n")
            return
        pid = int(fields[1])
    raise MeasurementError("no ngspice among the parent processes")


def main(argv):
    if len(argv) == 3 and argv[1] == "--record-cpu":
        record_cpu(argv[2])
        return 0
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ring.py: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2
    try:
        ratios = measure(folder)
        cpu = cpu_seconds(folder)
    except MeasurementError as error:
        print(f"ring.py: {error}", file=sys.stderr)
        return 1
    for key, value in ratios.items():
        print(f"{key} = {value:.4f}")
    name, value = worst(ratios)
    print(f"worst ringing in {name}")
    print(f"ring_ratio = {value:.4f}")
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
