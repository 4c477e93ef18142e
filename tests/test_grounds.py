"""Ground pad generator tests."""

import re
from pathlib import Path

import pytest

from ucp import kit
from ucp.draw import grounds

ROOT = Path(__file__).resolve().parents[1]


def painted(drawing, kind):
    """Boxes of one Magic type in a drawing, in um."""
    boxes, box = [], None
    for line in drawing.lines:
        if line.startswith("box "):
            box = tuple(float(word.removesuffix("um")) for word in line.split()[1:])
        elif line == f"paint {kind}":
            boxes.append(box)
    return boxes


def schematic_diodes(cell):
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    found = {}
    for anode, cathode, model, w, l, m in re.findall(
            r"(?m)^X\S+ (\S+) (\S+) (d\S*antenna) w=([\d.]+)u l=([\d.]+)u m=(\d+)$", text):
        found[(anode, cathode, model)] = (float(w), float(l), int(m))
    return found


@pytest.fixture(scope="module")
def template():
    return kit.read()


@pytest.mark.parametrize("cell, builder, kinds", [
    ("ucp_ground_iovss", grounds.ground_iovss, {"pdiode"}),
    ("ucp_ground_vss", grounds.ground_vss, {"pdiode", "ndiode"}),
])
def test_stripes_match_the_schematic(template, cell, builder, kinds):
    drawing, extra = builder(template)
    expected = schematic_diodes(cell)
    print(f"{cell}: schematic {expected}")
    assert extra["class"] == "PAD POWER" and extra["width"] == template.pitch
    for kind in kinds:
        stripes = painted(drawing, kind)
        sizes = {(round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in stripes}
        model = "dpantenna" if kind == "pdiode" else "dantenna"
        (w, l, m), = [value for key, value in expected.items() if key[2] == model]
        print(f"{cell}: {len(stripes)} {kind} stripes of {sizes} um")
        assert sizes == {(w, l)} and len(stripes) == m


def test_straps_stay_under_the_slit_width():
    widths = [x1 - x0 for x0, x1 in grounds.STRAPS]
    print(f"straps {widths} um wide")
    assert max(widths) < 30.0
    assert all(b[0] - a[1] > 0 for a, b in zip(grounds.STRAPS, grounds.STRAPS[1:]))


def test_nothing_but_rails_and_wells_in_the_edge_band(template):
    band = 2.0
    bands = {(0.0, y0, band, y1) for y0, y1 in template.wells} | \
        {(template.pitch - band, y0, template.pitch, y1) for y0, y1 in template.wells}
    for builder in (grounds.ground_iovss, grounds.ground_vss):
        drawing, _ = builder(template)

        # Set the kit fillers' NWell bands along both edges apart from the cell's own shapes
        wells = painted(drawing, "nwell")
        assert bands <= set(wells), drawing.cell
        inner = [box for kind in ("pdiode", "ndiode", "ptap", "ntap", "nwell", "metal2")
                 for box in painted(drawing, kind) if box not in bands]
        print(f"{drawing.cell}: {len(inner)} boxes, x {min(b[0] for b in inner)} to {max(b[2] for b in inner)} um")
        assert min(box[0] for box in inner) >= band and max(box[2] for box in inner) <= template.pitch - band
