"""Ring template from the kit's I/O LEF and the platform's bond pad."""

import dataclasses
import functools
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
SIGNAL_CELL = "sg13g2_IOPadIn"
CORNER_CELL = "sg13g2_Corner"
CORNER_SITE = "sg13g2_cornerSite"
FILLER_PREFIX = "sg13g2_Filler"
BONDPAD = "bondpad_70x70"


class TemplateError(Exception):
    pass


@dataclasses.dataclass
class Macro:
    name: str
    width: float
    height: float
    site: str
    kind: str
    pins: dict  # pin: [(layer, x0, y0, x1, y1)]
    directions: dict
    uses: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Template:
    height: float
    pitch: float
    site: str
    site_size: tuple
    corner: tuple
    fillers: list
    opening: tuple  # x0, x1 of PIN pad at y = 0
    pad_layers: list
    bondpad: tuple
    bondpad_offset: tuple
    rails: dict  # pin: [(layer, y0, y1)]
    macros: dict
    wells: list = dataclasses.field(default_factory=list)  # NWell bands: [(y0, y1)]

    def rail_layers(self):
        return sorted({layer for pieces in self.rails.values() for layer, _, _ in pieces}, key=LAYER_ORDER.index)


NWELL = (31, 0)
LAYER_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def _number(text, path, line):
    try:
        return float(text)
    except ValueError:
        raise TemplateError(f"{path}:{line}: '{text}' is not a number") from None


def read_lef(path):
    """Sites and macros of a LEF file: ({site: (w, h)}, {macro: Macro})."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such file")
    sites, macros = {}, {}
    site = macro = pin = layer = None
    properties = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        key = words[0]

        # Skip property definitions, whose lines reuse MACRO and the other keywords
        if key == "PROPERTYDEFINITIONS":
            properties = True
        if properties:
            properties = words != ["END", "PROPERTYDEFINITIONS"]
            continue

        if key == "SITE" and macro is None and len(words) == 2:
            site = words[1]
        elif key == "MACRO":
            if len(words) != 2:
                raise TemplateError(f"{path}:{number}: MACRO needs one name")
            macro = Macro(words[1], 0.0, 0.0, "", "", {}, {})
            macros[macro.name] = macro
        elif key == "END" and len(words) == 2 and macro is not None and words[1] == macro.name:
            macro = None
        elif key == "END" and len(words) == 2 and site is not None and words[1] == site:
            site = None
        elif key == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise TemplateError(f"{path}:{number}: SIZE is garbled: {raw.strip()}")
            size = (_number(words[1], path, number), _number(words[3], path, number))
            if macro is not None:
                macro.width, macro.height = size
            elif site is not None:
                sites[site] = size
        elif macro is not None and key == "SITE":
            macro.site = words[1]
        elif macro is not None and key == "CLASS":
            macro.kind = " ".join(words[1:])
        elif macro is not None and key == "PIN":
            pin = words[1]
            macro.pins.setdefault(pin, [])
        elif macro is not None and pin and key == "DIRECTION":
            macro.directions[pin] = words[1]
        elif macro is not None and pin and key == "USE":
            macro.uses[pin] = words[1]
        elif macro is not None and key == "OBS":
            pin = None
        elif macro is not None and key == "LAYER":
            layer = words[1]
        elif macro is not None and key == "RECT":
            if len(words) != 5:
                raise TemplateError(f"{path}:{number}: RECT needs four numbers: {raw.strip()}")
            corners = [_number(word, path, number) for word in words[1:]]
            if pin:
                macro.pins[pin].append((layer, *corners))
    if properties:
        raise TemplateError(f"{path}: PROPERTYDEFINITIONS has no END")
    return sites, macros


def _need(macros, name, path):
    if name not in macros:
        raise TemplateError(f"{path}: no MACRO {name}")
    macro = macros[name]
    if macro.width <= 0 or macro.height <= 0:
        raise TemplateError(f"{path}: MACRO {name} has no SIZE")
    return macro


def read_offset(path, size):
    """The bond pad's offset in the platform's pad script: (x, y)."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    found = re.search(r"place_bondpad\b.*-offset\s+\"([^\"]+)\"", text)
    if not found:
        raise TemplateError(f"{path}: no place_bondpad -offset")
    words = found.group(1).split()
    if len(words) != 2:
        raise TemplateError(f"{path}: the bond pad offset '{found.group(1)}' is not two values")

    # Resolve the y offset, which the script derives from the pad's size
    values = []
    for word in words:
        if word == "$IO_BONDPAD_Y":
            rule = re.search(r"set IO_BONDPAD_Y \[expr \{\s*double\(\$::env\(IO_BONDPAD_SIZE\)\)\s*\*\s*(-?[\d.]+)\s*\}\]", text)
            if not rule:
                raise TemplateError(f"{path}: cannot read how IO_BONDPAD_Y is set")
            values.append(size * float(rule.group(1)))
        else:
            values.append(_number(word, path, 0))
    return tuple(values)


@functools.cache
def read_wells(path, cells):
    """NWell bands that every cell of a layout draws across its whole width: [(y0, y1)] in um.

    cells: (name, width in um) of each cell, its width that of its LEF boundary.
    """
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"{path}: cannot read: {error}") from None
    index = layout.find_layer(*NWELL)
    bands = None
    for name, width in cells:
        cell = layout.cell(name)
        if cell is None:
            raise TemplateError(f"{path}: no cell {name}")
        box = cell.bbox()
        if index is None or box.empty():
            raise TemplateError(f"{path}: {name} draws no NWell")

        # Keep the rectangles of NWell that reach both side edges of the cell's boundary
        width = round(width / layout.dbu)
        macro_box = db.Box(0, box.bottom, width, box.top)
        wells = db.Region(cell.begin_shapes_rec(index)).merged() & db.Region(macro_box)
        found = set()
        for polygon in wells.each():
            spans = polygon.bbox()
            if polygon.is_box() and spans.left <= 0 and spans.right >= width:
                found.add((round(spans.bottom * layout.dbu, 3), round(spans.top * layout.dbu, 3)))
        bands = found if bands is None else bands & found
    if not bands:
        names = ", ".join(name for name, _ in cells)
        raise TemplateError(f"{path}: the cells {names} share no NWell band across their width")
    return sorted(bands)


def read(pdk_root=None, flow_home=None, kit=KIT):
    """The ring template of the installed kit."""
    if kit != KIT:
        raise TemplateError(f"kit '{kit}' is not known; only {KIT} has a pad ring template here")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not pdk_root or not flow_home:
        raise TemplateError("PDK_ROOT and FLOW_HOME must be set")
    io_lef = Path(pdk_root) / kit / "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
    io_gds = Path(pdk_root) / kit / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
    platform = Path(flow_home) / "platforms" / kit
    bond_lef, pad_script = platform / "lef/bondpad_70x70.lef", platform / "pad.tcl"

    # Signal cell, site, corner and fillers
    sites, macros = read_lef(io_lef)
    signal = _need(macros, SIGNAL_CELL, io_lef)
    corner = _need(macros, CORNER_CELL, io_lef)
    if corner.site != CORNER_SITE:
        raise TemplateError(f"{io_lef}: {CORNER_CELL} stands on SITE {corner.site}, not {CORNER_SITE}")
    if signal.site not in sites:
        raise TemplateError(f"{io_lef}: SITE {signal.site} of {SIGNAL_CELL} is not defined")
    fillers = sorted(macro.width for name, macro in macros.items() if name.startswith(FILLER_PREFIX))
    if not fillers:
        raise TemplateError(f"{io_lef}: no {FILLER_PREFIX} macro")

    # NWell bands that every kit filler draws across its width
    wells = read_wells(io_gds, tuple(sorted((name, macro.width) for name, macro in macros.items()
                                            if name.startswith(FILLER_PREFIX))))

    # Rails, as y ranges per pin and layer
    rails = {}
    for pin in ("iovdd", "iovss", "vdd", "vss"):
        pieces = signal.pins.get(pin)
        if not pieces:
            raise TemplateError(f"{io_lef}: {SIGNAL_CELL} has no PIN {pin}")
        for layer, x0, y0, x1, y1 in pieces:
            if (x0, x1) != (0.0, signal.width):
                raise TemplateError(f"{io_lef}: a {pin} rail of {SIGNAL_CELL} does not span the cell")
        rails[pin] = sorted({(layer, y0, y1) for layer, _, y0, _, y1 in pieces}, key=lambda r: (LAYER_ORDER.index(r[0]), r[1]))

    # Pad opening at the cell edge
    pad = signal.pins.get("pad")
    if not pad:
        raise TemplateError(f"{io_lef}: {SIGNAL_CELL} has no PIN pad")
    edge = {(x0, x1) for _, x0, y0, x1, _ in pad if y0 == 0.0}
    if len(edge) != 1:
        raise TemplateError(f"{io_lef}: PIN pad of {SIGNAL_CELL} has no single opening at y = 0")
    pad_layers = sorted({layer for layer, *_ in pad}, key=LAYER_ORDER.index)

    # Bond pad and its offset
    _, bond_macros = read_lef(bond_lef)
    bond = _need(bond_macros, BONDPAD, bond_lef)
    offset = read_offset(pad_script, bond.height)

    return Template(height=signal.height, pitch=signal.width, site=signal.site, site_size=sites[signal.site],
                    corner=(corner.width, corner.height), fillers=fillers, opening=edge.pop(), pad_layers=pad_layers,
                    bondpad=(bond.width, bond.height), bondpad_offset=offset, rails=rails, macros=macros,
                    wells=wells)


if __name__ == "__main__":
    template = read()
    print(f"cell {template.pitch:g} by {template.height:g} um, site {template.site} {template.site_size}")
    print(f"corner {template.corner}, fillers {template.fillers}")
    print(f"opening {template.opening}, pad layers {template.pad_layers}")
    print(f"bond pad {template.bondpad} at {template.bondpad_offset}")
    for pin, pieces in template.rails.items():
        print(pin, pieces)
    print(f"NWell bands {template.wells}")
