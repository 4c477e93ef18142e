"""Liberty reader tests."""

import os
import re
from pathlib import Path

import pytest

from ucp.views import liberty
from ucp.views.liberty import LibertyError

from conftest import require_kit_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib"
KIT_FILES = {"typ": KIT_LIB / "sg13g2_io_typ_1p2V_3p3V_25C.lib", "slow": KIT_LIB / "sg13g2_io_slow_1p08V_3p0V_125C.lib"}


# The kit's files

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_reads_kit_file(corner):
    require_kit_liberty()
    print(f"liberty: reading the kit's {corner} file {KIT_FILES[corner].name}")
    library = liberty.read(KIT_FILES[corner])
    assert library.name == KIT_FILES[corner].stem
    assert (library.time_unit, library.capacitance_unit) == (1.0, 1.0)
    assert len(library.cells) == 15

    # Check the input cell's pins and arc
    cell = library.cell("sg13g2_IOPadIn")
    assert sorted(cell.pins) == ["p2c", "pad"]
    assert sorted(cell.pg_pins) == ["iovdd", "iovss", "vdd", "vss"]
    assert cell.pins["p2c"].get("function") == "pad"
    assert [(pin, related) for pin, related, _ in library.arcs("sg13g2_IOPadIn")] == [("p2c", "pad")]
    for kind in liberty.TABLES:
        table = library.table("sg13g2_IOPadIn", "p2c", "pad", kind)
        print(f"liberty: {kind} {len(table.index_1)} by {len(table.index_2)}, "
              f"{table.smallest()[0]:g} to {table.largest()[0]:g} ns")
        assert table.index_1 == [0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5]
        assert table.index_2 == [0.024, 0.048, 0.096, 0.144, 0.192, 0.24]
        assert len(table.values) == 7 and all(len(row) == 6 for row in table.values)


def test_kit_entries():
    require_kit_liberty()
    print("liberty: entries of sg13g2_IOPadIn at both corners")
    typ, slow = (liberty.read(KIT_FILES[corner]) for corner in ("typ", "slow"))
    assert typ.capacitance("sg13g2_IOPadIn", "pad") == pytest.approx(0.220657)
    rise = typ.table("sg13g2_IOPadIn", "p2c", "pad", "cell_rise")
    assert rise.values[0][0] == pytest.approx(0.0829273)
    assert rise.values[6][5] == pytest.approx(0.2341)
    assert rise.at(0.6, 0.096) == (pytest.approx(0.135843), "read")

    # Check that every slow entry exceeds the typ entry at the same point
    for kind in liberty.TABLES:
        at_typ, at_slow = (library.table("sg13g2_IOPadIn", "p2c", "pad", kind) for library in (typ, slow))
        assert all(b > a for row_a, row_b in zip(at_typ.values, at_slow.values) for a, b in zip(row_a, row_b)), kind


# Forms of Liberty

def test_reads_forms():
    print("liberty: comments, strings, continuations, complex attributes and tables")
    library = liberty.read(CASES / "liberty_pad.lib")
    assert library.group.get("comment") == "a string with // and /* inside; and a semicolon"
    assert [args for args, _ in library.group.complex["voltage_map"]] == [["iovdd", "3.3"], ["vdd", "1.2"]]
    assert (library.time_unit, library.capacitance_unit) == (0.001, 0.001)
    pad = library.cell("liberty_in").pins["pad"]
    assert pad.last("rise_capacitance_range")[0] == ["195.3", "241.6"]
    assert library.capacitance("liberty_in", "pad") == pytest.approx(0.2205)
    assert sorted(library.cell("liberty_in").pg_pins) == ["iovdd", "iovss"]

    # Read the arc, whose timing_sense lacks its semicolon
    p2c = library.cell("liberty_in").pins["p2c"]
    assert p2c.get("function") == "!(pad & !pad) | pad"
    assert p2c.children("timing")[0].get("timing_sense") == "positive_unate"

    # Scale a table's own indices and one's template indices
    rise = library.table("liberty_in", "p2c", "pad", "cell_rise")
    assert rise.index_1 == pytest.approx([0.12, 0.6, 3.5])
    assert rise.index_2 == pytest.approx([0.024, 0.24])
    assert rise.values[2][1] == pytest.approx(0.2343)
    fall = library.table("liberty_in", "p2c", "pad", "cell_fall")
    assert fall.index_1 == pytest.approx([0.001, 0.002, 0.003])
    assert fall.values == [pytest.approx(row) for row in ([0.4496, 0.6141], [0.6151, 0.7792], [2.2233, 2.3874])]


def test_smallest_largest_and_points():
    print("liberty: smallest and largest entries, and values between points")
    rise = liberty.read(CASES / "liberty_pad.lib").table("liberty_in", "p2c", "pad", "cell_rise")
    assert rise.smallest() == (pytest.approx(0.0829), 0, 0)
    assert rise.largest() == (pytest.approx(0.2343), 2, 1)
    assert rise.point(2, 1) == "input transition 3.5 ns and load 0.24 pF"
    assert rise.at(3.5, 0.024) == (pytest.approx(0.0831), "read")
    value, how = rise.at(0.36, 0.132)
    assert how == "interpolated"
    assert value == pytest.approx((0.0829 + 0.2341 + 0.083 + 0.2342) / 4)
    with pytest.raises(LibertyError, match="index_2 runs from 0.024 to 0.24, and 0.3 lies outside it"):
        rise.at(0.6, 0.3)


# Failures

def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    print(f"liberty: reading {path}")
    with pytest.raises(LibertyError, match=re.escape(f"{path}: no such Liberty file")):
        liberty.read(path)


@pytest.mark.parametrize("case, line, message", [
    ("liberty_unclosed.lib", 3, "group library \\(liberty_unclosed\\) is never closed"),
    ("liberty_extra_brace.lib", 9, "this } closes no group"),
    ("liberty_garbled.lib", 9, "garbled attribute capacitance"),
    ("liberty_table_mismatch.lib", 18,
     "cell_rise has 2 rows of 1 or 2 values, and index_1 \\(2\\) by index_2 \\(2\\) call for 2 rows of 2"),
])
def test_fault_named_with_file_and_line(case, line, message):
    print(f"liberty: {case} fails at line {line}")
    with pytest.raises(LibertyError, match=re.escape(f"{CASES / case}:{line}: ") + message):
        liberty.read(CASES / case)


def test_missing_cell_and_table():
    print("liberty: a cell and an arc that the file lacks")
    library = liberty.read(CASES / "liberty_pad.lib")
    with pytest.raises(LibertyError, match="no cell nokit_in"):
        library.cell("nokit_in")
    with pytest.raises(LibertyError, match="cell liberty_in has no rise_transition from pad to p2c"):
        library.table("liberty_in", "p2c", "pad", "rise_transition")
