"""Schematic study of the bidirectional cell's driver."""

import os
from pathlib import Path

import pytest

from ucp.sim import header, read_corners, run
from ucp.study import bidir
from ucp.study.schematic import convert, read_schematic
from ucp.study.sweep import CHOSEN, with_plates

from conftest import require_ngspice

ROOT = Path(__file__).resolve().parents[1]


def test_devices_read_alike_from_both_forms():
    text = read_schematic(bidir.SCHEMATIC)
    converted = convert(text, "schematic", bidir.CELL)
    assert bidir.devices(text) == bidir.devices(converted)
    assert bidir.devices(text)["MN6"] == ("sg13_hv_nmos", pytest.approx(10e-6), pytest.approx(0.6e-6), 4)
    assert bidir.devices(text)["MP6"][3] == 12
    print(f"{len(bidir.devices(text))} transistors")


@pytest.fixture(scope="module")
def typ(tmp_path_factory):
    """The schematic with its plates and the typ corner's header, in a folder of their own."""
    require_ngspice()
    folder = tmp_path_factory.mktemp("bidir")
    corner = next(corner for corner in read_corners() if corner["name"] == "typ")
    head = folder / "header.spice"
    head.write_text(header(corner, os.environ["PDK_ROOT"]))
    netlist = folder / "ucp_bidir_cc.spice"
    netlist.write_text(with_plates(convert(read_schematic(bidir.SCHEMATIC), "schematic", bidir.CELL),
                                   CHOSEN["n"], CHOSEN["p"], bidir.CELL))
    return folder, head, netlist, float(corner["vddio"])


@pytest.mark.parametrize("deck, polarity", [("low", "n"), ("high", "p")])
def test_drive_against_one_finger(typ, deck, polarity):
    folder, head, netlist, vddio = typ
    name, body, signals, rows = next(entry for entry in bidir.decks("typ") if entry[0] == deck)
    simulated = abs(float(run(folder, name, "\n".join(body), head, netlist, signals, rows)["i(vpad)"][-1]))
    hand = bidir.hand_drive(folder, head, read_schematic(bidir.SCHEMATIC), polarity, vddio)
    print(f"{deck}: cell {simulated * 1e3:.3f} mA, one finger times the fingers {hand * 1e3:.3f} mA")
    assert hand == pytest.approx(simulated, rel=0.05)

    # Check that a finger count off by a factor of 2 falls outside
    assert abs(2 * hand - simulated) > 0.05 * simulated and abs(hand / 2 - simulated) > 0.05 * simulated


def test_missing_schematic_fails(tmp_path, capsys):
    assert bidir.main(["--schematic", str(tmp_path / "none.cdl"), "--out", str(tmp_path / "out.rst"),
                       "--work", str(tmp_path / "work")]) == 1
    assert "none.cdl" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()
