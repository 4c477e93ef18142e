"""Edge band tests."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import require_kit_io

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
BUILT = ["ucp_fill10", "ucp_in_gg", "ucp_in_cc"]
FILLER = GDS / "ucp_fill10.gds"
W = 10.0
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)
CASES = ROOT / "tests" / "cases"
GROUPS_LEF = CASES / "edgeband_groups.lef"
PAIR = [(METAL2, (0.5, 50, 1.5, 51)), (METAL2, (W - 1.5, 50, W - 0.5, 51))]
FOUR = {"edge_a": PAIR, "edge_b": PAIR, "edge_c": PAIR + [(METAL2, (0.5, 60, 1.5, 61))],
        "edge_d": PAIR + [(METAL4, (W - 1.5, 70, W - 0.5, 71))]}


def built(name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make cells` first")
    return path


def edgeband(*arguments):
    done = subprocess.run([sys.executable, "-m", "ucp.checks.edgeband", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout, end="")
    print(done.stderr, end="")
    return done.returncode, done.stdout


def against_reference(output):
    return [line for line in output.splitlines() if "against ucp_fill10 left" in line or "against ucp_fill10 right" in line]


def edited(target, layer, change, source="ucp_fill10"):
    """Copy of a built cell with one layer's polygons passed through change (a Region in um to a Region)."""
    layout = db.Layout()
    layout.read(str(built(source)))
    top = layout.top_cell()
    top.flatten(True)
    index = layout.layer(*layer)
    region = db.Region(top.shapes(index))
    top.shapes(index).clear()
    top.shapes(index).insert(change(region, layout.dbu))
    layout.write(str(target))
    return target


def box(unit, left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(unit))


def draw(layout, name, width, shapes):
    """A cell of Metal3 and TopMetal2 rails with extra (layer, box in um) shapes."""
    top = layout.create_cell(name)
    for layer, rail in (((30, 0), (0, 7, width, 32.5)), ((134, 0), (0, 8.5, width, 31))):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*rail))
    for layer, shape in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*shape))


def small(target, name, width, shapes):
    """A one-cell layout of rails and extra shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, name, width, shapes)
    layout.write(str(target))
    return target


def library(target, cells):
    """A layout of several W wide cells, by name with their extra shapes, and a wrapper that places them all."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        draw(layout, name, W, shapes)
    wrapper = layout.create_cell("edge_gallery")
    for number, name in enumerate(cells):
        wrapper.insert(db.DCellInstArray(layout.cell(name).cell_index(), db.DTrans(number * 20.0, 0)))
    layout.write(str(target))
    return target


# Built cells

def test_built_cells_agree():
    paths = [built(name) for name in BUILT]
    status, output = edgeband(*paths)
    assert status == 0, f"edge bands of {', '.join(BUILT)} differ:\n{output}"


def test_copy_of_filler_matches_reference(tmp_path):
    copy = edited(tmp_path / "same.gds", TOPMETAL2, lambda region, unit: region)
    status, output = edgeband(FILLER, copy)
    assert against_reference(output) == []
    print(f"unchanged copy: exit {status}, no difference from the reference")


# Changed shapes

@pytest.mark.parametrize("side, start", [("left", 0.0), ("right", W - 2.0)])
def test_moved_rail_piece_found(tmp_path, side, start):

    # Lift the band's piece of the iovss TopMetal2 rail by 0.1 um
    def lift(region, unit):
        piece = region & box(unit, start, 8.5, start + 2.0, 31)
        return (region - piece) + piece.moved(0, round(0.1 / unit))

    copy = edited(tmp_path / f"moved_{side}.gds", TOPMETAL2, lift)
    status, output = edgeband(FILLER, copy)
    lines = against_reference(output)
    assert status == 1
    assert len(lines) == 1
    assert f"moved_{side} {side} against ucp_fill10 {side}, 134/0 TopMetal2" in lines[0]
    assert f"only in moved_{side}, first ({start:.3f},31.000;{start + 2:.3f},31.100)" in lines[0]
    assert f"only in ucp_fill10, first ({start:.3f},8.500;{start + 2:.3f},8.600)" in lines[0]
    print(f"{side}: moved rail piece reported")


@pytest.mark.parametrize("side, start", [("left", -0.8), ("right", W + 0.3)])
def test_extra_shape_outside_edge_found(tmp_path, side, start):
    copy = edited(tmp_path / f"extra_{side}.gds", METAL2,
                  lambda region, unit: region + box(unit, start, 100, start + 0.5, 101))
    status, output = edgeband(FILLER, copy)
    lines = against_reference(output)
    assert status == 1
    assert len(lines) == 1
    assert f"extra_{side} {side} against ucp_fill10 {side}, 10/0 Metal2: 1 only in extra_{side}, " \
           f"first ({start:.3f},100.000;{start + 0.5:.3f},101.000)" in lines[0]
    print(f"{side}: extra Metal2 shape {start} um from the origin reported")


@pytest.mark.parametrize("side, start", [("left", 0.0), ("right", W - 2.0)])
def test_missing_shape_found(tmp_path, side, start):
    copy = edited(tmp_path / f"missing_{side}.gds", METAL4,
                  lambda region, unit: region - box(unit, start, 126, start + 2.0, 134))
    status, output = edgeband(FILLER, copy)
    lines = against_reference(output)
    assert status == 1
    assert len(lines) == 1
    assert f"missing_{side} {side} against ucp_fill10 {side}, 50/0 Metal4: 1 only in ucp_fill10, " \
           f"first ({start:.3f},126.000;{start + 2:.3f},134.000)" in lines[0]
    print(f"{side}: missing Metal4 rail piece reported")


def test_whole_rail_removed_found_on_both_sides(tmp_path):
    copy = edited(tmp_path / "no_rail.gds", METAL4, lambda region, unit: region - box(unit, -1, 126, W + 1, 134))
    status, output = edgeband(FILLER, copy)
    lines = against_reference(output)
    assert status == 1
    assert [line.split(" against ")[0].split()[-2:] for line in lines] == [["no_rail", "left"], ["no_rail", "right"]]
    print("removed Metal4 rail reported on the left and the right")


def test_shapes_outside_band_ignored(tmp_path):

    # Add metal just beyond each band and a label inside it
    def beside(region, unit):
        for left in (-1.5, 2.1, W - 2.6, W + 1.1):
            region += box(unit, left, 100, left + 0.4, 101)
        return region

    copy = edited(tmp_path / "beside.gds", METAL2, beside)
    layout = db.Layout()
    layout.read(str(copy))
    layout.top_cell().shapes(layout.layer(10, 25)).insert(db.DText("iovss", db.DTrans(1.0, 20.0)))
    layout.write(str(copy))
    status, output = edgeband(FILLER, copy)
    assert against_reference(output) == []
    print(f"shapes beyond the bands and a text in them ignored (exit {status})")


# Narrow fillers and the corner

NARROW = ["ucp_fill1", "ucp_fill2", "ucp_fill5"]
TOPMETAL1 = (126, 0)
CORNER = 180.0


def test_narrow_fillers_and_corner_agree():
    status, output = edgeband(FILLER, *[built(name) for name in NARROW + ["ucp_corner"]])
    assert status == 0, output
    assert against_reference(output) == []
    assert "ucp_corner W 180.000 um" in output and "ucp_fill1 W 1.000 um" in output


@pytest.mark.parametrize("start, top", [(-0.32, 7.0), (-0.32, 6.5)], ids=["on the rail", "past the rail"])
def test_overhang_passes_only_on_the_neighbours_metal(tmp_path, start, top):

    # Stretch the 1 um filler's TopMetal1 overhang of the iovss rail down past the rail's bottom at 7 um
    def stretch(region, unit):
        return region + box(unit, start, top, 0.0, 32.5)

    copy = edited(tmp_path / "stretched.gds", TOPMETAL1, stretch, "ucp_fill1")
    status, output = edgeband(FILLER, copy)
    lines = [line for line in output.splitlines() if "stretched left against ucp_fill10 left" in line]
    print(f"TopMetal1 overhang from {top} um: exit {status}")
    if top == 7.0:
        assert lines == []
    else:
        assert status == 1 and len(lines) == 1
        assert f"126/0 TopMetal1: 1 only in stretched, first ({start:.3f},6.500;0.000,7.000)" in lines[0]


def test_narrow_filler_missing_rail_found(tmp_path):
    copy = edited(tmp_path / "thin.gds", METAL4, lambda region, unit: region - box(unit, -1, 126, 3, 134), "ucp_fill2")
    status, output = edgeband(FILLER, copy)
    lines = against_reference(output)
    assert status == 1
    assert [line.split(" against ")[0].split()[-1] for line in lines] == ["left", "right"]
    assert all("50/0 Metal4: 1 only in ucp_fill10" in line for line in lines)


@pytest.mark.parametrize("arm, piece, side", [
    ("top", (8.5, CORNER - 2.0, 31.0, CORNER), "top, turned,"),
    ("right", (CORNER - 2.0, 8.5, CORNER, 31.0), "right"),
])
def test_corner_arm_moved_found(tmp_path, arm, piece, side):

    # Move the end of one arm of the iovss TopMetal2 rail by 0.1 um across the arm
    def shift(region, unit):
        end = region & box(unit, *piece)
        step = (round(0.1 / unit), 0) if arm == "top" else (0, round(0.1 / unit))
        return (region - end) + end.moved(*step)

    copy = edited(tmp_path / f"corner_{arm}.gds", TOPMETAL2, shift, "ucp_corner")
    status, output = edgeband(FILLER, copy)
    lines = against_reference(output)
    print(f"{arm} arm moved: exit {status}")
    assert status == 1
    assert len(lines) == 1 and f"corner_{arm} {side} against ucp_fill10" in lines[0]
    assert "134/0 TopMetal2" in lines[0]


# Asymmetry

def test_symmetric_small_cell_passes(tmp_path):
    shapes = [((10, 0), (0.5, 50, 1.5, 51)), ((10, 0), (W - 1.5, 50, W - 0.5, 51))]
    cell = small(tmp_path / "edge_even.gds", "edge_even", W, shapes)
    status, output = edgeband(cell, "--width", f"edge_even={W}")
    assert status == 0, output


def test_asymmetric_cell_found(tmp_path):
    cell = small(tmp_path / "edge_odd.gds", "edge_odd", W, [((10, 0), (0.5, 50, 1.5, 51))])
    status, output = edgeband(cell, "--width", f"edge_odd={W}")
    assert status == 1
    assert "edge_odd left against its own right mirrored, 10/0 Metal2: 1 only in left, " \
           "first (0.500,50.000;1.500,51.000)" in output


def test_mirrored_right_band_is_not_compared_as_drawn(tmp_path):

    # Draw a step that matches itself mirrored but not translated
    shapes = [((10, 0), (0.0, 50, 0.5, 51)), ((10, 0), (W - 0.5, 50, W, 51))]
    cell = small(tmp_path / "edge_step.gds", "edge_step", W, shapes)
    shifted = small(tmp_path / "edge_shift.gds", "edge_shift", W,
                    [((10, 0), (0.0, 50, 0.5, 51)), ((10, 0), (W, 50, W + 0.5, 51))])
    status, output = edgeband(cell, shifted, "--width", f"edge_step={W}", "--width", f"edge_shift={W}")
    assert status == 1
    assert "edge_step left against its own right mirrored" not in output
    assert "edge_shift right against edge_step right, 10/0 Metal2" in output
    assert "edge_shift left against its own right mirrored" in output


# Unreadable input

def test_missing_gds_exits_2(tmp_path):
    status, output = edgeband(FILLER, tmp_path / "ucp_none.gds")
    assert status == 2
    assert "ucp_none.gds: no such file" in output


def test_missing_reference_exits_2(tmp_path):
    status, output = edgeband(tmp_path / "ucp_none.gds", FILLER)
    assert status == 2
    assert "ucp_none.gds: no such file" in output


def test_garbled_gds_exits_2(tmp_path):
    garbled = tmp_path / "ucp_garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 40)
    status, output = edgeband(FILLER, garbled)
    assert status == 2
    assert "ucp_garbled.gds: cannot read" in output


def test_missing_lef_exits_2(tmp_path):
    cell = small(tmp_path / "edge_nolef.gds", "edge_nolef", W, [])
    status, output = edgeband(cell)
    assert status == 2
    assert "edge_nolef.lef: no such file" in output


def test_bad_width_exits_2(tmp_path):
    cell = small(tmp_path / "edge_even.gds", "edge_even", W, [])
    status, _ = edgeband(cell, "--width", "edge_even=wide")
    assert status == 2


def test_lef_without_size_exits_2(tmp_path):
    cell = small(tmp_path / "edge_even.gds", "edge_even", W, [])
    (tmp_path / "edge_even.lef").write_text("MACRO edge_even\n  CLASS PAD SPACER ;\nEND edge_even\n")
    status, output = edgeband(cell, "--lef", tmp_path)
    assert status == 2
    assert "MACRO edge_even has no SIZE" in output


def test_lef_width_read(tmp_path):
    cell = small(tmp_path / "edge_even.gds", "edge_even", W, [])
    (tmp_path / "edge_even.lef").write_text(f"MACRO edge_even\n  SIZE {W:.3f} BY 180.000 ;\nEND edge_even\n")
    status, output = edgeband(cell, "--lef", tmp_path)
    assert status == 0
    assert f"edge_even W {W:.3f} um" in output


# Groups of a library's cells

def groups_of(*arguments):
    """Exit status and the printed groups, each a list of names."""
    status, output = edgeband("--groups", *arguments)
    lines = [line.split(": ", 2)[2].split() for line in output.splitlines() if line.startswith("edgeband: group ")]
    return status, lines, output


def named(names):
    return [word for name in names for word in ("--cell", name, "--width", f"{name}={W}")]


@pytest.mark.parametrize("order, expected", [
    (["edge_a", "edge_b", "edge_c", "edge_d"], [["edge_a", "edge_b"], ["edge_c"], ["edge_d"]]),
    (["edge_d", "edge_c", "edge_b", "edge_a"], [["edge_d"], ["edge_c"], ["edge_b", "edge_a"]]),
], ids=["forward", "reversed"])
def test_equal_cells_grouped(tmp_path, order, expected):
    gallery = library(tmp_path / "gallery.gds", FOUR)
    status, groups, _ = groups_of(*named(order), gallery)
    assert status == 0
    assert groups == expected
    print(f"{' '.join(order)}: {groups}")


@pytest.mark.parametrize("order", [["edge_a", "edge_b", "edge_c", "edge_d"], ["edge_d", "edge_c", "edge_b", "edge_a"]],
                         ids=["forward", "reversed"])
def test_groups_in_lef_order(tmp_path, order):
    gallery = library(tmp_path / "gallery.gds", FOUR)
    status, groups, _ = groups_of(*[word for name in order for word in ("--cell", name)], "--lef", GROUPS_LEF, gallery)
    assert status == 0
    assert groups == [["edge_a", "edge_b"], ["edge_c"], ["edge_d"]]


def test_every_lef_macro_grouped(tmp_path):
    gallery = library(tmp_path / "gallery.gds", FOUR)
    status, groups, output = groups_of("--lef", GROUPS_LEF, gallery)
    assert status == 0
    assert groups == [["edge_a", "edge_b"], ["edge_c"], ["edge_d"]]
    assert "edge_gallery" not in output


@pytest.mark.parametrize("side, shape, split", [
    ("left", (1.9, 80, 2.3, 81), True), ("left", (2.0, 80, 2.4, 81), False),
    ("left", (-1.4, 80, -0.9, 81), True), ("left", (-1.4, 80, -1.0, 81), False),
    ("right", (W - 2.3, 80, W - 1.9, 81), True), ("right", (W - 2.4, 80, W - 2.0, 81), False),
    ("right", (W + 0.9, 80, W + 1.4, 81), True), ("right", (W + 1.0, 80, W + 1.4, 81), False),
])
def test_group_splits_when_one_side_differs(tmp_path, side, shape, split):
    gallery = library(tmp_path / "gallery.gds", {"edge_a": PAIR, "edge_b": PAIR + [(METAL2, shape)]})
    status, groups, _ = groups_of(*named(["edge_a", "edge_b"]), gallery)
    assert status == 0
    assert groups == ([["edge_a"], ["edge_b"]] if split else [["edge_a", "edge_b"]])
    print(f"{side}: Metal2 from {shape[0]} to {shape[2]} um {'splits the group' if split else 'is outside the band'}")


def test_groups_written(tmp_path):
    gallery = library(tmp_path / "gallery.gds", FOUR)
    out = tmp_path / "groups.txt"
    status, _, _ = groups_of("--lef", GROUPS_LEF, "--out", out, gallery)
    assert status == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Written by python3 -m ucp.checks.edgeband --groups --lef tests/cases/edgeband_groups.lef ")
    assert lines[1:] == ["edge_a edge_b", "edge_c", "edge_d"]


# Groups from unreadable input

def test_cell_missing_from_library_exits_2(tmp_path):
    gallery = library(tmp_path / "gallery.gds", FOUR)
    out = tmp_path / "groups.txt"
    status, groups, output = groups_of(*named(["edge_a", "edge_e"]), "--out", out, gallery)
    assert status == 2
    assert "gallery.gds: no cell edge_e" in output
    assert groups == [] and not out.exists()


def test_kit_library_missing_cell_exits_2():
    lef, gds = require_kit_io("lef/sg13g2_io.lef"), require_kit_io("gds/sg13g2_io.gds")
    status, groups, output = groups_of("--lef", lef, "--cell", "sg13g2_IOPadIn", "--cell", "sg13g2_IOPadNone",
                                       "--width", "sg13g2_IOPadNone=80", gds)
    assert status == 2
    assert "sg13g2_io.gds: no cell sg13g2_IOPadNone" in output
    assert groups == []


def test_macro_missing_from_lef_exits_2(tmp_path):
    gallery = library(tmp_path / "gallery.gds", {**FOUR, "edge_e": PAIR})
    status, _, output = groups_of("--cell", "edge_a", "--cell", "edge_e", "--lef", GROUPS_LEF, gallery)
    assert status == 2
    assert "edgeband_groups.lef: no MACRO edge_e" in output


@pytest.mark.parametrize("name", ["none.gds", "garbled.gds"])
def test_unreadable_library_exits_2(tmp_path, name):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 40)
    status, _, output = groups_of("--lef", GROUPS_LEF, tmp_path / name)
    assert status == 2
    assert f"{name}: {'no such file' if name == 'none.gds' else 'cannot read'}" in output


@pytest.mark.parametrize("lef, message", [
    ("none.lef", "none.lef: no such file"),
    ("junctions_garbled.def", "junctions_garbled.def: holds no MACRO"),
    (".", "not a LEF file; give one, or name the cells with --cell"),
])
def test_unreadable_lef_exits_2(tmp_path, lef, message):
    gallery = library(tmp_path / "gallery.gds", FOUR)
    status, _, output = groups_of("--lef", CASES / lef, gallery)
    assert status == 2
    assert message in output


def test_two_libraries_exit_2(tmp_path):
    gallery = library(tmp_path / "gallery.gds", FOUR)
    status, _, output = groups_of("--lef", GROUPS_LEF, gallery, gallery)
    assert status == 2
    assert "--groups takes one library layout, not 2" in output


# The kit's groups

@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    lef, gds = require_kit_io("lef/sg13g2_io.lef"), require_kit_io("gds/sg13g2_io.gds")
    out = tmp_path_factory.mktemp("kit") / "kit_groups.txt"
    status, groups, _ = groups_of("--lef", lef, "--out", out, gds)
    print(f"kit: {len(groups)} groups")
    return status, groups, out


def test_kit_groups(kit_run):
    status, groups, _ = kit_run
    assert status == 0
    pads = [group for group in groups if group[0].startswith("sg13g2_IOPad")]
    assert len(groups) == 16 and len(pads) == 9
    assert ["sg13g2_IOPadIn", "sg13g2_IOPadVss"] in groups
    assert ["sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA"] in groups
    assert ["sg13g2_Corner"] in groups and ["sg13g2_Filler200"] in groups


def test_committed_kit_groups_current(kit_run):
    _, _, out = kit_run
    committed = (ROOT / "segment" / "kit_groups.txt").read_text().splitlines()
    assert committed[0].startswith("# Written by python3 -m ucp.checks.edgeband --groups --lef $PDK_ROOT/ihp-sg13g2/")
    assert committed[1:] == out.read_text().splitlines()[1:], "segment/kit_groups.txt is stale: run make kit-groups"
