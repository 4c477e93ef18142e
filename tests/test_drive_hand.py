"""Output driver of the bidirectional cell by second routes."""

import os
import re

import pytest

from ucp.netlist import NetlistError
from ucp.sim import clamp_thresholds, header, read_corners
from ucp.study import bidir, drive
from ucp.study.schematic import convert, read_schematic
from ucp.study.sweep import CHOSEN, with_plates

from conftest import require_ngspice


def schematic_text():
    return with_plates(convert(read_schematic(bidir.SCHEMATIC), "schematic", bidir.CELL), CHOSEN["n"], CHOSEN["p"],
                       bidir.CELL)


def halved(text):
    """The output transistors with half their fingers."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[1] == "pad" and words[2] in bidir.DRIVER_GATES.values():
            line = re.sub(r"\bm=(\d+)", lambda match: f"m={int(match[1]) // 2}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """The schematic with its plates, a halved copy and each corner's header, in a folder of their own."""
    require_ngspice()
    folder = tmp_path_factory.mktemp("drive")
    netlist = folder / "ucp_bidir_cc.spice"
    netlist.write_text(schematic_text())
    copy = folder / "halved" / "ucp_bidir_cc.spice"
    copy.parent.mkdir()
    copy.write_text(halved(schematic_text()))
    heads = {}
    for corner in read_corners():
        heads[corner["name"]] = folder / f"header_{corner['name']}.spice"
        heads[corner["name"]].write_text(header(corner, os.environ["PDK_ROOT"]))
    return folder, netlist, copy, heads


# Drive current against the hand calculation

def outside(hand, simulated):
    return abs(drive.drive_difference(hand, simulated)) > drive.DRIVE_TOLERANCE


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_drive_against_hand(cell, corner, polarity):
    folder, netlist, _, heads = cell
    simulated = drive.simulated_drive(folder / corner, heads[corner], netlist, polarity)
    hand = drive.hand_drive(netlist, polarity, corner)
    difference = drive.drive_difference(hand, simulated)
    print(f"{corner} {drive.DRIVE_DECKS[polarity]}: ngspice {simulated * 1e3:.3f} mA, hand {hand * 1e3:.3f} mA, "
          f"{difference:+.1%} against {drive.DRIVE_TOLERANCE:.0%}", flush=True)
    assert abs(difference) <= drive.DRIVE_TOLERANCE

    # Check that a hand figure off by a factor of 2 falls outside
    print(f"  twice the hand {drive.drive_difference(2 * hand, simulated):+.1%}, "
          f"half {drive.drive_difference(hand / 2, simulated):+.1%}")
    assert outside(2 * hand, simulated) and outside(hand / 2, simulated)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_halved_fingers_fail(cell, polarity):
    folder, netlist, copy, heads = cell
    assert copy.read_text() != netlist.read_text()
    full = drive.simulated_drive(folder / "typ", heads["typ"], netlist, polarity)
    full_hand = drive.hand_drive(netlist, polarity, "typ")
    half = drive.simulated_drive(folder / "halved", heads["typ"], copy, polarity)
    half_hand = drive.hand_drive(copy, polarity, "typ")
    print(f"typ {drive.DRIVE_DECKS[polarity]}: halved copy's hand {half_hand * 1e3:.3f} mA against the cell's "
          f"ngspice {full * 1e3:.3f} mA ({drive.drive_difference(half_hand, full):+.1%}); the cell's hand "
          f"{full_hand * 1e3:.3f} mA against the copy's ngspice {half * 1e3:.3f} mA "
          f"({drive.drive_difference(full_hand, half):+.1%})", flush=True)
    assert outside(half_hand, full) and outside(full_hand, half)

    # Check that both routes follow the copy alike
    print(f"  the copy by both routes: hand {half_hand * 1e3:.3f} mA, ngspice {half * 1e3:.3f} mA")
    assert not outside(half_hand, half)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(NetlistError, match="none.spice: netlist not found"):
        drive.hand_drive(tmp_path / "none.spice", "n")


@pytest.mark.parametrize("garbling, message", [
    ("no subcircuit", "no .subckt ucp_bidir_cc"),
    ("device line", r"cannot read 'XMN6 .*w=ten"),
    ("no driver", "no sg13_hv_nmos on pad has its gate on ng"),
])
def test_garbled_netlist_raises(tmp_path, garbling, message):
    netlist = tmp_path / "ucp_bidir_cc.spice"
    text = schematic_text()
    if garbling == "no subcircuit":
        text = "ucp_bidir_cc pad ng iovss\nthis is not a netlist\n"
    elif garbling == "device line":
        text = text.replace("XMN6 pad ng iovss iovss sg13_hv_nmos w=10u", "XMN6 pad ng iovss iovss sg13_hv_nmos w=ten")
    else:
        text = text.replace("XMN6 pad ng iovss", "XMN6 pad ngx iovss")
    netlist.write_text(text)
    with pytest.raises(NetlistError, match=message) as raised:
        drive.hand_drive(netlist, "n")
    print(f"{garbling}: {raised.value}")


# Driver edge on the lumped coupling network

@pytest.fixture(scope="module")
def toggled(cell):
    """The toggle run of the drive study on the schematic at typ, and the clamps' thresholds."""
    folder, netlist, _, heads = cell
    print("toggle run of the full cell at typ", flush=True)
    table = drive.toggle(folder / "typ", heads["typ"], netlist)
    vth, _ = clamp_thresholds(folder / "typ", heads["typ"], netlist)
    return table, vth


def edge_peaks(cell, toggled, polarity, edge, plate_scale=1.0):
    folder, netlist, _, heads = cell
    table, vth = toggled
    full = drive.full_peak(table, polarity, drive.CLAMP_EDGES[polarity])
    lumped = drive.lumped_peak(folder / "typ", heads["typ"], netlist, polarity, table, edge, plate_scale)
    print(f"typ {polarity} clamp, {edge} edge" + (f", plate times {plate_scale:g}" if plate_scale != 1.0 else "")
          + f": full peak {full:.4f} V (margin {vth[polarity] - full:.4f} V), lumped {lumped:.4f} V "
          f"(margin {vth[polarity] - lumped:.4f} V), apart {(lumped - full) * 1e3:+.2f} mV against "
          f"{drive.EDGE_TOLERANCE * 1e3:g} mV", flush=True)
    return full, lumped


# The lumped network holds every element on the gate side of the schematic, so only the pad's
# thinning to 0.5 mV and the time steps set the two runs apart, by 0.1 mV on the schematic at typ.
# The tolerance of 5 mV is ten times the thinning and a twentieth of the specification's 0.1 V
# margin, so that a lumped figure within it gives the margin to the digit the specification
# judges. A plate off by 2 or the wrong edge moves the peak by 0.1 V or more, twenty tolerances.

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_edge_lumped_matches_full(cell, toggled, polarity):
    network = drive.coupling_network(cell[1], polarity)
    print(f"{polarity} clamp: gate {network.gate}, elements "
          f"{' '.join(d.name for d in network.devices)} and {len(network.capacitors)} capacitors, "
          f"other nets at the rail: {', '.join(network.tied) or 'none'}")
    full, lumped = edge_peaks(cell, toggled, polarity, drive.CLAMP_EDGES[polarity])
    assert abs(lumped - full) <= drive.EDGE_TOLERANCE


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_edge_doubled_plate_fails(cell, toggled, polarity):
    full, lumped = edge_peaks(cell, toggled, polarity, drive.CLAMP_EDGES[polarity], plate_scale=2.0)
    assert abs(lumped - full) > drive.EDGE_TOLERANCE


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_edge_exchanged_fails(cell, toggled, polarity):
    wrong = "rise" if drive.CLAMP_EDGES[polarity] == "fall" else "fall"
    full, lumped = edge_peaks(cell, toggled, polarity, wrong)
    assert abs(lumped - full) > drive.EDGE_TOLERANCE


def test_edge_missing_netlist_raises(tmp_path):
    with pytest.raises(NetlistError, match="none.spice: netlist not found"):
        drive.coupling_network(tmp_path / "none.spice", "n")
