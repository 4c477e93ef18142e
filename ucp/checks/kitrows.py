"""Rows of Ucoupe fillers and corner between kit cells."""

import argparse
import sys
from pathlib import Path

from ..kit import BONDPAD, CORNER_CELL, ROOT, TemplateError
from ..kit import read as read_template
from .junctions import GROUPS, NARROW, JunctionError, read_groups, read_layout, read_macros

FILLERS = ("ucp_fill1", "ucp_fill2", "ucp_fill5", "ucp_fill10")
CORNER = "ucp_corner"
CHAIN = 3         # kit cells in one row, each with a Ucoupe filler on both sides
GAP = 200.0       # um between rows, as between the clips of one kit DRC run
BELOW = -1000.0   # um, the top of the rows, clear of a die placed at the origin


class RowsError(Exception):
    pass


def kit_members(groups):
    """One kit cell of each edge-band group, the kit's corner first, then the pads and fillers in the file's order."""
    members = [group[0] for group in groups]
    return sorted(members, key=lambda name: name != CORNER_CELL)


def filler_rows(filler, members):
    """Rows of (master, orientation) with the filler on both sides of each kit cell; the kit's corner shows one side."""
    rows, chain = [], []
    for member in members:
        chain.append(member)
        if len(chain) == CHAIN or member == members[-1]:
            row = [] if chain[0] == CORNER_CELL else [(filler, "R0")]
            for name in chain:
                row += [(name, "R0"), (filler, "R0")]
            rows.append(row)
            chain = []
    return rows


def corner_pairs(members):
    """The Ucoupe corner with a kit cell on each arm; every kit cell meets it once with each side."""
    cells = [name for name in members if name != CORNER_CELL]
    return [(cells[i], cells[(i + 1) % len(cells)]) for i in range(len(cells))]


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
    """Place a master with its boundary's lower left at (x, y), upright or turned as the west row turns it.

    bond: the bond pad's offset from the cell's origin, where the ring gives the cell the platform's bond pad.
    """
    import klayout.db as db

    if orient == "R0":
        trans = db.DCplxTrans(1, 0, False, x, y)
    else:
        trans = db.DCplxTrans(1, 270, False, x, y + width)
    top.insert(db.DCellInstArray(layout.cell(name).cell_index(), trans))
    if bond is not None:
        top.insert(db.DCellInstArray(layout.cell(BONDPAD).cell_index(), trans * db.DCplxTrans(*bond)))
    return (x, y, x + (width if orient == "R0" else height), y + (height if orient == "R0" else width))


def write(path, macros, groups, sources, fillers=FILLERS, corner=True, base=None):
    """Write the rows below the base layout's top cell, or alone, into path; return the count of rows.

    Each kit pad gets the platform's bond pad where the segment's ring puts it, so that a kit pad stands
    here as it does in the segment and its run alone serves both.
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
    names = set(members) | set(fillers) | ({CORNER} if corner else set()) | ({BONDPAD} if pads else set())
    for name in sorted(names):
        if name not in macros:
            raise RowsError(f"no LEF given holds {name}")

    def offset(name):
        return bond if name in pads else None
    load_cells(layout, sources, sorted(names))

    # Rows of each filler between kit cells
    y, count = BELOW, 0
    for filler in fillers:
        for row in filler_rows(filler, members):
            x = 0.0
            height = max(float(macros[name].height) for name, _ in row)
            for name, orient in row:
                box = place(layout, top, name, orient, x, y - height, float(macros[name].width),
                            float(macros[name].height), offset(name))
                x = box[2]
            y -= height + GAP
            count += 1

    # The corner with a kit cell on its right arm, upright, and on its top arm, turned as the west row is
    if corner:
        size = float(macros[CORNER].width)
        for right, above in corner_pairs(members):
            bottom = y - size - float(macros[above].width)
            place(layout, top, CORNER, "R0", 0.0, bottom, size, size)
            place(layout, top, right, "R0", size, bottom, float(macros[right].width), float(macros[right].height),
                  offset(right))
            place(layout, top, above, "R270", 0.0, bottom + size, float(macros[above].width),
                  float(macros[above].height), offset(above))
            y = bottom - GAP
            count += 1

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return count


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
