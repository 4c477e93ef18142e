"""Characterisation jobs: cells, corners, fixtures and leakage."""

import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import ROOT, TemplateError, read_lef
from ..netlist import NetlistError, read_netlist
from ..sim import header, run

EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
WORK = ROOT / "build" / "characterise"
OUT = ROOT / "build" / "lib"
CELLS = ("ucp_in_cc", "ucp_in_gg", "ucp_clamp_iovdd", "ucp_fill10", "ucp_ground_iovss", "ucp_ground_vss", "ucp_clamp_vdd",
         "ucp_fill1", "ucp_fill2", "ucp_fill5", "ucp_corner", "ucp_bidir_cc")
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

CLASSES = {"PAD INPUT": "input", "PAD INOUT": "bidir", "PAD POWER": "supply", "PAD SPACER": "filler"}
SUPPLY_PADS = {"ucp_clamp_iovdd": "iovdd", "ucp_clamp_vdd": "vdd", "ucp_ground_iovss": "iovss", "ucp_ground_vss": "vss"}
POWER_PINS = ("iovdd", "vdd")
GROUND_PINS = ("iovss", "vss")
EDGES = ("rise", "fall")
SIGNALS = {"input": {"pad", "p2c"}, "bidir": {"pad", "p2c", "c2p", "c2p_en"}}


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
    drive: dict = field(default_factory=dict)
    disable: dict = field(default_factory=dict)
    loop: dict = field(default_factory=dict)
    drive_slews: list = field(default_factory=list)
    drive_loads: list = field(default_factory=list)
    loop_slews: list = field(default_factory=list)
    loop_loads: list = field(default_factory=list)
    pad_max_capacitance: float = None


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
    needed = set(POWER_PINS + GROUND_PINS) | SIGNALS.get(kind, set())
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


def fixture(job, held=True):
    """The cell and its supplies; a three-state cell's driver inputs held low, which turns its driver off."""
    volts = rails(job.corner)
    lines = [f"xdut {' '.join(job.ports)} {job.cell}"]
    lines += [f"v{pin} {pin} 0 {volts[pin]:g}" for pin in POWER_PINS + GROUND_PINS]
    if job.kind == "bidir" and held:
        lines += ["vc2p c2p 0 0", "vc2p_en c2p_en 0 0"]
    return lines


# Leakage

def leakage(job):
    """{state: {pin: (W from every source, W from the supply alone)}}; the pad's source counts with iovdd."""
    volts = rails(job.corner)
    signals = [f"i(v{pin})" for pin in POWER_PINS]
    lines = fixture(job)
    if job.kind == "bidir":
        found = {}
        for enable in (0, 1):
            lines = fixture(job, held=False) + ["vc2p c2p 0 0", f"vc2p_en c2p_en 0 {enable * volts['vdd']:g}",
                                                f".dc vc2p 0 {volts['vdd']:g} {volts['vdd']:g}"]
            name = "c2p_en" if enable else "!c2p_en"
            table = run(job.folder, f"leakage_{'enabled' if enable else 'disabled'}", "\n".join(lines), job.header,
                        job.netlist, signals, rows=2)
            found |= leakage_states(table, {f"{name}&!c2p": 0, f"{name}&c2p": 1}, volts)
        return found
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
