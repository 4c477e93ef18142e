"""LEF antenna figure tests."""

import re
from pathlib import Path

import klayout.db as db
import pytest
from conftest import require

from ucp.draw import lef
from ucp.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
POLY_RESISTORS = {"rppd", "rhigh", "rsil"}


def antenna_figures(path, cell, pin):
    """(gate um2 or None, diffusion um2 or None) of one pin in a LEF file."""
    text = Path(path).read_text()
    macro = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.M | re.S)
    assert macro, f"{path}: no MACRO {cell}"
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", macro[1], re.M | re.S)
    assert block, f"{path}: no PIN {pin}"
    gate = re.search(r"ANTENNAGATEAREA ([0-9.]+)", block[1])
    diffusion = re.search(r"ANTENNADIFFAREA ([0-9.]+)", block[1])
    return (float(gate[1]) if gate else None), (float(diffusion[1]) if diffusion else None)


def netlist_areas(path, cell, pin):
    """Gate and drain or source area on a pin's net in an extracted netlist, with poly resistors joining nets."""
    netlist = read_netlist(path, cell)
    group = {pin}
    grown = True
    while grown:
        grown = False
        for device in netlist.devices:
            if device.model in POLY_RESISTORS and set(device.nets[:2]) & group and not set(device.nets[:2]) <= group:
                group |= set(device.nets[:2])
                grown = True
    gate = diffusion = 0.0
    for device in netlist.devices:
        if device.model not in MOS:
            continue
        count = device.params.get("m", 1.0) * device.params.get("ng", 1.0)
        drain, gate_net, source = device.nets[:3]
        if gate_net in group:
            gate += count * device.params["w"] * device.params["l"] * 1e12
        diffusion += (device.params.get("ad", 0.0) if drain in group else 0.0) * 1e12
        diffusion += (device.params.get("as", 0.0) if source in group else 0.0) * 1e12
    return gate, diffusion


# Against the extracted netlist

@pytest.mark.parametrize("cell", ["ucp_in_cc", "ucp_in_gg"])
def test_pad_gate_area_equals_extracted_devices(cell):
    path = EXTRACTED / f"{cell}.spice"
    require(path.is_file(), f"{path} is missing; run make extracted")
    lef_gate, lef_diffusion = antenna_figures(ROOT / "build" / "lef" / f"{cell}.lef", cell, "pad")
    gate, diffusion = netlist_areas(path, cell, "pad")
    print(f"{cell} pad: LEF gate {lef_gate} um2, diffusion {lef_diffusion} um2; "
          f"extracted gate {gate:.4f} um2, diffusion {diffusion:.4f} um2")
    assert gate > 0
    assert lef_gate == pytest.approx(gate, rel=0.01)
    assert lef_diffusion == pytest.approx(diffusion, rel=0.05)


def test_p2c_reaches_the_latch_gate():
    cell = "ucp_in_cc"
    path = EXTRACTED / f"{cell}.spice"
    require(path.is_file(), f"{path} is missing; run make extracted")
    lef_gate, lef_diffusion = antenna_figures(ROOT / "build" / "lef" / f"{cell}.lef", cell, "p2c")
    gate, diffusion = netlist_areas(path, cell, "p2c")
    print(f"p2c: LEF gate {lef_gate} um2, diffusion {lef_diffusion} um2; extracted {gate:.4f}, {diffusion:.4f}")
    assert lef_gate == pytest.approx(gate, rel=0.01)
    assert lef_diffusion == pytest.approx(diffusion, rel=0.05)


def test_supply_pins_carry_no_antenna_figures():
    for cell, pin in (("ucp_in_cc", "iovdd"), ("ucp_clamp_iovdd", "iovdd"), ("ucp_fill10", "vss")):
        assert antenna_figures(ROOT / "lef" / f"{cell}.lef", cell, pin) == (None, None)


# Drawn cases

def drawn(tmp_path, resistor=True, diode=True):
    """A gate 1 by 0.5 um whose poly reaches a Metal1 pin, through a PolyRes body where resistor is set."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    box((1, 0), 0, 0, 2, 1)
    box((5, 0), 0.75, -0.5, 1.25, 1.5)
    box((5, 0), 0.75, 1.5, 1.25, 3.0)
    if resistor:
        box((128, 0), 0.75, 3.0, 1.25, 5.0)
    else:
        box((5, 0), 0.75, 3.0, 1.25, 5.0)
    box((5, 0), 0.75, 5.0, 1.25, 6.0)
    box((6, 0), 0.89, 5.3, 1.11, 5.52)
    box((8, 0), 0.6, 5.2, 1.4, 5.7)
    if diode:
        box((6, 0), 0.2, 0.4, 0.42, 0.62)
        box((8, 0), 0.1, 0.3, 0.7, 5.7)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    read = db.Layout()
    read.read(str(path))
    return read, read.cell("case")


def test_drawn_gate_behind_a_poly_resistor(tmp_path):
    layout, top = drawn(tmp_path)
    found = lef.antenna_areas(layout, top, {"a": {"Metal1": [(0.6, 5.2, 1.4, 5.7)]}})
    print(f"drawn gate behind PolyRes: {found}")
    assert found["a"][0] == pytest.approx(0.5, abs=1e-6)
    assert found["a"][1] == pytest.approx(0.75 * 1.0, abs=1e-6)


def test_drawn_gate_without_a_diode(tmp_path):
    layout, top = drawn(tmp_path, resistor=False, diode=False)
    found = lef.antenna_areas(layout, top, {"a": {"Metal1": [(0.6, 5.2, 1.4, 5.7)]}})
    print(f"drawn gate, no diode: {found}")
    assert found["a"] == pytest.approx((0.5, 0.0), abs=1e-6)


def test_no_gate_gives_no_gate_statement():
    lines = lef.antenna_lines(0.0, 12.5, "Metal2")
    print(lines)
    assert lines == ["    ANTENNADIFFAREA 12.5000 LAYER Metal2 ;"]
    assert lef.antenna_lines(0.5, 0.0, "Metal1")[1:] == ["    ANTENNAMODEL OXIDE1 ;",
                                                          "      ANTENNAGATEAREA 0.5000 LAYER Metal1 ;"]


def test_pin_on_no_metal_fails(tmp_path):
    layout, top = drawn(tmp_path)
    with pytest.raises(ValueError, match="no net under pin a"):
        lef.antenna_areas(layout, top, {"a": {"Metal2": [(0.6, 5.2, 1.4, 5.7)]}})
