#!/usr/bin/env python3
"""Coupling of the 5.625 V pad pulse onto the clamp gates of ucp_in_cc."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.sim import PULSE, RISE, SimulationError, clamp_thresholds, environment, probe, pulse_deck, run, time_beyond  # noqa: E402
from ucp.study.handcalc import hand_beside  # noqa: E402

CELL = "ucp_in_cc"


def main():
    settings = environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]

    # Thresholds of the clamps' own devices
    vth, gates = clamp_thresholds(folder, header, netlist)
    for polarity, volts in vth.items():
        print(f"vth_{polarity}_v = {volts:.4f}")

    # Both pulse modes; the PMOS gate is taken against iovdd
    sim = {}
    for mode, polarity in (("ps", "n"), ("nd", "p")):
        gate_vector = probe(netlist, CELL, gates[polarity])
        table = run(folder, f"couple_{mode}", pulse_deck(CELL, mode), header, netlist, sorted({gate_vector, "v(iovdd)"}))
        time = table["time"]
        gate = table[gate_vector] if mode == "ps" else table["v(iovdd)"] - table[gate_vector]
        peak, hold = float(gate.max()), time_beyond(time, gate, vth[polarity]) * 1e9
        sim[polarity] = (peak, hold)
        print(f"peak_{polarity}_v = {peak:.4f}")
        print(f"overdrive_{polarity}_v = {peak - vth[polarity]:.4f}")
        print(f"hold_{polarity}_ns = {hold:.2f}")

    # Hand calculation beside the simulation
    for mode, polarity in (("ps", "n"), ("nd", "p")):
        hand_beside(netlist, f"_{polarity}", *sim[polarity], "--mode", mode, "--corner", settings["corner"],
                    "--vth", f"{vth[polarity]:.4f}", "--pulse", f"{PULSE}", "--rise", f"{RISE}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"couple: {error}", file=sys.stderr)
        sys.exit(1)
