"""Output driver by second routes."""

import math
from dataclasses import dataclass

import numpy as np

from ..netlist import NetlistError, read_netlist
from ..sim import CLAMPS, SimulationError, clamp_gate, run
from .bidir import CELL, DRIVE_DROP, DRIVER_GATES, TOGGLE_AT, TOGGLE_HELD, decks
from .clamps import BOLTZMANN, CHARGE, EPS0
from .kitmodels import CORNERS, kit

CARDS = {"n": "sg13g2_hv_nmos_psp", "p": "sg13g2_hv_pmos_psp"}
SOURCE_RAILS = {"n": "iovss", "p": "iovdd"}
DRIVE_DECKS = {"n": "low", "p": "high"}

# PSP takes silicon's permittivity as 11.8, and its charges and the hand current depend on it
EPS_SILICON = 11.8 * EPS0
QUANTUM = {"n": 5.951993, "p": 7.448711}
POCKET_SPREAD = 7.5e10
SURFACE_ROUNDS = 100

# Hand and ngspice drive currents agree within this share of the simulated current
DRIVE_TOLERANCE = 0.10


# Channel of one finger

@dataclass
class Channel:
    """One finger's local parameters at a temperature, after PSP's geometry and temperature rules."""
    pmos: bool
    phit: float
    phit_states: float
    flatband: float
    phib: float
    body: float
    doping_rise: float
    doping_onset: float
    dibl: float
    dibl_bulk: float
    poly: float
    beta: float
    mobility_field: float
    mobility_exponent: float
    field_weight: float
    field_scale: float
    series: float
    series_gate: float
    thesat: float
    thesat_gate: float
    saturation_exponent: float


def channel(card, temp, w, l, pmos):
    """A finger of W by L of this card at temp in degrees C."""
    kelvin, reference = temp + 273.15, card["tr"] + 273.15
    phit = BOLTZMANN * kelvin / CHARGE
    ratio = reference / kelvin
    warming = kelvin - reference

    # Scale the geometry
    inverse_l, inverse_w = 1e-6 / l, 1e-6 / w
    le = l + card["lvaro"] * (1 + card["lvarl"] * inverse_l) * (1 + card["lvarw"] * inverse_w) - 2 * card["lap"]
    we = w + card["wvaro"] * (1 + card["wvarl"] * inverse_l) * (1 + card["wvarw"] * inverse_w) - 2 * card["wot"]
    ile, iwe = 1e-6 / le, 1e-6 / we

    # Flat band and oxide
    flatband = card["vfbo"] + card["vfbl"] * ile + card["vfbw"] * iwe + card["vfblw"] * ile * iwe
    drift = card["stvfbo"] + card["stvfbl"] * ile + card["stvfbw"] * iwe + card["stvfblw"] * ile * iwe
    flatband += drift * warming * (1 + card["st2vfbo"] * warming)
    cox = EPS0 * card["epsroxo"] / card["toxo"]

    # Doping with its pockets
    base = card["nsubo"] * max(1 + card["nsubw"] * iwe * math.log(1 + we / card["wseg"]), 1e-3)
    pocket = card["npck"] * max(1 + card["npckw"] * iwe * math.log(1 + we / card["wsegp"]), 1e-3)
    pocket_length = card["lpck"] * max(1 + card["lpckw"] * iwe * math.log(1 + we / card["wsegp"]), 1e-3)
    if le <= 2 * pocket_length:
        raise NetlistError(f"L of {l * 1e6:g} um lies below the pocket rule of the hand calculation")
    step = math.sqrt(base + 0.5 * pocket) - math.sqrt(base)
    doping = (math.sqrt(base) + POCKET_SPREAD * math.log(1 + 2 * pocket_length / le
                                                          * math.expm1(step / POCKET_SPREAD))) ** 2
    doping *= 1 - card["fol1"] * ile - card["fol2"] * ile * ile

    # Surface potential at inversion, with the quantum shift
    shift = (card["dphibo"] + card["dphibl"] * ile ** card["dphiblexp"] + card["dphibw"] * iwe
             + card["dphiblw"] * ile * iwe)
    gap = 1.179 - 9.025e-5 * kelvin - 3.05e-7 * kelvin ** 2
    density = (1.045 + 4.5e-4 * kelvin) * (0.523 + 1.4e-3 * kelvin - 1.48e-6 * kelvin ** 2) * kelvin ** 2 / 9e4
    density = max(density, 1e-3)
    phib = max(gap + shift + 2 * phit * math.log(doping * density ** -0.75 * 4e-26), 0.05)
    body = math.sqrt(2 * CHARGE * doping * EPS_SILICON) / cox
    quantum = 0.4 * QUANTUM["p" if pmos else "n"] * card["qmc"] * cox ** (2 / 3)
    bulk_charge = body * math.sqrt(phib)
    lift = 0.75 * quantum * bulk_charge ** (2 / 3)
    phib += lift
    body *= 1 + 4 / 3 * lift / bulk_charge

    # Interface states, DIBL and the poly gate
    states = ((card["cto"] + card["ctl"] * ile ** card["ctlexp"]) * (1 + card["ctw"] * iwe)
              * (1 + card["ctlw"] * ile * iwe))
    phit_states = phit * (1 + max(states, 0.0) * ratio ** card["stcto"])
    dibl = card["cfl"] * ile ** card["cflexp"] * (1 + card["cfw"] * iwe)
    poly_doping = max(card["npo"] * max(1e-6, 1 + card["npl"] * ile), 8e7 / card["toxo"] ** 2, 5e24)
    poly = cox * cox / (2 * CHARGE * poly_doping * EPS_SILICON)

    # Mobility, series resistance and velocity saturation
    first = card["fbet1"] * (1 + card["fbet1w"] * iwe)
    first_length = card["lp1"] * max(1 + card["lp1w"] * iwe, 1e-3)
    length_factor = max(1 + first * first_length / le * -math.expm1(-le / first_length)
                        + card["fbet2"] * card["lp2"] / le * -math.expm1(-le / card["lp2"]), 1e-15)
    width_factor = 1 + card["betw1"] * iwe + card["betw2"] * iwe * math.log(1 + we / card["wbet"])
    beta_exponent = card["stbeto"] + card["stbetl"] * ile + card["stbetw"] * iwe + card["stbetlw"] * ile * iwe
    beta = card["uo"] * we / (length_factor * le) * width_factor * ratio ** beta_exponent * cox
    mobility_field = card["mueo"] * (1 + card["muew"] * iwe) * ratio ** card["stmueo"]
    mobility_exponent = card["themuo"] * ratio ** card["stthemuo"]
    series = 2 * beta * card["rsw1"] * iwe * (1 + card["rsw2"] * iwe) * ratio ** card["strso"]
    thesat = ((card["thesato"] + card["thesatl"] * width_factor / length_factor * ile ** card["thesatlexp"])
              * (1 + card["thesatw"] * iwe) * (1 + card["thesatlw"] * ile * iwe))
    thesat_exponent = (card["stthesato"] + card["stthesatl"] * ile + card["stthesatw"] * iwe
                       + card["stthesatlw"] * ile * iwe)
    thesat *= ratio ** thesat_exponent
    field_weight = (1 / 3 if pmos else 0.5) * card["fetao"]
    return Channel(pmos, phit, phit_states, flatband, phib, body, card["dnsubo"], card["vnsubo"], dibl,
                   card["cfbo"], poly, beta, mobility_field, mobility_exponent, field_weight,
                   1e-8 * cox / EPS_SILICON, series, card["rsgo"], thesat, card["thesatgo"],
                   card["axo"] / (1 + card["axl"] * ile))


def surface(finger, gamma, gate, potential):
    """Surface potential where the channel's quasi-Fermi potential is potential, by bisection."""
    phit = finger.phit

    def oxide(psi):
        drop = gate - psi
        return drop if drop <= 0 else (math.sqrt(1 + 4 * finger.poly * drop) - 1) / (2 * finger.poly)

    def excess(psi):
        x = psi / phit
        charge = x - 1 + math.exp(-x) + math.exp(-(finger.phib + potential) / phit) * (math.expm1(x) - x)
        return oxide(psi) - gamma * math.sqrt(max(phit * charge, 0.0))

    low, high = 0.0, gate
    for _ in range(SURFACE_ROUNDS):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    psi = 0.5 * (low + high)
    return psi, oxide(psi) - gamma * math.sqrt(psi - phit)


def finger_amps(finger, vgs, vds):
    """Channel current of one finger with its source on its bulk, by PSP's mid-point form.

    I = beta (qim + alpha phit) dpsi / Gvsat, where qim and qbm are the inversion and bulk charges
    over Cox at the middle of the channel, dpsi the surface potential across it at the effective drain voltage,
    alpha = 1 + gamma / (2 sqrt(psim - phit)), and Gvsat the mobility, series resistance and
    velocity saturation together:
    Gmob = 1 + (E0 MUE (qbm + eta qim))^THEMU + 2 beta RS qim / (1 + RSG qim),
    Gvsat = Gmob (1 + sqrt(1 + 2 (theta dpsi)^2)) / 2, theta = THESAT (1 + THESATG qim) / Gmob.
    The surface potentials solve the charge-sheet equation at the source and at the drain, and the
    effective drain voltage is PSP's smoothed minimum of vds and the velocity-saturated pinch-off
    voltage. Channel-length modulation, Coulomb scattering (weak inversion only), the back-bias
    terms, impact ionisation and the junctions are left out.
    """
    # Raise the gate by DIBL on PSP's smoothed drain voltage
    drain = vds * vds / (math.sqrt(vds * vds + 0.01) + 0.1)
    gate = vgs - finger.flatband + finger.dibl * drain * (1 + finger.dibl_bulk * 0.5 * (vds - drain))
    gamma = finger.body * math.sqrt(1 + finger.doping_rise * max(0.0, vgs - finger.doping_onset))

    # Take the saturation voltage at the source
    psi_source, charge_source = surface(finger, gamma, gate, 0.0)
    slope = 1 + gamma / (2 * math.sqrt(psi_source - finger.phit))
    reduction = mobility(finger, gamma * math.sqrt(psi_source - finger.phit), charge_source)
    theta = finger.thesat * (1 + finger.thesat_gate * charge_source) / reduction
    pinch = charge_source / slope + finger.phit_states
    saturation = theta * pinch / math.sqrt(2)
    if finger.pmos:
        saturation /= math.sqrt(1 + saturation)
    share = 2 / (1 + math.sqrt(1 + 4 * saturation))
    product = share * saturation
    vdsat = pinch * share * (1 + 0.86 * (product * (1 - product * share) / (1 + 4 * product * product * share)))
    effective = vds * (1 + (vds / vdsat) ** finger.saturation_exponent) ** (-1 / finger.saturation_exponent)

    # Integrate the charge across the channel at its middle
    psi_drain, charge_drain = surface(finger, gamma, gate, effective)
    across = psi_drain - psi_source
    middle = 0.5 * (psi_source + psi_drain)
    inversion = 0.5 * (charge_source + charge_drain)
    slope = 1 + gamma / (2 * math.sqrt(middle - finger.phit))
    reduction = mobility(finger, gamma * math.sqrt(middle - finger.phit), inversion)
    theta = finger.thesat * (1 + finger.thesat_gate * inversion) / reduction
    squared = (theta * across) ** 2
    if finger.pmos:
        squared /= 1 + theta * across
    velocity = 0.5 * reduction * (1 + math.sqrt(1 + 2 * squared))
    return finger.beta * (inversion + slope * finger.phit_states) * across / velocity


def mobility(finger, bulk, inversion):
    """Gmob: the vertical field's and the series resistance's reduction of the current."""
    field = finger.field_scale * (bulk + finger.field_weight * inversion) * finger.mobility_field
    return 1 + field ** finger.mobility_exponent + finger.series * inversion / (1 + finger.series_gate * inversion)


# Drive current from a netlist

def output_fingers(netlist, polarity):
    """(W of a finger, L, fingers) of each line of the output transistor: its model on pad, gated by the driver."""
    model, gate, rail = CLAMPS[polarity], DRIVER_GATES[polarity], SOURCE_RAILS[polarity]
    found = []
    for device in netlist.devices:
        if device.model != model or device.nets[1] != gate or "pad" not in (device.nets[0], device.nets[2]):
            continue
        source = device.nets[2] if device.nets[0] == "pad" else device.nets[0]
        if source != rail:
            raise NetlistError(f"{netlist.path}: {device.name} on {gate} has its source on {source}, not {rail}")
        fingers = device.params.get("ng", 1.0)
        found.append((device.params["w"] / fingers, device.params["l"], fingers * device.params.get("m", 1.0)))
    if not found:
        raise NetlistError(f"{netlist.path}: no {model} on pad has its gate on {gate}")
    return found


def hand_drive(path, polarity, corner="typ", cell=CELL):
    """Current of the output transistor in A at the drive deck's bias: gate at the full rail, drain 0.4 V off its rail.

    Each finger is a long channel in strong inversion, as finger_amps describes, and the fingers add.
    """
    if polarity not in CARDS:
        raise ValueError(f"unknown polarity {polarity}")
    netlist = read_netlist(path, cell)
    found = output_fingers(netlist, polarity)
    kit_ = kit(corner)
    vddio = float(CORNERS[corner]["vddio"])
    card = kit_.cards[CARDS[polarity]]
    return sum(count * finger_amps(channel(card, kit_.temp, w, l, polarity == "p"), vddio, DRIVE_DROP)
               for w, l, count in found)


def simulated_drive(folder, head, netlist, polarity):
    """The cell's pad current in A from ngspice, with the drive deck of the bidirectional study."""
    name, body, signals, rows = next(entry for entry in decks() if entry[0] == DRIVE_DECKS[polarity])
    return abs(float(run(folder, name, "\n".join(body), head, netlist, signals, rows)["i(vpad)"][-1]))


def drive_difference(hand, simulated):
    return (hand - simulated) / simulated


# Driver edge on the lumped coupling network

RESISTORS = {"rhigh", "rppd", "rsil"}
RAILS = {"iovss": "0", "vss": "0", "iovdd": "{vddio}", "vdd": "{vdd}"}
TOGGLE_END = 2 * (TOGGLE_AT + TOGGLE_HELD)
EDGES = {"rise": (TOGGLE_AT, TOGGLE_AT + TOGGLE_HELD), "fall": (TOGGLE_AT + TOGGLE_HELD, TOGGLE_END)}
CLAMP_EDGES = {"n": "rise", "p": "fall"}
PWL_TOLERANCE = 0.5e-3  # V
LUMPED_STEP, LUMPED_LARGEST = 0.02e-9, 0.019e-9
HOLD_AFTER = 1e-6

# Lumped and full peaks agree within this many volts
EDGE_TOLERANCE = 5e-3


@dataclass
class Network:
    """Everything on a clamp's gate side: the gate net and the nets of its hold resistor."""
    gate: str
    rail: str
    side: set
    devices: list
    capacitors: list
    resistors: list
    tied: list


def coupling_network(path, polarity, cell=CELL):
    """The clamp's gate net, with its plate, its load, its hold resistor and the clamp's own fingers."""
    netlist = read_netlist(path, cell)
    gate = clamp_gate(path, CLAMPS[polarity])

    # Follow the hold resistor to its rail
    links = [(d.nets[0], d.nets[1]) for d in netlist.devices if d.model in RESISTORS]
    links += [(a, b) for a, b, _ in netlist.resistors]
    side, front = {gate}, [gate]
    while front:
        net = front.pop()
        for a, b in links:
            for near, far in ((a, b), (b, a)):
                if near == net and far not in side and far not in RAILS and far != "pad":
                    side.add(far)
                    front.append(far)

    # Gather the elements on that side
    devices = [d for d in netlist.devices if side & set(d.nets)]
    capacitors = [(a, b, value) for (a, b), value in netlist.wiring.items() if a != b and side & {a, b}]
    resistors = [(a, b, ohms) for a, b, ohms in netlist.resistors if side & {a, b}]
    known = side | set(RAILS) | {"pad"}
    nets = {n for d in devices for n in d.nets} | {n for a, b, _ in capacitors + resistors for n in (a, b)}
    return Network(gate, SOURCE_RAILS[polarity], side, devices, capacitors, resistors, sorted(nets - known))


def pad_drive(time, pad, end, tolerance=PWL_TOLERANCE):
    """The pad's samples before end, thinned until a straight line between kept samples stays within tolerance."""
    before = time < end
    time, pad = time[before], pad[before]
    keep = np.zeros(len(time), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = pad[first] + (pad[last] - pad[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(line - pad[inner])
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return time[keep], pad[keep]


def lumped_deck(network, time, pad, end, plate_scale=1.0):
    """The gate side alone, its pad driven by the samples and every other net at the clamp's rail."""
    def net(name):
        return name if name in network.side or name in RAILS or name == "pad" else network.rail

    lines = [f"* {network.gate} alone" + (f", plate times {plate_scale:g}" if plate_scale != 1.0 else "")]
    for device in network.devices:
        values = " ".join(f"{key}={value:.10g}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(net(n) for n in device.nets)} {device.model} {values}")
    for i, (a, b, farads) in enumerate(network.capacitors):
        scale = plate_scale if "pad" in (a, b) else 1.0
        lines.append(f"cnet{i} {net(a)} {net(b)} {farads * scale:.10g}")
    for i, (a, b, ohms) in enumerate(network.resistors):
        lines.append(f"rnet{i} {net(a)} {net(b)} {ohms:.10g}")
    lines += [f"v{rail} {rail} 0 {value}" for rail, value in RAILS.items()]

    # Hold the pad past the run's end, so that no corner of the drive falls on it
    points = " ".join(f"{t:.12g} {v:.6g}" for t, v in zip(time, pad))
    lines.append(f"vpad pad 0 pwl({points} {end + HOLD_AFTER:.12g} {pad[-1]:.6g})")

    # Keep the largest step off the output grid: with both at 0.02 ns, ngspice can end a run on a
    # step of 1e-23 s and stop there
    lines.append(f".tran {LUMPED_STEP:g} {end:.12g} 0 {LUMPED_LARGEST:g}")
    return "\n".join(lines)


def gate_drive(table, polarity, vector):
    """The clamp's turn-on drive: its gate against iovss, or iovdd against its gate."""
    return table[vector] if polarity == "n" else table["v(iovdd)"] - table[vector]


def toggle(folder, head, netlist):
    """The drive study's toggle run on the netlist: the cell's own driver swings its unloaded pad."""
    name, body, signals, rows = next(entry for entry in decks() if entry[0] == "toggle")
    return run(folder, name, "\n".join(body), head, netlist, signals, rows)


def full_peak(table, polarity, edge):
    """Peak turn-on drive of the clamp in the toggle run, within the edge's window."""
    vector = f"v(xdut.{'gn' if polarity == 'n' else 'gp'})"
    if vector not in table:
        raise SimulationError(f"the toggle run has no {vector}")
    start, end = EDGES[edge]
    inside = (table["time"] >= start) & (table["time"] < end)
    return float(np.max(gate_drive(table, polarity, vector)[inside]))


def lumped_peak(folder, head, netlist, polarity, table, edge, plate_scale=1.0, cell=CELL):
    """Peak turn-on drive of the clamp on its lumped network, driven by the toggle run's pad up to the edge's end.

    The run starts at 0 and takes the whole pad before the window too, because the gate still holds
    part of the earlier edge: at typ, 1 us after the rise, gp stands 0.3 V above iovdd.
    """
    network = coupling_network(netlist, polarity, cell)
    start, end = EDGES[edge]
    time, pad = pad_drive(table["time"], table["v(pad)"], end)
    name = f"lumped_{polarity}_{edge}" + (f"_plate{plate_scale:g}" if plate_scale != 1.0 else "")
    vector = f"v({network.gate})"
    result = run(folder, name, lumped_deck(network, time, pad, end, plate_scale), head, None, [vector, "v(iovdd)"])
    inside = (result["time"] >= start) & (result["time"] < end)
    if not inside.any():
        raise SimulationError(f"{folder}/{name}: no sample between {start:g} and {end:g} s")
    return float(np.max(gate_drive(result, polarity, vector)[inside]))
