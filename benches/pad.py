#!/usr/bin/env python3
"""Pad capacitance, DC leakage and MOS-mode clamp current of an input cell."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.sim import SimulationError, environment, run, with_sense  # noqa: E402

PULSE, RISE, HELD = 5.625, 10e-9, 2e-6
SUPPLIES = ["vio iovdd 0 {vddio}", "vcore vdd 0 {vdd}", "vgnd iovss 0 0", "vcoregnd vss 0 0"]


def instance(cell):
    return f"xdut iovdd iovss p2c pad vdd vss {cell}"


def main():
    if len(sys.argv) != 2:
        raise SimulationError("give the cell's name")
    cell = sys.argv[1]
    settings = environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]

    # Pad capacitance at mid-swing from a small AC drive, supplies on
    body = "\n".join([instance(cell), *SUPPLIES, "vpad pad 0 dc {vddio/2} ac 1", "cload p2c 0 10f", ".ac lin 1 1meg 1meg"])
    table = run(folder, "padcap", body, header, netlist, ["i(vpad)"], rows=1)
    current = table["i(vpad)"]
    cap = abs(float(current[-1] if current.ndim else current)) / (2 * np.pi * 1e6)
    print(f"pad_cap_ff = {cap * 1e15:.2f}")

    # DC pad current at both levels
    leaks = []
    for name, level in (("low", "0"), ("high", "{vddio}")):
        body = "\n".join([instance(cell), *SUPPLIES, f"vpad pad 0 {level}", ".op"])
        result = run(folder, f"leak_{name}", body, header, netlist, ["i(vpad)"], rows=1)
        leaks.append(abs(float(result["i(vpad)"][-1])))
        print(f"leak_{name}_na = {leaks[-1] * 1e9:.4f}")

    # NMOS clamp current under the PS pulse, brought out through a 0 V source
    sensed = with_sense(netlist, cell, folder / "sensed.spice", None, "sg13_hv_nmos", "iovss", drain="pad")
    body = "\n".join([instance(cell), f"vpulse src 0 pwl(0 0 {RISE} {PULSE} {HELD} {PULSE})", "rsource src pad 50",
                      "vgnd iovss 0 0", "vcoregnd vss 0 0", "cio iovdd 0 100p", "ccore vdd 0 100p", "cload p2c 0 10f",
                      f".tran 1n {HELD} uic"])
    table = run(folder, "pulse", body, header, sensed, ["i(v.xdut.vclampsense)"])
    clamp = table["i(v.xdut.vclampsense)"]
    print(f"clamp_peak_ma = {clamp.max() * 1e3:.4f}")
    print(f"clamp_charge_pc = {np.trapezoid(clamp, table['time']) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"pad: {error}", file=sys.stderr)
        sys.exit(1)
