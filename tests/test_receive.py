"""Receive path of the bidirectional cell."""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ucp.study import bidir
from ucp.study.schematic import convert, read_schematic
from ucp.study.sweep import CHOSEN, with_plates

from conftest import require_ngspice

ROOT = Path(__file__).resolve().parents[1]
LATCH = ("XMN4", "XMN5", "XMP4", "XMP5")


def schematic_text():
    return with_plates(convert(read_schematic(bidir.SCHEMATIC), "schematic", bidir.CELL), CHOSEN["n"], CHOSEN["p"],
                       bidir.CELL)


def inverted(text):
    """The latch's two sides exchanged, so that p2c is the side that core pulls low."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in LATCH:
            line = " ".join({"p2c": "y", "y": "p2c"}.get(word, word) for word in words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def receive(netlist, work, *arguments):
    """Run the command; return its exit status and output."""
    started = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "ucp.checks.receive", str(netlist), "--work", str(work), *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    print(done.stdout, done.stderr, f"exit {done.returncode} after {time.monotonic() - started:.1f} s", flush=True)
    return done.returncode, done.stdout + done.stderr


def test_schematic_follows(tmp_path):
    require_ngspice()
    netlist = tmp_path / "ucp_bidir_cc.spice"
    netlist.write_text(schematic_text())
    status, output = receive(netlist, tmp_path / "work", "--corners", "typ", "slow")
    assert status == 0
    assert output.count(", follows") == 6 and "DOES NOT" not in output


def test_inverted_p2c_fails(tmp_path):
    require_ngspice()
    text = inverted(schematic_text())
    assert text != schematic_text()
    netlist = tmp_path / "ucp_bidir_cc.spice"
    netlist.write_text(text)
    status, output = receive(netlist, tmp_path / "work", "--corners", "typ")
    assert status == 1
    assert "DOES NOT FOLLOW" in output


def test_missing_netlist_exits_2(tmp_path):
    status, output = receive(tmp_path / "none.spice", tmp_path / "work")
    assert status == 2
    assert "none.spice" in output and "not found" in output


@pytest.mark.parametrize("garbling", ["no subcircuit", "device line"])
def test_garbled_netlist_exits_2(tmp_path, garbling):
    netlist = tmp_path / "ucp_bidir_cc.spice"
    if garbling == "no subcircuit":
        netlist.write_text("ucp_bidir_cc pad p2c\nthis is not a netlist\n")
    else:
        netlist.write_text(schematic_text().replace("XMN4 p2c inb vss iovss sg13_hv_nmos w=4u l=0.6u m=2",
                                                    "XMN4 p2c inb vss iovss sg13_hv_nmos w=4u l=0.6u m=two"))
        assert "m=two" in netlist.read_text()
    status, output = receive(netlist, tmp_path / "work")
    assert status == 2
    assert str(netlist) in output


def test_failed_simulation_exits_2(tmp_path):
    require_ngspice()
    netlist = tmp_path / "ucp_bidir_cc.spice"
    netlist.write_text(schematic_text().replace("XMP5 y p2c vdd vdd sg13_lv_pmos", "XMP5 y p2c vdd vdd sg13_lv_pmoz"))
    assert "sg13_lv_pmoz" in netlist.read_text()
    status, output = receive(netlist, tmp_path / "work", "--corners", "typ")
    assert status == 2
    assert "ngspice failed" in output
