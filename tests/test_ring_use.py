"""Ucoupe views in OpenROAD beside the kit's I/O cells."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import require, require_kit_io, require_tool
from ucp.kit import read_lef

ROOT = Path(__file__).resolve().parents[1]
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
CORNERS = {"typ": ("ucp_io_typ_1p20V_3p30V_25C.lib", "sg13g2_io_typ_1p2V_3p3V_25C.lib"),
           "slow": ("ucp_io_slow_1p08V_3p00V_125C.lib", "sg13g2_io_slow_1p08V_3p0V_125C.lib")}
NO_LIBERTY = re.compile(r"^\[WARNING \S+\] LEF master (\S+) has no liberty cell", re.M)


def ucoupe_cells():
    lefs = sorted((ROOT / "lef").glob("ucp_*.lef"))
    require(lefs, f"no Ucoupe LEF in {ROOT / 'lef'}")
    return lefs, [name for lef in lefs for name in read_lef(lef)[1]]


def link(tmp_path, ucoupe_lib, kit_lib):
    """Load the tech LEF, the kit's I/O LEF and every Ucoupe LEF and Liberty, link one of each Ucoupe cell."""
    require_tool("openroad")
    require(TECH_LEF.is_file(), f"the platform's {TECH_LEF} is missing; set FLOW_HOME")
    lefs, cells = ucoupe_cells()
    netlist = tmp_path / "ring_use.v"
    netlist.write_text("module ring_use ();\n" + "".join(f"  {cell} u_{cell} ();\n" for cell in cells) + "endmodule\n")
    script = tmp_path / "ring_use.tcl"
    script.write_text("\n".join([
        f"read_lef {TECH_LEF}",
        f"read_lef {require_kit_io('lef/sg13g2_io.lef')}",
        *(f"read_lef {lef}" for lef in lefs),
        f"read_liberty {kit_lib}",
        f"read_liberty {ucoupe_lib}",
        f"read_verilog {netlist}",
        "link_design ring_use",
        "puts \"ring_use: linked [llength [get_cells *]] instances\"",
    ]) + "\n")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    assert f"ring_use: linked {len(cells)} instances" in done.stdout, done.stdout
    return cells, NO_LIBERTY.findall(done.stdout + done.stderr)


def listed_without_liberty():
    """Cells whose Liberty entry signoff/pending lists as missing, under a brief: row named after the cell."""
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {found.group(1) for row in rows if (found := re.match(r"brief:liberty_(\w+)\s", row))}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_ucoupe_master_has_a_liberty_cell(tmp_path, corner):
    ucoupe, kit = CORNERS[corner]
    cells, lacking = link(tmp_path, ROOT / "lib" / ucoupe, require_kit_io(f"lib/{kit}"))
    listed = listed_without_liberty()
    unlisted = sorted(set(lacking) - listed)
    assert unlisted == [], f"masters without a Liberty cell at {corner}, not listed in signoff/pending: {unlisted}"
    print(f"{corner}: {len(cells)} Ucoupe cells linked, each with its Liberty cell but the listed misses "
          f"{', '.join(sorted(lacking)) or 'none'}")


def test_liberty_without_a_cell_is_caught(tmp_path):
    ucoupe, kit = CORNERS["typ"]
    text = (ROOT / "lib" / ucoupe).read_text()

    # Drop the filler's cell group from a copy of the Liberty file
    start = text.index("cell (ucp_fill10)")
    depth, end = 0, text.index("{", start)
    for end in range(end, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    copy = tmp_path / ucoupe
    copy.write_text(text[:start] + text[end + 1:])
    cells, lacking = link(tmp_path, copy, require_kit_io(f"lib/{kit}"))
    assert "ucp_fill10" in lacking and "ucp_fill10" not in listed_without_liberty()
    assert set(lacking) - {"ucp_fill10"} <= listed_without_liberty()
