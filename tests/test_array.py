"""Abutment array builder tests."""

import re

import klayout.db as db
import pytest

from ucp.draw import array
from ucp.draw.array import ArrayError

from conftest import require

SUPPLY_LABELS = {"iovdd": (134, 40.0, 106.25), "iovss": (134, 40.0, 19.75), "vdd": (126, 40.0, 149.0),
                 "vss": (126, 40.0, 169.0)}
MEMBERS = {
    "ucp_fill10": {"width": 10.0, "ports": ["iovdd", "iovss", "vdd", "vss"], "signals": {}},
    "ucp_in_gg": {"width": 80.0, "ports": ["iovdd", "iovss", "p2c", "pad", "vdd", "vss"],
                  "signals": {"pad": ("input", 134, 40.0, -35.0), "p2c": ("output", 10, 65.34, 179.7)}},
    "ucp_clamp_iovdd": {"width": 80.0, "ports": ["iovdd", "iovss", "vdd", "vss"], "signals": {}},
    "ucp_bidir_cc": {"width": 80.0, "ports": ["c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss"],
                     "signals": {"pad": ("inout", 134, 40.0, -35.0), "p2c": ("output", 10, 65.34, 179.7),
                                 "c2p": ("input", 10, 27.0, 179.7), "c2p_en": ("input", 10, 9.7, 179.7)}},
}
ORDER = ["ucp_fill10", "ucp_in_gg", "ucp_clamp_iovdd"]


def write_member(root, name):
    """A member's four views: a rail box and a label for each port, a LEF SIZE, a .SUBCKT line and a module."""
    spec = MEMBERS[name]
    width = spec["width"]
    labels = {port: SUPPLY_LABELS[port] for port in spec["ports"] if port in SUPPLY_LABELS}
    labels |= {port: place[1:] for port, place in spec["signals"].items()}

    # Draw the layout
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for port, (layer, x, y) in labels.items():
        if port in SUPPLY_LABELS:
            x = width / 2
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(0, y - 1, width, y + 1))
        cell.shapes(layout.layer(layer, 25)).insert(db.DText(port, x, y))
    (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(root / "build" / "gds" / f"{name}.gds"))

    # Write the abstract, schematic and model
    for folder in ("lef", "cells", "verilog"):
        (root / folder).mkdir(exist_ok=True)
    (root / "lef" / f"{name}.lef").write_text(
        f"VERSION 5.7 ;\nMACRO {name}\n  CLASS PAD ;\n  ORIGIN 0 0 ;\n  SIZE {width:.3f} BY 180.000 ;\n"
        f"  SITE sg13g2_ioSite ;\nEND {name}\nEND LIBRARY\n")
    (root / "cells" / f"{name}.cdl").write_text(f"* {name}\n.SUBCKT {name} {' '.join(spec['ports'])}\n.ENDS\n")
    directions = {port: spec["signals"].get(port, ("inout",))[0] for port in spec["ports"]}
    (root / "verilog" / f"{name}.v").write_text(
        f"// {name}\nmodule {name} ({', '.join(spec['ports'])});\n"
        + "".join(f"  {directions[port]} {port};\n" for port in spec["ports"]) + "endmodule\n")


@pytest.fixture
def project(tmp_path):
    for name in ORDER:
        write_member(tmp_path, name)
    return tmp_path


@pytest.fixture
def built(project):
    slots = array.build(ORDER, root=project)
    layout = db.Layout()
    layout.read(str(project / "build" / "gds" / f"{array.NAME}.gds"))
    return project, slots, layout


def top_labels(layout):
    top = layout.cell(array.NAME)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, info.layer, info.datatype, shape.text.x, shape.text.y))
    return found


def test_placement(built):
    _, slots, layout = built
    print("array: placement of", [slot.instance for slot in slots])
    top = layout.cell(array.NAME)
    instances = sorted(top.each_inst(), key=lambda instance: instance.bbox().left)
    assert len(instances) == 2 * len(ORDER)

    # Check edges and orientations against the LEF widths
    x = 0
    for n, instance in enumerate(instances):
        name = ORDER[n // 2]
        width = round(MEMBERS[name]["width"] * 1000)
        mirrored = n % 2 == 1
        print(f"array: {n + 1} {name} {'mirrored' if mirrored else 'upright'} at {x / 1000:g} um")
        assert instance.cell.name == name
        if mirrored:
            assert instance.trans == db.Trans(db.Trans.M90, x + width, 0)
        else:
            assert instance.trans == db.Trans(db.Trans.R0, x, 0)
        assert (instance.bbox().left, instance.bbox().right) == (x, x + width)
        assert (slots[n].x, slots[n].mirrored) == (x / 1000, mirrored)
        x += width
    assert top.bbox().right == x


def test_members_kept_by_name(built):
    _, _, layout = built
    names = sorted(cell.name for cell in layout.each_cell())
    print("array: cells", names)
    assert names == sorted(ORDER + [array.NAME])


def test_port_names(built):
    _, slots, layout = built
    expected = ["iovdd", "iovss", "vdd", "vss", "pad_3", "p2c_3", "pad_4", "p2c_4"]
    print("array: ports", array.ports(slots))
    assert array.ports(slots) == expected

    # Check one label for each port, on its member's metal
    labels = top_labels(layout)
    assert sorted(text for text, *_ in labels) == sorted(expected)
    place = {text: (layer, datatype, x, y) for text, layer, datatype, x, y in labels}
    assert place["pad_3"] == (134, array.LABEL_PURPOSE, 20000 + 40000, -35000)
    assert place["pad_4"] == (134, array.LABEL_PURPOSE, 100000 + 80000 - 40000, -35000)
    assert place["p2c_3"] == (10, array.LABEL_PURPOSE, 20000 + 65340, 179700)
    assert place["p2c_4"] == (10, array.LABEL_PURPOSE, 100000 + 80000 - 65340, 179700)


@pytest.mark.parametrize("kind, path", [("layout", "build/gds/ucp_in_gg.gds"), ("LEF", "lef/ucp_in_gg.lef"),
                                        ("schematic", "cells/ucp_in_gg.cdl"), ("Verilog", "verilog/ucp_in_gg.v")])
def test_missing_member_file(project, kind, path):
    print(f"array: without {path}")
    (project / path).unlink()
    with pytest.raises(ArrayError, match=re.escape(str(project / path))) as caught:
        array.build(ORDER, root=project)
    assert "ucp_in_gg" in str(caught.value) and kind in str(caught.value)
    assert not (project / "build" / "cells" / f"{array.NAME}.cdl").exists()


def test_missing_member_from_command_line(project, monkeypatch, capsys):
    print("array: command line with a member that was never built")
    monkeypatch.setattr(array, "ROOT", project)
    (project / "build" / "gds" / "ucp_fill10.gds").unlink()
    assert array.main(ORDER) == 1
    assert "ucp_fill10.gds" in capsys.readouterr().err


def test_ports_differ_between_views(project):
    print("array: Verilog module without p2c")
    path = project / "verilog" / "ucp_in_gg.v"
    path.write_text(path.read_text().replace(", p2c", "").replace("  output p2c;\n", ""))
    with pytest.raises(ArrayError, match="ucp_in_gg"):
        array.build(ORDER, root=project)


def test_repeated_member(project):
    print("array: a member listed twice")
    with pytest.raises(ArrayError, match="ucp_fill10"):
        array.build(["ucp_fill10", "ucp_in_gg", "ucp_fill10"], root=project)


def test_schematic(built):
    project, _, _ = built
    text = (project / "build" / "cells" / f"{array.NAME}.cdl").read_text()
    print(text)
    lines = text.splitlines()
    assert "written by ucp/draw/array.py" in lines[0]
    assert lines[1] == ".SUBCKT ucp_array_row iovdd iovss vdd vss pad_3 p2c_3 pad_4 p2c_4"
    calls = [line.split() for line in lines if line.startswith("X")]
    for name in ORDER:
        mine = [call for call in calls if call[-1] == name]
        assert sorted(call[0] for call in mine) == [f"X{name}_mirrored", f"X{name}_upright"]
        assert all(len(call) == len(MEMBERS[name]["ports"]) + 2 for call in mine)
    assert ["Xucp_in_gg_mirrored", "iovdd", "iovss", "p2c_4", "pad_4", "vdd", "vss", "ucp_in_gg"] in calls
    assert lines[-1] == ".ENDS"


def test_verilog(built):
    project, _, _ = built
    text = (project / "build" / "verilog" / f"{array.NAME}.v").read_text()
    print(text)
    assert "written by ucp/draw/array.py" in text.splitlines()[0]
    header = re.search(r"module ucp_array_row \(([^)]*)\);", text)
    assert header.group(1).replace("\n", " ").split(", ") == ["iovdd", "iovss", "vdd", "vss", "pad_3", "p2c_3",
                                                              "pad_4", "p2c_4"]
    for supply in array.SUPPLIES:
        assert f"  inout {supply};" in text
    assert "  input pad_3;" in text and "  output p2c_4;" in text
    instances = re.findall(r"^  (\w+) (\w+) \(", text, re.M)
    for name in ORDER:
        assert sorted(instance for module, instance in instances if module == name) == [f"{name}_mirrored",
                                                                                          f"{name}_upright"]
    assert ".pad(pad_4)" in re.search(r"ucp_in_gg_mirrored \(([^;]*);", text).group(1)


def test_built_members(tmp_path):
    members = ["ucp_fill10", "ucp_in_gg", "ucp_in_cc"]
    unbuilt = [name for name in members if not all(path.is_file() for path in array.paths(name, array.ROOT).values())]
    require(not unbuilt, f"not built: {', '.join(unbuilt)}; run make cells")
    print("array: the project's built members", members)
    slots = array.build(members, out=tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / f"{array.NAME}.gds"))
    assert layout.cell(array.NAME).bbox().right == round(sum(slot.member.width for slot in slots) / layout.dbu)
    assert sorted(text for text, *_ in top_labels(layout)) == sorted(array.ports(slots))
    assert not (tmp_path / "lef").exists()


def test_shifted_origin(project):
    print("array: a LEF whose ORIGIN is not 0 0")
    path = project / "lef" / "ucp_in_gg.lef"
    path.write_text(path.read_text().replace("ORIGIN 0 0", "ORIGIN 0 70"))
    with pytest.raises(ArrayError, match="ORIGIN"):
        array.build(ORDER, root=project)


def test_signoff_entry(built):
    _, slots, _ = built
    text = array.entry(slots)
    print(text)
    assert 'ports = "iovdd iovss vdd vss pad_3 p2c_3 pad_4 p2c_4"' in text
    assert ('verilog = ["verilog/ucp_array_row.v", "verilog/ucp_fill10.v", "verilog/ucp_in_gg.v", '
            '"verilog/ucp_clamp_iovdd.v"]') in text
    assert 'levels = {pad_3 = [0, "vddio"], pad_4 = [0, "vddio"]}' in text
    assert 'vectors = ["pad_3=0 pad_4=0", "pad_3=1", "pad_4=1"]' in text


def test_signoff_entry_with_a_driven_pad(tmp_path):
    for name in ("ucp_in_gg", "ucp_bidir_cc"):
        write_member(tmp_path, name)
    slots = array.build(["ucp_in_gg", "ucp_bidir_cc"], root=tmp_path)
    text = array.entry(slots)
    print(text)
    assert 'ports = "iovdd iovss vdd vss pad_1 p2c_1 pad_2 p2c_2 pad_3 p2c_3 c2p_3 c2p_en_3 pad_4 p2c_4 c2p_4 c2p_en_4"' in text
    assert ('levels = {pad_1 = [0, "vddio"], pad_2 = [0, "vddio"], pad_3 = [0.33, "vddio - 0.33"], '
            'pad_4 = [0.33, "vddio - 0.33"]}') in text
    assert ('vectors = ["pad_1=0 pad_2=0 c2p_en_3=1 c2p_en_4=1", "pad_1=1", "pad_2=1", "c2p_3=1", "c2p_4=1", '
            '"c2p_3=0 c2p_4=0", "? c2p_en_3=0 c2p_en_4=0", "? c2p_3=1 c2p_4=1", "? c2p_3=0 c2p_4=0"]') in text
    model = (tmp_path / "build" / "verilog" / f"{array.NAME}.v").read_text()
    assert "  inout pad_3;\n" in model and "  input c2p_en_4;\n" in model and "  input pad_1;\n" in model


# Corner array

CORNER = 180.0


def write_corner(root):
    """A square corner member with one rail along each of its inner edges and its supply labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ucp_corner")
    for port, (layer, _, y) in SUPPLY_LABELS.items():
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(y - 1, y - 1, CORNER, y + 1))
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(y - 1, y - 1, y + 1, CORNER))
        cell.shapes(layout.layer(layer, 25)).insert(db.DText(port, CORNER - 1, y))
    layout.write(str(root / "build" / "gds" / "ucp_corner.gds"))
    (root / "lef" / "ucp_corner.lef").write_text(
        f"VERSION 5.7 ;\nMACRO ucp_corner\n  CLASS PAD SPACER ;\n  ORIGIN 0 0 ;\n  SIZE {CORNER:.3f} BY {CORNER:.3f} ;\n"
        "  SITE sg13g2_cornerSite ;\nEND ucp_corner\nEND LIBRARY\n")
    (root / "cells" / "ucp_corner.cdl").write_text("* ucp_corner\n.SUBCKT ucp_corner iovdd iovss vdd vss\n.ENDS\n")
    (root / "verilog" / "ucp_corner.v").write_text(
        "// ucp_corner\nmodule ucp_corner (iovdd, iovss, vdd, vss);\n"
        + "".join(f"  inout {port};\n" for port in SUPPLY_LABELS) + "endmodule\n")


def test_corner_array_turns_the_west_row(project):
    write_corner(project)
    slots = array.build(["ucp_fill10", "ucp_clamp_iovdd"], root=project, corner="ucp_corner")
    layout = db.Layout()
    layout.read(str(project / "build" / "gds" / f"{array.CORNER_NAME}.gds"))
    top = layout.cell(array.CORNER_NAME)
    boxes = {}
    for instance in top.each_inst():
        boxes.setdefault(instance.cell.name, []).append(instance.bbox().to_dtype(layout.dbu))
    print("corner array:", [slot.instance for slot in slots])
    assert [slot.instance for slot in slots] == [
        "ucp_corner_upright", "ucp_fill10_upright_south", "ucp_fill10_mirrored_south", "ucp_clamp_iovdd_upright_south",
        "ucp_clamp_iovdd_mirrored_south", "ucp_fill10_upright_west", "ucp_fill10_mirrored_west",
        "ucp_clamp_iovdd_upright_west", "ucp_clamp_iovdd_mirrored_west"]

    # The south row runs along x from the corner's right edge, and the west row along y from its top edge
    south = sorted((box.left, box.right) for box in boxes["ucp_fill10"] if box.bottom < CORNER - 10)
    west = sorted((box.bottom, box.top) for box in boxes["ucp_fill10"] if box.bottom >= CORNER - 10)
    print("fill10 south", south, "west", west)
    assert south == [(180.0, 190.0), (190.0, 200.0)]
    assert west == [(180.0, 190.0), (190.0, 200.0)]
    clamp_west = [box for box in boxes["ucp_clamp_iovdd"] if box.bottom >= CORNER]
    assert sorted((box.bottom, box.top) for box in clamp_west) == [(200.0, 280.0), (280.0, 360.0)]

    # Name only the supplies, and give signoff the reason for no vectors
    assert array.ports(slots) == ["iovdd", "iovss", "vdd", "vss"]
    text = array.entry(slots, array.CORNER_NAME)
    assert 'reason = "an array of fillers and a corner has no logic"' in text and "vectors" not in text
    assert ".SUBCKT ucp_array_corner iovdd iovss vdd vss" in (project / "build" / "cells" / "ucp_array_corner.cdl").read_text()


def test_corner_listed_as_a_member_fails(project):
    write_corner(project)
    with pytest.raises(ArrayError, match="more than once: ucp_corner"):
        array.build(["ucp_fill10", "ucp_corner"], root=project, corner="ucp_corner")
    print("array: a corner that is also a member refused")
