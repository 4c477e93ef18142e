"""One datasheet page."""

from dataclasses import dataclass
from pathlib import Path

from ..draw.inputs import CN_PLATE, CP_PLATE
from ..draw.supplies import PLATE as RAIL_PLATE
from ..kit import LAYER_ORDER, TemplateError, read_lef
from ..study import handcalc
from ..study.sizing import list_table
from ..views.verilog import delay
from .diodes import DIODES_FORWARD, diode_rows
from .plot import PLOT_SHARE, plot
from .readers import (COMMAND, CORNERS, GENERATOR, KIT_LEF, PAD_BENCH, POINTS, DatasheetError, as_printed,
                      arcs_gaps, checks_sentence, clamp_width, faults_of, kit_clamp_width, leakage_nw, limit_text, met,
                      plain, shown, words)

# The drawn GatPoly box of each coupled gate's plate
PLATES = {("ucp_in_cc", "gn"): CN_PLATE, ("ucp_in_cc", "gp"): CP_PLATE, ("ucp_clamp_iovdd", "gc"): RAIL_PLATE,
          ("ucp_clamp_vdd", "gc"): RAIL_PLATE, ("ucp_bidir_cc", "gn"): CN_PLATE, ("ucp_bidir_cc", "gp"): CP_PLATE}

# Short names of the specification's rows for the figure table
SHORT = {
    "couple_overdrive_n": "NMOS gate above threshold, 5.625 V PS pulse",
    "couple_overdrive_p": "PMOS gate beyond threshold, 5.625 V ND pulse",
    "couple_hold_n": "NMOS gate time above threshold",
    "couple_hold_p": "PMOS gate time beyond threshold",
    "couple_hand_peak_n": "NMOS peak, simulation against hand calculation",
    "couple_hand_hold_n": "NMOS hold, simulation against hand calculation",
    "couple_hand_peak_p": "PMOS peak, simulation against hand calculation",
    "couple_hand_hold_p": "PMOS hold, simulation against hand calculation",
    "monitor_inferred_gate": "gate read back by the monitor NMOS, error",
    "signal_margin_n": "NMOS gate below threshold, 0.1 ns rising edge",
    "signal_margin_p": "PMOS gate below threshold, 0.1 ns falling edge",
    "signal_residual_n": "NMOS gate offset 20 us after the edge",
    "signal_residual_p": "PMOS gate offset 20 us after the edge",
    "signal_edge_charge_n": "NMOS clamp charge per rising edge",
    "signal_leakage": "DC pad current, larger of pad low and high",
    "clamp_overdrive": "clamp gate above threshold, 5.625 V pulse",
    "clamp_hold": "clamp gate time above threshold",
    "clamp_hand_peak": "peak, simulation against hand calculation",
    "clamp_hand_hold": "hold, simulation against hand calculation",
    "clamp_powerup_margin": "gate below threshold, 1 us iovdd ramp",
    "clamp_leakage": "DC iovdd current at vddio",
    "clamp_vdd_overdrive": "clamp gate above threshold, 5.625 V pulse",
    "clamp_vdd_hold": "clamp gate time above threshold",
    "clamp_vdd_hand_peak": "peak, simulation against hand calculation",
    "clamp_vdd_hand_hold": "hold, simulation against hand calculation",
    "clamp_vdd_powerup_margin": "gate below threshold, 1 us vdd ramp",
    "clamp_vdd_leakage": "DC vdd current at vdd",
    "bidir_couple_overdrive_n": "NMOS gate above threshold, 5.625 V PS pulse",
    "bidir_couple_overdrive_p": "PMOS gate beyond threshold, 5.625 V ND pulse",
    "bidir_couple_hold_n": "NMOS gate time above threshold",
    "bidir_couple_hold_p": "PMOS gate time beyond threshold",
    "bidir_couple_hand_peak_n": "NMOS peak, simulation against hand calculation",
    "bidir_couple_hand_hold_n": "NMOS hold, simulation against hand calculation",
    "bidir_couple_hand_peak_p": "PMOS peak, simulation against hand calculation",
    "bidir_couple_hand_hold_p": "PMOS hold, simulation against hand calculation",
    "bidir_signal_margin_n": "NMOS gate below threshold, 0.1 ns rising edge",
    "bidir_signal_margin_p": "PMOS gate below threshold, 0.1 ns falling edge",
    "bidir_signal_residual_n": "NMOS gate offset 20 us after the edge",
    "bidir_signal_residual_p": "PMOS gate offset 20 us after the edge",
    "bidir_signal_leakage": "DC pad current, larger of pad low and high",
    "bidir_drive_low": "current sunk, c2p low, pad at 0.4 V",
    "bidir_drive_high": "current sourced, c2p high, pad 0.4 V below vddio",
    "bidir_drive_margin_n": "NMOS gate below threshold, own driver's edges",
    "bidir_drive_margin_p": "PMOS gate below threshold, own falling edge 1 us after the rising edge, the gate still "
                            "recovering",
    "bidir_powerup_leakage": "pad current after iovdd powers up, vdd at 0",
    "bidir_powerup_drive": "charge through the outputs while iovdd, then vdd, ramp up",
}


# Cells and their words

INPUT_USE = ("Place it in the I/O row like the kit's 80 um pads ({site}, CLASS {kind}). Its bond pad (x 5 to 75 um, "
             "y -70 to 0 um) is part of PIN {pin}, so you call ``place_io_terminals`` for it and not "
             "``place_bondpad``.")
BIDIR_USE = ("You place it like the kit's 80 um pads ({site}, CLASS {kind}), and call ``place_io_terminals`` for its "
             "bond pad, which is part of PIN {pin}, and not ``place_bondpad``.")
GROUND_USE = ("Place it in the I/O row like the kit's 80 um pads ({site}, CLASS {kind}). Its bond pad (x 5 to 75 um, "
              "y -70 to 0 um) is part of PIN {pin}, so you call ``place_io_terminals`` for it and not "
              "``place_bondpad``.")

NOT_SIMULATED = ("The kit's PSP models have no avalanche or snapback, so HBM and MM robustness is not simulated, "
                 "and the clamps have no drain ballast. The 5000 V HBM and 450 V MM of Ker et al. (On-Chip ESD "
                 "Protection Using Capacitor-Couple Technique in 0.5-um 3-V CMOS Technology) come from their own "
                 "process, as context only. The hot fast extreme (ff, 125 C, vddio 3.6 V) was not run.")
# Simulated NMOS overdrive of ucp_in_cc in V below which the hand hold falls more than the 10 % of
# couple_hand_hold_n short, and below which it reads 0; tests/test_handcalc.py checks both against ngspice
HAND_HOLD_FLOOR = {"short": 0.12, "zero": 0.02}
HAND_HOLD_LIMIT = ("Below {short:g} V of simulated NMOS overdrive the hand hold is over 10 % short, and 0 below "
                   "{zero:g} V (``tests/test_handcalc.py``, typ).")
PLATE_CHOICE = (
    "The plates are GatPoly on field oxide, because the SG13G2 Layout Rules allow no device under a pad (section "
    "6.9, Pad Dimensions, rule Pad.jR), and GatPoly on field oxide forms no gate. A MIM there would break the same "
    "rule and need the pad's own levels (section 6.11, MIM), so the linear loads are cap_cmim between the rails, "
    "outside the opening.")

# The bidirectional cell's arcs beside the kit's, each at the first point of its table (ns, pF)
DRIVE_POINT = (0.02, 1.0)
RECEIVE_POINT = (0.12, 0.024)
DRIVER = "the driver's arcs"
BIDIR_ARCS = (("pad", "c2p", "combinational", "``c2p`` to ``pad``", DRIVER, DRIVE_POINT, True),
              ("pad", "c2p_en", "three_state_enable", "``c2p_en`` to ``pad`` enable", DRIVER, DRIVE_POINT, False),
              ("pad", "c2p_en", "three_state_disable", "``c2p_en`` to ``pad`` disable", DRIVER, DRIVE_POINT, False),
              ("p2c", "pad", "combinational", "``pad`` to ``p2c``", "``pad`` to ``p2c``", RECEIVE_POINT, False))
# The row whose 0.1 ns falling edge couples about as much as the driver's own falling edge after a long high
OWN_EDGE_AFTER_LONG_HIGH = "bidir_signal_margin_p"
# The drive bench's figures beside the kit's drive_current
DRIVE_KEYS = ("low_ma", "high_ma")
DRIVE_LABEL = "drive at 0.4 V from ``iovss`` and from ``iovdd``"
# What signoff's arcs check leaves out of the bidirectional cell, as the words below state it: the entry types that
# it skips, the items that no allowed input sequence shows, and the pins whose capacitance it does not measure
BIDIR_GAPS = ({"three_state_disable"},
              {"c2p_en-pad~pos/rise", "c2p_en-pad~pos/fall", "pad-p2c/rise", "pad-p2c/fall", "energy/p2c"},
              {"pad"})
BIDIR_NOT_SIMULATED = (
    "signoff takes ``pad`` as an output only: it never drives it, skips the disable arcs, has no input sequence for "
    "the enable arc, ``pad`` to ``p2c`` or ``p2c``'s internal power, and measures no ``pad`` capacitance. "
    "``make receive`` and ``make bidir-arcs`` simulate all but that power.")


@dataclass
class Sheet:
    cell: str
    title: str
    kit: str
    about: str
    use: str
    clamps: tuple = ()
    compare_with: str = ""
    diodes: bool = False
    drive: str = ""


OVERHANG = ("Its TopMetal1 and TopMetal2 rails reach 0.32 and 0.5 um past each edge onto the neighbour's rails, as the "
            "kit's 1 um filler does, because the kit's least widths of those layers exceed the cell.")


def narrow_sheet(width, kit, more=""):
    """The sheet of a narrow filler, which joins no supply's pieces inside itself."""
    joins = (" bond pad." if more else " bond pad, and it is too narrow to join a supply's pieces or to stack its layers, "
             "which its neighbours do.")
    about = (f"``ucp_fill{width}`` carries the four ring rails across a {width} um gap in the I/O row. It holds no device "
             f"and no{joins}{' ' + more if more else ''}")
    use = (f"You place it where the kit's {width} um ``{kit}`` would go ({{site}}, CLASS {{kind}}), also between two "
           "kit cells, whose NWell bands it joins across its width as the kit's fillers do. Between two narrow fillers "
           "the rails run on without a join, so close a gap with one or two of them beside a wider cell.")
    return Sheet(f"ucp_fill{width}", f"{width} um pad ring filler", kit, about, use)


SHEETS = {
    "ucp_in_cc": Sheet(
        "ucp_in_cc", "capacitor-coupled 3.3 V input pad", "sg13g2_IOPadIn",
        "``ucp_in_cc`` takes a 3.3 V input from its bond pad to the core as ``p2c`` on ``vdd``. An hv NMOS clamp to ``iovss`` and an hv PMOS clamp to ``iovdd`` protect the pad. "
        "As Ker et al. propose, a GatPoly plate under the pad couples a fast transient onto each clamp gate, a "
        "cap_cmim load sets the divider and an rhigh resistor holds the gate, so 3.3 V edges keep the clamp "
        "gates below threshold. An rppd resistor and small clamps guard the receiver.",
        INPUT_USE, clamps=(("ps", "gn", "NMOS"), ("nd", "gp", "PMOS")), compare_with="ucp_in_gg"),
    "ucp_in_gg": Sheet(
        "ucp_in_gg", "grounded-gate 3.3 V input pad", "sg13g2_IOPadIn",
        "``ucp_in_gg`` is the reference input pad. It has the clamps, secondary protection, receiver and bond "
        "pad of ``ucp_in_cc``, but its NMOS clamp gate is tied to ``iovss`` and its PMOS clamp gate to "
        "``iovdd``, with no plates, loads or hold resistors. It gives the input to the core as ``p2c`` on "
        "``vdd``. Use it where you want plain grounded-gate clamps.",
        INPUT_USE),
    "ucp_bidir_cc": Sheet(
        "ucp_bidir_cc", "capacitor-coupled 3.3 V bidirectional pad, 4 mA class", "sg13g2_IOPadInOut4mA",
        "``ucp_bidir_cc`` drives ``pad`` from ``c2p`` on ``iovdd`` while ``c2p_en`` is high, and leaves it high "
        "impedance while ``c2p_en`` is low or ``vdd`` is absent. It gives ``pad`` to the core as ``p2c`` behind the "
        "input cells' coupled clamps.",
        BIDIR_USE, clamps=(("ps", "gn", "NMOS"), ("nd", "gp", "PMOS")), drive="drive_bidir"),
    "ucp_clamp_iovdd": Sheet(
        "ucp_clamp_iovdd", "iovdd supply pad with a coupled rail clamp", "sg13g2_IOPadIOVdd",
        "``ucp_clamp_iovdd`` brings ``iovdd`` in on its own bond pad and clamps it to ``iovss`` with a wide hv "
        "NMOS. A GatPoly plate under the pad couples a fast rise of ``iovdd`` onto the clamp gate, a cap_cmim "
        "load to ``iovss`` sets the divider and an rhigh resistor holds the gate at ``iovss``, so a 1 us "
        "power-up ramp leaves the clamp off.",
        INPUT_USE,
        clamps=(("rail", "gc", "NMOS"),)),
    "ucp_clamp_vdd": Sheet(
        "ucp_clamp_vdd", "vdd supply pad with a coupled rail clamp", "sg13g2_IOPadVdd",
        "``ucp_clamp_vdd`` brings ``vdd`` in on its own bond pad and clamps it to ``iovss``, the substrate, with a "
        "wide hv NMOS. A GatPoly plate under the pad couples a fast rise of ``vdd`` onto the clamp gate, and an "
        "rhigh resistor holds the gate at ``iovss``. It has no load, because even a step of the whole 1.2 V rail "
        "leaves the gate well below threshold (``doc/clamp_vdd_sizing.rst``).",
        INPUT_USE,
        clamps=(("vdd", "gc", "NMOS"),)),
    "ucp_ground_iovss": Sheet(
        "ucp_ground_iovss", "iovss ground pad", "sg13g2_IOPadIOVss",
        "``ucp_ground_iovss`` brings ``iovss`` in on its own bond pad, which three straps join to the ``iovss`` "
        "rails on every layer from Metal3 to TopMetal2. It holds no clamp. A p+ diode in an NWell on ``iovdd`` "
        "(``dpantenna``) conducts from ``iovss`` to ``iovdd`` when ``iovdd`` is driven below ``iovss``.",
        GROUND_USE, diodes=True),
    "ucp_ground_vss": Sheet(
        "ucp_ground_vss", "vss ground pad", "sg13g2_IOPadVss",
        "``ucp_ground_vss`` brings ``vss`` in on its own bond pad, which a Metal2 bus joins to the ``vss`` rail. "
        "It holds no clamp and no ``vss`` substrate tap. An n+ diode in the substrate (``dantenna``) conducts "
        "from ``iovss`` to ``vss``, and a p+ diode in an NWell on ``iovdd`` (``dpantenna``) from ``vss`` to "
        "``iovdd``.",
        GROUND_USE, diodes=True),
    "ucp_fill10": Sheet(
        "ucp_fill10", "10 um pad ring filler", "sg13g2_Filler2000",
        "``ucp_fill10`` carries the four ring rails across a 10 um gap in the I/O row. It holds no device and no "
        "bond pad. Its edges draw the band that every Ucoupe cell draws, so it abuts them in either orientation.",
        "You place it where the kit's 10 um ``sg13g2_Filler2000`` would go ({site}, CLASS {kind})."),
    "ucp_fill5": narrow_sheet(5, "sg13g2_Filler1000"),
    "ucp_fill2": narrow_sheet(2, "sg13g2_Filler400"),
    "ucp_fill1": narrow_sheet(1, "sg13g2_Filler200", OVERHANG),
    "ucp_corner": Sheet(
        "ucp_corner", "pad ring corner", "sg13g2_Corner",
        "``ucp_corner`` turns the four ring rails through the corner of the die on every layer that the kit's "
        "corner uses. Each rail keeps its distance from both outer edges, so its right edge meets the south row "
        "and its top edge the west row. It holds no device. OpenROAD's ``place_corners`` puts one master at "
        "all four corners, and the corner array ``ucp_array_corner`` proves its junctions with every filler.",
        "You place it where the kit's ``sg13g2_Corner`` would go ({site}, CLASS {kind})."),
}


# Page

def heading(text, mark):
    return [text, mark * len(text), ""]


def provenance(run, paths, lef, extra):
    changed = f" with {run.changed} tracked file{'s' if run.changed > 1 else ''} changed" if run.changed else ""
    folders = sorted({path.parent.as_posix() for path in paths.values()})
    text = (f"*Generated by* ``{COMMAND}`` *from* ``{run.command}`` *at commit* ``{run.commit[:12]}``{changed} "
            f"*(SIGNOFF {run.verdict}), the Liberty files in* ``{', '.join(folders)}/`` *and* ``{lef}``{extra}.*")
    return [text, ""]


def layer_run(layers):
    """Layers in the kit's order, a run of neighbours written as 'A to B'."""
    order = sorted(layers, key=lambda layer: LAYER_ORDER.index(layer) if layer in LAYER_ORDER else len(LAYER_ORDER))
    known = [LAYER_ORDER.index(layer) for layer in order if layer in LAYER_ORDER]
    if len(order) > 2 and len(known) == len(order) and known == list(range(known[0], known[0] + len(known))):
        return f"{order[0]} to {order[-1]}"
    return ", ".join(order)


def pin_places(macro, shapes):
    """Where a pin's shapes lie: layers that share their boxes, then x where narrower than the cell, and y."""
    boxes = {}
    for layer, x0, y0, x1, y1 in shapes:
        boxes.setdefault(layer, set()).add((x0, y0, x1, y1))
    groups = {}
    for layer, found in boxes.items():
        groups.setdefault(tuple(sorted(found, key=lambda box: (box[1], box[0]))), []).append(layer)
    parts = []
    for found, layers in sorted(groups.items(), key=lambda item: LAYER_ORDER.index(item[1][0])
                                if item[1][0] in LAYER_ORDER else 0):
        spans = []
        for x0, y0, x1, y1 in found:
            across = "" if (x0, x1) == (0, macro.width) else f"x {plain(x0)} to {plain(x1)}, "
            spans.append(f"{across}y {plain(y0)} to {plain(y1)}")
        parts.append(f"{layer_run(layers)}: {' and '.join(spans)}")
    return "; ".join(parts)


def turned(macro, shapes):
    """A corner's pin shapes as rails: the pieces at its right edge and those at its top edge, in the same order."""
    right = sorted((layer, y0, y1) for layer, x0, y0, x1, y1 in shapes if x1 == macro.width and x0 < x1)
    top = sorted((layer, x0, x1) for layer, x0, y0, x1, y1 in shapes if y1 == macro.height and y0 < y1)
    return right if right == top and 2 * len(right) == len(shapes) else None


def pin_rows(macro, kit_rails):
    """One row a signal pin; the rails in one row where they lie exactly as the kit's."""
    rows, rails = [], []
    corner = macro.width == macro.height
    for pin, shapes in macro.pins.items():
        use = macro.uses.get(pin, "SIGNAL").lower()
        rail = sorted((layer, y0, y1) for layer, x0, y0, x1, y1 in shapes if (x0, x1) == (0, macro.width))
        if corner:
            rail = turned(macro, shapes) or []
        if use in ("power", "ground") and (corner or len(rail) == len(shapes)) and kit_rails.get(pin) == rail:
            rails.append(pin)
            continue
        if any(shape[2] < 0 for shape in shapes):
            use += ", bond pad"
        elif any(shape[4] >= macro.height for shape in shapes) and use == "signal":
            use += ", core side"
        rows.append([f"``{pin}``", macro.directions.get(pin, "").lower(), use, pin_places(macro, shapes)])
    if rails:
        where = ("the ring rails, on the layers and at the heights of the kit's 80 um cells, as 2 um wide pins at "
                 "the right edge and again at the top edge, as far from the left edge" if corner else
                 "the ring rails, on the layers and at the heights of the kit's 80 um cells")
        rows.append([", ".join(f"``{pin}``" for pin in rails), "inout", "power and ground", where])
    return rows


def figure_table(rows, run, cell):
    table = []
    for row in rows:
        if row.cell != cell:
            continue
        found = run.values.get(row.name)
        if found is None:
            raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: no value of {row.name}")
        entries = [found.get(corner, next(iter(found.values()))) for corner in CORNERS]
        values = [entry[0] for entry in entries]
        unit = row.unit or entries[0][1]
        label = SHORT.get(row.name) or ("drawn box with the bond pad" if row.name.startswith("area_") else row.about)
        table.append([f"``{row.name}``", label or row.name, unit, *(as_printed(entry[2]) for entry in entries),
                      limit_text(row), "yes" if met(row, values) else "no"])
    return table


def own_edges(run):
    """The sentence on the margin that the driver's own falling edge leaves after a long high, with the figures of
    the row whose 0.1 ns falling edge couples about as much."""
    found = run.values.get(OWN_EDGE_AFTER_LONG_HIGH)
    if found is None or any(corner not in found for corner in CORNERS):
        raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: no value of {OWN_EDGE_AFTER_LONG_HIGH} at "
                             f"{' and '.join(CORNERS)}")
    typ, slow = (as_printed(found[corner][2]) for corner in CORNERS)
    return (f"After a long high its own falling edge has about the margin of ``{OWN_EDGE_AFTER_LONG_HIGH}`` (typ {typ}, "
            f"slow {slow} V).")


def timing_rows(cells, ours, kit, kit_cell):
    """Pad capacitance, leakage and p2c delays of each cell and the kit's, at each corner."""
    columns = [(cell, ours) for cell in cells] + [(kit_cell, kit)]
    rows = []

    def add(label, unit, measure):
        entries = []
        for corner in CORNERS:
            entries += [shown(measure(library[corner], cell)) for cell, library in columns]
        rows.append([label, unit, *entries])

    add("pad capacitance", "pF", lambda library, cell: library.capacitance(cell, "pad"))
    add("leakage, mean of the pad states", "nW", leakage_nw)
    for transition, load in POINTS:
        for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            add(f"``p2c`` {edge} delay at {plain(transition)} ns, {plain(load)} pF", "ns",
                lambda library, cell, kind=kind, t=transition, c=load: library.table(cell, "p2c", "pad", kind).at(t, c)[0])
    return [cell for cell, _ in columns], rows


def bidir_rows(cell, kit_cell, ours, kit, drive):
    """The driver's and receiver's arcs at one point each, pad capacitance, leakage and drive, beside the kit's.

    A rise and a fall share an entry. drive: {corner: {figure: mA}} of the drive bench.
    """
    columns = ((ours, cell), (kit, kit_cell))
    rows = []

    def add(label, unit, measure):
        rows.append([label, unit, *(", ".join(shown(value) for value in measure(library[corner], name, corner))
                                    for corner in CORNERS for library, name in columns)])

    for pin, related, timing_type, arc, _, (transition, load), slewed in BIDIR_ARCS:
        pairs = [(("cell_rise", "cell_fall"), "delay")]
        if slewed:
            pairs.append((("rise_transition", "fall_transition"), "transition"))
        for kinds, what in pairs:
            add(f"{arc} rise, fall {what} at {plain(transition)} ns, {plain(load)} pF", "ns",
                lambda library, name, _, pin=pin, related=related, kinds=kinds, timing_type=timing_type,
                t=transition, c=load: [library.table(name, pin, related, kind, timing_type).at(t, c)[0]
                                       for kind in kinds])
    add("``pad`` capacitance", "pF", lambda library, name, _: [library.capacitance(name, "pad")])
    add("leakage, mean of the states", "nW", lambda library, name, _: [leakage_nw(library, name)])

    # Set the drive bench's currents beside the kit's drive_current
    add(DRIVE_LABEL, "mA", lambda library, name, corner: [drive[corner][key] if name == cell
                                                          else drive_current(library, name) for key in DRIVE_KEYS])
    return [name for _, name in columns], rows


def drive_current(library, cell):
    """The drive_current attribute of a cell's pad pin, in mA."""
    found = library.cell(cell).pins.get("pad")
    value = found.get("drive_current") if found is not None else None
    if value is None:
        raise DatasheetError(f"{library.path}: cell {cell} has no drive_current on pin pad")
    try:
        return float(value)
    except ValueError:
        raise DatasheetError(f"{library.path}: the drive_current {value!r} of {cell} is not a number") from None


def model_delays(cell, arcs, libs):
    """Sentences that name the Liberty entries of the Verilog model's specify paths.

    arcs: (pin, related, timing_type, name, shown) of each path in the page's order, with the words that name it
    where there are several, and the (transition, load) at which the page's table gives its entries, or None.
    """
    groups = {}
    for pin, related, timing_type, name, shown_at in arcs:
        above = shown_at and f"input transition {plain(shown_at[0])} ns and load {plain(shown_at[1])} pF"
        for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            text, point = delay(cell, pin, related, kind, libs["typ"], libs["slow"], timing_type)
            entries = groups.setdefault((":" in text, point, point == above), {}).setdefault(name, [])
            entries.append(f"{shown(float(text))} ns {edge}" if ":" not in text else edge)
    sentences = []
    for number, ((spread, point, above), found) in enumerate(groups.items()):
        subject = f"``verilog/{cell}.v``" if number == 0 else "It"
        named = words([name for name in found if name]) if any(found) else ""
        if spread:
            where = "the typ entries above" if above else f"the typ entries at {point}"
            sentences.append(f"{subject} gives {named or 'its delays'} as min:typ:max, {where} as min and typ and the "
                             "slow ones as max.")
        elif above:
            sentences.append(f"{subject} takes the slow entries above{' for ' + named if named else ''}, the smallest "
                             "of their tables.")
        else:
            values = words([value for entries in found.values() for value in entries])
            sentences.append(f"{subject} takes the slow table's smallest entries{' for ' + named if named else ''}, "
                             f"{values}, at {point}.")
    return " ".join(sentences)


def bidir_not_simulated(run, cell, libs):
    """The words on what signoff leaves out of the cell, once the run's arcs check is found to leave out just that."""
    skipped, unshown, measured = arcs_gaps(run, cell)
    types = {timing.get("timing_type", "combinational") for _, _, timing in libs["typ"].arcs(cell)}
    pins = {pin for pin, group in libs["typ"].cell(cell).pins.items() if group.get("capacitance") is not None}
    found = (skipped & types, unshown, pins - measured)
    if found != BIDIR_GAPS:
        raise DatasheetError(f"{run.folder / 'report.json'}: the arcs check leaves out of {cell} {listed(found)} "
                             "(skipped entry types; items without an input sequence; pins without a measured "
                             f"capacitance), where the page states {listed(BIDIR_GAPS)}; change BIDIR_GAPS and "
                             "BIDIR_NOT_SIMULATED in ucp/docs/page.py")
    return BIDIR_NOT_SIMULATED


def listed(parts):
    return "; ".join(", ".join(sorted(part)) or "none" for part in parts)


def coupling_rows(netlist, sheet):
    """Clamp, plate, load and hold of each coupled clamp at both corners, and the hand calculation's extremes."""
    columns, holds = {}, {}
    for mode, net, name in sheet.clamps:
        settings = handcalc.MODES[mode]
        width, lengths = clamp_width(netlist, net, settings["clamp"])
        nodes = {corner: handcalc.gate(netlist, mode, corner, handcalc.THRESHOLDS[(mode, corner)], net=net)
                 for corner in CORNERS}
        plate = netlist.coupling(net).get(settings["pad"], 0.0) * 1e15
        drawn = PLATES[(sheet.cell, net)]
        loads = sum(d.params["w"] * d.params["l"] * d.params.get("m", 1.0) for d in netlist.devices
                    if d.model == "cap_cmim" and net in d.nets[:2]) * 1e12
        extremes = handcalc.report(netlist, mode, net=net)
        holds[name] = extremes["hold_rlow_ns"]
        columns[name] = [
            [f"{plain(round(width, 3))} by {' and '.join(plain(length) for length in lengths)}"] * 2,
            [plain(round((drawn[2] - drawn[0]) * (drawn[3] - drawn[1]), 1))] * 2,
            [shown(plate)] * 2,
            [plain(round(loads, 1))] * 2,
            [shown(nodes[corner].load * 1e15) for corner in CORNERS],
            [shown(nodes[corner].ohms / 1e3) for corner in CORNERS],
            [shown(extremes[f"overdrive_{corner}_v"]) for corner in CORNERS],
            [shown(extremes[f"margin_{corner}_v"]) for corner in CORNERS]]
    labels = [("clamp W by L", "um"), ("plate, GatPoly drawn", "um2"), ("plate to pad, extracted", "fF"),
              ("load, cap_cmim drawn", "um2"), ("load", "fF"),
              ("hold, rhigh", "kohm"), ("overdrive, worse plate end", "V"), ("margin, worse plate end", "V")]
    rows = [[label, unit] + [entry for name in columns for entry in columns[name][i]]
            for i, (label, unit) in enumerate(labels)]
    return list(columns), rows, holds


def page(sheet, context):
    """The text of one datasheet; its plot is written beside it."""
    run, libs, kit_libs = context["run"], context["libraries"], context["kit_libraries"]
    cell = sheet.cell
    lef_path = Path("lef") / f"{cell}.lef"
    try:
        _, macros = read_lef(context["root"] / lef_path)
    except TemplateError as error:
        raise DatasheetError(str(error)) from None
    if cell not in macros:
        raise DatasheetError(f"{lef_path}: no MACRO {cell}")
    macro = macros[cell]
    hanging = next((pin for pin, shapes in macro.pins.items() if any(shape[2] < 0 for shape in shapes)), None)
    extra = ""
    if sheet.compare_with:
        extra = (f"*, and the pad benches by* ``signoff sim`` *at commit* ``{context['tree'][0][:12]}``")
    if sheet.diodes:
        extra = (f"*, and the diode bench by* ``signoff sim`` *at commit* ``{context['tree'][0][:12]}``")
    lines = [f".. written by {GENERATOR} ({COMMAND}); do not edit", ""]
    lines += heading(f"{cell}: {sheet.title}", "=")
    lines += [f"{sheet.about} {sheet.use.format(site=macro.site, kind=macro.kind, pin=hanging)}", ""]
    lines += provenance(run, context["liberty_paths"], lef_path, extra)

    # Pins
    lines += heading("Pins", "-")
    lines += list_table(["pin", "direction", "use", "shapes (um)"], pin_rows(macro, context["kit_rails"]),
                        [14, 8, 14, 64])

    # Figures of the specification
    figures = figure_table(context["rows"], run, cell)
    lines += heading(f"Figures at typ ({context['corners']['typ']}) and slow ({context['corners']['slow']})", "-")
    if figures:
        lines += list_table(["row", "figure", "unit", "typ", "slow", "limit", "met"], figures,
                            [20, 38, 5, 7, 7, 14, 4])
    else:
        lines += ["No row of the specification bears on this cell.", ""]
    drawn = run.figures.get(f"{cell}.area_um2")
    if drawn is None:
        raise DatasheetError(f"{run.folder / 'report.json'}: no figure {cell}.area_um2")
    drawn = drawn["value"] if isinstance(drawn, dict) else drawn
    lines += [f"The cell is {plain(macro.width)} by {plain(macro.height)} um, {shown(drawn)} um2"
              f"{' with the bond pad' if hanging else ' drawn'}. " + (f"{own_edges(run)} " if sheet.drive else "")
              + checks_sentence(run, cell, *faults_of(run, context["config"], cell)), ""]

    # Beside the kit's cell
    lines += heading(f"Beside the kit's {sheet.kit}", "-")
    if macro.kind.startswith("PAD INPUT"):
        cells = [cell] + ([sheet.compare_with] if sheet.compare_with else [])
        names, timing = timing_rows(cells, libs, kit_libs, sheet.kit)
        text = "The Liberty files give the first six rows, the kit's without its bond pad."
        if sheet.compare_with:
            text = text[:-1] + ", and the pad bench the rest."
            for key, label, unit in PAD_BENCH:
                entries = []
                for corner in CORNERS:
                    entries += [as_printed(context["pads"][name][corner][key]) for name in cells] + ["n/a"]
                timing.append([label, unit, *entries])
        header = ["figure", "unit"] + [f"``{name}`` {corner}" for corner in CORNERS for name in names]
        lines += list_table(header, timing)
        lines += [f"{text} {model_delays(cell, [('p2c', 'pad', None, '', None)], libs)}", ""]
    elif macro.kind.startswith("PAD INOUT"):
        drive = {corner: {key: context["figure"](sheet.drive, corner, key) for key in DRIVE_KEYS}
                 for corner in CORNERS}
        names, rows = bidir_rows(cell, sheet.kit, libs, kit_libs, drive)
        lines += list_table(["figure", "unit"] + [f"``{name}`` {corner}" for corner in CORNERS for name in names], rows)
        arcs = [(pin, related, timing_type, name, point)
                for pin, related, timing_type, _, name, point, _ in BIDIR_ARCS]
        lines += [f"The ``{sheet.drive}`` bench and the kit's ``drive_current`` give the last row and the Liberty "
                  "files the rest. This cell's ``pad`` capacitance, measured with the driver off, holds the bond pad, "
                  "which the kit's excludes, and its disable ends as the released pad moves 10 % of vddio into 1 kohm "
                  f"to the other rail. {model_delays(cell, arcs, libs)}", ""]
    elif sheet.diodes:
        header, rows, shorted = diode_rows(cell, sheet.kit, context)
        lines += list_table(header, rows)
        lines += [DIODES_FORWARD + shorted, ""]
    elif macro.kind.startswith("PAD POWER"):
        ours = clamp_width(context["netlist"](cell), sheet.clamps[0][1], "sg13_hv_nmos")[0]
        theirs = kit_clamp_width(context["pdk_root"])
        pairs = ((libs, cell), (kit_libs, sheet.kit))
        rows = [["clamp NMOS W at L 0.6 um", "um", *[plain(round(ours, 3)), plain(round(theirs, 3))] * 2],
                ["leakage", "nW", *(shown(leakage_nw(library[corner], name)) for corner in CORNERS
                                    for library, name in pairs)]]
        lines += ["The clamp widths come from the extracted netlist and the kit's SPICE netlist, and the leakage from "
                  "each library's Liberty files. The kit's cell triggers its clamp with an RC timer.", ""]
        lines += list_table(["figure", "unit"] + [f"``{name}`` {corner}" for corner in CORNERS for _, name in pairs],
                            rows)
    else:
        if sheet.kit not in context["kit_macros"]:
            raise DatasheetError(f"{KIT_LEF}: no MACRO {sheet.kit}")
        lines += [f"Both are {plain(macro.width)} um wide and CLASS {macro.kind}. The Liberty files give ``{cell}`` "
                  f"a leakage of {shown(leakage_nw(libs['typ'], cell))} nW at typ, and the kit's Liberty files hold "
                  f"no {'corner' if macro.width == macro.height else 'filler'}.", ""]

    # Coupling
    if sheet.clamps:
        netlist = context["netlist"](cell)
        names, rows, holds = coupling_rows(netlist, sheet)
        svg = Path(f"{cell}_coupling.svg")
        thresholds, series, caption = context["plot"](sheet)
        plot(series, thresholds, context["out"] / svg, f"{cell}: clamp gate peak against the pulse on the pad")
        lines += heading("Coupling", "-")
        lines += [f".. figure:: {svg.as_posix()}", "   :align: right", f"   :width: {PLOT_SHARE * 100:g}%", "",
                  f"   {caption}", ""]
        held = " and ".join(f"{shown(value)} ns ({name})" for name, value in holds.items())
        modes = " and ".join(mode for mode, _, _ in sheet.clamps)
        lines += [f"``ucp.study.handcalc --report`` (``--mode`` {modes}) on the run's netlist gives the last two rows at "
                  f"the worse end of the 9 % plate spread, and holds of {held} at the low rhigh corner at 125 C.", ""]
        lines += list_table(["part", "unit"] + [f"{name} {corner}" for name in names for corner in CORNERS], rows)
    if sheet.cell == "ucp_in_cc":
        lines += [HAND_HOLD_LIMIT.format(**HAND_HOLD_FLOOR), "", PLATE_CHOICE, ""]
    if sheet.clamps or sheet.cell == "ucp_in_gg":
        lines += heading("Not simulated", "-")
        more = f" {bidir_not_simulated(run, cell, libs)}" if macro.kind.startswith("PAD INOUT") else ""
        lines += [NOT_SIMULATED + more, ""]
    return "\n".join(lines).rstrip() + "\n"
