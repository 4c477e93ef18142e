"""LEF abstracts of the pad cells."""

import klayout.db as db

from ..kit import LAYER_ORDER

GDS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
       "TopMetal1": (126, 0), "TopMetal2": (134, 0)}

# Front-end layers and the cut stack, as the kit's antenna rule deck (section 7.1, Antenna Rules) reads them
FRONT = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD_block": (7, 21), "pSD": (14, 0),
         "PolyRes": (128, 0)}
STACK = [("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
         ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)),
         ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)), ("TopVia2", (133, 0)), ("TopMetal2", (134, 0))]


def number(value):
    return f"{value:.3f}"


def write(path, name, kind, site, width, height, pins, order, gds, generator):
    """Write one macro: pins as drawn, and an obstruction over the cell on every layer with other metal."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    unit = layout.dbu

    # Group pin shapes by port and layer
    shapes, kinds = {}, {}
    for net, layer, x0, y0, x1, y1, direction, use in pins:
        shapes.setdefault(net, {}).setdefault(layer, []).append((x0, y0, x1, y1))
        kinds[net] = (direction.upper(), use.upper())
    missing = [net for net in shapes if net not in order]
    if missing:
        raise ValueError(f"{name}: ports {missing} are not in the port order")

    lines = [f"# {name}: written by {generator}; do not edit", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", f"  CLASS {kind} ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {name} 0.000 0.000 ;",
             f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y R90 ;", f"  SITE {site} ;"]
    signals = [net for net in order if net in shapes and kinds[net][1] == "SIGNAL"]
    antennas = antenna_areas(layout, top, {net: shapes[net] for net in signals})
    for net in [net for net in order if net in shapes]:
        direction, use = kinds[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in antennas:
            lines += antenna_lines(*antennas[net], min(shapes[net], key=LAYER_ORDER.index))
        for layer in sorted(shapes[net], key=LAYER_ORDER.index):
            for box in sorted(shapes[net][layer], key=lambda box: (box[1], box[0])):
                lines += ["    PORT", f"      LAYER {layer} ;", "        RECT " + " ".join(map(number, box)) + " ;", "    END"]
        lines.append(f"  END {net}")

    # Obstruct the whole cell on each layer that holds metal outside the pins
    obstructed = []
    for layer in LAYER_ORDER:
        metal = db.Region(top.begin_shapes_rec(layout.layer(*GDS[layer])))
        for box in shapes_on(shapes, layer):
            metal -= db.Region(db.DBox(*box).to_itype(unit))
        if not metal.is_empty():
            obstructed.append(layer)
    if obstructed:
        lines.append("  OBS")
        for layer in obstructed:
            lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {number(width)} {number(height)} ;"]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))


def shapes_on(shapes, layer):
    return [box for by_layer in shapes.values() for box in by_layer.get(layer, [])]


def antenna_areas(layout, top, pins):
    """{pin: (gate um2, diffusion um2)} on each pin's net, joined as the kit's antenna rule deck joins it.

    Magic writes a poly resistor's body on PolyRes alone, which the antenna deck does not read. The
    kit's extra deck takes GatPoly and PolyRes together as the drawn poly, and so does this, so a pin
    reaches the gates behind a poly resistor.
    """
    if not pins:
        return {}
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    front = {name: netlist.make_layer(layout.layer(*pair), name) for name, pair in FRONT.items()}
    stack = [(name, netlist.make_layer(layout.layer(*pair), name) if name != "Cont" else front["Cont"])
             for name, pair in STACK]

    # Derive the gate and the diode as the deck does
    activ, poly = front["Activ"], front["GatPoly"] + front["PolyRes"]
    gate = poly & activ
    field = poly - activ
    source = activ - poly
    diode = (source - (front["pSD"] + front["nSD_block"])) + (source & front["pSD"])
    for region, name in ((gate, "gate"), (field, "poly_on_field"), (diode, "diode")):
        netlist.register(region, name)

    # Connect the layers in the deck's order
    for region in (gate, field, diode) + tuple(region for _, region in stack):
        netlist.connect(region)
    for region in (gate, field, diode):
        netlist.connect(region, front["Cont"])
    netlist.connect(field, gate)
    for (_, lower), (_, upper) in zip(stack, stack[1:]):
        netlist.connect(lower, upper)
    netlist.extract_netlist()

    # Probe each pin at the middle of its first shape on its lowest layer
    layers = dict(stack)
    unit = layout.dbu
    found = {}
    for pin, by_layer in pins.items():
        layer = min(by_layer, key=LAYER_ORDER.index)
        x0, y0, x1, y1 = by_layer[layer][0]
        net = netlist.probe_net(layers[layer], db.DPoint((x0 + x1) / 2, (y0 + y1) / 2))
        if net is None:
            raise ValueError(f"{top.name}: no net under pin {pin} on {layer}")
        areas = [netlist.shapes_of_net(net, region, True).merged().area() * unit * unit for region in (gate, diode)]
        found[pin] = tuple(areas)
    return found


def antenna_lines(gate, diffusion, layer):
    """The pin's antenna statements in the form of the kit's standard-cell LEF; no gate, no gate area."""
    lines = [f"    ANTENNADIFFAREA {diffusion:.4f} LAYER {layer} ;"]
    if gate > 0:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER {layer} ;"]
    return lines
