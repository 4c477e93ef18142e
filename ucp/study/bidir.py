"""Output driver and vdd detector of ucp_bidir_cc on its schematic."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..kit import ROOT
from ..sim import (CLAMPS, SimulationError, clamp_device, clamp_gate, clamp_thresholds, header, netlist_of, probe,
                   read_corners, run, transistors, with_sense)
from .schematic import SchematicError, convert, read_schematic
from .sizing import heading, list_table, paragraph
from .sweep import CHOSEN, LOWER, with_plates

CELL = "ucp_bidir_cc"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
INSTANCE = f"xdut c2p c2p_en iovdd iovss p2c pad vdd vss {CELL}"
SUPPLIES = ["vio iovdd 0 {vddio}", "vgnd iovss 0 0", "vcoregnd vss 0 0"]
DRIVE_DROP = 0.4
RAMP, SETTLED = 1e-6, 11e-6
TOGGLE_AT, TOGGLE_HELD, TOGGLE_EDGE = 100e-9, 1e-6, 0.1e-9
# Largest step of the toggle run: the coupled peaks move by under 2 mV against a run stepped ten times finer,
# which took thirty times as long on the extracted cell
TOGGLE_STEP = 0.2e-9
DRIVER_GATES = {"n": "ng", "p": "pg"}

# Power-up with the core holding c2p and c2p_en at 0 V through 100 ohm: iovdd ramps over RAMP with vdd at 0, then
# vdd ramps from VDD_AT over VDD_RAMP, and the runs end POWERUP_SETTLE after it
VDD_AT, VDD_RAMP, POWERUP_SETTLE = 20e-6, 100e-6, 5e-6
POWERUP_END = VDD_AT + VDD_RAMP + POWERUP_SETTLE
CORE_HOLD = 100
# The output transistors return their current to their rails through 0 V sources, read with gear integration,
# under which a source's current does not swing from step to step as it does under the trapezoidal rule
POWERUP_STEP = 20e-9
SENSES = {"n": ("outsense_n", "iovss"), "p": ("outsense_p", "iovdd")}
SENSED = [f"i(v.xdut.v{sense})" for sense, _ in SENSES.values()]
# (figure, pad held at, start, end): the iovdd ramp with the pad at 0, then the vdd ramp with the pad at 0 and at
# vddio; a pad at vddio before iovdd is up would feed iovdd through the PMOS's drain, so that run's pad follows iovdd
POWERUP_WINDOWS = [("iovdd", "0", 0.0, VDD_AT), ("vdd_low", "0", VDD_AT, POWERUP_END),
                   ("vdd_high", "vddio", VDD_AT, POWERUP_END)]


def decks():
    """Every deck: (name, body, signals, rows)."""
    steady = [INSTANCE, *SUPPLIES, "vcore vdd 0 {vdd}", "cp p2c 0 10f"]
    found = [
        ("low", steady + ["ven c2p_en 0 {vdd}", "vc c2p 0 0", f"vpad pad 0 {DRIVE_DROP}", ".op"], ["i(vpad)"], 1),
        ("high", steady + ["ven c2p_en 0 {vdd}", "vc c2p 0 {vdd}", f"vpad pad 0 {{vddio-{DRIVE_DROP}}}", ".op"],
         ["i(vpad)"], 1)]
    for name, pad in (("0", "0"), ("vddio", "{vddio}")):
        found.append((f"off_{name}", steady + ["ven c2p_en 0 0", "vc c2p 0 {vdd}", f"vpad pad 0 {pad}", ".op"],
                      ["i(vpad)", "v(p2c)", "i(vio)"], 1))
        found.append((f"powerup_{name}", [INSTANCE, f"vio iovdd 0 pwl(0 0 {RAMP} {{vddio}} {2 * SETTLED} {{vddio}})",
                                          "vgnd iovss 0 0", "vcoregnd vss 0 0", "vcore vdd 0 0", "ven c2p_en 0 0",
                                          "vc c2p 0 0", f"vpad pad 0 {pad}", "cp p2c 0 10f", f".tran 10n {SETTLED}"],
                      ["i(vpad)", "v(xdut.ng)", "v(xdut.pg)"], 2))
    fall = TOGGLE_AT + TOGGLE_HELD
    found.append(("toggle", steady + ["ven c2p_en 0 {vdd}",
                                      f"vc c2p 0 pwl(0 0 {TOGGLE_AT} 0 {TOGGLE_AT + TOGGLE_EDGE} {{vdd}} {fall} {{vdd}} "
                                      f"{fall + TOGGLE_EDGE} 0)", f".tran 0.05n {2 * fall} 0 {TOGGLE_STEP}"],
                  ["v(pad)", "v(xdut.gn)", "v(xdut.gp)", "v(iovdd)"], 2))
    return found


def powerup_decks():
    """The two power-up runs: (pad, body), the pad held at 0 and following iovdd up to vddio."""
    found = []
    for pad, source in (("0", "vpad pad 0 0"), ("vddio", f"vpad pad 0 pwl(0 0 {RAMP} {{vddio}})")):
        found.append((pad, [INSTANCE, f"vio iovdd 0 pwl(0 0 {RAMP} {{vddio}})", "vgnd iovss 0 0", "vcoregnd vss 0 0",
                            f"vcore vdd 0 pwl(0 0 {VDD_AT} 0 {VDD_AT + VDD_RAMP} {{vdd}})",
                            f"ren c2p_en 0 {CORE_HOLD}", f"rc c2p 0 {CORE_HOLD}", source, "cp p2c 0 10f",
                            f".tran 2n {POWERUP_END} 0 {POWERUP_STEP}", ".option method=gear"]))
    return found


def sensed_outputs(netlist, target):
    """A copy of the netlist whose output transistors return their current through a 0 V source each.

    The output transistors are those on the pad whose gate is not the coupled clamp's. Where none is
    apart from the clamp (a fault that joins the two gates), every transistor of that polarity on the
    pad is taken, the clamp's too, which can only add to the charge read.
    """
    # The first source goes into a copy beside the target, the last into the target itself
    source, copies = netlist, [target.with_name(f"{target.stem}_{polarity}.spice") for polarity in SENSES][:-1]
    for (polarity, (sense, rail)), copy in zip(SENSES.items(), copies + [target]):
        model = CLAMPS[polarity]
        gates = {device.nets[1] for device in transistors(netlist, model, "pad")} - {clamp_gate(netlist, model)} or None
        source = with_sense(source, CELL, copy, gates, model, rail, drain="pad", sense=sense)
    return target


def powerup_figures(tables):
    """{figure: value} of the power-up runs, {pad: table}: charge (pC) and peak current (mA) through the output
    transistors in each window, and the largest of each."""
    figures = {}
    for name, pad, start, end in POWERUP_WINDOWS:
        table = tables.get(pad)
        if table is None or any(vector not in table for vector in ["time", *SENSED]):
            raise SimulationError(f"the power-up run with the pad at {pad} has no {', '.join(SENSED)}")
        time = table["time"]
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2 or time[inside][-1] < end * (1 - 1e-6):
            raise SimulationError(f"the power-up run with the pad at {pad} does not reach {end * 1e6:g} us")
        current = sum(np.abs(table[vector][inside]) for vector in SENSED)
        figures[f"powerup_{name}_pc"] = float(np.trapezoid(current, time[inside])) * 1e12
        figures[f"powerup_{name}_ma"] = float(np.max(current)) * 1e3
    figures["powerup_drive_pc"] = max(figures[f"powerup_{name}_pc"] for name, *_ in POWERUP_WINDOWS)
    figures["powerup_drive_ma"] = max(figures[f"powerup_{name}_ma"] for name, *_ in POWERUP_WINDOWS)
    return figures


def hand_drive(folder, head, netlist, polarity, vddio):
    """Drive current of one output transistor: a single finger of it in ngspice, times its fingers."""
    model = CLAMPS[polarity]
    w, l, fingers = clamp_device(netlist, DRIVER_GATES[polarity], model, drain="pad")
    if polarity == "n":
        bias = [f"vd d 0 {DRIVE_DROP}", f"vg g 0 {vddio}", "vs s 0 0"]
    else:
        bias = [f"vd d 0 {vddio - DRIVE_DROP}", "vg g 0 0", f"vs s 0 {vddio}"]
    body = "\n".join([f"x1 d g s s {model} w={w * 1e6:g}u l={l * 1e6:g}u m=1", *bias, ".op"])
    table = run(folder, f"finger_{polarity}", body, head, signals=["i(vd)"], rows=1)
    return abs(float(table["i(vd)"][-1])) * fingers


def corner_figures(corner, work, netlist):
    """The driver's figures at one locked corner."""
    folder = work / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(corner, os.environ["PDK_ROOT"]))
    return driver_figures(folder, head, netlist, float(corner["vddio"]))


def driver_figures(folder, head, netlist, vddio):
    """The driver's figures from a netlist of the cell, with the corner's model header."""
    # Probe the clamps' gates found by their devices, and the driver's gates only where the netlist has them,
    # so that a fault which joins or removes a gate still gives the figures it leaves measurable
    nets = set(netlist_of(netlist).nets())
    gates = {polarity: probe(netlist, CELL, clamp_gate(netlist, CLAMPS[polarity])) for polarity in ("n", "p")}
    figures, table = {}, {}
    for name, body, signals, rows in decks():
        signals = [gates["n"] if signal == "v(xdut.gn)" else gates["p"] if signal == "v(xdut.gp)" else signal
                   for signal in signals]
        signals = [signal for signal in signals if not signal.startswith("v(xdut.") or signal[7:-1] in nets]
        table[name] = run(folder, name, "\n".join(body), head, netlist, signals, rows)
    figures["low_ma"] = abs(float(table["low"]["i(vpad)"][-1])) * 1e3
    figures["high_ma"] = abs(float(table["high"]["i(vpad)"][-1])) * 1e3
    figures["off_leak_na"] = max(abs(float(table[f"off_{n}"]["i(vpad)"][-1])) for n in ("0", "vddio")) * 1e9
    figures["powerup_leak_na"] = max(abs(float(table[f"powerup_{n}"]["i(vpad)"][-1])) for n in ("0", "vddio")) * 1e9
    for gate in DRIVER_GATES.values():
        if f"v(xdut.{gate})" in table["powerup_0"]:
            figures[f"powerup_{gate}_v"] = float(table["powerup_0"][f"v(xdut.{gate})"][-1])
    figures["iovdd_static_ua"] = abs(float(table["off_0"]["i(vio)"][-1])) * 1e6
    figures["p2c_low_v"] = float(table["off_0"]["v(p2c)"][-1])
    figures["p2c_high_v"] = float(table["off_vddio"]["v(p2c)"][-1])

    # Charge through the output transistors while the supplies come up, the driver held off by the core
    sensed = sensed_outputs(netlist, folder / "sensed_outputs.spice")
    figures.update(powerup_figures({pad: run(folder, f"powerup_ramp_{pad}", "\n".join(body), head, sensed, SENSED)
                                    for pad, body in powerup_decks()}))

    # Clamp margins while the driver toggles the unloaded pad, against each clamp's own threshold
    toggle = table["toggle"]
    vth, _ = clamp_thresholds(folder, head, netlist)
    for polarity in ("n", "p"):
        gate = toggle[gates["n"]] if polarity == "n" else toggle["v(iovdd)"] - toggle[gates["p"]]
        figures[f"vth_{polarity}_v"] = vth[polarity]
        figures[f"margin_{polarity}_v"] = vth[polarity] - float(np.max(gate))
        if DRIVER_GATES[polarity] in nets:
            figures[f"hand_{'low' if polarity == 'n' else 'high'}_ma"] = hand_drive(folder, head, netlist, polarity,
                                                                                   vddio) * 1e3
    pad, time = toggle["v(pad)"], toggle["time"]
    figures["rise_ns"] = (time[np.argmax(pad > 0.9 * vddio)] - time[np.argmax(pad > 0.1 * vddio)]) * 1e9
    falling = time > TOGGLE_AT + TOGGLE_HELD
    figures["fall_ns"] = (time[falling][np.argmax(pad[falling] < 0.1 * vddio)]
                          - time[falling][np.argmax(pad[falling] < 0.9 * vddio)]) * 1e9
    return figures


ROWS = [("low_ma", "sink current, pad at 0.4 V", "mA", "at least 4"),
        ("hand_low_ma", "sink current, hand calculation", "mA", "none"),
        ("high_ma", "source current, pad at vddio less 0.4 V", "mA", "at least 4"),
        ("hand_high_ma", "source current, hand calculation", "mA", "none"),
        ("margin_n_v", "NMOS clamp margin, own driver edge", "V", "at least 0.1"),
        ("margin_p_v", "PMOS clamp margin, own falling edge 1 us after the rising edge, the gate still recovering", "V",
         "at least 0.1"),
        ("rise_ns", "pad rise, 10 to 90 %, no load", "ns", "none"),
        ("fall_ns", "pad fall, 90 to 10 %, no load", "ns", "none"),
        ("off_leak_na", "pad current, driver off", "nA", "at most 20"),
        ("powerup_leak_na", "pad current, vdd at 0 after the iovdd ramp", "nA", "at most 20"),
        ("powerup_pg_v", "PMOS gate then", "V", "none"),
        ("powerup_ng_v", "NMOS gate then", "V", "none"),
        ("powerup_iovdd_pc", "charge through the outputs, iovdd ramp in 1 us, vdd at 0, pad at 0", "pC", "none"),
        ("powerup_iovdd_ma", "peak current then", "mA", "none"),
        ("powerup_vdd_low_pc", "charge through the outputs, vdd ramp in 100 us, pad at 0", "pC", "none"),
        ("powerup_vdd_low_ma", "peak current then", "mA", "none"),
        ("powerup_vdd_high_pc", "charge through the outputs, vdd ramp in 100 us, pad at vddio", "pC", "none"),
        ("powerup_vdd_high_ma", "peak current then", "mA", "none"),
        ("powerup_drive_pc", "largest of the three charges", "pC", "at most 1"),
        ("iovdd_static_ua", "iovdd current, driver off, vdd up", "uA", "none"),
        ("p2c_low_v", "p2c, pad driven to 0", "V", "none"),
        ("p2c_high_v", "p2c, pad driven to vddio", "V", "none")]


def write(path, results, names):
    lines = [".. Generated by python3 -m ucp.study.bidir; do not edit", "",
             "Driver and vdd detector of ucp_bidir_cc", "=======================================", ""]
    lines += paragraph(
        "``ucp_bidir_cc`` drives its pad from ``iovdd`` through an hv NMOS of 4 fingers and an hv PMOS of 12 fingers "
        "of 10 um, apart from the coupled clamp fingers of the input cell, which it keeps. ``c2p`` and ``c2p_en`` are "
        "decoded on ``vdd`` and shifted up to ``iovdd`` by two latches. A detector on ``iovdd`` holds the PMOS gate at "
        "``iovdd`` and the NMOS gate at ``iovss`` while ``vdd`` is absent, through the NAND and NOR that drive the two "
        "gates. While it reads ``vdd`` absent, two reset fingers hold both latches released, which the decoding keeps "
        "once ``vdd`` is up with ``c2p_en`` low, and a cap_cmim from its output to ``iovdd`` lifts that output with a "
        "fast ``iovdd`` ramp, which its long pull-up alone lags. The figures below come from ngspice on the schematic, ``cells/ucp_bidir_cc.cdl``, before the layout, "
        "with the benches' conditions, and with the input cell's plates as ideal capacitors (Cn {n:g} fF and Cp {p:g} fF "
        "from ``pad`` to each coupled gate, and {lower:.2f} times each from the gate to its clamp's source rail). The "
        "limits are those of the specification's ``bidir_*`` rows.".format(n=CHOSEN["n"], p=CHOSEN["p"], lower=LOWER))
    lines += heading("Figures")
    rows = [[label, unit, *(f"{results[name][key]:.4g}" for name in names), limit] for key, label, unit, limit in ROWS]
    lines += list_table(["figure", "unit", *names, "limit"], rows)
    lines += paragraph(
        "The hand calculation takes one finger of each output transistor in ngspice at the row's bias, with its "
        "gate at the full rail, and multiplies its current by the fingers. It leaves out the gate drivers and the "
        "wiring. The margins are each clamp's threshold less its gate's peak while the cell's own driver swings the "
        "unloaded pad. The detector's weak pull-up draws the static ``iovdd`` current. The power-up charges are read "
        "in 0 V sources at the output transistors' rail terminals, the core holding ``c2p`` and ``c2p_en`` at 0 V "
        "through 100 ohm, so the clamps' current and the pad's own displacement current are not counted.")
    lines += heading("Reading the margins")
    lines += paragraph(
        "The coupled gate's hold is microseconds long, so an edge of a nanosecond or less couples the whole plate "
        "ratio, and the driver's own edge gives nearly the margin of the input cell's 0.1 ns edge. On its schematic, "
        "with the same clamp, plate and load, the input cell reads 0.047 V at typ and 0.089 V at slow "
        "(``doc/sizing.rst``, Cn 70.8 fF), close to the NMOS margins above, and its extracted netlist meets the "
        "specification's 0.1 V with 0.142 and 0.181 V (``signal_margin_n`` on its datasheet). The schematic holds "
        "neither the wiring nor the substrate capacitance of the gate line, so the ``bidir_drive_margin_n`` row is "
        "judged on the extracted netlist, once the cell is drawn. After a long high, the driver's own falling edge "
        "leaves about the margin of ``bidir_signal_margin_p``, 0.1694 V at typ and 0.1723 V at slow on the extracted "
        "cell (its datasheet, from the whole library run at f5948a1).")
    path.write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.study.bidir", description=__doc__)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "bidir_sizing.rst")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "bidir")
    options = parser.parse_args(arguments)
    if not os.environ.get("PDK_ROOT"):
        print("bidir: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        options.work.mkdir(parents=True, exist_ok=True)
        netlist = options.work / f"{CELL}.spice"
        converted = convert(read_schematic(options.schematic), str(options.schematic), CELL)
        netlist.write_text(with_plates(converted, CHOSEN["n"], CHOSEN["p"], CELL))
        corners = read_corners()
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            found = list(pool.map(lambda corner: corner_figures(corner, options.work, netlist), corners))
    except (SchematicError, SimulationError, KeyError) as error:
        print(f"bidir: {error}", file=sys.stderr)
        return 1
    results = {corner["name"]: figures for corner, figures in zip(corners, found)}
    for name, figures in results.items():
        print(f"bidir: {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()), flush=True)
    write(options.out, results, list(results))
    print(f"bidir: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
