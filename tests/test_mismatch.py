"""Per-device mismatch draw"""

import math

import numpy as np
import pytest

from tools import mismatch, spice

NETLIST = """* two levels
.subckt leaf a b vss fingers=1
.param ja=1e-15
Nbig a b vss vss nmos_lvt l=20n nfin=16 asej={16*ja} $ sixteen fins
Nsplit a b vss vss nmos_lvt l=20n nfin=4
+ nf={fingers}
.ends leaf
.subckt top a b vss
X1 a b vss leaf
X2 a b vss leaf fingers=4
.ends top
"""


def test_devices_follow_the_hierarchy_and_fingers():
    print("device paths and fins through two levels, with an instance parameter")
    found = dict(mismatch.devices("top", [NETLIST]))
    assert found == {"x1.nbig": 16, "x1.nsplit": 4, "x2.nbig": 16, "x2.nsplit": 16}


def test_sigma_scales_with_fins():
    print("sigma per fin over the square root of fins, on 4000 devices")
    count = 4000
    one = mismatch.draw(3, [(f"d{index}", 1) for index in range(count)], 0.027)
    four = mismatch.draw(3, [(f"d{index}", 4) for index in range(count)], 0.027)
    assert np.std(list(one.values())) == pytest.approx(0.027, rel=0.05)
    assert np.std(list(four.values())) == pytest.approx(0.0135, rel=0.05)
    assert abs(np.mean(list(one.values()))) < 0.027 * 4 / math.sqrt(count)


def test_draw_depends_on_name_and_seed_only():
    print("a device keeps its value in any order and in any deck; seeds differ")
    forward = mismatch.draw(7, [("xa.n1", 2), ("xb.n2", 2)], 0.027)
    backward = mismatch.draw(7, [("xb.n2", 2), ("xa.n1", 2)], 0.027)
    assert forward == backward
    other = mismatch.draw(8, [("xa.n1", 2), ("xb.n2", 2)], 0.027)
    assert other["xa.n1"] != forward["xa.n1"]
    assert forward["xa.n1"] != forward["xb.n2"]


def test_alter_lines_rename_prefixes():
    print("alter commands renamed to a deck's hierarchy, unmapped devices left out")
    values = {"xdfe.xslc_even.nin_p": 0.001, "xdfe.xslc_odd.nin_p": -0.002, "xctle1.nin_p": 0.003}
    lines = mismatch.alter_lines(values, {"xdfe.xslc_even.": "xcopy3."})
    assert lines == ["alter @n.xcopy3.nin_p[delvtrand] = 1.000000e-03"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.alter_lines(values, {"xnothere.": "x."})


def test_draw_file_round_trip(tmp_path):
    print("draw file written and read back; missing and garbled files fail")
    device_list = [("xa.n1", 2), ("xb.n2", 8)]
    values = mismatch.draw(1, device_list, 0.027)
    path = tmp_path / "draw.txt"
    mismatch.write_draw(path, 1, device_list, values, 0.027)
    assert mismatch.read_draw(path) == pytest.approx(values, rel=1e-6)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_draw(tmp_path / "none.txt")
    path.write_text("xa.n1 2 nope\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_draw(path)


@pytest.mark.parametrize("text", [
    ".subckt leaf a\nN1 a a a a nmos_lvt l=20n\n.ends\n",
    ".subckt leaf a\nN1 a a a a nmos_lvt l=20n nfin={wide}\n.ends\n",
    ".subckt leaf a\nN1 a a a a nmos_lvt l=20n nfin=2\n",
])
def test_garbled_netlist_fails(text):
    print("a device without fins, an unset parameter or a missing .ends fails")
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices("leaf", [text])


def test_lane_draw_covers_every_transistor():
    print("the lane's draw holds every N line of its circuits")
    texts = [(spice.ROOT / "circuits" / f"{name}.sp").read_text()
             for name in spice.LEAVES + spice.PARENTS]
    found = dict(mismatch.devices("rx_lane", texts))
    assert found["xdfe.xslc_err.nth_p"] == 10 and found["xdfe.xslc_err.nlv_p"] == 50
    assert found["xdfe.xslc_err.nprst_dn"] == 14
    assert found["xdfe.xslc_even.nth_p"] == 10
    assert found["xctle2.nin_n"] == 320
    assert len(found) > 600


def test_alter_reaches_a_device_in_a_subcircuit(tmp_path):
    print("ngspice: an alter from the include moves the current of the named device only")
    header, _ = spice.setup(tmp_path)
    include = tmp_path / "shift.inc"
    mismatch.write_include(include, {"x1.nx": 0.03}, {"x1.": "x1."})
    deck = tmp_path / "alter.sp"
    deck.write_text(f"""* Alter check
.include {header}
.subckt pair d g s
Nx d g s s nmos_lvt l=20n nfin=4
.ends
Vd1 d1 0 0.7
Vd2 d2 0 0.7
Vg g 0 0.35
X1 d1 g 0 pair
X2 d2 g 0 pair
.control
.include {include}
op
let shifted = -i(vd1)
let plain = -i(vd2)
print shifted plain
echo tuba-run-complete
.endc
.end
""")
    found = spice.values(spice.run(deck, tmp_path))
    shifted, plain = found["shifted"], found["plain"]
    assert plain > 0 and shifted > 1.1 * plain
