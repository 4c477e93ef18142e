"""Input pad cells."""

from . import ring
from .devices import column_metal, mim, mos, rhigh_serpentine, ring as guard_ring, rppd, snap, stack, tap, via1
from .magic import Drawing

PORTS = ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"]

# Primary clamps: fingers of 10 um, L at the 3.3 V rating
CLAMP_W, CLAMP_FINGERS, CLAMP_SD = 10.0, 16, 1.0
CLAMP_L = {"hvn": 0.6, "hvp": 0.5}
NMOS_CLAMP = (10.0, 14.0)
PMOS_CLAMP = (44.0, 74.0)
PAD_LINE = (40.0, 41.5)

# Secondary protection and receiver rows
ROW1, ROW2_N, ROW2_P = 115.5, 141.0, 161.5
LEFT = 46.0

# Level-down latch: the side that core pulls down, and the side that inb pulls down, which is p2c
LATCH_Y = dict(x=LEFT + 3.0, nw=1.6, pw=1.25, pfingers=1)
LATCH_P2C = dict(x=LEFT + 9.0, nw=4.0, pw=2.4, pfingers=2)
LATCH_BAR_N = ROW2_N + LATCH_Y["nw"] + 0.4
LATCH_BAR_P = ROW2_N + LATCH_P2C["nw"] + 0.4
# From an NMOS drain's Metal1 to the origin of an lv PMOS whose first drain column lies over it
DRAIN_OFFSET = 0.11 + 0.8 + 0.13


def clamp(drawing, kind, x, y, gate_to_ring, fingers=CLAMP_FINGERS, width=CLAMP_W):
    """A primary clamp in its guard ring: sources to the rail above, drains down to the pad."""
    l = CLAMP_L[kind]
    device = mos(drawing, kind, x, y, width, l, fingers, sd=CLAMP_SD, bar="top", bar_height=0.8)
    length = device.columns[-1][1] - x
    outer = (x - 2.0, y - 2.0, x + length + 2.0, y + width + 2.5)
    guard_ring(drawing, kind, *outer)

    # Sources up to the rail, drains down to the pad
    for index in range(len(device.columns)):
        x0, y0, x1, y1 = column_metal(device, index)
        if index % 2 == 0:
            stack(drawing, x0, y0 + 0.5, x1, y1 - 0.5)
        else:
            via1(drawing, x0, y0 + 0.5, x1, y1 - 0.5)
            drawing.paint("metal2", x0, -0.5, x1, y1 - 0.5)

    # Ring to the rail along its top side
    stack(drawing, outer[0] + 1.0, outer[3] - 0.55, outer[2] - 1.0, outer[3] - 0.05)

    # Gate bar to the ring, for a grounded gate
    bar = device.bar
    if gate_to_ring:
        drawing.paint("metal1", bar[0], bar[1], bar[2], outer[3] - 0.3)
    if kind == "hvp":
        drawing.paint("nwell", outer[0] - 1.0, outer[1] - 1.0, outer[2] + 1.0, outer[3] + 1.0)
    return device, outer


def to_tap(drawing, device, columns, tap_y, above):
    """Join source columns to a tap strip with Metal1."""
    for index in columns:
        x0, y0, x1, y1 = column_metal(device, index)
        if above:
            drawing.paint("metal1", x0, y1 - 0.1, x1, tap_y + 0.1)
        else:
            drawing.paint("metal1", x0, tap_y - 0.1, x1, y0 + 0.1)


def drains_joined(drawing, devices_and_columns, x0, x1, y0, y1):
    """A Metal2 strip over the given drains, with a Via1 on each."""
    drawing.paint("metal2", x0, y0, x1, y1)
    for device, index in devices_and_columns:
        cx0, cy0, cx1, cy1 = column_metal(device, index)
        via1(drawing, max(cx0, x0), cy0 + 0.1, min(cx1, x1), cy1 - 0.1)


def input_strip(drawing, lower, upper):
    """Metal1 from the lower device's gate bar to the upper one's."""
    x0 = max(lower.bar[0], upper.bar[0])
    drawing.paint("metal1", x0, lower.bar[1], x0 + 0.36, upper.bar[3])
    return x0


def receiver(drawing, template, pad_top):
    """Secondary protection, the input inverter on iovdd and the level-down latch on vdd that drives p2c."""
    drawing.comment("secondary resistor")
    y_res = pad_top - 1.0
    left, right = rppd(drawing, PAD_LINE[0], y_res, 1.0, 2.0, head=1.0)
    via1(drawing, *left)
    core_x = (LEFT + 1.4, LEFT + 2.1)
    drawing.paint("metal2", right[0], y_res + 0.15, core_x[1], y_res + 0.85)
    via1(drawing, right[0], y_res + 0.15, right[2], y_res + 0.85)

    # Row 1 on iovdd and iovss: secondary clamps and the input inverter
    ntap1, p1, n1, ptap1 = ROW1, ROW1 + 2.0, ROW1 + 7.4, ROW1 + 10.8
    drawing.comment("row 1 taps and well")
    tap(drawing, "hvp", LEFT - 1.5, ntap1, LEFT + 14.0, ntap1 + 0.6)
    tap(drawing, "hvn", LEFT - 1.5, ptap1, LEFT + 14.0, ptap1 + 0.6)
    drawing.paint("nwell", LEFT - 2.5, ntap1 - 1.0, LEFT + 15.0, p1 + 3.0 + 1.2)
    stack(drawing, LEFT - 1.45, ntap1 + 0.02, LEFT - 0.2, ntap1 + 0.58)
    stack(drawing, LEFT - 1.45, ptap1 + 0.02, LEFT - 0.2, ptap1 + 0.58)

    drawing.comment("secondary clamps")
    mn2 = mos(drawing, "hvn", LEFT, n1, 2.0, 0.6, 2, bar="top")
    mp2 = mos(drawing, "hvp", LEFT, p1, 2.0, 0.5, 2, bar="bottom")
    to_tap(drawing, mn2, (0, 2), ptap1, above=True)
    to_tap(drawing, mp2, (0, 2), ntap1 + 0.6, above=False)
    drawing.paint("metal1", column_metal(mn2, 0)[0], mn2.bar[1], column_metal(mn2, 2)[2], ptap1 + 0.3)
    drawing.paint("metal1", column_metal(mp2, 0)[0], ntap1 + 0.3, column_metal(mp2, 2)[2], mp2.bar[3])

    # Carry core on past the clamps to the latch in row 2
    drains_joined(drawing, [(mn2, 1), (mp2, 1)], *core_x, y_res + 0.15, LATCH_BAR_N + 0.5)

    drawing.comment("input inverter on iovdd")
    x3 = LEFT + 6.0
    mn3 = mos(drawing, "hvn", x3, n1, 2.0, 0.6, 2, bar="bottom")
    mp3 = mos(drawing, "hvp", x3, p1, 3.0, 0.5, 4, bar="top")
    to_tap(drawing, mn3, (0, 2), ptap1, above=True)
    to_tap(drawing, mp3, (0, 2, 4), ntap1 + 0.6, above=False)
    strip = input_strip(drawing, mp3, mn3)
    drawing.paint("metal2", core_x[0], p1 + 3.9, strip + 0.36, p1 + 4.5)
    via1(drawing, strip, p1 + 3.9, strip + 0.36, p1 + 4.5)
    inb = (x3 + 1.55, x3 + 2.1)
    drains_joined(drawing, [(mn3, 1), (mp3, 1)], *inb, p1, LATCH_BAR_P + 0.5)
    far = column_metal(mp3, 3)
    drawing.paint("metal2", inb[0], p1 + 2.1, far[2], p1 + 2.6)
    via1(drawing, far[0], p1 + 2.1, far[2], p1 + 2.6)

    # Row 2 on vdd and vss, bodies in the iovss substrate
    drawing.comment("row 2 taps and well")
    ptap2, ntap2 = ROW2_N - 4.0, ROW2_P + 5.5
    tap(drawing, "n", LEFT - 1.5, ptap2, LEFT + 23.5, ptap2 + 0.6)
    rail_top = max(y1 for layer, _, y1 in template.rails["iovss"] if layer == "Metal3" and y1 <= ptap2)
    drawing.paint("metal2", LEFT - 1.45, rail_top - 1.5, LEFT - 0.2, ptap2 + 0.58)
    via1(drawing, LEFT - 1.45, ptap2 + 0.02, LEFT - 0.2, ptap2 + 0.58)
    drawing.paint("via2", LEFT - 1.39, rail_top - 1.44, LEFT - 0.26, rail_top - 0.56)
    tap(drawing, "p", LEFT - 1.5, ntap2, LEFT + 23.5, ntap2 + 0.6)
    drawing.paint("nwell", LEFT - 2.5, ROW2_P - 1.5, LEFT + 24.5, ntap2 + 1.2)
    stack(drawing, LEFT - 1.45, ntap2 + 0.02, LEFT + 0.6, ntap2 + 0.58)

    # Level-down latch: hv pull-downs on both sides of the input inverter, lv cross-coupled loads
    drawing.comment("latch side y, pulled down by core")
    side_y = latch_side(drawing, LATCH_Y, ntap2)
    drawing.comment("latch side p2c, pulled down by inb")
    side_p2c = latch_side(drawing, LATCH_P2C, ntap2, top=180.0)

    drawing.comment("core and inb to the pull-down gates")
    to_bar(drawing, core_x, side_y["nmos"].bar)
    to_bar(drawing, inb, side_p2c["nmos"].bar)

    # Gate the p2c side's load from y, level with the bars, and the y side's load from p2c, below them
    drawing.comment("cross-coupled loads")
    y_line, p2c_line = side_y["drain"], side_p2c["drain"]
    load_y, load_p2c = side_y["pmos"].bar, side_p2c["pmos"].bar
    via_pad(drawing, y_line, load_p2c)
    drawing.paint("metal1", y_line[0], load_p2c[1], load_p2c[0], load_p2c[3])
    below = load_y[1] - 2.5
    drawing.paint("metal1", load_y[0], below, p2c_line[1], below + 0.5)
    via1(drawing, p2c_line[0], below, p2c_line[1], below + 0.5)
    drawing.paint("metal1", load_y[0], below, load_y[2], load_y[3])
    drawing.label("p2c", "Metal2", p2c_line[0], 179.4, p2c_line[1], 180.0, direction="output")


def latch_side(drawing, side, ntap2, top=None):
    """One side of the latch: an hv NMOS on vss under an lv PMOS on vdd, drains joined on Metal2.

    The PMOS is placed so that its drain column lies over the NMOS's, and its gate bar is left
    below it for the cross-coupling.
    """
    nmos = mos(drawing, "hvn", side["x"], ROW2_N, side["nw"], 0.6, 2, bar="top")
    for index in (0, 2):
        x0, y0, x1, y1 = column_metal(nmos, index)
        stack(drawing, x0, y0 + 0.05, x1, y1 - 0.05)
    drain = column_metal(nmos, 1)
    pmos = mos(drawing, "p", snap(drain[0] - DRAIN_OFFSET), ROW2_P, side["pw"], 0.13, side["pfingers"], bar="bottom")
    to_tap(drawing, pmos, range(0, side["pfingers"] + 1, 2), ntap2, above=True)
    strip = (drain[0], drain[2])
    drains_joined(drawing, [(nmos, 1), (pmos, 1)], *strip, ROW2_N, top or ROW2_P + side["pw"])
    return {"nmos": nmos, "pmos": pmos, "drain": strip}


def to_bar(drawing, line, bar):
    """Join a vertical Metal2 line to the left end of a gate bar above it with a Via1 on a Metal1 pad."""
    pad = (bar[0], bar[1] - 0.12, bar[0] + 0.38, bar[3] + 0.12)
    drawing.paint("metal1", *pad)
    via1(drawing, *pad)
    drawing.paint("metal2", line[0], pad[1], pad[2], pad[3])


def via_pad(drawing, line, bar):
    """A Via1 from a vertical Metal2 line down to a Metal1 pad level with a gate bar."""
    pad = (line[0], bar[1] - 0.12, line[1], bar[3] + 0.12)
    drawing.paint("metal1", *pad)
    via1(drawing, *pad)


def frame(drawing, template, direction="input"):
    """Rails, their joins, the bond pad and the receiver, common to both input cells."""
    dfpad = ring.frame(drawing, template, "pad", direction)

    drawing.comment("pad line to the receiver")
    pad_top = ROW1 - 4.0
    drawing.paint("metal2", PAD_LINE[0], -0.5, PAD_LINE[1], pad_top)
    receiver(drawing, template, pad_top)
    return dfpad


def grounded_gate(template):
    drawing = Drawing("ucp_in_gg", "ucp/draw/inputs.py")
    dfpad = frame(drawing, template)
    drawing.comment("primary NMOS clamp")
    clamp(drawing, "hvn", *NMOS_CLAMP, gate_to_ring=True)
    drawing.comment("primary PMOS clamp")
    clamp(drawing, "hvp", *PMOS_CLAMP, gate_to_ring=True)
    return drawing, {"class": "PAD INPUT", "dfpad": dfpad, "ports": PORTS, "width": template.pitch}


# Coupled cell: plates under the pad, loads in the free rail bands, rhigh holds
CN_PLATE = (8.0, -40.6, 35.5, -11.9)
CP_PLATE = (38.5, -48.5, 72.0, -11.9)
CP_WELL = (37.0, -50.0, 74.5, 4.0)
CP_TAP = (50.5, 2.6, 71.0, 3.2)
IOVDD_JOIN = (74.0, 77.0)
GN_SPINE = (7.0, 7.6)
GP_LINE = (72.3, 72.9)
PMOS_CC = (45.0, 74.0)
CC_FINGERS_P = 16
RN = dict(x=9.0, y0=28.0, y1=62.0, segments=26)
RP = dict(x=71.0, y0=89.5, y1=113.5, segments=29)
RP_WELL = (44.5, 87.0, 73.5, 115.0)
LOAD_N = (11.0, 135.44, 51.0, 138.56)
LOAD_P = (12.0, 120.44, 70.5, 124.56)


def plate(drawing, box, lead_x, name):
    """A GatPoly plate under the pad's Metal1 with a lead up to a contacted head above y = 0."""
    drawing.comment(f"{name} plate")
    drawing.paint("poly", *box)
    drawing.paint("poly", min(box[0], lead_x), box[3] - 0.5, max(box[2], lead_x + 0.5), box[3])
    drawing.paint("poly", lead_x, box[3] - 0.5, lead_x + 0.5, 1.6)
    drawing.paint("poly", lead_x - 0.25, 1.0, lead_x + 0.75, 2.0)
    drawing.paint("pc", lead_x - 0.05, 1.2, lead_x + 0.55, 1.8)
    drawing.paint("metal1", lead_x - 0.1, 1.15, lead_x + 0.6, 1.85)
    return (lead_x - 0.1, 1.15, lead_x + 0.6, 1.85)


def band_stack(drawing, x0, x1, y0, y1):
    """Metal2 up to TopMetal1 in a band between rails, for a load's top plate."""
    drawing.paint("metal3", x0, y0, x1, y1)
    drawing.paint("metal4", x0, y0, x1, y1)
    drawing.paint("metal5", x0, y0, x1, y1)
    drawing.paint("via2", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3)
    drawing.paint("via3", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3)
    drawing.paint("via4", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3)
    drawing.paint("via5", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)


def bar_to_spine(drawing, bar):
    """Join a clamp's gate bar to the gate line on the left."""
    drawing.paint("metal2", GN_SPINE[0], bar[1], bar[0] + 1.0, bar[3])
    via1(drawing, bar[0] + 0.1, bar[1], bar[0] + 1.0, bar[3])


def hold_from_spine(drawing, serpentine):
    """An rhigh hold from the gate line on the left to the rail above its far end."""
    first, last = rhigh_serpentine(drawing, **serpentine)
    drawing.paint("metal1", GN_SPINE[0], first[1], first[2], first[3])
    via1(drawing, GN_SPINE[0], first[1], GN_SPINE[1], first[3])
    drawing.paint("metal1", last[0], last[1], last[2] + 1.6, last[3])
    stack(drawing, last[2] + 0.3, last[1] - 0.4, last[2] + 1.6, last[3])


def load_from_spine(drawing, box, bridge):
    """A load in a free rail band, its top plate reached from the gate line on the left.

    bridge: the y range of Metal5 that joins the load's bottom plate to the rail beside the band.
    """
    mim(drawing, *box)
    drawing.paint("metal5", box[0] - 0.6, bridge[0], box[2] + 0.6, bridge[1])
    band_stack(drawing, GN_SPINE[0] - 0.5, GN_SPINE[1] + 1.8, box[1] + 0.2, box[3] - 0.2)
    drawing.paint("metal6", GN_SPINE[0] - 0.5, box[1] + 0.2, box[0] + 1.0, box[3] - 0.2)


def coupled(template):
    drawing = Drawing("ucp_in_cc", "ucp/draw/inputs.py")
    dfpad = coupled_network(drawing, template)
    return drawing, {"class": "PAD INPUT", "dfpad": dfpad, "ports": PORTS, "width": template.pitch}


def coupled_network(drawing, template, direction="input"):
    """The frame, receiver, coupled clamps, plates, holds and loads of the coupled cells: the dfpad box."""
    dfpad = frame(drawing, template, direction)

    # Plates and their leads
    head_n = plate(drawing, CN_PLATE, GN_SPINE[0] + 0.5, "Cn")
    head_p = plate(drawing, CP_PLATE, GP_LINE[0] + 0.2, "Cp")
    drawing.comment("NWell under the Cp plate, tied to iovdd")
    drawing.paint("nwell", *CP_WELL)
    tap(drawing, "hvp", *CP_TAP)
    drawing.paint("metal1", CP_TAP[2] - 0.5, CP_TAP[1] + 0.02, IOVDD_JOIN[0] + 0.6, CP_TAP[3] - 0.02)
    drawing.paint("metal2", IOVDD_JOIN[0], CP_TAP[1], IOVDD_JOIN[1], 67.0)
    via1(drawing, IOVDD_JOIN[0], CP_TAP[1] + 0.02, IOVDD_JOIN[0] + 0.6, CP_TAP[3] - 0.02)

    # Gate lines
    drawing.comment("gate lines")
    via1(drawing, GN_SPINE[0], head_n[1], GN_SPINE[1], head_n[3])
    drawing.paint("metal2", GN_SPINE[0], head_n[1], GN_SPINE[1], LOAD_N[3] - 0.6)
    via1(drawing, GP_LINE[0], head_p[1], GP_LINE[1], head_p[3])
    drawing.paint("metal2", GP_LINE[0], head_p[1], GP_LINE[1], LOAD_P[3] - 0.6)

    drawing.comment("primary NMOS clamp")
    nmos, _ = clamp(drawing, "hvn", *NMOS_CLAMP, gate_to_ring=False)
    bar_to_spine(drawing, nmos.bar)
    drawing.comment("primary PMOS clamp")
    pmos, _ = clamp(drawing, "hvp", *PMOS_CC, gate_to_ring=False, fingers=CC_FINGERS_P)
    bar = pmos.bar
    drawing.paint("metal2", bar[2] - 1.0, bar[1], GP_LINE[1], bar[3])
    via1(drawing, bar[2] - 1.0, bar[1], bar[2] - 0.1, bar[3])

    # Hold resistors
    drawing.comment("Rn")
    hold_from_spine(drawing, RN)
    drawing.comment("Rp over an NWell on iovdd")
    # Keep Rp's body capacitance on the PMOS clamp's source rail, as the Cp plate's is, because in ND
    # mode the substrate follows the pad down and would couple the pad onto gp a second time.
    drawing.paint("nwell", *RP_WELL)
    first, last = rhigh_serpentine(drawing, **RP, rightward=False)
    drawing.paint("metal1", first[0], first[1], GP_LINE[1], first[3])
    via1(drawing, GP_LINE[0], first[1], GP_LINE[1], first[3])
    drawing.paint("metal1", last[0] - 1.6, last[1], last[2], last[3])
    stack(drawing, last[0] - 1.6, last[1], last[0] - 0.3, last[3] + 0.4)

    # Loads in the free rail bands
    drawing.comment("Cload on the NMOS gate, to iovss")
    load_from_spine(drawing, LOAD_N, (133.5, LOAD_N[1]))
    drawing.comment("Cload on the PMOS gate, to iovdd")
    mim(drawing, *LOAD_P)
    drawing.paint("metal5", LOAD_P[0] - 0.6, 118.5, LOAD_P[2] + 0.6, LOAD_P[1])
    band_stack(drawing, GP_LINE[0] - 0.2, GP_LINE[1] + 1.6, LOAD_P[1] + 0.2, LOAD_P[3] - 0.2)
    drawing.paint("metal6", LOAD_P[2] - 1.0, LOAD_P[1] + 0.2, GP_LINE[1] + 1.6, LOAD_P[3] - 0.2)
    return dfpad
