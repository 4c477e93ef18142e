"""Charge models of the clamp gate and of the far clamp that drags the floating rail."""

import math
from dataclasses import dataclass

EPS0 = 8.8541878e-12
EPS_SI = 11.7 * EPS0
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
VDS_SWEEP = 0.1
SILICON_GAP = 1.12


# Clamp gate charge

@dataclass
class Clamp:
    """The clamp fingers on one gate net, in the frame where the clamp turns on for positive gate volts."""
    cox_area: float
    gamma: float
    flatband: float
    overlap_pad: float
    overlap_rail: float
    gamma_overlap: float
    gate_bulk: float
    dibl: float
    specific_amps: float
    slope: float
    thermal_volts: float


def clamp_model(kit_, card, fingers, pad, vth):
    toxo = card["toxo"]
    cox = EPS0 * card["epsroxo"] / toxo
    cox_overlap = EPS0 * card["epsroxo"] / card["toxovo"]
    area, overlap_pad, overlap_rail, gate_bulk, ratio, lengths = 0.0, 0.0, 0.0, 0.0, 0.0, []
    for device in fingers:
        w, l = device.params["w"], device.params["l"]
        count = device.params.get("m", 1.0) * device.params.get("ng", 1.0)
        le = l + card["lvaro"] - 2 * card["lap"]
        we = w - 2 * card["wot"]
        area += count * (le + card["dlq"]) * (we - card["dwq"])
        ratio += count * we / le
        lengths.append(le)
        drain, source = device.nets[0], device.nets[2]
        for side in (drain, source):
            if side == pad:
                overlap_pad += count * cox_overlap * card["lov"] * we
            else:
                overlap_rail += count * cox_overlap * card["lov"] * we
        gate_bulk += count * card["cgbovl"]
    length = sum(lengths) / len(lengths)
    nsub = card["nsubo"] + card["npck"] * min(1.0, 2 * card["lpck"] / length)
    gamma = math.sqrt(2 * CHARGE * EPS_SI * nsub) / cox
    flatband = (card["vfbo"] + card["vfbl"] * 1e-6 / length
                + card["stvfbo"] * (kit_.temp - card["tr"]))
    gamma_overlap = math.sqrt(2 * CHARGE * EPS_SI * card["novo"]) / cox_overlap
    dibl = card["cfl"] * (1e-6 / length) ** card["cflexp"]

    # Channel current: the specific current and slope factor of the far clamp's model, at this gate's threshold
    kelvin = kit_.temp + 273.15
    vt = BOLTZMANN * kelvin / CHARGE
    surface = 2 * vt * math.log(nsub / intrinsic_density(kelvin)) + card["dphibo"]
    slope = 1 + gamma / (2 * math.sqrt(surface))
    mobility = card["uo"] * (kelvin / (card["tr"] + 273.15)) ** -card["stbeto"]
    specific = 2 * slope * mobility * cox * ratio * vt * vt
    return Clamp(cox * area, gamma, flatband, overlap_pad, overlap_rail, gamma_overlap, gate_bulk, dibl,
                 specific, slope, vt)


def depletion_charge(volts, gamma):
    """Gate charge per unit oxide capacitance of a region biased volts above its flat band."""
    if volts <= 0:
        return volts
    surface = (math.sqrt(gamma * gamma / 4 + volts) - gamma / 2) ** 2
    return volts - surface


def overlap_charge(volts, gamma):
    """Overlap charge per unit capacitance; the overlap depletes rather than inverts when negative."""
    if volts >= 0:
        return volts
    root = (-gamma + math.sqrt(gamma * gamma - 4 * volts)) / 2
    return -gamma * root


def clamp_charge(clamp, gate, pad, vth):
    """Gate charge of the clamp fingers with the rail at zero and the drains at pad."""
    start = onset(clamp, pad, vth)
    body = clamp.cox_area * depletion_charge(min(gate, start) - clamp.flatband, clamp.gamma)
    inversion = clamp.cox_area * 2 / 3 * max(gate - start, 0.0)
    overlaps = (clamp.overlap_pad * overlap_charge(gate - pad, clamp.gamma_overlap)
                + clamp.overlap_rail * overlap_charge(gate, clamp.gamma_overlap)
                + clamp.gate_bulk * gate)
    return body + inversion + overlaps


def onset(clamp, pad, vth):
    """The clamp's threshold with its drains at pad: vth, taken at a small drain, less the drain's pull."""
    return vth - VDS_SWEEP / 2 - clamp.dibl * max(pad - VDS_SWEEP, 0.0)


def clamp_amps(clamp, gate, pad, vth):
    """Channel current of the clamp fingers from the pad to the rail, without mobility reduction."""
    pinch = (gate - onset(clamp, pad, vth)) / clamp.slope
    twice = 2 * clamp.thermal_volts

    def branch(volts):
        return math.log1p(math.exp(min(volts / twice, 300.0))) ** 2

    return clamp.specific_amps * (branch(pinch) - branch(pinch - max(pad, 0.0)))


# Floating rail

@dataclass
class Rail:
    """The far clamp, which drags the floating rail after the pad, in the frame of the pulse."""
    specific_amps: float
    pinch_volts: float
    thermal_volts: float
    junction_amps: float
    series_ohms: float


def intrinsic_density(kelvin):
    """Intrinsic carrier density of silicon in m^-3."""
    return 1.0e16 * (kelvin / 300.0) ** 1.5 * math.exp(SILICON_GAP / 2 * CHARGE / BOLTZMANN * (1 / 300.0 - 1 / kelvin))


def rail_model(kit_, card, devices, pad="pad"):
    """The far clamp as a channel with its gate at its bulk, beside its pad-side drain junctions."""
    kelvin = kit_.temp + 273.15
    vt = BOLTZMANN * kelvin / CHARGE
    cox = EPS0 * card["epsroxo"] / card["toxo"]
    ratio, saturation, lengths = 0.0, 0.0, []
    for device in devices:
        w, l = device.params["w"], device.params["l"]
        count = device.params.get("m", 1.0) * device.params.get("ng", 1.0)
        length = l + card["lvaro"] - 2 * card["lap"]
        ratio += count * (w - 2 * card["wot"]) / length
        lengths.append(length)
        side = "d" if device.nets[0] == pad else "s"
        area = device.params.get(f"a{side}", 0.0)
        perimeter = device.params.get(f"p{side}", 0.0)
        saturation += count * (card["idsatrbot"] * area + card["idsatrsti"] * perimeter)

    # Scale the junction with the square of the intrinsic density from the card's reference
    reference = card.get("trj", card["tr"]) + 273.15
    scale = (intrinsic_density(kelvin) / intrinsic_density(reference)) ** 2

    # Threshold at zero bulk bias from the card's doping and flat band
    length = sum(lengths) / len(lengths)
    nsub = card["nsubo"] + card["npck"] * min(1.0, 2 * card["lpck"] / length)
    gamma = math.sqrt(2 * CHARGE * EPS_SI * nsub) / cox
    surface = 2 * vt * math.log(nsub / intrinsic_density(kelvin)) + card["dphibo"]
    flatband = (card["vfbo"] + card["vfbl"] * 1e-6 / length + card["stvfbo"] * (kit_.temp - card["tr"]))
    threshold = flatband + surface + gamma * math.sqrt(surface)
    slope = 1 + gamma / (2 * math.sqrt(surface))
    mobility = card["uo"] * (kelvin / (card["tr"] + 273.15)) ** -card["stbeto"]
    specific = 2 * slope * mobility * cox * ratio * vt * vt
    return Rail(specific, threshold / slope, vt, saturation * scale, junction_ohms(card, devices))


def junction_ohms(card, devices):
    """Series resistance of the far clamp's drain junctions and bulk."""
    # The card's rjundo and rbulko were read with l = w = 1, leaving their coefficients.
    conductance = 0.0
    for device in devices:
        w, l = device.params["w"], device.params["l"]
        conductance += 1 / (card["rjundo"] * l / w + card["rbulko"] / w)
    return 1 / conductance if conductance else float("inf")


def rail_amps(rail, volts):
    """Current of the far clamp with volts across its channel and junctions."""
    ratio = min((volts - rail.pinch_volts) / (2 * rail.thermal_volts), 300.0)
    channel = rail.specific_amps * math.log1p(math.exp(ratio)) ** 2
    junction = rail.junction_amps * math.expm1(min(volts / rail.thermal_volts, 300.0))
    return channel + junction


def rail_step(rail, source, floating, dt, source_ohm, rail_farad):
    """Pad and floating rail one step on, with the rail's charge drawn through the far clamp."""
    if rail is None or rail_farad <= 0 or source <= floating:
        return source, floating
    path = source_ohm + rail.series_ohms + dt / rail_farad
    low, high = 0.0, source - floating
    for _ in range(50):
        middle = (low + high) / 2
        if source - floating - rail_amps(rail, middle) * path > middle:
            low = middle
        else:
            high = middle
    amps = rail_amps(rail, low)
    return source - source_ohm * amps, floating + amps * dt / rail_farad
