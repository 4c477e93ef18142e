"""Kit DRC tests."""

import os
import re
import shutil
from fractions import Fraction
from pathlib import Path

import pytest

from conftest import KIT, require, require_kit_io
from ucp.checks import kitdrc
from ucp.checks.junctions import Instance
from ucp.checks.kitdrc import Clip, KitDrcError, Marker, Piece
from ucp.checks.layout import read_markers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECKS = KIT / "libs.tech" / "klayout" / "tech" / "drc"
BONDPAD_LEF = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2" / "lef" / "bondpad_70x70.lef"
FILLER = "sg13g2_Filler2000"
ALONE = (2.0, 3.0, 2.5, 3.6)  # a marker that the kit filler makes alone, in its own frame


def piece(name, master, box, trans=None):
    import klayout.db as db

    return Piece(Instance(name, master, "N", tuple(Fraction(value) for value in box)), 0, trans or db.DCplxTrans())


def clip_of(trans=None, box=(0, 0, 10, 180)):
    """A kit filler with a Ucoupe cell against its right edge, the filler placed by trans."""
    kit = piece("u_kit", FILLER, box, trans)
    ucoupe = piece("u_ucp", "ucp_fill10", (box[2], box[1], box[2] + 10, box[3]))
    edge = ("x", Fraction(box[2]), Fraction(box[1]), Fraction(box[3]))
    return Clip(1, kit, [kit, ucoupe], [("u_kit", "u_ucp", edge)],
                {"u_kit": (FILLER, ())}, {"u_kit": []})


def judged(markers, alone=(Marker("Act.b", ALONE),), clip=None, density=()):
    clip = clip or clip_of()
    return kitdrc.judge([clip], {1: list(markers)}, {(FILLER, ()): list(alone)}, list(density))


def moved(box, dx=0.0, dy=0.0):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


# Judgement of markers

def test_marker_of_the_kit_master_alone_passes():
    passed, failed = judged([Marker("Act.b", ALONE)])
    assert failed == [] and len(passed) == 1
    assert "made by sg13g2_Filler2000 alone" in passed[0]
    print(passed[0])


def test_marker_of_another_rule_fails():
    passed, failed = judged([Marker("Act.a", ALONE)])
    assert passed == [] and len(failed) == 1
    assert failed[0].startswith("Act.a at (2.000, 3.000)")
    print(failed[0])


@pytest.mark.parametrize("dx, dy", [(0.009, 0.0), (-0.009, 0.0), (0.0, 0.009), (0.0, -0.009)])
def test_marker_just_inside_the_tolerance_passes(dx, dy):
    passed, failed = judged([Marker("Act.b", moved(ALONE, dx, dy))])
    assert failed == [] and len(passed) == 1


@pytest.mark.parametrize("dx, dy", [(0.011, 0.0), (-0.011, 0.0), (0.0, 0.011), (0.0, -0.011)])
def test_marker_just_outside_the_tolerance_fails(dx, dy):
    passed, failed = judged([Marker("Act.b", moved(ALONE, dx, dy))])
    assert passed == [] and len(failed) == 1


def test_marker_that_grew_on_one_side_fails():
    x0, y0, x1, y1 = ALONE
    passed, failed = judged([Marker("Act.b", (x0, y0, x1 + 0.3, y1))])
    assert passed == [] and len(failed) == 1


def test_failure_names_the_nearest_junction():
    passed, failed = judged([Marker("Act.b", (9.9, 20.0, 10.1, 30.0)), Marker("NW.b", (4.0, 200.0, 5.0, 201.0))])
    assert passed == [] and len(failed) == 2
    assert "nearest junction u_kit | u_ucp at x = 10 um, y 0 to 180, 0.00 um away" in failed[0]
    assert "20.62 um away" in failed[1]
    print("\n".join(failed))


def test_turned_kit_instance_is_judged_in_its_own_frame():
    import klayout.db as db

    # Turn the filler by 90 degrees and mirror it, as on another side of a ring
    trans = db.DCplxTrans(1, 90, True, db.DVector(500.0, 20.0))
    placed = db.DBox(*ALONE).transformed(trans)
    placed = (placed.left, placed.bottom, placed.right, placed.top)
    clip = clip_of(trans, box=(320, 20, 500, 30))
    passed, failed = judged([Marker("Act.b", placed)], clip=clip)
    assert failed == [] and len(passed) == 1

    # The same marker placed as if the filler were not turned is not the filler's own
    passed, failed = judged([Marker("Act.b", moved(ALONE, 500.0, 20.0))], clip=clip)
    assert passed == [] and len(failed) == 1


def test_density_marker_fails_naming_density():
    density = kitdrc.density_rules(DECKS)
    marker = Marker("GFil.g", (0.0, 0.0, 20.0, 180.0))
    passed, failed = judged([marker], alone=[marker], density=density)
    assert passed == [] and len(failed) == 1
    assert "density" in failed[0]
    print(failed[0])


def test_density_rules_read_from_the_kit_deck():
    density = kitdrc.density_rules(DECKS)
    for rule in ("GFil.g", "AFil.g2", "M1.j", "M3.k", "M2Fil.h", "TM1.c", "TM2.d"):
        assert kitdrc.is_density(rule, density), rule
    for rule in ("Act.b", "Pad.kR", "Pad.fR_M2", "M1.b", "M3.b", "GFil.d", "M2Fil.a1"):
        assert not kitdrc.is_density(rule, density), rule

    # No rule that the main and extra decks write is taken for a density rule
    names = set()
    for deck in [*DECKS.glob("rule_decks/*/*.drc"), DECKS / kitdrc.DECKS[1]]:
        names |= set(re.findall(r"""output\(\s*['"]([^'"]+)['"]""", deck.read_text()))
    assert len(names) > 100
    assert [name for name in names if kitdrc.is_density(name, density)] == []


@pytest.mark.parametrize("order", [1, -1], ids=["near first", "near last"])
def test_nearest_of_two_junctions(order):
    clip = clip_of()
    clip.joints = [("u_kit", "u_left", ("x", Fraction(0), Fraction(0), Fraction(180))),
                   ("u_kit", "u_top", ("y", Fraction(180), Fraction(0), Fraction(10)))][::order]
    distance, joint = kitdrc.nearest_joint(clip, (4.0, 178.0, 5.0, 179.0))
    assert joint.startswith("u_kit | u_top at y = 180 um") and distance == pytest.approx(1.0)
    distance, joint = kitdrc.nearest_joint(clip, (1.0, 20.0, 2.0, 21.0))
    assert joint.startswith("u_kit | u_left at x = 0 um") and distance == pytest.approx(1.0)


@pytest.mark.parametrize("costs", [[5, 1, 1, 3], [1, 3, 1, 5]])
def test_runs_are_dealt_costliest_first(costs):
    runs = kitdrc.share_out(costs, 2, float)
    assert sorted(map(sorted, runs)) == [[1, 1, 3], [5]]
    assert kitdrc.share_out(costs, 8, float) == [[5], [3], [1], [1]]


# Clips

def macros():
    from ucp.checks.junctions import Macro

    return {"sg13g2_IOPadVdd": Macro(80, 180, "PAD POWER"), FILLER: Macro(10, 180, "PAD SPACER"),
            "ucp_fill10": Macro(10, 180, "PAD SPACER"), "bondpad_70x70": Macro(70, 70, "COVER")}


def test_clip_of_a_kit_pad_holds_its_neighbours_and_bond_pad():
    import klayout.db as db

    pieces = [piece("u_left", "ucp_fill10", (0, 0, 10, 180)),
              piece("u_pad", "sg13g2_IOPadVdd", (10, 0, 90, 180), db.DCplxTrans(db.DVector(10, 0))),
              piece("u_bond", "bondpad_70x70", (15, -70, 85, 0), db.DCplxTrans(db.DVector(15, -70))),
              piece("u_kit1", FILLER, (90, 0, 100, 180), db.DCplxTrans(db.DVector(90, 0))),
              piece("u_kit2", FILLER, (100, 0, 110, 180), db.DCplxTrans(db.DVector(100, 0))),
              piece("u_far", "ucp_fill10", (300, 0, 310, 180))]
    clips = kitdrc.cut_clips(pieces, {"sg13g2_IOPadVdd", FILLER}, macros())

    # The pad abuts a Ucoupe cell; the filler beside it and the one beyond abut none
    assert [clip.kit.instance.name for clip in clips] == ["u_pad"]
    clip = clips[0]
    assert [member.instance.name for member in clip.members] == ["u_pad", "u_left", "u_kit1", "u_bond"]
    assert clip.joints == [("u_pad", "u_left", ("x", 10, 0, 180))]
    assert clip.keys == {"u_pad": ("sg13g2_IOPadVdd", (("bondpad_70x70", "r0 *1 5,-70"),)),
                         "u_kit1": (FILLER, ())}


def test_kit_cells_on_both_sides_of_a_ucoupe_filler_share_a_clip():
    pieces = [piece("u_kit1", FILLER, (0, 0, 10, 180)), piece("u_fill", "ucp_fill10", (10, 0, 20, 180)),
              piece("u_kit2", FILLER, (20, 0, 30, 180)), piece("u_fill2", "ucp_fill10", (30, 0, 40, 180)),
              piece("u_pad", "sg13g2_IOPadVdd", (40, 0, 120, 180))]
    clips = kitdrc.cut_clips(pieces, {"sg13g2_IOPadVdd", FILLER}, macros())

    # The two fillers join the three kit cells into one clip
    assert len(clips) == 1
    clip = clips[0]
    assert [member.instance.name for member in clip.members] == ["u_kit1", "u_kit2", "u_pad", "u_fill", "u_fill2"]
    assert sorted((kit, ucoupe) for kit, ucoupe, edge in clip.joints) == [
        ("u_kit1", "u_fill"), ("u_kit2", "u_fill"), ("u_kit2", "u_fill2"), ("u_pad", "u_fill2")]
    assert set(clip.keys) == {"u_kit1", "u_kit2", "u_pad"}


def test_kit_cells_on_both_sides_of_a_ucoupe_pad_stay_apart():
    pieces = [piece("u_kit1", FILLER, (0, 0, 10, 180)), piece("u_ucp", "ucp_in_gg", (10, 0, 90, 180)),
              piece("u_kit2", FILLER, (90, 0, 100, 180))]
    found = macros()
    found["ucp_in_gg"] = found["sg13g2_IOPadVdd"].__class__(80, 180, "PAD INPUT")
    clips = kitdrc.cut_clips(pieces, {FILLER}, found)
    assert [[member.instance.name for member in clip.members] for clip in clips] == [["u_kit1", "u_ucp"],
                                                                                      ["u_kit2", "u_ucp"]]


def test_cell_touching_at_a_corner_only_is_no_neighbour():
    pieces = [piece("u_pad", "sg13g2_IOPadVdd", (10, 0, 90, 180)), piece("u_ucp", "ucp_fill10", (90, 180, 100, 360))]
    assert kitdrc.cut_clips(pieces, {"sg13g2_IOPadVdd"}, macros()) == []


# Reading marker databases, kept in tests/cases as .xml because .lyrdb is the name of run output

def test_markers_are_read_with_every_shape():
    markers = read_markers(CASES / "kitdrc_placed.xml", "kitdrc_test", KitDrcError)
    assert sorted(markers, key=lambda marker: marker.box) == [
        Marker("Pad.kR", (1.0, 2.0, 3.0, 4.0)),
        Marker("Act.b", (10.0, 19.0, 11.0, 21.0)),
    ]


@pytest.mark.parametrize("case, says", [
    ("kitdrc_garbled.xml", "cannot read"),
    ("kitdrc_garbled_value.xml", "cannot read"),
    ("kitdrc_noshape.xml", "has no shape"),
    ("kitdrc_subcell.xml", "not flat"),
    ("kitdrc_missing.xml", "no such file"),
])
def test_garbled_or_missing_database_fails(case, says):
    with pytest.raises(KitDrcError, match=says):
        read_markers(CASES / case, "kitdrc_test", KitDrcError)


def test_database_of_another_top_cell_fails():
    with pytest.raises(KitDrcError, match="not kitdrc_other"):
        read_markers(CASES / "kitdrc_placed.xml", "kitdrc_other", KitDrcError)


# The command on missing inputs

def command(gds, out, decks=None, lefs=None):
    kit_lef = require_kit_io("lef/sg13g2_io.lef")
    arguments = [str(gds), "--kit-lef", str(kit_lef), "--lef", *map(str, lefs or ucoupe_lefs()),
                 "--out", str(out), "--jobs", "2"]
    if decks:
        arguments += ["--decks", str(decks)]
    return arguments


def ucoupe_lefs():
    require(BONDPAD_LEF.is_file(), f"the platform's {BONDPAD_LEF} is missing; set FLOW_HOME")
    return [BONDPAD_LEF, ROOT / "lef" / "ucp_fill10.lef", ROOT / "lef" / "ucp_in_gg.lef"]


@pytest.mark.parametrize("missing", kitdrc.DECKS + (kitdrc.RUNNER,))
def test_missing_deck_fails(tmp_path, capsys, missing):
    decks = tmp_path / "drc"
    for name in kitdrc.DECKS + (kitdrc.RUNNER, kitdrc.DENSITY):
        if name != missing:
            (decks / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(DECKS / name, decks / name)
    status = kitdrc.main(command(tmp_path / "ring.gds", tmp_path / "out", decks))
    output = capsys.readouterr().out
    assert status == 2, output
    assert f"{decks / missing}: no such file" in output


def test_missing_gds_fails(tmp_path, capsys):
    status = kitdrc.main(command(tmp_path / "ring.gds", tmp_path / "out"))
    output = capsys.readouterr().out
    assert status == 2, output
    assert "ring.gds: no such file" in output


# A runner that fails

@pytest.mark.parametrize("says, writes", [
    ("no merged report", False),
    ("Traceback", True),
    ("Error parsing", True),
], ids=["no report", "crash", "unparsed report"])
def test_runner_that_fails_is_no_pass(tmp_path, says, writes):
    decks = tmp_path / "drc"
    decks.mkdir()
    report = "pathlib.Path(run_dir, 'clip_clip_full.lyrdb').write_text('')" if writes else "pass"
    (decks / kitdrc.RUNNER).write_text(
        "import pathlib, sys\n"
        "run_dir = [word.split('=', 1)[1] for word in sys.argv if word.startswith('--run_dir=')][0]\n"
        f"{report}\n"
        f"print({says!r})\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(KitDrcError, match="no merged report" if not writes else says):
        kitdrc.run_decks(folder, folder / "clip.gds", "clip", decks)


# A planted junction fault, through the kit's decks

def ring(tmp_path, fault):
    """A kit filler between ucp_fill10 and ucp_in_gg, from built cells; fault moves the guard ring's left side."""
    import klayout.db as db

    sources = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in ("ucp_fill10", "ucp_in_gg")]
    for source in sources:
        require(source.is_file(), f"{source} is not built; run make cells")
    layout = db.Layout()
    for source in sources:
        layout.read(str(source))
    layout.read(str(require_kit_io("gds/sg13g2_io.gds")))
    cell = layout.cell("ucp_in_gg")

    # Move the left side of the input clamp's guard ring, with its contacts and Metal1, to 0.1 um from the edge
    if fault:
        window = db.Box(7900, 12500, 8700, 26000)
        count = 0
        for layer, datatype in ((1, 0), (14, 0), (40, 0), (6, 0), (8, 0)):
            shapes = cell.shapes(layout.layer(layer, datatype))
            for shape in list(shapes.each()):
                if window.contains(shape.bbox().p1) and window.contains(shape.bbox().p2):
                    shape.transform(db.Trans(db.Vector(-7900, 0)))
                    count += 1
        assert count >= 5, f"the guard ring's left side was not found in ucp_in_gg ({count} shapes)"

    top = layout.create_cell("kitdrc_ring")
    for name, x in (("ucp_fill10", 0), (FILLER, 10000), ("ucp_in_gg", 20000)):
        top.insert(db.CellInstArray(layout.cell(name).cell_index(), db.Trans(db.Vector(x, 0))))
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = tmp_path / "ring.gds"
    layout.write(str(path), options)
    return path


@pytest.mark.parametrize("fault", [False, True], ids=["clean", "guard ring moved to the edge"])
def test_planted_junction_fault(tmp_path, capsys, fault):
    status = kitdrc.main(command(ring(tmp_path, fault), tmp_path / "out"))
    output = capsys.readouterr().out
    print(output)
    if not fault:
        assert status == 0, output
        assert "kitdrc: all 1 clips pass" in output
        return
    assert status == 1, output
    failures = [line for line in output.splitlines() if line.startswith("kitdrc: FAIL ")]
    assert failures and all("| ucp_in_gg" in line for line in failures[:-1]), output
    assert any(line.startswith("kitdrc: FAIL Act.b") and "0.00 um away" in line for line in failures), output


# ucp_fill2 between two kit cells, through the kit's decks

def filler_row(tmp_path, wells):
    """ucp_fill2 on both sides of sg13g2_IOPadTriOut4mA and sg13g2_IOPadInOut30mA, written by the rows generator.

    Without wells the row takes a copy of the built ucp_fill2 whose NWell bands are taken back.
    """
    import klayout.db as db

    from ucp.checks import kitrows

    source = ROOT / "build" / "gds" / "ucp_fill2.gds"
    require(source.is_file(), f"{source} is not built; run make cells")
    bond_gds = BONDPAD_LEF.parent.parent / "gds" / "bondpad_70x70.gds"
    require(bond_gds.is_file(), f"the platform's {bond_gds} is missing; set FLOW_HOME")
    if not wells:
        layout = db.Layout()
        layout.read(str(source))
        layout.top_cell().shapes(layout.layer(31, 0)).clear()
        source = tmp_path / "ucp_fill2.gds"
        layout.write(str(source))
    lefs = [BONDPAD_LEF, ROOT / "lef" / "ucp_fill2.lef"]
    path = tmp_path / "rows.gds"
    status = kitrows.main(["--kit-gds", str(require_kit_io("gds/sg13g2_io.gds")),
                           "--kit-lef", str(require_kit_io("lef/sg13g2_io.lef")), "--lef", *map(str, lefs),
                           "--gds", str(bond_gds), str(source), "--groups", str(CASES / "kitrows_groups.txt"),
                           "--fillers", "ucp_fill2", "--no-corner", "--out", str(path)])
    assert status == 0
    return path, lefs


@pytest.mark.parametrize("wells", [True, False], ids=["clean", "NWell bands taken back"])
def test_filler_between_kit_cells(tmp_path, capsys, wells):
    path, lefs = filler_row(tmp_path, wells)
    status = kitdrc.main(command(path, tmp_path / "out", lefs=lefs))
    output = capsys.readouterr().out
    print(output)
    if wells:
        assert status == 0, output
        assert "kitdrc: all 1 clips pass" in output
        return
    assert status == 1, output

    # Expect the marks of the finding, in the gap between the two kit cells' NWell overhangs
    failures = [line for line in output.splitlines() if line.startswith("kitdrc: FAIL ") and " at (" in line]
    assert {line.split()[2] for line in failures} == {"NW.b1", "NBL.c", "NBL.d"}, output
    assert all("| ucp_fill2@" in line and "0.62 um away" in line for line in failures), output
