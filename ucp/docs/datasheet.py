"""Cell datasheets."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from ..kit import ROOT, TemplateError, read as read_template, read_lef
from ..netlist import NetlistError, read_netlist
from ..study import handcalc
from ..views.liberty import LibertyError, read as read_liberty
from ..views.verilog import ModelError
from .page import SHEETS, page
from .plot import PLOT_SIZE
from .readers import (COMMAND, CONFIG, CORNERS, GROUND_BENCHES, KIT_LEF, KIT_LIBERTY, LIMITS, PAD_BENCHES, RUN,
                      DatasheetError, bench_figures, bench_runs, libraries, monitor_sweep, plain, read_rows, read_run,
                      read_toml, tree_commit)

OUT = Path("doc/datasheets")
# The bench and threshold figure that the coupling plot draws beside the hand calculation
COUPLE_BENCHES = {"ucp_clamp_iovdd": ("clamp", "vth_v"), "ucp_clamp_vdd": ("clamp_vdd", "vth_v"),
                  "ucp_bidir_cc": ("couple_bidir", "vth_n_v")}

# One printed page: A4 with 10 mm margins at 8 pt holds about 80 lines of 125 characters, 3.4 mm each
PAGE_LINES = 80
LINE_CHARACTERS = 125
LINE_MM = 3.4
TEXT_MM = 190.0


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
    pads = bench_runs(root, PAD_BENCHES) if any(SHEETS[cell].compare_with for cell in cells) else {}
    grounds = bench_runs(root, {cell: GROUND_BENCHES[cell] for cell in cells if SHEETS[cell].diodes})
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

    def figure(bench, corner, name):
        log = root / run_folder / "spec" / bench / corner / "command.log"
        found = bench_figures(log)
        if name not in found:
            raise DatasheetError(f"{log}: no {name}")
        return float(found[name])

    def coupling_plot(sheet):
        if sheet.cell == "ucp_in_cc":
            thresholds = {corner: figure("couple", corner, "vth_n_v") for corner in CORNERS}
            return (thresholds, monitor_sweep(root / run_folder),
                    "NMOS gate peak (monitor bench) and threshold.")
        mode, net, name = sheet.clamps[0]
        bench, threshold = COUPLE_BENCHES[sheet.cell]
        thresholds = {corner: figure(bench, corner, threshold) for corner in CORNERS}
        series = {corner: [(volts, handcalc.peak(netlist(sheet.cell), mode, volts, 10e-9, corner, thresholds[corner],
                                                 net=net)) for volts in range(1, 9)] for corner in CORNERS}
        gate = f"{name} gate" if len(sheet.clamps) > 1 else "Gate"
        return thresholds, series, f"{gate} peak (hand calculation) and threshold."

    try:
        template = read_template()
    except TemplateError as error:
        raise DatasheetError(str(error)) from None
    kit_rails = {pin: sorted(pieces) for pin, pieces in template.rails.items()}
    return {"root": root, "run": run, "rows": read_rows(root / LIMITS, root / CONFIG), "liberty_paths": paths,
            "libraries": libs, "kit_rails": kit_rails, "kit_libraries": kit_libs, "kit_macros": kit_macros, "pdk_root": pdk_root, "corners": corners,
            "config": root / CONFIG, "out": out, "netlist": netlist, "plot": coupling_plot, "figure": figure,
            "pads": pads, "grounds": grounds, "tree": tree_commit(root)}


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
