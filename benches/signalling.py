#!/usr/bin/env python3
"""Normal 3.3 V signalling on a coupled signal cell: coupled gate margins, residuals and leakage.

Give the cell, ucp_in_cc by default. A bidirectional cell's driver inputs are held low, so its pad
is driven from outside only.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.sim import SimulationError, clamp_thresholds, dut, environment, probe, run, with_sense  # noqa: E402

IDLE, HELD, EDGE = 1e-6, 20e-6, 0.1e-9


def edges_deck(instance):
    """Pad through 50 ohm: idle at 0, up to vddio, held, back to 0, held."""
    rise, fall = IDLE, IDLE + HELD
    return "\n".join([
        *instance,
        "vio iovdd 0 {vddio}", "vcore vdd 0 {vdd}", "vgnd iovss 0 0", "vcoregnd vss 0 0",
        f"vpulse src 0 pwl(0 0 {rise} 0 {rise + EDGE} {{vddio}} {fall} {{vddio}} {fall + EDGE} 0 {fall + HELD} 0)",
        "rsource src pad 50", "cload p2c 0 10f",
        # Integrate by gear: the trapezoidal rule rings by about 2 uA in the clamp's sensed current
        # long after the edge, which would swamp the edge charge
        ".option method=gear",
        f".tran 0.5n {fall + HELD} 0 20n"])


def leakage_deck(instance, level):
    return "\n".join([
        *instance,
        "vio iovdd 0 {vddio}", "vcore vdd 0 {vdd}", "vgnd iovss 0 0", "vcoregnd vss 0 0",
        f"vpad pad 0 {level}", ".op"])


def dc_clamp_current(folder, header, sensed, instance):
    """The NMOS clamp's DC current with the pad held at vddio."""
    result = run(folder, "clamp_dc", leakage_deck(instance, "{vddio}"), header, sensed, ["i(v.xdut.vclampsense)"],
                 rows=1)
    return float(result["i(v.xdut.vclampsense)"][-1])


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "ucp_in_cc"
    settings = environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]
    vddio = float(settings["vddio"])
    vth, gates = clamp_thresholds(folder, header, netlist)
    for polarity, volts in vth.items():
        print(f"vth_{polarity}_v = {volts:.4f}")

    # Edges, with the NMOS clamp's current brought out through a 0 V source
    instance = dut(netlist, cell)
    sensed = with_sense(netlist, cell, folder / "sensed.spice", gates["n"], "sg13_hv_nmos", "iovss", drain="pad")
    vectors = {polarity: probe(netlist, cell, gates[polarity]) for polarity in gates}
    table = run(folder, "edges", edges_deck(instance), header, sensed,
                sorted({*vectors.values(), "i(v.xdut.vclampsense)"}))
    time = table["time"]
    rise, fall = IDLE, IDLE + HELD
    after_rise = (time >= rise) & (time <= fall)
    after_fall = time >= fall

    gate = table[vectors["n"]]
    print(f"peak_n_v = {gate[after_rise].max():.4f}")
    print(f"margin_n_v = {vth['n'] - gate[after_rise].max():.4f}")
    print(f"residual_n_v = {abs(at(time, gate, rise + HELD)):.6f}")
    current = table["i(v.xdut.vclampsense)"]
    settled = dc_clamp_current(folder, header, sensed, instance)
    charge = np.trapezoid(current[after_rise] - settled, time[after_rise])
    print(f"edge_charge_n_pc = {charge * 1e12:.4f}")

    gate = vddio - table[vectors["p"]]
    print(f"peak_p_v = {gate[after_fall].max():.4f}")
    print(f"margin_p_v = {vth['p'] - gate[after_fall].max():.4f}")
    print(f"residual_p_v = {abs(at(time, gate, fall + HELD - 1e-9)):.6f}")

    # DC pad current at both levels
    leaks = []
    for name, level in (("low", "0"), ("high", "{vddio}")):
        result = run(folder, f"leak_{name}", leakage_deck(instance, level), header, netlist, ["i(vpad)"], rows=1)
        leaks.append(abs(float(result["i(vpad)"][-1])))
        print(f"leak_{name}_na = {leaks[-1] * 1e9:.4f}")
    print(f"leak_na = {max(leaks) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"signal: {error}", file=sys.stderr)
        sys.exit(1)
