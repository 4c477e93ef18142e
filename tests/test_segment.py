"""Pad-frame segment floorplan tests."""

import os
import subprocess
from pathlib import Path

import pytest

from conftest import require, require_tool

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
# The south side holds 360 um of cells and the west 357 um, so a die of 1000 um leaves exactly the south's
FITTING_DIE = 1000
SOUTH_USED = 360.0
WEST_USED = 357.0

def floorplan(work, die, height=None):
    """Synthesise and floorplan the segment on a die of this width and height, in a folder of its own."""
    height = die if height is None else height
    require_tool("openroad")
    require_tool("yosys")
    require((FLOW_HOME / "Makefile").is_file(), f"OpenROAD-flow-scripts is not in {FLOW_HOME}; set FLOW_HOME")
    command = ["make", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'segment' / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1", f"DIE_AREA=0 0 {die} {height}", "CORE_AREA=345 345 645 645",
               "floorplan"]
    print(f"floorplan on a die of {die} by {height} um", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = work / "logs" / "ihp-sg13g2" / "ucp_segment" / "base" / "2_1_floorplan.log"
    return result.returncode, log.read_text() if log.is_file() else ""


def test_pad_budget_just_fits(tmp_path):
    status, log = floorplan(tmp_path, FITTING_DIE)
    assert status == 0, log[-3000:]
    assert f"Pad budget: IO_SOUTH holds {SOUTH_USED:.1f} um of its {SOUTH_USED:.1f} um" in log
    assert f"Pad budget: IO_WEST holds {WEST_USED:.1f} um of its {SOUTH_USED:.1f} um" in log


def test_pad_budget_one_um_short_fails(tmp_path):
    status, log = floorplan(tmp_path, FITTING_DIE - 1)
    assert status != 0
    assert (f"Pad budget: IO_SOUTH needs {SOUTH_USED:.1f} um, but a side of this die has "
            f"{SOUTH_USED - 1:.1f} um between its corners.") in log


def test_pad_budget_reads_each_side_of_an_oblong_die(tmp_path):
    # Make the die wide enough for the south and one um too low for the west
    short = SOUTH_USED - WEST_USED + 1
    status, log = floorplan(tmp_path, FITTING_DIE + 10, FITTING_DIE - short)
    assert status != 0
    assert f"Pad budget: IO_SOUTH holds {SOUTH_USED:.1f} um of its {SOUTH_USED + 10:.1f} um" in log
    assert (f"Pad budget: IO_WEST needs {WEST_USED:.1f} um, but a side of this die has "
            f"{WEST_USED - 1:.1f} um between its corners.") in log
