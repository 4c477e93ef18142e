"""Filler and corner cells."""

from ..kit import CORNER_CELL, LAYER_ORDER
from . import ring
from .magic import VIA_ABOVE, Drawing

# Where the corner joins each supply's pieces, on the arm along its right edge
CORNER_JOINS = {"iovss": (150.0, 153.0), "iovdd": (160.0, 163.0)}
CORNER_SPLIT = {"vdd": (165.0, 168.0), "vss": (170.0, 173.0)}


def filler(template, width):
    name = f"ucp_fill{width:g}"
    drawing = Drawing(name, "ucp/draw/fillers.py")
    ring.rails(drawing, template, width)
    if width > 2 * ring.EDGE_BAND:
        ring.wells(drawing, template, 0.0, width)
    if width - 2 * ring.EDGE_BAND >= 5.0:
        left, middle, right = ring.EDGE_BAND + 0.5, width / 2, width - ring.EDGE_BAND - 0.5
        ring.join_pieces(drawing, template, "iovss", left, middle - 0.5)
        ring.join_pieces(drawing, template, "iovdd", middle + 0.5, right)
        ring.join_split_supplies(drawing, template, {"vdd": (left, middle - 0.5), "vss": (middle + 0.5, right)})
    return drawing, {"class": "PAD SPACER", "width": width}


def corner(template):
    """The rails turned through a right angle, for the die's south-west corner as drawn.

    Each rail lies as far from both outer edges as from a pad cell's outer edge, so that the arm along
    the right edge meets the first cell of the south row and the arm along the top edge the first
    cell of the west row.
    """
    drawing = Drawing("ucp_corner", "ucp/draw/fillers.py")
    size = template.corner[0]
    band = ring.EDGE_BAND

    drawing.comment("rails")
    for pin, pieces in template.rails.items():
        for layer, d0, d1 in pieces:
            drawing.paint(layer, d0, d0, size, d1)
            drawing.paint(layer, d0, d0, d1, size)

            # Label each arm's end within the edge band, as a pad cell labels its rail
            for box in ((size - band, d0, size, d1), (d0, size - band, d1, size)):
                drawing.label(pin, layer, *box, direction="inout", use=ring.USE[pin])

    # Stack the layers of each supply along both arms, short of the edge bands
    drawing.comment("rail vias")
    end = size - band - ring.VIA_INSET
    for pin, pieces in template.rails.items():
        for lower, l0, l1 in pieces:
            for upper, u0, u1 in pieces:
                if LAYER_ORDER.index(upper) != LAYER_ORDER.index(lower) + 1:
                    continue
                d0, d1 = max(l0, u0) + ring.VIA_INSET, min(l1, u1) - ring.VIA_INSET
                if d1 - d0 < 1.0:
                    continue
                ring.via_rows(drawing, VIA_ABOVE[lower], d0, d0, end, d1)
                if end - d1 >= 1.0:
                    ring.via_rows(drawing, VIA_ABOVE[lower], d0, d1, d1, end, across_x=False)

    # Draw the NWell bands in the edge band of each arm
    ring.wells(drawing, template, size - band, size)
    drawing.comment("NWell bands of the top arm")
    for y0, y1 in template.wells:
        drawing.paint("nwell", y0, size - band, y1, size)

    # Join each supply's pieces across the right arm, as a pad cell does across its width
    for pin, (x0, x1) in CORNER_JOINS.items():
        ring.join_pieces(drawing, template, pin, x0, x1)
    ring.join_split_supplies(drawing, template, CORNER_SPLIT)
    site = template.macros[CORNER_CELL].site
    return drawing, {"class": "PAD SPACER", "width": size, "height": template.corner[1], "site": site}
