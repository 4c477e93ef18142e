"""Rails, edge band and bond pad shared by every cell."""

from ..kit import LAYER_ORDER
from .magic import VIA_ABOVE

# The band along the left and right edges that every cell draws alike
EDGE_BAND = 2.0
# How far via arrays stay inside the metals they join
VIA_INSET = 0.5
# Rail vias stand in rows one cut wide, every 2 um as in the kit's rails, rather than in a full array; a row is
# one cut and its border wide, and TopVia2, whose cuts are 0.9 um, keeps its full array
VIA_ROW = {"via1": 0.29, "via2": 0.29, "via3": 0.29, "via4": 0.29, "via5": 0.62}
VIA_PITCH = 2.0
# Least TopMetal widths of the kit's deck (TM1.a, TM2.a)
TOP_WIDTH = {"TopMetal1": 1.64, "TopMetal2": 2.0}
USE = {"iovdd": "power", "vdd": "power", "iovss": "ground", "vss": "ground"}

# Dimensions of the bond pad
PAD_EXIT = 7.0
PASSIV_INSET = 2.8
EXIT_VIA_INSET = 1.5


def rails(drawing, template, width):
    """Paint and label every rail across a cell of this width, and stack each supply's layers."""
    drawing.comment("rails")
    left, right = 0.0, width
    for pin, pieces in template.rails.items():
        for layer, y0, y1 in pieces:
            x0, x1 = left, right
            # Widen a top rail past a narrow cell, as the kit's narrow filler does
            if width < TOP_WIDTH.get(layer, 0):
                spare = (TOP_WIDTH[layer] - width) / 2
                x0, x1 = left - round(spare / 0.005 + 0.5) * 0.005, right + round(spare / 0.005 + 0.5) * 0.005
            drawing.paint(layer, x0, y0, x1, y1)

            # Label both ends within the edge band, where no via splits the rail, so that the
            # port shapes that Magic writes are the same on both sides
            band = min(EDGE_BAND, width / 2)
            drawing.label(pin, layer, left, y0, left + band, y1, direction="inout", use=USE[pin], pin=(left, y0, right, y1))
            drawing.label(pin, layer, right - band, y0, right, y1, direction="inout", use=USE[pin], pin=())

    # Draw the NWell bands along both edges
    if width <= 2 * EDGE_BAND:
        wells(drawing, template, left, right)
    else:
        wells(drawing, template, left, left + EDGE_BAND)
        wells(drawing, template, right - EDGE_BAND, right)

    # Stack the layers of each supply where pieces overlap
    x0, x1 = EDGE_BAND + VIA_INSET, width - EDGE_BAND - VIA_INSET
    if x1 - x0 < 1.0:
        return
    drawing.comment("rail vias")
    for pin, pieces in template.rails.items():
        for lower, l0, l1 in pieces:
            for upper, u0, u1 in pieces:
                if LAYER_ORDER.index(upper) != LAYER_ORDER.index(lower) + 1:
                    continue
                y0, y1 = max(l0, u0) + VIA_INSET, min(l1, u1) - VIA_INSET
                if y1 - y0 >= 1.0:
                    via_rows(drawing, VIA_ABOVE[lower], x0, y0, x1, y1)


def via_rows(drawing, via, x0, y0, x1, y1, across_x=True):
    """Rows of cuts one cut wide, VIA_PITCH apart, that join two rail layers over a box.

    across_x: each row crosses a rail that runs along x; otherwise the rail runs along y.
    """
    if via not in VIA_ROW:
        drawing.paint(via, x0, y0, x1, y1)
        return
    width = VIA_ROW[via]
    start, stop = (x0, x1) if across_x else (y0, y1)
    count = int((stop - start - width) // VIA_PITCH) + 1
    if count < 1:
        return
    steps = [start + number * VIA_PITCH for number in range(count)]
    if across_x:
        boxes = [(step, y0, step + width, y1) for step in steps]
    else:
        boxes = [(x0, step, x1, step + width) for step in steps]
    drawing.paint_each(via, boxes)


def wells(drawing, template, x0, x1):
    """The kit fillers' NWell bands from x0 to x1.

    Every cell draws them in its edge bands, and a filler across its width, so that a filler
    between two kit cells bridges their NWell overhangs as the kit's own fillers do.
    """
    drawing.comment("NWell bands")
    for y0, y1 in template.wells:
        drawing.paint("nwell", x0, y0, x1, y1)


def join_pieces(drawing, template, pin, x0, x1):
    """Join a supply's separate Metal3 rails with a Metal2 strip beneath them."""
    pieces = sorted((y0, y1) for layer, y0, y1 in template.rails[pin] if layer == "Metal3")
    if len(pieces) < 2:
        return
    drawing.comment(f"{pin} rails joined on Metal2")
    drawing.paint("Metal2", x0, pieces[0][0], x1, pieces[-1][1])
    for y0, y1 in pieces:
        drawing.paint("via2", x0 + 0.2, y0 + 0.3, x1 - 0.2, y1 - 0.3)


def join_split_supplies(drawing, template, spans):
    """Join a supply whose pieces on adjacent layers never overlap, with a short tab and a via.

    The kit's vdd and vss rails change places between Metal3 and Metal4, so each has a
    Metal3 piece that meets nothing above it. A tab of the upper layer reaches into the gap
    between the two Metal4 rails, over the end of the Metal3 piece.
    """
    gap = 0.6
    drawing.comment("joins of the split core supplies")
    for pin, (x0, x1) in spans.items():
        pieces = template.rails[pin]
        for lower, l0, l1 in pieces:
            upper_name = LAYER_ORDER[LAYER_ORDER.index(lower) + 1]
            uppers = [(u0, u1) for layer, u0, u1 in pieces if layer == upper_name]
            if any(min(l1, u1) > max(l0, u0) for u0, u1 in uppers):
                continue
            others = [(o0, o1) for other, opieces in template.rails.items() if other != pin
                      for layer, o0, o1 in opieces if layer == upper_name]
            for u0, u1 in uppers:
                # Tab from the upper piece towards the lower piece, stopping short of any other rail
                if u1 <= l0:
                    blocked = min([o0 for o0, _ in others if o0 >= u1] + [l1])
                    top = blocked - gap
                    if top - l0 < 1.2:
                        continue
                    drawing.paint(upper_name, x0, u1 - 0.5, x1, top)
                    drawing.paint(VIA_ABOVE[lower], x0 + 0.2, l0 + 0.2, x1 - 0.2, top - 0.2)
                elif u0 >= l1:
                    blocked = max([o1 for _, o1 in others if o1 <= u0] + [l0])
                    bottom = blocked + gap
                    if l1 - bottom < 1.2:
                        continue
                    drawing.paint(upper_name, x0, bottom, x1, u0 + 0.5)
                    drawing.paint(VIA_ABOVE[lower], x0 + 0.2, bottom + 0.2, x1 - 0.2, l1 - 0.2)


def bond_pad(drawing, template, net, direction, use="signal"):
    """The bond pad hanging below the cell, with its exit strip up to y = 0.

    dfpad stops PAD_EXIT short of the cell so that every plate leaves it at full width
    (Pad.fR), and every via sits in that exit strip, outside dfpad (Pad.kR, Pad.gR).
    """
    x0, y0 = template.bondpad_offset
    x1, y1 = x0 + template.bondpad[0], y0 + template.bondpad[1]
    drawing.comment("bond pad plates")
    for layer in ["Metal1"] + template.pad_layers:
        drawing.paint(layer, x0, y0, x1, y1)
        drawing.label(net, layer, x0, y0, x1, y1, direction=direction, use=use)

    drawing.comment("vias in the exit strip")
    strip = (x0 + EXIT_VIA_INSET, y1 - PAD_EXIT + EXIT_VIA_INSET, x1 - EXIT_VIA_INSET, y1 - EXIT_VIA_INSET)
    layers = ["Metal1"] + template.pad_layers
    for lower, upper in zip(layers, layers[1:]):
        drawing.paint(VIA_ABOVE[lower], *strip)

    drawing.comment("passivation opening")
    drawing.paint("glass", x0 + PASSIV_INSET, y0 + PASSIV_INSET, x1 - PASSIV_INSET, y1 - PAD_EXIT - PASSIV_INSET)
    return (x0, y0, x1, y1 - PAD_EXIT)


def frame(drawing, template, net, direction, use="signal"):
    """The rails of an 80 um cell, their joins and the bond pad on net: the dfpad box."""
    rails(drawing, template, template.pitch)
    join_pieces(drawing, template, "iovss", 3.0, 6.0)
    join_pieces(drawing, template, "iovdd", 74.0, 77.0)
    join_split_supplies(drawing, template, {"vdd": (3.0, 6.0), "vss": (74.0, 77.0)})
    return bond_pad(drawing, template, net, direction, use)
