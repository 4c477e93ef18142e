"""Pad edges at one slew and load, their measurement and the max_capacitance search."""

import time
from dataclasses import dataclass

import numpy as np

from ..sim import run
from .jobs import (BEND, BEND_FLOOR, EDGES, HOLD, HOLD_DOUBLINGS, LEAD, MAX_TRANSITION, OPTIONS, PAD_MAX_TRANSITION,
                   POWER_PINS, SEARCH_RUNS, SEARCH_START, SEARCH_TOLERANCE, SETTLE, SETTLED, SLEW_SHARE, STEP,
                   CharacterisationError, Unsettled, fixture, rails, state_free)


# Edges

@dataclass
class Edges:
    delay: dict
    transition: dict
    energy: dict
    window: float
    capacitance: dict


def edge_times(slew, hold):
    ramp = slew / SLEW_SHARE
    return {"rise": LEAD, "rise_end": LEAD + ramp, "fall": LEAD + ramp + hold, "fall_end": LEAD + 2 * ramp + hold,
            "stop": LEAD + 2 * (ramp + hold), "ramp": ramp, "hold": hold}


def edge_deck(job, slew, load, hold):
    """A rising pad ramp, a hold, a falling ramp and a hold, from the DC state with pad low."""
    vddio = rails(job.corner)["iovdd"]
    times = edge_times(slew, hold)
    wave = (f"0 0 {times['rise']:.6g} 0 {times['rise_end']:.6g} {vddio:g} {times['fall']:.6g} {vddio:g} "
            f"{times['fall_end']:.6g} 0")
    lines = fixture(job) + [f"vpad pad 0 pwl({wave})", f"cload p2c 0 {load:.6g}", OPTIONS,
                            f".tran {STEP:.6g} {times['stop']:.6g}"]
    return "\n".join(lines), times


def crossing(time, values, level, after, rising, what="p2c"):
    """The first crossing of level, in the given direction, at or after a time."""
    start = int(np.searchsorted(time, after))
    below = values[start:] < level
    found = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    if found.size == 0:
        way = "rise" if rising else "fall"
        raise Unsettled(f"{what} does not {way} through {level:.4g} V after {after * 1e9:.4g} ns")
    i = start + int(found[0])
    return float(time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i]))


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def measure_edges(table, volts, times):
    """Delays, transitions, supply energies and pad capacitance of a rising and then a falling pad."""
    time, pad, out = table["time"], table["v(pad)"], table["v(p2c)"]
    vdd, vddio = volts["vdd"], volts["iovdd"]
    if abs(out[0]) > SETTLED * vdd:
        raise CharacterisationError(f"p2c starts at {out[0]:.4g} V with pad low")
    found = {"delay": {}, "transition": {}, "energy": {}, "capacitance": {}}
    ends = {"rise": times["fall"], "fall": times["stop"]}
    for edge in EDGES:
        rising = edge == "rise"
        start, end = times[edge], ends[edge]

        # Time the edge and check that p2c has settled before the next
        middle = crossing(time, pad, vddio / 2, start, rising, "pad")
        low = crossing(time, out, 0.1 * vdd, start, rising)
        high = crossing(time, out, 0.9 * vdd, start, rising)
        half = crossing(time, out, vdd / 2, start, rising)
        final = float(np.interp(end, time, out))
        if abs(final - (vdd if rising else 0.0)) > SETTLED * vdd or max(low, high, half) > end:
            raise Unsettled(f"p2c is at {final:.4g} V {times['hold'] * 1e9:.3g} ns after the pad's {edge}")
        found["delay"][edge] = half - middle
        found["transition"][edge] = abs(high - low)

        # Sum the supplies' energy and the pad's charge
        for pin in POWER_PINS:
            found["energy"][edge, pin] = -volts[pin] * integral(time, table[f"i(v{pin})"], start, end)
        charge = integral(time, table["i(vpad)"], start, times[f"{edge}_end"] + SETTLE)
        found["capacitance"][edge] = (-charge if rising else charge) / vddio
    return Edges(found["delay"], found["transition"], found["energy"], times["ramp"] + times["hold"],
                 found["capacitance"])


def simulate_edges(job, slew, load, name=None):
    """Edges at an input slew and a load in s and F; the hold doubles until p2c settles within it."""
    name = name or f"edge_{slew * 1e9:.4g}ns_{load * 1e12:.4g}pf"
    signals = ["v(pad)", "v(p2c)", "i(vpad)"] + [f"i(v{pin})" for pin in POWER_PINS]
    hold = HOLD
    for doubling in range(HOLD_DOUBLINGS + 1):
        body, times = edge_deck(job, slew, load, hold)
        table = run(job.folder, name, body, job.header, job.netlist, signals)
        try:
            return measure_edges(table, rails(job.corner), times)
        except Unsettled as error:
            if doubling == HOLD_DOUBLINGS:
                raise CharacterisationError(f"{job.cell} at {job.corner['name']}, {name}: {error}") from None
            hold *= 2


def pad_capacitance(edges):
    return float(np.mean([edges.capacitance[edge] for edge in EDGES]))


def internal_energy(job, slew, load, edge, pin):
    """Energy in J that a supply gives for one edge, less its leakage and, on vdd's rise, the load's CV2."""
    edges = job.points[slew, load]
    energy = edges.energy[edge, pin] - state_free(job.leakage, pin, part=1) * edges.window
    if edge == "rise" and pin == "vdd":
        energy -= load * 1e-12 * rails(job.corner)["vdd"] ** 2
    return energy


# Index refinement

def bend_points(index, series, threshold=BEND, floor=BEND_FLOOR):
    """Midpoints of the intervals that the bend rule splits.

    Through points at x0 < x1 < x2, a quadratic whose value at x1 lies d off the chord of x0 and x2
    is off its own chord by d h0 / (4 h1) in the middle of the first interval and by d h1 / (4 h0)
    in the middle of the second.
    """
    split = set()
    for values in series:
        for i in range(1, len(index) - 1):
            h0, h1 = index[i] - index[i - 1], index[i + 1] - index[i]
            deviation = abs(values[i] - values[i - 1] - (values[i + 1] - values[i - 1]) * h0 / (h0 + h1))
            for j, error in ((i - 1, deviation * h0 / (4 * h1)), (i, deviation * h1 / (4 * h0))):
                if error > floor and error > threshold * abs(values[j] + values[j + 1]) / 2:
                    split.add(j)
    return sorted(round((index[j] + index[j + 1]) / 2, 4) for j in split)


def refinements(points, slews, loads):
    """Slews and loads to add, from the four timing tables."""
    tables = [[[getattr(points[slew, load], kind)[edge] for load in loads] for slew in slews]
              for kind in ("delay", "transition") for edge in EDGES]
    along_slew = [[row[j] for row in grid] for grid in tables for j in range(len(loads))]
    along_load = [row for grid in tables for row in grid]
    return bend_points(slews, along_slew), bend_points(loads, along_load)


# max_capacitance

def secant_search(transition, target, start, tolerance=SEARCH_TOLERANCE, runs=SEARCH_RUNS):
    """The load at which transition(load) comes within tolerance of target, by the secant method."""
    a, b = start
    fa, fb = transition(a) - target, transition(b) - target
    used = 2
    while abs(fb) > tolerance * target:
        if used >= runs:
            raise CharacterisationError(f"no load within {tolerance:.1%} of {target:.4g} after {runs} runs")
        if fb == fa:
            raise CharacterisationError(f"the transition does not change between loads {a:.4g} and {b:.4g}")
        guess = b - fb * (b - a) / (fb - fa)

        # Keep the load positive
        if guess <= 0:
            guess = min(a, b) / 2
        a, fa = b, fb
        b, fb = guess, transition(guess) - target
        used += 1
    return b


def worst_transition(edges):
    return max(edges.transition.values())


def max_capacitance(job, progress=None):
    """The p2c load in pF at which the slower output transition reaches MAX_TRANSITION.

    The pad ramps at PAD_MAX_TRANSITION, the slowest input that the library allows.
    """
    def transition(load):
        started = time.time()
        edges = simulate_edges(job, PAD_MAX_TRANSITION * 1e-9, load * 1e-12, f"maxcap_{load:.4g}pf")
        if progress:
            progress(job, f"max_capacitance at {load:.4g} pF", started)
        return worst_transition(edges) * 1e9

    return round(secant_search(transition, MAX_TRANSITION, SEARCH_START), 4)
