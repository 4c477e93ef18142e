"""KLayout files for the checks: layouts and marker databases."""

import dataclasses
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb


@dataclasses.dataclass(frozen=True)
class Marker:
    rule: str
    box: tuple       # x0, y0, x1, y1 in um


def load(path, error):
    """The layout of a GDS or OASIS file; a missing or unreadable file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: cannot read: {problem}") from None
    return layout


def read_markers(path, top, error):
    """Every marker of a flat report database, as rule and box in um; a file that cannot be read raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: cannot read: {problem}") from None
    if database.top_cell_name != top:
        raise error(f"{path}: top cell is '{database.top_cell_name}', not {top}")

    markers = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        cell = database.cell_by_id(item.cell_id())
        shapes = []
        for value in item.each_value():
            for test, shape in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                                ("is_edge", "edge"), ("is_path", "path")):
                if getattr(value, test)():
                    shapes.append(getattr(value, shape)().bbox())
        if not shapes or cell is None:
            raise error(f"{path}: a marker of {rule} has no shape or no cell")

        # Refuse a marker below the top cell, whose other places a hierarchical report leaves out
        if cell.name() != top:
            raise error(f"{path}: a marker of {rule} lies in cell {cell.name()}, not in {top}, so the run was "
                              f"not flat")
        box = shapes[0]
        for shape in shapes[1:]:
            box = box + shape
        markers.append(Marker(rule, (box.left, box.bottom, box.right, box.top)))
    return markers
