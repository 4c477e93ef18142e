#!/usr/bin/env python3
"""The coupled rail clamp of ucp_clamp_iovdd: ESD pulse, power-up ramp and leakage."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.sim import SimulationError, clamp_device, clamp_gate, environment, probe, run, threshold, time_beyond  # noqa: E402
from ucp.study.handcalc import hand_beside  # noqa: E402

CELL = "ucp_clamp_iovdd"
MODEL = "sg13_hv_nmos"
PULSE, RISE, HELD, RAMP = 5.625, 10e-9, 2e-6, 1e-6


def instance():
    return f"xdut iovdd iovss vdd vss {CELL}"


def pulse_deck():
    return "\n".join([instance(), f"vpulse src 0 pwl(0 0 {RISE} {PULSE} {HELD} {PULSE})", "rsource src iovdd 50",
                      "vgnd iovss 0 0", "vcoregnd vss 0 0", "ccore vdd 0 100p", f".tran 1n {HELD + 0.2e-6} uic"])


def ramp_deck():
    return "\n".join([instance(), f"vramp iovdd 0 pwl(0 0 {RAMP} {{vddio}} {3 * RAMP} {{vddio}})",
                      "vgnd iovss 0 0", "vcoregnd vss 0 0", "ccore vdd 0 100p", f".tran 1n {3 * RAMP} uic"])


def leakage_deck():
    return "\n".join([instance(), "vio iovdd 0 {vddio}", "vgnd iovss 0 0", "vcore vdd 0 {vdd}", "vcoregnd vss 0 0", ".op"])


def main():
    settings = environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]

    # Threshold of the clamp's own device
    gate = clamp_gate(netlist, MODEL, drain="iovdd")
    w, l, fingers = clamp_device(netlist, gate, MODEL, drain="iovdd")
    vth = threshold(folder, "vth", header, MODEL, w, l, fingers, "n")
    print(f"vth_v = {vth:.4f}")
    vector = probe(netlist, CELL, gate)

    # ESD pulse on iovdd against iovss
    table = run(folder, "pulse", pulse_deck(), header, netlist, [vector])
    peak, hold = float(table[vector].max()), time_beyond(table["time"], table[vector], vth) * 1e9
    print(f"peak_v = {peak:.4f}")
    print(f"overdrive_v = {peak - vth:.4f}")
    print(f"hold_ns = {hold:.2f}")

    # Power-up ramp of iovdd
    table = run(folder, "ramp", ramp_deck(), header, netlist, [vector])
    print(f"ramp_peak_v = {float(table[vector].max()):.4f}")
    print(f"ramp_margin_v = {vth - float(table[vector].max()):.4f}")

    # DC current into iovdd
    table = run(folder, "leak", leakage_deck(), header, netlist, ["i(vio)"], rows=1)
    print(f"leak_na = {abs(float(table['i(vio)'][-1])) * 1e9:.4f}")

    # Hand calculation beside the simulation
    hand_beside(netlist, "", peak, hold, "--mode", "rail", "--corner", settings["corner"], "--vth", f"{vth:.4f}",
                "--pulse", f"{PULSE}", "--rise", f"{RISE}", "--cell", CELL, "--gate", gate)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"clamp: {error}", file=sys.stderr)
        sys.exit(1)
