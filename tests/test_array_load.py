"""Lumped array load against the block cells."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"
sys.path.insert(0, str(CELLS))

import array_load  # noqa: E402


def test_committed_array_load_matches_the_cells():
    print("checking cells/array_load.spice against the block cells")
    result = subprocess.run([sys.executable, str(CELLS / "array_load.py"), "--check"], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0


def test_every_device_counts_127_times_its_own_multiplier():
    print("reading the lumped sink")
    text = array_load.array_load(CELLS)
    fast = [line for line in text.splitlines() if line.startswith("XSINK_FAST ")]
    slow = [line for line in text.splitlines() if line.startswith("XSINK_SLOW ")]
    assert len(fast) == 1 and fast[0].endswith(" m=1270")
    assert len(slow) == 1 and slow[0].endswith(" m=127")
    assert sum(line.startswith("XPIXEL") and "_RESET " in line for line in text.splitlines()) == 16


def test_a_changed_cell_fails_the_check(tmp_path):
    print("adding a device to a copy of the crowbar")
    copy = tmp_path / "cells"
    shutil.copytree(CELLS, copy, ignore=shutil.ignore_patterns("__pycache__"))
    crowbar = copy / "crowbar.spice"
    crowbar.write_text(crowbar.read_text().replace(".ends crowbar",
                       "XM2 hold_s cb hold_r vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n.ends crowbar"))
    assert array_load.main(["--cells", str(copy), "--check"]) == 1


def test_a_cell_without_a_subcircuit_is_refused(tmp_path):
    print("reading a garbled cell")
    (tmp_path / "pixel.spice").write_text("* no subcircuit here\nXM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        array_load.devices(tmp_path / "pixel.spice")
