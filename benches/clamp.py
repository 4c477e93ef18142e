#!/usr/bin/env python3
"""The coupled rail clamp of a supply pad: ESD pulse, power-up ramp and leakage.

Give the cell: ucp_clamp_iovdd, whose pad is iovdd, or ucp_clamp_vdd, whose pad is vdd. Either
clamp runs from its pad to iovss; the supply that the cell does not bring in floats on 100 pF
through the pulse and the ramp, as a chip's other decoupled rail would, and is held at its
level for the leakage.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.sim import SimulationError, clamp_device, clamp_gate, environment, probe, run, threshold, time_beyond  # noqa: E402
from ucp.study.handcalc import hand_beside  # noqa: E402

MODEL = "sg13_hv_nmos"
PULSE, RISE, HELD, RAMP = 5.625, 10e-9, 2e-6, 1e-6
# Each cell's pad, the parameter of its supply level, its other supply, and the hand calculation's mode
CELLS = {
    "ucp_clamp_iovdd": {"pad": "iovdd", "level": "vddio", "other": "vdd", "other_level": "vdd", "mode": "rail"},
    "ucp_clamp_vdd": {"pad": "vdd", "level": "vdd", "other": "iovdd", "other_level": "vddio", "mode": "vdd"},
}


def instance(cell):
    return f"xdut iovdd iovss vdd vss {cell}"


def pulse_deck(cell):
    pad, other = CELLS[cell]["pad"], CELLS[cell]["other"]
    return "\n".join([instance(cell), f"vpulse src 0 pwl(0 0 {RISE} {PULSE} {HELD} {PULSE})", f"rsource src {pad} 50",
                      "vgnd iovss 0 0", "vcoregnd vss 0 0", f"cother {other} 0 100p", f".tran 1n {HELD + 0.2e-6} uic"])


def ramp_deck(cell):
    pad, level, other = CELLS[cell]["pad"], CELLS[cell]["level"], CELLS[cell]["other"]
    return "\n".join([instance(cell), f"vramp {pad} 0 pwl(0 0 {RAMP} {{{level}}} {3 * RAMP} {{{level}}})",
                      "vgnd iovss 0 0", "vcoregnd vss 0 0", f"cother {other} 0 100p", f".tran 1n {3 * RAMP} uic"])


def leakage_deck(cell):
    settings = CELLS[cell]
    return "\n".join([instance(cell), f"vpad {settings['pad']} 0 {{{settings['level']}}}", "vgnd iovss 0 0",
                      f"vother {settings['other']} 0 {{{settings['other_level']}}}", "vcoregnd vss 0 0", ".op"])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CELLS:
        raise SimulationError(f"give one cell of {', '.join(CELLS)}")
    cell = sys.argv[1]
    pad = CELLS[cell]["pad"]
    settings = environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]

    # Threshold of the clamp's own device
    gate = clamp_gate(netlist, MODEL, drain=pad)
    w, l, fingers = clamp_device(netlist, gate, MODEL, drain=pad)
    vth = threshold(folder, "vth", header, MODEL, w, l, fingers, "n")
    print(f"vth_v = {vth:.4f}")
    vector = probe(netlist, cell, gate)

    # ESD pulse on the pad against iovss
    table = run(folder, "pulse", pulse_deck(cell), header, netlist, [vector])
    peak, hold = float(table[vector].max()), time_beyond(table["time"], table[vector], vth) * 1e9
    print(f"peak_v = {peak:.4f}")
    print(f"overdrive_v = {peak - vth:.4f}")
    print(f"hold_ns = {hold:.2f}")

    # Power-up ramp of the pad's supply
    table = run(folder, "ramp", ramp_deck(cell), header, netlist, [vector])
    print(f"ramp_peak_v = {float(table[vector].max()):.4f}")
    print(f"ramp_margin_v = {vth - float(table[vector].max()):.4f}")

    # DC current into the pad
    table = run(folder, "leak", leakage_deck(cell), header, netlist, ["i(vpad)"], rows=1)
    print(f"leak_na = {abs(float(table['i(vpad)'][-1])) * 1e9:.4f}")

    # Hand calculation beside the simulation
    hand_beside(netlist, "", peak, hold, "--mode", CELLS[cell]["mode"], "--corner", settings["corner"], "--vth",
                f"{vth:.4f}", "--pulse", f"{PULSE}", "--rise", f"{RISE}", "--cell", cell, "--gate", gate)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"clamp: {error}", file=sys.stderr)
        sys.exit(1)
