"""Kit junction rows tests."""

import os
from pathlib import Path

import pytest

from conftest import require, require_kit_io
from ucp.checks import kitrows
from ucp.checks.junctions import read_gds, read_groups, read_macros

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"
FILLERS = [f"ucp_fill{width}" for width in (1, 2, 5, 10)]


def sources():
    built = [ROOT / "build" / "gds" / f"{name}.gds" for name in [*FILLERS, "ucp_corner"]]
    for path in built:
        require(path.is_file(), f"{path} is not built; run make cells")
    bond = PLATFORM / "gds" / "bondpad_70x70.gds"
    require(bond.is_file(), f"the platform's {bond} is missing; set FLOW_HOME")
    return [require_kit_io("gds/sg13g2_io.gds"), bond, *built]


def lefs():
    return [require_kit_io("lef/sg13g2_io.lef"), PLATFORM / "lef" / "bondpad_70x70.lef",
            *(ROOT / "lef" / f"{name}.lef" for name in [*FILLERS, "ucp_corner"])]


# Rows as lists

def test_each_kit_cell_has_the_filler_on_both_sides():
    members = ["sg13g2_Corner", "a", "b", "c", "d"]
    rows = kitrows.filler_rows("f", members)
    assert rows == [[("sg13g2_Corner", "R0"), ("f", "R0"), ("a", "R0"), ("f", "R0"), ("b", "R0"), ("f", "R0")],
                    [("f", "R0"), ("c", "R0"), ("f", "R0"), ("d", "R0"), ("f", "R0")]]


def test_corner_meets_each_kit_cell_once_on_each_arm():
    pairs = kitrows.corner_pairs(["sg13g2_Corner", "a", "b", "c"])
    assert pairs == [("a", "b"), ("b", "c"), ("c", "a")]
    assert sorted(right for right, _ in pairs) == sorted(above for _, above in pairs) == ["a", "b", "c"]


def test_kit_corner_comes_first():
    assert kitrows.kit_members([["a", "a2"], ["sg13g2_Corner"], ["b"]]) == ["sg13g2_Corner", "a", "b"]


# Rows written from the kit and the built cells

def test_rows_abut_and_every_kit_cell_meets_every_filler(tmp_path):
    macros = read_macros(lefs())[0]
    groups = read_groups(ROOT / "segment" / "kit_groups.txt", macros)
    path = tmp_path / "rows.gds"
    count = kitrows.write(path, macros, groups, sources())
    print(f"{count} rows")
    instances, others, units = read_gds(path, macros)
    assert others == 0

    # Check that every kit cell of a group stands with each filler on its left and on its right
    members = kitrows.kit_members(groups)
    for filler in FILLERS:
        for member in members:
            boxes = [instance.box for instance in instances if instance.master == member]
            fills = [instance.box for instance in instances if instance.master == filler]
            left = any(fill[2] == box[0] and fill[1] == box[1] for box in boxes for fill in fills)
            right = any(fill[0] == box[2] and fill[1] == box[1] for box in boxes for fill in fills)
            assert right and (left or member == "sg13g2_Corner"), f"{member} and {filler}"

    # Check that each kit pad sits on its bond pad, as the segment's ring sets it
    for instance in instances:
        if macros[instance.master].kind.startswith("PAD") and instance.master.startswith("sg13g2_IOPad"):
            x0, y0, x1, y1 = instance.box
            upright = instance.orient == "N"
            expected = (x0 + 5, y0 - 70, x0 + 75, y0) if upright else (x0 - 70, y0 + 5, x0, y0 + 75)
            assert any(other.master == "bondpad_70x70" and other.box == expected for other in instances), instance

    # Check that the corner has a kit cell on each arm
    corners = [instance for instance in instances if instance.master == "ucp_corner"]
    assert len(corners) == len(members) - 1
    for corner in corners:
        x0, y0, x1, y1 = corner.box
        assert any(instance.box[0] == x1 and instance.box[1] == y0 for instance in instances)
        assert any(instance.box[1] == y1 and instance.box[0] == x0 and instance.orient == "E" for instance in instances)


def test_rows_join_a_base_layout_below_it(tmp_path):
    import klayout.db as db

    macros = read_macros(lefs())[0]
    base = db.Layout()
    base.dbu = 0.001
    top = base.create_cell("die")
    top.shapes(base.layer(1, 0)).insert(db.DBox(0, 0, 1000, 1000))
    base.write(str(tmp_path / "die.gds"))
    kitrows.write(tmp_path / "rows.gds", macros, [["sg13g2_IOPadIn"]], sources(), ["ucp_fill2"], False,
                  tmp_path / "die.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "rows.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["die"]
    rows = layout.top_cell().dbbox()
    assert rows.top == 1000 and rows.bottom < kitrows.BELOW - 180


# Broken inputs

def test_missing_source_fails(tmp_path):
    macros = read_macros(lefs())[0]
    with pytest.raises(kitrows.RowsError, match="none.gds: no such file"):
        kitrows.write(tmp_path / "rows.gds", macros, [["sg13g2_IOPadIn"]], [tmp_path / "none.gds"])


def test_garbled_source_fails(tmp_path):
    macros = read_macros(lefs())[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout" * 10)
    with pytest.raises(kitrows.RowsError, match="cannot read"):
        kitrows.write(tmp_path / "rows.gds", macros, [["sg13g2_IOPadIn"]], [garbled])


def test_cell_that_no_layout_holds_fails(tmp_path):
    macros = read_macros(lefs())[0]
    kit = require_kit_io("gds/sg13g2_io.gds")
    with pytest.raises(kitrows.RowsError, match="no layout given holds ucp_fill2"):
        kitrows.write(tmp_path / "rows.gds", macros, [["sg13g2_IOPadIn"]],
                      [kit, PLATFORM / "gds" / "bondpad_70x70.gds"], ["ucp_fill2"], False)


def test_cell_that_no_lef_holds_fails(tmp_path):
    macros = dict(read_macros(lefs())[0])
    del macros["ucp_fill5"]
    with pytest.raises(kitrows.RowsError, match="no LEF given holds ucp_fill5"):
        kitrows.write(tmp_path / "rows.gds", macros, [["sg13g2_IOPadIn"]], sources(), ["ucp_fill5"], False)


def test_command_exits_2_on_a_garbled_groups_file(tmp_path, capsys):
    groups = tmp_path / "groups.txt"
    groups.write_text("sg13g2_IOPadIn 12abc\n")
    arguments = ["--kit-gds", str(require_kit_io("gds/sg13g2_io.gds")), "--kit-lef", str(lefs()[0]),
                 "--lef", *map(str, lefs()[1:]), "--gds", *map(str, sources()[1:]), "--groups", str(groups),
                 "--out", str(tmp_path / "rows.gds")]
    assert kitrows.main(arguments) == 2
    output = capsys.readouterr().out
    assert "'12abc' is not a cell name" in output
    assert not (tmp_path / "rows.gds").exists()

