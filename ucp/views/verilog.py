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

# Functions, in Liberty's terms, of cells that the Liberty files do not hold yet: their models carry no delays.
# A cell leaves this table when it is characterised, and from then on its Liberty entry gives its model.
UNCHARACTERISED = {
    "ucp_bidir_cc": {"pad": {"function": "c2p", "three_state": "!c2p_en"}, "p2c": {"function": "pad"}},
}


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

def delay(cell, pin, related, kind, typ, slow):
    """(value in ns, index point) of the one slow entry that lies in the arc's range at both corners."""
    at_typ, at_slow = typ.table(cell, pin, related, kind), slow.table(cell, pin, related, kind)
    value, i, j = at_slow.smallest()
    low, high = at_typ.smallest()[0], at_typ.largest()[0]
    if not low <= value <= high:
        raise ModelError(f"{cell}: ({related} => {pin}) {kind}: no one entry lies in both ranges, typ {low:g} to "
                         f"{high:g} ns and slow {value:g} to {at_slow.largest()[0]:g} ns")
    return value, at_slow.point(i, j)


def path_line(cell, pin, related, typ, slow):
    rise, fall = (delay(cell, pin, related, kind, typ, slow) for kind in ("cell_rise", "cell_fall"))
    if rise[1] == fall[1]:
        source = f"slow cell_rise and cell_fall at {rise[1]}"
    else:
        source = f"rise from slow cell_rise at {rise[1]}, fall from slow cell_fall at {fall[1]}"
    return f"    ({related} => {pin}) = ({rise[0]:.9g}, {fall[0]:.9g});  // {source}"


# Model

def model(cell, typ, slow, root=ROOT):
    """The text of one cell's model: from the Liberty files, or from UNCHARACTERISED with no delays."""
    order = ports(cell, root)
    directions = dict(order)
    if typ is None:
        pins = {pin: dict(group) for pin, group in UNCHARACTERISED[cell].items()}
        for pin in pins:
            pins[pin].setdefault("direction", directions.get(pin, "missing"))
        source = "its function in the table of cells not yet characterised"
    else:
        pins = typ.cell(cell).pins
        source = f"{Path(typ.path).name} and {Path(slow.path).name}"

    # Check the pins against the LEF
    for pin, group in pins.items():
        if directions.get(pin) != group.get("direction", "").lower():
            raise ModelError(f"{cell}: pin {pin} is {group.get('direction', 'without a direction')} in Liberty "
                             f"and {directions.get(pin, 'missing')} in the LEF")
        if group.get("three_state") is not None and group.get("function") is None:
            raise ModelError(f"{cell}: {pin} has a three_state and no function")

    # Collect the arcs of both corners
    arcs = {}
    for library in (typ, slow) if typ is not None else ():
        for pin, related, timing in library.arcs(cell):
            if timing.get("timing_type", "combinational") != "combinational":
                raise ModelError(f"{cell}: ({related} => {pin}) is a {timing.get('timing_type')} arc, "
                                 "and this writer writes combinational paths only")
            arcs.setdefault((pin, related), None)

    lines = [f"// {cell}: written by {GENERATOR} from {source}; do not edit",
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
        lines += [path_line(cell, pin, related, typ, slow) for pin, related in arcs]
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
        missing = [cell for cell in cells if cell not in library.cells and cell not in UNCHARACTERISED]
        if missing:
            raise ModelError(f"{library.path}: no cell {', '.join(missing)}")
        held = [cell for cell in cells if cell in library.cells and cell in UNCHARACTERISED]
        if held:
            raise ModelError(f"{library.path}: holds {', '.join(held)}, whose function {GENERATOR} still gives")

    # Build every model before writing any
    try:
        texts = {cell: model(cell, *(libraries if cell not in UNCHARACTERISED else (None, None)), root)
                 for cell in cells}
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
