"""Cell datasheets."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from . import handcalc
from .liberty import LibertyError, read as read_liberty
from .netlist import NetlistError, read_netlist
from .sim import SimulationError, signoff_sim
from .inputs import CN_PLATE, CP_PLATE
from .supplies import PLATE as RAIL_PLATE
from .sweep import list_table
from .template import LAYER_ORDER, TemplateError, read as read_template, read_lef
from .verilog import ModelError, delay

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ucp/datasheet.py"
COMMAND = "python3 -m ucp.datasheet"
CONFIG = Path("signoff/ucp_io.toml")
LIMITS = Path("signoff/ucp_io.limits.toml")
RUN = Path("build/signoff/ucp_io")
OUT = Path("doc/datasheets")
CORNERS = ("typ", "slow")
CHECKS = ("drc", "lvs", "pex", "lef", "original", "logic", "liberty", "arcs")
VERDICTS = ("PASS", "OPEN")
KIT_LIBERTY = {"typ": "ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib",
               "slow": "ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib"}
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
POINTS = ((0.12, 0.024), (3.5, 0.24))
PAD_BENCH = (("pad_cap_ff", "pad capacitance at vddio/2, supplies on", "fF"),
             ("leak_low_na", "DC pad current, pad at 0", "nA"),
             ("leak_high_na", "DC pad current, pad at vddio", "nA"),
             ("clamp_peak_ma", "NMOS clamp peak current, 5.625 V PS pulse", "mA"),
             ("clamp_charge_pc", "NMOS clamp charge over the 2 us pulse", "pC"))

# One printed page: A4 with 10 mm margins at 8 pt holds about 80 lines of 125 characters, 3.4 mm each
PAGE_LINES = 80
LINE_CHARACTERS = 125
LINE_MM = 3.4
TEXT_MM = 190.0
PLOT_SIZE = (420, 190)
PLOT_SHARE = 0.4

# The drawn GatPoly box of each coupled gate's plate
PLATES = {("ucp_in_cc", "gn"): CN_PLATE, ("ucp_in_cc", "gp"): CP_PLATE, ("ucp_clamp_iovdd", "gc"): RAIL_PLATE}

# Short names of the specification's rows for the figure table
SHORT = {
    "couple_overdrive_n": "NMOS gate above threshold, 5.625 V PS pulse",
    "couple_overdrive_p": "PMOS gate beyond threshold, 5.625 V ND pulse",
    "couple_hold_n": "NMOS gate time above threshold",
    "couple_hold_p": "PMOS gate time beyond threshold",
    "couple_hand_peak_n": "NMOS peak, simulation against hand calculation",
    "couple_hand_hold_n": "NMOS hold, simulation against hand calculation",
    "couple_hand_peak_p": "PMOS peak, simulation against hand calculation",
    "couple_hand_hold_p": "PMOS hold, simulation against hand calculation",
    "monitor_inferred_gate": "gate read back by the monitor NMOS, error",
    "signal_margin_n": "NMOS gate below threshold, 0.1 ns rising edge",
    "signal_margin_p": "PMOS gate below threshold, 0.1 ns falling edge",
    "signal_residual_n": "NMOS gate offset 20 us after the edge",
    "signal_residual_p": "PMOS gate offset 20 us after the edge",
    "signal_edge_charge_n": "NMOS clamp charge per rising edge",
    "signal_leakage": "DC pad current, larger of pad low and high",
    "clamp_overdrive": "clamp gate above threshold, 5.625 V pulse",
    "clamp_hold": "clamp gate time above threshold",
    "clamp_hand_peak": "peak, simulation against hand calculation",
    "clamp_hand_hold": "hold, simulation against hand calculation",
    "clamp_powerup_margin": "gate below threshold, 1 us iovdd ramp",
    "clamp_leakage": "DC iovdd current at vddio",
}


class DatasheetError(Exception):
    pass


# Cells and their words

INPUT_USE = ("Place it in the I/O row like the kit's 80 um pads ({site}, CLASS {kind}). Its bond pad (x 5 to 75 um, "
             "y -70 to 0 um) is part of PIN {pin}, so you call ``place_io_terminals`` for it and not "
             "``place_bondpad``.")
NOT_SIMULATED = ("The kit's PSP models have no avalanche or snapback, so HBM and MM robustness is not simulated, "
                 "and the clamps have no drain ballast. The 5000 V HBM and 450 V MM that Ker et al. report (On-Chip "
                 "ESD Protection Using Capacitor-Couple Technique in 0.5-um 3-V CMOS Technology) come from their "
                 "own process and are context only. The hot fast extreme (ff, 125 C, vddio 3.6 V) was not run.")
PLATE_CHOICE = (
    "The plates are GatPoly on field oxide, because the SG13G2 Layout Rules allow no device under a pad (section "
    "6.9, Pad Dimensions, rule Pad.jR) and GatPoly on field oxide forms no gate. A MIM there breaks the same rule "
    "and needs Metal5, TopVia1 and TopMetal1 (section 6.11, MIM), the pad's own levels. The linear loads are "
    "therefore cap_cmim between the rails, outside the opening.")


@dataclass
class Sheet:
    cell: str
    title: str
    kit: str
    about: str
    use: str
    clamps: tuple = ()
    compare_with: str = ""


SHEETS = {
    "ucp_in_cc": Sheet(
        "ucp_in_cc", "capacitor-coupled 3.3 V input pad", "sg13g2_IOPadIn",
        "``ucp_in_cc`` takes a 3.3 V input from its bond pad to the core as ``p2c`` on ``vdd``. An hv NMOS clamp to ``iovss`` and an hv PMOS clamp to ``iovdd`` protect the pad. "
        "As Ker et al. propose, a GatPoly plate under the pad couples a fast transient onto each clamp gate, a "
        "cap_cmim load sets the divider and an rhigh resistor holds the gate, so 3.3 V edges leave the clamps "
        "off. An rppd resistor and small clamps guard the receiver.",
        INPUT_USE, clamps=(("ps", "gn", "NMOS"), ("nd", "gp", "PMOS")), compare_with="ucp_in_gg"),
    "ucp_in_gg": Sheet(
        "ucp_in_gg", "grounded-gate 3.3 V input pad", "sg13g2_IOPadIn",
        "``ucp_in_gg`` is the reference input pad. It has the clamps, secondary protection, receiver and bond "
        "pad of ``ucp_in_cc``, but its NMOS clamp gate is tied to ``iovss`` and its PMOS clamp gate to "
        "``iovdd``, with no plates, loads or hold resistors. It gives the input to the core as ``p2c`` on "
        "``vdd``. Use it where you want plain grounded-gate clamps.",
        INPUT_USE),
    "ucp_clamp_iovdd": Sheet(
        "ucp_clamp_iovdd", "iovdd supply pad with a coupled rail clamp", "sg13g2_IOPadIOVdd",
        "``ucp_clamp_iovdd`` brings ``iovdd`` in on its own bond pad and clamps it to ``iovss`` with a wide hv "
        "NMOS. A GatPoly plate under the pad couples a fast rise of ``iovdd`` onto the clamp gate, a cap_cmim "
        "load to ``iovss`` sets the divider and an rhigh resistor holds the gate at ``iovss``, so a 1 us "
        "power-up ramp leaves the clamp off.",
        INPUT_USE,
        clamps=(("rail", "gc", "NMOS"),)),
    "ucp_fill10": Sheet(
        "ucp_fill10", "10 um pad ring filler", "sg13g2_Filler2000",
        "``ucp_fill10`` carries the four ring rails across a 10 um gap in the I/O row. It holds no device and no "
        "bond pad. Its edges draw the band that every Ucoupe cell draws, so it abuts them in either orientation.",
        "You place it where the kit's 10 um ``sg13g2_Filler2000`` would go ({site}, CLASS {kind})."),
}


# Inputs

def read_values(path):
    """Rows of signoff's spec/values.csv: {row: {where: (value, unit, text)}}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run 'make signoff' first")
    rows = {}
    with path.open(newline="", errors="replace") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}:1: the header is not 'row,where,value,unit,netlist': {header}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5 or not fields[0]:
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields where 5 are needed: {','.join(fields)}")
            row, where, value, unit, _ = fields
            try:
                number = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: '{value}' of {row} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{path}:{line}: {row} is {value}")
            rows.setdefault(row, {})[where] = (number, unit, value.strip())
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


@dataclass
class Run:
    folder: Path
    command: str
    commit: str
    changed: int
    verdict: str
    checks: dict
    figures: dict
    values: dict


def read_run(folder):
    """The last whole signoff run: its report, its values and the commit that make recorded."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    record = folder / "run.txt"
    if not record.is_file():
        raise DatasheetError(f"{record}: no record of the run's commit; run 'make signoff'")
    fields = dict(name_values(record))
    if not re.fullmatch(r"[0-9a-f]{40}", fields.get("commit", "")):
        raise DatasheetError(f"{record}: no commit hash")
    if not fields.get("changed files", "").isdigit():
        raise DatasheetError(f"{record}: no count of changed files")
    report = folder / "report.json"
    try:
        data = json.loads(report.read_text())
        verdict, checks, figures = data["verdict"], data["checks"], data["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: cannot be read ({error})") from None
    if verdict not in VERDICTS or data.get("not_run"):
        raise DatasheetError(f"{report}: the run ended {verdict} with {data.get('not_run') or 'nothing'} not run; "
                             "a datasheet needs a whole run that ended PASS or OPEN")
    return Run(folder, fields.get("command", ""), fields["commit"], int(fields["changed files"]), verdict, checks,
               figures, values)


def read_toml(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


@dataclass
class Row:
    name: str
    cell: str
    unit: str
    about: str
    low: float = None
    high: float = None
    stretch: bool = False


def read_rows(limits, config):
    """The specification's rows, each with the cell that its bench or area figure names."""
    benches = {bench["name"]: bench.get("cell", "") for bench in read_toml(config).get("bench", [])}
    rows = []
    for spec in read_toml(limits).get("spec", []):
        bench, _, _ = spec.get("figure", "").partition(".")
        cell = benches.get(bench, bench)
        rows.append(Row(spec["name"], cell, spec.get("unit", ""), spec.get("about", ""), spec.get("min"),
                        spec.get("max"), bool(spec.get("stretch"))))
    return rows


def libraries(config):
    """The project's Liberty file of each corner, as the configuration names them."""
    found = {}
    for corner in read_toml(config).get("corner", []):
        if corner.get("name") in CORNERS and corner.get("lib"):
            found[corner["name"]] = Path(corner["lib"][0])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise DatasheetError(f"{config}: no Liberty file for {', '.join(missing)}")
    return found


def name_values(path):
    """The (name, value) pairs of a file's 'name = value' lines, in order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pairs = []
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            pairs.append((name.strip(), value.strip()))
    return pairs


def bench_figures(log):
    """name = number lines of a bench's log, each number as printed."""
    found = {}
    for name, value in name_values(log):
        try:
            float(value)
        except ValueError:
            raise DatasheetError(f"{log}: '{name} = {value}' is not a figure") from None
        found[name] = value
    return found


def monitor_sweep(folder):
    """The monitor bench's sweep of each corner: [(pulse, gate peak)]."""
    series = {}
    for corner in CORNERS:
        path = folder / "spec" / "monitor" / corner / "monitor.csv"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        with path.open(newline="") as handle:
            try:
                series[corner] = [(float(row["pulse_v"]), float(row["gate_peak_v"])) for row in csv.DictReader(handle)]
            except (KeyError, ValueError, TypeError) as error:
                raise DatasheetError(f"{path}: garbled sweep ({error})") from None
        if len(series[corner]) < 2:
            raise DatasheetError(f"{path}: fewer than two points")
    return series


def tree_commit(root):
    """(commit, changed tracked files) of the checkout."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{root}: cannot read the commit ({error})") from None
    return commit, len(status.splitlines())


def pad_benches(root):
    """Run the pad benches of both input cells with signoff sim: {cell: {corner: figures}}."""
    results = {}
    for cell, bench in (("ucp_in_cc", "pad_cc"), ("ucp_in_gg", "pad_gg")):
        try:
            folder = signoff_sim(bench, root, str(CONFIG), who="datasheet")
        except SimulationError as error:
            raise DatasheetError(str(error)) from None
        results[cell] = {corner: bench_figures(folder / corner / "command.log") for corner in CORNERS}
    return results


# Figures

def shown(value):
    """A figure with four significant digits and no exponent where that reads well."""
    if value == 0:
        return "0"
    size = math.floor(math.log10(abs(value)))
    if size < -3:
        return f"{value:.2g}"
    return f"{value:.{max(0, 3 - size)}f}"


def as_printed(text):
    """A figure as the run printed it, cut to four significant digits."""
    number = Decimal(text)
    if number == 0:
        return "0"
    if len(number.as_tuple().digits) > 4:
        number = number.quantize(Decimal(1).scaleb(min(number.adjusted() - 3, 0)))
    return f"{number:f}"


def plain(value):
    """A drawn or fixed number, as short as it is exact."""
    return f"{value:g}"


def leakage_nw(library, cell):
    """Leakage in nW: each pg_pin's mean over its states, summed over the pins."""
    group = library.cell(cell)
    per_pin = {}
    for entry in group.children("leakage_power"):
        pin = entry.get("related_pg_pin")
        if pin is None or entry.get("value") is None:
            raise DatasheetError(f"{library.path}: {cell} has a leakage_power without related_pg_pin or value")
        per_pin.setdefault(pin, {"when": [], "default": []})["when" if entry.get("when") else "default"].append(
            float(entry.get("value")))
    if not per_pin:
        raise DatasheetError(f"{library.path}: {cell} has no leakage_power")
    total = 0.0
    for states in per_pin.values():
        chosen = states["when"] or states["default"]
        total += sum(chosen) / len(chosen)
    unit = library.group.get("leakage_power_unit", '"1nW"').strip('"')
    scale = {"1pW": 1e-3, "1nW": 1.0, "1uW": 1e3}.get(unit)
    if scale is None:
        raise DatasheetError(f"{library.path}: leakage_power_unit {unit} is not pW, nW or uW")
    return total * scale


def cell_checks(run, cell, checks=CHECKS):
    """Checks of one cell in the run: (passed, with nothing of it to judge, [items that did not pass])."""
    passed, idle, failed = [], [], []
    for check in checks:
        items = [item for item in run.checks.get(check, {}).get("items", [])
                 if item.get("name") == cell or item.get("name", "").startswith(cell + "/")]
        bad = [f"{check} {item['name']}" for item in items if item.get("status") != "pass"]
        if not items:
            idle.append(check)
        elif not bad:
            passed.append(check)
        failed += bad
    return passed, idle, failed


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def checks_sentence(run, cell, caught, planted):
    passed, idle, failed = cell_checks(run, cell)
    parts = [f"It passed {words(passed)}" if passed else "It passed no check"]
    if idle:
        parts.append(f"{words(idle)} had nothing of it to judge")
    text = "; ".join(parts) + "."
    if failed:
        text += f" These items did not pass: {words(failed)}."
    if planted:
        text += (" It caught the one fault planted in a copy of it." if planted == 1 and caught == 1 else
                 f" It caught {caught} of the {planted} faults planted in copies of it.")
    row_passed, _, _ = cell_checks(run, "ucp_array_row", ("drc", "lvs"))
    if row_passed == ["drc", "lvs"]:
        text += " The row ``ucp_array_row`` (every cell, upright and mirrored) passed drc and lvs."
    return text


def faults_of(run, config, cell):
    """(caught, planted) of the faults whose build rebuilds the cell."""
    names = [fault["name"] for fault in read_toml(config).get("fault", []) if cell in fault.get("build", "").split()]
    items = {item["name"]: item.get("status") for item in run.checks.get("faults", {}).get("items", [])}
    return sum(items.get(name) == "pass" for name in names), len(names)


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {plain(row.low)}")
    if row.high is not None:
        parts.append(f"at most {plain(row.high)}")
    return " and ".join(parts) + (" (stretch)" if row.stretch else "")


def met(row, values):
    return all((row.low is None or value >= row.low) and (row.high is None or value <= row.high)
               for value in values)


def clamp_width(netlist, gate_net, model):
    """Total W and the L of the fingers of one clamp, in um."""
    fingers = [d for d in netlist.devices if d.model == model and len(d.nets) > 1 and d.nets[1] == gate_net]
    if not fingers:
        raise DatasheetError(f"{netlist.path}: no {model} finger on {gate_net}")
    width = sum(d.params["w"] * d.params.get("ng", 1.0) * d.params.get("m", 1.0) for d in fingers)
    lengths = sorted({round(d.params["l"] * 1e6, 3) for d in fingers})
    return width * 1e6, lengths


def kit_clamp_width(pdk_root):
    """Total W in um of the hv NMOS fingers of the kit's rail clamp subcircuit."""
    path = Path(pdk_root) / KIT_NETLIST
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    body = path.read_text(errors="replace").split(".subckt sg13g2_Clamp_N43N43D4R")
    if len(body) < 2:
        raise DatasheetError(f"{path}: no .subckt sg13g2_Clamp_N43N43D4R")
    widths = re.findall(r"(?m)^X\S+ .*sg13_hv_nmos l=0.6um w=([0-9.]+)um", body[1].split(".ends")[0])
    if not widths:
        raise DatasheetError(f"{path}: no hv NMOS finger in sg13g2_Clamp_N43N43D4R")
    return sum(float(width) for width in widths)


# Plot

def plot(series, thresholds, target, title, width=PLOT_SIZE[0], height=PLOT_SIZE[1]):
    """Gate peak against pulse peak, a line and a dashed threshold for each corner."""
    left, bottom, right, top = 46, 34, 12, 10
    xmax = max(x for points in series.values() for x, _ in points)
    ymax = max([y for points in series.values() for _, y in points] + list(thresholds.values())) * 1.1

    def point(x, y):
        return (left + x / xmax * (width - left - right), height - bottom - y / ymax * (height - top - bottom))

    x0, y0 = point(0, 0)
    x1, y1 = point(xmax, ymax)
    parts = [f"<!-- written by {GENERATOR} ({COMMAND}); do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             'font-family="sans-serif" font-size="10">',
             f"<title>{title}</title>",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<path d="M{x0:.1f},{y1:.1f} V{y0:.1f} H{x1:.1f}" stroke="black" fill="none"/>']
    for tick in range(int(xmax) + 1):
        x, _ = point(tick, 0)
        parts.append(f'<text x="{x:.1f}" y="{y0 + 13:.1f}" text-anchor="middle">{tick}</text>')
    for step in range(0, int(ymax * 5) + 1):
        _, y = point(0, step / 5)
        parts.append(f'<text x="{x0 - 5:.1f}" y="{y + 3:.1f}" text-anchor="end">{step / 5:.1f}</text>')
    parts.append(f'<text x="{(x0 + x1) / 2:.1f}" y="{height - 4}" text-anchor="middle">pulse peak on the pad (V)</text>')
    parts.append(f'<text x="11" y="{(y0 + y1) / 2:.1f}" transform="rotate(-90 11 {(y0 + y1) / 2:.1f})" '
                 'text-anchor="middle">clamp gate peak (V)</text>')
    for row, (corner, colour) in enumerate(zip(CORNERS, ("#1f5fa8", "#c0392b"))):
        line = [point(x, y) for x, y in series[corner]]
        parts.append('<polyline class="{}" fill="none" stroke="{}" points="{}"/>'.format(
            corner, colour, " ".join(f"{x:.1f},{y:.1f}" for x, y in line)))
        _, level = point(0, thresholds[corner])
        parts.append(f'<path d="M{x0:.1f},{level:.1f} H{x1:.1f}" fill="none" stroke="{colour}" '
                     'stroke-dasharray="4 3"/>')

        # Label each corner in a key at the top left, its threshold beside it
        key = top + 8 + 13 * row
        parts.append(f'<path d="M{x0 + 8:.1f},{key:.1f} h18" fill="none" stroke="{colour}"/>')
        parts.append(f'<text x="{x0 + 30:.1f}" y="{key + 3:.1f}">{corner}, threshold {thresholds[corner]:.3f} V '
                     '(dashed)</text>')
    parts.append("</svg>")
    target.write_text("\n".join(parts) + "\n")
    return target


# Page

def heading(text, mark):
    return [text, mark * len(text), ""]


def provenance(run, paths, lef, extra):
    changed = f" with {run.changed} tracked file{'s' if run.changed > 1 else ''} changed" if run.changed else ""
    folders = sorted({path.parent.as_posix() for path in paths.values()})
    text = (f"*Generated by* ``{COMMAND}`` *from* ``{run.command}`` *at commit* ``{run.commit[:12]}``{changed} "
            f"*(SIGNOFF {run.verdict}), the Liberty files in* ``{', '.join(folders)}/`` *and* ``{lef}``{extra}.*")
    return [text, ""]


def layer_run(layers):
    """Layers in the kit's order, a run of neighbours written as 'A to B'."""
    order = sorted(layers, key=lambda layer: LAYER_ORDER.index(layer) if layer in LAYER_ORDER else len(LAYER_ORDER))
    known = [LAYER_ORDER.index(layer) for layer in order if layer in LAYER_ORDER]
    if len(order) > 2 and len(known) == len(order) and known == list(range(known[0], known[0] + len(known))):
        return f"{order[0]} to {order[-1]}"
    return ", ".join(order)


def pin_places(macro, shapes):
    """Where a pin's shapes lie: layers that share their boxes, then x where narrower than the cell, and y."""
    boxes = {}
    for layer, x0, y0, x1, y1 in shapes:
        boxes.setdefault(layer, set()).add((x0, y0, x1, y1))
    groups = {}
    for layer, found in boxes.items():
        groups.setdefault(tuple(sorted(found, key=lambda box: (box[1], box[0]))), []).append(layer)
    parts = []
    for found, layers in sorted(groups.items(), key=lambda item: LAYER_ORDER.index(item[1][0])
                                if item[1][0] in LAYER_ORDER else 0):
        spans = []
        for x0, y0, x1, y1 in found:
            across = "" if (x0, x1) == (0, macro.width) else f"x {plain(x0)} to {plain(x1)}, "
            spans.append(f"{across}y {plain(y0)} to {plain(y1)}")
        parts.append(f"{layer_run(layers)}: {' and '.join(spans)}")
    return "; ".join(parts)


def pin_rows(macro, kit_rails):
    """One row a signal pin; the rails in one row where they lie exactly as the kit's."""
    rows, rails = [], []
    for pin, shapes in macro.pins.items():
        use = macro.uses.get(pin, "SIGNAL").lower()
        rail = sorted((layer, y0, y1) for layer, x0, y0, x1, y1 in shapes if (x0, x1) == (0, macro.width))
        if use in ("power", "ground") and len(rail) == len(shapes) and kit_rails.get(pin) == rail:
            rails.append(pin)
            continue
        if any(shape[2] < 0 for shape in shapes):
            use += ", bond pad"
        elif any(shape[4] >= macro.height for shape in shapes) and use == "signal":
            use += ", core side"
        rows.append([f"``{pin}``", macro.directions.get(pin, "").lower(), use, pin_places(macro, shapes)])
    if rails:
        rows.append([", ".join(f"``{pin}``" for pin in rails), "inout", "power and ground",
                     "the ring rails, on the layers and at the heights of the kit's 80 um cells"])
    return rows


def figure_table(rows, run, cell):
    table = []
    for row in rows:
        if row.cell != cell:
            continue
        found = run.values.get(row.name)
        if found is None:
            raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: no value of {row.name}")
        entries = [found.get(corner, next(iter(found.values()))) for corner in CORNERS]
        values = [entry[0] for entry in entries]
        unit = row.unit or entries[0][1]
        label = SHORT.get(row.name) or ("drawn box with the bond pad" if row.name.startswith("area_") else row.about)
        table.append([f"``{row.name}``", label or row.name, unit, *(as_printed(entry[2]) for entry in entries),
                      limit_text(row), "yes" if met(row, values) else "no"])
    return table


def timing_rows(cells, ours, kit, kit_cell):
    """Pad capacitance, leakage and p2c delays of each cell and the kit's, at each corner."""
    columns = [(cell, ours) for cell in cells] + [(kit_cell, kit)]
    rows = []

    def add(label, unit, measure):
        entries = []
        for corner in CORNERS:
            entries += [shown(measure(library[corner], cell)) for cell, library in columns]
        rows.append([label, unit, *entries])

    add("pad capacitance", "pF", lambda library, cell: library.capacitance(cell, "pad"))
    add("leakage, mean of the pad states", "nW", leakage_nw)
    for transition, load in POINTS:
        for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            add(f"``p2c`` {edge} delay at {plain(transition)} ns, {plain(load)} pF", "ns",
                lambda library, cell, kind=kind, t=transition, c=load: library.table(cell, "p2c", "pad", kind).at(t, c)[0])
    return [cell for cell, _ in columns], rows


def coupling_rows(netlist, sheet):
    """Clamp, plate, load and hold of each coupled clamp at both corners, and the hand calculation's extremes."""
    columns, holds = {}, {}
    for mode, net, name in sheet.clamps:
        settings = handcalc.MODES[mode]
        width, lengths = clamp_width(netlist, net, settings["clamp"])
        nodes = {corner: handcalc.gate(netlist, mode, corner, handcalc.THRESHOLDS[(mode, corner)], net=net)
                 for corner in CORNERS}
        plate = netlist.coupling(net).get(settings["pad"], 0.0) * 1e15
        drawn = PLATES[(sheet.cell, net)]
        loads = sum(d.params["w"] * d.params["l"] * d.params.get("m", 1.0) for d in netlist.devices
                    if d.model == "cap_cmim" and net in d.nets[:2]) * 1e12
        extremes = handcalc.report(netlist, mode, net=net)
        holds[name] = extremes["hold_rlow_ns"]
        columns[name] = [
            [f"{plain(round(width, 3))} by {' and '.join(plain(length) for length in lengths)}"] * 2,
            [plain(round((drawn[2] - drawn[0]) * (drawn[3] - drawn[1]), 1))] * 2,
            [shown(plate)] * 2,
            [plain(round(loads, 1))] * 2,
            [shown(nodes[corner].load * 1e15) for corner in CORNERS],
            [shown(nodes[corner].ohms / 1e3) for corner in CORNERS],
            [shown(extremes[f"overdrive_{corner}_v"]) for corner in CORNERS],
            [shown(extremes[f"margin_{corner}_v"]) for corner in CORNERS]]
    labels = [("clamp W by L", "um"), ("plate, GatPoly drawn", "um2"), ("plate to pad, extracted", "fF"),
              ("load, cap_cmim drawn", "um2"), ("load", "fF"),
              ("hold, rhigh", "kohm"), ("overdrive, worse plate end", "V"), ("margin, worse plate end", "V")]
    rows = [[label, unit] + [entry for name in columns for entry in columns[name][i]]
            for i, (label, unit) in enumerate(labels)]
    return list(columns), rows, holds


def page(sheet, context):
    """The text of one datasheet; its plot is written beside it."""
    run, libs, kit_libs = context["run"], context["libraries"], context["kit_libraries"]
    cell = sheet.cell
    lef_path = Path("lef") / f"{cell}.lef"
    try:
        _, macros = read_lef(context["root"] / lef_path)
    except TemplateError as error:
        raise DatasheetError(str(error)) from None
    if cell not in macros:
        raise DatasheetError(f"{lef_path}: no MACRO {cell}")
    macro = macros[cell]
    hanging = next((pin for pin, shapes in macro.pins.items() if any(shape[2] < 0 for shape in shapes)), None)
    extra = ""
    if sheet.compare_with:
        extra = (f"*, and the pad benches by* ``signoff sim`` *at commit* ``{context['tree'][0][:12]}``")
    lines = [f".. written by {GENERATOR} ({COMMAND}); do not edit", ""]
    lines += heading(f"{cell}: {sheet.title}", "=")
    lines += [f"{sheet.about} {sheet.use.format(site=macro.site, kind=macro.kind, pin=hanging)}", ""]
    lines += provenance(run, context["liberty_paths"], lef_path, extra)

    # Pins
    lines += heading("Pins", "-")
    lines += list_table(["pin", "direction", "use", "shapes (um)"], pin_rows(macro, context["kit_rails"]),
                        [14, 8, 14, 64])

    # Figures of the specification
    figures = figure_table(context["rows"], run, cell)
    lines += heading(f"Figures at typ ({context['corners']['typ']}) and slow ({context['corners']['slow']})", "-")
    if figures:
        lines += list_table(["row", "figure", "unit", "typ", "slow", "limit", "met"], figures,
                            [20, 38, 5, 7, 7, 14, 4])
    else:
        lines += ["No row of the specification bears on this cell.", ""]
    drawn = run.figures.get(f"{cell}.area_um2")
    if drawn is None:
        raise DatasheetError(f"{run.folder / 'report.json'}: no figure {cell}.area_um2")
    drawn = drawn["value"] if isinstance(drawn, dict) else drawn
    lines += [f"The cell is {plain(macro.width)} by {plain(macro.height)} um, {shown(drawn)} um2"
              f"{' with the bond pad' if hanging else ' drawn'}. "
              + checks_sentence(run, cell, *faults_of(run, context["config"], cell)), ""]

    # Beside the kit's cell
    lines += heading(f"Beside the kit's {sheet.kit}", "-")
    if macro.kind.startswith("PAD INPUT"):
        cells = [cell] + ([sheet.compare_with] if sheet.compare_with else [])
        names, timing = timing_rows(cells, libs, kit_libs, sheet.kit)
        text = "The Liberty files give the first six rows, the kit's without its separate ``bondpad_70x70``."
        if sheet.compare_with:
            text += " The pad bench gives the last five."
            for key, label, unit in PAD_BENCH:
                entries = []
                for corner in CORNERS:
                    entries += [as_printed(context["pads"][name][corner][key]) for name in cells] + ["n/a"]
                timing.append([label, unit, *entries])
        header = ["figure", "unit"] + [f"``{name}`` {corner}" for corner in CORNERS for name in names]
        lines += list_table(header, timing)
        (rise, point), (fall, _) = [delay(cell, "p2c", "pad", kind, libs["typ"], libs["slow"])
                                    for kind in ("cell_rise", "cell_fall")]
        lines += [f"{text} ``verilog/{cell}.v`` takes the slow table's smallest entries, {shown(rise)} ns rise and "
                  f"{shown(fall)} ns fall, at {point}.", ""]
    elif macro.kind.startswith("PAD POWER"):
        ours = clamp_width(context["netlist"](cell), sheet.clamps[0][1], "sg13_hv_nmos")[0]
        theirs = kit_clamp_width(context["pdk_root"])
        pairs = ((libs, cell), (kit_libs, sheet.kit))
        rows = [["clamp NMOS W at L 0.6 um", "um", *[plain(round(ours, 3)), plain(round(theirs, 3))] * 2],
                ["leakage", "nW", *(shown(leakage_nw(library[corner], name)) for corner in CORNERS
                                    for library, name in pairs)]]
        lines += ["The clamp widths come from the extracted netlist and the kit's SPICE netlist, and the leakage from "
                  "each library's Liberty files. The kit's cell triggers its clamp with an RC timer.", ""]
        lines += list_table(["figure", "unit"] + [f"``{name}`` {corner}" for corner in CORNERS for _, name in pairs],
                            rows)
    else:
        if sheet.kit not in context["kit_macros"]:
            raise DatasheetError(f"{KIT_LEF}: no MACRO {sheet.kit}")
        lines += [f"Both are {plain(macro.width)} um wide and CLASS {macro.kind}. The Liberty files give ``{cell}`` "
                  f"a leakage of {shown(leakage_nw(libs['typ'], cell))} nW at typ, and the kit's Liberty files hold "
                  "no filler.", ""]

    # Coupling
    if sheet.clamps:
        netlist = context["netlist"](cell)
        names, rows, holds = coupling_rows(netlist, sheet)
        svg = Path(f"{cell}_coupling.svg")
        thresholds, series, caption = context["plot"](sheet)
        plot(series, thresholds, context["out"] / svg, f"{cell}: clamp gate peak against the pulse on the pad")
        lines += heading("Coupling", "-")
        lines += [f".. figure:: {svg.as_posix()}", "   :align: right", f"   :width: {PLOT_SHARE * 100:g}%", "",
                  f"   {caption}", ""]
        held = " and ".join(f"{shown(value)} ns ({name})" for name, value in holds.items())
        modes = " and ".join(mode for mode, _, _ in sheet.clamps)
        lines += [f"``ucp.handcalc --report`` (``--mode`` {modes}) on the run's netlist gives the last two rows at "
                  f"the worse end of the 9 % plate spread, and holds of {held} at the low rhigh corner at 125 C.", ""]
        lines += list_table(["part", "unit"] + [f"{name} {corner}" for name in names for corner in CORNERS], rows)
    if sheet.cell == "ucp_in_cc":
        lines += [PLATE_CHOICE, ""]
    if sheet.clamps or sheet.cell == "ucp_in_gg":
        lines += heading("Not simulated", "-")
        lines += [NOT_SIMULATED, ""]
    return "\n".join(lines).rstrip() + "\n"


# Staleness and length

NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?!\w|\.\d)")
COMMIT = re.compile(r"commit\*? ``[0-9a-f]{7,40}``")


def last_digit(text):
    """One unit in the last printed digit of a number."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (-decimals + (int(exponent) if exponent else 0))


def compare(committed, fresh, tolerance=0.01):
    """Differences between a committed page and one generated now: words, then each figure."""
    committed, fresh = COMMIT.sub("commit ``*``", committed), COMMIT.sub("commit ``*``", fresh)
    if NUMBER.sub("#", committed) != NUMBER.sub("#", fresh):
        old = NUMBER.sub("#", committed).splitlines()
        new = NUMBER.sub("#", fresh).splitlines()
        first = next((i for i, (a, b) in enumerate(zip(old, new)) if a != b), min(len(old), len(new)))
        return [f"line {first + 1}: the words differ from the generator's"]
    problems = []
    for old, new in zip(NUMBER.finditer(committed), NUMBER.finditer(fresh)):
        a, b = float(old.group()), float(new.group())
        allowed = max(tolerance * abs(b), last_digit(old.group()))
        if abs(a - b) > allowed * (1 + 1e-9):
            line = committed.count("\n", 0, old.start()) + 1
            problems.append(f"line {line}: {old.group()} where the run gives {new.group()}")
    return problems


def printed_lines(text):
    """An estimate of a page's printed lines: wrapped paragraphs and table rows, titles and plots.

    Blocks after a right-aligned plot wrap in the width beside it until they pass its height.
    """
    total, beside, share = 0.0, 0.0, 1.0
    text = re.sub(r"(?<=\S)\*|\*(?=\S)", "", text.replace("``", ""))
    for block in re.split(r"\n[ \t]*\n(?![ \t]*- |[ \t]+\* - )", text):
        stripped = [line.strip() for line in block.splitlines() if line.strip()]
        if not stripped or stripped[0].startswith(".. written"):
            continue
        width = LINE_CHARACTERS * (1 - share if beside > 0 else 1.0)
        if stripped[0].startswith(".. figure::"):
            lines = 0.0
            found = re.search(r":width:\s*([0-9.]+)%", block)
            share = float(found.group(1)) / 100 if found else 1.0
            caption = " ".join(line for line in stripped[1:] if not line.startswith(":"))
            total += beside
            beside = (share * TEXT_MM * PLOT_SIZE[1] / PLOT_SIZE[0] / LINE_MM
                      + math.ceil(len(caption) / (LINE_CHARACTERS * share)))
        elif stripped[0].startswith(".. list-table::"):
            lines = 0.0
            for row in re.split(r"\n   \* - ", block)[1:]:
                characters = sum(len(entry.strip()) + 2 for entry in row.split("\n     - "))
                lines += max(1, math.ceil(characters / width))
        elif len(stripped) == 2 and len(set(stripped[1])) == 1 and stripped[1][0] in "=-":
            total += beside
            beside, width = 0.0, LINE_CHARACTERS
            lines = 2.0 if stripped[1][0] == "=" else 1.5
        else:
            lines = math.ceil(len(" ".join(stripped)) / width) + 0.5
        if beside > 0 and not stripped[0].startswith(".. figure::"):
            used = min(lines, beside)
            beside -= used
            lines -= used
            total += used
        total += lines
    return total + beside


def fits(text):
    return printed_lines(text) <= PAGE_LINES


# Driver

def context_for(root, run_folder, out, cells):
    root = Path(root)
    run = read_run(root / run_folder)
    pads = pad_benches(root) if any(SHEETS[cell].compare_with for cell in cells) else {}
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set")
    paths = libraries(root / CONFIG)
    try:
        libs = {corner: read_liberty(root / path) for corner, path in paths.items()}
        kit_libs = {corner: read_liberty(Path(pdk_root) / path) for corner, path in KIT_LIBERTY.items()}
        _, kit_macros = read_lef(Path(pdk_root) / KIT_LEF)
    except (LibertyError, TemplateError) as error:
        raise DatasheetError(str(error)) from None
    corners = {entry["name"]: f"{entry['process']}, {plain(entry['vdd'])} V, {plain(entry['params']['vddio'])} V, "
               f"{plain(entry['temp'])} C" for entry in read_toml(root / LIMITS).get("corner", [])}
    netlists = {}

    def netlist(cell):
        if cell not in netlists:
            netlists[cell] = read_netlist(root / run_folder / "netlists" / f"{cell}.spice", cell)
        return netlists[cell]

    def coupling_plot(sheet):
        if sheet.cell == "ucp_in_cc":
            logs = {corner: bench_figures(root / run_folder / "spec" / "couple" / corner / "command.log")
                    for corner in CORNERS}
            thresholds = {corner: float(logs[corner]["vth_n_v"]) for corner in CORNERS}
            return (thresholds, monitor_sweep(root / run_folder),
                    "NMOS gate peak (monitor bench) and threshold.")
        logs = {corner: bench_figures(root / run_folder / "spec" / "clamp" / corner / "command.log")
                for corner in CORNERS}
        thresholds = {corner: float(logs[corner]["vth_v"]) for corner in CORNERS}
        series = {corner: [(volts, handcalc.peak(netlist(sheet.cell), "rail", volts, 10e-9, corner, thresholds[corner],
                                                 net="gc")) for volts in range(1, 9)] for corner in CORNERS}
        return thresholds, series, "Gate peak (hand calculation) and threshold."

    try:
        template = read_template()
    except TemplateError as error:
        raise DatasheetError(str(error)) from None
    kit_rails = {pin: sorted(pieces) for pin, pieces in template.rails.items()}
    return {"root": root, "run": run, "rows": read_rows(root / LIMITS, root / CONFIG), "liberty_paths": paths,
            "libraries": libs, "kit_rails": kit_rails, "kit_libraries": kit_libs, "kit_macros": kit_macros, "pdk_root": pdk_root, "corners": corners,
            "config": root / CONFIG, "out": out, "netlist": netlist, "plot": coupling_plot,
            "pads": pads, "tree": tree_commit(root)}


def generate(root, run_folder, out, cells):
    context = context_for(root, run_folder, out, cells)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        text = page(SHEETS[cell], context)
        target = out / f"{cell}.rst"
        target.write_text(text)
        shown_path = target.relative_to(root) if target.is_relative_to(root) else target
        print(f"datasheet: wrote {shown_path}, about {printed_lines(text):.0f} of {PAGE_LINES} printed lines"
              f"{'' if fits(text) else ', more than one page'}", flush=True)
        written.append(target)
    return written


def check(root, run_folder, cells):
    """Regenerate every page into build/ and compare it with the committed one."""
    fresh = Path(root) / "build" / "datasheets"
    generate(root, run_folder, fresh, cells)
    problems = []
    for cell in cells:
        for name in [f"{cell}.rst"] + ([f"{cell}_coupling.svg"] if SHEETS[cell].clamps else []):
            committed = Path(root) / OUT / name
            if not committed.is_file():
                problems.append(f"{OUT / name}: not committed")
                continue
            found = compare(committed.read_text(), (fresh / name).read_text())
            problems += [f"{OUT / name}: {problem}" for problem in found]
            if name.endswith(".rst") and not fits(committed.read_text()):
                problems.append(f"{OUT / name}: about {printed_lines(committed.read_text()):.0f} printed lines, "
                                f"more than the {PAGE_LINES} of one page")
            print(f"datasheet: {OUT / name}: {'stale' if found else 'within 1 % of the run'}", flush=True)
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(SHEETS))
    parser.add_argument("--run", type=Path, default=RUN, help="the folder of a whole signoff run")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--check", action="store_true", help="compare the committed pages with the run")
    options = parser.parse_args(arguments)
    unknown = [cell for cell in options.cells if cell not in SHEETS]
    if unknown:
        print(f"datasheet: no datasheet for {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        if options.check:
            problems = check(ROOT, options.run, options.cells)
            for problem in problems:
                print(f"datasheet: {problem}", file=sys.stderr)
            return 1 if problems else 0
        generate(ROOT, options.run, ROOT / options.out, options.cells)
    except (DatasheetError, NetlistError, LibertyError, ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
