"""Supply pad cells."""

from . import ring
from .devices import via1
from .inputs import GN_SPINE, bar_to_spine, clamp, hold_from_spine, load_from_spine, plate
from .magic import Drawing

PORTS = ["iovdd", "iovss", "vdd", "vss"]

# Rail clamp: 24 fingers of 20 um at L 0.6 um under the iovss rails
RAIL_CLAMP = dict(x=10.0, y=10.0, fingers=24, width=20.0)
PLATE = (8.0, -62.0, 58.0, -12.0)
STRAP = (72.5, 77.0)
HOLD = dict(x=9.0, y0=35.0, y1=62.0, segments=12)
LOAD_UPPER = (11.0, 135.44, 71.0, 138.56)
LOAD_LOWER = (12.0, 120.44, 70.5, 124.56)

# The vdd pad's strap runs beside the iovdd join of the frame, up to the vdd rail on Metal3. Its clamp keeps
# the iovdd clamp's hold and has no load, as the vdd clamp sizing report chose for a 1.2 V rail.
VDD_STRAP = (66.0, 70.5)


def coupled_clamp(drawing, hold, loads):
    """The plate under the pad, the rail clamp, its hold resistor and its loads on one gate line."""
    # Coupling plate under the pad, over the iovss substrate
    head = plate(drawing, PLATE, GN_SPINE[0] + 0.5, "Cc")
    drawing.comment("gate line")
    via1(drawing, GN_SPINE[0], head[1], GN_SPINE[1], head[3])
    drawing.paint("metal2", GN_SPINE[0], head[1], GN_SPINE[1], LOAD_UPPER[3] - 0.6)

    drawing.comment("rail clamp, pad to iovss")
    device, _ = clamp(drawing, "hvn", RAIL_CLAMP["x"], RAIL_CLAMP["y"], gate_to_ring=False,
                      fingers=RAIL_CLAMP["fingers"], width=RAIL_CLAMP["width"])
    bar_to_spine(drawing, device.bar)

    drawing.comment("hold resistor to iovss")
    hold_from_spine(drawing, hold)

    # Loads from the gate to iovss in the free rail bands
    for box in loads:
        if box[1] > LOAD_LOWER[3]:
            drawing.comment("load in the band above the iovss rail")
            load_from_spine(drawing, box, (133.5, box[1]))
        else:
            drawing.comment("load in the band below the iovss rail")
            load_from_spine(drawing, box, (box[3], 126.5))


def clamp_iovdd(template):
    drawing = Drawing("ucp_clamp_iovdd", "ucp/draw/supplies.py")
    ring.rails(drawing, template, template.pitch)
    ring.join_pieces(drawing, template, "iovss", 3.0, 6.0)
    ring.join_pieces(drawing, template, "iovdd", *STRAP)
    ring.join_split_supplies(drawing, template, {"vdd": (3.0, 6.0), "vss": (74.0, 77.0)})
    dfpad = ring.bond_pad(drawing, template, "iovdd", "inout", use="power")

    drawing.comment("pad to the iovdd rails on Metal2")
    drawing.paint("metal2", STRAP[0], 0.0, STRAP[1], 67.0)
    coupled_clamp(drawing, HOLD, (LOAD_UPPER, LOAD_LOWER))
    return drawing, {"class": "PAD POWER", "dfpad": dfpad, "ports": PORTS, "width": template.pitch}


def clamp_vdd(template):
    drawing = Drawing("ucp_clamp_vdd", "ucp/draw/supplies.py")
    dfpad = ring.frame(drawing, template, "vdd", "inout", use="power")

    # The strap passes under every ring rail and meets only the Metal3 piece of vdd
    top = max(y1 for layer, _, y1 in template.rails["vdd"] if layer == "Metal3")
    bottom = min(y0 for layer, y0, _ in template.rails["vdd"] if layer == "Metal3")
    drawing.comment("pad to the vdd rail on Metal2")
    drawing.paint("metal2", VDD_STRAP[0], 0.0, VDD_STRAP[1], top)
    drawing.paint("via2", VDD_STRAP[0] + 0.2, bottom + 0.3, VDD_STRAP[1] - 0.2, top - 0.3)
    coupled_clamp(drawing, HOLD, ())
    return drawing, {"class": "PAD POWER", "dfpad": dfpad, "ports": PORTS, "width": template.pitch}
