#!/usr/bin/env python3
"""The monitor NMOS measurement of Ker et al. on the NMOS clamp gate of ucp_in_cc."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.sim import SimulationError, clamp_gate, environment, run, subckt_ports  # noqa: E402

CELL = "ucp_in_cc"
MONITOR = "sg13_hv_nmos w=20u l=1u"
LOAD = 9.11e3
PEAKS = [1.0, 2.0, 3.0, 4.0, 5.0, 5.625, 6.0, 7.0, 8.0]
RISE, HELD = 10e-9, 2e-6


def with_gate_port(netlist, gate, target):
    """A bench-local copy of the cell whose clamp gate net is an extra port."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            line += f" {gate}"
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")
    return target


def pulse_deck(peak):
    return "\n".join([
        f"xdut iovdd iovss p2c pad vdd vss gate {CELL}",
        f"vpulse src 0 pwl(0 0 {RISE} {peak} {HELD} {peak})", "rsource src pad 50",
        "vgnd iovss 0 0", "vcoregnd vss 0 0", "cio iovdd 0 100p", "ccore vdd 0 100p", "cload p2c 0 10f",
        "vbias bias 0 {vddio}", f"rmonitor bias drain {LOAD}", f"xmonitor drain gate 0 0 {MONITOR}",
        ".ic v(drain)={vddio}", f".tran 1n {HELD} uic"])


def sweep_deck(drain):
    """The monitor's own Id-Vg characteristic at the drain voltage it had at its largest drop."""
    return "\n".join([f"vd drain 0 {drain:.5f}", "vg gate 0 0", f"xmonitor drain gate 0 0 {MONITOR}", ".dc vg 0 3 0.001"])


def main():
    settings = environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]
    vddio = float(settings["vddio"])
    gate_net = clamp_gate(netlist, "sg13_hv_nmos")
    if gate_net in subckt_ports(netlist, CELL):
        raise SimulationError(f"the NMOS clamp gate is the port {gate_net}; the monitor has no gate net to reach")
    local = with_gate_port(netlist, gate_net, folder / "with_gate.spice")

    rows = []
    for peak in PEAKS:
        tag = f"{peak:g}".replace(".", "p")
        table = run(folder, f"pulse_{tag}", pulse_deck(peak), header, local, ["v(drain)", "v(gate)"])
        drain, gate = table["v(drain)"], table["v(gate)"]
        lowest = int(np.argmin(drain))
        drop = vddio - float(drain[lowest])
        current = drop / LOAD

        # Read the gate voltage back from the monitor's own characteristic
        curve = run(folder, f"sweep_{tag}", sweep_deck(float(drain[lowest])), header, None, ["i(vd)"])
        volts, amperes = curve[next(iter(curve))], np.abs(curve["i(vd)"])
        inferred = float(np.interp(current, amperes, volts))
        probed = float(gate[lowest])
        rows.append((peak, float(gate.max()), probed, inferred, drop))
        print(f"gate_{tag}_v = {probed:.4f}")
        print(f"inferred_{tag}_v = {inferred:.4f}")
        if peak == 5.625:
            print(f"drop_v = {drop:.4f}")
            print(f"infer_err_pct = {abs(inferred - probed) / probed * 100:.3f}")

    # Sweep for the coupling-efficiency figure
    with (folder / "monitor.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pulse_v", "gate_peak_v", "gate_at_largest_drop_v", "gate_inferred_v", "drop_v"])
        for row in rows:
            writer.writerow([f"{value:.5g}" for value in row])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"monitor: {error}", file=sys.stderr)
        sys.exit(1)
