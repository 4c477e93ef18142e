"""LEF abstracts of the pad cells."""

import klayout.db as db

from .template import LAYER_ORDER

GDS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
       "TopMetal1": (126, 0), "TopMetal2": (134, 0)}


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
    for net in [net for net in order if net in shapes]:
        direction, use = kinds[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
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
