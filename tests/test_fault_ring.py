"""Planted faults of the CTLE load against the ctle bench's ringing"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import spice  # noqa: E402

LIMIT = 0.25
CORNER = "ff_m40c"
LSCALE = 1.15


def planted_ring_ratio(tmp_path, patch):
    """Apply a patch to a copy of the circuits and benches, then run the ctle deck once at
    ff_m40c with lscale 1.15, where the CTLE's inductors ring the most, and read ring_ratio."""
    copy = tmp_path / "copy"
    for folder in ("circuits", "benches", "tools"):
        shutil.copytree(ROOT / folder, copy / folder)
    print(f"applying {patch}", flush=True)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True,
                   capture_output=True)

    # Header of the corner and the patched leaf cells, as sign-off would supply them
    run = tmp_path / "run"
    header, _ = spice.setup(run, CORNER, lscale=LSCALE)
    netlist = run / "planted_cells.spice"
    netlist.write_text("".join((copy / "circuits" / f"{name}.sp").read_text() + "\n" for name in spice.LEAVES))
    lines = (copy / "benches" / "ctle.sp").read_text().replace("$ROOT", str(copy)).splitlines()
    deck = run / "ctle.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n")
    print(f"running {deck}", flush=True)
    spice.run(deck, run)

    # Ringing from the bench's own post script
    result = subprocess.run([sys.executable, str(copy / "benches" / "ring.py")], cwd=copy,
                            env=dict(os.environ, SIGNOFF_DIR=str(run)), capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = re.search(r"^ring_ratio = (\S+)$", result.stdout, re.M)
    assert found, "ring.py printed no ring_ratio"
    return float(found[1])


def test_damping_left_out_rings(tmp_path):
    print("the resistors that damp L1 left out: ring_ratio over 0.25")
    assert planted_ring_ratio(tmp_path, "fault_ring_damping.patch") > LIMIT


@pytest.mark.xfail(reason="listed miss: with the damping resistors in place, L1 sized on both nodes' "
                          "capacitance (1.2 nH for 0.5 nH) rings at 0.17, inside 0.25")
def test_l1_on_the_wrong_capacitance_rings(tmp_path):
    print("L1 sized on the wrong capacitance: ring_ratio over 0.25")
    assert planted_ring_ratio(tmp_path, "fault_ring_l1.patch") > LIMIT
