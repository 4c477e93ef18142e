"""Rail pins of cells whose rails join outside them."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..draw.lef import GDS
from ..kit import ROOT, TemplateError, read, read_lef
from .layout import load

CELLS = ("ucp_fill1", "ucp_fill2", "ucp_fill5")


class RailPinError(Exception):
    pass


def problems(cell, lef, gds, rails):
    """Each pin shape that is not a whole drawn rail of its own supply at the kit's height."""
    try:
        _, macros = read_lef(lef)
    except TemplateError as error:
        raise RailPinError(str(error)) from None
    if cell not in macros:
        raise RailPinError(f"{lef}: no MACRO {cell}")
    macro = macros[cell]
    layout = load(gds, RailPinError)
    top = layout.cell(cell)
    if top is None:
        raise RailPinError(f"{gds}: no cell {cell}")

    found = []
    for pin, shapes in macro.pins.items():
        if pin not in rails:
            found.append(f"{cell}: PIN {pin} is no ring supply")
            continue
        for layer, x0, y0, x1, y1 in shapes:
            where = f"{cell}: PIN {pin} on {layer} at ({x0:g}, {y0:g}; {x1:g}, {y1:g})"
            if (x0, x1) != (0.0, macro.width) or (layer, y0, y1) not in rails[pin]:
                found.append(f"{where} is no {pin} rail of the kit's cells")
                continue
            drawn = db.Region(top.begin_shapes_rec(layout.layer(*GDS[layer]))).merged()
            box = db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
            if not (box - drawn).is_empty():
                found.append(f"{where} is not wholly on drawn {layer}")
        missing = sorted(set(rails[pin]) - {(layer, y0, y1) for layer, _, y0, _, y1 in shapes})
        found += [f"{cell}: PIN {pin} has no shape on its {layer} rail at y {y0:g} to {y1:g}" for layer, y0, y1 in missing]
    found += [f"{cell}: no PIN {pin}" for pin in rails if pin not in macro.pins]
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.checks.railpins",
                                     description="Check that each rail pin of a cell lies on its own drawn rail")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--lef", type=Path, default=ROOT / "lef", help="the folder of NAME.lef files")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="the folder of NAME.gds files")
    options = parser.parse_args(arguments)
    try:
        rails = read().rails
        status = 0
        for cell in options.cells:
            found = problems(cell, options.lef / f"{cell}.lef", options.gds / f"{cell}.gds", rails)
            print(f"railpins: {cell}: {'every pin on its own rail' if not found else f'{len(found)} problems'}", flush=True)
            for line in found:
                print(f"railpins:   {line}", flush=True)
            status = max(status, 1 if found else 0)
    except (RailPinError, TemplateError) as error:
        print(f"railpins: {error}", flush=True)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
