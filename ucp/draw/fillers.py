"""Filler cells."""

from . import ring
from .magic import Drawing


def filler(template, width):
    name = f"ucp_fill{width:g}"
    drawing = Drawing(name, "ucp/draw/fillers.py")
    ring.rails(drawing, template, width)
    if width - 2 * ring.EDGE_BAND >= 5.0:
        left, middle, right = ring.EDGE_BAND + 0.5, width / 2, width - ring.EDGE_BAND - 0.5
        ring.join_pieces(drawing, template, "iovss", left, middle - 0.5)
        ring.join_pieces(drawing, template, "iovdd", middle + 0.5, right)
        ring.join_split_supplies(drawing, template, {"vdd": (left, middle - 0.5), "vss": (middle + 0.5, right)})
    return drawing, {"class": "PAD SPACER", "width": width}
