"""Liberty reader."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from ..kit import ROOT

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PROJECT = {"typ": ROOT / "lib" / "ucp_io_typ_1p20V_3p30V_25C.lib",
           "slow": ROOT / "lib" / "ucp_io_slow_1p08V_3p00V_125C.lib"}
TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
  | (?P<mark>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?![*/]))+)
""", re.S | re.X)


class LibertyError(Exception):
    pass


def shown(path):
    """A path as a committed file may name it: in the project, in the kit, or by its name."""
    path = Path(path).resolve()
    kit = os.environ.get("PDK_ROOT")
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    if kit and path.is_relative_to(Path(kit).resolve()):
        return "$PDK_ROOT/" + str(path.relative_to(Path(kit).resolve()))
    return path.name


# Groups

@dataclass
class Group:
    kind: str
    args: list
    path: Path
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list, repr=False)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def last(self, key):
        """(args, line) of the last complex attribute of that name, or None."""
        return self.complex[key][-1] if key in self.complex else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def named(self, kind):
        return {group.name: group for group in self.children(kind)}

    @property
    def pins(self):
        return self.named("pin")

    @property
    def pg_pins(self):
        return self.named("pg_pin")

    def where(self):
        return f"{self.path}:{self.line}"


# Tokens and statements

def tokens(text, path):
    """(kind, text, line) of every token, with comments and continuations dropped."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            opened = text[position:position + 2]
            if opened == "/*":
                raise LibertyError(f"{path}:{line}: a comment opened here is never closed")
            if opened.startswith('"'):
                raise LibertyError(f"{path}:{line}: a string opened here is not closed on its line")
            raise LibertyError(f"{path}:{line}: stray {text[position]!r}")
        kind = match.lastgroup
        if kind in ("mark", "word"):
            found.append((kind, match[0], line))
        elif kind == "string":
            found.append((kind, re.sub(r"\\\r?\n", "", match[0][1:-1]), line))
        line += match[0].count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def garbled(self, name, line, why):
        return LibertyError(f"{self.path}:{line}: garbled attribute {name}: {why}")

    def values(self, name, line, closing):
        """Words and strings up to the closing mark, which is taken too."""
        found, last = [], line
        while True:
            # End a simple attribute at its line's end when the semicolon is missing, as other readers do
            if closing == ";" and found and self.peek()[2] > last:
                return found
            kind, text, at = self.take()
            last = at
            if kind == "mark" and text == closing:
                return found
            if kind in ("word", "string"):
                found.append(text)
            elif not (kind == "mark" and text == "," and closing == ")"):
                ending = "the end of the file" if kind == "end" else repr(text)
                raise self.garbled(name, at, f"{ending} where {closing!r} should be")

    def body(self, group):
        """Statements up to the group's closing brace."""
        while True:
            kind, text, line = self.take()
            if kind == "end":
                if group.kind:
                    raise LibertyError(f"{group.where()}: group {group.kind} ({', '.join(group.args)}) is never closed")
                return group
            if kind == "mark" and text == "}":
                if not group.kind:
                    raise LibertyError(f"{self.path}:{line}: this }} closes no group")
                return group
            if kind != "word":
                raise LibertyError(f"{self.path}:{line}: garbled statement: {text!r} where a name should be")
            self.statement(group, text, line)

    def statement(self, group, name, line):
        kind, text, at = self.take()

        # Read a simple attribute
        if (kind, text) == ("mark", ":"):
            value = self.values(name, line, ";")
            if not value:
                raise self.garbled(name, line, "no value")
            group.attributes[name] = " ".join(value)
            return

        if (kind, text) != ("mark", "("):
            raise self.garbled(name, at, f"{text or 'the end of the file'!r} where ':' or '(' should be")
        args = self.values(name, line, ")")

        # Read a group or a complex attribute
        kind, text, at = self.take()
        if (kind, text) == ("mark", "{"):
            group.groups.append(self.body(Group(name, args, self.path, line)))
        elif (kind, text) == ("mark", ";"):
            group.complex.setdefault(name, []).append((args, line))
        else:
            raise self.garbled(name, at, f"{text or 'the end of the file'!r} where ';' or '{{' should be")


# Tables

def numbers(text, path, line):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{path}:{line}: {text!r} is not a list of numbers") from None


def shape(group, templates):
    """The index lists and value rows of a table group, after checking that they match."""
    template = templates.get(group.name)
    indices = []
    for n in (1, 2, 3):
        key = f"index_{n}"
        found = group.last(key) or (template.last(key) if template else None)
        if found is None:
            break
        args, line = found
        indices.append(numbers(" ".join(args), group.path, line))
    args, line = group.last("values")
    rows = [numbers(arg, group.path, line) for arg in args]

    # Take a one-dimensional table given as bare numbers as one row
    if len(indices) == 1 and len(rows) == len(indices[0]) and all(len(row) == 1 for row in rows):
        rows = [[row[0] for row in rows]]

    lengths = [len(index) for index in indices] or [1]
    wanted = (math.prod(lengths[:-1]), lengths[-1])
    if len(rows) != wanted[0] or any(len(row) != wanted[1] for row in rows):
        sizes = sorted({len(row) for row in rows})
        named = " by ".join(f"index_{n + 1} ({length})" for n, length in enumerate(lengths)) if indices else "no index"
        raise LibertyError(f"{group.path}:{line}: {group.kind} has {len(rows)} rows of {' or '.join(map(str, sizes)) or 0} "
                           f"values, and {named} call for {wanted[0]} rows of {wanted[1]}")
    return indices, rows


@dataclass
class Table:
    kind: str
    indices: list
    values: list
    variables: list
    where: str

    @property
    def index_1(self):
        return self.indices[0] if self.indices else []

    @property
    def index_2(self):
        return self.indices[1] if len(self.indices) > 1 else []

    def entries(self):
        """(value, row, column) of every entry."""
        return [(value, i, j) for i, row in enumerate(self.values) for j, value in enumerate(row)]

    def smallest(self):
        return min(self.entries())

    def largest(self):
        return max(self.entries())

    def point(self, i, j):
        """The index point of row i and column j, in words."""
        parts = []
        for n, (variable, position) in enumerate(zip(self.variables, (i, j))):
            value = self.indices[n][position]
            if variable == TRANSITION:
                parts.append(f"input transition {value:g} ns")
            elif variable == LOAD:
                parts.append(f"load {value:g} pF")
            else:
                parts.append(f"index_{n + 1} {value:g}")
        return " and ".join(parts)

    def at(self, transition, load):
        """(value, 'read' or 'interpolated') at an input transition in ns and a load in pF."""
        if len(self.variables) != 2 or set(self.variables) != {TRANSITION, LOAD}:
            raise LibertyError(f"{self.where}: {self.kind} is not a table of input transition and load")
        if min(len(index) for index in self.indices) < 2:
            raise LibertyError(f"{self.where}: {self.kind} has too few points to interpolate")
        wanted = [transition if variable == TRANSITION else load for variable in self.variables]
        (i, u), (j, v) = [bracket(index, x, f"{self.where}: {self.kind}: index_{n + 1}")
                          for n, (index, x) in enumerate(zip(self.indices, wanted))]
        rows = self.values
        value = ((1 - u) * (1 - v) * rows[i][j] + (1 - u) * v * rows[i][j + 1]
                 + u * (1 - v) * rows[i + 1][j] + u * v * rows[i + 1][j + 1])
        exact = u in (0.0, 1.0) and v in (0.0, 1.0)
        return value, "read" if exact else "interpolated"


def bracket(index, x, what):
    """(i, share) with x between index[i] and index[i + 1]; share is 0 or 1 on a point."""
    for i, point in enumerate(index):
        if math.isclose(point, x, rel_tol=1e-9, abs_tol=1e-15):
            return (i, 0.0) if i + 1 < len(index) else (i - 1, 1.0)
    for i in range(len(index) - 1):
        if index[i] < x < index[i + 1]:
            return i, (x - index[i]) / (index[i + 1] - index[i])
    raise LibertyError(f"{what} runs from {index[0]:g} to {index[-1]:g}, and {x:g} lies outside it")


# Library

def unit(text, units, what, where):
    match = re.fullmatch(r"\s*([\d.]+)\s*,?\s*([a-z]+)\s*", text.lower())
    if not match or match[2] not in units:
        raise LibertyError(f"{where}: {what} {text!r} is not a unit this reader knows")
    return float(match[1]) * units[match[2]]


@dataclass
class Library:
    path: Path
    group: Group
    cells: dict
    templates: dict

    @property
    def name(self):
        return self.group.name

    @property
    def time_unit(self):
        """ns in one time unit; Liberty's default is 1 ns."""
        return unit(self.group.get("time_unit", "1ns"), TIME_UNITS, "time_unit", self.group.where())

    @property
    def capacitance_unit(self):
        """pF in one capacitance unit."""
        found = self.group.last("capacitive_load_unit")
        if found is None:
            raise LibertyError(f"{self.path}: no capacitive_load_unit")
        args, line = found
        return unit(",".join(args), CAPACITANCE_UNITS, "capacitive_load_unit", f"{self.path}:{line}")

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def capacitance(self, cell, pin):
        """A pin's capacitance in pF."""
        group = self.cell(cell).pins.get(pin)
        if group is None or group.get("capacitance") is None:
            raise LibertyError(f"{self.path}: cell {cell} has no capacitance on pin {pin}")
        return float(group.get("capacitance")) * self.capacitance_unit

    def arcs(self, cell):
        """(output pin, related pin, timing group) of every arc of a cell, in the file's order."""
        found = []
        for pin, group in self.cell(cell).pins.items():
            for timing in group.children("timing"):
                for related in timing.get("related_pin", "").strip('"').split():
                    found.append((pin, related, timing))
        return found

    def table(self, cell, pin, related, kind, timing_type=None):
        """An arc's table, with its values in ns and its indices in ns and pF; of one timing_type, if given."""
        holders = [timing for out, source, timing in self.arcs(cell)
                   if (out, source) == (pin, related) and timing.children(kind)
                   and timing_type in (None, timing.get("timing_type", "combinational"))]
        arc = f"{timing_type} " if timing_type else ""
        if not holders:
            raise LibertyError(f"{self.path}: cell {cell} has no {arc}{kind} from {related} to {pin}")
        if len(holders) > 1:
            raise LibertyError(f"{self.path}: cell {cell} has {len(holders)} {arc}timing groups with a {kind} "
                               f"from {related} to {pin}")
        group = holders[0].children(kind)[0]
        indices, rows = shape(group, self.templates)
        template = self.templates.get(group.name)
        variables = [template.get(f"variable_{n + 1}") if template else None for n in range(len(indices))]
        scales = {TRANSITION: self.time_unit, LOAD: self.capacitance_unit}
        indices = [[x * scales.get(variable, 1.0) for x in index] for variable, index in zip(variables, indices)]
        values = [[value * self.time_unit for value in row] for row in rows]
        return Table(kind, indices, values, variables, group.where())


def walk(group):
    yield group
    for child in group.groups:
        yield from walk(child)


def read(path):
    """The library group of a Liberty file, with every table's shape checked."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    top = Parser(path.read_text(errors="replace"), path).body(Group("", [], path, 1))
    libraries = top.children("library")
    if not libraries or top.attributes or top.complex or len(top.groups) > 1:
        raise LibertyError(f"{path}: the file does not hold one library group and nothing else")
    group = libraries[0]
    templates = {template.name: template for template in group.groups if template.kind.endswith("_template")}
    for table in walk(group):
        if "values" in table.complex:
            shape(table, templates)
    return Library(path, group, group.named("cell"), templates)
