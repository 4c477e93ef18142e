"""Plate sweep tests."""

import os
import time

import pytest

from ucp import sim
from ucp.study import schematic, sizing, sweep

from conftest import require_ngspice

PDK_ROOT = os.environ.get("PDK_ROOT", "/nonexistent")
CELL_TEXT = """* coupled input
.SUBCKT ucp_in_cc iovdd iovss p2c pad vdd vss
MN1 pad gn iovss iovss sg13_hv_nmos w=10u l=0.6u m=16
RN gn iovss rhigh w=0.5u l=858u
CN gn iovss cap_cmim w=40u
+ l=3.12u
.ENDS
"""


# CDL lines

def test_mos_line():
    line = schematic.convert_line("MN1 pad gn iovss iovss sg13_hv_nmos w=10u l=0.6u m=16")
    print(line)
    assert line == "XMN1 pad gn iovss iovss sg13_hv_nmos w=10u l=0.6u m=16"


def test_resistor_lines_take_iovss_bulk():
    rhigh = schematic.convert_line("RN gn iovss rhigh w=0.5u l=858u")
    rppd = schematic.convert_line("R1 pad core rppd w=1u l=2u")
    print(rhigh)
    print(rppd)
    assert rhigh == "XRN gn iovss iovss rhigh w=0.5u l=858u"
    assert rppd == "XR1 pad core iovss rppd w=1u l=2u"


def test_cmim_line():
    line = schematic.convert_line("CP gp iovdd cap_cmim w=45.5u l=4.12u")
    print(line)
    assert line == "XCP gp iovdd cap_cmim w=45.5u l=4.12u"


def test_comments_and_subckt_lines_pass():
    for line in ("* primary clamps", ".SUBCKT ucp_in_cc iovdd iovss p2c pad vdd vss", ".ENDS", ""):
        assert schematic.convert_line(line) == line
    print("comments, .SUBCKT and .ENDS kept")


@pytest.mark.parametrize("line", [
    "MN1 pad gn iovss",
    "MN1 pad gn iovss iovss nch w=10u l=0.6u",
    "RN gn iovss rhigh w=0.5u l=abc",
    "RN gn iovss rhigh w=0.5u 858u",
    "CN gn iovss cap_cmim w=40u",
    "CN gn iovss 100f",
    "Q1 c b e npn13g2",
])
def test_garbled_line_fails(line):
    with pytest.raises(sweep.SchematicError, match="cell.cdl:3"):
        sweep.convert(CELL_TEXT.replace("MN1 pad gn iovss iovss sg13_hv_nmos w=10u l=0.6u m=16", line), "cell.cdl")
    print(f"rejected: {line}")


def test_continuation_and_plates():
    converted = sweep.convert(CELL_TEXT)
    assert "XCN gn iovss cap_cmim w=40u l=3.12u" in converted
    lines = sweep.with_plates(converted, 67.0, 39.5).splitlines()
    print("\n".join(lines))
    plates = lines[lines.index(".ENDS") - 4:lines.index(".ENDS")]
    assert plates[0] == "Cplate_n pad gn 67f"
    assert plates[1] == "Cplate_p pad gp 39.5f"
    assert plates[2].startswith("Clower_n gn iovss 74.4")
    assert plates[3].startswith("Clower_p gp iovdd 43.8")


def test_sizes_on_the_gates():
    sizes = sizing.schematic_sizes(sweep.convert(CELL_TEXT))
    print(sizes)
    assert sizes["n"] == {"clamp": "16 x 10 um at L 0.6 um", "hold": "rhigh 0.5 x 858 um",
                          "load": "cap_cmim 40 x 3.12 um"}
    assert sizes["p"] == {}


def test_chosen_plates_from_extraction(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(".subckt ucp_in_cc iovdd iovss p2c pad vdd vss\nCw51 gn pad 7.08884e-14\n"
                    "Cw52 pad gn 1f\nCw75 gp pad 3.94826e-14\nCw28 gn iovss 1.266e-13\n.ends\n")
    chosen = sweep.extracted_coupling(path)
    print(chosen)
    assert chosen == {"n": 71.9, "p": 39.5}
    path.write_text(".subckt ucp_in_cc iovdd iovss p2c pad vdd vss\nCw28 gn iovss 1.266e-13\n.ends\n")
    with pytest.raises(sweep.SchematicError, match="no capacitance"):
        sweep.extracted_coupling(path)
    path.write_text("Cw28 gn iovss 1.266e-13\n")
    with pytest.raises(sweep.SimulationError, match="no .subckt"):
        sweep.extracted_coupling(path)


def test_cell_schematic_converts():
    converted = sweep.convert(sweep.read_schematic(sweep.SCHEMATIC), "ucp_in_cc.cdl")
    devices = [line.split()[0] for line in converted.splitlines() if line[:1].isalpha()]
    print(f"{len(devices)} devices converted")
    assert devices and all(name[0] == "X" for name in devices)


def test_missing_schematic_fails(tmp_path, monkeypatch):
    with pytest.raises(sweep.SchematicError, match="nothere.cdl"):
        sweep.read_schematic(tmp_path / "nothere.cdl")

    # Check that the command stops before any run
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code = sizing.main(["--schematic", str(tmp_path / "nothere.cdl"), "--cn", "60", "--cp", "40",
                       "--extracted", str(tmp_path / "nothere.spice"),
                       "--work", str(tmp_path / "work"), "--out", str(tmp_path / "sizing.rst")])
    assert code == 1 and not (tmp_path / "sizing.rst").exists()
    print("missing schematic rejected")


def test_schematic_without_cell_fails():
    with pytest.raises(sweep.SchematicError, match="no .SUBCKT ucp_in_cc"):
        sweep.convert("* empty\n")
    print("schematic without the cell rejected")


# Grid and window

def test_grid():
    assert sweep.grid("30:110:10") == [30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0, 100.0, 110.0]
    assert sweep.grid("67,39.5") == [67.0, 39.5]
    for text in ("30:110", "abc", "0,10"):
        with pytest.raises(Exception):
            sweep.grid(text)
    print("grids parsed")


ROWS = [
    (60.0, [0.099, 0.3, 0.4, 0.5]),
    (70.0, [0.1, 0.3, 0.3, 0.4]),
    (80.0, [0.2, 0.3, 0.1, 0.3]),
    (90.0, [0.3, 0.3, 0.3, 0.099]),
]


def test_window_just_past_each_limit():
    found = sweep.window(ROWS)
    print(f"window {found}")
    assert found == (70.0, 80.0)


def test_window_in_both_grid_orders():
    assert sweep.window(list(reversed(ROWS))) == (70.0, 80.0)
    shuffled = [ROWS[2], ROWS[0], ROWS[3], ROWS[1]]
    assert sweep.window(shuffled) == (70.0, 80.0)
    print("same window in either order")


def test_window_limit_from_arithmetic():
    # Subtractions that should give 0.1 land a hair either side of it
    rows = [(10.0, [0.7 - 0.6, 0.8 - 0.7]), (20.0, [0.0999, 0.2])]
    assert sweep.window(rows) == (10.0, 10.0)
    print("0.1 from a subtraction meets the limit")


def test_window_none_and_longest_run():
    assert sweep.window([(10.0, [0.05]), (20.0, [0.0])]) is None
    rows = [(10.0, [0.2]), (20.0, [0.0]), (30.0, [0.2]), (40.0, [0.2])]
    assert sweep.window(rows) == (30.0, 40.0)
    print("no window and split windows handled")


def test_edges():
    rows = [(60.0, [0.05, 0.3]), (70.0, [0.15, 0.3]), (80.0, [0.3, 0.2]), (90.0, [0.3, 0.0])]
    found = sweep.window(rows)
    lower, upper = sweep.edges(rows, found)
    print(f"window {found}, edges {lower:.2f} and {upper:.2f} fF")
    assert found == (70.0, 80.0)
    assert lower == pytest.approx(65.0)
    assert upper == pytest.approx(85.0)
    assert sweep.edges(rows[1:3], (70.0, 80.0)) == (None, None)


def test_recorded_command_leaves_out_work_and_jobs():
    command = sizing.recorded(["--out", "doc/sizing.rst", "--work", "/tmp/x", "--jobs=2", "--cn", "30:110:10"])
    print(command)
    assert command == "python3 -m ucp.study.sizing --out doc/sizing.rst --cn 30:110:10"


# One short ngspice run

def test_rising_edge_smoke(tmp_path):
    require_ngspice()
    started = time.monotonic()
    headers = sweep.prepare(tmp_path, PDK_ROOT)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(sweep.with_plates(sweep.convert(CELL_TEXT), 67.0, 39.5))
    body = sweep.edge_deck("rise", "typ").replace(f".tran 0.1n {sweep.IDLE + sweep.AFTER}", ".tran 0.1n 1.1u")
    table = sim.run(tmp_path, "rise", body, headers["typ"], netlist, ["v(xdut.gn)"])
    peak, _ = sweep.gate_drive("rise", table, 0.7)
    seconds = time.monotonic() - started
    print(f"gn peaks at {peak:.3f} V after the rising edge, {seconds:.1f} s")
    assert 0.3 < peak < 1.0
