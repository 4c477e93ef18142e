"""Kit likeness check tests."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ucp.checks import original

ROOT = Path(__file__).resolve().parents[1]
SMALL = "sg13g2_io_nand2_x1"
NO_POLY = "sg13g2_io_tie"


@pytest.fixture(scope="session")
def kit():
    cells = original.kit_cells()
    print(f"original: {len(cells)} kit cells loaded")
    return cells


def kit_cell(kit, name):
    return next(cell for cell in kit if cell.name == name)


def write(path, name, regions, dbu=0.001, extra=None):
    """A one-cell GDS with the given Activ, GatPoly and Metal1 regions, which are on a 1 nm grid."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    scale = db.ICplxTrans(original.GRID / dbu)
    for (layer, datatype), region in zip(original.LAYERS.values(), regions):
        cell.shapes(layout.layer(layer, datatype)).insert(region.transformed(scale))
    if extra:
        cell.shapes(layout.layer(10, 0)).insert(extra)
    layout.write(str(path))
    return path


def report(paths, kit):
    status, lines = original.check([str(path) for path in paths], kit)
    for line in lines:
        print(line)
    return status, lines


def run(*arguments, **environment):
    command = [sys.executable, "-m", "ucp.checks.original", *map(str, arguments)]
    env = dict(os.environ, **environment)
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    print(done.stdout, end="")
    return done


# Copies of kit cells

@pytest.mark.parametrize("orientation", ["R90", "M45", "M135"])
def test_turned_copy_found(tmp_path, kit, orientation):
    source = kit_cell(kit, SMALL)
    move = db.Trans(db.Vector(123450, -67890)) * getattr(db.Trans, orientation)
    path = write(tmp_path / "copy.gds", "ucp_copy", [region.transformed(move) for region in source.regions],
                 extra=db.Box(-50000, -50000, 90000, 90000))
    status, lines = report([path], kit)
    assert status == 1
    assert lines == [f"original: ucp_copy equals {SMALL} in {orientation}"]


def test_copy_on_other_grid_found(tmp_path, kit):
    source = kit_cell(kit, SMALL)
    path = write(tmp_path / "half.gds", "ucp_half", [region.transformed(db.Trans.R270) for region in source.regions],
                 dbu=0.0005)
    status, lines = report([path], kit)
    assert status == 1
    assert f"{SMALL} in R270" in lines[0]


def test_copy_without_poly_found(tmp_path, kit):
    source = kit_cell(kit, NO_POLY)
    assert source.regions[1].is_empty()
    path = write(tmp_path / "tie.gds", "ucp_tie", [region.transformed(db.Trans.M0) for region in source.regions])
    status, lines = report([path], kit)
    assert status == 1
    assert f"{NO_POLY} in M0" in lines[0]


def test_moved_metal1_box_differs(tmp_path, kit):
    source = kit_cell(kit, SMALL)
    polygons = list(source.regions[2].each())

    # Move an inner box, so that area and box still agree and only the shapes differ
    for index, polygon in enumerate(polygons):
        metal1 = db.Region(polygons[:index] + polygons[index + 1:])
        metal1.insert(polygon.moved(0, 100))
        if metal1.merged().area() == source.areas[2] and metal1.bbox() == source.regions[2].bbox():
            break
    else:
        pytest.fail(f"no Metal1 box of {SMALL} moves cleanly")

    path = write(tmp_path / "moved.gds", "ucp_moved", [source.regions[0], source.regions[1], metal1])
    status, lines = report([path], kit)
    assert status == 0
    assert lines == [f"original: ucp_moved differs from all {len(kit)} kit cells"]


def test_command_exits_1_on_match(tmp_path, kit):
    source = kit_cell(kit, SMALL)
    path = write(tmp_path / "copy.gds", "ucp_copy", [region.transformed(db.Trans.M90) for region in source.regions])
    done = run(path)
    assert done.returncode == 1
    assert f"equals {SMALL} in M90" in done.stdout


# Our own cells

def test_own_device_cell_passes(tmp_path, kit):
    regions = [db.Region(db.Box(0, 0, 4000, 1500)), db.Region(db.Box(1800, -400, 2200, 1900)),
               db.Region(db.Box(200, 300, 1400, 1200)) + db.Region(db.Box(2600, 300, 3800, 1200))]
    path = write(tmp_path / "own.gds", "ucp_own", regions)
    status, lines = report([path], kit)
    assert status == 0
    assert lines == [f"original: ucp_own differs from all {len(kit)} kit cells"]


def test_built_cells_pass(kit):
    built = sorted((ROOT / "build/gds").glob("ucp_*.gds"))
    assert built, "no Ucoupe cell is built under build/gds; run make cells first"
    status, lines = report(built, kit)
    assert status == 0, "\n".join(lines)


def test_cell_without_layers_not_compared(tmp_path, kit):
    path = write(tmp_path / "bare.gds", "ucp_bare", [db.Region()] * 3, extra=db.Box(0, 0, 10000, 10000))
    status, lines = report([path], kit)
    assert status == 0
    assert lines == ["original: ucp_bare has no Activ, GatPoly or Metal1; not compared"]


def test_empty_kit_cells_skipped(kit):
    names = {cell.name for cell in kit}
    assert "sg13g2_IOPadIn" in names
    assert original.BONDPAD not in names
    assert all(not cell.empty() for cell in kit)


# Checks that cannot run

def test_missing_gds_exits_2(tmp_path):
    done = run(tmp_path / "ucp_none.gds")
    assert done.returncode == 2
    assert "ucp_none.gds: no such file" in done.stdout


def test_unreadable_gds_fails(tmp_path, kit):
    path = tmp_path / "ucp_junk.gds"
    path.write_text("not a stream\n")
    status, lines = report([path], kit)
    assert status == 2
    assert "cannot read" in lines[0]


def test_missing_kit_gds_exits_2(tmp_path):
    path = write(tmp_path / "own.gds", "ucp_own", [db.Region(db.Box(0, 0, 1000, 1000))] * 3)
    done = run(path, PDK_ROOT=str(tmp_path / "pdk"))
    assert done.returncode == 2
    assert "sg13g2_io.gds: no such file" in done.stdout
