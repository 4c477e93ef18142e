"""Transistors, taps, rings and resistors painted in Magic types."""

import dataclasses

# Magic types per device flavour
DIFF = {"hvn": "hvndiff", "hvp": "hvpdiff", "n": "ndiff", "p": "pdiff"}
DIFF_CONTACT = {"hvn": "hvndc", "hvp": "hvpdc", "n": "ndc", "p": "pdc"}
TAP = {"hvn": "hvptap", "hvp": "hvntap", "n": "ptap", "p": "ntap"}
TAP_CONTACT = {"hvn": "hvptapc", "hvp": "hvntapc", "n": "ptapc", "p": "ntapc"}

# Kit rules used here (Cnt.a, Cnt.c, Cnt.f, Gat.c, M1.c1, V1.c1)
CONTACT = 0.16
CONTACT_IN_DIFF = 0.07
CONTACT_TO_GATE = 0.11
ENDCAP = 0.18
M1_END = 0.05
VIA_END = 0.06


@dataclasses.dataclass
class Mos:
    columns: list  # (x0, x1) of each source or drain, left to right
    gates: list  # (x0, x1) of each finger
    y0: float
    y1: float
    bar: tuple  # Metal1 over the contacted gate bar (x0, y0, x1, y1)


def snap(value):
    return round(value / 0.005) * 0.005


def mos(drawing, kind, x, y, w, l, fingers, sd=0.8, bar="top", bar_gap=0.4, bar_height=0.5):
    """A multi-finger transistor with vertical gates joined by a contacted poly bar above or below.

    Each source and drain column carries contacts over the width and a Metal1 strip.
    """
    length = fingers * l + (fingers + 1) * sd
    drawing.paint(DIFF[kind], x, y, x + length, y + w)
    columns, gates = [], []
    for i in range(fingers + 1):
        left = snap(x + i * (sd + l))
        columns.append((left, left + sd))
        inner = (left + (CONTACT_TO_GATE if i > 0 else CONTACT_IN_DIFF), left + sd - (CONTACT_TO_GATE if i < fingers else CONTACT_IN_DIFF))
        drawing.paint(DIFF_CONTACT[kind], inner[0], y + CONTACT_IN_DIFF, inner[1], y + w - CONTACT_IN_DIFF)
        drawing.paint("metal1", inner[0], y + CONTACT_IN_DIFF - M1_END, inner[1], y + w - CONTACT_IN_DIFF + M1_END)

    # Gates and their bar
    if bar == "top":
        by0, by1 = y + w + bar_gap, y + w + bar_gap + bar_height
        gy0, gy1 = y - ENDCAP, by1
    else:
        by0, by1 = y - bar_gap - bar_height, y - bar_gap
        gy0, gy1 = by0, y + w + ENDCAP
    for i in range(fingers):
        left = snap(x + sd + i * (sd + l))
        gates.append((left, left + l))
        drawing.paint("poly", left, gy0, left + l, gy1)
    bx0, bx1 = min(gates[0][0], gates[0][1] - 0.6), gates[-1][1]
    drawing.paint("poly", bx0, by0, bx1, by1)
    drawing.paint("pc", bx0 + 0.17, by0 + 0.17, bx1 - 0.17, by1 - 0.17)
    drawing.paint("metal1", bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12)
    return Mos(columns, gates, y, y + w, (bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12))


def split_mos(drawing, kind, x, y, w, l, sides, sd=0.8, bar_gap=0.4):
    """A transistor of several gates, each with a contacted poly pad of its own above or below.

    sides: "top" or "bottom" for each gate, left to right. The Mos's bar is the first gate's pad, and
    its pads holds every gate's Metal1 pad.
    """
    fingers = len(sides)
    length = fingers * l + (fingers + 1) * sd
    drawing.paint(DIFF[kind], x, y, x + length, y + w)
    columns, gates, pads = [], [], []
    for i in range(fingers + 1):
        left = snap(x + i * (sd + l))
        columns.append((left, left + sd))
        inner = (left + (CONTACT_TO_GATE if i > 0 else CONTACT_IN_DIFF), left + sd - (CONTACT_TO_GATE if i < fingers else CONTACT_IN_DIFF))
        drawing.paint(DIFF_CONTACT[kind], inner[0], y + CONTACT_IN_DIFF, inner[1], y + w - CONTACT_IN_DIFF)
        drawing.paint("metal1", inner[0], y + CONTACT_IN_DIFF - M1_END, inner[1], y + w - CONTACT_IN_DIFF + M1_END)
    for i, side in enumerate(sides):
        left = snap(x + sd + i * (sd + l))
        gates.append((left, left + l))

        # Widen the pad past a short gate so that it holds a contact
        pad0, pad1 = left + l / 2 - max(l, 0.5) / 2, left + l / 2 + max(l, 0.5) / 2
        if side == "top":
            by0, by1 = y + w + bar_gap, y + w + bar_gap + 0.5
            drawing.paint("poly", left, y - ENDCAP, left + l, by1)
        else:
            by0, by1 = y - bar_gap - 0.5, y - bar_gap
            drawing.paint("poly", left, by0, left + l, y + w + ENDCAP)
        drawing.paint("poly", snap(pad0), by0, snap(pad1), by1)
        drawing.paint("pc", snap(pad0) + 0.17, by0 + 0.17, snap(pad1) - 0.17, by1 - 0.17)
        metal = (snap(pad0) + 0.12, by0 + 0.12, snap(pad1) - 0.12, by1 - 0.12)
        drawing.paint("metal1", *metal)
        pads.append(metal)
    device = Mos(columns, gates, y, y + w, pads[0])
    device.pads = pads
    return device


def column_metal(device, index):
    """Metal1 strip of one source or drain column: (x0, y0, x1, y1)."""
    x0, x1 = device.columns[index]
    last = len(device.columns) - 1
    left = x0 + (CONTACT_TO_GATE if index > 0 else CONTACT_IN_DIFF)
    right = x1 - (CONTACT_TO_GATE if index < last else CONTACT_IN_DIFF)
    return (left, device.y0 + CONTACT_IN_DIFF - M1_END, right, device.y1 - CONTACT_IN_DIFF + M1_END)


def via1(drawing, x0, y0, x1, y1):
    """Via1 inside a Metal1 and Metal2 overlap, with Metal2 drawn over it."""
    drawing.paint("metal2", x0, y0, x1, y1)
    drawing.paint("via1", x0 + VIA_END, y0 + VIA_END, x1 - VIA_END, y1 - VIA_END)


def via2(drawing, x0, y0, x1, y1):
    drawing.paint("metal2", x0, y0, x1, y1)
    drawing.paint("via2", x0 + VIA_END, y0 + VIA_END, x1 - VIA_END, y1 - VIA_END)


def tap(drawing, kind, x0, y0, x1, y1):
    """A contacted tap strip with Metal1 over it."""
    drawing.paint(TAP[kind], x0, y0, x1, y1)
    drawing.paint(TAP_CONTACT[kind], x0 + CONTACT_IN_DIFF, y0 + CONTACT_IN_DIFF, x1 - CONTACT_IN_DIFF, y1 - CONTACT_IN_DIFF)
    drawing.paint("metal1", x0 + CONTACT_IN_DIFF - M1_END, y0 + CONTACT_IN_DIFF - M1_END,
                  x1 - CONTACT_IN_DIFF + M1_END, y1 - CONTACT_IN_DIFF + M1_END)


def ring(drawing, kind, x0, y0, x1, y1, width=0.6):
    """A guard ring of contacted taps whose outer edge is the given box."""
    tap(drawing, kind, x0, y0, x1, y0 + width)
    tap(drawing, kind, x0, y1 - width, x1, y1)
    tap(drawing, kind, x0, y0 + width, x0 + width, y1 - width)
    tap(drawing, kind, x1 - width, y0 + width, x1, y1 - width)

    # Close the Metal1 frame at the corners
    edge = CONTACT_IN_DIFF - M1_END
    drawing.paint("metal1", x0 + edge, y0 + edge, x0 + width - edge, y1 - edge)
    drawing.paint("metal1", x1 - width + edge, y0 + edge, x1 - edge, y1 - edge)


def rppd(drawing, x, y, w, l, head=1.0):
    """A p+ poly resistor along x: (left terminal box, right terminal box) on Metal1.

    Each head holds one column of contacts exactly 0.2 um from the body (Rppd.c).
    """
    drawing.paint("poly", x, y, x + head, y + w)
    drawing.paint("poly", x + head + l, y, x + 2 * head + l, y + w)
    drawing.paint("rppd", x + head, y, x + head + l, y + w)
    left = x + head - 0.2 - CONTACT
    right = x + head + l + 0.2
    drawing.paint("pc", left, y + 0.2, left + CONTACT, y + w - 0.2)
    drawing.paint("pc", right, y + 0.2, right + CONTACT, y + w - 0.2)
    terminals = [(left - 0.3, y + 0.15, left + CONTACT + 0.05, y + w - 0.15),
                 (right - 0.05, y + 0.15, right + CONTACT + 0.3, y + w - 0.15)]
    for box in terminals:
        drawing.paint("metal1", *box)
    return terminals


def stack(drawing, x0, y0, x1, y1):
    """Metal1 to Metal3 over a box: Metal2 on it, Via1 in one half and Via2 in the other."""
    drawing.paint("metal2", x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        middle = snap((x0 + x1) / 2)
        drawing.paint("via1", x0 + VIA_END, y0 + VIA_END, middle - 0.1, y1 - VIA_END)
        drawing.paint("via2", middle + 0.1, y0 + VIA_END, x1 - VIA_END, y1 - VIA_END)
    else:
        middle = snap((y0 + y1) / 2)
        drawing.paint("via1", x0 + VIA_END, y0 + VIA_END, x1 - VIA_END, middle - 0.1)
        drawing.paint("via2", x0 + VIA_END, middle + 0.1, x1 - VIA_END, y1 - VIA_END)


def rhigh_serpentine(drawing, x, y0, y1, segments, pitch=0.9, width=0.5, head=0.5, rightward=True):
    """Straight rhigh segments joined head to head by Metal1: (first head, last head) Metal1 boxes.

    Segment k runs from y0 to y1 between poly heads; the first starts at y0, and each next
    one is stepped by pitch to the right (or left) and entered at the end where the last left.
    Each head holds one contact exactly 0.2 um from the body, as Rhi.d asks.
    """
    step = pitch if rightward else -pitch
    heads = []
    for k in range(segments):
        left = snap(x + k * step)
        drawing.paint("poly", left, y0, left + width, y0 + head)
        drawing.paint("poly", left, y1 - head, left + width, y1)
        drawing.paint("rhigh", left, y0 + head, left + width, y1 - head)
        drawing.rhigh.append((left, y0 + head, left + width, y1 - head))
        low = y0 + head - 0.2 - CONTACT
        high = y1 - head + 0.2
        drawing.paint("pc", left + 0.17, low, left + 0.33, low + CONTACT)
        drawing.paint("pc", left + 0.17, high, left + 0.33, high + CONTACT)
        heads.append(((left + 0.1, low - 0.24, left + 0.4, low + CONTACT + 0.05),
                      (left + 0.1, high - 0.05, left + 0.4, high + CONTACT + 0.24)))

    # Join the segments alternately at the far and near ends
    for k in range(segments - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        drawing.paint("metal1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    first = heads[0][0]
    last = heads[-1][1 if (segments - 1) % 2 == 0 else 0]
    for box in (first, last):
        drawing.paint("metal1", *box)
    return first, last


def mim(drawing, x0, y0, x1, y1):
    """A cap_cmim: Metal5 plate around the MIM, Vmim contacts, and TopMetal1 over it."""
    drawing.paint("metal5", x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
    drawing.paint("mimcap", x0, y0, x1, y1)
    drawing.paint("mimcc", x0 + 0.6, y0 + 0.6, x1 - 0.6, y1 - 0.6)
    drawing.paint("metal6", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
