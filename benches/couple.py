#!/usr/bin/env python3
"""Coupling of the 5.625 V pad pulse onto the clamp gates of a coupled signal cell.

Give the cell, ucp_in_cc by default. A bidirectional cell's driver inputs are held low, and its
output gates are printed at each gate's peak.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.sim import (PULSE, RISE, SimulationError, clamp_thresholds, environment, netlist_of, probe,  # noqa: E402
                     pulse_deck, run, time_beyond)
from ucp.study.handcalc import hand_beside  # noqa: E402

DRIVER_GATES = ("ng", "pg")


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "ucp_in_cc"
    settings = environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]

    # Thresholds of the clamps' own devices
    vth, gates = clamp_thresholds(folder, header, netlist)
    for polarity, volts in vth.items():
        print(f"vth_{polarity}_v = {volts:.4f}")

    # Both pulse modes; the PMOS gate is taken against iovdd
    sim = {}
    for mode, polarity in (("ps", "n"), ("nd", "p")):
        gate_vector = probe(netlist, cell, gates[polarity])
        drivers = [probe(netlist, cell, net) for net in DRIVER_GATES if net in netlist_of(netlist).nets()]
        table = run(folder, f"couple_{mode}", pulse_deck(cell, mode, netlist=netlist), header, netlist,
                    sorted({gate_vector, "v(iovdd)", *drivers}))
        time = table["time"]
        gate = table[gate_vector] if mode == "ps" else table["v(iovdd)"] - table[gate_vector]
        peak, hold = float(gate.max()), time_beyond(time, gate, vth[polarity]) * 1e9
        sim[polarity] = (peak, hold)
        print(f"peak_{polarity}_v = {peak:.4f}")
        print(f"overdrive_{polarity}_v = {peak - vth[polarity]:.4f}")
        print(f"hold_{polarity}_ns = {hold:.2f}")
        for net, vector in zip(DRIVER_GATES, drivers):
            print(f"driver_{net}_{mode}_v = {float(table[vector][int(np.argmax(gate))]):.4f}")

    # Hand calculation beside the simulation
    for mode, polarity in (("ps", "n"), ("nd", "p")):
        hand_beside(netlist, f"_{polarity}", *sim[polarity], "--mode", mode, "--corner", settings["corner"],
                    "--vth", f"{vth[polarity]:.4f}", "--pulse", f"{PULSE}", "--rise", f"{RISE}", "--cell", cell)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"couple: {error}", file=sys.stderr)
        sys.exit(1)
