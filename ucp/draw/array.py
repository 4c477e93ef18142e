"""Abutment array of pad cells."""

import argparse
import dataclasses
import re
import sys

import klayout.db as db

from ..kit import ROOT, TemplateError, read_lef

NAME = "ucp_array_row"
CORNER_NAME = "ucp_array_corner"
GENERATOR = "ucp/draw/array.py"
SUPPLIES = ["iovdd", "iovss", "vdd", "vss"]
SIGNAL_ORDER = ["pad", "p2c", "c2p", "c2p_en"]
# Levels of a pad that a member drives: its highest 0 and lowest 1, 10 % of iovdd at typ from each rail
DRIVEN_LOW, DRIVEN_HIGH = 0.33, "vddio - 0.33"

# Magic's GDS reader takes a text on datatype 2 as a port and one on 25 as a net name. signoff's lvs
# reads every top-cell text on a metal and names the nets itself, so either works there; 25 is what
# the members, the kit's I/O cells and signoff's own advice use.
LABEL_PURPOSE = 25
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}


class ArrayError(Exception):
    pass


@dataclasses.dataclass
class Member:
    name: str
    width: float
    ports: list  # in the .SUBCKT order
    directions: dict  # from the Verilog module
    layout: db.Layout = dataclasses.field(repr=False)
    labels: dict = dataclasses.field(repr=False)  # port: (layer, x, y) in the member's database units

    def signals(self):
        own = [port for port in self.ports if port not in SUPPLIES]
        known = [port for port in SIGNAL_ORDER if port in own]
        return known + [port for port in own if port not in known]


@dataclasses.dataclass
class Slot:
    number: int
    member: Member
    mirrored: bool
    x: float  # left edge in um, along the row
    side: str = ""  # in a corner array, the row that the slot stands in: south, or west turned along the corner

    @property
    def instance(self):
        return f"{self.member.name}_{'mirrored' if self.mirrored else 'upright'}{'_' + self.side if self.side else ''}"

    def net(self, port):
        return port if port in SUPPLIES else f"{port}_{self.number}"

    def trans(self, unit):
        if self.mirrored:
            placed = db.Trans(db.Trans.M90, round((self.x + self.member.width) / unit), 0)
        else:
            placed = db.Trans(db.Trans.R0, round(self.x / unit), 0)

        # Turn a west slot by mirroring the south row at the diagonal, as the corner's rails turn
        return db.Trans(db.Trans.M45) * placed if self.side == "west" else placed


# Member files

def paths(name, root):
    return {
        "layout": root / "build" / "gds" / f"{name}.gds",
        "LEF": root / "lef" / f"{name}.lef",
        "schematic": root / "cells" / f"{name}.cdl",
        "Verilog": root / "verilog" / f"{name}.v",
    }


def read_subckt(path, name):
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ArrayError(f"{path}: no .SUBCKT {name}")


def read_module(path, name):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.S)
    header = re.search(rf"\bmodule\s+{re.escape(name)}\s*\(([^)]*)\)\s*;", text)
    if header is None:
        raise ArrayError(f"{path}: no module {name} with a port list")
    ports = [port.strip() for port in header.group(1).split(",") if port.strip()]
    directions = {}
    for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for port in re.sub(r"\[[^\]]*\]|\bwire\b|\breg\b", " ", names).replace(",", " ").split():
            directions[port] = direction
    undeclared = [port for port in ports if port not in directions]
    if undeclared:
        raise ArrayError(f"{path}: module {name} gives no direction for {', '.join(undeclared)}")
    return ports, directions


def read_labels(layout, cell):
    """The member's port labels on metal: for each port, one on the highest metal that carries it."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL_LAYERS:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append((info.layer, text.x, text.y))
    return {port: max(places, key=lambda place: place[0]) for port, places in found.items()}


def load(name, root=None):
    files = paths(name, ROOT if root is None else root)
    missing = [f"{kind} {path}" for kind, path in files.items() if not path.is_file()]
    if missing:
        raise ArrayError(f"{name}: missing {', '.join(missing)}")

    # Take the width from the LEF
    try:
        _, macros = read_lef(files["LEF"])
    except TemplateError as error:
        raise ArrayError(str(error)) from None
    if name not in macros or macros[name].width <= 0:
        raise ArrayError(f"{files['LEF']}: no MACRO {name} with a SIZE")
    width = macros[name].width
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)", files["LEF"].read_text(errors="replace"), re.M)
    if origin and any(float(value) != 0 for value in origin.groups()):
        raise ArrayError(f"{files['LEF']}: ORIGIN {' '.join(origin.groups())} is not 0 0, which the row assumes")

    # Compare the schematic's ports with the Verilog module's
    order = read_subckt(files["schematic"], name)
    module_ports, directions = read_module(files["Verilog"], name)
    if sorted(order) != sorted(module_ports):
        raise ArrayError(f"{name}: the schematic's ports ({' '.join(order)}) differ from the Verilog module's "
                         f"({' '.join(module_ports)})")

    # Read the layout and its labels
    layout = db.Layout()
    try:
        layout.read(str(files["layout"]))
    except RuntimeError as error:
        raise ArrayError(f"{files['layout']}: cannot read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise ArrayError(f"{files['layout']}: no cell {name}")
    labels = read_labels(layout, cell)
    unlabelled = [port for port in order if port not in labels]
    if unlabelled:
        raise ArrayError(f"{files['layout']}: no label on metal for {', '.join(unlabelled)}")
    return Member(name, width, order, directions, layout, labels)


# Row and ports

def place(members):
    slots, x = [], 0.0
    for member in members:
        for mirrored in (False, True):
            slots.append(Slot(len(slots) + 1, member, mirrored, x))
            x += member.width
    return slots


def place_corner(corner, members):
    """The corner, then each member upright and mirrored along its right edge and again along its top edge."""
    slots = [Slot(1, corner, False, 0.0)]
    for side in ("south", "west"):
        x = corner.width
        for member in members:
            for mirrored in (False, True):
                slots.append(Slot(len(slots) + 1, member, mirrored, x, side))
                x += member.width
    return slots


def ports(slots):
    supplies = [port for port in SUPPLIES if any(port in slot.member.ports for slot in slots)]
    return supplies + [slot.net(port) for slot in slots for port in slot.member.signals()]


def direction(slots, net):
    if net in SUPPLIES:
        return "inout"
    slot, port = next((slot, port) for slot in slots for port in slot.member.signals() if slot.net(port) == net)
    return slot.member.directions[port]


# Views

def members_of(slots):
    return list(dict.fromkeys(slot.member.name for slot in slots))


def write_gds(slots, path, name=NAME):
    layout = db.Layout()
    layout.dbu = slots[0].member.layout.dbu
    top = layout.create_cell(name)

    # Copy each member once, under its own name
    cells = {}
    for slot in slots:
        member = slot.member
        if member.name in cells:
            continue
        if abs(member.layout.dbu - layout.dbu) > 1e-12:
            raise ArrayError(f"{member.name}: database unit {member.layout.dbu} differs from {layout.dbu}")
        cell = layout.create_cell(member.name)
        if cell.name != member.name:
            raise ArrayError(f"{member.name}: another member holds a subcell of that name")
        cell.copy_tree(member.layout.cell(member.name))
        cells[member.name] = cell

    # Place the row
    for slot in slots:
        top.insert(db.CellInstArray(cells[slot.member.name].cell_index(), slot.trans(layout.dbu)))

    # Label every port once in the top cell
    labelled = set()
    for slot in slots:
        for port in slot.member.ports:
            net = slot.net(port)
            if net in labelled:
                continue
            layer, x, y = slot.member.labels[port]
            point = slot.trans(layout.dbu) * db.Point(x, y)
            top.shapes(layout.layer(layer, LABEL_PURPOSE)).insert(db.Text(net, db.Trans(point)))
            labelled.add(net)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def wrapped(words, first, continuation="+", limit=100):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > limit:
            lines.append(line)
            line = continuation
        line += " " + word
    return lines + [line]


def write_cdl(slots, path, name=NAME):
    lines = [f"* {name}: written by {GENERATOR} from {' '.join(members_of(slots))}; do not edit"]
    lines += wrapped(ports(slots), f".SUBCKT {name}")
    for slot in slots:
        lines += wrapped([slot.net(port) for port in slot.member.ports] + [slot.member.name], f"X{slot.instance}")
    lines.append(".ENDS")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_verilog(slots, path, name=NAME):
    names = ports(slots)
    lines = [f"// {name}: written by {GENERATOR} from {' '.join(members_of(slots))}; do not edit"]
    lines += wrapped([net + "," for net in names[:-1]] + [names[-1] + ");"], f"module {name} (", "   ")
    lines += [f"  {direction(slots, net)} {net};" for net in names]
    lines.append("")
    for slot in slots:
        connections = [f".{port}({slot.net(port)})" for port in slot.member.ports]
        connections = [word + "," for word in connections[:-1]] + [connections[-1] + ");"]
        lines += wrapped(connections, f"  {slot.member.name} {slot.instance} (", "     ")
    lines.append("endmodule")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(line.replace("( ", "(") for line in lines) + "\n")


def build(names, root=None, out=None, corner=None):
    """Write the array's GDS, schematic and Verilog model under out (default: root, then the project).

    With a corner, the array is that corner with the members along both of its sides.
    """
    root = ROOT if root is None else root
    out = root if out is None else out
    if not names:
        raise ArrayError("no members given")
    repeated = sorted({name for name in names + ([corner] if corner else []) if (names + [corner]).count(name) > 1})
    if repeated:
        raise ArrayError(f"members listed more than once: {', '.join(repeated)}")

    members = []
    for name in names:
        print(f"array: {name}: reading", flush=True)
        members.append(load(name, root))
    if corner:
        print(f"array: {corner}: reading", flush=True)
        slots, name = place_corner(load(corner, root), members), CORNER_NAME
    else:
        slots, name = place(members), NAME

    # Write the views
    written = {"layout": out / "build" / "gds" / f"{name}.gds",
               "schematic": out / "build" / "cells" / f"{name}.cdl",
               "Verilog": out / "build" / "verilog" / f"{name}.v"}
    write_gds(slots, written["layout"], name)
    write_cdl(slots, written["schematic"], name)
    write_verilog(slots, written["Verilog"], name)
    print(f"array: {name}: {len(slots)} instances", flush=True)
    for path in written.values():
        print(f"array: {path}", flush=True)
    print(f"array: its [[cell]] in signoff/ucp_io.toml:\n{entry(slots, name)}", flush=True)
    return slots


def entry(slots, name=NAME):
    """The array's [[cell]] entry for signoff, which takes the members' models with the array's own."""
    models = [f"verilog/{name}.v"] + [f"verilog/{member}.v" for member in members_of(slots)]
    lines = ["[[cell]]", f'name = "{name}"', 'lef = ""', f'ports = "{" ".join(ports(slots))}"',
             "verilog = [" + ", ".join(f'"{model}"' for model in models) + "]"]
    pads = [net for net in ports(slots) if net.startswith("pad_")]
    if pads:
        # A pad that only receives is driven rail to rail; one that a cell drives may stop 10 % of iovdd short
        received = [pad for pad in pads if direction(slots, pad) == "input"]
        driven = [pad for pad in pads if pad not in received]
        lines.append("levels = {" + ", ".join([f'{pad} = [0, "vddio"]' for pad in received]
                                              + [f'{pad} = [{DRIVEN_LOW}, "{DRIVEN_HIGH}"]' for pad in driven]) + "}")

        # Hold every received pad low and enable every driver for a step, then raise one pad or one driver's
        # input a step, so that each toggles once and a crossed output shows. Then lower the drivers' inputs,
        # disable them and toggle their inputs again: steps marked ?, which signoff's logic check cannot judge,
        # since it does not drive a pad that a model gives as high impedance
        inputs = [pad.replace("pad_", "c2p_", 1) for pad in driven]
        enables = [pad.replace("pad_", "c2p_en_", 1) for pad in driven]
        first = " ".join([f"{pad}=0" for pad in received] + [f"{enable}=1" for enable in enables])
        vectors = [first] + [f"{net}=1" for net in received + inputs]
        if driven:
            vectors += [" ".join(f"{net}=0" for net in inputs), "? " + " ".join(f"{net}=0" for net in enables),
                        "? " + " ".join(f"{net}=1" for net in inputs), "? " + " ".join(f"{net}=0" for net in inputs)]
        lines.append("vectors = [" + ", ".join(f'"{vector}"' for vector in vectors) + "]")
    else:
        lines.append('reason = "an array of fillers and a corner has no logic"')
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("members", nargs="+", help="built cells, in row order; each is placed upright, then mirrored")
    parser.add_argument("--corner", help=f"a corner cell: write {CORNER_NAME}, the members along both of its sides")
    args = parser.parse_args(argv)
    try:
        build(args.members, corner=args.corner)
    except ArrayError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
