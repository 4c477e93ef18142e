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

def sides(found):
    """The masters on the left and on the right of each kit cell in rows of masters."""
    left, right = {}, {}
    for row in found:
        for number, name in enumerate(row):
            if name.startswith("ucp_"):
                continue
            if number > 0:
                left.setdefault(name, set()).add(row[number - 1])
            if number < len(row) - 1:
                right.setdefault(name, set()).add(row[number + 1])
    return left, right


@pytest.mark.parametrize("cells", [["a", "b", "c", "d", "e", "f", "g"], ["a", "b", "c"]], ids=["seven", "three"])
def test_each_kit_cell_meets_each_filler_and_the_corner_on_both_sides(cells):
    found = kitrows.rows(["sg13g2_Corner", *cells], FILLERS)
    assert len(found) == len(cells)
    assert all(row[0] == row[-1] == "ucp_corner" for row in found)
    left, right = sides(found)
    for cell in cells:
        assert left[cell] == right[cell] == {*FILLERS, "ucp_corner"}, cell


def test_rows_without_the_corner_set_one_filler_each():
    assert kitrows.rows(["a", "b"], ["ucp_fill2", "ucp_fill5"], corner=False) == [
        ["ucp_fill2", "a", "ucp_fill2", "b", "ucp_fill2"], ["ucp_fill5", "a", "ucp_fill5", "b", "ucp_fill5"]]


def test_kit_corner_meets_each_filler_on_one_of_its_arms():
    arms = kitrows.kit_corner_arms(["sg13g2_Corner", "a", "b", "c"], FILLERS)
    assert arms == [(["ucp_fill1", "a"], ["ucp_fill2", "b"]), (["ucp_fill5", "c"], ["ucp_fill10", "a"])]
    assert kitrows.kit_corner_arms(["a", "b"], FILLERS) == []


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
    assert {instance.orient for instance in instances} == {"N", "FN", "FS", "FW"}

    # Check that each kit cell abuts every filler and, but for the kit's corner, the Ucoupe corner
    members = kitrows.kit_members(groups)
    cells = [instance for instance in instances if macros[instance.master].kind != "COVER"]
    met = {}
    for instance in cells:
        x0, y0, x1, y1 = instance.box
        for other in cells:
            a0, b0, a1, b1 = other.box
            beside = (a1 == x0 or a0 == x1) and min(y1, b1) > max(y0, b0)
            above = (b1 == y0 or b0 == y1) and min(x1, a1) > max(x0, a0)
            if beside or above:
                met.setdefault(instance.master, set()).add(other.master)
    for member in members:
        wanted = set(FILLERS) | (set() if member == "sg13g2_Corner" else {"ucp_corner"})
        assert wanted <= met[member], member

    # Check that each kit pad sits on its bond pad, as the segment's ring sets it
    for instance in instances:
        if instance.master.startswith("sg13g2_IOPad"):
            x0, y0, x1, y1 = instance.box
            expected = (x0 + 5, y0 - 70, x0 + 75, y0) if instance.orient == "N" else (x0 - 70, y0 + 5, x0, y0 + 75)
            assert any(other.master == "bondpad_70x70" and other.box == expected for other in instances), instance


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

