"""Magic writer tests."""

import re

import pytest

from conftest import require_tool
from ucp.draw import magic
from ucp.draw.magic import Drawing

STACK = ("Metal3", "Metal4", "Metal5")


def label_boxes(drawing):
    """The box line before each label line of a drawing's script."""
    lines = drawing.lines
    return [lines[index - 1] for index, line in enumerate(lines) if line.startswith("label ")]


def stacked(box):
    drawing = Drawing("stack", "tests/test_magic.py")
    for layer in STACK:
        drawing.paint(layer, *box)
        drawing.label("iovdd", layer, *box, direction="inout", use="power")
    return drawing


def test_labels_of_one_box_on_stacked_layers_differ():
    drawing = stacked((0.0, 66.0, 2.0, 91.5))
    assert label_boxes(drawing) == ["box 0um 66um 2um 91.5um", "box 0um 66.005um 2um 91.495um",
                                    "box 0um 66.01um 2um 91.49um"]

    # Keep the whole piece as each layer's LEF pin
    assert [pin[1:6] for pin in drawing.pins] == [(layer, 0.0, 66.0, 2.0, 91.5) for layer in STACK]


def test_wide_label_is_shortened_along_x():
    drawing = stacked((5.38, 178.0, 61.62, 180.0))
    assert label_boxes(drawing)[1] == "box 5.385um 178um 61.615um 180um"


def test_labels_of_other_texts_or_boxes_are_kept_whole():
    drawing = Drawing("pair", "tests/test_magic.py")
    drawing.label("iovdd", "Metal3", 0.0, 66.0, 2.0, 91.5)
    drawing.label("iovss", "Metal4", 0.0, 66.0, 2.0, 91.5)
    drawing.label("iovdd", "Metal4", 0.0, 93.5, 2.0, 119.0)
    assert label_boxes(drawing) == ["box 0um 66um 2um 91.5um", "box 0um 66um 2um 91.5um", "box 0um 93.5um 2um 119um"]


def test_label_shortened_to_nothing_fails():
    drawing = Drawing("thin", "tests/test_magic.py")
    drawing.label("iovdd", "Metal3", 0.0, 0.0, 0.02, 0.02)
    drawing.label("iovdd", "Metal4", 0.0, 0.0, 0.02, 0.02)
    with pytest.raises(magic.MagicError, match="empty box"):
        drawing.label("iovdd", "Metal5", 0.0, 0.0, 0.02, 0.02)


def test_magic_keeps_a_label_on_every_layer(tmp_path):
    require_tool("magic")
    drawing = stacked((0.0, 66.0, 2.0, 91.5))
    script = tmp_path / "stack.tcl"
    script.write_text(drawing.script("stack.gds"))
    magic.run(script, tmp_path)
    saved = (tmp_path / "stack.mag").read_text()
    print(saved)
    found = sorted(re.findall(r"^flabel (\w+) .* iovdd$", saved, re.M))
    assert found == ["metal3", "metal4", "metal5"]


# Rail vias

def test_boxes_painted_in_one_loop():
    drawing = Drawing("loop", "tests/test_magic.py")
    drawing.paint_each("via3", [(2.5, 66.5, 2.79, 91.0), (4.5, 66.5, 4.79, 91.0)])
    assert drawing.lines == ["foreach {x0 y0 x1 y1} {2.5 66.5 2.79 91 4.5 66.5 4.79 91} "
                             "{box ${x0}um ${y0}um ${x1}um ${y1}um; paint via3}"]
    with pytest.raises(magic.MagicError, match="empty box"):
        drawing.paint_each("via3", [(2.5, 66.5, 2.5, 91.0)])


@pytest.mark.parametrize("across_x", [True, False], ids=["rail along x", "rail along y"])
def test_rail_vias_stand_in_rows(across_x):
    from ucp.draw import ring

    drawing = Drawing("rows", "tests/test_magic.py")
    box = (2.5, 66.5, 77.5, 91.0) if across_x else (66.5, 2.5, 91.0, 77.5)
    ring.via_rows(drawing, "via3", *box, across_x=across_x)
    values = [float(word) for word in drawing.lines[0].split("{")[2].split("}")[0].split()]
    boxes = [tuple(values[index:index + 4]) for index in range(0, len(values), 4)]

    # Expect a row one cut wide every 2 um across the rail, the last one inside it
    assert len(boxes) == 38
    for number, (x0, y0, x1, y1) in enumerate(boxes):
        low, high = (x0, x1) if across_x else (y0, y1)
        assert low == pytest.approx(2.5 + 2 * number) and high - low == pytest.approx(0.29)
        assert ((y0, y1) if across_x else (x0, x1)) == (66.5, 91.0)


def test_topvia2_keeps_its_full_array():
    from ucp.draw import ring

    drawing = Drawing("full", "tests/test_magic.py")
    ring.via_rows(drawing, "via6", 2.5, 66.5, 77.5, 91.0)
    assert drawing.lines == ["box 2.5um 66.5um 77.5um 91um", "paint via6"]


# Transistors with a gate pad each

def test_split_gates_get_pads_of_their_own():
    from ucp.draw.devices import split_mos

    drawing = Drawing("split", "tests/test_magic.py")
    device = split_mos(drawing, "p", 10.0, 20.0, 2.0, 0.13, ["top", "bottom", "top"], sd=1.0)
    assert len(device.gates) == 3 and len(device.columns) == 4
    tops = [pad for pad in device.pads if pad[1] > 22.0]
    bottoms = [pad for pad in device.pads if pad[3] < 20.0]
    assert len(tops) == 2 and len(bottoms) == 1

    # Expect each pad a contact wide round its gate, and apart from its neighbours
    for (g0, g1), pad in zip(device.gates, device.pads):
        assert pad[0] < g0 and pad[2] > g1 and pad[2] - pad[0] == pytest.approx(0.26)
    assert all(b[0] - a[2] > 0.18 for a, b in zip(device.pads, device.pads[1:]))
