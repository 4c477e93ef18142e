"""Layers that Magic leaves off, added to its GDS with KLayout."""

import klayout.db as db

DFPAD = (41, 0)
PASSIV = (9, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
RESISTOR_MARGIN = 0.18  # Rhi.e
BLOCK_SPACE = 0.31  # EXTB.b


def finish(source, target, cell, dfpad=None, rhigh=()):
    """Copy source to target, redrawing dfpad and marking poly resistors.

    dfpad: (x0, y0, x1, y1) in um, which replaces the dfpad that Magic writes over the
    opening. rhigh: bodies in um of rhigh resistors, whose pSD gets an equal nSD.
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

    # Block extraction over every poly resistor and its heads, where Magic has not
    bodies = db.Region(top.shapes(layout.layer(*POLYRES)))
    block_layer = layout.layer(*EXTBLOCK)
    if not bodies.is_empty() and top.shapes(block_layer).is_empty():
        poly = db.Region(top.shapes(layout.layer(*GATPOLY))).interacting(bodies)
        margin = round(RESISTOR_MARGIN / unit)
        top.shapes(block_layer).insert((bodies + poly).merged().sized(margin))

    # Close the gaps that Magic leaves between the blocks of neighbouring resistors (EXTB.b)
    block = db.Region(top.shapes(block_layer))
    if not block.is_empty():
        half = round(BLOCK_SPACE / 2 / unit) + 1
        top.shapes(block_layer).clear()
        top.shapes(block_layer).insert(block.sized(half).sized(-half))

    # Give rhigh an nSD equal to its pSD
    marked = db.Region([db.DBox(*box).to_itype(unit) for box in rhigh])
    if not marked.is_empty():
        implant = db.Region(top.shapes(layout.layer(*PSD))).interacting(marked)
        top.shapes(layout.layer(*NSD)).insert(implant)
    layout.write(str(target))
