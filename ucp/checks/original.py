"""Likeness to the kit's I/O cells."""

import dataclasses
import os
import sys
from pathlib import Path

import klayout.db as db

from ..kit import BONDPAD, KIT
from .layout import load as layout_file

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
ORIENTATIONS = ["R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135"]
GRID = 0.001


class OriginalError(Exception):
    pass


@dataclasses.dataclass
class Shapes:
    name: str
    regions: list = dataclasses.field(repr=False)  # Activ, GatPoly, Metal1, merged, on a 1 nm grid
    areas: list

    def empty(self):
        return all(region.is_empty() for region in self.regions)


def kit_files():
    """The kit's GDS files, each with the one cell to take from it or None for all."""
    pdk_root, flow_home = os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME")
    if not pdk_root or not flow_home:
        raise OriginalError("PDK_ROOT and FLOW_HOME must be set")
    return [(Path(pdk_root) / KIT / "libs.ref/sg13g2_io/gds/sg13g2_io.gds", None),
            (Path(flow_home) / "platforms" / KIT / "gds" / f"{BONDPAD}.gds", BONDPAD)]


def load(path):
    return layout_file(path, OriginalError)


def shapes(layout, cell):
    regions = []
    for layer, datatype in LAYERS.values():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if abs(layout.dbu - GRID) > 1e-9 * GRID:
            region.transform(db.ICplxTrans(layout.dbu / GRID))
        regions.append(region.merged())
    return Shapes(cell.name, regions, [region.area() for region in regions])


def kit_cells():
    """Every kit cell that draws any of the three layers."""
    cells = []
    for path, only in kit_files():
        layout = load(path)
        if only and not layout.has_cell(only):
            raise OriginalError(f"{path}: no cell {only}")
        for cell in layout.each_cell():
            if only and cell.name != only:
                continue
            found = shapes(layout, cell)
            if not found.empty():
                cells.append(found)
    return cells


def box(regions):
    total = db.Box()
    for region in regions:
        total += region.bbox()
    return total


def orientation(ours, kit):
    """The first orientation in which the kit cell, moved onto our box, equals ours; None if none."""
    if ours.areas != kit.areas:
        return None
    target = box(ours.regions)
    for name in ORIENTATIONS:
        turned = [region.transformed(getattr(db.Trans, name)) for region in kit.regions]
        edge = box(turned)
        if (edge.width(), edge.height()) != (target.width(), target.height()):
            continue
        shift = db.Trans(target.p1 - edge.p1)
        if all((mine ^ theirs.transformed(shift)).is_empty() for mine, theirs in zip(ours.regions, turned)):
            return name
    return None


def check(paths, kit):
    """Compare the top cells of each GDS with the kit: (exit status, report lines)."""
    status, lines = 0, []
    for path in paths:
        try:
            layout = load(path)
            if not layout.top_cells():
                raise OriginalError(f"{path}: no cell")
        except OriginalError as error:
            status = 2
            lines.append(f"original: {error}")
            continue

        for cell in layout.top_cells():
            ours = shapes(layout, cell)
            if ours.empty():
                lines.append(f"original: {ours.name} has no Activ, GatPoly or Metal1; not compared")
                continue
            matches = [(other.name, orientation(ours, other)) for other in kit]
            matches = [f"{name} in {found}" for name, found in matches if found]
            if matches:
                status = max(status, 1)
                lines.append(f"original: {ours.name} equals {', '.join(matches)}")
            else:
                lines.append(f"original: {ours.name} differs from all {len(kit)} kit cells")
    return status, lines


def main(arguments):
    if not arguments:
        print("usage: python3 -m ucp.checks.original CELL.gds [CELL.gds ...]")
        return 2
    try:
        kit = kit_cells()
    except OriginalError as error:
        print(f"original: {error}")
        return 2
    status = 0
    for path in arguments:
        result, lines = check([path], kit)
        status = max(status, result)
        for line in lines:
            print(line, flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
