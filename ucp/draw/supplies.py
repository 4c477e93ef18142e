"""Supply pad cells."""

from . import ring
from .devices import via1
from .inputs import GN_SPINE, bar_to_spine, clamp, hold_from_spine, load_from_spine, plate
from .magic import Drawing

PORTS = ["iovdd", "iovss", "vdd", "vss"]

# Rail clamp of iovdd: 24 fingers of 20 um at L 0.6 um under the iovss rails
RAIL_CLAMP = dict(x=10.0, y=10.0, fingers=24, width=20.0)
PLATE = (8.0, -62.0, 58.0, -12.0)
STRAP = (72.5, 77.0)
HOLD = dict(x=9.0, y0=35.0, y1=62.0, segments=12)
LOAD_UPPER = (11.0, 135.44, 71.0, 138.56)
LOAD_LOWER = (12.0, 120.44, 70.5, 124.56)


def clamp_iovdd(template):
    drawing = Drawing("ucp_clamp_iovdd", "ucp/draw/supplies.py")
    ring.rails(drawing, template, template.pitch)
    ring.join_pieces(drawing, template, "iovss", 3.0, 6.0)
    ring.join_pieces(drawing, template, "iovdd", *STRAP)
    ring.join_split_supplies(drawing, template, {"vdd": (3.0, 6.0), "vss": (74.0, 77.0)})
    dfpad = ring.bond_pad(drawing, template, "iovdd", "inout", use="power")

    drawing.comment("pad to the iovdd rails on Metal2")
    drawing.paint("metal2", STRAP[0], 0.0, STRAP[1], 67.0)

    # Coupling plate under the pad, over the iovss substrate
    head = plate(drawing, PLATE, GN_SPINE[0] + 0.5, "Cc")
    drawing.comment("gate line")
    via1(drawing, GN_SPINE[0], head[1], GN_SPINE[1], head[3])
    drawing.paint("metal2", GN_SPINE[0], head[1], GN_SPINE[1], LOAD_UPPER[3] - 0.6)

    drawing.comment("rail clamp, iovdd to iovss")
    device, _ = clamp(drawing, "hvn", RAIL_CLAMP["x"], RAIL_CLAMP["y"], gate_to_ring=False,
                      fingers=RAIL_CLAMP["fingers"], width=RAIL_CLAMP["width"])
    bar_to_spine(drawing, device.bar)

    drawing.comment("hold resistor to iovss")
    hold_from_spine(drawing, HOLD)

    # Loads from the gate to iovss in both free rail bands
    drawing.comment("load in the band above the iovss rail")
    load_from_spine(drawing, LOAD_UPPER, (133.5, LOAD_UPPER[1]))
    drawing.comment("load in the band below the iovss rail")
    load_from_spine(drawing, LOAD_LOWER, (LOAD_LOWER[3], 126.5))
    return drawing, {"class": "PAD POWER", "dfpad": dfpad, "ports": PORTS, "width": template.pitch}
