"""Verilog models from Liberty."""

import argparse
import re
import sys
from pathlib import Path

from ..kit import ROOT, TemplateError, read_lef
from .liberty import PROJECT, LibertyError, read

GENERATOR = "ucp/views/verilog.py"
OUT = ROOT / "build" / "verilog"
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
OPERATORS = {"!": "~", "&": " & ", "|": " | ", "(": "(", ")": ")", "0": "1'b0", "1": "1'b1"}

class ModelError(Exception):
    pass


# Views of a cell

def ports(cell, root):
    """(port, direction) in the PIN order of the cell's LEF."""
    path = root / "lef" / f"{cell}.lef"
    try:
        _, macros = read_lef(path)
    except TemplateError as error:
        raise ModelError(str(error)) from None
    if cell not in macros:
        raise ModelError(f"{path}: no MACRO {cell}")
    macro = macros[cell]
    unknown = [pin for pin in macro.pins if macro.directions.get(pin) not in DIRECTIONS]
    if unknown:
        raise ModelError(f"{path}: no INPUT, OUTPUT or INOUT direction for {', '.join(unknown)}")
    return [(pin, DIRECTIONS[macro.directions[pin]]) for pin in macro.pins]


def description(cell, root):
    path = root / "cells" / f"{cell}.cdl"
    if not path.is_file():
        raise ModelError(f"{path}: no such schematic")
    first = path.read_text(errors="replace").partition("\n")[0]
    if not first.startswith(f"* {cell}: "):
        raise ModelError(f"{path}: its first line is not '* {cell}: description'")
    return first[2:].strip()


def expression(function, cell, pin, names):
    """A Liberty function of !, & and | in Verilog."""
    text, ended, depth = "", False, 0
    for part in re.findall(r"\w+|\S", function):
        starts = part in names or part in ("0", "1", "(", "!")
        depth += {"(": 1, ")": -1}.get(part, 0)
        if (part not in names and part not in OPERATORS) or ended == starts or depth < 0:
            raise ModelError(f"{cell}: the function {function!r} of {pin} cannot be translated at {part!r}; only pins, "
                             "0, 1, !, &, | and parentheses are")
        text += OPERATORS.get(part, part)
        ended = part in names or part in ("0", "1", ")")
    if not ended or depth:
        raise ModelError(f"{cell}: the function {function!r} of {pin} is incomplete")
    return text


def enable(three_state, cell, pin, names):
    """The Verilog enable of an output that Liberty's three_state puts in high impedance."""
    simple = re.fullmatch(r"\s*!\s*(\w+)\s*", three_state)
    if simple and simple.group(1) in names:
        return simple.group(1)
    return f"~({expression(three_state, cell, pin, names)})"


def assignment(pin, group, cell, names):
    """The model's line for one output: a continuous assignment, or a bufif1 under a three_state."""
    function = expression(group.get("function"), cell, pin, names)
    three_state = group.get("three_state")
    if three_state is None:
        return f"  assign {pin} = {function};"
    return f"  bufif1 ({pin}, {function}, {enable(three_state, cell, pin, names)});"


# Delays

def delay(cell, pin, related, kind, typ, slow, timing_type=None):
    """(text, index point) of an arc's delay in ns: the one slow entry that lies in the arc's range at both
    corners, or where the ranges do not meet, min:typ:max with the typ entry at that point as min and typ."""
    at_typ = typ.table(cell, pin, related, kind, timing_type)
    at_slow = slow.table(cell, pin, related, kind, timing_type)
    value, i, j = at_slow.smallest()
    low, high = at_typ.smallest()[0], at_typ.largest()[0]
    if low <= value <= high:
        return f"{value:.9g}", at_slow.point(i, j)
    typical = at_typ.values[i][j] if len(at_typ.values) > i and len(at_typ.values[i]) > j else None
    if typical is None or at_typ.point(i, j) != at_slow.point(i, j) or not typical < value:
        arc = f"{timing_type} " if timing_type not in (None, "combinational") else ""
        raise ModelError(f"{cell}: ({related} => {pin}) {arc}{kind}: no one entry lies in both ranges, typ {low:g} to "
                         f"{high:g} ns and slow {value:g} to {at_slow.largest()[0]:g} ns, and the typ table has no "
                         "smaller entry at the slow one's point")
    return f"{typical:.9g}:{typical:.9g}:{value:.9g}", at_slow.point(i, j)


def path_line(cell, pin, related, typ, slow, types=("combinational",)):
    """A specify path: rise and fall of a combinational arc, or the six delays of an enable and its disable."""
    if set(types) == {"three_state_enable", "three_state_disable"}:
        picked = {(timing_type, kind): delay(cell, pin, related, kind, typ, slow, timing_type)
                  for timing_type in ("three_state_enable", "three_state_disable") for kind in ("cell_rise", "cell_fall")}
        high, low = picked["three_state_enable", "cell_rise"], picked["three_state_enable", "cell_fall"]
        off_low, off_high = picked["three_state_disable", "cell_rise"], picked["three_state_disable", "cell_fall"]

        # Order as Verilog's six: 0-1, 1-0, 0-z, z-1, 1-z, z-0; a level change under the enable takes its z-to-level
        values = (high, low, off_low, high, off_high, low)
        places = sorted({value[1] for value in values})
        corner = "slow" if spread(values) == "slow" else "slow, or typ:typ:slow where the ranges do not meet,"
        source = f"{corner} enable and disable tables at {places[0]}" if len(places) == 1 else \
            f"{corner} enable cell_rise and cell_fall and disable cell_rise and cell_fall, each at its own point"
        return f"    ({related} => {pin}) = ({', '.join(value[0] for value in values)});  // {source}"
    if tuple(types) != ("combinational",):
        raise ModelError(f"{cell}: ({related} => {pin}) has the arcs {', '.join(types)}, and this writer writes "
                         "combinational paths and enables with their disables only")
    rise, fall = (delay(cell, pin, related, kind, typ, slow, "combinational") for kind in ("cell_rise", "cell_fall"))
    corners = spread((rise,)), spread((fall,))
    if rise[1] == fall[1] and corners[0] == corners[1]:
        source = f"{corners[0]} cell_rise and cell_fall at {rise[1]}"
    else:
        source = f"rise from {corners[0]} cell_rise at {rise[1]}, fall from {corners[1]} cell_fall at {fall[1]}"
    return f"    ({related} => {pin}) = ({rise[0]}, {fall[0]});  // {source}"


def spread(values):
    """Which corners the delays come from."""
    return "typ:typ:slow" if any(":" in value[0] for value in values) else "slow"


# Model

def model(cell, typ, slow, root=ROOT):
    """The text of one cell's model."""
    order = ports(cell, root)
    directions = dict(order)
    pins = typ.cell(cell).pins

    # Check the pins against the LEF
    for pin, group in pins.items():
        if directions.get(pin) != group.get("direction", "").lower():
            raise ModelError(f"{cell}: pin {pin} is {group.get('direction', 'without a direction')} in Liberty "
                             f"and {directions.get(pin, 'missing')} in the LEF")
        if group.get("three_state") is not None and group.get("function") is None:
            raise ModelError(f"{cell}: {pin} has a three_state and no function")

    # Collect the arcs of both corners
    arcs = {}
    for library in (typ, slow):
        for pin, related, timing in library.arcs(cell):
            types = arcs.setdefault((pin, related), [])
            timing_type = timing.get("timing_type", "combinational")
            if timing_type not in types:
                types.append(timing_type)

    lines = [f"// {cell}: written by {GENERATOR} from {Path(typ.path).name} and {Path(slow.path).name}; do not edit",
             f"// {description(cell, root)}"]
    if arcs:
        lines.append("`timescale 1ns / 1ps")
    lines.append(f"module {cell} ({', '.join(port for port, _ in order)});")
    lines += [f"  {direction} {port};" for port, direction in order]

    # Assign each output its function
    assigns = [assignment(pin, group, cell, directions) for pin, group in pins.items() if group.get("function") is not None]
    if assigns:
        lines += [""] + assigns

    if arcs:
        lines += ["", "  specify"]
        lines += [path_line(cell, pin, related, typ, slow, types) for (pin, related), types in arcs.items()]
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(typ=PROJECT["typ"], slow=PROJECT["slow"], out=OUT, cells=None, root=ROOT):
    """Write OUT/CELL.v for the named cells, or for every cell; return the paths."""
    try:
        libraries = read(typ), read(slow)
    except LibertyError as error:
        raise ModelError(str(error)) from None
    if cells is None:
        cells = list(dict.fromkeys([*libraries[0].cells, *libraries[1].cells]))
    for library in libraries:
        missing = [cell for cell in cells if cell not in library.cells]
        if missing:
            raise ModelError(f"{library.path}: no cell {', '.join(missing)}")

    # Build every model before writing any
    try:
        texts = {cell: model(cell, *libraries, root) for cell in cells}
    except LibertyError as error:
        raise ModelError(str(error)) from None

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = out / f"{cell}.v"
        path.write_text(text)
        print(f"verilog: {cell}: {text.count(' => ')} paths, {path}", flush=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typ", type=Path, default=PROJECT["typ"], help="typical Liberty file")
    parser.add_argument("--slow", type=Path, default=PROJECT["slow"], help="slow Liberty file")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the models")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell in both files)")
    args = parser.parse_args(argv)
    try:
        write(args.typ, args.slow, args.out, args.cells or None)
    except ModelError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
