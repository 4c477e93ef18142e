"""Pad-frame junction check."""

import argparse
import dataclasses
import re
import sys
from fractions import Fraction
from pathlib import Path

from ..kit import CORNER_CELL, FILLER_PREFIX, ROOT, TemplateError, read_lef

GROUPS = ROOT / "segment" / "kit_groups.txt"
PREFIX = "ucp_"
NARROW = "PAD SPACER"
UPRIGHT = {"N", "S", "FN", "FS"}
TURNED = {"E", "W", "FE", "FW"}
PLACEMENTS = {"FIXED", "PLACED", "COVER"}
OPTIONS = {"UNPLACED", "SOURCE", "WEIGHT", "HALO", "ROUTEHALO", "EEQMASTER", "REGION", "PROPERTY", "MASKSHIFT",
           "GENERATE", "FOREIGN"}
INTEGER = re.compile(r"[-+]?\d+")
NAME = re.compile(r"[A-Za-z_][\w$]*")


class JunctionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Macro:
    width: Fraction   # um
    height: Fraction  # um
    kind: str


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    master: str
    orient: str
    box: tuple  # x0, y0, x1, y1 in um


@dataclasses.dataclass(frozen=True)
class Edge:
    side: str        # left, right, bottom or top
    axis: str        # x for an edge at fixed x, y for one at fixed y
    position: Fraction
    low: Fraction
    high: Fraction
    outward: int     # -1 facing left or down, +1 facing right or up


@dataclasses.dataclass
class Requirement:
    name: str
    rule: str
    met: list       # lines of the instances that meet it
    nearest: list   # lines of the instances that came closest


# Inputs

def read_macros(paths):
    """Sizes and classes of the macros of LEF files; a macro twice must be the same."""
    macros, order = {}, []
    for path in paths:
        path = Path(path)
        try:
            found = read_lef(path)[1]
        except TemplateError as error:
            raise JunctionError(str(error)) from None
        except (OSError, UnicodeDecodeError) as error:
            raise JunctionError(f"{path}: cannot read: {error}") from None
        if not found:
            raise JunctionError(f"{path}: holds no MACRO")
        for name, macro in found.items():
            entry = Macro(Fraction(round(macro.width * 1000), 1000), Fraction(round(macro.height * 1000), 1000),
                          macro.kind)
            if name in macros and macros[name] != entry:
                raise JunctionError(f"{path}: MACRO {name} differs from the one read before")
            if name not in macros:
                order.append(name)
            macros[name] = entry
    return macros, order


def read_text(path):
    if not path.is_file():
        raise JunctionError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise JunctionError(f"{path}: cannot read: {error}") from None


def read_groups(path, macros):
    """Groups of kit cells, one a line, members separated by spaces; # starts a comment."""
    path = Path(path)
    text = read_text(path)
    groups, seen = [], set()
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        for word in words:
            if not NAME.fullmatch(word):
                raise JunctionError(f"{path}:{number}: '{word}' is not a cell name")
            if word in seen:
                raise JunctionError(f"{path}:{number}: {word} is in two groups")
            if word not in macros:
                raise JunctionError(f"{path}:{number}: unknown master {word}: no LEF given holds it")
            seen.add(word)
        spacers = [word for word in words if word == CORNER_CELL or word.startswith(FILLER_PREFIX)]
        if spacers and len(spacers) != len(words):
            raise JunctionError(f"{path}:{number}: a group mixes pads with {' '.join(spacers)}")
        groups.append(words)
    if not groups:
        raise JunctionError(f"{path}: holds no group")
    return groups


def statements(path, text):
    """Words of each DEF statement with its first line, one ended by ';' or an END pair."""
    words, start = [], 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0]
        for mark in "();":
            line = line.replace(mark, f" {mark} ")
        for word in line.split():
            if not words:
                start = number
            if word == ";":
                yield words, start
                words = []
                continue
            words.append(word)
            if words[0] == "END" and len(words) == 2:
                yield words, start
                words = []
    if words:
        raise JunctionError(f"{path}:{start}: statement not ended by ';': {' '.join(words[:8])}")


def component(words, path, number):
    """Name, master and placement (x, y, orient) or None of one COMPONENTS statement."""
    garbled = JunctionError(f"{path}:{number}: cannot parse component: {' '.join(words)}")
    if len(words) < 3 or words[0] != "-" or words[1] in ("+", "-") or words[2] in ("+", "-"):
        raise garbled

    # Split the options at each plus
    options = []
    for word in words[3:]:
        if word == "+":
            options.append([])
        elif not options:
            raise garbled
        else:
            options[-1].append(word)

    place = None
    for option in options:
        if option and option[0] in PLACEMENTS:
            if place is not None or len(option) != 6 or option[1] != "(" or option[4] != ")" \
                    or not INTEGER.fullmatch(option[2]) or not INTEGER.fullmatch(option[3]) \
                    or option[5] not in UPRIGHT | TURNED:
                raise garbled
            place = (int(option[2]), int(option[3]), option[5])
        elif not option or option[0] not in OPTIONS:
            raise garbled
    return words[1], words[2], place


def read_def(path, macros):
    """Placed instances of a DEF file's COMPONENTS, each with its box in um, and the count of unplaced ones."""
    path = Path(path)
    text = read_text(path)

    # Take the units and the components, and pass over every other section
    units = rows = declared = None
    listed = iter(statements(path, text))
    for words, number in listed:
        if words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            if len(words) != 4 or not words[3].isdigit() or int(words[3]) == 0:
                raise JunctionError(f"{path}:{number}: cannot parse units: {' '.join(words)}")
            units = int(words[3])
        elif words[:1] == ["COMPONENTS"]:
            if rows is not None or len(words) != 2 or not words[1].isdigit():
                raise JunctionError(f"{path}:{number}: cannot parse: {' '.join(words)}")
            declared, rows = int(words[1]), []
            for words, number in listed:
                if words == ["END", "COMPONENTS"]:
                    break
                rows.append((component(words, path, number), number))
            else:
                raise JunctionError(f"{path}: COMPONENTS has no END COMPONENTS")
    if units is None:
        raise JunctionError(f"{path}: no UNITS DISTANCE MICRONS")
    if rows is None:
        raise JunctionError(f"{path}: no COMPONENTS")
    if len(rows) != declared:
        raise JunctionError(f"{path}: COMPONENTS declares {declared} and lists {len(rows)}")

    # Size each placed instance by its master, turned by its orientation
    instances, unplaced = [], 0
    for (name, master, place), number in rows:
        if master not in macros:
            raise JunctionError(f"{path}:{number}: unknown master {master} of {name}: no LEF given holds it")
        if place is None:
            unplaced += 1
            continue
        macro = macros[master]
        if macro.width <= 0 or macro.height <= 0:
            raise JunctionError(f"MACRO {master} of {name} has no SIZE")
        x, y, orient = place
        width, height = (macro.height, macro.width) if orient in TURNED else (macro.width, macro.height)
        x, y = Fraction(x, units), Fraction(y, units)
        instances.append(Instance(name, master, orient, (x, y, x + width, y + height)))
    return instances, unplaced, units


# Geometry

def edges(instance, every=False):
    """The side edges of an instance, those of its cell height; every=True gives all four."""
    x0, y0, x1, y1 = instance.box
    upright = [Edge("left", "x", x0, y0, y1, -1), Edge("right", "x", x1, y0, y1, 1)]
    turned = [Edge("bottom", "y", y0, x0, x1, -1), Edge("top", "y", y1, x0, x1, 1)]
    if every:
        return upright + turned
    return upright if instance.orient in UPRIGHT else turned


def index_sides(instances):
    """Side edges of every Ucoupe instance by (axis, position, outward)."""
    sides = {}
    for instance in instances:
        if not instance.master.startswith(PREFIX):
            continue
        for edge in edges(instance):
            sides.setdefault((edge.axis, edge.position, edge.outward), []).append((edge, instance))
    return sides


def covers(edge, sides, accept):
    """Ucoupe instances whose side edge abuts the edge and spans all of it."""
    found = []
    for other, instance in sides.get((edge.axis, edge.position, -edge.outward), []):
        if other.low <= edge.low and other.high >= edge.high and accept(instance):
            found.append(instance)
    return found


def sides_text(instance, sides, accept, every=False):
    """Each edge of an instance and the Ucoupe instances covering it, and how many edges are covered."""
    parts, covered = [], 0
    for edge in edges(instance, every):
        found = covers(edge, sides, accept)
        covered += bool(found)
        parts.append(f"{edge.side} {' '.join(other.name for other in found) if found else 'none'}")
    return f"{instance.name} ({instance.master}) {', '.join(parts)}", covered


# Requirements

def between(name, rule, members, instances, sides, accept):
    """Instances of the members whose two side edges each abut an accepted Ucoupe instance."""
    requirement = Requirement(name, rule, [], [])
    for instance in instances:
        if instance.master in members:
            text, covered = sides_text(instance, sides, accept)
            (requirement.met if covered == 2 else requirement.nearest).append(text)
    return requirement


def corner(instances, sides):
    """Corner instances with two edges each covered by a Ucoupe instance's side edge."""
    requirement = Requirement(f"corner {CORNER_CELL}", "beside two Ucoupe cells", [], [])
    for instance in instances:
        if instance.master == CORNER_CELL:
            text, covered = sides_text(instance, sides, lambda other: True, every=True)
            (requirement.met if covered >= 2 else requirement.nearest).append(text)
    return requirement


def requirements(instances, macros, order, groups):
    sides = index_sides(instances)
    found = []

    # Check each pad group between any two Ucoupe cells
    for group in groups:
        if group[0] == CORNER_CELL or group[0].startswith(FILLER_PREFIX):
            continue
        found.append(between(f"pad group {' '.join(group)}", "between two Ucoupe cells", set(group), instances,
                             sides, lambda other: True))

    # Check each filler between two narrow Ucoupe cells
    for name in order:
        if name.startswith(FILLER_PREFIX):
            found.append(between(f"filler {name}", "between two narrow Ucoupe cells", {name}, instances, sides,
                                 lambda other: macros[other.master].kind == NARROW))

    # Check the corner against two Ucoupe cells
    found.append(corner(instances, sides))
    return found


# Orientations of GDS instances as DEF names them, by (mirror, angle)
GDS_ORIENTS = {(False, 0): "N", (False, 90): "W", (False, 180): "S", (False, 270): "E",
               (True, 0): "FS", (True, 90): "FW", (True, 180): "FN", (True, 270): "FE"}


def read_layout(path):
    """A GDS file's layout and its one top cell."""
    from .layout import load

    layout = load(path, JunctionError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise JunctionError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def placements(path, layout, top, macros):
    """Instances of LEF masters in a top cell, each with its GDS instance, and the count of others."""
    import klayout.db as db

    units = round(1 / layout.dbu)
    found, others = [], 0
    for placed in top.each_inst():
        master = placed.cell.name
        if master not in macros:
            others += 1
            continue
        trans = placed.cplx_trans
        orient = GDS_ORIENTS.get((trans.is_mirror(), round(trans.angle) % 360))
        if placed.is_regular_array() or trans.mag != 1 or orient is None or abs(trans.angle - round(trans.angle)) > 1e-9:
            raise JunctionError(f"{path}: instance of {master} at {trans} is an array, scaled or turned off the grid")
        macro = macros[master]
        if macro.width <= 0 or macro.height <= 0:
            raise JunctionError(f"MACRO {master} has no SIZE")
        box = db.Box(0, 0, round(macro.width * units), round(macro.height * units)).transformed(trans)
        name = placed.property("name") or f"{master}@{box.left / units:g},{box.bottom / units:g}"
        found.append((Instance(str(name), master, orient, tuple(Fraction(value, units) for value in
                                                              (box.left, box.bottom, box.right, box.top))), placed))
    return found, others


def read_gds(path, macros):
    """Instances of LEF masters placed in a GDS file's top cell, each with its box in um, and the count of others."""
    layout, top = read_layout(path)
    found, others = placements(path, layout, top, macros)
    return [instance for instance, placed in found], others, round(1 / layout.dbu)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.checks.junctions",
                                     description="Check that a placed pad frame sets every kit pad group, each kit "
                                                 "filler and the corner against Ucoupe cells")
    parser.add_argument("layout", type=Path, metavar="LAYOUT", help="placed design as DEF, or its GDS stream (.gds)")
    parser.add_argument("--groups", type=Path, default=GROUPS, help="kit cells of equal edge bands, a group a line")
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="LEF files of every master in the DEF")
    options = parser.parse_args(arguments)

    # Read the masters, the groups and the placement
    try:
        macros, order = read_macros(options.lef)
        print(f"junctions: {len(macros)} masters from {len(options.lef)} LEF files", flush=True)
        groups = read_groups(options.groups, macros)
        print(f"junctions: {len(groups)} groups from {options.groups}", flush=True)
        if options.layout.suffix.lower() == ".gds":
            instances, others, units = read_gds(options.layout, macros)
            print(f"junctions: {len(instances)} instances of LEF masters and {others} of other cells in "
                  f"{options.layout} at {units} units a micron", flush=True)
        else:
            instances, unplaced, units = read_def(options.layout, macros)
            print(f"junctions: {len(instances)} placed and {unplaced} unplaced components in {options.layout} "
                  f"at {units} units a micron", flush=True)
    except JunctionError as error:
        print(f"junctions: {error}", flush=True)
        return 2

    # Report each requirement with the instances that meet it or came closest
    found = requirements(instances, macros, order, groups)
    for requirement in found:
        label = f"{requirement.name} {requirement.rule}"
        if requirement.met:
            print(f"junctions: {label}: met by {'; '.join(requirement.met)}", flush=True)
        elif requirement.nearest:
            print(f"junctions: {label}: MISSING; {'; '.join(requirement.nearest)}", flush=True)
        else:
            print(f"junctions: {label}: MISSING; no instance placed", flush=True)
    missing = [requirement.name for requirement in found if not requirement.met]
    if missing:
        print(f"junctions: FAIL, {len(missing)} of {len(found)} missing: {'; '.join(missing)}", flush=True)
        return 1
    print(f"junctions: all {len(found)} requirements met", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
