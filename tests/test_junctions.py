"""Junction check tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import require, require_kit_io
from ucp.kit import read_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEFS = [CASES / "junctions_kit.lef", ROOT / "lef" / "ucp_in_gg.lef", ROOT / "lef" / "ucp_fill10.lef"]
GROUPS = CASES / "junctions_groups.txt"
RING = "junctions_ring.def"
TURNED = "junctions_turned.def"
PAD_IN = "pad group sg13g2_IOPadIn sg13g2_IOPadVss"
ANALOG = "pad group sg13g2_IOPadAnalog"
FILLER = "filler sg13g2_Filler200"
CORNER = "corner sg13g2_Corner"


def junctions(def_file, groups=GROUPS, lefs=LEFS):
    command = [sys.executable, "-m", "ucp.checks.junctions", str(def_file), "--groups", str(groups), "--lef", *map(str, lefs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    print(done.stderr, end="")
    return done.returncode, done.stdout


def missing(output):
    """Names of the requirements on the FAIL line."""
    lines = [line for line in output.splitlines() if line.startswith("junctions: FAIL")]
    assert len(lines) == 1, output
    return lines[0].split(" missing: ", 1)[1].split("; ")


def variant(tmp_path, case, changes):
    """A copy of a case DEF with whole lines replaced: a component's by its name, any other by its text."""
    lines = (CASES / case).read_text().splitlines()
    for key, line in changes.items():
        found = [number for number, text in enumerate(lines) if text.split()[:2] == ["-", key] or text.strip() == key]
        assert len(found) == 1, f"{case} has {len(found)} lines for {key}"
        lines[found[0]] = line
    path = tmp_path / case
    path.write_text("\n".join(lines) + "\n")
    return path


# Whole rings

@pytest.mark.parametrize("case", [RING, TURNED])
def test_ring_passes(case):
    status, output = junctions(CASES / case)
    assert status == 0, output
    assert "junctions: all 5 requirements met" in output
    print(f"{case}: every junction met")


def test_ring_names_the_instances():
    status, output = junctions(CASES / RING)
    assert status == 0
    assert f"{PAD_IN} between two Ucoupe cells: met by p_in (sg13g2_IOPadIn) left f1, right u_gg" in output
    assert f"{ANALOG} between two Ucoupe cells: met by p_an (sg13g2_IOPadAnalog) bottom c2, top c3" in output
    assert f"{CORNER} beside two Ucoupe cells: met by corner (sg13g2_Corner) left none, right f0, bottom none, top c0" \
        in output
    assert "16 placed and 1 unplaced components" in output


# Gaps and overlaps

@pytest.mark.parametrize("case, change, requirement", [
    (RING, "- p_in sg13g2_IOPadIn + FIXED ( 200001 0 ) N ;", PAD_IN),
    (RING, "- p_in sg13g2_IOPadIn + FIXED ( 199999 0 ) N ;", PAD_IN),
    (RING, "- p_an sg13g2_IOPadAnalog + FIXED ( 0 280001 ) W ;", ANALOG),
    (RING, "- p_an sg13g2_IOPadAnalog + FIXED ( 0 279999 ) W ;", ANALOG),
    (TURNED, "- p_vss sg13g2_IOPadVss + FIXED ( 800002 1000000 ) S ;", PAD_IN),
    (TURNED, "- p_vss sg13g2_IOPadVss + FIXED ( 800001 1000000 ) S ;", PAD_IN),
    (TURNED, "- k200 sg13g2_Filler200 + FIXED ( 457998 1000000 ) FS ;", FILLER),
], ids=["ring 1 nm right", "ring 1 nm left", "column 1 nm up", "column 1 nm down", "turned 1 nm", "turned half nm",
        "filler 1 nm"])
def test_moved_pad_fails(tmp_path, case, change, requirement):
    name = change.split()[1]
    path = variant(tmp_path, case, {name: change})
    status, output = junctions(path)
    assert status == 1
    assert missing(output) == [requirement]
    print(f"{case}: {name} moved off its neighbours, {requirement} missing")


# Wrong neighbours

@pytest.mark.parametrize("change, requirement", [
    ("- f1 sg13g2_Filler2000 + FIXED ( 190000 0 ) FN ;", PAD_IN),
    ("- u_gg sg13g2_IOPadVss + FIXED ( 280000 0 ) FN ;", PAD_IN),
    ("- c2 sg13g2_IOPadIn + FIXED ( 0 200000 ) E ;", ANALOG),
    ("- c3 sg13g2_Filler2000 + FIXED ( 0 360000 ) FW ;", ANALOG),
], ids=["kit left", "kit right", "kit below", "kit above"])
def test_kit_pad_with_ucoupe_on_one_side_fails(tmp_path, change, requirement):
    name = change.split()[1]
    path = variant(tmp_path, RING, {name: change})
    status, output = junctions(path)
    assert status == 1
    assert missing(output) == [requirement]
    print(f"{name} made a kit cell, {requirement} missing")


@pytest.mark.parametrize("change, side", [
    ("- f2 ucp_in_gg + FIXED ( 370000 0 ) N ;", "left"),
    ("- f3 ucp_in_gg + FIXED ( 451000 0 ) FN ;", "right"),
])
def test_filler_beside_wide_ucoupe_cell_fails(tmp_path, change, side):
    name = change.split()[1]
    path = variant(tmp_path, RING, {name: change})
    status, output = junctions(path)
    assert status == 1
    assert missing(output) == [FILLER]
    assert f"{side} none" in next(line for line in output.splitlines() if f"{FILLER} between" in line)
    print(f"ucp_in_gg {side} of the filler, {FILLER} missing")


@pytest.mark.parametrize("change", [
    "- f0 sg13g2_Filler2000 + FIXED ( 180000 0 ) N ;",
    "- c0 sg13g2_Filler2000 + FIXED ( 0 180000 ) W ;",
], ids=["right edge", "top edge"])
def test_corner_with_one_ucoupe_edge_fails(tmp_path, change):
    name = change.split()[1]
    path = variant(tmp_path, RING, {name: change})
    status, output = junctions(path)
    assert status == 1
    assert missing(output) == [CORNER]
    print(f"{name} made a kit filler, the corner has one Ucoupe edge")


def test_missing_group_fails(tmp_path):
    path = variant(tmp_path, RING, {"p_an": "- p_an sg13g2_IOPadIn + FIXED ( 0 280000 ) W ;"})
    status, output = junctions(path)
    assert status == 1
    assert missing(output) == [ANALOG]
    assert f"{ANALOG} between two Ucoupe cells: MISSING; no instance placed" in output


# Orientations

@pytest.mark.parametrize("case, change, requirement", [
    (RING, "- p_in sg13g2_IOPadIn + FIXED ( 200000 0 ) E ;", PAD_IN),
    (RING, "- p_an sg13g2_IOPadAnalog + FIXED ( 0 280000 ) FN ;", ANALOG),
    (TURNED, "- p_an sg13g2_IOPadAnalog + FIXED ( 1000000 640000 ) N ;", ANALOG),
    (TURNED, "- c2 ucp_in_gg + FIXED ( 1000000 800000 ) S ;", ANALOG),
], ids=["pad turned in a row", "pad upright in a column", "turned pad upright", "neighbour upright"])
def test_wrong_orientation_fails(tmp_path, case, change, requirement):
    name = change.split()[1]
    path = variant(tmp_path, case, {name: change})
    status, output = junctions(path)
    assert status == 1
    assert missing(output) == [requirement]
    print(f"{case}: {name} in {change.split()[-2]}, {requirement} missing")


def test_mirrored_orientations_keep_the_box(tmp_path):
    changes = {name: line for name, line in [
        ("p_in", "- p_in sg13g2_IOPadIn + FIXED ( 200000 0 ) FS ;"),
        ("p_an", "- p_an sg13g2_IOPadAnalog + FIXED ( 0 280000 ) FE ;"),
        ("k200", "- k200 sg13g2_Filler200 + FIXED ( 450000 0 ) FS ;"),
        ("c2", "- c2 ucp_in_gg + FIXED ( 0 200000 ) FW ;")]}
    path = variant(tmp_path, RING, changes)
    status, output = junctions(path)
    assert status == 0, output


# Unreadable input

def test_garbled_def_exits_2():
    status, output = junctions(CASES / "junctions_garbled.def")
    assert status == 2
    assert "junctions_garbled.def:8: cannot parse component" in output


def test_missing_def_exits_2(tmp_path):
    status, output = junctions(tmp_path / "none.def")
    assert status == 2
    assert "none.def: no such file" in output


def test_unknown_master_exits_2(tmp_path):
    path = variant(tmp_path, RING, {"u_gg": "- u_gg nokit_IOPadIn + FIXED ( 280000 0 ) FN ;"})
    status, output = junctions(path)
    assert status == 2
    assert "unknown master nokit_IOPadIn of u_gg" in output


@pytest.mark.parametrize("key, change, message", [
    ("COMPONENTS 17 ;", "COMPONENTS 18 ;", "COMPONENTS declares 18 and lists 17"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS DISTANCE MICRONS"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 1e3 ;", "cannot parse units"),
    ("END COMPONENTS", "", "cannot parse component: PINS 1"),
    ("f0", "- f0 ucp_fill10 + FIXED ( 180000.5 0 ) N ;", "cannot parse component"),
    ("f0", "- f0 ucp_fill10 + FIXED ( 180000 0 ) NE ;", "cannot parse component"),
    ("f0", "- f0 ucp_fill10 + FIXD ( 180000 0 ) N ;", "cannot parse component"),
    ("f0", "- f0 ucp_fill10 + FIXED ( 180000 0 ) N + PLACED ( 0 0 ) N ;", "cannot parse component"),
    ("END DESIGN", "END DESIGN ( 0 0 )", "statement not ended by ';'"),
])
def test_garbled_def_line_exits_2(tmp_path, key, change, message):
    path = variant(tmp_path, RING, {key: change})
    status, output = junctions(path)
    assert status == 2
    assert message in output
    print(f"'{change}' in place of '{key}': exit 2")


def test_missing_lef_exits_2(tmp_path):
    status, output = junctions(CASES / RING, lefs=[*LEFS, tmp_path / "none.lef"])
    assert status == 2
    assert "none.lef: no such file" in output


def test_lef_without_macro_exits_2():
    status, output = junctions(CASES / RING, lefs=[*LEFS, CASES / "junctions_garbled.def"])
    assert status == 2
    assert "junctions_garbled.def: holds no MACRO" in output


def test_lef_without_size_exits_2():
    status, output = junctions(CASES / RING, lefs=[*LEFS[:2], CASES / "junctions_nosize.lef"])
    assert status == 2
    assert "MACRO ucp_fill10 of f0 has no SIZE" in output


def test_lef_without_master_exits_2():
    status, output = junctions(CASES / RING, lefs=LEFS[:2])
    assert status == 2
    assert "unknown master ucp_fill10" in output


@pytest.mark.parametrize("groups, message", [
    ("none.txt", "none.txt: no such file"),
    ("junctions_groups_garbled.txt", "junctions_groups_garbled.txt:3: 'sg13g2_IOPadIn,' is not a cell name"),
    ("junctions_groups_mixed.txt", "junctions_groups_mixed.txt:4: a group mixes pads with sg13g2_Filler2000"),
])
def test_bad_groups_file_exits_2(groups, message):
    status, output = junctions(CASES / RING, groups=CASES / groups)
    assert status == 2
    assert message in output


def test_groups_file_with_unknown_master_exits_2(tmp_path):
    groups = tmp_path / "groups.txt"
    groups.write_text(GROUPS.read_text() + "sg13g2_IOPadOut4mA\n")
    status, output = junctions(CASES / RING, groups=groups)
    assert status == 2
    assert "unknown master sg13g2_IOPadOut4mA" in output


def test_empty_groups_file_exits_2(tmp_path):
    groups = tmp_path / "groups.txt"
    groups.write_text("# no groups\n")
    status, output = junctions(CASES / RING, groups=groups)
    assert status == 2
    assert "holds no group" in output


# The kit's groups

def kit_row(groups, kit_lef, leave_out=()):
    """A DEF of one row: the corner, then each pad group's first member and each filler between ucp_fill10 cells."""
    macros = read_lef(kit_lef)[1]
    lines = ["- corner sg13g2_Corner + FIXED ( 0 0 ) N ;", "- top ucp_fill10 + FIXED ( 0 180000 ) W ;"]
    x = 180000
    lines.append(f"- fill_0 ucp_fill10 + FIXED ( {x} 0 ) N ;")
    x += 10000
    members = [group[0] for group in groups if group[0] != "sg13g2_Corner" and group[0] not in leave_out]
    for number, master in enumerate(members, 1):
        width = round(macros[master].width * 1000)
        lines.append(f"- kit_{number} {master} + FIXED ( {x} 0 ) {'N' if number % 2 else 'FN'} ;")
        lines.append(f"- fill_{number} ucp_fill10 + FIXED ( {x + width} 0 ) N ;")
        x += width + 10000
    body = "\n".join(f"    {line}" for line in lines)
    return f"VERSION 5.8 ;\nDESIGN kit_row ;\nUNITS DISTANCE MICRONS 1000 ;\n" \
           f"COMPONENTS {len(lines)} ;\n{body}\nEND COMPONENTS\nEND DESIGN\n"


def kit_groups():
    path = ROOT / "segment" / "kit_groups.txt"
    require(path.is_file(), f"{path} is missing: run `make kit-groups`")
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def test_kit_row_passes(tmp_path):
    kit_lef = require_kit_io("lef/sg13g2_io.lef")
    path = tmp_path / "kit_row.def"
    path.write_text(kit_row(kit_groups(), kit_lef))
    lefs = [kit_lef, *sorted((ROOT / "lef").glob("*.lef"))]
    status, output = junctions(path, groups=ROOT / "segment" / "kit_groups.txt", lefs=lefs)
    assert status == 0, output
    assert "junctions: all 16 requirements met" in output


def test_kit_row_without_analog_fails(tmp_path):
    kit_lef = require_kit_io("lef/sg13g2_io.lef")
    path = tmp_path / "kit_row.def"
    path.write_text(kit_row(kit_groups(), kit_lef, leave_out={"sg13g2_IOPadAnalog", "sg13g2_Filler400"}))
    lefs = [kit_lef, *sorted((ROOT / "lef").glob("*.lef"))]
    status, output = junctions(path, groups=ROOT / "segment" / "kit_groups.txt", lefs=lefs)
    assert status == 1
    assert missing(output) == ["pad group sg13g2_IOPadAnalog", "filler sg13g2_Filler400"]


# GDS streams

def stream(tmp_path, case, shift=None, tops=1):
    """A GDS of a case DEF: an empty cell for each master, and each instance placed as the DEF places it.

    shift moves one instance by (name, dx, dy) in database units.
    """
    import klayout.db as db

    from ucp.checks import junctions as module

    macros, _ = module.read_macros(LEFS)
    instances, _, units = module.read_def(CASES / case, macros)
    layout = db.Layout()
    layout.dbu = 1 / units
    top = layout.create_cell("ring")
    for number in range(1, tops):
        layout.create_cell(f"spare{number}")
    for instance in instances:
        master = layout.cell(instance.master) or layout.create_cell(instance.master)
        x0, y0, x1, y1 = (round(value * units) for value in instance.box)
        if shift and shift[0] == instance.name:
            x0, y0, x1, y1 = x0 + shift[1], y0 + shift[2], x1 + shift[1], y1 + shift[2]

        # Turn the master about its origin so that its box lands on the DEF's
        if instance.orient in module.TURNED:
            trans = db.Trans(db.Trans.R90, db.Vector(x1, y0))
        elif instance.orient in ("S", "FN"):
            trans = db.Trans(db.Trans.M90, db.Vector(x1, y0))
        else:
            trans = db.Trans(db.Trans.R0, db.Vector(x0, y0))
        top.insert(db.CellInstArray(master.cell_index(), trans))
    path = tmp_path / f"{Path(case).stem}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", [RING, TURNED])
def test_ring_stream_passes(tmp_path, case):
    status, output = junctions(stream(tmp_path, case))
    assert status == 0, output
    assert "junctions: all 5 requirements met" in output


def test_stream_with_one_nm_gap_fails(tmp_path):
    status, output = junctions(stream(tmp_path, RING, shift=("p_an", 0, 1)))
    assert status == 1, output
    assert ANALOG in missing(output)


def test_stream_with_two_top_cells_exits_2(tmp_path):
    status, output = junctions(stream(tmp_path, RING, tops=2))
    assert status == 2, output
    assert "2 top cells, not one" in output


def test_missing_stream_exits_2(tmp_path):
    status, output = junctions(tmp_path / "absent.gds")
    assert status == 2, output
    assert "no such file" in output


def test_garbled_stream_exits_2(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    status, output = junctions(path)
    assert status == 2, output
    assert "cannot read" in output
