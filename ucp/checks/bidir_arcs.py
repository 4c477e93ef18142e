"""Unsimulated Liberty arcs of the bidirectional cell."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import ROOT
from ..netlist import NetlistError, read_netlist
from ..sim import SimulationError, header, read_corners, run
from ..study.kitmodels import kit
from ..views.liberty import LibertyError, read

CELL = "ucp_bidir_cc"
PORTS = {"c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss"}
LIBERTY = {"typ": ROOT / "build" / "lib" / "ucp_io_typ_1p20V_3p30V_25C.lib",
           "slow": ROOT / "build" / "lib" / "ucp_io_slow_1p08V_3p00V_125C.lib"}
ITEMS = ("receive", "enable", "disable", "capacitance")
JOBS = 2
EDGES = ("rise", "fall")

# Table points in ns and pF: pad slew and p2c load, c2p_en slew and pad load
RECEIVE_POINT = (0.12, 0.024)
DISABLE_POINT = (0.02, 1.0)

# A straight ramp of full length slew / SLEW_SHARE has the index's 10 to 90 % slew
SLEW_SHARE = 0.8

# Agreement of a delay or transition, as signoff's arcs check takes it
RELATIVE = 0.05
ABSOLUTE = 2e-3

# Receive decks
LEAD = 0.2e-9
RECEIVE_HOLD = 3e-9
RECEIVE_STEP = 5e-12
SETTLED = 0.1

# Disable decks: the pad pulled to the other rail and released
PULL = 1e3
MOVED = 0.1
ENABLE_AT = 0.2e-9
ENABLE_RAMP = 0.1e-9
RELEASE_AT = 7e-9
RELEASE_HOLD = 14e-9

# A pad held at one rail by its initial condition with the driver off, then enabled towards the other
ENABLE_FROM = 2e-9
ENABLE_HOLD = 10e-9
DISABLE_STEP = 10e-12
HELD = 0.25
STILL = 0.01

# Pad capacitance. At 100 MHz the receiver behind rppd follows the pad and the clamp gates' holds do not, as in a
# 0.15 ns ramp. The characteriser counts the pad's charge until WINDOW after its ramp, and the coupled NMOS clamp
# conducts in that time after a rise, so the current held after a slower ramp is added over that window.
BIAS_POINTS = 16
FREQUENCY = 100e6
WINDOW = 2e-9
SLOW_RAMP = 1e-9
CAPACITANCE_HOLD = 4e-9
CAPACITANCE_STEP = 10e-12
CONDUCTION_FROM = 0.5e-9
CONDUCTANCE = 1e-3

# The second simulation came within 0.3 % of the characteriser at typ and slow. rise_capacitance stands 1.9 % above
# fall_capacitance at typ, so 1 % still tells the edges apart there. The hand calculation need only catch a factor
# of 2.
CAPACITANCE_TOLERANCE = 0.01
HAND_TOLERANCE = 0.25

# PSP cards of the thick-oxide devices that the hand calculation reads
CARDS = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp", "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}
EPS0 = 8.8541878e-12


class CheckError(Exception):
    pass


@dataclass
class Comparison:
    corner: str
    item: str
    figure: str
    unit: str
    liberty: float
    second: float
    tolerance: str
    agrees: bool
    hand: float = None
    notes: list = field(default_factory=list)


# Liberty figures

def table_point(table, point):
    value, how = table.at(*point)
    if how != "read":
        raise LibertyError(f"{table.where}: {table.kind} has no index point at {point[0]:g} ns and {point[1]:g} pF")
    return value


def liberty_figures(path, items):
    """{(item, figure): value} in ns or pF from one Liberty file."""
    library = read(path)
    library.cell(CELL)
    found = {}
    if "receive" in items:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            found["receive", kind] = table_point(library.table(CELL, "p2c", "pad", kind, "combinational"),
                                                 RECEIVE_POINT)
    for item, timing_type in (("enable", "three_state_enable"), ("disable", "three_state_disable")):
        if item in items:
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                found[item, kind] = table_point(library.table(CELL, "pad", "c2p_en", kind, timing_type),
                                                DISABLE_POINT)
    if "capacitance" in items:
        pad = library.cell(CELL).pins.get("pad")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            text = pad.get(name) if pad is not None else None
            if text is None:
                raise LibertyError(f"{path}: cell {CELL} has no {name} on pin pad")
            try:
                found["capacitance", name] = float(text) * library.capacitance_unit
            except ValueError:
                raise LibertyError(f"{path}: {name} of pin pad is {text!r}, not a number") from None
    return found


# Decks

def rails(corner):
    return float(corner["vdd"]), float(corner["vddio"])


def fixture(ports, corner):
    vdd, vddio = rails(corner)
    return [f"xdut {' '.join(ports)} {CELL}", f"viovdd iovdd 0 {vddio:g}", "viovss iovss 0 0",
            f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def crossing(time, values, level, rising, after, what):
    """The first crossing of level in one direction after a time, interpolated between samples."""
    start = int(np.searchsorted(time, after))
    t, v = time[start:], values[start:]
    beyond = v >= level if rising else v <= level
    hits = np.flatnonzero(~beyond[:-1] & beyond[1:])
    if hits.size == 0:
        way = "rise" if rising else "fall"
        raise SimulationError(f"{what} does not {way} through {level:.4g} V after {after * 1e9:.4g} ns")
    i = int(hits[0])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def level_at(table, signal, moment):
    return float(np.interp(moment, table["time"], table[signal]))


# Receive delay and slew with the driver off

def receive_edge(folder, head, netlist, ports, corner, edge):
    """Delay and 10 to 90 % transition of p2c after one pad ramp from the DC state."""
    vdd, vddio = rails(corner)
    slew, load = RECEIVE_POINT[0] * 1e-9, RECEIVE_POINT[1] * 1e-12
    rising = edge == "rise"
    start, end = (0.0, vddio) if rising else (vddio, 0.0)
    ramp = slew / SLEW_SHARE
    stop = LEAD + ramp + RECEIVE_HOLD
    body = "\n".join(fixture(ports, corner) + [
        "vc2p c2p 0 0", "vc2p_en c2p_en 0 0", f"vpad pad 0 {pwl([(0, start), (LEAD, start), (LEAD + ramp, end)])}",
        f"cload p2c 0 {load:g}", ".option method=gear reltol=1e-4 chgtol=1e-16",
        f".tran {RECEIVE_STEP:g} {stop:g} 0 {RECEIVE_STEP:g}"])
    table = run(folder, f"receive_{edge}", body, head, netlist, ["v(pad)", "v(p2c)"])

    # Check that p2c starts and ends at its rails
    first, last = level_at(table, "v(p2c)", LEAD), level_at(table, "v(p2c)", stop)
    if abs(first - (0.0 if rising else vdd)) > SETTLED * vdd or abs(last - (vdd if rising else 0.0)) > SETTLED * vdd:
        raise SimulationError(f"{corner['name']} receive {edge}: p2c goes from {first:.3f} V to {last:.3f} V, "
                              f"not from rail to rail, with the pad from {start:g} V to {end:g} V")

    # Time the edge
    time, where = table["time"], f"{corner['name']} receive {edge}"
    middle = crossing(time, table["v(pad)"], vddio / 2, rising, LEAD, f"{where}: pad")
    half = crossing(time, table["v(p2c)"], vdd / 2, rising, LEAD, f"{where}: p2c")
    low = crossing(time, table["v(p2c)"], 0.1 * vdd, rising, LEAD, f"{where}: p2c")
    high = crossing(time, table["v(p2c)"], 0.9 * vdd, rising, LEAD, f"{where}: p2c")
    return {f"cell_{edge}": half - middle, f"{edge}_transition": abs(high - low)}


# Disable delay into a pull resistor to the other rail

def disable_edge(folder, head, netlist, ports, corner, edge):
    """From c2p_en's middle until the released pad has moved MOVED of vddio towards the pull."""
    vdd, vddio = rails(corner)
    slew, load = DISABLE_POINT[0] * 1e-9, DISABLE_POINT[1] * 1e-12
    rising = edge == "rise"
    ramp = slew / SLEW_SHARE
    driven, pulled = (0.0, vddio) if rising else (vddio, 0.0)
    data = 0.0 if rising else vdd
    enable = pwl([(0, 0), (ENABLE_AT, 0), (ENABLE_AT + ENABLE_RAMP, vdd), (RELEASE_AT, vdd), (RELEASE_AT + ramp, 0)])
    stop = RELEASE_AT + ramp + RELEASE_HOLD
    body = "\n".join(fixture(ports, corner) + [
        f"vc2p c2p 0 {data:g}", f"vc2p_en c2p_en 0 {enable}", f"vpull pull 0 {pulled:g}", f"rpull pad pull {PULL:g}",
        f"cpad pad 0 {load:g}", ".option method=gear reltol=1e-4 chgtol=1e-16",
        f".tran {DISABLE_STEP:g} {stop:g} 0 {DISABLE_STEP:g}"])
    table = run(folder, f"disable_{edge}", body, head, netlist, ["v(c2p_en)", "v(pad)"])

    # Check that the driver holds the pad near its rail and that it has settled
    before = level_at(table, "v(pad)", RELEASE_AT)
    earlier = level_at(table, "v(pad)", RELEASE_AT - 1e-9)
    if abs(before - driven) > HELD * vddio:
        raise SimulationError(f"{corner['name']} disable {edge}: the enabled driver holds pad at {before:.3f} V "
                              f"against {PULL:g} ohm to {pulled:g} V, not near {driven:g} V")
    if abs(before - earlier) > STILL * vddio:
        raise SimulationError(f"{corner['name']} disable {edge}: pad still moves from {earlier:.3f} V to "
                              f"{before:.3f} V in the last ns before c2p_en falls")

    # Time the release, and the pad's way to the pull's rail from 10 to 90 %
    time, where = table["time"], f"{corner['name']} disable {edge}"
    middle = crossing(time, table["v(c2p_en)"], vdd / 2, False, RELEASE_AT, f"{where}: c2p_en")
    target = before + (MOVED if rising else -MOVED) * vddio
    moved = crossing(time, table["v(pad)"], target, rising, RELEASE_AT, f"{where}: pad")
    low = crossing(time, table["v(pad)"], before + 0.1 * (pulled - before), rising, RELEASE_AT, f"{where}: pad")
    high = crossing(time, table["v(pad)"], before + 0.9 * (pulled - before), rising, RELEASE_AT, f"{where}: pad")
    return {f"cell_{edge}": moved - middle, f"{edge}_transition": high - low}


# Enable delay from the other rail

def enable_edge(folder, head, netlist, ports, corner, edge):
    """From c2p_en's middle until the pad, set at the other rail while the driver is off, crosses vddio/2."""
    vdd, vddio = rails(corner)
    slew, load = DISABLE_POINT[0] * 1e-9, DISABLE_POINT[1] * 1e-12
    rising = edge == "rise"
    ramp = slew / SLEW_SHARE
    start, end = (0.0, vddio) if rising else (vddio, 0.0)
    stop = ENABLE_FROM + ramp + ENABLE_HOLD
    enable = pwl([(0, 0), (ENABLE_FROM, 0), (ENABLE_FROM + ramp, vdd)])
    body = "\n".join(fixture(ports, corner) + [
        f"vc2p c2p 0 {vdd if rising else 0:g}", f"vc2p_en c2p_en 0 {enable}", f"cpad pad 0 {load:g}",
        f".ic v(pad)={start:g}", ".option method=gear reltol=1e-4 chgtol=1e-16",
        f".tran {DISABLE_STEP:g} {stop:g} 0 {DISABLE_STEP:g}"])
    table = run(folder, f"enable_{edge}", body, head, netlist, ["v(c2p_en)", "v(pad)"])

    # Check that the pad stays at its rail until enabled and ends at the other
    before, last = level_at(table, "v(pad)", ENABLE_FROM), level_at(table, "v(pad)", stop)
    if abs(before - start) > STILL * vddio or abs(last - end) > SETTLED * vddio:
        raise SimulationError(f"{corner['name']} enable {edge}: pad goes from {before:.3f} V to {last:.3f} V, not "
                              f"from {start:g} V to {end:g} V")

    # Time the edge
    time, where = table["time"], f"{corner['name']} enable {edge}"
    middle = crossing(time, table["v(c2p_en)"], vdd / 2, True, ENABLE_FROM, f"{where}: c2p_en")
    half = crossing(time, table["v(pad)"], vddio / 2, rising, ENABLE_FROM, f"{where}: pad")
    low = crossing(time, table["v(pad)"], 0.1 * vddio, rising, ENABLE_FROM, f"{where}: pad")
    high = crossing(time, table["v(pad)"], 0.9 * vddio, rising, ENABLE_FROM, f"{where}: pad")
    return {f"cell_{edge}": half - middle, f"{edge}_transition": abs(high - low)}


# Pad capacitance with the driver off

def bias_points(corner):
    _, vddio = rails(corner)
    return [(k + 0.5) / BIAS_POINTS * vddio for k in range(BIAS_POINTS)]


def small_signal(folder, head, netlist, ports, corner, bias):
    """The pad's capacitance at one bias from the imaginary part of its admittance."""
    body = "\n".join(fixture(ports, corner) + [
        "vc2p c2p 0 0", "vc2p_en c2p_en 0 0", f"vpad pad 0 dc {bias:.6g} ac 1",
        f"cload p2c 0 {RECEIVE_POINT[1] * 1e-12:g}", f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"])
    table = run(folder, f"ac_{bias:.4f}V", body, head, netlist, ["real(i(vpad))", "imag(i(vpad))"], rows=1)

    # Refuse an operating point in which the driver conducts, since its level shifters could settle either way
    conductance = abs(float(table["real(i(vpad))"][0]))
    if conductance > CONDUCTANCE:
        raise SimulationError(f"{corner['name']} pad at {bias:.3f} V: the pad conducts {conductance * 1e3:.3g} mS "
                              f"with c2p_en low, so the driver is not off")
    return -float(table["imag(i(vpad))"][0]) / (2 * math.pi * FREQUENCY)


def conduction(folder, head, netlist, ports, corner):
    """{edge: pad current in A held after a ramp of SLOW_RAMP}, signed to add to that edge's capacitance."""
    _, vddio = rails(corner)
    rise_end = LEAD + SLOW_RAMP
    fall_start = rise_end + CAPACITANCE_HOLD
    fall_end = fall_start + SLOW_RAMP
    stop = fall_end + CAPACITANCE_HOLD
    wave = pwl([(0, 0), (LEAD, 0), (rise_end, vddio), (fall_start, vddio), (fall_end, 0)])
    body = "\n".join(fixture(ports, corner) + [
        "vc2p c2p 0 0", "vc2p_en c2p_en 0 0", f"vpad pad 0 {wave}", f"cload p2c 0 {RECEIVE_POINT[1] * 1e-12:g}",
        ".option method=gear reltol=1e-4 chgtol=1e-16", f".tran {CAPACITANCE_STEP:g} {stop:g} 0 {CAPACITANCE_STEP:g}"])
    table = run(folder, "conduction", body, head, netlist, ["v(pad)", "i(vpad)"])

    # Average the current once the displacement current has died away; the source's current is negative into the pad
    time, current = table["time"], table["i(vpad)"]
    found = {}
    for edge, end, sign in (("rise", rise_end, -1.0), ("fall", fall_end, 1.0)):
        inside = (time >= end + CONDUCTION_FROM) & (time <= end + WINDOW)
        if np.count_nonzero(inside) < 3:
            raise SimulationError(f"{corner['name']} conduction: too few samples after the pad's {edge}")
        held, moments = current[inside], time[inside]
        found[edge] = sign * float(np.sum((held[1:] + held[:-1]) * np.diff(moments)) / 2 / (moments[-1] - moments[0]))
    return found


def second_capacitance(displacement, held, vddio):
    """{figure: pF} from the swing's small-signal capacitance and the conduction over the window."""
    edges = {edge: (displacement + held[edge] * WINDOW / vddio) * 1e12 for edge in EDGES}
    return {"capacitance": sum(edges.values()) / 2, "rise_capacitance": edges["rise"],
            "fall_capacitance": edges["fall"]}


# Hand calculation

def swing_average(zero_bias, built_in, grading, swing):
    """C(V) = C0 (1 + V / vbi)^-p averaged over a reverse bias from 0 to the swing."""
    return zero_bias * built_in / ((1 - grading) * swing) * ((1 + swing / built_in) ** (1 - grading) - 1)


@dataclass
class Hand:
    wiring: float
    junction: float
    overlap: float
    left_out: list

    @property
    def total(self):
        return self.wiring + self.junction + self.overlap


def hand_capacitance(netlist, corner):
    """Wiring on pad, and the junctions and gate overlaps of the transistors with a drain on pad, in F."""
    _, vddio = rails(corner)
    cell = read_netlist(netlist, CELL)
    cards = kit(corner["name"]).cards
    wiring = sum(cell.coupling("pad").values())
    junction = overlap = 0.0
    left_out = []
    for device in cell.devices:
        if "pad" not in device.nets:
            continue
        if device.model not in CARDS or "pad" not in (device.nets[0], device.nets[2]):
            left_out.append(f"{device.name} ({device.model})")
            continue
        card = cards[CARDS[device.model]]
        side = "d" if device.nets[0] == "pad" else "s"
        lacking = [key for key in ("w", f"a{side}", f"p{side}") if key not in device.params]
        if lacking:
            raise NetlistError(f"{netlist}: {device.name} on pad has no {', '.join(lacking)}")
        fingers = device.params.get("m", 1.0)
        w = device.params["w"]

        # Sum the bottom, STI-edge and gate-edge junctions over the swing, each with its own grading
        parts = ((card["cjorbot"] * device.params[f"a{side}"], card["vbirbot"], card["pbot"]),
                 (card["cjorsti"] * device.params[f"p{side}"], card["vbirsti"], card["psti"]),
                 (card["cjorgat"] * w, card["vbirgat"], card["pgat"]))
        junction += fingers * sum(swing_average(c0, built_in, grading, vddio) for c0, built_in, grading in parts)
        overlap += fingers * EPS0 * card["epsroxo"] / card["toxovo"] * card["lov"] * w
    return Hand(wiring, junction, overlap, left_out)


# Comparisons

def agrees(liberty, second):
    return abs(liberty - second) <= max(RELATIVE * abs(second), ABSOLUTE)


def timing_rows(corner, item, liberty, second):
    """Rows of one arc; the second simulation's figures are in s."""
    rows = []
    for figure in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if figure in second:
            value, simulated = liberty[item, figure], second[figure] * 1e9
            rows.append(Comparison(corner, item, figure, "ns", value, simulated,
                                   f"{RELATIVE:.0%} or {ABSOLUTE * 1e3:g} ps", agrees(value, simulated)))
    return rows


def capacitance_rows(corner, liberty, second, hand):
    rows = []
    for figure in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = liberty["capacitance", figure]
        ok = abs(value - second[figure]) <= CAPACITANCE_TOLERANCE * second[figure]
        row = Comparison(corner, "capacitance", figure, "pF", value, second[figure],
                         f"{CAPACITANCE_TOLERANCE:.0%}", ok)
        if figure == "capacitance":
            row.hand = hand.total * 1e12
            if abs(value - row.hand) > HAND_TOLERANCE * row.hand:
                row.agrees = False
                row.notes.append(f"the hand calculation {row.hand:.4f} pF is more than {HAND_TOLERANCE:.0%} off")
        rows.append(row)
    return rows


def show(row):
    off = (row.liberty - row.second) / row.second if row.second else float("inf")
    scale = 1e3 if row.unit == "ns" else 1.0
    unit = "ps" if row.unit == "ns" else "pF"
    digits = 1 if row.unit == "ns" else 4
    text = (f"bidir_arcs: {row.corner} {row.item} {row.figure}: Liberty {row.liberty * scale:.{digits}f} {unit}, "
            f"second simulation {row.second * scale:.{digits}f} {unit}")
    if row.hand is not None:
        text += f", hand {row.hand:.4f} pF"
    text += f", off {off:+.1%} (within {row.tolerance}), {'agrees' if row.agrees else 'DISAGREES'}"
    return text + "".join(f"; {note}" for note in row.notes)


# Runs

def corner_tasks(corner, work, netlist, ports, items):
    """(name, function) of every ngspice run of one corner."""
    folder = work / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(corner, os.environ["PDK_ROOT"]))
    tasks = []
    if "receive" in items:
        tasks += [(("receive", edge), lambda edge=edge: receive_edge(folder, head, netlist, ports, corner, edge))
                  for edge in EDGES]
    if "enable" in items:
        tasks += [(("enable", edge), lambda edge=edge: enable_edge(folder, head, netlist, ports, corner, edge))
                  for edge in EDGES]
    if "disable" in items:
        tasks += [(("disable", edge), lambda edge=edge: disable_edge(folder, head, netlist, ports, corner, edge))
                  for edge in EDGES]
    if "capacitance" in items:
        tasks.append((("conduction",), lambda: conduction(folder, head, netlist, ports, corner)))
        tasks += [(("bias", bias), lambda bias=bias: small_signal(folder, head, netlist, ports, corner, bias))
                  for bias in bias_points(corner)]
    return tasks


def compare(corner, liberty, results, hand, items):
    """Rows of one corner from its Liberty figures and its runs."""
    name = corner["name"]
    rows = []
    for item in ("receive", "enable", "disable"):
        if item in items:
            second = {}
            for edge in EDGES:
                second |= results[item, edge]
            rows += timing_rows(name, item, liberty, second)
    if "capacitance" in items:
        samples = [results["bias", bias] for bias in bias_points(corner)]
        displacement = float(np.mean(samples))
        second = second_capacitance(displacement, results["conduction",], rails(corner)[1])
        print(f"bidir_arcs: {name} pad small-signal capacitance at {FREQUENCY / 1e6:g} MHz from "
              f"{min(samples) * 1e12:.4f} to {max(samples) * 1e12:.4f} pF over {BIAS_POINTS} biases, mean "
              f"{displacement * 1e12:.4f} pF; conduction after the ramp {results['conduction',]['rise'] * 1e6:.2f} uA "
              f"on the rise, {results['conduction',]['fall'] * 1e6:.2f} uA on the fall", flush=True)
        print(f"bidir_arcs: {name} hand: wiring on pad {hand.wiring * 1e15:.1f} fF, junctions "
              f"{hand.junction * 1e15:.1f} fF, gate overlaps {hand.overlap * 1e15:.1f} fF, total "
              f"{hand.total * 1e15:.1f} fF, to agree within {HAND_TOLERANCE:.0%}; it leaves out "
              f"{', '.join(f'what lies behind {device}' for device in hand.left_out) or 'no device on pad'}, the "
              "clamp gates following the pad through their plates, the overlaps' bias and the junctions' temperature",
              flush=True)
        rows += capacitance_rows(name, liberty, second, hand)
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.checks.bidir_arcs", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--typ", type=Path, default=LIBERTY["typ"])
    parser.add_argument("--slow", type=Path, default=LIBERTY["slow"])
    parser.add_argument("--corners", nargs="+", default=["typ", "slow"])
    parser.add_argument("--items", nargs="+", choices=ITEMS, default=list(ITEMS))
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "bidir_arcs")
    options = parser.parse_args(arguments)
    if not os.environ.get("PDK_ROOT"):
        print("bidir_arcs: PDK_ROOT is not set", file=sys.stderr)
        return 2
    libraries = {"typ": options.typ, "slow": options.slow}
    try:
        # Read the netlist, the corners and every Liberty file before any run
        cell = read_netlist(options.netlist, CELL)
        missing = sorted(PORTS - set(cell.ports))
        if missing:
            raise NetlistError(f"{options.netlist}: {CELL} has no port {', '.join(missing)}")
        corners = {corner["name"]: corner for corner in read_corners()}
        unknown = [name for name in options.corners if name not in corners]
        if unknown:
            raise CheckError(f"no corner {', '.join(unknown)} among {', '.join(corners)}")
        unnamed = [name for name in options.corners if name not in libraries]
        if unnamed:
            raise CheckError(f"no Liberty option for corner {', '.join(unnamed)}")
        liberty = {name: liberty_figures(libraries[name], options.items) for name in options.corners}
        hand = {name: hand_capacitance(options.netlist, corners[name])
                for name in options.corners} if "capacitance" in options.items else {}

        # Run every deck of every corner, one ngspice thread each
        print(f"bidir_arcs: {options.netlist} against {', '.join(str(libraries[name]) for name in options.corners)}, "
              f"{' '.join(options.items)} at {' '.join(options.corners)}", flush=True)
        options.work.mkdir(parents=True, exist_ok=True)
        netlist = options.netlist.resolve()
        tasks = [(name, key, function) for name in options.corners
                 for key, function in corner_tasks(corners[name], options.work.resolve(), netlist, cell.ports,
                                                   options.items)]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            found = list(pool.map(lambda task: task[2](), tasks))
        results = {name: {} for name in options.corners}
        for (name, key, _), value in zip(tasks, found):
            results[name][key] = value
    except (NetlistError, SimulationError, LibertyError, CheckError, OSError) as error:
        print(f"bidir_arcs: {error}", file=sys.stderr)
        return 2

    # Print a line a figure
    rows = []
    for name in options.corners:
        rows += compare(corners[name], liberty[name], results[name], hand.get(name), options.items)
    for row in rows:
        print(show(row), flush=True)
    failed = [row for row in rows if not row.agrees]
    if failed:
        print(f"bidir_arcs: FAIL, {len(failed)} of {len(rows)} figures disagree: "
              f"{', '.join(f'{row.corner} {row.item} {row.figure}' for row in failed)}")
        return 1
    print(f"bidir_arcs: PASS, all {len(rows)} figures agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
