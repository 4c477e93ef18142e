"""Ground pad cells."""

import dataclasses

from . import ring
from .devices import CONTACT_IN_DIFF, M1_END, ring as guard_ring, stack, tap, via1
from .magic import Drawing

PORTS = ["iovdd", "iovss", "vdd", "vss"]

# Diode stripes between tap stripes in a tap ring, the ring on the diode's other terminal
STRIPES = dict(count=6, width=1.5, length=20.0, tap=0.8, gap=1.0)
RING = 0.6
# Gaps from a p+ array's NWell to its outer p+ ring, and from an n+ array's ring to its outer NWell ring
OUTER_GAP = {"p": 1.2, "n": 2.0}
# Lower left corners of the arrays' tap rings: under the iovdd rails and under the lowest iovss rail
UNDER_IOVDD = (26.9, 80.9)
UNDER_IOVSS = (26.9, 10.0)
# Where the iovdd and iovss rails' Metal3 lies over the front end, as (y0, y1) spans for Via2
IOVDD_VIAS = ((66.5, 91.0), (94.0, 118.5))
IOVSS_VIAS = ((7.5, 32.0), (35.0, 59.5))
VSS_VIAS = (140.5, 157.5)
# Straps from the pad to the iovss rails, each narrower than the 30 um above which a metal needs slits (Slt.c)
STRAPS = ((5.0, 25.0), (30.0, 50.0), (55.0, 75.0))

DIODE = {"p": "pdiode", "n": "ndiode"}
DIODE_CONTACT = {"p": "pdic", "n": "ndic"}
TAP_KIND = {"p": "p", "n": "n"}


@dataclasses.dataclass
class Array:
    ring: tuple  # outer box of the tap ring
    stripes: list  # Metal1 over each diode stripe
    span: tuple  # x0, x1 from the first stripe to the last
    outer: tuple  # outer box of the guard ring of the other type


def array(drawing, kind, x0, y0, count=STRIPES["count"], width=STRIPES["width"], length=STRIPES["length"],
          tap_width=STRIPES["tap"], gap=STRIPES["gap"]):
    """Diode stripes of one kind with tap stripes between them, in a tap ring, and the guard ring outside.

    kind "p": p+ stripes in an NWell whose taps and ring are the cathode. kind "n": n+ stripes in the
    substrate whose taps and ring are the anode.
    """
    inner = RING + gap
    ring_x1 = x0 + 2 * inner + count * width + (count - 1) * (2 * gap + tap_width)
    ring_y1 = y0 + 2 * inner + length
    box = (x0, y0, ring_x1, ring_y1)

    # Tap ring and stripes, tap stripes running into the ring
    guard_ring(drawing, TAP_KIND[kind], *box, width=RING)
    stripes = []
    x = x0 + inner
    for index in range(count):
        drawing.paint(DIODE[kind], x, y0 + inner, x + width, ring_y1 - inner)
        drawing.paint(DIODE_CONTACT[kind], x + CONTACT_IN_DIFF, y0 + inner + CONTACT_IN_DIFF,
                      x + width - CONTACT_IN_DIFF, ring_y1 - inner - CONTACT_IN_DIFF)
        metal = (x + CONTACT_IN_DIFF - M1_END, y0 + inner + CONTACT_IN_DIFF - M1_END,
                 x + width - CONTACT_IN_DIFF + M1_END, ring_y1 - inner - CONTACT_IN_DIFF + M1_END)
        drawing.paint("metal1", *metal)
        stripes.append(metal)
        x += width
        if index < count - 1:
            tap(drawing, TAP_KIND[kind], x + gap, y0 + RING - 0.1, x + gap + tap_width, ring_y1 - RING + 0.1)
            x += 2 * gap + tap_width
    span = (x0 + inner, x)

    # NWell under a p+ array, and the guard ring of the other type outside it
    if kind == "p":
        well = grown(box, RING)
        drawing.paint("nwell", *well)
        outer = grown(well, OUTER_GAP["p"] + RING)
        guard_ring(drawing, "n", *outer, width=RING)
    else:
        outer = grown(box, OUTER_GAP["n"] + RING)
        guard_ring(drawing, "p", *outer, width=RING)
        for band in ring_bands(outer, RING):
            drawing.paint("nwell", *grown(band, RING))
    return Array(box, stripes, span, outer)


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def ring_bands(box, width):
    x0, y0, x1, y1 = box
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


def side(box, which, y0, y1):
    """Metal1 over one vertical side of a ring of width RING, between y0 and y1."""
    x0 = box[0] if which == "left" else box[2] - RING
    return (x0 + 0.05, y0, x0 + RING - 0.05, y1)


def stripes_to_metal2(drawing, found, y0, y1):
    """Via1 on every diode stripe under one Metal2 bus over the array's span."""
    drawing.paint("metal2", found.span[0], y0, found.span[1], y1)
    for x0, sy0, x1, sy1 in found.stripes:
        via1(drawing, x0, sy0 + 0.3, x1, sy1 - 0.3)


def via2_rows(drawing, x0, x1, spans):
    for y0, y1 in spans:
        drawing.paint("via2", x0 + 0.5, y0, x1 - 0.5, y1)


def riser(drawing, x0, x1, y0, y1, vias):
    """A Metal2 riser from a ring's side, with Via1 on the side and Via2 under a rail span."""
    drawing.paint("metal2", x0, min(y0, vias[0]), x1, max(y1, vias[1]))
    drawing.paint("via1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    drawing.paint("via2", x0 + 0.06, vias[0], x1 - 0.06, vias[1])


def ground_iovss(template):
    drawing = Drawing("ucp_ground_iovss", "ucp/draw/grounds.py")
    dfpad = ring.frame(drawing, template, "iovss", "inout", use="ground")

    # Join the pad to the iovss rails on every layer from Metal3 up
    drawing.comment("pad to the iovss rails")
    for layer in template.pad_layers[1:]:
        bottom = min(y0 for name, y0, _ in template.rails["iovss"] if name == layer)
        for x0, x1 in STRAPS:
            drawing.paint(layer, x0, 0.0, x1, bottom + 0.5)

    drawing.comment("p+ diode from iovss to iovdd")
    found = array(drawing, "p", *UNDER_IOVDD)
    stripes_to_metal2(drawing, found, 0.0, found.ring[3] - RING - 0.2)
    via2_rows(drawing, *found.span, IOVSS_VIAS)
    drawing.comment("outer ring to the anode bus")
    via1(drawing, found.span[0], found.outer[1] + 0.05, found.span[1], found.outer[1] + RING - 0.05)

    drawing.comment("NWell ring to the iovdd rails")
    for y0, y1 in IOVDD_VIAS:
        low, high = max(y0, found.ring[1] + 0.5), min(y1, found.ring[3] - 0.5)
        if high - low >= 2.0:
            for which in ("left", "right"):
                x0, _, x1, _ = side(found.ring, which, low, high)
                stack(drawing, x0, low, x1, high)
    return drawing, {"class": "PAD POWER", "dfpad": dfpad, "ports": PORTS, "width": template.pitch}


def ground_vss(template):
    drawing = Drawing("ucp_ground_vss", "ucp/draw/grounds.py")
    dfpad = ring.frame(drawing, template, "vss", "inout", use="ground")

    drawing.comment("n+ diode from iovss to vss")
    lower = array(drawing, "n", *UNDER_IOVSS)
    drawing.comment("p+ diode from vss to iovdd")
    upper = array(drawing, "p", *UNDER_IOVDD)

    # Bus of vss on Metal2 from the pad over both arrays to the vss rail
    drawing.comment("vss bus from the pad to the vss rail")
    stripes_to_metal2(drawing, lower, 0.0, VSS_VIAS[1] + 0.5)
    stripes_to_metal2(drawing, upper, 0.0, VSS_VIAS[1] + 0.5)
    drawing.paint("via2", lower.span[0] + 0.5, VSS_VIAS[0], lower.span[1] - 0.5, VSS_VIAS[1])

    drawing.comment("anode ring of the n+ diode to the iovss rail above it")
    x0, _, x1, _ = side(lower.ring, "right", 0, 1)
    stack(drawing, x0, lower.ring[1] + 0.5, x1, min(lower.ring[3] - 0.5, IOVSS_VIAS[0][1]))

    drawing.comment("NWell ring around the n+ diode to the iovdd rails")
    x0, _, x1, _ = side(lower.outer, "left", 0, 1)
    riser(drawing, x0, x1, lower.outer[1] + 0.5, lower.outer[3] - 0.5, (IOVDD_VIAS[0][0], upper.outer[1] - 1.0))

    drawing.comment("NWell ring of the p+ diode to the iovdd rails")
    for y0, y1 in IOVDD_VIAS:
        low, high = max(y0, upper.ring[1] + 0.5), min(y1, upper.ring[3] - 0.5)
        if high - low >= 2.0:
            x0, _, x1, _ = side(upper.ring, "left", low, high)
            stack(drawing, x0, low, x1, high)

    drawing.comment("outer ring of the p+ diode to the iovss rail below it")
    x0, _, x1, _ = side(upper.outer, "right", 0, 1)
    riser(drawing, x0, x1, upper.outer[1] + 0.5, upper.outer[3] - 0.5, IOVSS_VIAS[1])
    return drawing, {"class": "PAD POWER", "dfpad": dfpad, "ports": PORTS, "width": template.pitch}
