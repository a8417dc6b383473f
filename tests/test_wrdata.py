"""Reading ngspice waveform files"""

import numpy as np
import pytest

from tools import measure


def write(path, text):
    path.write_text(text)
    return path


def test_known_columns(tmp_path):
    print("two vectors by name, time from the first column")
    path = write(tmp_path / "w.txt", "time v(a) i(vdd)\n0 0.1 -1e-3\n1e-12 0.2 -2e-3\n2e-12 0.3 -3e-3\n")
    data = measure.read_wrdata(path, ["V(A)", "i(vdd)"])
    assert np.allclose(data["time"], [0, 1e-12, 2e-12])
    assert np.allclose(data["v(a)"], [0.1, 0.2, 0.3])
    assert np.allclose(data["i(vdd)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("text, names", [
    (None, []),
    ("time v(a)\n0 0.1\n1e-12 0.2\n", ["v(b)"]),
    ("time v(a)\n0 0.1\n1e-12 nope\n", []),
    ("time v(a) v(b)\n0 0.1\n1e-12 0.2\n", []),
    ("time v(a)\n0 0.1\n", []),
    ("", []),
])
def test_missing_or_garbled_fails(tmp_path, text, names):
    path = tmp_path / "w.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, names)
