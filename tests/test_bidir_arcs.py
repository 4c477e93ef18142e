"""Second simulation of the bidirectional cell's unsimulated arcs."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ucp.checks import bidir_arcs
from ucp.sim import header, read_corners
from ucp.views.liberty import read

from conftest import require, require_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "ucp_bidir_cc.spice"
LIBERTY = {"typ": CASES / "bidir_arcs_typ.lib", "slow": CASES / "bidir_arcs_slow.lib"}
RECEIVE = ("p2c", "pad", "combinational")
DISABLE = ("pad", "c2p_en", "three_state_disable")
ENABLE = ("pad", "c2p_en", "three_state_enable")
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
VALUE = re.compile(r'values\s*\(\s*\\?\s*"\s*([-+\d.e]+)')


def extracted():
    require(NETLIST.is_file(), f"{NETLIST} is missing; run make extracted")
    return NETLIST


def check(work, netlist, *arguments, typ=LIBERTY["typ"], slow=LIBERTY["slow"]):
    """Run the command; return its exit status and output."""
    started = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "ucp.checks.bidir_arcs", str(netlist), "--typ", str(typ),
                           "--slow", str(slow), "--work", str(work), *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    print(done.stdout, done.stderr, f"exit {done.returncode} after {time.monotonic() - started:.1f} s", flush=True)
    return done.returncode, done.stdout + done.stderr


def rows(output, verdict):
    """'corner item figure' of every printed comparison with this verdict."""
    found = []
    for line in output.splitlines():
        words = re.match(r"bidir_arcs: (\w+ \w+ \w+): Liberty .*, (agrees|DISAGREES)(;|$)", line)
        if words and words[2] == verdict:
            found.append(words[1])
    return found


# Planted faults in a copy of a fixture

def group_span(text, start):
    """(start, end) of the brace group whose header begins at start."""
    depth = 0
    for i in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return start, i + 1
    raise ValueError(f"the group at {start} is never closed")


def arc_span(text, pin, related, timing_type):
    """(start, end) of the timing group of one arc."""
    _, pin_end = group_span(text, text.index(f"pin ({pin})"))
    position = text.index(f"pin ({pin})")
    while True:
        start, end = group_span(text, text.index("timing ()", position, pin_end))
        if f'related_pin : "{related}";' in text[start:end] and f"timing_type : {timing_type};" in text[start:end]:
            return start, end
        position = end


def first_entry(text, span, kind):
    """(start, end) of the first entry of one table of an arc."""
    match = VALUE.search(text, text.index(f"{kind} (", *span), span[1])
    return match.start(1), match.end(1)


def first_value(text, span, kind):
    start, end = first_entry(text, span, kind)
    return float(text[start:end])


def doubled_entry(text, span, kind):
    start, end = first_entry(text, span, kind)
    return text[:start] + f"{2 * float(text[start:end]):g}" + text[end:]


def exchanged_tables(text, span, first, second):
    start, end = span
    body = text[start:end].replace(f"{first} (", "@ (").replace(f"{second} (", f"{first} (").replace("@ (", f"{second} (")
    return text[:start] + body + text[end:]


def attribute_span(text, name):
    match = re.search(rf"^\s*{name} : ([-+\d.e]+);", text, re.M)
    return match.start(1), match.end(1)


def attribute(text, name):
    start, end = attribute_span(text, name)
    return float(text[start:end])


def planted(tmp_path, change, corner="typ"):
    text = LIBERTY[corner].read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / f"planted_{corner}.lib"
    path.write_text(changed)
    return path


# The fixtures agree

def test_fixtures_agree(tmp_path):
    require_ngspice()
    status, output = check(tmp_path / "work", extracted())
    assert status == 0
    assert len(rows(output, "agrees")) == 30 and not rows(output, "DISAGREES")
    assert "PASS, all 30 figures agree" in output


# Planted factors of 2

@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_receive_doubled_fails(tmp_path, kind):
    require_ngspice()
    path = planted(tmp_path, lambda text: doubled_entry(text, arc_span(text, *RECEIVE), kind))
    status, output = check(tmp_path / "work", extracted(), "--corners", "typ", "--items", "receive", typ=path)
    assert status == 1
    assert rows(output, "DISAGREES") == [f"typ receive {kind}"]


@pytest.mark.parametrize("item, arc", [("enable", ENABLE), ("disable", DISABLE)])
@pytest.mark.parametrize("kind", TABLES)
def test_enable_and_disable_doubled_fail(tmp_path, item, arc, kind):
    require_ngspice()
    path = planted(tmp_path, lambda text: doubled_entry(text, arc_span(text, *arc), kind))
    status, output = check(tmp_path / "work", extracted(), "--corners", "typ", "--items", item, typ=path)
    assert status == 1
    assert rows(output, "DISAGREES") == [f"typ {item} {kind}"]


@pytest.mark.parametrize("name", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_capacitance_doubled_fails(tmp_path, name):
    require_ngspice()

    def change(text):
        start, end = attribute_span(text, name)
        return text[:start] + f"{2 * float(text[start:end]):g}" + text[end:]

    path = planted(tmp_path, change)
    status, output = check(tmp_path / "work", extracted(), "--corners", "typ", "--items", "capacitance", typ=path)
    assert status == 1
    assert rows(output, "DISAGREES") == [f"typ capacitance {name}"]
    if name == "capacitance":
        assert "the hand calculation" in output


def test_slow_doubled_fails(tmp_path):
    require_ngspice()
    path = planted(tmp_path, lambda text: doubled_entry(text, arc_span(text, *DISABLE), "cell_rise"), "slow")
    status, output = check(tmp_path / "work", extracted(), "--corners", "slow", "--items", "disable", slow=path)
    assert status == 1
    assert rows(output, "DISAGREES") == ["slow disable cell_rise"]


# Exchanged edges, each at typ, where the two edges' figures lie further apart than the tolerance

def spread(first, second):
    return abs(first - second) / min(first, second)


@pytest.mark.parametrize("first, second", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_receive_exchanged_fails(tmp_path, first, second):
    require_ngspice()
    text = LIBERTY["typ"].read_text()
    span = arc_span(text, *RECEIVE)
    apart = spread(first_value(text, span, first), first_value(text, span, second))
    print(f"typ {first} and {second} lie {apart:.1%} apart at the first point")
    assert apart > 2 * bidir_arcs.RELATIVE
    path = planted(tmp_path, lambda text: exchanged_tables(text, arc_span(text, *RECEIVE), first, second))
    status, output = check(tmp_path / "work", extracted(), "--corners", "typ", "--items", "receive", typ=path)
    assert status == 1
    assert rows(output, "DISAGREES") == [f"typ receive {first}", f"typ receive {second}"]


@pytest.mark.parametrize("item, arc", [("enable", ENABLE), ("disable", DISABLE)])
def test_enable_and_disable_exchanged_fail(tmp_path, item, arc):
    require_ngspice()
    text = LIBERTY["typ"].read_text()
    span = arc_span(text, *arc)
    apart = spread(first_value(text, span, "cell_rise"), first_value(text, span, "cell_fall"))
    print(f"typ {item} cell_rise and cell_fall lie {apart:.1%} apart at the first point")
    assert apart > 2 * bidir_arcs.RELATIVE
    path = planted(tmp_path, lambda text: exchanged_tables(text, arc_span(text, *arc), "cell_rise", "cell_fall"))
    status, output = check(tmp_path / "work", extracted(), "--corners", "typ", "--items", item, typ=path)
    assert status == 1
    assert rows(output, "DISAGREES") == [f"typ {item} cell_rise", f"typ {item} cell_fall"]


def test_capacitance_exchanged_fails(tmp_path):
    require_ngspice()

    # At typ the coupled clamp's conduction after the rise puts rise_capacitance 1.9 % above fall_capacitance,
    # against the 1 % tolerance; at slow they lie only 1.0 % apart
    text = LIBERTY["typ"].read_text()
    rise, fall = attribute(text, "rise_capacitance"), attribute(text, "fall_capacitance")
    print(f"typ rise_capacitance {rise} pF and fall_capacitance {fall} pF lie {spread(rise, fall):.2%} apart")
    assert spread(rise, fall) > 1.5 * bidir_arcs.CAPACITANCE_TOLERANCE

    def change(text):
        (rise_start, rise_end), (fall_start, fall_end) = (attribute_span(text, "rise_capacitance"),
                                                          attribute_span(text, "fall_capacitance"))
        rise, fall = text[rise_start:rise_end], text[fall_start:fall_end]
        return text[:rise_start] + fall + text[rise_end:fall_start] + rise + text[fall_end:]

    path = planted(tmp_path, change)
    assert attribute(path.read_text(), "rise_capacitance") == fall
    status, output = check(tmp_path / "work", extracted(), "--corners", "typ", "--items", "capacitance", typ=path)
    assert status == 1
    assert rows(output, "DISAGREES") == ["typ capacitance rise_capacitance", "typ capacitance fall_capacitance"]


# Hand calculation of the pad capacitance

def test_hand_against_second_simulation(tmp_path):
    require_ngspice()
    status, output = check(tmp_path / "work", extracted(), "--items", "capacitance")
    assert status == 0
    for corner in ("typ", "slow"):
        line = next(line for line in output.splitlines() if line.startswith(f"bidir_arcs: {corner} capacitance "
                                                                             "capacitance:"))
        second = float(re.search(r"second simulation ([\d.]+) pF", line)[1])
        hand = float(re.search(r"hand ([\d.]+) pF", line)[1])
        print(f"{corner}: hand {hand} pF, second simulation {second} pF, {hand / second - 1:+.1%}")
        assert hand == pytest.approx(second, rel=bidir_arcs.HAND_TOLERANCE)


def test_hand_devices_against_small_signal(tmp_path):
    """The junctions and overlaps of one finger of each output transistor, against ngspice over the swing."""
    require_ngspice()
    netlist = CASES / "bidir_arcs_two_fingers.spice"
    ports = ["c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss"]
    for corner in read_corners():
        folder = tmp_path / corner["name"]
        folder.mkdir()
        head = folder / "header.spice"
        head.write_text(header(corner, os.environ["PDK_ROOT"]))
        with ThreadPoolExecutor(max_workers=bidir_arcs.JOBS) as pool:
            samples = list(pool.map(lambda bias: bidir_arcs.small_signal(folder, head, netlist, ports, corner, bias),
                                    bidir_arcs.bias_points(corner)))
        hand = bidir_arcs.hand_capacitance(netlist, corner)
        devices = float(np.mean(samples)) - hand.wiring
        print(f"{corner['name']}: junctions {hand.junction * 1e15:.2f} fF and overlaps {hand.overlap * 1e15:.2f} fF "
              f"by hand, {devices * 1e15:.2f} fF in ngspice")
        assert hand.wiring == pytest.approx(100e-15)
        assert hand.junction + hand.overlap == pytest.approx(devices, rel=0.2)


# Files that cannot be read

def test_missing_netlist_fails(tmp_path):
    status, output = check(tmp_path / "work", tmp_path / "none.spice")
    assert status == 2
    assert "none.spice: netlist not found" in output


@pytest.mark.parametrize("garbling", ["no subcircuit", "device line"])
def test_garbled_netlist_fails(tmp_path, garbling):
    netlist = tmp_path / "ucp_bidir_cc.spice"
    if garbling == "no subcircuit":
        netlist.write_text("ucp_bidir_cc pad p2c\nthis is not a netlist\n")
    else:
        text = extracted().read_text()
        netlist.write_text(text.replace("w=10u l=0.6u", "w=ten l=0.6u", 1))
        assert "w=ten" in netlist.read_text()
    status, output = check(tmp_path / "work", netlist)
    assert status == 2
    assert str(netlist) in output
    assert "no .subckt" in output if garbling == "no subcircuit" else "cannot read" in output


def test_missing_liberty_fails(tmp_path):
    status, output = check(tmp_path / "work", extracted(), slow=tmp_path / "none.lib")
    assert status == 2
    assert "none.lib: no such Liberty file" in output


def test_liberty_without_cell_fails(tmp_path):
    status, output = check(tmp_path / "work", extracted(), typ=CASES / "bidir_arcs_no_cell.lib")
    assert status == 2
    assert "bidir_arcs_no_cell.lib: no cell ucp_bidir_cc" in output


def test_garbled_liberty_fails(tmp_path):
    text = LIBERTY["typ"].read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace("rise_capacitance : ", "rise_capacitance ", 1))
    status, output = check(tmp_path / "work", extracted(), typ=path)
    assert status == 2
    assert "garbled.lib:" in output and "garbled attribute rise_capacitance" in output


def test_liberty_without_disable_arc_fails(tmp_path):
    path = planted(tmp_path, lambda text: text.replace("timing_type : three_state_disable;",
                                                       "timing_type : three_state_enable;"))
    status, output = check(tmp_path / "work", extracted(), "--items", "disable", typ=path)
    assert status == 2
    assert "has no three_state_disable cell_rise from c2p_en to pad" in output


def test_failed_simulation_fails(tmp_path):
    require_ngspice()
    netlist = tmp_path / "ucp_bidir_cc.spice"
    netlist.write_text(extracted().read_text().replace("sg13_lv_pmos", "sg13_lv_pmoz"))
    status, output = check(tmp_path / "work", netlist, "--corners", "typ", "--items", "receive")
    assert status == 2
    assert "ngspice failed" in output


def test_driven_pad_fails(tmp_path):
    require_ngspice()
    netlist = tmp_path / "ucp_bidir_cc.spice"
    netlist.write_text(extracted().read_text().replace(".ends", "Rshort pad iovss 100\n.ends", 1))
    status, output = check(tmp_path / "work", netlist, "--corners", "typ", "--items", "capacitance")
    assert status == 2
    assert "the pad conducts 10 mS with c2p_en low, so the driver is not off" in output


def test_fixtures_read():
    for corner, path in LIBERTY.items():
        figures = bidir_arcs.liberty_figures(path, bidir_arcs.ITEMS)
        print(corner, {" ".join(key): round(value, 6) for key, value in figures.items()})
        assert len(figures) == 15
        assert read(path).cell(bidir_arcs.CELL).pins["pad"].get("direction") == "inout"
