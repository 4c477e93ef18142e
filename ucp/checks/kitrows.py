"""Rows of Ucoupe fillers and corner between kit cells."""

import argparse
import sys
from pathlib import Path

from ..kit import BONDPAD, CORNER_CELL, ROOT, TemplateError
from ..kit import read as read_template
from .junctions import GROUPS, NARROW, JunctionError, read_groups, read_layout, read_macros

FILLERS = ("ucp_fill1", "ucp_fill2", "ucp_fill5", "ucp_fill10")
CORNER = "ucp_corner"
GAP = 200.0       # um between rows, as between the clips of one kit DRC run
BELOW = -1000.0   # um, the top of the rows, clear of a die placed at the origin

# Orientations as the segment's ring places its cells, each (angle, mirror) of a KLayout transformation
ORIENTS = {"N": (0, False), "FN": (180, True), "FS": (0, True), "FW": (90, True)}


class RowsError(Exception):
    pass


def kit_members(groups):
    """One kit cell of each edge-band group, the kit's corner first, then the pads and fillers in the file's order."""
    members = [group[0] for group in groups]
    return sorted(members, key=lambda name: name != CORNER_CELL)


def rows(members, fillers, corner=True):
    """Rows as lists of masters along a side, kit cells between Ucoupe spacers.

    With the corner, each row runs from one Ucoupe corner to the next through a kit cell more than there are
    fillers, the fillers between them in order, and every kit cell takes each place of a row once, so that each
    of its sides meets each filler and the corner. Without the corner, a row a filler sets that filler on both
    sides of every kit cell.
    """
    cells = [name for name in members if name != CORNER_CELL]
    if not corner:
        return [[filler] + [item for cell in cells for item in (cell, filler)] for filler in fillers]
    found = []
    for start in range(len(cells)):
        row = [CORNER]
        for step in range(len(fillers) + 1):
            row += [cells[(start + step) % len(cells)], fillers[step] if step < len(fillers) else CORNER]
        found.append(row)
    return found


def kit_corner_arms(members, fillers):
    """The kit's corner with a filler on each arm and a kit cell beyond it: [(right arm, top arm)]."""
    if CORNER_CELL not in members:
        return []
    cells = [name for name in members if name != CORNER_CELL]
    arms = [[filler, cells[number % len(cells)]] for number, filler in enumerate(fillers)]
    return [(arms[number], arms[number + 1] if number + 1 < len(arms) else []) for number in range(0, len(arms), 2)]


def load_cells(layout, sources, names):
    """Read the named cells into layout from the source layouts, keeping a cell the layout already holds."""
    import klayout.db as db

    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for source in sources:
        if not Path(source).is_file():
            raise RowsError(f"{source}: no such file")
        try:
            layout.read(str(source), options)
        except RuntimeError as error:
            raise RowsError(f"{source}: cannot read: {error}") from None
    for name in names:
        if layout.cell(name) is None:
            raise RowsError(f"no layout given holds {name}")


def place(layout, top, name, orient, x, y, width, height, bond=None):
    """Place a master in an orientation of ORIENTS with its boundary's lower left at (x, y); return its box.

    bond: the bond pad's offset from the cell's origin, where the ring gives the cell the platform's bond pad.
    """
    import klayout.db as db

    angle, mirror = ORIENTS[orient]
    trans = db.DCplxTrans(1, angle, mirror, 0, 0)
    box = db.DBox(0, 0, width, height).transformed(trans)
    trans = db.DCplxTrans(db.DVector(x - box.left, y - box.bottom)) * trans
    top.insert(db.DCellInstArray(layout.cell(name).cell_index(), trans))
    if bond is not None:
        top.insert(db.DCellInstArray(layout.cell(BONDPAD).cell_index(), trans * db.DCplxTrans(*bond)))
    return x, y, x + box.width(), y + box.height()


def place_row(layout, top, row, macros, y, south, bond):
    """Place a row with its top at y, along a south side from its west corner or, not south, along a west side
    from its south corner; return the bottom of what it placed, bond pads included."""
    sizes = [(float(macros[name].width), float(macros[name].height)) for name in row]
    height = max(height for _, height in sizes)
    length = sum(width for width, _ in sizes)
    bottom = y - height - float(macros[BONDPAD].height) if south else y - length
    along = 0.0
    for number, (name, (width, cell_height)) in enumerate(zip(row, sizes)):
        if name in (CORNER, CORNER_CELL):
            orient = "N" if number == 0 else ("FN" if south else "FS")
        else:
            orient = "N" if south else "FW"
        if south:
            place(layout, top, name, orient, along, y - height, width, cell_height, bond(name))
        else:
            place(layout, top, name, orient, 0.0, bottom + along, width, cell_height, bond(name))
        along += width
    return bottom


def write(path, macros, groups, sources, fillers=FILLERS, corner=True, base=None):
    """Write the rows below the base layout's top cell, or alone, into path; return the count of rows.

    Each kit pad gets the platform's bond pad where the segment's ring puts it, so that a kit pad stands
    here as it does in the segment and its run alone serves both. Rows alternate between the south side's
    orientation and the west side's, so that the corner meets kit cells on both of its arms.
    """
    import klayout.db as db

    try:
        bond = read_template().bondpad_offset
    except TemplateError as error:
        raise RowsError(str(error)) from None
    members = kit_members(groups)
    if base is None:
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("kitdrc_rows")
    else:
        try:
            layout, top = read_layout(base)
        except JunctionError as error:
            raise RowsError(str(error)) from None
    pads = {name for name in members if macros[name].kind != NARROW and name != CORNER_CELL}
    names = set(members) | set(fillers) | ({CORNER} if corner else set()) | {BONDPAD}
    for name in sorted(names):
        if name not in macros:
            raise RowsError(f"no LEF given holds {name}")
    load_cells(layout, sources, sorted(names))

    def offset(name):
        return bond if name in pads else None

    # Place the rows one below the other
    found = rows(members, fillers, corner)
    y = BELOW
    for number, row in enumerate(found):
        y = place_row(layout, top, row, macros, y, number % 2 == 0, offset) - GAP

    # Set the kit's corner with its arms below them, the top arm along a west side
    arms = kit_corner_arms(members, fillers)
    for right, above in arms:
        size = float(macros[CORNER_CELL].height)
        length = sum(float(macros[name].width) for name in above)
        bottom = y - length - size - float(macros[BONDPAD].height)
        place(layout, top, CORNER_CELL, "N", 0.0, bottom, size, size)
        along = size
        for name in right:
            width, height = float(macros[name].width), float(macros[name].height)
            place(layout, top, name, "N", along, bottom, width, height, offset(name))
            along += width
        along = bottom + size
        for name in above:
            width, height = float(macros[name].width), float(macros[name].height)
            place(layout, top, name, "FW", 0.0, along, width, height, offset(name))
            along += width
        y = bottom - GAP

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return len(found) + len(arms)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.checks.kitrows",
                                     description="Write rows that set each Ucoupe filler and the corner between kit "
                                                 "cells of every edge-band group, for the kit's DRC")
    parser.add_argument("--kit-gds", type=Path, required=True, help="layout of the kit's I/O cells")
    parser.add_argument("--kit-lef", type=Path, required=True, help="LEF of the kit's I/O cells")
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="LEF of the bond pad and the Ucoupe cells")
    parser.add_argument("--gds", type=Path, nargs="+", required=True,
                        help="layouts of the bond pad and the Ucoupe cells")
    parser.add_argument("--groups", type=Path, default=GROUPS, help="kit cells of equal edge bands, a group a line")
    parser.add_argument("--fillers", nargs="+", default=list(FILLERS), help="Ucoupe fillers to set between kit cells")
    parser.add_argument("--no-corner", action="store_true", help="leave the Ucoupe corner out")
    parser.add_argument("--base", type=Path, help="a layout whose top cell the rows join, below its origin")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "kitdrc" / "rows.gds", help="layout to write")
    options = parser.parse_args(arguments)

    try:
        macros = read_macros([options.kit_lef, *options.lef])[0]
        groups = read_groups(options.groups, macros)
        count = write(options.out, macros, groups, [options.kit_gds, *options.gds], options.fillers,
                      not options.no_corner, options.base)
    except (JunctionError, RowsError) as error:
        print(f"kitrows: {error}", flush=True)
        return 2
    print(f"kitrows: {count} rows of {', '.join(options.fillers)}{'' if options.no_corner else ' and ' + CORNER} "
          f"between kit cells in {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
