#!/usr/bin/env python3
"""Forward drop and reverse leakage of the ground pad cells' diodes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.netlist import NetlistError  # noqa: E402
from ucp.sim import SimulationError, environment, run, subckt_ports  # noqa: E402
from ucp.study.diodes import diode_groups, label, read_diodes  # noqa: E402

EXPECTED = {
    "ucp_ground_iovss": {("iovss", "iovdd", "dpantenna")},
    "ucp_ground_vss": {("iovss", "vss", "dantenna"), ("vss", "iovdd", "dpantenna")},
}
CURRENTS = {"1ma": 1e-3, "10ma": 10e-3}
STRAY = 1e-3

# ngspice's default gmin of 1 pS across each junction passes about 10 pA a diode call at 3.3 V,
# a million times the p+ diode's own modelled leakage at 25 C, so the leakage run lowers it.
# The n+ diode's leakage is its area card's soft breakdown, whose ibv ngspice scales by m and not
# by area, so that figure counts diode calls rather than drawn area.
LEAK_GMIN = 1e-21


def drives(ports, pairs, anode, cathode):
    """The net each port follows: None for the anode and cathode, another net for a port behind another diode.

    A port joined to a driven net through another diode follows that net at zero bias, so that the
    other diode carries no current however far the driven net swings; any other port stays at 0 V.
    """
    held = {anode: None, cathode: None}
    for _ in ports:
        for pair in pairs:
            for near, far in (pair, pair[::-1]):
                if near in held and far not in held:
                    held[far] = near
    return {port: held.get(port, "0") for port in ports}


def sources(ports, pairs, anode, cathode):
    lines = []
    for port, near in drives(ports, pairs, anode, cathode).items():
        if near == "0":
            lines.append(f"v{port} {port} 0 0")
        elif near is not None:
            lines.append(f"e{port} {port} 0 {near} 0 1")
    return lines


def check_stray(name, forced, carried):
    """Fail where the cathode returns less or more of the forced current than STRAY allows."""
    if abs(carried - forced) > STRAY * forced:
        raise SimulationError(f"{name}: the cathode returns {carried:.6g} A of the {forced:.6g} A forced, "
                              f"beyond {STRAY:g} of it; another path carries the rest")


def row(sweep, value, name):
    found = np.flatnonzero(np.isclose(sweep, value, rtol=1e-6, atol=0))
    if found.size != 1:
        raise SimulationError(f"{name}: the sweep has no single point at {value:g} A")
    return int(found[0])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in EXPECTED:
        raise SimulationError(f"give one cell of {', '.join(EXPECTED)}")
    cell = sys.argv[1]
    settings = environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]
    try:
        temp, vddio = float(settings["temp"]), float(settings["vddio"])
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP {settings['temp']} or SIGNOFF_VDDIO {settings['vddio']} "
                              "is not a number") from None

    # Check the cell's diodes against the drawn ones
    try:
        groups = diode_groups(read_diodes(netlist, cell))
    except NetlistError as error:
        raise SimulationError(str(error)) from None
    if set(groups) != EXPECTED[cell]:
        found = ", ".join(f"{model} {anode} to {cathode}" for anode, cathode, model in sorted(groups)) or "none"
        raise SimulationError(f"{netlist}: {cell} has diodes {found}, not the drawn ones")
    ports = subckt_ports(netlist, cell)
    pairs = [(anode, cathode) for anode, cathode, _ in groups]
    missing = sorted({net for pair in pairs for net in pair} - set(ports))
    if missing:
        raise SimulationError(f"{netlist}: diode nets {', '.join(missing)} are not ports of {cell}")
    instance = f"xdut {' '.join(ports)} {cell}"

    for anode, cathode, _ in sorted(groups):
        name = label(anode, cathode)
        others = [pair for pair in pairs if pair != (anode, cathode)]
        bias = sources(ports, others, anode, cathode)

        # Force the current into the anode and return it through the cathode's source
        low, high = CURRENTS["1ma"], CURRENTS["10ma"]
        body = "\n".join([instance, f"ifwd 0 {anode} dc {low}", f"vcathode {cathode} 0 0", *bias,
                          f".temp {temp:g}", f".dc ifwd {low:g} {high:g} {high - low:g}"])
        table = run(folder, f"fwd_{name}", body, header, netlist, [f"v({anode})", "i(vcathode)"])
        sweep = table[next(iter(table))]
        for current, amps in CURRENTS.items():
            index = row(sweep, amps, name)
            check_stray(f"{name} at {current}", amps, float(table["i(vcathode)"][index]))
            print(f"fwd_{current}_{name}_v = {float(table[f'v({anode})'][index]):.4f}")

        # Reverse-bias at vddio and read the anode's source
        body = "\n".join([instance, f"vanode {anode} 0 0", f"vcathode {cathode} 0 {vddio}", *bias,
                          f".temp {temp:g}", f".option gmin={LEAK_GMIN:g}", ".op"])
        table = run(folder, f"leak_{name}", body, header, netlist, ["i(vanode)"], rows=1)
        print(f"leak_{name}_na = {abs(float(table['i(vanode)'][-1])) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"diodes: {error}", file=sys.stderr)
        sys.exit(1)
