"""Bidirectional pad cell."""

from . import inputs
from .devices import column_metal, mim, mos, ring as guard_ring, snap, split_mos, stack, tap, via1
from .magic import Drawing

PORTS = ["c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss"]

# Output driver: the PMOS under the iovdd rails left of the coupled clamp, the NMOS under the iovss band
# above the loads, each drain bus joined to the pad line
OUTPUT_P = dict(x=13.0, y=75.0, fingers=12)
OUTPUT_N = dict(x=28.5, y=125.5, fingers=4)
OUTPUT_W = 10.0
P_BUS = (68.5, 70.5)
PG_GAP = (27.6, 29.8)
N_BUS = (126.1, 128.6)
# The part of the iovss band rail that a stack reaches, its Via2 inside the rail, and the sources' part of it
BAND_STACK = (126.4, 133.6)
N_SOURCE = (129.4, 133.6)


def output_pmos(drawing):
    """The output PMOS in its n+ ring: sources up to the iovdd rail, drains down to a bus to the pad line."""
    x, y = OUTPUT_P["x"], OUTPUT_P["y"]
    device = mos(drawing, "hvp", x, y, OUTPUT_W, 0.5, OUTPUT_P["fingers"], sd=1.0, bar="top", bar_height=0.8)
    length = device.columns[-1][1] - x
    outer = (x - 2.0, y - 2.0, x + length + 2.0, y + OUTPUT_W + 2.5)
    guard_ring(drawing, "hvp", *outer)
    drawing.paint("nwell", outer[0] - 1.0, outer[1] - 1.0, outer[2] + 1.0, outer[3] + 1.0)
    for index in range(len(device.columns)):
        x0, y0, x1, y1 = column_metal(device, index)
        if index % 2 == 0:
            stack(drawing, x0, y0 + 0.5, x1, y1 - 0.5)
        else:
            via1(drawing, x0, y0 + 0.5, x1, y1 - 0.5)
            drawing.paint("metal2", x0, P_BUS[0], x1, y1 - 0.5)
    first = column_metal(device, 1)
    drawing.paint("metal2", first[0], P_BUS[0], inputs.PAD_LINE[1], P_BUS[1])

    # Ring to the rail along its top side, either side of the gap where pg comes down to the gate
    stack(drawing, outer[0] + 1.0, outer[3] - 0.55, PG_GAP[0], outer[3] - 0.05)
    stack(drawing, PG_GAP[1], outer[3] - 0.55, outer[2] - 1.0, outer[3] - 0.05)
    return device, outer


def output_nmos(drawing):
    """The output NMOS in its p+ ring: sources up to the iovss band rail, drains down to a bus to the pad line."""
    x, y = OUTPUT_N["x"], OUTPUT_N["y"]
    device = mos(drawing, "hvn", x, y, OUTPUT_W, 0.6, OUTPUT_N["fingers"], sd=1.0, bar="bottom")
    length = device.columns[-1][1] - x
    outer = (x - 2.0, y - 2.5, x + length + 2.0, y + OUTPUT_W + 2.0)
    guard_ring(drawing, "hvn", *outer)
    for index in range(len(device.columns)):
        x0, y0, x1, y1 = column_metal(device, index)
        if index % 2 == 0:
            stack(drawing, x0, N_SOURCE[0], x1, N_SOURCE[1])
        else:
            via1(drawing, x0, N_BUS[0], x1, N_BUS[1])
    first = column_metal(device, 1)
    drawing.paint("metal2", first[0], N_BUS[0], inputs.PAD_LINE[1], N_BUS[1])
    drawing.paint("metal2", inputs.PAD_LINE[0], inputs.ROW1 - 4.0, inputs.PAD_LINE[1], N_BUS[1])

    # Ring to the band rail along its left side
    stack(drawing, outer[0] + 0.05, BAND_STACK[0], outer[0] + 0.55, BAND_STACK[1])

    # Gate from below, through a pad under the bar
    bar = device.bar
    m1(drawing, NG_X - 0.2, bar[1] - 0.12, NG_X + 0.2, bar[3] + 0.05)
    v1(drawing, NG_X, (bar[1] + bar[3]) / 2)
    return device, outer


# The vdd detector's long pull-up in the band between the iovss and iovdd rails, high enough that its NWell keeps
# the spacing of a well on another net from the frame's NWell bands, its source and tie at the right end
DETECTOR_PULLUP = dict(x=3.0, y=64.5, w=0.3, l=40.0)
DETECTOR_TIE_X = 11.0
# CD, the detector's cap_cmim from det to iovdd, over the pull-up in the same band: its Metal5 plate joins the iovdd
# rail above, and its TopMetal1 plate is reached from the det line by a stack at the left end
DETECTOR_LOAD = (13.6, 61.44, 53.6, 64.56)
IOVDD_RAIL_FOOT = 66.5


def detector_pullup(drawing):
    """MD2: a long hv PMOS from iovdd to det, its gate on iovss, in an NWell of its own tied along its length."""
    x, y, w = DETECTOR_PULLUP["x"], DETECTOR_PULLUP["y"], DETECTOR_PULLUP["w"]
    device = mos(drawing, "hvp", x, y, w, DETECTOR_PULLUP["l"], 1, sd=0.8, bar="bottom")
    drain, source = column_metal(device, 0), column_metal(device, 1)
    right = device.columns[1][1]
    tie = (DETECTOR_TIE_X, y + w + 0.4, right, y + w + 0.7)
    tap(drawing, "hvp", *tie)
    drawing.paint("nwell", x - 0.62, y - 0.62, right + 0.62, y + w + 0.62)
    drawing.paint("nwell", tie[0] - 0.62, y - 0.62, right + 0.62, tie[3] + 0.62)

    # Source and tie up to the iovdd rail
    m1(drawing, source[0], source[1], source[2], tie[3] - 0.02)
    via1(drawing, source[0], source[1], source[2], tie[3] - 0.02)
    m2(drawing, source[0], source[1], source[2], 67.0)
    drawing.paint("via2", source[0] + 0.06, 66.2, source[2] - 0.06, 66.9)

    # Gate down to the iovss rail and the frame's iovss join
    bar = device.bar
    m1(drawing, bar[0], 59.0, bar[0] + 0.8, bar[3])
    stack(drawing, bar[0], 59.0, bar[0] + 0.8, 59.9)

    # Drain to the det line, under the gate line of the coupled NMOS
    m1(drawing, drain[0], y + 0.02, DET_LINE + 0.2, y + w - 0.02)
    m1(drawing, DET_LINE - 0.2, y + 0.02, DET_LINE + 0.2, y + 0.7)
    v1(drawing, DET_LINE, y + 0.45)
    m2(drawing, DET_LINE - 0.15, y + 0.3, DET_LINE + 0.15, track_y("det") + 0.145)
    return device


def detector_load(drawing):
    """CD: a cap_cmim from det to iovdd, so that det follows a fast iovdd ramp that the long pull-up lags."""
    box = DETECTOR_LOAD
    mim(drawing, *box)
    drawing.paint("metal5", box[0] - 0.6, box[3], box[2] + 0.6, IOVDD_RAIL_FOOT)
    stack_box = (DET_LINE - 0.6, box[1] + 0.2, DET_LINE + 2.3, box[3] - 0.2)
    inputs.band_stack(drawing, stack_box[0], stack_box[2], stack_box[1], stack_box[3])
    drawing.paint("metal6", stack_box[0], stack_box[1], box[0] + 1.0, stack_box[3])
    # The det line down into the stack's Via2
    m2(drawing, DET_LINE - 0.15, stack_box[3] - 0.5, DET_LINE + 0.15, DETECTOR_PULLUP["y"] + 0.4)


# Logic on iovdd between the output PMOS and the loads: a PMOS row in an NWell on iovdd over the output
# PMOS's, an NMOS row above it, tied by a p+ strip to the iovss join of the frame
HV_P_Y, HV_N_Y = 90.0, 102.1
HV_NTAP = (10.9, 88.8, 37.6, 89.4)
HV_PTAP = (9.4, 108.0, 38.0, 108.6)
HV_WELL = (10.2, 88.0, 38.3, 96.8)
IOVSS_JOIN_X = 4.5
# Channel tracks of Metal1 between the rows, bottom edges
TRACKS = {"x": 97.45, "x_n": 98.01, "y_up": 98.57, "y_n": 99.13, "ok": 99.69, "det": 100.25}
TRACK = 0.26
DET_LINE = 9.9
NG_RISER = 35.5
NG_X = 33.4


def hv_devices(drawing):
    """The level shifters, the vdd detector's inverter and pull-down, and the gate drivers.

    The first shifter's NMOS carries the two reset fingers on its left, gated by det: y_up, iovss, x, then the
    shifter's own a_n and a fingers."""
    top, bottom = "top", "bottom"
    found = {
        "shift_a_n": split_mos(drawing, "hvn", 8.2, HV_N_Y, 4.0, 0.6, [bottom, bottom, top, top]),
        "shift_a_p": split_mos(drawing, "hvp", 11.0, HV_P_Y, 0.5, 0.5, [top, top]),
        "shift_b_n": split_mos(drawing, "hvn", 16.0, HV_N_Y, 4.0, 0.6, [top, top]),
        "shift_b_p": split_mos(drawing, "hvp", 16.0, HV_P_Y, 0.5, 0.5, [top, top]),
        "ok_n": split_mos(drawing, "hvn", 21.0, HV_N_Y, 1.0, 0.6, [bottom]),
        "ok_p": split_mos(drawing, "hvp", 21.0, HV_P_Y, 2.0, 0.5, [top]),
        "det_n": split_mos(drawing, "hvn", 24.0, HV_N_Y, 2.0, 0.6, [top]),
        "pg_n": split_mos(drawing, "hvn", 27.0, HV_N_Y, 2.0, 0.6, [bottom, bottom]),
        "pg_p": split_mos(drawing, "hvp", 27.0, HV_P_Y, 4.0, 0.5, [top, top]),
        "ng_n": split_mos(drawing, "hvn", 31.6, HV_N_Y, 3.0, 0.6, [bottom, bottom]),
        "ng_p": split_mos(drawing, "hvp", 31.6, HV_P_Y, 6.0, 0.5, [top, top, top, top]),
    }
    drawing.paint("nwell", *HV_WELL)
    tap(drawing, "hvp", *HV_NTAP)
    tap(drawing, "hvn", *HV_PTAP)
    return found


def track(drawing, net, x0, x1):
    """A Metal1 track of the channel from x0 to x1."""
    y = TRACKS[net]
    m1(drawing, x0 - 0.145, y, x1 + 0.145, y + TRACK)
    return y + TRACK / 2


def down_to_track(drawing, net, box, x=None):
    """A Metal2 stub from a pad or column above the channel down to a net's track, with a Via1 at each end."""
    x = centre(box)[0] if x is None else x
    y = track_y(net)
    v1(drawing, x, box[1] + 0.145)
    v1(drawing, x, y)
    m2(drawing, x - 0.15, y - 0.145, x + 0.15, box[1] + 0.29)
    return x


def up_to_track(drawing, net, box, x=None):
    """A Metal2 stub from a pad or column below the channel up to a net's track."""
    x = centre(box)[0] if x is None else x
    y = track_y(net)
    v1(drawing, x, box[3] - 0.145)
    v1(drawing, x, y)
    m2(drawing, x - 0.15, box[3] - 0.29, x + 0.15, y + 0.145)
    return x


def track_y(net):
    return snap(TRACKS[net] + TRACK / 2)


def pad_up(drawing, pad, height=0.45):
    """Lengthen a gate pad upwards, and widen it round its centre, so that it holds a Via1."""
    x = centre(pad)[0]
    box = (min(pad[0], x - 0.15), pad[1], max(pad[2], x + 0.15), pad[3] + height)
    m1(drawing, *box)
    return box


def pad_down(drawing, pad, height=0.45):
    x = centre(pad)[0]
    box = (min(pad[0], x - 0.15), pad[1] - height, max(pad[2], x + 0.15), pad[3])
    m1(drawing, *box)
    return box


def hv_logic(drawing, output_p):
    """Place and wire the logic on iovdd; return the terminals that leave it."""
    d = hv_devices(drawing)
    col = column_metal

    # Sources to their taps
    drawing.comment("hv sources to the taps")
    for name, columns in (("shift_a_p", [1]), ("shift_b_p", [1]), ("ok_p", [0]), ("pg_p", [0, 2]), ("ng_p", [0, 4])):
        for index in columns:
            x0, y0, x1, y1 = col(d[name], index)
            m1(drawing, x0, HV_NTAP[1] + 0.1, x1, y0 + 0.1)
    for name, columns in (("shift_a_n", [1, 3]), ("shift_b_n", [1]), ("ok_n", [0]), ("det_n", [0]), ("pg_n", [2]),
                          ("ng_n", [0, 2])):
        for index in columns:
            x0, y0, x1, y1 = col(d[name], index)
            m1(drawing, x0, y1 - 0.1, x1, HV_PTAP[3] - 0.1)

    # Tie the strips: the n+ strip up to the iovdd rail, the p+ strip west to the frame's iovss join
    drawing.comment("hv taps to the supplies")
    stack(drawing, 24.6, HV_NTAP[1] + 0.02, 26.4, HV_NTAP[3] - 0.02)
    m1(drawing, IOVSS_JOIN_X - 0.3, HV_PTAP[1] + 0.02, HV_PTAP[0] + 0.5, HV_PTAP[3] - 0.02)
    v1(drawing, IOVSS_JOIN_X, (HV_PTAP[1] + HV_PTAP[3]) / 2)

    # Column links between the rows, on Metal2
    drawing.comment("hv column links")
    links = {}
    for net, lower, upper in (("x", ("shift_a_p", 0), ("shift_a_n", 2)), ("x_n", ("shift_a_p", 2), ("shift_a_n", 4)),
                              ("y_up", ("shift_b_p", 0), ("shift_b_n", 0)), ("y_n", ("shift_b_p", 2), ("shift_b_n", 2)),
                              ("ok", ("ok_p", 1), ("ok_n", 1))):
        low, high = col(d[lower[0]], lower[1]), col(d[upper[0]], upper[1])
        x = snap((max(low[0], high[0]) + min(low[2], high[2])) / 2)
        v1(drawing, x, low[3] - 0.145)
        v1(drawing, x, high[1] + 0.145)
        m2(drawing, x - 0.15, low[3] - 0.29, x + 0.15, high[1] + 0.29)
        v1(drawing, x, track_y(net))
        links[net] = x

    # Tracks
    drawing.comment("hv channel tracks")
    pads = {name: device.pads for name, device in d.items()}
    stub_x = {}
    # x: shift_a_p gate 2 (cross-coupled), the NAND gates
    stub_x["x_p"] = up_to_track(drawing, "x", pad_up(drawing, pads["shift_a_p"][1]))
    stub_x["x_pg_p"] = up_to_track(drawing, "x", pad_up(drawing, pads["pg_p"][0]))
    stub_x["x_pg_n"] = down_to_track(drawing, "x", pad_down(drawing, pads["pg_n"][0]))
    track(drawing, "x", links["x"], max(stub_x["x_pg_p"], stub_x["x_pg_n"]))
    # x_n: shift_a_p gate 1
    stub_x["xn_p"] = up_to_track(drawing, "x_n", pad_up(drawing, pads["shift_a_p"][0]))
    track(drawing, "x_n", stub_x["xn_p"], links["x_n"])
    # y_up: shift_b_p gate 2, and the reset finger's drain at the left end of the first shifter's NMOS
    stub_x["yup_p"] = up_to_track(drawing, "y_up", pad_up(drawing, pads["shift_b_p"][1]))
    stub_x["yup_reset"] = down_to_track(drawing, "y_up", col(d["shift_a_n"], 0))
    track(drawing, "y_up", stub_x["yup_reset"], stub_x["yup_p"])
    # y_n: shift_b_p gate 1, the NOR gates
    stub_x["yn_p"] = up_to_track(drawing, "y_n", pad_up(drawing, pads["shift_b_p"][0]))
    stub_x["yn_ng_n"] = down_to_track(drawing, "y_n", pad_down(drawing, pads["ng_n"][0]))
    stub_x["yn_ng_p1"] = up_to_track(drawing, "y_n", pad_up(drawing, pads["ng_p"][0]))
    stub_x["yn_ng_p4"] = up_to_track(drawing, "y_n", pad_up(drawing, pads["ng_p"][3]))
    track(drawing, "y_n", stub_x["yn_p"], stub_x["yn_ng_p4"])
    # ok: the NAND gates
    stub_x["ok_pg_p"] = up_to_track(drawing, "ok", pad_up(drawing, pads["pg_p"][1]))
    stub_x["ok_pg_n"] = down_to_track(drawing, "ok", pad_down(drawing, pads["pg_n"][1]))
    track(drawing, "ok", links["ok"], max(stub_x["ok_pg_p"], stub_x["ok_pg_n"]))
    # det: the detector's inverter, the NOR gates, the pull-down's drain and the line from the long pull-up
    det_p = pads["ng_p"][1][0], pads["ng_p"][1][1], pads["ng_p"][2][2], pads["ng_p"][2][3]
    m1(drawing, *det_p)
    stub_x["det_ok_p"] = up_to_track(drawing, "det", pad_up(drawing, pads["ok_p"][0]))
    stub_x["det_ok_n"] = down_to_track(drawing, "det", pad_down(drawing, pads["ok_n"][0]))
    stub_x["det_n"] = down_to_track(drawing, "det", col(d["det_n"], 1))
    stub_x["det_ng_n"] = down_to_track(drawing, "det", pad_down(drawing, pads["ng_n"][1]))
    stub_x["det_ng_p"] = up_to_track(drawing, "det", pad_up(drawing, (det_p[0], det_p[1], det_p[0] + 0.26, det_p[3])))
    track(drawing, "det", DET_LINE, stub_x["det_ng_n"])
    v1(drawing, DET_LINE, track_y("det"))
    # det: the two reset gates, their pads joined across the source between them and dropped onto the det line
    first, second = pads["shift_a_n"][0], pads["shift_a_n"][1]
    m1(drawing, first[0], first[1], second[2], first[3])
    v1(drawing, DET_LINE, centre(first)[1])
    m2(drawing, DET_LINE - 0.15, track_y("det"), DET_LINE + 0.15, centre(first)[1] + 0.145)

    # Join the NOR's two series nodes, so that its PMOS pairs stand in parallel
    first, last = col(d["ng_p"], 1), col(d["ng_p"], 3)
    y = first[1] + 0.3
    v1(drawing, centre(first)[0], y)
    v1(drawing, centre(last)[0], y)
    m2(drawing, centre(first)[0] - 0.145, y - 0.145, centre(last)[0] + 0.145, y + 0.145)

    # pg: the NAND's drains, down to the output PMOS's gate through a gap in its ring's stack
    drawing.comment("pg to the output PMOS")
    pg_n, pg_p = col(d["pg_n"], 0), col(d["pg_p"], 1)
    x = centre(pg_p)[0]
    v1(drawing, x, pg_p[3] - 0.145)
    v1(drawing, centre(pg_n)[0], pg_n[1] + 0.145)
    m2(drawing, x - 0.15, output_p.bar[1], x + 0.15, pg_p[3])
    m2(drawing, centre(pg_n)[0] - 0.15, pg_p[3] - 0.29, x + 0.15, pg_p[3])
    m2(drawing, centre(pg_n)[0] - 0.15, pg_p[3] - 0.29, centre(pg_n)[0] + 0.15, pg_n[1] + 0.29)
    v1(drawing, x, output_p.bar[1] + 0.4)

    # ng: the NOR's drains, up to the output NMOS's gate
    drawing.comment("ng up to the output NMOS")
    ng_n, ng_p = col(d["ng_n"], 1), col(d["ng_p"], 2)
    x_p, x_n = NG_RISER, centre(ng_n)[0]
    v1(drawing, centre(ng_p)[0], ng_p[3] - 0.145)
    m2(drawing, centre(ng_p)[0] - 0.15, ng_p[3] - 0.29, x_p + 0.15, ng_p[3])
    v1(drawing, x_n, ng_n[1] + 0.145)
    m2(drawing, x_n - 0.15, ng_n[1], x_n + 0.15, OUTPUT_N["y"] - 0.6)
    m2(drawing, x_p - 0.15, ng_p[3] - 0.29, x_p + 0.15, ng_n[1] + 0.29)
    m2(drawing, x_p - 0.15, ng_n[1], x_n + 0.15, ng_n[1] + 0.29)
    return d



# Decoding on vdd above the output NMOS: NMOS on vss over a p+ strip to iovss, PMOS in an NWell on vdd
LV_N_Y, LV_P_Y = 140.4, 162.0
LV_PTAP = (9.8, 138.2, 38.0, 138.8)
LV_VSS = (9.8, 139.1, 25.6, 139.45)
LV_NTAP = (9.8, 168.0, 30.5, 168.6)
LV_WELL = (9.2, 160.9, 31.1, 169.3)
LV_TRACKS = {"c2p": 150.0, "c2p_en": 150.6, "en_n": 151.2, "a_n": 151.8, "b": 152.4}
PIN_X = {"c2p_en": 9.7, "c2p": 27.0}
VDD_LINE = 26.05
VDD_TURN = 105.5
# Source and drain columns wide enough that a gate's Via1 stub keeps its spacing from a column's
LV_SD = 1.0
# Where each decoded signal leaves the decoding downwards, the height at which it turns, and the shifter input
# it reaches
DOWN = {"a_n": 112.0, "a": 111.0, "b": 110.0, "b_n": 113.0}


def lv_devices(drawing):
    """The decoding: c2p_en inverted, a_n = nand(c2p, c2p_en) and its inverse, b = nor(c2p, en_n) and its inverse."""
    top, bottom = "top", "bottom"
    found = {
        "en_n": split_mos(drawing, "n", 10.0, LV_N_Y, 1.0, 0.13, [top], sd=LV_SD),
        "en_p": split_mos(drawing, "p", 10.0, LV_P_Y, 2.0, 0.13, [bottom], sd=LV_SD),
        "an_n": split_mos(drawing, "n", 12.8, LV_N_Y, 2.0, 0.13, [top, top], sd=LV_SD),
        "an_p": split_mos(drawing, "p", 12.8, LV_P_Y, 2.0, 0.13, [bottom, bottom], sd=LV_SD),
        "a_n": split_mos(drawing, "n", 16.8, LV_N_Y, 1.0, 0.13, [top], sd=LV_SD),
        "a_p": split_mos(drawing, "p", 16.8, LV_P_Y, 2.0, 0.13, [bottom], sd=LV_SD),
        "b_n": split_mos(drawing, "n", 19.6, LV_N_Y, 1.0, 0.13, [top, top], sd=LV_SD),
        "b_p": split_mos(drawing, "p", 19.6, LV_P_Y, 4.0, 0.13, [bottom, bottom], sd=LV_SD),
        "bn_n": split_mos(drawing, "n", 23.4, LV_N_Y, 1.0, 0.13, [top], sd=LV_SD),
        "bn_p": split_mos(drawing, "p", 23.4, LV_P_Y, 2.0, 0.13, [bottom], sd=LV_SD),
    }
    drawing.paint("nwell", *LV_WELL)
    tap(drawing, "n", *LV_PTAP)
    tap(drawing, "p", *LV_NTAP)
    return found


def lv_track(drawing, net, x0, x1):
    y = LV_TRACKS[net]
    m1(drawing, min(x0, x1) - 0.145, y, max(x0, x1) + 0.145, y + TRACK)


def lv_y(net):
    return snap(LV_TRACKS[net] + TRACK / 2)


def to_lv_track(drawing, net, box, above):
    """A Metal2 stub from a pad or column to a track of the decoding's channel: above it or below it."""
    x = centre(box)[0]
    y = lv_y(net)
    end = box[1] + 0.145 if above else box[3] - 0.145
    v1(drawing, x, end)
    v1(drawing, x, y)
    m2(drawing, x - 0.15, min(end, y) - 0.145, x + 0.15, max(end, y) + 0.145)
    return x


def lv_logic(drawing, hv):
    """Place and wire the decoding, and take its four outputs down to the level shifters' inputs."""
    d = lv_devices(drawing)
    col = column_metal
    pads = {name: device.pads for name, device in d.items()}

    # Sources: NMOS down to a vss strip stacked to the vss rail, PMOS up to the n+ strip on vdd
    drawing.comment("decoding sources")
    for name, columns in (("en_n", [0]), ("an_n", [2]), ("a_n", [0]), ("b_n", [1]), ("bn_n", [0])):
        for index in columns:
            x0, y0, x1, y1 = col(d[name], index)
            m1(drawing, x0, LV_VSS[1] + 0.1, x1, y0 + 0.1)
    m1(drawing, *LV_VSS)
    m1(drawing, 9.0, LV_VSS[1], 9.8, 141.9)
    stack(drawing, 9.0, 140.3, 9.6, 141.9)
    for name, columns in (("en_p", [0]), ("an_p", [0, 2]), ("a_p", [0]), ("b_p", [0]), ("bn_p", [0])):
        for index in columns:
            x0, y0, x1, y1 = col(d[name], index)
            m1(drawing, x0, y1 - 0.1, x1, LV_NTAP[1] + 0.1)
    stack(drawing, 28.5, LV_NTAP[1] + 0.02, 30.3, LV_NTAP[3] - 0.02)

    # The p+ strip onto the output NMOS's ring below it
    m1(drawing, 30.0, 137.2, 31.0, LV_PTAP[1] + 0.3)

    # Output links between the rows: straight where the two drains line up, else through the net's track
    drawing.comment("decoding outputs")
    outputs = {}
    for net, lower, upper in (("en_n", ("en_n", 1), ("en_p", 1)), ("a_n", ("an_n", 0), ("an_p", 1)),
                              ("a", ("a_n", 1), ("a_p", 1)), ("b", ("b_n", 0), ("b_p", 2)),
                              ("b_n", ("bn_n", 1), ("bn_p", 1))):
        low, high = col(d[lower[0]], lower[1]), col(d[upper[0]], upper[1])
        x_low, x_high = centre(low)[0], centre(high)[0]
        v1(drawing, x_low, low[3] - 0.145)
        v1(drawing, x_high, high[1] + 0.145)
        if abs(x_low - x_high) < 0.01:
            m2(drawing, x_low - 0.15, low[3] - 0.29, x_low + 0.15, high[1] + 0.29)
        else:
            v1(drawing, x_low, lv_y(net))
            m2(drawing, x_low - 0.15, low[3] - 0.29, x_low + 0.15, lv_y(net) + 0.145)
            m2(drawing, x_high - 0.15, lv_y(net) - 0.145, x_high + 0.15, high[1] + 0.29)
        outputs[net] = (x_low, x_high)

    # Join the NOR's two NMOS drains
    first, last = col(d["b_n"], 0), col(d["b_n"], 2)
    v1(drawing, centre(last)[0], last[3] - 0.145)
    m2(drawing, centre(first)[0] - 0.15, last[3] - 0.29, centre(last)[0] + 0.15, last[3])

    # Gate pads to the channel tracks
    drawing.comment("decoding tracks")
    stubs = {}
    for net, targets in (("c2p_en", [("en_n", 0, True), ("en_p", 0, False), ("an_n", 1, True), ("an_p", 1, False)]),
                         ("c2p", [("an_n", 0, True), ("an_p", 0, False), ("b_n", 0, True), ("b_p", 0, False)]),
                         ("en_n", [("b_n", 1, True), ("b_p", 1, False)]),
                         ("a_n", [("a_n", 0, True), ("a_p", 0, False)]),
                         ("b", [("bn_n", 0, True), ("bn_p", 0, False)])):
        xs = []
        for name, index, lower in targets:
            pad = pads[name][index]
            box = pad_up(drawing, pad) if lower else pad_down(drawing, pad)
            xs.append(to_lv_track(drawing, net, box, above=not lower))
        stubs[net] = xs
    for net in ("en_n", "a_n", "b"):
        x_low, x_high = outputs[net]
        v1(drawing, x_high, lv_y(net))
        lv_track(drawing, net, min(x_low, x_high), max(stubs[net]))
    lv_track(drawing, "c2p_en", PIN_X["c2p_en"], max(stubs["c2p_en"]))
    lv_track(drawing, "c2p", min(stubs["c2p"]), PIN_X["c2p"])

    # Pins from the top edge down to their tracks
    drawing.comment("input pins")
    for net, x in PIN_X.items():
        v1(drawing, x, lv_y(net))
        m2(drawing, x - 0.15, lv_y(net) - 0.145, x + 0.15, 180.0)
        drawing.label(net, "Metal2", x - 0.15, 179.4, x + 0.15, 180.0, direction="input")

    # vdd down to the detector's pull-down gate
    drawing.comment("vdd to the detector")
    v1(drawing, VDD_LINE, (LV_NTAP[1] + LV_NTAP[3]) / 2)
    gate = pad_up(drawing, hv["det_n"].pads[0])
    m1(drawing, gate[0], gate[1], gate[2], VDD_TURN + 0.145)
    m1(drawing, gate[0], VDD_TURN - 0.145, VDD_LINE + 0.145, VDD_TURN + 0.145)
    v1(drawing, VDD_LINE, VDD_TURN)
    m2(drawing, VDD_LINE - 0.15, VDD_TURN - 0.145, VDD_LINE + 0.15, LV_NTAP[3])

    # The four outputs down to the shifter inputs, each turning at its own height
    drawing.comment("decoded signals down to the shifters")
    inputs_ = {"a_n": hv["shift_a_n"].pads[2], "a": hv["shift_a_n"].pads[3], "b_n": hv["shift_b_n"].pads[0],
               "b": hv["shift_b_n"].pads[1]}
    for net, turn in DOWN.items():
        x_low = outputs[net][0]
        pad = pad_up(drawing, inputs_[net])
        x_in = centre(pad)[0]
        low = col(d[{"a_n": "an_n", "a": "a_n", "b": "b_n", "b_n": "bn_n"}[net]], 0 if net in ("a_n", "b") else 1)
        m2(drawing, x_low - 0.15, turn - 0.145, x_low + 0.15, low[3])
        v1(drawing, x_low, turn)
        m1(drawing, min(x_low, x_in) - 0.145, turn - 0.145, max(x_low, x_in) + 0.145, turn + 0.145)
        v1(drawing, x_in, turn)
        v1(drawing, x_in, pad[3] - 0.145)
        m2(drawing, x_in - 0.15, pad[3] - 0.29, x_in + 0.15, turn + 0.145)
    return d


# Wiring

def v1(drawing, x, y):
    """One Via1 cut centred on (x, y), its Metal1 and Metal2 around it."""
    half = 0.145
    drawing.paint("via1", snap(x - half), snap(y - half), snap(x - half) + 0.29, snap(y - half) + 0.29)


def m1(drawing, x0, y0, x1, y1):
    drawing.paint("metal1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def m2(drawing, x0, y0, x1, y1):
    drawing.paint("metal2", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def bidirectional(template):
    drawing = Drawing("ucp_bidir_cc", "ucp/draw/bidir.py")
    dfpad = inputs.coupled_network(drawing, template, direction="inout")
    drawing.comment("output PMOS")
    output_p, _ = output_pmos(drawing)
    drawing.comment("output NMOS")
    output_nmos(drawing)
    drawing.comment("vdd detector pull-up")
    detector_pullup(drawing)
    drawing.comment("vdd detector load")
    detector_load(drawing)
    drawing.comment("logic on iovdd")
    hv = hv_logic(drawing, output_p)
    drawing.comment("decoding on vdd")
    lv_logic(drawing, hv)
    return drawing, {"class": "PAD INOUT", "dfpad": dfpad, "ports": PORTS, "width": template.pitch}
