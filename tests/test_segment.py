"""Pad-frame segment floorplan tests."""

import os
import subprocess
from pathlib import Path

from conftest import require, require_tool

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
# Ucoupe fillers close each side to 360 um of cells, so a die of 1000 um leaves exactly that
FITTING_DIE = 1000
SIDE_USED = 360.0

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

    # Keep the jobs of a calling make from the flow, whose stage targets fail in parallel
    settings = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(command, capture_output=True, text=True, env=settings)
    log = work / "logs" / "ihp-sg13g2" / "ucp_segment" / "base" / "2_1_floorplan.log"
    return result.returncode, log.read_text() if log.is_file() else ""


def test_pad_budget_just_fits(tmp_path):
    status, log = floorplan(tmp_path, FITTING_DIE)
    assert status == 0, log[-3000:]
    for row in ("IO_SOUTH", "IO_EAST", "IO_NORTH", "IO_WEST"):
        assert f"Pad budget: {row} holds {SIDE_USED:.1f} um of its {SIDE_USED:.1f} um" in log


def test_pad_budget_one_um_short_fails(tmp_path):
    status, log = floorplan(tmp_path, FITTING_DIE - 1)
    assert status != 0
    assert (f"Pad budget: IO_SOUTH needs {SIDE_USED:.1f} um, but a side of this die has "
            f"{SIDE_USED - 1:.1f} um between its corners.") in log


def test_pad_budget_reads_each_side_of_an_oblong_die(tmp_path):
    status, log = floorplan(tmp_path, FITTING_DIE + 10, FITTING_DIE - 1)
    assert status != 0
    assert f"Pad budget: IO_SOUTH holds {SIDE_USED:.1f} um of its {SIDE_USED + 10:.1f} um" in log
    assert (f"Pad budget: IO_EAST needs {SIDE_USED:.1f} um, but a side of this die has "
            f"{SIDE_USED - 1:.1f} um between its corners.") in log


def test_kit_filler_outside_the_junction_row_fails(tmp_path):
    status, log = floorplan(tmp_path, FITTING_DIE + 1)
    assert status != 0
    assert f"Pad budget: IO_SOUTH holds {SIDE_USED:.1f} um of its {SIDE_USED + 1:.1f} um" in log
    assert "[ERROR PAD-0904] Pad ring: place_io_fill put the kit's sg13g2_Filler200 at " in log
