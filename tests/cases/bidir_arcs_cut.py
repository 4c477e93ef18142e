#!/usr/bin/env python3
"""Cut the fixtures bidir_arcs_typ.lib and bidir_arcs_slow.lib from the committed characterisation in lib/.

Each table of a fixture keeps the corners of the same table of ucp_bidir_cc in lib/, and the pad's
capacitances are copied; the fixtures' templates, pins and arcs stay as they are. Run from the
project's root after the Liberty files in lib/ change:

    python3 tests/cases/bidir_arcs_cut.py
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ucp.views.liberty import LibertyError, read  # noqa: E402

CELL = "ucp_bidir_cc"
FIXTURES = {"typ": "bidir_arcs_typ.lib", "slow": "bidir_arcs_slow.lib"}
LIBRARIES = {"typ": "lib/ucp_io_typ_1p20V_3p30V_25C.lib", "slow": "lib/ucp_io_slow_1p08V_3p00V_125C.lib"}
TABLE = re.compile(r"^\s*(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{$")
ROW = re.compile(r'^(\s*)"[^"]*"(, \\| \\)$')
CAPACITANCE = re.compile(r"^(\s*)(capacitance|rise_capacitance|fall_capacitance) : [-+\d.e]+;$")


def cut(fixture, library):
    """The fixture's text with each table's corners and the pad's capacitances taken from the library."""
    lines = fixture.read_text().splitlines()
    pin = related = timing_type = None
    out, pending = [], []
    for line in lines:
        found = re.match(r"^\s*pin \((\w+)\) \{$", line)
        if found:
            pin, related, timing_type = found[1], None, None
        found = re.match(r'^\s*related_pin : "(\w+)";$', line)
        if found:
            related = found[1]
        found = re.match(r"^\s*timing_type : (\w+);$", line)
        if found:
            timing_type = found[1]
        found = TABLE.match(line)
        if found:
            table = library.table(CELL, pin, related, found[1], timing_type)
            corners = [[row[0], row[-1]] for row in (table.values[0], table.values[-1])]
            pending = [", ".join(f"{value:g}" for value in row) for row in corners]
        found = ROW.match(line)
        if found and pending:
            line = f'{found[1]}"{pending.pop(0)}"{found[2]}'
        found = CAPACITANCE.match(line)
        if found and pin == "pad":
            group = library.cell(CELL).pins["pad"]
            line = f"{found[1]}{found[2]} : {float(group.get(found[2])):g};"
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    for corner, name in FIXTURES.items():
        path = ROOT / "tests" / "cases" / name
        try:
            path.write_text(cut(path, read(ROOT / LIBRARIES[corner])))
        except (LibertyError, OSError, KeyError) as error:
            print(f"bidir_arcs_cut: {error}", file=sys.stderr)
            return 1
        print(f"bidir_arcs_cut: wrote {path.relative_to(ROOT)} from {LIBRARIES[corner]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
