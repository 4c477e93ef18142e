"""Rail pin check of the narrow fillers."""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from ucp.checks import railpins

from conftest import require

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def copy(tmp_path):
    """The committed LEF and built GDS of ucp_fill2 in folders of their own."""
    lef, gds = ROOT / "lef" / "ucp_fill2.lef", ROOT / "build" / "gds" / "ucp_fill2.gds"
    require(gds.is_file(), f"{gds} is missing; run make cells")
    for folder, source in (("lef", lef), ("gds", gds)):
        (tmp_path / folder).mkdir()
        shutil.copy(source, tmp_path / folder / source.name)
    return tmp_path


def run(folder, *cells):
    return railpins.main([*cells, "--lef", str(folder / "lef"), "--gds", str(folder / "gds")])


def test_narrow_fillers_pass(capsys):
    assert railpins.main([]) == 0
    assert capsys.readouterr().out.count("every pin on its own rail") == len(railpins.CELLS)


MISSING = "has no shape on its Metal3 rail at y 66 to 91.5"


@pytest.mark.parametrize("new, missing", [("RECT 0.000 66.500 2.000 91.500", True), ("RECT 0.000 66.000 1.500 91.500", False)],
                         ids=["moved", "short"])
def test_pin_off_its_rail_fails(copy, capsys, new, missing):
    old = "RECT 0.000 66.000 2.000 91.500"
    path = copy / "lef" / "ucp_fill2.lef"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert run(copy, "ucp_fill2") == 1
    output = capsys.readouterr().out
    print(output)
    assert "PIN iovdd on Metal3" in output and "is no iovdd rail of the kit's cells" in output
    assert (MISSING in output) == missing


def test_rail_not_drawn_fails(copy, capsys):
    layout = db.Layout()
    layout.read(str(copy / "gds" / "ucp_fill2.gds"))
    top = layout.cell("ucp_fill2")
    top.flatten(True)
    index = layout.layer(50, 0)
    region = db.Region(top.shapes(index)) - db.Region(db.DBox(0, 126, 2, 134).to_itype(layout.dbu))
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    layout.write(str(copy / "gds" / "ucp_fill2.gds"))
    assert run(copy, "ucp_fill2") == 1
    assert "PIN iovss on Metal4 at (0, 126; 2, 134) is not wholly on drawn Metal4" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_unreadable_lef_exits_2(copy, capsys, damage):
    path = copy / "lef" / "ucp_fill2.lef"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("RECT 0.000 66.000 2.000 91.500", "RECT 0.000 abc 2.000 91.500", 1))
    assert run(copy, "ucp_fill2") == 2
    assert "ucp_fill2.lef" in capsys.readouterr().out
