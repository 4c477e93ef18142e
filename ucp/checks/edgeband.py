"""Edge band comparison."""

import argparse
import dataclasses
import functools
import sys
from pathlib import Path

import klayout.db as db

from ..kit import CORNER_SITE, ROOT, TemplateError, read_lef
from ..views.liberty import shown
from .layout import load as layout_file

GRID = 0.001
INSIDE = 2000
OUTSIDE = 1000
NAMES = {(1, 0): "Activ", (5, 0): "GatPoly", (6, 0): "Cont", (7, 0): "nSD", (8, 0): "Metal1", (10, 0): "Metal2",
         (14, 0): "pSD", (19, 0): "Via1", (29, 0): "Via2", (30, 0): "Metal3", (31, 0): "NWell", (49, 0): "Via3",
         (50, 0): "Metal4", (66, 0): "Via4", (67, 0): "Metal5", (125, 0): "TopVia1", (126, 0): "TopMetal1",
         (133, 0): "TopVia2", (134, 0): "TopMetal2"}
PURPOSES = {0: "", 2: " pin"}
POLYGONS = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths


class EdgeBandError(Exception):
    pass


@dataclasses.dataclass
class Bands:
    label: str
    cell: str
    width: int
    left: dict = dataclasses.field(repr=False)   # (layer, datatype): region, x from -1 to 2 um
    right: dict = dataclasses.field(repr=False)  # same, moved by -W, x from -2 to 1 um
    inside: int = INSIDE                         # the band's depth inside the cell, less in a narrow cell
    corner: bool = False                         # left holds the top band, turned as the west row meets it


def layer_name(key):
    base = NAMES.get((key[0], 0))
    if base is None or key[1] not in PURPOSES:
        return f"{key[0]}/{key[1]}"
    return f"{key[0]}/{key[1]} {base}{PURPOSES[key[1]]}"


@functools.cache
def lef_macros(path):
    """Macros of one LEF file, in its order."""
    try:
        return read_lef(path)[1]
    except TemplateError as error:
        raise EdgeBandError(str(error)) from None
    except OSError as error:
        raise EdgeBandError(f"{path}: cannot read: {error}") from None


def lef_macro(cell, lef):
    """A macro with a SIZE from its LEF; lef is one LEF file or a folder of NAME.lef files."""
    path = lef if lef.is_file() else lef / f"{cell}.lef"
    if not path.is_file():
        raise EdgeBandError(f"{path}: no such file (give --width {cell}=W for a cell without LEF)")
    macros = lef_macros(path)
    if cell not in macros:
        raise EdgeBandError(f"{path}: no MACRO {cell}")
    macro = macros[cell]
    if macro.width == 0 and macro.height == 0:
        raise EdgeBandError(f"{path}: MACRO {cell} has no SIZE")
    if macro.width <= 0:
        raise EdgeBandError(f"{path}: MACRO {cell} has width {macro.width}")
    return macro


def lef_width(cell, lef):
    """Width of a macro from its LEF SIZE, in um."""
    return lef_macro(cell, lef).width


def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        raise EdgeBandError(f"{path}: holds no cell")
    if len(tops) == 1:
        return tops[0]
    named = [cell for cell in tops if cell.name == path.stem]
    if not named:
        raise EdgeBandError(f"{path}: {len(tops)} top cells and none named {path.stem}")
    return named[0]


def clipped(layout, cell, index, box):
    """Polygons of one layer within a box, flattened, merged and on the 1 nm grid."""
    scale = layout.dbu / GRID
    search = box.transformed(db.ICplxTrans(1 / scale)).enlarged(1, 1)
    shapes = cell.begin_shapes_rec_touching(index, search)
    shapes.shape_flags = POLYGONS
    region = db.Region(shapes)
    if abs(scale - 1) > 1e-9:
        region.transform(db.ICplxTrans(scale))
    return region.merged() & db.Region(box)


def load(path):
    return layout_file(path, EdgeBandError)


def cell_bands(layout, cell, width, label, path, height=None):
    """Bands of one cell of a layout, its width in nm; with a height, the bands of a corner.

    A cell narrower than the band gives its whole width. A corner's right band meets the south row,
    and its top band, mirrored at the diagonal, meets the west row and stands in for its left band.
    """
    if cell.bbox().empty():
        raise EdgeBandError(f"{path}: cell {cell.name} holds no shapes")
    inside = min(INSIDE, width)

    # Span the whole drawing along each edge, bond pad and overhangs included
    extent = cell.bbox().transformed(db.ICplxTrans(layout.dbu / GRID))
    bottom, top = min(extent.bottom, 0) - 1, max(extent.top, 0) + 1
    left_box = db.Box(-OUTSIDE, bottom, inside, top)
    right_box = db.Box(width - inside, bottom, width + OUTSIDE, top)
    if height is not None:
        top_box = db.Box(min(extent.left, 0) - 1, height - inside, max(extent.right, 0) + 1, height + OUTSIDE)

    # Take every layer, the right band moved so that its edge sits at x = 0
    left, right = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        right[key] = clipped(layout, cell, index, right_box).moved(-width, 0)
        if height is None:
            left[key] = clipped(layout, cell, index, left_box)
        else:
            left[key] = clipped(layout, cell, index, top_box).transformed(db.Trans.M45).moved(-height, 0)
            left[key].transform(db.Trans.M90)
    return Bands(label, cell.name, width, left, right, inside, height is not None)


def read(path, widths, lef):
    path = Path(path)
    layout = load(path)
    cell = top_cell(layout, path)
    if cell.name in widths:
        return cell_bands(layout, cell, round(widths[cell.name] * 1000), path.stem, path)
    macro = lef_macro(cell.name, lef)
    height = round(macro.height * 1000) if macro.site == CORNER_SITE else None
    return cell_bands(layout, cell, round(macro.width * 1000), path.stem, path, height)


def read_library(path, names, widths, lef):
    """Bands of named cells of one library layout, each labelled by its name."""
    path = Path(path)
    layout = load(path)
    found = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise EdgeBandError(f"{path}: no cell {name}")
        width = widths[name] if name in widths else lef_width(name, lef)
        found.append(cell_bands(layout, cell, round(width * 1000), name, path))
    return found


def first_box(region, shift):
    polygons = sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    box = polygons[0].bbox().moved(shift, 0).to_dtype(GRID)
    return f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"


def compare(ours, theirs, shift, names):
    """Differences between two sets of bands, one line per layer; shift puts the boxes in our cell's frame."""
    lines = []
    for key in sorted(set(ours) | set(theirs)):
        mine, other = ours.get(key, db.Region()), theirs.get(key, db.Region())
        difference = mine ^ other
        if difference.is_empty():
            continue
        extra, missing = mine - other, other - mine
        where = []
        if not extra.is_empty():
            where.append(f"{extra.count()} only in {names[0]}, first {first_box(extra, shift)}")
        if not missing.is_empty():
            where.append(f"{missing.count()} only in {names[1]}, first {first_box(missing, shift)}")
        lines.append(f"{layer_name(key)}: {'; '.join(where)}")
    return lines


def mirrored(bands):
    return {key: region.transformed(db.Trans.M90) for key, region in bands.items()}


def against(ours, theirs, inside):
    """Two left bands cut to our depth, less the part of our overhang that lies on the reference's own metal.

    A narrow filler carries its top rails past its edge, as the kit's 1 um filler does, where every
    neighbour draws the same rail. An overhang passes only where the reference's band, mirrored across
    the edge as a neighbour shows it, holds metal of that layer.
    """
    span = db.Region(db.Box(-OUTSIDE, -10**9, inside, 10**9))
    outside = db.Region(db.Box(-OUTSIDE, -10**9, 0, 10**9))
    mine, other = {}, {}
    for key in set(ours) | set(theirs):
        ours_cut, theirs_cut = ours.get(key, db.Region()) & span, theirs.get(key, db.Region()) & span
        neighbour = (theirs_cut - outside).transformed(db.Trans.M90)
        mine[key] = ours_cut - (((ours_cut & outside) - theirs_cut) & neighbour)
        other[key] = theirs_cut
    return mine, other


def check(bands, reference):
    """Lines of every difference of one cell: against the reference as drawn, and against itself mirrored."""
    lines = []
    if bands is not reference:
        names = (bands.label, reference.label)
        side = "top, turned," if bands.corner else "left"
        for line in compare(*against(bands.left, reference.left, bands.inside), 0, names):
            lines.append(f"{bands.label} {side} against {reference.label} left, {line}")
        ours, theirs = against(mirrored(bands.right), mirrored(reference.right), bands.inside)
        for line in compare(mirrored(ours), mirrored(theirs), bands.width, names):
            lines.append(f"{bands.label} right against {reference.label} right, {line}")

    # Set the right band beside the left one as a mirrored neighbour shows it
    for line in compare(bands.left, mirrored(bands.right), 0, ("left", "mirrored right")):
        lines.append(f"{bands.label} left against its own right mirrored, {line}")
    return lines


def same(one, other):
    """Whether two cells draw the same left band and the same right band."""
    names = (one.label, other.label)
    return not compare(one.left, other.left, 0, names) and not compare(one.right, other.right, one.width, names)


def grouped(bands):
    """Cells of equal left and right bands, each group and its members in the order given."""
    groups = []
    for each in bands:
        group = next((group for group in groups if same(group[0], each)), None)
        if group is None:
            groups.append([each])
        else:
            group.append(each)
    return groups


def layer_count(regions):
    return sum(1 for region in regions.values() if not region.is_empty())


def width_entry(text):
    name, _, value = text.partition("=")
    try:
        width = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=W in um") from None
    if not name or width <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=W with W above 0")
    return name, width


def compare_cells(options):
    """Every layout against the first one and against itself mirrored: 0, 1 on a difference, 2 if unread."""
    widths = dict(options.width)

    # Read the reference first
    try:
        reference = read(options.gds[0], widths, options.lef)
    except EdgeBandError as error:
        print(f"edgeband: {error}", flush=True)
        return 2

    status = 0
    for number, path in enumerate(options.gds):
        try:
            bands = reference if number == 0 else read(path, widths, options.lef)
        except EdgeBandError as error:
            print(f"edgeband: {error}", flush=True)
            status = 2
            continue
        lines = check(bands, reference)
        role = "reference" if bands is reference else f"against {reference.label}"
        left, right = layer_count(bands.left), layer_count(bands.right)
        verdict = "equal" if not lines else f"{len(lines)} difference{'s' if len(lines) > 1 else ''}"
        name = bands.label if bands.label == bands.cell else f"{bands.label} (cell {bands.cell})"
        print(f"edgeband: {name} W {bands.width / 1000:.3f} um, {role}, layers {left} left and {right} right, {verdict}", flush=True)
        for line in lines:
            print(f"edgeband:   {line}", flush=True)
        if lines:
            status = max(status, 1)

    print(f"edgeband: {'all bands equal' if status == 0 else 'FAIL'}", flush=True)
    return status


def library_names(cells, lef):
    """The cells to group: those named, or else every macro of the LEF file, in the LEF's order."""
    names = list(dict.fromkeys(cells))
    if not lef.exists():
        raise EdgeBandError(f"{lef}: no such file")
    if not lef.is_file():
        if not names:
            raise EdgeBandError(f"{lef}: not a LEF file; give one, or name the cells with --cell")
        return names
    order = list(lef_macros(lef))
    if not order:
        raise EdgeBandError(f"{lef}: holds no MACRO")
    if not names:
        return order

    # Put named cells that the LEF lacks last, as given
    return sorted(names, key=lambda name: order.index(name) if name in order else len(order) + names.index(name))


def command_line(options):
    words = ["python3 -m ucp.checks.edgeband --groups"]
    words += [f"--cell {name}" for name in options.cell]
    words += [f"--width {name}={width:g}" for name, width in options.width]
    words += [f"--lef {shown(options.lef)}", f"--out {shown(options.out)}", *(shown(path) for path in options.gds)]
    return " ".join(words)


def group_cells(options):
    """Cells of one library grouped by their bands: 0, or 2 if a file or a cell cannot be read."""
    if len(options.gds) != 1:
        print(f"edgeband: --groups takes one library layout, not {len(options.gds)}", flush=True)
        return 2

    # Read every cell before grouping any
    try:
        names = library_names(options.cell, options.lef)
        print(f"edgeband: reading {len(names)} cells of {options.gds[0]}", flush=True)
        bands = read_library(options.gds[0], names, dict(options.width), options.lef)
    except EdgeBandError as error:
        print(f"edgeband: {error}", flush=True)
        return 2

    # Report each cell with the group it joins
    groups = grouped(bands)
    number = {each.cell: index for index, group in enumerate(groups, 1) for each in group}
    for each in bands:
        print(f"edgeband: {each.cell} W {each.width / 1000:.3f} um, layers {layer_count(each.left)} left and "
              f"{layer_count(each.right)} right, group {number[each.cell]}", flush=True)
    print(f"edgeband: {len(groups)} groups of {len(bands)} cells", flush=True)
    for index, group in enumerate(groups, 1):
        print(f"edgeband: group {index}: {' '.join(each.cell for each in group)}", flush=True)

    # Write the groups file only from a whole run
    if options.out:
        lines = [f"# Written by {command_line(options)}; one group of cells with equal edge bands a line"]
        lines += [" ".join(each.cell for each in group) for group in groups]
        options.out.write_text("\n".join(lines) + "\n")
        print(f"edgeband: wrote {options.out}", flush=True)
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.checks.edgeband",
                                     description="Compare the edge bands of pad cells with the first one given, "
                                                 "or group the cells of one library by their edge bands")
    parser.add_argument("gds", nargs="+", type=Path, help="layouts, the first one is the reference; "
                                                          "with --groups, the one library")
    parser.add_argument("--width", action="append", type=width_entry, default=[], metavar="NAME=W",
                        help="cell width in um for a layout without LEF")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef", help="a LEF file, or a folder of NAME.lef files")
    parser.add_argument("--groups", action="store_true",
                        help="print groups of cells whose left and right bands are both equal")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME",
                        help="with --groups, a cell of the library to group (default: every macro of the LEF file)")
    parser.add_argument("--out", type=Path, help="with --groups, a file to write the groups to")
    options = parser.parse_args(arguments)
    if options.groups:
        return group_cells(options)
    if options.cell or options.out:
        parser.error("--cell and --out go with --groups")
    return compare_cells(options)


if __name__ == "__main__":
    sys.exit(main())
