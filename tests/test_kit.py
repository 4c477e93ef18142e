"""Ring template reader tests."""

import os
import shutil
from pathlib import Path

import pytest

from ucp import kit
from ucp.kit import TemplateError

IO_LEF = "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"
IO_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
BOND_LEF = "platforms/ihp-sg13g2/lef/bondpad_70x70.lef"
PAD_SCRIPT = "platforms/ihp-sg13g2/pad.tcl"

BAND = ["Metal3", "Metal4", "Metal5", "TopMetal1"]
RAILS = {
    "iovss": {layer: [(7.0, 32.5), (34.5, 60.0), (126.0, 134.0)] for layer in BAND},
    "iovdd": {layer: [(66.0, 91.5), (93.5, 119.0)] for layer in BAND},
    "vdd": {"Metal3": [(160.0, 178.0)], "Metal4": [(140.0, 155.8)],
            "Metal5": [(140.0, 158.0)], "TopMetal1": [(140.0, 158.0)]},
    "vss": {"Metal3": [(140.0, 158.0)], "Metal4": [(162.2, 178.0)],
            "Metal5": [(160.0, 178.0)], "TopMetal1": [(160.0, 178.0)]},
}


@pytest.fixture(scope="module")
def installed():
    return kit.read()


@pytest.fixture
def kit_copy(tmp_path):
    """The kit's template files copied under tmp_path, its large layout linked: (pdk_root, flow_home)."""
    pdk_root, flow_home = tmp_path / "pdk", tmp_path / "flow"
    for source, target in ((Path(os.environ["PDK_ROOT"]) / IO_LEF, pdk_root / IO_LEF),
                           (Path(os.environ["FLOW_HOME"]) / BOND_LEF, flow_home / BOND_LEF),
                           (Path(os.environ["FLOW_HOME"]) / PAD_SCRIPT, flow_home / PAD_SCRIPT)):
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    (pdk_root / IO_GDS).parent.mkdir(parents=True)
    (pdk_root / IO_GDS).symlink_to(Path(os.environ["PDK_ROOT"]) / IO_GDS)
    return pdk_root, flow_home


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def fails(pdk_root, flow_home, *words):
    with pytest.raises(TemplateError) as caught:
        kit.read(str(pdk_root), str(flow_home))
    message = str(caught.value)
    print(f"template: {message}")
    for word in words:
        assert str(word) in message
    return message


# Installed kit

def test_cell_and_site(installed):
    assert installed.height == 180.0
    assert installed.pitch == 80.0
    assert installed.site == "sg13g2_ioSite"
    assert installed.site_size == (1.0, 180.0)
    assert installed.corner == (180.0, 180.0)
    assert installed.fillers == [1.0, 2.0, 5.0, 10.0, 20.0, 50.0]


def test_pad_and_bond_pad(installed):
    assert installed.opening == (5.0, 75.0)
    assert installed.pad_layers == ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert installed.bondpad == (70.0, 70.0)
    assert installed.bondpad_offset == (5.0, -70.0)


@pytest.mark.parametrize("pin", sorted(RAILS))
def test_rails(installed, pin):
    for layer, ranges in RAILS[pin].items():
        found = sorted((y0, y1) for name, y0, y1 in installed.rails[pin] if name == layer)
        assert found == ranges, f"{pin} on {layer}"


def test_top_metal2_rails(installed):
    assert ("TopMetal2", 8.5, 31.0) in installed.rails["iovss"]
    assert installed.rail_layers()[-1] == "TopMetal2"


def test_nwell_bands_of_the_kit_fillers(installed):
    assert installed.wells == [(5.38, 61.62), (147.73, 149.27), (166.23, 167.77)]


def test_copy_reads_as_installed(installed, kit_copy):
    assert kit.read(*map(str, kit_copy)) == installed


# Broken inputs

@pytest.mark.parametrize("name", [IO_LEF, BOND_LEF])
def test_missing_lef(kit_copy, name):
    pdk_root, flow_home = kit_copy
    path = (pdk_root if name == IO_LEF else flow_home) / name
    path.unlink()
    fails(pdk_root, flow_home, path)


def test_missing_io_layout(kit_copy):
    pdk_root, flow_home = kit_copy
    (pdk_root / IO_GDS).unlink()
    fails(pdk_root, flow_home, pdk_root / IO_GDS)


# NWell bands read from a small layout

def well_layout(path, cells):
    """A layout of cells, each {name: [(x0, y0, x1, y1) of NWell in um]}."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    index = layout.layer(*kit.NWELL)
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_bands_shared_by_every_filler(tmp_path):
    path = well_layout(tmp_path / "fill.gds", {
        "narrow": [(-0.24, 5.38, 1.24, 61.62), (-0.5, 147.73, 1.5, 149.27), (0.2, 166.0, 0.8, 168.0)],
        "wide": [(-0.62, 5.38, 2.62, 61.62), (-0.62, 147.73, 2.62, 149.27), (-0.62, 166.0, 2.62, 168.0)],
    })
    # The band that the narrow filler stops short of its edges is no band of either order
    assert kit.read_wells(path, (("narrow", 1.0), ("wide", 2.0))) == [(5.38, 61.62), (147.73, 149.27)]
    assert kit.read_wells(path, (("wide", 2.0), ("narrow", 1.0))) == [(5.38, 61.62), (147.73, 149.27)]
    assert kit.read_wells(path, (("wide", 2.0),)) == [(5.38, 61.62), (147.73, 149.27), (166.0, 168.0)]


def test_band_just_short_of_an_edge_is_none(tmp_path):
    path = well_layout(tmp_path / "fill.gds", {"short": [(0.001, 5.0, 2.0, 60.0), (0.0, 70.0, 2.0, 80.0)]})
    assert kit.read_wells(path, (("short", 2.0),)) == [(70.0, 80.0)]


@pytest.mark.parametrize("cells, says", [
    ({"other": [(0, 0, 2, 10)]}, "no cell fill"),
    ({"fill": [(0.5, 0, 1.5, 10)]}, "share no NWell band"),
], ids=["missing cell", "no band"])
def test_layout_without_bands_fails(tmp_path, cells, says):
    path = well_layout(tmp_path / "fill.gds", cells)
    with pytest.raises(TemplateError, match=says):
        kit.read_wells(path, (("fill", 2.0),))


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout" * 10)
    with pytest.raises(TemplateError, match="cannot read"):
        kit.read_wells(path, (("fill", 2.0),))


GARBLED = [
    ("RECT 0.000 93.500 80.000 119.000 ;", "RECT 0.000 abc 80.000 119.000 ;"),
    ("RECT 0.000 93.500 80.000 119.000 ;", "RECT 0.000 93.500 80.000 ;"),
]


@pytest.mark.parametrize("old, new", GARBLED, ids=["word", "three"])
def test_garbled_pin_rect(kit_copy, old, new):
    pdk_root, flow_home = kit_copy
    edit(pdk_root / IO_LEF, old, new)
    fails(pdk_root, flow_home, pdk_root / IO_LEF)


@pytest.mark.parametrize("new", ["RECT 0.000 abc 180.000 180.000 ;", "RECT 0.000 0.000 180.000 ;"], ids=["word", "three"])
def test_garbled_obstruction_rect(kit_copy, new):
    pdk_root, flow_home = kit_copy
    edit(pdk_root / IO_LEF, "RECT 0.000 0.000 180.000 180.000 ;", new)
    fails(pdk_root, flow_home, pdk_root / IO_LEF)


def test_garbled_bond_pad_rect(kit_copy):
    pdk_root, flow_home = kit_copy
    edit(flow_home / BOND_LEF, "RECT 0 0 70.0 70.0 ;", "RECT 0 0 70.0 ;")
    fails(pdk_root, flow_home, flow_home / BOND_LEF)


def test_unknown_kit(kit_copy):
    with pytest.raises(TemplateError, match="nokit"):
        kit.read(*map(str, kit_copy), kit="nokit")


def test_missing_pad_script(kit_copy):
    pdk_root, flow_home = kit_copy
    (flow_home / PAD_SCRIPT).unlink()
    fails(pdk_root, flow_home, flow_home / PAD_SCRIPT)


def test_pad_script_without_place_bondpad(kit_copy):
    pdk_root, flow_home = kit_copy
    script = flow_home / PAD_SCRIPT
    script.write_text("".join(line for line in script.read_text().splitlines(True) if "place_bondpad" not in line))
    fails(pdk_root, flow_home, script, "place_bondpad")


def test_property_definitions_skipped(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("VERSION 5.8 ;\nPROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\nEND PROPERTYDEFINITIONS\n"
                    "SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n"
                    "MACRO inv\n  CLASS CORE ;\n  SIZE 0.96 BY 3.78 ;\nEND inv\nEND LIBRARY\n")
    sites, macros = kit.read_lef(path)
    assert sites == {"CoreSite": (0.48, 3.78)}
    assert list(macros) == ["inv"] and macros["inv"].width == 0.96


def test_unclosed_property_definitions_fail(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("PROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\nMACRO inv\n  SIZE 0.96 BY 3.78 ;\nEND inv\n")
    with pytest.raises(TemplateError, match="PROPERTYDEFINITIONS has no END"):
        kit.read_lef(path)


def test_corner_on_another_site_fails(kit_copy):
    pdk_root, flow_home = kit_copy
    text = (pdk_root / IO_LEF).read_text()
    start = text.index("MACRO sg13g2_Corner")
    (pdk_root / IO_LEF).write_text(text[:start] + text[start:].replace("SITE sg13g2_cornerSite ;", "SITE sg13g2_ioSite ;", 1))
    fails(pdk_root, flow_home, "sg13g2_Corner stands on SITE sg13g2_ioSite, not sg13g2_cornerSite")
    assert kit.read().macros["sg13g2_Corner"].site == kit.CORNER_SITE
