"""Corner headers"""

import pytest

from tools import spice


def test_header_moves_temperature_and_supply():
    print("a crossed corner's header: temperature, supply and a passive scale moved")
    text = spice.header_text("ff_m40c", temp=105, vdd=0.665, rscale=1.1)
    assert ".temp 105\n" in text
    assert ".param vdd=0.665\n" in text
    assert ".param rscale=1.1\n" in text
    assert ".param cscale=0.9\n" in text
    assert "7nm_FF.pm" in text


def test_header_keeps_the_locked_corner():
    print("no override: the locked corner as it stands")
    text = spice.header_text("ss_m40c")
    assert ".temp -40\n" in text and ".param vdd=0.665\n" in text and "7nm_SS.pm" in text


def test_unknown_corner_fails():
    print("a corner that the limits do not hold fails")
    with pytest.raises(KeyError):
        spice.header_text("nokit_tt")


def test_exact_time_keeps_coinciding_edges_equal():
    print("an edge written in full reads back as the same double, where seven digits do not")
    edge = 92.5e-12 + 1 / 12e9
    assert float(spice.exact(edge)) == edge
    assert float(f"{edge:.6e}") != edge
