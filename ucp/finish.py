"""Layers that Magic leaves off, added to its GDS with KLayout."""

import klayout.db as db

DFPAD = (41, 0)
PASSIV = (9, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
RHIGH_MARK = (28, 0)  # SalBlock over a poly resistor body


def finish(source, target, cell, dfpad=None, rhigh=()):
    """Copy source to target, redrawing dfpad and marking poly resistors.

    dfpad: (x0, y0, x1, y1) in um, which replaces the dfpad that Magic writes over the
    opening. rhigh: boxes in um of rhigh bodies, which also need nSD.
    """
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{source}: no cell {cell}")
    top.flatten(True)
    unit = layout.dbu

    # Redraw dfpad
    if dfpad is not None:
        pad_layer = layout.layer(*DFPAD)
        top.shapes(pad_layer).clear()
        top.shapes(pad_layer).insert(db.DBox(*dfpad).to_itype(unit))

    # Block extraction over every poly resistor
    resistors = db.Region(top.shapes(layout.layer(*POLYRES)))
    if not resistors.is_empty():
        top.shapes(layout.layer(*EXTBLOCK)).insert(resistors)
    for box in rhigh:
        top.shapes(layout.layer(*NSD)).insert(db.DBox(*box).to_itype(unit))
    layout.write(str(target))
