"""Model parameter file"""

import re
from pathlib import Path

import numpy as np

BOOST_CODES = 16
H1_CODES = 32
THRESHOLD_CODES = 128

# name: fixed count, or None where the count is the data's own
RECORDS = {
    "samples_per_ui": 1,
    "ui_s": 1,
    "channel_delay_samples": 1,
    "channel_taps": None,
    "term_taps": None,
    "ctle_taps_per_code": 1,
    "ctle1_taps": None,
    "ctle2_taps": None,
    "ctle1_vsat": BOOST_CODES,
    "ctle2_vsat": BOOST_CODES,
    "ctle1_degen_gain": 1,
    "ctle2_degen_gain": 1,
    "ctle1_degen_tau_s": BOOST_CODES,
    "ctle2_degen_tau_s": BOOST_CODES,
    "summer_gain": 1,
    "summer_vsat": 2,
    "summer_tau_s": 1,
    "summer_offset_v": 2,
    "ctle_offset_v": 1,
    "h1_even_v": H1_CODES,
    "h1_odd_v": H1_CODES,
    "tap_tau_s": 1,
    "summer_cm_v": H1_CODES,
    "thr_even_v": H1_CODES * THRESHOLD_CODES,
    "thr_odd_v": H1_CODES * THRESHOLD_CODES,
    "thr_err_v": H1_CODES * THRESHOLD_CODES,
    "level_err_v": H1_CODES * THRESHOLD_CODES,
    "thdac_tau_s": 1,
    "offset_even_v": 1,
    "offset_odd_v": 1,
    "offset_err_v": 1,
    "clk_to_q_even_s": 1,
    "clk_to_q_odd_s": 1,
    "clk_to_q_err_s": 1,
    "clock_to_cke_s": 1,
    "clock_to_cko_s": 1,
    "aperture_s": 1,
    "cal_leak": 1,
    "kickback_share": 2,
    "kickback_delay_s": 1,
    "kickback_width_s": 1,
}

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ParameterError(ValueError):
    pass


def check(records):
    """Every record present, known, finite and of its count; the CTLE tables match their M."""
    unknown = sorted(set(records) - set(RECORDS))
    if unknown:
        raise ParameterError("unknown records: " + ", ".join(unknown))
    missing = [name for name in RECORDS if name not in records]
    if missing:
        raise ParameterError("missing records: " + ", ".join(missing))
    values = {}
    for name, expected in RECORDS.items():
        array = np.atleast_1d(np.asarray(records[name], dtype=float)).ravel()
        if array.size == 0:
            raise ParameterError(f"{name} is empty")
        if expected is not None and array.size != expected:
            raise ParameterError(f"{name} holds {array.size} values, {expected} expected")
        if not np.all(np.isfinite(array)):
            raise ParameterError(f"{name} holds a value that is not a number")
        values[name] = array
    if values["samples_per_ui"][0] != 16:
        raise ParameterError("samples_per_ui must be 16")
    count = values["ctle_taps_per_code"][0]
    if count != int(count) or count < 1:
        raise ParameterError("ctle_taps_per_code must be a positive whole number")
    for name in ("ctle1_taps", "ctle2_taps"):
        if values[name].size != BOOST_CODES * int(count):
            raise ParameterError(f"{name} holds {values[name].size} values, not 16 x {int(count)}")
    delay = values["channel_delay_samples"][0]
    if delay != int(delay) or delay < 0:
        raise ParameterError("channel_delay_samples must be a whole number of samples")
    for name in ("ctle1_degen_gain", "ctle2_degen_gain", "ctle1_degen_tau_s", "ctle2_degen_tau_s",
                 "kickback_width_s"):
        if np.any(values[name] < 0):
            raise ParameterError(f"{name} must not be negative")
    if np.any(values["summer_vsat"] <= 0):
        raise ParameterError("summer_vsat must be positive")
    if np.any(values["kickback_share"] < 0) or np.any(values["kickback_share"] >= 1):
        raise ParameterError("kickback_share must lie in 0 to 1")
    return values


def write(path, records, comments):
    """The parameter file: comment lines first, then one record a line in %g form."""
    values = check(records)
    lines = [f"# {text}" for text in comments]
    for name in RECORDS:
        lines.append(f"{name} {values[name].size} " + " ".join(f"{value:g}" for value in values[name]))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    """Records of a parameter file by name; unknown, repeated, miscounted or garbled records fail."""
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"{path} does not exist")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name = fields[0]
        if name not in RECORDS:
            raise ParameterError(f"{path.name} line {number}: unknown record {name}")
        if name in records:
            raise ParameterError(f"{path.name} line {number}: {name} repeated")
        if len(fields) < 2 or not fields[1].isdigit() or int(fields[1]) < 1:
            raise ParameterError(f"{path.name} line {number}: {name} has no count")
        count = int(fields[1])
        if len(fields) - 2 != count:
            raise ParameterError(f"{path.name} line {number}: {name} says {count} values and holds "
                                 f"{len(fields) - 2}")
        garbled = [field for field in fields[2:] if not NUMBER.match(field)]
        if garbled:
            raise ParameterError(f"{path.name} line {number}: {name} value {garbled[0]} is not a number")
        records[name] = np.array([float(field) for field in fields[2:]])
    return check(records)
