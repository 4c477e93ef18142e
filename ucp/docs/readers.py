"""What the datasheets read: the whole run, the benches, the Liberty and LEF files and the kit."""

import csv
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from ..kit import ROOT
from ..netlist import number
from ..sim import SimulationError, signoff_sim
from ..study.diodes import Diode

GENERATOR = "ucp/docs/datasheet.py"
COMMAND = "python3 -m ucp.docs.datasheet"
CONFIG = Path("signoff/ucp_io.toml")
LIMITS = Path("signoff/ucp_io.limits.toml")
RUN = Path("build/signoff/ucp_io")
CORNERS = ("typ", "slow")
CHECKS = ("drc", "lvs", "pex", "lef", "original", "logic", "liberty", "arcs")
VERDICTS = ("PASS", "OPEN")
KIT_LIBERTY = {"typ": "ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib",
               "slow": "ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib"}
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
POINTS = ((0.12, 0.024), (3.5, 0.24))
PAD_BENCHES = {"ucp_in_cc": "pad_cc", "ucp_in_gg": "pad_gg"}
GROUND_BENCHES = {"ucp_ground_iovss": "ground_iovss", "ucp_ground_vss": "ground_vss"}
# The abutment arrays, and how a page names each
ARRAYS = {"ucp_array_row": "row ``ucp_array_row`` (every cell but the corner, upright and mirrored)",
          "ucp_array_corner": "corner array ``ucp_array_corner`` (``ucp_corner`` with every filler, upright and mirrored, "
                              "on both of its sides)"}
PAD_BENCH = (("pad_cap_ff", "pad capacitance at vddio/2, supplies on", "fF"),
             ("leak_low_na", "DC pad current, pad at 0", "nA"),
             ("leak_high_na", "DC pad current, pad at vddio", "nA"),
             ("clamp_peak_ma", "NMOS clamp peak current, 5.625 V PS pulse", "mA"),
             ("clamp_charge_pc", "NMOS clamp charge over the 2 us pulse", "pC"))


class DatasheetError(Exception):
    pass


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
    """The rows of the specification and then the configuration's own, each with the cell that its bench or area
    figure names."""
    settings = read_toml(config)
    benches = {bench["name"]: bench.get("cell", "") for bench in settings.get("bench", [])}
    rows = []
    for spec in read_toml(limits).get("spec", []) + settings.get("spec", []):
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


def bench_runs(root, benches):
    """Run each cell's bench with signoff sim: {cell: {corner: figures}} for {cell: bench}."""
    results = {}
    for cell, bench in benches.items():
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
                 f" It caught {caught} of {planted} faults planted in copies of it.")
    for array, about in ARRAYS.items():
        if cell not in array_members(array):
            continue
        array_passed, _, _ = cell_checks(run, array, ("drc", "lvs"))
        if array_passed == ["drc", "lvs"]:
            text += f" The {about} passed drc and lvs."
    return text


# The arcs check's notes of what it leaves out
SKIPPED_NOTE = "entry types that are not simulated"
UNSHOWN_NOTE = "not simulated, since no allowed input sequence shows them"


def arcs_gaps(run, cell):
    """What signoff's arcs check left out of one cell in the run, from its notes and items.

    Returns the entry types that it skips, the cell's items that no allowed input sequence shows, and the pins whose
    capacitance it measured.
    """
    report = run.folder / "report.json"
    arcs = run.checks.get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise DatasheetError(f"{report}: no arcs check with items")
    skipped, unshown = set(), set()
    for note in arcs.get("notes", []):
        head, _, tail = note.partition(": ")
        if head not in (SKIPPED_NOTE, UNSHOWN_NOTE):
            continue
        if re.search(r"\band \d+ more$", tail.strip()):
            raise DatasheetError(f"{report}: the arcs check's note is cut short: {note}")
        if head == SKIPPED_NOTE:
            skipped |= set(re.split(r", | and ", tail.strip()))
        else:
            for entry in tail.split(", "):
                owner, _, item = entry.strip().partition(" ")
                if not item:
                    raise DatasheetError(f"{report}: '{entry}' in the arcs check's note names no cell and item")
                if owner == cell:
                    unshown.add(item)
    measured = set()
    for item in arcs["items"]:
        found = re.fullmatch(rf"{re.escape(cell)}/\w+/capacitance/(\w+)", str(item.get("name", "")))
        if found:
            measured.add(found.group(1))
    return skipped, unshown, measured


def array_members(array):
    """The cells that an abutment array places, from its committed schematic."""
    path = ROOT / "cells" / f"{array}.cdl"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    members = set()
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        if line.startswith("X"):
            while number + 1 < len(lines) and lines[number + 1].startswith("+"):
                number += 1
            members.add(lines[number].split()[-1])
    return members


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


def kit_diodes(pdk_root, cell):
    """Each antenna diode under a kit cell, its anode and cathode named as the cell's ports."""
    path = Path(pdk_root) / KIT_NETLIST
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    blocks = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", path.read_text(errors="replace")):
        blocks[match[1]] = (match[2].split(), match[3].splitlines())

    def expand(name, nets):
        if name not in blocks:
            raise DatasheetError(f"{path}: no .subckt {name}")
        ports, lines = blocks[name]
        rename = dict(zip(ports, nets))
        found = []
        for line in lines:
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            if len(words) >= 5 and words[3] in ("dantenna", "dpantenna"):
                sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
                found.append(Diode(words[0], rename.get(words[1], words[1]), rename.get(words[2], words[2]), words[3],
                                   w=number(sizes["w"]), l=number(sizes["l"])))
            elif words[-1] in blocks:
                found += expand(words[-1], [rename.get(net, net) for net in words[1:-1]])
        return found

    found = expand(cell, blocks.get(cell, ([], []))[0])
    if not found:
        raise DatasheetError(f"{path}: no antenna diode under {cell}")
    return found
