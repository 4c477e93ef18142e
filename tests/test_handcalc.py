"""Clamp gate hand calculation tests."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ucp.study import handcalc

from conftest import require, require_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = CASES / "handcalc_cc.spice"
VTH_TYP = 0.729
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

NARROW = CASES / "handcalc_nd.spice"
VTH_P_TYP = 0.6645

RAIL = CASES / "handcalc_rail.spice"
RAIL_CELL = "ucp_clamp_iovdd"
VTH_RAIL = {"typ": 0.7349, "slow": 0.6935}

PULSE_MODES = {
    "ps": {"sign": 1, "grounded": ("iovss", "vss"), "floating": ("iovdd", "vdd"), "probe": "v(x1.gn)"},
    "nd": {"sign": -1, "grounded": ("iovdd", "vdd"), "floating": ("iovss", "vss"), "probe": "v(iovdd)-v(x1.gp)"},
}

DECK = """* {mode} pulse on ucp_in_cc
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 25
X1 iovdd iovss p2c pad vdd vss ucp_in_cc
Vsource source 0 PWL(0 0 10n {volts} 2u {volts})
Rsource source pad 50
{rails}
Cp2c p2c 0 10f
.control
set num_threads=1
tran 1n 2.2u uic
wrdata {output} {probe}
.endc
.end
"""


def simulate(folder, volts, mode="ps", netlist=CELL, vth=VTH_TYP):
    """Peak and hold of the mode's gate from ngspice, in V and s, both in the clamp's turn-on sense."""
    settings = PULSE_MODES[mode]
    rails = [f"V{net} {net} 0 0" for net in settings["grounded"]]
    rails += [f"C{net} {net} 0 100p" for net in settings["floating"]]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = DECK.format(mode=mode, netlist=netlist, volts=settings["sign"] * volts, rails="\n".join(rails),
                       output="gate.txt", probe=settings["probe"])
    (folder / "pulse.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pulse.cir"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    data = np.loadtxt(folder / "gate.txt")
    time, gate = data[:, 0], data[:, 1]
    above = np.nonzero(gate > vth)[0]
    hold = time[above[-1]] - time[above[0]] if len(above) else 0.0
    return gate.max(), hold


RAIL_DECK = """* {pad} pulse on {cell}
.lib cornerMOShv.lib {mos}
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.include {netlist}
.temp {temp}
X1 iovdd iovss vdd vss {cell}
Vsource source 0 PWL(0 0 10n {volts} 2u {volts})
Rsource source {pad} 50
Viovss iovss 0 0
Vvss vss 0 0
C{other} {other} 0 100p
.control
set num_threads=1
tran 1n 2.2u uic
wrdata {output} v(x1.gc) v({pad})
.endc
.end
"""
VDD_NETLIST = ROOT / "build" / "extracted" / "ucp_clamp_vdd.spice"
VDD_CELL = "ucp_clamp_vdd"


def simulate_rail(folder, volts, corner="typ", netlist=RAIL, cell=RAIL_CELL, pad="iovdd", pads=None):
    """Peak and hold of gc from ngspice for a pulse on the supply pad, in V and s; pads gets the pad's volts."""
    settings = handcalc.CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = RAIL_DECK.format(mos=settings["mos"], res=settings["res"], cap=settings["cap"], temp=settings["temp"],
                            netlist=netlist, volts=volts, output="gate.txt", cell=cell, pad=pad,
                            other="vdd" if pad == "iovdd" else "iovdd")
    (folder / "pulse.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pulse.cir"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    data = np.loadtxt(folder / "gate.txt")
    time, gate = data[:, 0], data[:, 1]
    if pads is not None:
        pads.append(data[np.argmax(gate), 3])
    above = np.nonzero(gate > VTH_RAIL[corner])[0]
    hold = time[above[-1]] - time[above[0]] if len(above) else 0.0
    return gate.max(), hold


def percent(hand, simulated):
    return 100 * (hand - simulated) / simulated


# Netlists that cannot be read

def test_missing_netlist_fails():
    with pytest.raises(handcalc.NetlistError, match="nothere.spice"):
        handcalc.read_netlist(CASES / "nothere.spice")
    print("missing netlist rejected")


def test_garbled_device_line_fails():
    with pytest.raises(handcalc.NetlistError, match="handcalc_garbled.spice:7"):
        handcalc.read_netlist(CASES / "handcalc_garbled.spice")
    print("garbled line rejected")


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("Cw0 gn pad 8.5e-14\n")
    with pytest.raises(handcalc.NetlistError, match="no .subckt"):
        handcalc.read_netlist(path)
    print("netlist without .subckt rejected")


def test_missing_gate_net_fails():
    netlist = handcalc.read_netlist(CASES / "handcalc_no_gn.spice")
    with pytest.raises(handcalc.NetlistError, match="no gate net gn"):
        handcalc.peak(netlist, "ps", 5.625, 10e-9, "typ", VTH_TYP)
    print("netlist without gn rejected")


def test_command_line_exit_codes():
    command = [sys.executable, "-m", "ucp.study.handcalc"]
    done = subprocess.run(command + [str(CASES / "handcalc_no_gn.spice"), "--mode", "ps"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr, end="")
    assert done.returncode == 2 and "hand_peak_v" not in done.stdout
    done = subprocess.run(command + [str(CELL), "--mode", "nd", "--corner", "slow", "--vth", "0.599"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    assert done.returncode == 0
    assert "hand_peak_v = " in done.stdout and "hand_hold_ns = " in done.stdout


def test_rail_command_line():
    command = [sys.executable, "-m", "ucp.study.handcalc", str(RAIL), "--mode", "rail", "--corner", "slow", "--vth",
               f"{VTH_RAIL['slow']:.4f}", "--pulse", "5.625", "--rise", "10e-9", "--cell", RAIL_CELL, "--gate", "gc"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["hand_peak_v"]) > VTH_RAIL["slow"] and float(figures["hand_hold_ns"]) > 0

    # Expect the same figures with gc taken as the rail mode's own gate
    done = subprocess.run(command[:-2], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and dict(line.split(" = ") for line in done.stdout.splitlines()) == figures


@pytest.mark.parametrize("case, options, message", [
    ("handcalc_rail_no_gc.spice", ["--cell", RAIL_CELL, "--gate", "gc"], "no gate net gc"),
    ("handcalc_rail.spice", ["--cell", RAIL_CELL, "--gate", "gx"], "no gate net gx"),
    ("handcalc_rail.spice", ["--cell", RAIL_CELL, "--gate", "iovss"], "gate net iovss is the rail"),
    ("handcalc_rail.spice", ["--gate", "gc"], "no .subckt ucp_in_cc"),
    ("nothere.spice", ["--cell", RAIL_CELL, "--gate", "gc"], "netlist not found"),
])
def test_rail_unreadable_gate_exits_2(case, options, message):
    command = [sys.executable, "-m", "ucp.study.handcalc", str(CASES / case), "--mode", "rail", "--corner", "typ",
               "--vth", f"{VTH_RAIL['typ']:.4f}", "--pulse", "5.625", "--rise", "10e-9", *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stderr, end="")
    assert done.returncode == 2 and "hand_peak_v" not in done.stdout
    assert message in done.stderr


def test_cell_picks_its_subckt(tmp_path):
    path = tmp_path / "two_cells.spice"
    path.write_text(CELL.read_text() + RAIL.read_text())
    assert handcalc.read_netlist(path).name == "ucp_in_cc"
    rail = handcalc.read_netlist(path, RAIL_CELL)
    print(f"{rail.name}: {len(rail.devices)} devices, ports {' '.join(rail.ports)}")
    assert rail.name == RAIL_CELL and rail.ports == ["iovdd", "iovss", "vdd", "vss"]
    assert "pad" not in rail.nets() and "gc" in rail.nets()
    with pytest.raises(handcalc.NetlistError, match="no .subckt ucp_in_gg"):
        handcalc.read_netlist(path, "ucp_in_gg")


# Netlist and kit reading

def test_extracted_values():
    netlist = handcalc.read_netlist(CELL)
    typ = handcalc.gate(netlist, "ps", "typ", VTH_TYP)
    print(f"Rn {typ.ohms / 1e3:.1f} kohm, load {typ.load * 1e15:.1f} fF, plate {typ.coupling['pad'] * 1e15:.1f} fF")
    assert typ.ohms == pytest.approx(1.1066e6, rel=2e-3)
    assert typ.load == pytest.approx(296.2e-15, rel=2e-3)
    assert typ.coupling["pad"] == pytest.approx(85e-15)
    nd = handcalc.gate(netlist, "nd", "typ", 0.664)
    assert nd.coupling["pad"] == pytest.approx(130e-15)
    assert nd.ohms == pytest.approx(1.1063e6, rel=2e-3)

    # Check the rhigh corners against the kit's sheet and temperature terms
    rlow = handcalc.gate(netlist, "ps", "rlow", 0.689)
    slow = handcalc.gate(netlist, "ps", "slow", 0.689)
    print(f"Rn slow {slow.ohms / 1e3:.1f} kohm, low-resistance hot {rlow.ohms / 1e3:.1f} kohm")
    assert rlow.ohms / typ.ohms == pytest.approx(0.593, rel=0.01)
    assert slow.ohms / typ.ohms == pytest.approx(0.988, rel=0.01)


def test_rail_extracted_values():
    netlist = handcalc.read_netlist(RAIL, RAIL_CELL)
    node = handcalc.gate(netlist, "rail", "typ", VTH_RAIL["typ"])
    typ = handcalc.kit("typ")
    chain = [d for d in netlist.devices if d.model == "rhigh"]
    loads = [d for d in netlist.devices if d.model == "cap_cmim"]
    print(f"gc hold resistor {node.ohms / 1e3:.1f} kohm, load {node.load * 1e15:.1f} fF, plate {node.coupling['iovdd'] * 1e15:.1f} fF")
    assert node.pad == "iovdd" and node.net == "gc"
    assert node.ohms == pytest.approx(sum(handcalc.rhigh_ohms(typ, d) for d in chain), rel=1e-3)
    assert node.load == pytest.approx(sum(handcalc.cmim_farads(typ, d) for d in loads))
    assert node.coupling["iovdd"] == pytest.approx(200e-15)
    assert "iovss" not in node.coupling and node.rail is None

    # Check that the clamp's overlap on iovdd counts with the plate, that on iovss with the load
    assert node.clamp.overlap_pad == pytest.approx(node.clamp.overlap_rail)
    assert node.clamp.overlap_pad > 0


def test_rhigh_body_capacitance():
    netlist = handcalc.read_netlist(NARROW)
    typ = handcalc.kit("typ")
    segment = next(d for d in netlist.devices if d.model == "rhigh" and d.nets[0] == "gp")
    ends = handcalc.rhigh_end_farads(typ, segment)
    print(f"rhigh 0.5 x 104 um: {ends * 1e15:.3f} fF at each end to its bulk")

    # Check against the card's ca and cp over half the body and head
    area = 0.5 * (104 - 0.04 + 0.86) * 0.5
    perimeter = 104 - 0.04 + 0.86 + 0.5
    assert ends == pytest.approx(90e-18 * area + 25e-18 * perimeter, rel=1e-3)


def test_line_shares_body_with_gate():
    netlist = handcalc.read_netlist(NARROW)
    nd = handcalc.gate(netlist, "nd", "typ", VTH_P_TYP)
    typ = handcalc.kit("typ")
    chain = [d for d in netlist.devices
             if d.model == "rhigh" and any(n == "gp" or n.startswith("rp") for n in d.nets[:2])]
    body = sum(2 * handcalc.rhigh_end_farads(typ, d) for d in chain)
    print(f"gp line: {body * 1e15:.1f} fF of body to iovss, {nd.line.coupling['iovss'] * 1e15:.1f} fF of it "
          f"couples, tau {nd.line.tau['iovss'] * 1e9:.1f} ns")

    # Expect about half a uniform line's body to reach the gate, and less than its RC
    assert 0.4 * body < nd.line.coupling["iovss"] < 0.6 * body
    assert 0 < nd.line.tau["iovss"] < nd.ohms * body / 8
    assert nd.coupling["iovss"] == pytest.approx(nd.line.coupling["iovss"] + 19.9e-15, rel=0.02)


def test_plate_swap_moves_peak():
    netlist = handcalc.read_netlist(CELL)
    base = handcalc.peak(netlist, "ps", 5.625, 10e-9, "typ", VTH_TYP)
    swapped = handcalc.read_netlist(CELL)
    swapped.wiring[("gn", "pad")], swapped.wiring[("gp", "pad")] = 130e-15, 85e-15
    moved = handcalc.peak(swapped, "ps", 5.625, 10e-9, "typ", VTH_TYP)
    print(f"gn peak {base:.3f} V, with the plates swapped {moved:.3f} V")
    assert moved > base * 1.15


def moved_plate(net, scale=1.0):
    """The rail test netlist with its gc to iovdd plate scaled, or moved onto net."""
    netlist = handcalc.read_netlist(RAIL, RAIL_CELL)
    plate = netlist.wiring.pop(("gc", "iovdd"))
    pair = tuple(sorted(("gc", net)))
    netlist.wiring[pair] = netlist.wiring.get(pair, 0.0) + plate * scale
    return netlist


PLATE_ROW = "goal:hand_plate_halved_rail"


@pytest.mark.parametrize("net, scale", [("iovss", 1.0), ("vdd", 1.0), ("iovdd", 2.0), ("iovdd", 0.5)])
def test_rail_plate_change_moves_peak(net, scale):
    base = handcalc.peak(RAIL, "rail", 5.625, 10e-9, "typ", VTH_RAIL["typ"])
    moved = handcalc.peak(moved_plate(net, scale), "rail", 5.625, 10e-9, "typ", VTH_RAIL["typ"])
    print(f"gc peak {base:.3f} V, plate x{scale} on {net}: {moved:.3f} V, {abs(moved - base) / base * 100:.1f} %")
    if (net, scale) != ("iovdd", 0.5):
        assert abs(moved - base) > 0.25 * base
        return

    # The halved plate has moved the peak by less than a quarter since the clamp's own current drops the pad
    if abs(moved - base) > 0.25 * base:
        assert not listed(PLATE_ROW), f"the halved plate moves the peak by a quarter; remove {PLATE_ROW}"
    else:
        print(f"listed miss {PLATE_ROW}")
        assert listed(PLATE_ROW), f"the halved plate moves the peak by less than a quarter and signoff/pending has no {PLATE_ROW} row"


# Worst picks

@pytest.mark.parametrize("values, expected", [
    ({"low": 0.08, "high": 0.12}, ("low", 0.08)),
    ({"low": 0.12, "high": 0.08}, ("high", 0.08)),
])
def test_worst_end_of_spread(values, expected):
    assert handcalc.worst(values) == expected
    print(f"worst of {values}: {expected}")


@pytest.mark.parametrize("mode, netlist", [("ps", CELL), ("rail", RAIL)])
@pytest.mark.parametrize("worse", ["low", "high"])
def test_report_takes_either_plate_end(monkeypatch, worse, mode, netlist):
    # Give one end of the spread the smaller overdrive and the other the smaller margin
    scales = {"low": 1 - handcalc.PLATE_SPREAD, "high": 1 + handcalc.PLATE_SPREAD}
    better = "high" if worse == "low" else "low"
    figures = {scales[worse]: 0.05, scales[better]: 0.15}

    def peak(netlist, mode, pulse_volts, rise_s, corner, vth, plate_scale=1.0, net=None):
        return vth + figures[plate_scale]

    def response(gate_, pulse_volts, rise_s, vth, **options):
        return handcalc.Response(vth - figures[gate_.scale], 0.0, 0.0, 0.0, 0.0)

    real_gate = handcalc.gate

    def gate(netlist, mode, corner, vth, plate_scale=1.0, net=None):
        node = real_gate(netlist, mode, corner, vth, plate_scale, net)
        node.scale = plate_scale
        return node

    monkeypatch.setattr(handcalc, "peak", peak)
    monkeypatch.setattr(handcalc, "response", response)
    monkeypatch.setattr(handcalc, "gate", gate)
    monkeypatch.setattr(handcalc, "hold", lambda *arguments, **options: 1e-7)
    lines = handcalc.report(handcalc.read_netlist(netlist), mode)
    print(f"{mode}, {worse} end worse: {lines}")
    for corner in ("typ", "slow"):
        assert lines[f"overdrive_{corner}_v"] == pytest.approx(0.05)
        assert lines[f"margin_{corner}_v"] == pytest.approx(0.05)


def test_report_takes_worse_plate_end():
    netlist = handcalc.read_netlist(CELL)
    lines = handcalc.report(netlist, "ps")
    for name, value in lines.items():
        print(f"{name} = {value:.4f}")
    low = handcalc.peak(netlist, "ps", 5.625, 10e-9, "typ", VTH_TYP, 1 - handcalc.PLATE_SPREAD)
    stepped = handcalc.gate(netlist, "ps", "typ", VTH_TYP, 1 + handcalc.PLATE_SPREAD)
    high = handcalc.response(stepped, 3.3, 0.1e-9, VTH_TYP, rail_farad=0.0).peak
    assert lines["overdrive_typ_v"] == pytest.approx(low - VTH_TYP)
    assert lines["margin_typ_v"] == pytest.approx(VTH_TYP - high)
    assert 0 < lines["hold_rlow_ns"] < handcalc.hold(netlist, "ps", 5.625, 10e-9, "slow", 0.689) * 1e9


def test_rail_report_takes_worse_plate_end():
    netlist = handcalc.read_netlist(RAIL, RAIL_CELL)
    vth = handcalc.THRESHOLDS[("rail", "typ")]
    lines = handcalc.report(netlist, "rail")
    for name, value in lines.items():
        print(f"{name} = {value:.4f}")
    low = handcalc.peak(netlist, "rail", 5.625, 10e-9, "typ", vth, 1 - handcalc.PLATE_SPREAD)
    ramped = handcalc.gate(netlist, "rail", "typ", vth, 1 + handcalc.PLATE_SPREAD)
    high = handcalc.response(ramped, 3.3, 1e-6, vth, source_ohm=0.0, rail_farad=0.0).peak
    assert lines["overdrive_typ_v"] == pytest.approx(low - vth)
    assert lines["margin_typ_v"] == pytest.approx(vth - high)
    slow = handcalc.hold(netlist, "rail", 5.625, 10e-9, "slow", handcalc.THRESHOLDS[("rail", "slow")])
    assert 0 < lines["hold_rlow_ns"] < slow * 1e9


# Limits

@pytest.mark.parametrize("mode, netlist, vth", [("ps", CELL, VTH_TYP), ("nd", NARROW, VTH_P_TYP),
                                                 ("rail", RAIL, VTH_RAIL["typ"])])
def test_hold_just_past_threshold(mode, netlist, vth):
    node = handcalc.gate(handcalc.read_netlist(netlist), mode, "typ", vth)

    # Find the pulse whose peak sits on the threshold from the near-linear peak
    low, high = 4.0, 5.0
    peaks = [handcalc.response(node, volts, 10e-9, vth).peak for volts in (low, high)]
    crossing = low + (vth - peaks[0]) * (high - low) / (peaks[1] - peaks[0])
    for _ in range(3):
        result = handcalc.response(node, crossing, 10e-9, vth)
        crossing -= (result.peak - vth) * (high - low) / (peaks[1] - peaks[0])

    # Step a few millivolts of peak either side
    step = 0.003 * (high - low) / (peaks[1] - peaks[0])
    below = handcalc.response(node, crossing - step, 10e-9, vth)
    above = handcalc.response(node, crossing + step, 10e-9, vth)
    print(f"{mode}: peak {below.peak:.4f} V holds {below.hold * 1e9:.1f} ns, "
          f"peak {above.peak:.4f} V holds {above.hold * 1e9:.1f} ns, threshold {vth} V")
    assert below.peak < vth and below.hold == 0
    assert above.peak > vth and 0 < above.hold < 150e-9


# Against a second simulation

def test_below_threshold_against_ngspice(tmp_path):
    require_ngspice()
    simulated, _ = simulate(tmp_path / "below", 2.0)
    hand = handcalc.peak(CELL, "ps", 2.0, 10e-9, "typ", VTH_TYP)
    print(f"2 V: peak hand {hand:.4f} V, ngspice {simulated:.4f} V, {percent(hand, simulated):+.2f} %")
    assert hand < VTH_TYP and simulated < VTH_TYP
    assert abs(percent(hand, simulated)) <= 10
    assert handcalc.hold(CELL, "ps", 2.0, 10e-9, "typ", VTH_TYP) == 0


def test_above_threshold_against_ngspice(tmp_path):
    require_ngspice()
    simulated_peak, simulated_hold = simulate(tmp_path / "above", 5.625)
    netlist = handcalc.read_netlist(CELL)
    result = handcalc.response(handcalc.gate(netlist, "ps", "typ", VTH_TYP), 5.625, 10e-9, VTH_TYP)
    print(f"5.625 V: peak hand {result.peak:.4f} V, ngspice {simulated_peak:.4f} V, "
          f"{percent(result.peak, simulated_peak):+.2f} %")
    print(f"5.625 V: hold hand {result.hold * 1e9:.1f} ns, ngspice {simulated_hold * 1e9:.1f} ns, "
          f"{percent(result.hold, simulated_hold):+.2f} %")
    assert abs(percent(result.peak, simulated_peak)) <= 10
    assert abs(percent(result.hold, simulated_hold)) <= 10


def test_nd_against_ngspice(tmp_path):
    require_ngspice()
    simulated_peak, simulated_hold = simulate(tmp_path / "nd", 5.625, "nd", NARROW, VTH_P_TYP)
    node = handcalc.gate(handcalc.read_netlist(NARROW), "nd", "typ", VTH_P_TYP)
    result = handcalc.response(node, 5.625, 10e-9, VTH_P_TYP)
    print(f"nd 5.625 V: peak hand {result.peak:.4f} V, ngspice {simulated_peak:.4f} V, "
          f"{percent(result.peak, simulated_peak):+.2f} %")
    print(f"nd 5.625 V: hold hand {result.hold * 1e9:.1f} ns, ngspice {simulated_hold * 1e9:.1f} ns, "
          f"{percent(result.hold, simulated_hold):+.2f} %")
    assert abs(percent(result.peak, simulated_peak)) <= 10
    assert abs(percent(result.hold, simulated_hold)) <= 10


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_rail_below_threshold_against_ngspice(tmp_path, corner):
    require_ngspice()
    vth = VTH_RAIL[corner]
    simulated, _ = simulate_rail(tmp_path / "below", 2.0, corner)
    result = handcalc.response(handcalc.gate(handcalc.read_netlist(RAIL, RAIL_CELL), "rail", corner, vth), 2.0, 10e-9, vth)
    print(f"rail {corner} 2 V: peak hand {result.peak:.4f} V, ngspice {simulated:.4f} V, "
          f"{percent(result.peak, simulated):+.2f} %")
    assert result.peak < vth and simulated < vth
    assert abs(percent(result.peak, simulated)) <= 10
    assert result.hold == 0


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_rail_above_threshold_against_ngspice(tmp_path, corner):
    require_ngspice()
    vth = VTH_RAIL[corner]
    simulated_peak, simulated_hold = simulate_rail(tmp_path / "above", 5.625, corner)
    result = handcalc.response(handcalc.gate(handcalc.read_netlist(RAIL, RAIL_CELL), "rail", corner, vth),
                               5.625, 10e-9, vth)
    print(f"rail {corner} 5.625 V: peak hand {result.peak:.4f} V, ngspice {simulated_peak:.4f} V, "
          f"{percent(result.peak, simulated_peak):+.2f} %")
    print(f"rail {corner} 5.625 V: hold hand {result.hold * 1e9:.1f} ns, ngspice {simulated_hold * 1e9:.1f} ns, "
          f"{percent(result.hold, simulated_hold):+.2f} %")
    assert abs(percent(result.peak, simulated_peak)) <= 10
    assert abs(percent(result.hold, simulated_hold)) <= 10

    # Check that a doubled, halved or misplaced plate falls outside the same tolerance
    for net, scale in (("iovdd", 2.0), ("iovdd", 0.5), ("iovss", 1.0), ("vdd", 1.0)):
        wrong = handcalc.peak(moved_plate(net, scale), "rail", 5.625, 10e-9, corner, vth)
        print(f"rail {corner}: plate x{scale} on {net} would give {percent(wrong, simulated_peak):+.1f} %")
        assert abs(percent(wrong, simulated_peak)) > 10


# The vdd clamp, whose own current drops its pad by most of a volt through the source

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_vdd_pulse_against_ngspice(tmp_path, corner):
    require_ngspice()
    require(VDD_NETLIST.is_file(), f"{VDD_NETLIST} is missing; run make extracted")
    vth, pads = VTH_RAIL[corner], []
    peak, hold = simulate_rail(tmp_path, 5.625, corner, VDD_NETLIST, VDD_CELL, "vdd", pads)
    node = handcalc.gate(handcalc.read_netlist(VDD_NETLIST, VDD_CELL), "vdd", corner, vth)
    result = handcalc.response(node, 5.625, 10e-9, vth)
    print(f"vdd {corner} 5.625 V: peak hand {result.peak:.4f} V, ngspice {peak:.4f} V with the pad at {pads[0]:.3f} V, "
          f"{percent(result.peak, peak):+.2f} %; hold hand {result.hold * 1e9:.1f} ns, ngspice {hold * 1e9:.1f} ns, "
          f"{percent(result.hold, hold):+.2f} %")
    assert 5.625 - pads[0] > 0.5
    assert abs(percent(result.peak, peak)) <= 10
    assert abs(percent(result.hold, hold)) <= 10

    # Check that the pad held at the source, as before the clamp's current was counted, falls outside
    held = handcalc.response(node, 5.625, 10e-9, vth, source_ohm=0.0)
    print(f"vdd {corner}: the pad held at the source would give {percent(held.peak, peak):+.1f} %")
    assert percent(held.peak, peak) > 5


IV_DECK = """* hv NMOS clamp of ucp_clamp_vdd at one bias
.lib cornerMOShv.lib mos_tt
.include {netlist}
.temp 25
X1 d g 0 0 sg13_hv_nmos w=20u l=0.6u m=24
Vd d 0 {drain}
Vg g 0 {gate}
.control
set num_threads=1
op
print -i(Vd)
.endc
.end
"""


@pytest.mark.parametrize("gate_volts", [0.8, 1.2])
def test_clamp_current_against_ngspice(tmp_path, gate_volts):
    require_ngspice()
    require(VDD_NETLIST.is_file(), f"{VDD_NETLIST} is missing; run make extracted")
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    (tmp_path / "iv.cir").write_text(IV_DECK.format(netlist=VDD_NETLIST, drain=4.7, gate=gate_volts))
    done = subprocess.run(["ngspice", "-b", "iv.cir"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    simulated = float(next(line.split("=")[1] for line in done.stdout.splitlines() if "-i(vd)" in line.lower()))
    node = handcalc.gate(handcalc.read_netlist(VDD_NETLIST, VDD_CELL), "vdd", "typ", VTH_RAIL["typ"])
    hand = handcalc.clamp_amps(node.clamp, gate_volts, 4.7, VTH_RAIL["typ"])
    print(f"clamp at {gate_volts} V gate, 4.7 V drain: hand {hand * 1e3:.2f} mA, ngspice {simulated * 1e3:.2f} mA, "
          f"{percent(hand, simulated):+.1f} %")
    assert abs(percent(hand, simulated)) <= 30

    # Check that swapping drain and gate, or a factor of 2, falls outside
    assert abs(percent(handcalc.clamp_amps(node.clamp, 4.7, gate_volts, VTH_RAIL["typ"]), simulated)) > 30
    assert abs(percent(2 * hand, simulated)) > 30 and abs(percent(hand / 2, simulated)) > 30


def test_vdd_margin_ramps_to_vdd():
    require(VDD_NETLIST.is_file(), f"{VDD_NETLIST} is missing; run make extracted")
    netlist = handcalc.read_netlist(VDD_NETLIST, VDD_CELL)
    vth = handcalc.THRESHOLDS[("vdd", "typ")]
    lines = handcalc.report(netlist, "vdd")
    ramped = handcalc.gate(netlist, "vdd", "typ", vth, 1 + handcalc.PLATE_SPREAD)
    to_vdd = handcalc.response(ramped, 1.2, 1e-6, vth, source_ohm=0.0, rail_farad=0.0).peak
    to_vddio = handcalc.response(ramped, 3.3, 1e-6, vth, source_ohm=0.0, rail_farad=0.0).peak
    print(f"vdd margin {lines['margin_typ_v']:.4f} V; ramp to 1.2 V peaks at {to_vdd:.4f} V, to 3.3 V at {to_vddio:.4f} V")
    assert lines["margin_typ_v"] == pytest.approx(vth - to_vdd)
    assert to_vddio > to_vdd + 0.1


def test_vdd_mode_needs_a_clamp_on_vdd():
    with pytest.raises(handcalc.NetlistError, match="reaches the pad vdd"):
        handcalc.gate(handcalc.read_netlist(RAIL, RAIL_CELL), "vdd", "typ", VTH_RAIL["typ"])
    print("a clamp on iovdd rejected in vdd mode")


RAMP_DECK = """* iovdd power-up ramp on ucp_clamp_iovdd
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 25
X1 iovdd iovss vdd vss ucp_clamp_iovdd
Vramp iovdd 0 PWL(0 0 1u 3.3 3u 3.3)
Viovss iovss 0 0
Vvss vss 0 0
Cvdd vdd 0 100p
.control
set num_threads=1
tran 1n 3u uic
wrdata gate.txt v(x1.gc)
.endc
.end
"""


def test_rail_ramp_against_ngspice(tmp_path):
    require_ngspice()
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    (tmp_path / "ramp.cir").write_text(RAMP_DECK.format(netlist=RAIL))
    done = subprocess.run(["ngspice", "-b", "ramp.cir"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    simulated = np.loadtxt(tmp_path / "gate.txt")[:, 1].max()
    node = handcalc.gate(handcalc.read_netlist(RAIL, RAIL_CELL), "rail", "typ", VTH_RAIL["typ"])
    hand = handcalc.response(node, 3.3, 1e-6, VTH_RAIL["typ"], rail_farad=0.0).peak
    print(f"rail 1 us ramp to 3.3 V: peak hand {hand:.4f} V, ngspice {simulated:.4f} V, {percent(hand, simulated):+.2f} %")
    assert abs(percent(hand, simulated)) <= 10


# Near threshold, against a second ngspice run of the extracted netlist

EXTRACTED = ROOT / "build" / "extracted" / "ucp_in_cc.spice"
NEAR = 0.02
HOLD_TOLERANCE = 10
NEAR_ROW = "goal:hand_hold_near_threshold"


def listed(row):
    """Whether signoff/pending holds a row of this name."""
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return any(line.split()[0] == row for line in lines if line.strip() and not line.lstrip().startswith("#"))


def pulse_near_threshold(folder, netlist, target=NEAR / 2):
    """(pulse volts, peak, hold) of the PS pulse whose simulated NMOS peak lies within NEAR above threshold."""
    points = [(volts, *simulate(folder / f"{volts:.4f}", volts, netlist=netlist)) for volts in (4.5, 5.0)]
    for _ in range(4):
        (low, low_peak, _), (high, high_peak, high_hold) = points[-2], points[-1]
        if 0 < high_peak - VTH_TYP <= NEAR:
            return high, high_peak, high_hold
        volts = high + (VTH_TYP + target - high_peak) * (high - low) / (high_peak - low_peak)
        points.append((volts, *simulate(folder / f"{volts:.4f}", volts, netlist=netlist)))
    pytest.fail(f"no pulse put the simulated peak within {NEAR} V above {VTH_TYP} V: {points}")


def test_hold_near_threshold_against_ngspice(tmp_path):
    require_ngspice()
    require(EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make extracted")
    volts, peak, hold = pulse_near_threshold(tmp_path, EXTRACTED)
    node = handcalc.gate(handcalc.read_netlist(EXTRACTED), "ps", "typ", VTH_TYP)
    hand = handcalc.response(node, volts, 10e-9, VTH_TYP)
    print(f"{volts:.3f} V PS pulse: ngspice peak {peak:.4f} V ({peak - VTH_TYP:+.4f} V), hold {hold * 1e9:.1f} ns; "
          f"hand peak {hand.peak:.4f} V ({hand.peak - VTH_TYP:+.4f} V), hold {hand.hold * 1e9:.1f} ns")
    assert 0 < peak - VTH_TYP <= NEAR and hold > 0
    if abs(percent(hand.hold, hold)) > HOLD_TOLERANCE:
        print(f"listed miss {NEAR_ROW}: the hand hold is {percent(hand.hold, hold):+.0f} % off")
        assert listed(NEAR_ROW), f"the hand hold misses near threshold and signoff/pending has no {NEAR_ROW} row"
    else:
        assert not listed(NEAR_ROW), f"the hand hold is within {HOLD_TOLERANCE} %; remove {NEAR_ROW} from signoff/pending"


def crossing(points, level):
    """The overdrive at which the error of the hand hold, falling with overdrive, last passes level."""
    points = sorted(points)
    for i, ((od0, error0), (od1, error1)) in enumerate(zip(points, points[1:])):
        if error0 > level >= error1 and all(error <= level for _, error in points[i + 1:]):
            return od0 + (error0 - level) * (od1 - od0) / (error0 - error1)
    pytest.fail(f"the hand hold error never settles below {level} %: {points}")


def test_crossing_picks_the_last_fall():
    points = [(0.01, 100.0), (0.03, 40.0), (0.05, 8.0), (0.07, 12.0), (0.09, 6.0)]
    assert crossing(points, 10) == pytest.approx(0.07 + 2 / 6 * 0.02)
    assert crossing([(0.09, 6.0), (0.05, 20.0), (0.01, 100.0)], 10) == pytest.approx(0.05 + 10 / 14 * 0.04)
    assert crossing([(0.01, 100.0), (0.05, 20.0), (0.09, 6.0)], 10) == pytest.approx(0.05 + 10 / 14 * 0.04)
    with pytest.raises(pytest.fail.Exception):
        crossing([(0.01, 100.0), (0.05, 50.0)], 10)


def test_datasheet_states_the_hand_hold_floor(tmp_path):
    from ucp.docs.page import HAND_HOLD_FLOOR

    require_ngspice()
    require(EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make extracted")
    node = handcalc.gate(handcalc.read_netlist(EXTRACTED), "ps", "typ", VTH_TYP)
    pulses = np.arange(4.5, 5.65, 0.1)
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = list(pool.map(lambda volts: simulate(tmp_path / f"{volts:.2f}", volts, netlist=EXTRACTED), pulses))
    errors, zero = [], []
    for volts, (peak, hold) in zip(pulses, runs):
        hand = handcalc.response(node, volts, 10e-9, VTH_TYP)
        if hold <= 0:
            continue
        print(f"{volts:.2f} V: ngspice {peak - VTH_TYP:+.4f} V, {hold * 1e9:.1f} ns; hand {hand.hold * 1e9:.1f} ns")
        errors.append((peak - VTH_TYP, abs(percent(hand.hold, hold))))
        if hand.hold == 0:
            zero.append(peak - VTH_TYP)
    short = crossing(errors, HOLD_TOLERANCE)
    print(f"hand hold more than {HOLD_TOLERANCE} % off below {short:.3f} V, 0 up to {max(zero, default=0):.3f} V; "
          f"the datasheet states {HAND_HOLD_FLOOR}")
    assert short == pytest.approx(HAND_HOLD_FLOOR["short"], abs=0.01)
    assert zero and HAND_HOLD_FLOOR["zero"] >= max(zero) > HAND_HOLD_FLOOR["zero"] - 0.02


# Corners from the locked limits file

def test_corners_are_the_locked_ones():
    expected = {"typ": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 25.0, "vdd": 1.2, "vddio": 3.3},
                "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 125.0, "vdd": 1.08, "vddio": 3.0},
                "rlow": {"mos": "mos_tt", "res": "res_bcs", "cap": "cap_typ", "temp": 125.0, "vdd": 1.2, "vddio": 3.3}}
    print(handcalc.CORNERS)
    assert handcalc.CORNERS == expected


def test_corner_table_follows_the_file(tmp_path):
    from ucp.sim import read_corners
    from ucp.study.kitmodels import corner_table

    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nres = "typ"\ncap = "typ"\n'
                    'params = {vddio = 3.3}\n\n[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 1.32\ntemp = 150\n'
                    'res = "bcs"\ncap = "bcs"\nparams = {vddio = 3.6}\n')
    table = corner_table(read_corners(path))
    print(table)
    assert table["hot"] == {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 150.0, "vdd": 1.32, "vddio": 3.6}
    assert table["rlow"]["temp"] == 150.0 and table["rlow"]["mos"] == "mos_tt"

    # A file without a typ corner leaves no table to hold the rhigh extreme
    with pytest.raises(ValueError, match="no typ corner"):
        corner_table([corner for corner in read_corners(path) if corner["name"] != "typ"])
