"""Clamp gate hand calculation."""

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from ..kit import ROOT
from ..netlist import Netlist, NetlistError, read_netlist
from .clamps import Clamp, clamp_amps, clamp_charge, clamp_model, rail_model, rail_step
from .kitmodels import CORNERS, LOCKED, cmim_farads, kit, rhigh_end_farads, rhigh_ohms

THRESHOLDS = {
    ("ps", "typ"): 0.729, ("ps", "slow"): 0.689,
    ("nd", "typ"): 0.664, ("nd", "slow"): 0.599,
    ("rail", "typ"): 0.735, ("rail", "slow"): 0.694,
    ("vdd", "typ"): 0.735, ("vdd", "slow"): 0.694,
}
SOURCE_OHM = 50.0
# Each mode's gate, pad, clamp rail, the rail left floating, the clamp's card and the far clamp's, and the
# edge that its margin is taken on: its rise, the resistance it is driven through and the supply it reaches
MODES = {
    "ps": {"gate": "gn", "pad": "pad", "rail": "iovss", "floating": "iovdd", "clamp": "sg13_hv_nmos",
           "card": "sg13g2_hv_nmos_psp", "far": "sg13_hv_pmos", "other": "nd",
           "signal_rise": 0.1e-9, "signal_ohm": SOURCE_OHM, "supply": "vddio"},
    "nd": {"gate": "gp", "pad": "pad", "rail": "iovdd", "floating": "iovss", "clamp": "sg13_hv_pmos",
           "card": "sg13g2_hv_pmos_psp", "far": "sg13_hv_nmos", "other": "ps",
           "signal_rise": 0.1e-9, "signal_ohm": SOURCE_OHM, "supply": "vddio"},
    "rail": {"gate": "gc", "pad": "iovdd", "rail": "iovss", "floating": None, "clamp": "sg13_hv_nmos",
             "card": "sg13g2_hv_nmos_psp", "far": None, "other": None,
             "signal_rise": 1e-6, "signal_ohm": 0.0, "supply": "vddio"},
    "vdd": {"gate": "gc", "pad": "vdd", "rail": "iovss", "floating": None, "clamp": "sg13_hv_nmos",
            "card": "sg13g2_hv_nmos_psp", "far": None, "other": None,
            "signal_rise": 1e-6, "signal_ohm": 0.0, "supply": "vdd"},
}
DEFAULT_CELL = "ucp_in_cc"
PLATE_SPREAD = 0.09
RAIL_FARAD = 100e-12
LONGEST = 20e-6
STEP_LIMIT = 1e-9
# The pad's settling under the clamp's own current, in volts and rounds of false position
DROP_TOLERANCE = 1e-6
DROP_ROUNDS = 60
SOLVE_TOLERANCE = 1e-12  # V
SOLVE_ROUNDS = 100


# Gate node

@dataclass
class Line:
    """Charge of the hold resistor's body, weighted by each node's share of the divider."""
    self_farad: float
    self_tau: float
    coupling: dict
    tau: dict


@dataclass
class Gate:
    """Charge seen through the hold resistor: self_farad * v less coupling[net] * v(net), line included."""
    mode: str
    net: str
    pad: str
    coupling: dict
    self_farad: float
    load: float
    ohms: float
    clamp: Clamp
    line: Line
    rail: object


def gate(netlist, mode, corner, vth, plate_scale=1.0, net=None):
    """The gate net of mode's clamp, with its loads and resistor at corner."""
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode}")
    settings = MODES[mode]
    net, rail, pad = net or settings["gate"], settings["rail"], settings["pad"]
    if net not in netlist.nets():
        raise NetlistError(f"{netlist.path}: no gate net {net}")
    if net in (rail, pad):
        raise NetlistError(f"{netlist.path}: gate net {net} is the {'rail' if net == rail else 'pad'} itself")
    kit_ = kit(corner)

    # Collect the fingers of both clamps
    fingers = [d for d in netlist.devices if d.model == settings["clamp"] and d.nets[1] == net]
    if not fingers:
        raise NetlistError(f"{netlist.path}: no {settings['clamp']} finger on {net}")
    if not any(pad in (d.nets[0], d.nets[2]) for d in fingers):
        raise NetlistError(f"{netlist.path}: no {settings['clamp']} finger on {net} reaches the pad {pad}")
    far = [d for d in netlist.devices if d.model == settings["far"] and pad in (d.nets[0], d.nets[2])]

    # List every capacitance, the plate scaled
    # The rhigh body lies over the substrate, so in nd the floating iovss drags the gate through
    # about half of it; its end capacitances go in with the wiring.
    capacitors = []
    for (a, b), value in netlist.wiring.items():
        if a != b:
            scale = plate_scale if {a, b} == {net, pad} else 1.0
            capacitors.append((a, b, value * scale))
    load = 0.0
    for device in netlist.devices:
        if device.model == "cap_cmim":
            capacitors.append((device.nets[0], device.nets[1], cmim_farads(kit_, device)))
            if net in device.nets[:2]:
                load += cmim_farads(kit_, device)
        elif device.model == "rhigh" and len(device.nets) > 2:
            ends = rhigh_end_farads(kit_, device)
            capacitors += [(device.nets[0], device.nets[2], ends), (device.nets[1], device.nets[2], ends)]

    # Weight each charge by its node's share of the divider
    ohms, share, conductance = divider(netlist, kit_, net, rail)
    inner = [n for n in share if n not in (net, rail)]
    position = {n: i for i, n in enumerate(inner)}
    self_farad, coupling = 0.0, {}
    line_self, line_coupling = 0.0, {}
    node_farad = np.zeros(len(inner))
    to_net = {}
    for a, b, value in capacitors:
        for near, far_net in ((a, b), (b, a)):
            if near not in share or share[near] == 0.0:
                continue
            on_line = near in position or far_net in position
            if far_net in share:
                part = value * share[near] * (share[near] - share[far_net])
                self_farad += part
                line_self += part if on_line else 0.0
            else:
                self_farad += value * share[near] ** 2
                coupling[far_net] = coupling.get(far_net, 0.0) + value * share[near]
                if on_line:
                    line_self += value * share[near] ** 2
                    line_coupling[far_net] = line_coupling.get(far_net, 0.0) + value * share[near]
                    to_net.setdefault(far_net, np.zeros(len(inner)))[position[near]] += value
            if near in position and far_net not in position:
                node_farad[position[near]] += value

    # Take the line's delays from the first moment of its weighted charge
    weights = np.array([share[n] for n in inner])
    self_tau, tau = 0.0, {}
    if inner:
        spread = np.linalg.solve(conductance, np.diag(node_farad))
        weighted = weights * node_farad
        if weighted @ weights > 0:
            self_tau = float(weighted @ spread @ weights / (weighted @ weights))
        for other, farads in to_net.items():
            if weights @ farads > 0:
                tau[other] = float(weighted @ np.linalg.solve(conductance, farads) / (weights @ farads))

    clamp = clamp_model(kit_, kit_.cards[settings["card"]], fingers, pad, vth)
    far_rail = rail_model(kit_, kit_.cards[MODES[settings["other"]]["card"]], far, pad) if far else None
    line = Line(line_self, self_tau, line_coupling, tau)
    return Gate(mode, net, pad, coupling, self_farad, load, ohms, clamp, line, far_rail)


def divider(netlist, kit_, start, end):
    """Resistance from start to end, each node's voltage with start at 1 and end at 0, and the
    conductance matrix of the nodes between them."""
    branches = [(d.nets[0], d.nets[1], rhigh_ohms(kit_, d)) for d in netlist.devices if d.model == "rhigh"]
    branches += [(a, b, r) for a, b, r in netlist.resistors if r < 1e12]
    nodes = sorted({n for a, b, _ in branches for n in (a, b)} | {start, end})
    index = {n: i for i, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, r in branches:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / r
        matrix[j, j] += 1 / r
        matrix[i, j] -= 1 / r
        matrix[j, i] -= 1 / r

    # Hold both ends and leak every other node faintly to the end
    free = [i for i in range(len(nodes)) if i not in (index[start], index[end])]
    volts = np.zeros(len(nodes))
    volts[index[start]] = 1.0
    if free:
        reduced = matrix[np.ix_(free, free)] + np.eye(len(free)) * 1e-18
        volts[free] = np.linalg.solve(reduced, -matrix[np.ix_(free, [index[start]])][:, 0])
    current = float(matrix[index[start]] @ volts)
    if current < 1e-14:
        raise NetlistError(f"{netlist.path}: no resistor from {start} to {end}")

    # Keep the nodes that reach the gate without passing the rail
    reached, front = {start}, [start]
    while front:
        node = front.pop()
        for a, b, _ in branches:
            for near, far in ((a, b), (b, a)):
                if near == node and far not in reached and far != end:
                    reached.add(far)
                    front.append(far)
    share = {n: float(volts[index[n]]) for n in sorted(reached)}
    share[end] = 0.0
    inner = [index[n] for n in share if n not in (start, end)]
    return 1 / current, share, matrix[np.ix_(inner, inner)] + np.eye(len(inner)) * 1e-18


# Pulse response

def rail_volts(gate_, pad, floating):
    rails = {gate_.pad: pad}
    if MODES[gate_.mode]["floating"]:
        rails[MODES[gate_.mode]["floating"]] = floating
    return rails


def node_charge(gate_, volts, pad, floating, vth, line=True):
    """Gate charge, with the line settled or, with line False, without it."""
    rails = rail_volts(gate_, pad, floating)
    self_farad = gate_.self_farad - (0.0 if line else gate_.line.self_farad)
    linear = self_farad * volts
    for net, farads in gate_.coupling.items():
        if not line:
            farads -= gate_.line.coupling.get(net, 0.0)
        linear -= farads * rails.get(net, 0.0)
    return linear + clamp_charge(gate_.clamp, volts, pad, vth)


def pad_drop(gate_, charge, source, floating, vth, high, source_ohm):
    """Drop of the pad below the source while the clamp's own current flows through the source resistance.

    The pad and the coupled gate settle together: a lower pad couples less charge onto the gate and
    turns the clamp less on, so the pad is solved by false position between the rail and the source.
    """
    def excess(pad):
        volts = solve(gate_, charge, pad, floating, vth, high, line=False)
        return pad - source + source_ohm * clamp_amps(gate_.clamp, volts, pad, vth)

    if source_ohm <= 0 or source <= 0 or excess(source) < DROP_TOLERANCE:
        return 0.0
    low, high_pad = 0.0, source
    f_low, f_high = excess(low), excess(high_pad)
    side = 0
    for _ in range(DROP_ROUNDS):
        pad = (low * f_high - high_pad * f_low) / (f_high - f_low)
        value = excess(pad)
        if abs(value) < DROP_TOLERANCE:
            break
        if value > 0:
            high_pad, f_high = pad, value
            f_low = f_low / 2 if side == -1 else f_low
            side = -1
        else:
            low, f_low = pad, value
            f_high = f_high / 2 if side == 1 else f_high
            side = 1
    else:
        raise NetlistError(f"the pad under the clamp's own current did not settle in {DROP_ROUNDS} rounds")
    return source - pad


def solve(gate_, charge, pad, floating, vth, high, line=True):
    """Gate volts within +-high that hold charge, by false position with the Illinois step."""
    low, top = -high, high
    f_low = node_charge(gate_, low, pad, floating, vth, line) - charge
    f_top = node_charge(gate_, top, pad, floating, vth, line) - charge
    if f_low >= 0:
        return low
    if f_top <= 0:
        return top
    side = 0
    for _ in range(SOLVE_ROUNDS):
        middle = (low * f_top - top * f_low) / (f_top - f_low)
        value = node_charge(gate_, middle, pad, floating, vth, line) - charge
        if value < 0:
            low, f_low = middle, value
            f_top = f_top / 2 if side == -1 else f_top
            side = -1
        else:
            top, f_top = middle, value
            f_low = f_low / 2 if side == 1 else f_low
            side = 1
        if top - low < SOLVE_TOLERANCE or value == 0:
            return middle
    raise NetlistError(f"the gate voltage did not settle in {SOLVE_ROUNDS} rounds")


@dataclass
class Response:
    peak: float
    peak_time: float
    rise_time: float
    fall_time: float
    hold: float


def response(gate_, pulse_volts, rise_s, vth, source_ohm=SOURCE_OHM, rail_farad=RAIL_FARAD, until=LONGEST):
    """Gate voltage through the pulse's edge and after it, with its time beyond vth."""
    slope = pulse_volts / rise_s
    line = gate_.line
    charge = node_charge(gate_, 0.0, 0.0, 0.0, vth)
    line_self, line_rails = 0.0, {net: 0.0 for net in line.coupling}
    slowest = max([line.self_tau, *line.tau.values(), rise_s])

    # Step the source, the floating rail, the line and the gate together
    time, volts, pad, floating = 0.0, 0.0, 0.0, 0.0
    peak, peak_time, rise_time, fall_time = 0.0, 0.0, None, None
    while time < until:
        dt = rise_s / 100 if time < 3 * rise_s else min(max(time / 100, rise_s / 100), STEP_LIMIT)
        time += dt
        source = min(slope * time, pulse_volts)
        held = charge - line_self - sum(line_rails.values())
        source -= pad_drop(gate_, held, source, floating, vth, 2 * pulse_volts + 1, source_ohm)
        pad, floating = rail_step(gate_.rail, source, floating, dt, source_ohm, rail_farad)
        rails = rail_volts(gate_, pad, floating)

        # Let the line's charge follow the gate and the rails with its own delays
        if line.self_tau > 0:
            line_self += (line.self_farad * volts - line_self) * -math.expm1(-dt / line.self_tau)
        else:
            line_self = line.self_farad * volts
        for net, farads in line.coupling.items():
            target = -farads * rails.get(net, 0.0)
            tau = line.tau.get(net, 0.0)
            line_rails[net] += (target - line_rails[net]) * (-math.expm1(-dt / tau) if tau > 0 else 1.0)

        previous = volts
        volts = solve(gate_, charge - line_self - sum(line_rails.values()), pad, floating, vth,
                      2 * pulse_volts + 1, line=False)
        charge -= (volts + previous) / 2 / gate_.ohms * dt

        # Note the crossings and the peak
        if rise_time is None and volts > vth:
            rise_time = time - dt * (volts - vth) / max(volts - previous, 1e-12)
        if volts > peak:
            peak, peak_time = volts, time
        if rise_time is not None and volts <= vth:
            fall_time = time - dt * (vth - volts) / max(previous - volts, 1e-12)
            break
        if rise_time is None and time > 3 * rise_s + 5 * slowest and volts < 0.9 * peak:
            break
    hold = 0.0
    if rise_time is not None:
        hold = (fall_time if fall_time is not None else time) - rise_time
    return Response(peak, peak_time, rise_time or 0.0, fall_time or 0.0, hold)


def peak(netlist, mode, pulse_volts, rise_s, corner, vth, plate_scale=1.0, net=None):
    """Peak gate volts (relative to the clamp's source rail, positive towards turn-on)."""
    netlist = netlist if isinstance(netlist, Netlist) else read_netlist(netlist)
    return response(gate(netlist, mode, corner, vth, plate_scale, net), pulse_volts, rise_s, vth).peak


def hold(netlist, mode, pulse_volts, rise_s, corner, vth, plate_scale=1.0, net=None):
    """Seconds the gate stays beyond vth."""
    netlist = netlist if isinstance(netlist, Netlist) else read_netlist(netlist)
    return response(gate(netlist, mode, corner, vth, plate_scale, net), pulse_volts, rise_s, vth).hold


# Datasheet extremes

def worst(values):
    """The entry with the smallest figure, as (key, figure)."""
    return min(values.items(), key=lambda item: item[1])


def report(netlist, mode, pulse_volts=5.625, rise_s=10e-9, vth=None, net=None):
    """Hold at the rhigh low-resistance corner at 125 C and the margins over the plate spread."""
    netlist = netlist if isinstance(netlist, Netlist) else read_netlist(netlist)
    lines = {}
    limit = vth if vth is not None else THRESHOLDS[(mode, "slow")]
    lines["hold_rlow_ns"] = hold(netlist, mode, pulse_volts, rise_s, "rlow", limit, net=net) * 1e9
    for corner in ("typ", "slow"):
        threshold = vth if vth is not None else THRESHOLDS[(mode, corner)]
        supply = CORNERS[corner][MODES[mode]["supply"]]
        overdrive, margin = {}, {}
        for end, scale in (("low", 1 - PLATE_SPREAD), ("high", 1 + PLATE_SPREAD)):
            overdrive[end] = peak(netlist, mode, pulse_volts, rise_s, corner, threshold, scale, net=net) - threshold

            # Drive the pad to its supply with every other supply on, so no rail floats behind it
            # A supply pad sees its power-up ramp rather than a signal edge.
            node = gate(netlist, mode, corner, threshold, scale, net=net)
            signal = response(node, supply, MODES[mode]["signal_rise"], threshold,
                              source_ohm=MODES[mode]["signal_ohm"], rail_farad=0.0)
            margin[end] = threshold - signal.peak
        lines[f"overdrive_{corner}_v"] = worst(overdrive)[1]
        lines[f"margin_{corner}_v"] = worst(margin)[1]
    return lines


def hand_beside(netlist, suffix, peak, hold, *options):
    """Print the hand calculation beside a simulated peak and hold; leave it out where it cannot read the netlist.

    A planted fault can remove the net that the calculation needs, and the rows must then fail for
    want of a value rather than the bench ending in an error.
    """
    command = [sys.executable, "-m", "ucp.study.handcalc", str(netlist), *options]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        print(f"# hand calculation left out: {(done.stderr or done.stdout).strip()[:200]}")
        return
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    hand_peak, hand_hold = float(figures["hand_peak_v"]), float(figures["hand_hold_ns"])
    print(f"hand_peak{suffix}_v = {hand_peak:.4f}")
    print(f"hand_hold{suffix}_ns_calc = {hand_hold:.2f}")
    print(f"hand_peak{suffix}_pct = {abs(hand_peak - peak) / peak * 100:.2f}")
    print(f"hand_hold{suffix}_pct = {abs(hand_hold - hold) / max(hold, 1e-9) * 100:.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.study.handcalc")
    parser.add_argument("netlist")
    parser.add_argument("--mode", choices=sorted(MODES), default="ps")
    parser.add_argument("--corner", choices=[corner["name"] for corner in LOCKED], default="typ")
    parser.add_argument("--vth", type=float)
    parser.add_argument("--pulse", type=float, default=5.625)
    parser.add_argument("--rise", type=float, default=10e-9)
    parser.add_argument("--report", action="store_true")
    parser.add_argument("--cell", default=DEFAULT_CELL)
    parser.add_argument("--gate", help="gate net, by default gn in ps, gp in nd and gc in rail mode")
    options = parser.parse_args(arguments)
    vth = options.vth if options.vth is not None else THRESHOLDS[(options.mode, options.corner)]
    net = options.gate or MODES[options.mode]["gate"]
    try:
        netlist = read_netlist(options.netlist, options.cell)
        result = response(gate(netlist, options.mode, options.corner, vth, net=net), options.pulse, options.rise, vth)
        extremes = report(netlist, options.mode, options.pulse, options.rise, net=net) if options.report else {}
    except NetlistError as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 2
    print(f"hand_peak_v = {result.peak:.4f}")
    print(f"hand_hold_ns = {result.hold * 1e9:.2f}")
    for name, value in extremes.items():
        print(f"hand_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())