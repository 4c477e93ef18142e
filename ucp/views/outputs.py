"""Output arcs of a three-state pad."""

import time
from dataclasses import dataclass

import numpy as np

from ..sim import run
from .edges import crossing, integral, secant_search
from .jobs import (EDGES, HOLD_DOUBLINGS, LEAD, MAX_TRANSITION, OPTIONS, POWER_PINS, SETTLED, SLEW_SHARE, STEP,
                   CharacterisationError, Unsettled, fixture, rails)

# Table indices of the kit's sg13g2_IOPadInOut4mA for c2p and c2p_en to pad, in ns and pF
SLEWS = (0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5)
LOADS = (1.0, 2.0, 3.0, 4.0, 7.0, 10.0)

# The path from c2p through the unloaded pad to p2c, on a coarser grid within the same ranges: its delay is the
# driver's into the pad's own capacitance and the receiver's
LOOP_SLEWS = (0.02, 0.33, 2.5)
LOOP_LOADS = (0.024, 0.096, 0.24)

# Limit of c2p and c2p_en, the kit's
INPUT_MAX_TRANSITION = 2.5

# A disabled pad is pulled through this resistance to the rail it does not stand at, and its disable delay ends
# when it has moved this share of iovdd
PULL = 1e3
RELEASE = 0.1

# Hold a released pad this many time constants of the pull and the load, enough to come 90 % of its way
PULL_TIMES = 3

# The driver holds the pad this near its rail against the pull, as a share of iovdd
DRIVEN = 0.25

# Start each hold at this, and this much more a pF of pad load, enough for the slow corner's edges
HOLD_OUT = 6e-9
HOLD_PER_PF = 0.5e-9

# Hold after each edge of c2p with the pad loaded, so that its energy includes the coupled clamps' current, which
# lasts microseconds after a pad edge
ENERGY_HOLD = 20e-6

# Let ngspice take long steps where nothing moves; its truncation error control keeps the edges fine
MAX_STEP = 1e-6

# Edge of c2p or c2p_en that is not timed
QUICK = 20e-12


@dataclass
class Output:
    delay: dict
    transition: dict
    energy: dict
    window: dict
    capacitance: dict


def ramp_points(events, low, high):
    """PWL text of a signal that starts low and ramps at each (time, level, length)."""
    points, level = [f"0 {low:g}"], low
    for start, target, length in events:
        points += [f"{start:.12g} {level:g}", f"{start + length:.12g} {target:g}"]
        level = target
    return "pwl(" + " ".join(points) + ")"


def levels(job):
    volts = rails(job.corner)
    return volts["vdd"], volts["iovdd"]


# c2p and c2p_en to pad, and c2p to p2c through the pad

def drive_times(slew, hold, enables=True):
    """Edges of c2p with the driver enabled, each held ENERGY_HOLD, then of c2p_en: release low, enable high,
    release high, enable low."""
    ramp = slew / SLEW_SHARE
    step = ramp + hold
    long = ramp + ENERGY_HOLD if enables else step
    enable = LEAD + 2 * long
    times = {"ramp": ramp, "hold": hold, "rise": LEAD, "fall": LEAD + long, "release_low": enable,
             "enable_rise": enable + step, "release_high": enable + 2 * step, "enable_fall": enable + 3 * step,
             "stop": enable + 4 * step if enables else enable}
    times |= {f"{edge}_end": times[edge] + ramp for edge in EDGES}
    return times


def drive_deck(job, slew, pad_load, p2c_load, hold, enables=True):
    vdd, _ = levels(job)
    times = drive_times(slew, hold, enables)
    ramp = times["ramp"]
    data = [(times["rise"], vdd, ramp), (times["fall"], 0, ramp),
            (times["release_low"] + ramp + hold / 2, vdd, QUICK), (times["release_high"] + ramp + hold / 2, 0, QUICK)]
    enable = [(times["release_low"], 0, ramp), (times["enable_rise"], vdd, ramp), (times["release_high"], 0, ramp),
              (times["enable_fall"], vdd, ramp)]
    lines = fixture(job, held=False) + [
        f"vc2p c2p 0 {ramp_points(data, 0, vdd)}", f"vc2p_en c2p_en 0 {ramp_points(enable, vdd, vdd)}",
        f"cp2c p2c 0 {p2c_load:.6g}", OPTIONS, f".tran {STEP:.6g} {times['stop']:.6g} 0 {MAX_STEP:.6g}"]
    if pad_load > 0:
        lines.insert(-2, f"cpad pad 0 {pad_load:.6g}")
    return "\n".join(lines), times


def measure_drive(table, volts, times, load, output="pad", enables=True):
    """Delays and transitions after c2p and c2p_en, the supplies' energy and c2p's and c2p_en's charge."""
    time = table["time"]
    out = table[f"v({output})"]
    vdd = volts["vdd"]
    swing = volts["iovdd"] if output == "pad" else vdd
    if abs(out[0]) > SETTLED * swing:
        raise CharacterisationError(f"{output} starts at {out[0]:.4g} V with c2p low and the driver enabled")
    found = {"delay": {}, "transition": {}, "energy": {}, "window": {}, "capacitance": {}}
    ends = {"rise": times["fall"], "fall": times["release_low"], "enable_rise": times["release_high"],
            "enable_fall": times["stop"]}
    for edge in ("rise", "fall", "enable_rise", "enable_fall") if enables else EDGES:
        rising = edge.endswith("rise")
        source = "c2p_en" if edge.startswith("enable") else "c2p"
        start, end = times[edge], ends[edge]

        # Check that the released pad kept its level
        if source == "c2p_en":
            before = float(np.interp(start, time, out))
            if abs(before - (0.0 if rising else swing)) > DRIVEN * swing:
                raise CharacterisationError(f"the released {output} stands at {before:.4g} V before c2p_en "
                                            f"enables its {edge[7:]}")

        # Time the edge and check that the output settles before the next
        middle = crossing(time, table[f"v({source})"], vdd / 2, start, rising or source == "c2p_en", source)
        low = crossing(time, out, 0.1 * swing, start, rising, output)
        high = crossing(time, out, 0.9 * swing, start, rising, output)
        half = crossing(time, out, swing / 2, start, rising, output)
        final = float(np.interp(end, time, out))
        if abs(final - (swing if rising else 0.0)) > SETTLED * swing or max(low, high, half) > end:
            raise Unsettled(f"{output} is at {final:.4g} V {(end - start) * 1e9:.4g} ns after the {edge} edge")
        found["delay"][edge] = half - middle
        found["transition"][edge] = abs(high - low)
        if source == "c2p_en":
            continue

        # Sum the supplies' energy, less the load's CV2 on iovdd's rise
        for pin in POWER_PINS:
            energy = -volts[pin] * integral(time, table[f"i(v{pin})"], start, end)
            if rising and pin == "iovdd" and output == "pad":
                energy -= load * volts["iovdd"] ** 2
            found["energy"][edge, pin] = energy
        found["window"][edge] = end - start

    # Count each input's charge over its ramps
    for source, edges in (("c2p", ("rise", "fall")), ("c2p_en", ("enable_rise", "release_low")))[:2 if enables else 1]:
        for edge in edges:
            rising = edge.endswith("rise")
            charge = integral(time, table[f"i(v{source})"], times[edge], times[edge] + times["ramp"] + QUICK)
            found["capacitance"][source, "rise" if rising else "fall"] = (-charge if rising else charge) / vdd
    return Output(found["delay"], found["transition"], found["energy"], found["window"], found["capacitance"])


def simulate_drive(job, slew, pad_load, p2c_load=0.0, output="pad", name=None, enables=True):
    """Edges of c2p and, if asked, c2p_en at a slew and loads in s and F; the hold doubles until the output settles."""
    name = name or f"{output}_{slew * 1e9:.4g}ns_{pad_load * 1e12:.4g}pf_{p2c_load * 1e12:.4g}pf"
    signals = ["v(c2p)", "v(c2p_en)", "v(pad)", "v(p2c)", "i(vc2p)", "i(vc2p_en)"] + [f"i(v{pin})" for pin in POWER_PINS]
    hold = HOLD_OUT + HOLD_PER_PF * pad_load * 1e12
    for doubling in range(HOLD_DOUBLINGS + 1):
        body, times = drive_deck(job, slew, pad_load, p2c_load, hold, enables)
        table = run(job.folder, name, body, job.header, job.netlist, signals)
        try:
            return measure_drive(table, rails(job.corner), times, pad_load, output, enables)
        except Unsettled as error:
            if doubling == HOLD_DOUBLINGS:
                raise CharacterisationError(f"{job.cell} at {job.corner['name']}, {name}: {error}") from None
            hold *= 2


def drive_energy(job, slew, load, edge, pin):
    """Energy in J that a supply gives for one edge of c2p to pad, less its leakage in the state that the edge
    leaves."""
    found = job.drive[slew, load]
    state = "c2p_en&c2p" if edge == "rise" else "c2p_en&!c2p"
    return found.energy[edge, pin] - job.leakage[state][pin][1] * found.window[edge]


# c2p_en releasing the pad

def disable_deck(job, slew, load, hold):
    """The pad driven low against PULL to iovdd and released, then driven high against PULL to 0 and released."""
    vdd, vddio = levels(job)
    ramp = slew / SLEW_SHARE
    step = ramp + hold
    times = {"rise": LEAD, "drive_high": LEAD + step, "fall": LEAD + 2 * step, "stop": LEAD + 3 * step}
    enable = [(times["rise"], 0, ramp), (times["drive_high"], vdd, ramp), (times["fall"], 0, ramp)]
    data = [(times["drive_high"] - QUICK, vdd, QUICK)]
    target = [(times["drive_high"] + ramp + hold / 2, 0, QUICK)]
    lines = fixture(job, held=False) + [
        f"vc2p_en c2p_en 0 {ramp_points(enable, vdd, vdd)}", f"vc2p c2p 0 {ramp_points(data, 0, vdd)}",
        f"vpull pull 0 {ramp_points(target, vddio, vddio)}", f"rpull pad pull {PULL:g}", f"cpad pad 0 {load:.6g}",
        OPTIONS, f".tran {STEP:.6g} {times['stop']:.6g} 0 {MAX_STEP:.6g}"]
    return "\n".join(lines), times


def measure_disable(table, volts, times):
    """From c2p_en's middle until the released pad has moved RELEASE of iovdd, rise from low and fall from high,
    and the pad's transition from 10 to 90 % of its way to the pull's rail."""
    time, enable, pad = table["time"], table["v(c2p_en)"], table["v(pad)"]
    vdd, vddio = volts["vdd"], volts["iovdd"]
    delay, transition = {}, {}
    ends = {"rise": times["drive_high"], "fall": times["stop"]}
    for edge in EDGES:
        rising = edge == "rise"
        start, target = times[edge], vddio if rising else 0.0
        before = float(np.interp(start, time, pad))
        if abs(before - (0.0 if rising else vddio)) > DRIVEN * vddio:
            raise Unsettled(f"the driven pad stands at {before:.4g} V against the pull before c2p_en releases "
                            f"its {edge}")
        middle = crossing(time, enable, vdd / 2, start, False, "c2p_en")
        moved = crossing(time, pad, before + (RELEASE if rising else -RELEASE) * vddio, start, rising, "pad")
        low = crossing(time, pad, before + 0.1 * (target - before), start, rising, "pad")
        high = crossing(time, pad, before + 0.9 * (target - before), start, rising, "pad")
        if max(moved, low, high) > ends[edge]:
            raise Unsettled(f"the released pad has not come 90 % of its way to {target:g} V before the next step")
        delay[edge], transition[edge] = moved - middle, high - low
    return Output(delay, transition, {}, {}, {})


def simulate_disable(job, slew, load, name=None):
    name = name or f"disable_{slew * 1e9:.4g}ns_{load * 1e12:.4g}pf"
    hold = HOLD_OUT + PULL_TIMES * PULL * load
    for doubling in range(HOLD_DOUBLINGS + 1):
        body, times = disable_deck(job, slew, load, hold)
        table = run(job.folder, name, body, job.header, job.netlist, ["v(c2p_en)", "v(pad)"])
        try:
            return measure_disable(table, rails(job.corner), times)
        except Unsettled as error:
            if doubling == HOLD_DOUBLINGS:
                raise CharacterisationError(f"{job.cell} at {job.corner['name']}, {name}: {error}") from None
            hold *= 2


# max_capacitance of pad

def pad_max_capacitance(job, progress=None):
    """The pad load in pF at which its slower transition reaches MAX_TRANSITION, c2p at its slowest."""
    def transition(load):
        started = time.time()
        found = simulate_drive(job, INPUT_MAX_TRANSITION * 1e-9, load * 1e-12, name=f"pad_maxcap_{load:.4g}pf",
                               enables=False)
        if progress:
            progress(job, f"pad max_capacitance at {load:.4g} pF", started)
        return max(found.transition.values()) * 1e9

    return round(secant_search(transition, MAX_TRANSITION, (1.0, 3.0)), 4)
