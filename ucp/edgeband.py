"""Edge band comparison."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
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


def layer_name(key):
    base = NAMES.get((key[0], 0))
    if base is None or key[1] not in PURPOSES:
        return f"{key[0]}/{key[1]}"
    return f"{key[0]}/{key[1]} {base}{PURPOSES[key[1]]}"


def lef_width(cell, lef_folder):
    """Width of a macro from its LEF SIZE, in um."""
    path = lef_folder / f"{cell}.lef"
    if not path.is_file():
        raise EdgeBandError(f"{path}: no such file (give --width {cell}=W for a cell without LEF)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EdgeBandError(f"{path}: cannot read: {error}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if macro is None:
        raise EdgeBandError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([-+0-9.eE]+)\s+BY\s+([-+0-9.eE]+)\s*;", macro.group(1), re.M)
    if size is None:
        raise EdgeBandError(f"{path}: MACRO {cell} has no SIZE")
    width = float(size.group(1))
    if width <= 0:
        raise EdgeBandError(f"{path}: MACRO {cell} has width {width}")
    return width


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


def read(path, widths, lef_folder):
    path = Path(path)
    if not path.is_file():
        raise EdgeBandError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise EdgeBandError(f"{path}: cannot read: {error}") from None
    cell = top_cell(layout, path)
    if cell.bbox().empty():
        raise EdgeBandError(f"{path}: cell {cell.name} holds no shapes")
    width = widths[cell.name] if cell.name in widths else lef_width(cell.name, lef_folder)
    width = round(width * 1000)

    # Span the whole drawing in y, bond pad and overhangs included
    extent = cell.bbox().transformed(db.ICplxTrans(layout.dbu / GRID))
    bottom, top = min(extent.bottom, 0) - 1, max(extent.top, 0) + 1
    left_box = db.Box(-OUTSIDE, bottom, INSIDE, top)
    right_box = db.Box(width - INSIDE, bottom, width + OUTSIDE, top)

    # Take every layer, the right band moved so that its edge sits at x = 0
    left, right = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        left[key] = clipped(layout, cell, index, left_box)
        right[key] = clipped(layout, cell, index, right_box).moved(-width, 0)
    return Bands(path.stem, cell.name, width, left, right)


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


def check(bands, reference):
    """Lines of every difference of one cell: against the reference as drawn, and against itself mirrored."""
    lines = []
    if bands is not reference:
        names = (bands.label, reference.label)
        for line in compare(bands.left, reference.left, 0, names):
            lines.append(f"{bands.label} left against {reference.label} left, {line}")
        for line in compare(bands.right, reference.right, bands.width, names):
            lines.append(f"{bands.label} right against {reference.label} right, {line}")

    # Set the right band beside the left one as a mirrored neighbour shows it
    for line in compare(bands.left, mirrored(bands.right), 0, ("left", "mirrored right")):
        lines.append(f"{bands.label} left against its own right mirrored, {line}")
    return lines


def width_entry(text):
    name, _, value = text.partition("=")
    try:
        width = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=W in um") from None
    if not name or width <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=W with W above 0")
    return name, width


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.edgeband",
                                     description="Compare the edge bands of pad cells with the first one given")
    parser.add_argument("gds", nargs="+", type=Path, help="layouts, the first one is the reference")
    parser.add_argument("--width", action="append", type=width_entry, default=[], metavar="NAME=W",
                        help="cell width in um for a layout without LEF")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef", help="folder of NAME.lef files")
    options = parser.parse_args(arguments)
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
        left = sum(1 for region in bands.left.values() if not region.is_empty())
        right = sum(1 for region in bands.right.values() if not region.is_empty())
        verdict = "equal" if not lines else f"{len(lines)} difference{'s' if len(lines) > 1 else ''}"
        name = bands.label if bands.label == bands.cell else f"{bands.label} (cell {bands.cell})"
        print(f"edgeband: {name} W {bands.width / 1000:.3f} um, {role}, layers {left} left and {right} right, {verdict}", flush=True)
        for line in lines:
            print(f"edgeband:   {line}", flush=True)
        if lines:
            status = max(status, 1)

    print(f"edgeband: {'all bands equal' if status == 0 else 'FAIL'}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
