"""Liberty characterisation."""

import argparse
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .netlist import NetlistError, read_netlist
from .sim import SimulationError, header, read_corners, run
from .template import TemplateError, read_lef

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
WORK = ROOT / "build" / "characterise"
OUT = ROOT / "build" / "lib"
CELLS = ("ucp_in_cc", "ucp_in_gg", "ucp_clamp_iovdd", "ucp_fill10")
JOBS = 4

# Table indices of the kit's sg13g2_IOPadIn, in ns and pF
SLEWS = (0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5)
LOADS = (0.024, 0.048, 0.096, 0.144, 0.192, 0.24)

# Limits in ns, those of the kit's library
MAX_TRANSITION = 1.2
PAD_MAX_TRANSITION = 3.5

# Pad ramp and hold
SLEW_SHARE = 0.8
LEAD = 0.1e-9
HOLD = 3e-9
HOLD_DOUBLINGS = 3
SETTLED = 0.01
STEP = 50e-12

# Count the pad's charge until this long after its ramp. A longer window would add the tail
# current of the coupled NMOS clamp, which is no capacitance.
SETTLE = 2e-9

# Split an interval where the curvature through three neighbouring points implies that linear
# interpolation at the interval's middle is off by more than BEND of the value and BEND_FLOOR
BEND = 0.02
BEND_FLOOR = 1e-12
BEND_ROUNDS = 2

# Search for max_capacitance, in pF
SEARCH_START = (0.24, 1.0)
SEARCH_TOLERANCE = 0.005
SEARCH_RUNS = 8

# Take the accuracy settings of signoff's re-simulation, so that both agree well within its 5 %. Keep
# chgtol low also because with its default, ngspice 45 can stop a run at its last point, time step too small.
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

CLASSES = {"PAD INPUT": "input", "PAD POWER": "supply", "PAD SPACER": "filler"}
SUPPLY_PADS = {"ucp_clamp_iovdd": "iovdd", "ucp_clamp_vdd": "vdd"}
POWER_PINS = ("iovdd", "vdd")
GROUND_PINS = ("iovss", "vss")
EDGES = ("rise", "fall")


class CharacterisationError(Exception):
    pass


class Unsettled(CharacterisationError):
    pass


# Corners

def library_name(corner):
    def volts(value):
        return f"{float(value):.2f}".replace(".", "p")

    temp = f"{float(corner['temp']):g}".replace("-", "m")
    return f"ucp_io_{corner['name']}_{volts(corner['vdd'])}V_{volts(corner['vddio'])}V_{temp}C"


def rails(corner):
    return {"iovdd": float(corner["vddio"]), "iovss": 0.0, "vdd": float(corner["vdd"]), "vss": 0.0}


# Cells

@dataclass
class Job:
    cell: str
    kind: str
    corner: dict
    netlist: Path
    ports: list
    area: float
    header: Path
    folder: Path
    pad_pin: str = None
    leakage: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    slews: list = field(default_factory=lambda: list(SLEWS))
    loads: list = field(default_factory=lambda: list(LOADS))
    max_capacitance: float = None


def cell_kind(cell, folder=LEF):
    """The cell's kind and area in um2, from its LEF."""
    path = Path(folder) / f"{cell}.lef"
    try:
        _, macros = read_lef(path)
    except TemplateError as error:
        raise CharacterisationError(f"{error}; run make cells") from None
    if cell not in macros:
        raise CharacterisationError(f"{path}: no MACRO {cell}")
    macro = macros[cell]
    if macro.kind not in CLASSES:
        raise CharacterisationError(f"{path}: class {macro.kind or 'none'} has no characterisation")
    return CLASSES[macro.kind], macro.width * macro.height


def make_job(cell, corner, work=WORK, extracted=EXTRACTED, lef=LEF):
    netlist = Path(extracted) / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist}: not found; run signoff extract signoff/ucp_io.toml {cell}")
    try:
        ports = read_netlist(netlist, cell).ports
    except NetlistError as error:
        raise CharacterisationError(str(error)) from None
    kind, area = cell_kind(cell, lef)

    # Check the ports and the supply pad's pin
    needed = set(POWER_PINS + GROUND_PINS) | ({"pad", "p2c"} if kind == "input" else set())
    if not needed <= set(ports):
        raise CharacterisationError(f"{netlist}: {cell} lacks the ports {' '.join(sorted(needed - set(ports)))}")
    pad_pin = None
    if kind == "supply":
        if cell not in SUPPLY_PADS:
            raise CharacterisationError(f"{cell}: no pad pin is known for this supply pad")
        pad_pin = SUPPLY_PADS[cell]

    work = Path(work).resolve()
    return Job(cell, kind, corner, netlist.resolve(), ports, area, work / corner["name"] / "header.spice",
               work / corner["name"] / cell, pad_pin)


def write_header(job):
    if not os.environ.get("PDK_ROOT"):
        raise CharacterisationError("PDK_ROOT is not set")
    job.header.parent.mkdir(parents=True, exist_ok=True)
    job.header.write_text(header(job.corner, os.environ["PDK_ROOT"]))


def fixture(job):
    volts = rails(job.corner)
    lines = [f"xdut {' '.join(job.ports)} {job.cell}"]
    return lines + [f"v{pin} {pin} 0 {volts[pin]:g}" for pin in POWER_PINS + GROUND_PINS]


# Leakage

def leakage(job):
    """{state: {pin: (W from every source, W from the supply alone)}}; the pad's source counts with iovdd."""
    volts = rails(job.corner)
    signals = [f"i(v{pin})" for pin in POWER_PINS]
    lines = fixture(job)
    if job.kind == "input":
        lines += ["vpad pad 0 0", f".dc vpad 0 {volts['iovdd']:g} {volts['iovdd']:g}"]
        signals.append("i(vpad)")
        states = {"!pad": 0, "pad": 1}
    else:
        lines.append(".dc vvss 0 0 1")
        states = {"": 0}
    table = run(job.folder, "leakage", "\n".join(lines), job.header, job.netlist, signals, rows=len(states))
    return leakage_states(table, states, volts)


def leakage_states(table, states, volts):
    found = {}
    for state, row in states.items():
        supplies = {pin: -volts[pin] * float(table[f"i(v{pin})"][row]) for pin in POWER_PINS}
        every = dict(supplies)
        if "i(vpad)" in table:
            sweep = next(iter(table))
            every["iovdd"] -= float(table[sweep][row]) * float(table["i(vpad)"][row])
        found[state] = {pin: (every[pin], supplies[pin]) for pin in POWER_PINS}
    return found


def state_free(states, pin, part=0):
    """The mean over the states of one pin's leakage: part 0 from every source, 1 from the supply alone."""
    return float(np.mean([values[pin][part] for values in states.values()]))


def cell_leakage(states):
    return float(np.mean([sum(values[pin][0] for pin in POWER_PINS) for values in states.values()]))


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


# Runs

class Progress:
    def __init__(self, stream=sys.stdout):
        self.lock = threading.Lock()
        self.done = 0
        self.stream = stream

    def __call__(self, job, what, started):
        with self.lock:
            self.done += 1
            print(f"[{self.done:4d}] {job.corner['name']:5s} {job.cell:16s} {what}: {time.time() - started:.1f} s",
                  file=self.stream, flush=True)


def grid_point(job, slew, load, progress):
    started = time.time()
    job.points[slew, load] = simulate_edges(job, slew * 1e-9, load * 1e-12)
    progress(job, f"slew {slew:g} ns, load {load:g} pF", started)


def leakage_point(job, progress):
    started = time.time()
    job.leakage = leakage(job)
    progress(job, "leakage", started)


def search(job, progress):
    job.max_capacitance = max_capacitance(job, progress)


def wait(futures):
    for future in futures:
        future.result()


def characterise(cells, corners, work=WORK, jobs=JOBS, progress=None, extracted=EXTRACTED, lef=LEF):
    """Simulate every cell at every corner; return {corner name: [Job]}."""
    progress = progress or Progress()
    everything = [make_job(cell, corner, work, extracted, lef) for corner in corners for cell in cells]
    for job in everything:
        write_header(job)
    inputs = [job for job in everything if job.kind == "input"]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # Start the searches first, since each is a chain of runs
        futures = [pool.submit(search, job, progress) for job in inputs]
        futures += [pool.submit(leakage_point, job, progress) for job in everything]
        futures += [pool.submit(grid_point, job, slew, load, progress)
                    for job in inputs for slew in job.slews for load in job.loads]
        wait(futures)

        # Add index points where a table bends
        for _ in range(BEND_ROUNDS):
            futures = []
            for job in inputs:
                slews, loads = refinements(job.points, job.slews, job.loads)
                job.slews, job.loads = sorted(set(job.slews) | set(slews)), sorted(set(job.loads) | set(loads))
                futures += [pool.submit(grid_point, job, slew, load, progress)
                            for slew in job.slews for load in job.loads if (slew, load) not in job.points]
            if not futures:
                break
            wait(futures)
    found = {}
    for job in everything:
        found.setdefault(job.corner["name"], []).append(job)
    return found


# Liberty

def decimal(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def listing(values):
    return ", ".join(decimal(value) for value in values)


def table(name, template, slews, loads, rows, indent):
    space = " " * indent
    lines = [f"{space}{name} ({template}) {{", f'{space}  index_1 ("{listing(slews)}");',
             f'{space}  index_2 ("{listing(loads)}");', f"{space}  values ( \\"]
    lines += [f'{space}    "{listing(row)}"' + (", \\" if i < len(rows) - 1 else " \\") for i, row in enumerate(rows)]
    return lines + [f"{space}  );", f"{space}}}"]


def pg_pins(job):
    lines = []
    for pin in ("iovdd", "iovss", "vdd", "vss"):
        kind = "primary_power" if pin in POWER_PINS else "primary_ground"
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f'      voltage_name : "{pin}";']
        if pin == job.pad_pin:
            lines.append("      is_pad : true;")
        lines.append("    }")
    return lines


def leakage_groups(states):
    lines = []
    for state in [name for name in states if name] + [None]:
        for pin in POWER_PINS:
            value = state_free(states, pin) if state is None else states[state][pin][0]
            lines += ["    leakage_power () {", f"      value : {decimal(value * 1e12)};"]
            if state:
                lines.append(f'      when : "{state}";')
            lines += [f"      related_pg_pin : {pin};", "    }"]
    return lines


def input_pins(job):
    slews, loads = sorted(job.slews), sorted(job.loads)
    delay, power = f"delay_{job.cell}", f"power_{job.cell}"
    edges = job.points[min(slews), min(loads)]
    lines = ["    pin (pad) {", "      direction : input;", "      is_pad : true;", '      input_voltage : "pad";',
             "      related_power_pin : iovdd;", "      related_ground_pin : iovss;",
             f"      max_transition : {decimal(PAD_MAX_TRANSITION)};",
             f"      capacitance : {decimal(pad_capacitance(edges) * 1e12)};",
             f"      rise_capacitance : {decimal(edges.capacitance['rise'] * 1e12)};",
             f"      fall_capacitance : {decimal(edges.capacitance['fall'] * 1e12)};", "    }",
             "    pin (p2c) {", "      direction : output;", '      output_voltage : "core";', '      function : "pad";',
             "      related_power_pin : vdd;", "      related_ground_pin : vss;",
             f"      max_capacitance : {decimal(job.max_capacitance)};",
             "      timing () {", '        related_pin : "pad";', "        timing_sense : positive_unate;",
             "        timing_type : combinational;"]
    for name, kind, edge in (("cell_rise", "delay", "rise"), ("rise_transition", "transition", "rise"),
                             ("cell_fall", "delay", "fall"), ("fall_transition", "transition", "fall")):
        rows = [[getattr(job.points[slew, load], kind)[edge] * 1e9 for load in loads] for slew in slews]
        lines += table(name, delay, slews, loads, rows, 8)
    lines.append("      }")

    # Write energy per edge in pJ, the unit of 1 V and 1 pF
    for pin in POWER_PINS:
        lines += ["      internal_power () {", '        related_pin : "pad";', f"        related_pg_pin : {pin};"]
        for edge in EDGES:
            rows = [[internal_energy(job, slew, load, edge, pin) * 1e12 for load in loads] for slew in slews]
            lines += table(f"{edge}_power", power, slews, loads, rows, 8)
        lines.append("      }")
    return lines + ["    }"]


def cell_group(job):
    lines = [f"  cell ({job.cell}) {{", f"    area : {decimal(job.area)};", "    pad_cell : true;",
             "    dont_touch : true;", "    dont_use : true;",
             f"    cell_leakage_power : {decimal(cell_leakage(job.leakage) * 1e12)};"]
    lines += pg_pins(job) + leakage_groups(job.leakage)
    if job.kind == "input":
        lines += input_pins(job)
    return lines + ["  }"]


def templates(jobs):
    lines = []
    for job in jobs:
        if job.kind != "input":
            continue
        for group, name, variable in (("lu_table_template", "delay", "input_net_transition"),
                                      ("power_lut_template", "power", "input_transition_time")):
            lines += [f"  {group} ({name}_{job.cell}) {{", f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{listing(job.slews)}");',
                      f'    index_2 ("{listing(job.loads)}");', "  }"]
    return lines


def liberty(corner, jobs):
    name = library_name(corner)
    volts = rails(corner)
    vdd, vddio, temp = decimal(volts["vdd"]), decimal(volts["iovdd"]), decimal(float(corner["temp"]))
    lines = [f"/* {name}: written by ucp/characterise.py from the extracted netlists; do not edit */", "",
             f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";']
    lines += [f"  voltage_map ({pin}, {decimal(volts[pin])});" for pin in ("vdd", "iovdd", "iovss", "vss")]
    lines += ["  voltage_map (GND, 0);", "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
              f"  default_max_transition : {decimal(MAX_TRANSITION)};"]
    for edge in EDGES:
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 10;", f"  slew_upper_threshold_pct_{edge} : 90;"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {temp};",
              f"  nom_voltage : {vdd};", f"  operating_conditions ({name}) {{", "    process : 1;",
              f"    temperature : {temp};", f"    voltage : {vdd};", "  }",
              f"  default_operating_conditions : {name};"]
    for group, high, low in (("input_voltage", "vih", "vil"), ("output_voltage", "voh", "vol")):
        for level, top in (("pad", vddio), ("core", vdd)):
            lines += [f"  {group} ({level}) {{", f"    {high} : {top};", f"    {low} : 0;",
                      f"    {high[:2]}max : {top};", f"    {high[:2]}min : 0;", "  }"]
    lines += templates(jobs)
    for job in jobs:
        lines += cell_group(job)
    return "\n".join(lines + ["}", ""])


def write_libraries(found, corners, out=OUT):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        path = out / f"{library_name(corner)}.lib"
        path.write_text(liberty(corner, found[corner["name"]]))
        written.append(path)
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterise the built pad cells into one Liberty file per corner.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells (default: every built cell)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--out", default=str(OUT), help="folder of the Liberty files (default build/lib)")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.time()
    try:
        corners = read_corners()
        found = characterise(options.cells, corners, jobs=options.jobs)
        written = write_libraries(found, corners, options.out)
    except (CharacterisationError, SimulationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for path in written:
        print(f"wrote {os.path.relpath(path)}")
    print(f"ngspice CPU {children.ru_utime + children.ru_stime:.0f} s, wall {time.time() - started:.0f} s, "
          f"{options.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
