"""Input pad cells."""

from . import ring
from .magic import Drawing


def grounded_gate(template):
    drawing = Drawing("ucp_in_gg", "ucp/inputs.py")
    ring.rails(drawing, template, template.pitch)
    ring.join_pieces(drawing, template, "iovss", 3.0, 6.0)
    ring.join_pieces(drawing, template, "iovdd", 74.0, 77.0)
    ring.join_split_supplies(drawing, template, {"vdd": (3.0, 6.0), "vss": (74.0, 77.0)})
    dfpad = ring.bond_pad(drawing, template, "pad", "input")
    return drawing, {"class": "PAD INPUT", "dfpad": dfpad, "ports": ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"]}
