"""Receive path of the bidirectional cell."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..kit import ROOT
from ..netlist import NetlistError, read_netlist
from ..sim import SimulationError, header, read_corners, run

CELL = "ucp_bidir_cc"
PORTS = {"c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss"}
HOLD, RAMP = 5e-6, 10e-6
STEP = 10e-9
LOW, HIGH = 0.1, 0.9
JOBS = 2


def levels():
    """(name, pad level, time at the level's end) of each level the pad passes through."""
    found, time = [], 0.0
    for name, level in (("low", "0"), ("high", "{vddio}"), ("low again", "0")):
        if found:
            time += RAMP
        time += HOLD
        found.append((name, level, time))
    return found


def deck(ports):
    """The cell with its driver off and its pad driven through both levels, one slow ramp between each."""
    points, previous = ["0 0"], "0"
    for _, level, end in levels():
        if level != previous:
            points += [f"{end - HOLD - RAMP:.9g} {previous}", f"{end - HOLD:.9g} {level}"]
            previous = level

    # Keep the largest step off the output grid, so that no step of 1e-23 s ends the run
    return "\n".join([f"xdut {' '.join(ports)} {CELL}",
                      "vio iovdd 0 {vddio}", "vcore vdd 0 {vdd}", "vgnd iovss 0 0", "vcoregnd vss 0 0",
                      "ven c2p_en 0 0", "vc c2p 0 0",
                      f"vpad pad 0 pwl({' '.join(points)})", "cp p2c 0 10f",
                      f".tran {STEP:g} {levels()[-1][2]:.9g} 0 {0.95 * STEP:g}"])


def corner_rows(corner, work, netlist, ports):
    """One row a level: (corner, level name, pad, p2c, bound, follows)."""
    folder = work / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(corner, os.environ["PDK_ROOT"]))
    table = run(folder, "receive", deck(ports), head, netlist, ["v(pad)", "v(p2c)"])
    vdd = float(corner["vdd"])
    rows = []
    for name, level, end in levels():
        pad = float(np.interp(end, table["time"], table["v(pad)"]))
        p2c = float(np.interp(end, table["time"], table["v(p2c)"]))
        if level == "0":
            bound, follows = LOW * vdd, p2c < LOW * vdd
        else:
            bound, follows = HIGH * vdd, p2c > HIGH * vdd
        rows.append((corner["name"], name, pad, p2c, bound, follows))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.checks.receive", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corners", nargs="+", default=["typ", "slow"])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "receive")
    options = parser.parse_args(arguments)
    if not os.environ.get("PDK_ROOT"):
        print("receive: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        cell = read_netlist(options.netlist, CELL)
        missing = sorted(PORTS - set(cell.ports))
        if missing:
            raise NetlistError(f"{options.netlist}: {CELL} has no port {', '.join(missing)}")
        corners = {corner["name"]: corner for corner in read_corners()}
        unknown = [name for name in options.corners if name not in corners]
        if unknown:
            raise SimulationError(f"no corner {', '.join(unknown)} among {', '.join(corners)}")

        # Run the corners, one ngspice thread each
        print(f"receive: {options.netlist}, pad through 0 and vddio with c2p_en low, corners "
              f"{' '.join(options.corners)}", flush=True)
        options.work.mkdir(parents=True, exist_ok=True)
        netlist = options.netlist.resolve()
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            found = list(pool.map(lambda name: corner_rows(corners[name], options.work, netlist, cell.ports),
                                  options.corners))
    except (NetlistError, SimulationError, OSError) as error:
        print(f"receive: {error}", file=sys.stderr)
        return 2

    # Print a line a level
    failed = 0
    for rows in found:
        for corner, name, pad, p2c, bound, follows in rows:
            wanted = f"below {bound:.3f}" if name.startswith("low") else f"above {bound:.3f}"
            verdict = "follows" if follows else "DOES NOT FOLLOW"
            print(f"receive: {corner} pad {name} {pad:.3f} V: p2c {p2c:.4f} V, wanted {wanted} V, {verdict}")
            failed += not follows
    if failed:
        print(f"receive: FAIL, p2c does not follow pad at {failed} level(s)")
        return 1
    print("receive: PASS, p2c follows pad at every corner and level")
    return 0


if __name__ == "__main__":
    sys.exit(main())
