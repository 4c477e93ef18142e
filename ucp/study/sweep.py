"""Schematic sweep of the coupling plates."""

import argparse
import os
import shutil
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from ..kit import ROOT
from ..sim import PULSE, SimulationError, clamp_device, netlist_of, pulse_deck, read_corners, run, threshold, time_beyond
from ..sim import header as model_header
from .schematic import CELL, SchematicError, convert, read_schematic

SCHEMATIC = ROOT / "cells" / "ucp_in_cc.cdl"
COUPLE_VALUES = ROOT / "build" / "signoff" / "ucp_io.sim.couple" / "spec" / "values.csv"
EXTRACTED = ROOT / "build" / "signoff" / "ucp_io.sim.couple" / "netlists" / "ucp_in_cc.spice"

CORNERS = {corner["name"]: corner for corner in read_corners()}

# Plate's lower capacitance over its coupling, from the kit's GatPoly-to-substrate
# and Metal1-over-GatPoly area coefficients in aF/um2
GATPOLY_SUBSTRATE = 87.4
METAL1_GATPOLY = 78.7
LOWER = GATPOLY_SUBSTRATE / METAL1_GATPOLY

# Chosen plates in fF, the layout's extracted coupling of gn and gp to pad. The sweep takes
# them from the couple bench's extracted netlist when there is one, and else from here.
CHOSEN = {"n": 70.8, "p": 105.9}

EDGE, IDLE, AFTER = 0.1e-9, 1e-6, 1e-6
LIMIT = 0.1
TOLERANCE = 1e-9
PLATE_SPREAD = 0.09

# Plates and their clamps
PLATES = {
    "n": {"gate": "gn", "model": "sg13_hv_nmos", "pulse": "ps", "edge": "rise", "name": "Cn", "clamp": "NMOS"},
    "p": {"gate": "gp", "model": "sg13_hv_pmos", "pulse": "nd", "edge": "fall", "name": "Cp", "clamp": "PMOS"},
}


def with_plates(converted, cn, cp, cell=CELL):
    """Insert the plates (in fF) and their lower capacitance before the cell's .ENDS."""
    plates = ["* coupling plates and their lower capacitance",
              f"Cplate_n pad gn {cn:g}f",
              f"Cplate_p pad gp {cp:g}f",
              f"Clower_n gn iovss {cn * LOWER:.4f}f",
              f"Clower_p gp iovdd {cp * LOWER:.4f}f"]
    lines = converted.splitlines()
    inside = False
    for i, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return "\n".join(lines[:i] + plates + lines[i:]) + "\n"
    raise SchematicError(f"no .ENDS closes {cell}")


def extracted_coupling(path):
    """Capacitance from gn and from gp to pad in an extracted netlist, in fF."""
    coupling = netlist_of(path).coupling("pad")
    found = {plate: coupling.get(settings["gate"], 0.0) * 1e15 for plate, settings in PLATES.items()}
    if not all(found.values()):
        raise SchematicError(f"{path}: no capacitance from gn or gp to pad")
    return {plate: round(capacitance, 1) for plate, capacitance in found.items()}


# Header and decks

def header(corner, pdk_root):
    return model_header(CORNERS[corner], pdk_root)


def edge_deck(direction, corner):
    settings = CORNERS[corner]
    start, end = (0, settings["vddio"]) if direction == "rise" else (settings["vddio"], 0)
    lines = [f"xdut iovdd iovss p2c pad vdd vss {CELL}",
             f"viovdd iovdd 0 {settings['vddio']}", f"vvdd vdd 0 {settings['vdd']}",
             "viovss iovss 0 0", "vvss vss 0 0",
             f"vpad source 0 pwl(0 {start} {IDLE} {start} {IDLE + EDGE} {end})",
             "rsource source pad 50", "cload p2c 0 10f",
             f".tran 0.1n {IDLE + AFTER}"]
    return "\n".join(lines)


def overlap_deck(polarity, w, l, fingers, pre_layout):
    """Clamp with its gate and source held at 0 while the drain ramps through the pulse."""
    model = PLATES[polarity]["model"]
    sign = 1 if polarity == "n" else -1
    return "\n".join([f"xclamp d g 0 0 {model} w={w * 1e6:g}u l={l * 1e6:g}u m={fingers} pre_layout={pre_layout}",
                      "vg g 0 0", f"vd d 0 pwl(0 0 1u {sign * PULSE})", ".tran 1n 1u"])


# Figures from one run

def gate_drive(kind, table, vth):
    """(peak, time beyond vth in ns) of the clamp's gate drive."""
    if kind in ("ps", "rise"):
        drive = table["v(xdut.gn)"]
    else:
        drive = table["v(iovdd)"] - table["v(xdut.gp)"]
    return float(drive.max()), time_beyond(table["time"], drive, vth) * 1e9


def figures(plate, kind, peak, hold, vth):
    if kind == PLATES[plate]["pulse"]:
        return {"overdrive": peak - vth, "hold": hold}
    return {"margin": vth - peak}


# Window

def passes(values, limit=LIMIT):
    return all(v >= limit - TOLERANCE for v in values)


def window(rows, limit=LIMIT):
    """(lowest, highest) C of the longest unbroken run of grid points that meet every limit, or None."""
    best, stretch = [], []
    for capacitance, values in sorted(rows, key=lambda row: row[0]):
        if passes(values, limit):
            stretch.append(capacitance)
            if len(stretch) > len(best):
                best = list(stretch)
        else:
            stretch = []
    return (best[0], best[-1]) if best else None


def edges(rows, found, limit=LIMIT):
    """Window edges interpolated on the worst figure; None where the window reaches the grid's end."""
    ordered = sorted(rows, key=lambda row: row[0])
    capacitances = [row[0] for row in ordered]
    worst = [min(row[1]) - limit for row in ordered]
    low, high = capacitances.index(found[0]), capacitances.index(found[1])

    def crossing(a, b):
        return capacitances[a] + (capacitances[b] - capacitances[a]) * worst[a] / (worst[a] - worst[b])

    lower = crossing(low - 1, low) if low > 0 else None
    upper = crossing(high, high + 1) if high + 1 < len(ordered) else None
    return lower, upper


# Runs

def grid(text):
    """Capacitances in fF from 'start:stop:step' or a comma list."""
    try:
        if ":" in text:
            start, stop, step = (float(part) for part in text.split(":"))
            points = np.arange(start, stop + step / 2, step)
        else:
            points = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not start:stop:step or a comma list in fF") from None
    if len(points) == 0 or min(points) <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' gives no positive capacitance")
    return [round(float(point), 3) for point in points]


def prepare(work, pdk_root):
    """Copy the kit's .spiceinit and write both headers."""
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise SimulationError(f"{kit}: no such file, so PDK_ROOT does not hold the kit")
    init = work / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit, init / ".spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    os.environ["PDK"] = "ihp-sg13g2"
    headers = {}
    for corner in CORNERS:
        headers[corner] = work / f"header_{corner}.spice"
        headers[corner].write_text(header(corner, pdk_root))
    return headers


def femto(capacitance):
    return f"{capacitance:g}"


def sweep(schematic, grids, work, jobs, pdk_root, progress=print):
    """Run every deck; return thresholds, overlaps and {plate: {C: {corner: figures}}}."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    converted = convert(read_schematic(schematic), str(schematic))
    headers = prepare(work, pdk_root)

    # Write one netlist per pair of plates
    netlists = {}
    for plate, points in grids.items():
        for capacitance in points:
            cn = capacitance if plate == "n" else CHOSEN["n"]
            cp = capacitance if plate == "p" else CHOSEN["p"]
            path = work / "netlists" / f"cn{femto(cn)}_cp{femto(cp)}.spice"
            path.parent.mkdir(exist_ok=True)
            path.write_text(with_plates(converted, cn, cp))
            netlists[plate, capacitance] = path
    clamps = {polarity: clamp_device(next(iter(netlists.values())), PLATES[polarity]["gate"],
                                     PLATES[polarity]["model"]) for polarity in PLATES}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # Measure thresholds on the clamps' own devices
        progress(f"thresholds: {len(PLATES) * len(CORNERS)} decks, {jobs} at a time")
        pending = {pool.submit(threshold, work, f"vth_{polarity}_{corner}", headers[corner],
                               PLATES[polarity]["model"], *clamps[polarity], polarity): (polarity, corner)
                   for polarity in PLATES for corner in CORNERS}
        vth = {}
        for future in as_completed(pending):
            vth[pending[future]] = future.result()
            progress(f"vth_{pending[future][0]} {pending[future][1]} = {vth[pending[future]]:.4f} V")

        # Measure the gate-drain overlap of each clamp
        progress(f"overlaps: {2 * len(PLATES)} decks")
        pending = {}
        for polarity in PLATES:
            for pre_layout in (1, 0):
                name = f"overlap_{polarity}_pre{pre_layout}"
                body = overlap_deck(polarity, *clamps[polarity], pre_layout)
                pending[pool.submit(run, work, name, body, headers["typ"], None, ["i(vg)"])] = (polarity, pre_layout)
        overlaps = {}
        for future in as_completed(pending):
            table = future.result()
            charge = abs(np.trapezoid(table["i(vg)"], table["time"]))
            overlaps[pending[future]] = charge / PULSE * 1e15
            polarity, pre_layout = pending[future]
            progress(f"overlap {polarity} pre_layout={pre_layout}: {overlaps[polarity, pre_layout]:.1f} fF")

        # Run the pulses and edges
        pending = {}
        for plate, points in grids.items():
            for capacitance in points:
                for corner in CORNERS:
                    for kind in (PLATES[plate]["pulse"], PLATES[plate]["edge"]):
                        body = pulse_deck(CELL, kind) if kind in ("ps", "nd") else edge_deck(kind, corner)
                        probes = ["v(xdut.gn)"] if plate == "n" else ["v(iovdd)", "v(xdut.gp)"]
                        name = f"c{plate}{femto(capacitance)}_{corner}_{kind}"
                        future = pool.submit(run, work, name, body, headers[corner], netlists[plate, capacitance],
                                             probes)
                        pending[future] = (plate, capacitance, corner, kind)
        progress(f"pulses and edges: {len(pending)} decks")
        results = {plate: {capacitance: {corner: {} for corner in CORNERS} for capacitance in points}
                   for plate, points in grids.items()}
        for done, future in enumerate(as_completed(pending), 1):
            plate, capacitance, corner, kind = pending[future]
            peak, hold = gate_drive(kind, future.result(), vth[plate, corner])
            found = figures(plate, kind, peak, hold, vth[plate, corner])
            results[plate][capacitance][corner].update(found)
            shown = ", ".join(f"{key} {number:.4g}" for key, number in found.items())
            progress(f"[{done}/{len(pending)}] {PLATES[plate]['name']} {femto(capacitance)} fF {corner} {kind}: "
                     f"peak {peak:.4f} V, {shown}")
    return vth, overlaps, results
