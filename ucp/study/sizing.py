"""The sizing report of the coupling plates from a schematic sweep."""

import argparse
import os
import re
import sys
import textwrap
import time
from pathlib import Path

from ..kit import ROOT
from ..netlist import number
from ..sim import PULSE, SimulationError
from .schematic import SchematicError, convert, read_schematic
from .sweep import (CHOSEN, CORNERS, COUPLE_VALUES, EXTRACTED, GATPOLY_SUBSTRATE, LIMIT, LOWER, METAL1_GATPOLY, PLATE_SPREAD,
                    PLATES, SCHEMATIC, edges, extracted_coupling, femto, grid, sweep, window)

def list_table(heads, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [heads] + rows:
        # Escape a lone mark such as %, which reST would read as a title underline
        row = [f"\\{cell}" if re.fullmatch(r"[^\w\s]+", str(cell)) else cell for cell in row]
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def volts(number):
    return f"{round(number, 3) + 0.0:.3f}"


def microns(text):
    return f"{number(text) * 1e6:g}"


def schematic_sizes(converted):
    """Clamp, load and hold resistor on each coupled gate, as the report shows them."""
    sizes = {plate: {} for plate in PLATES}
    for line in converted.splitlines():
        words = line.split()
        if not words or words[0][0] != "X":
            continue
        known = dict(word.split("=", 1) for word in words if "=" in word)
        for plate, settings in PLATES.items():
            gate = settings["gate"]
            if len(words) > 5 and words[5] == settings["model"] and words[2] == gate:
                sizes[plate]["clamp"] = (f"{known.get('m', '1')} x {microns(known['w'])} um at "
                                         f"L {microns(known['l'])} um")
            elif gate in words[1:3] and "cap_cmim" in words:
                sizes[plate]["load"] = f"cap_cmim {microns(known['w'])} x {microns(known['l'])} um"
            elif gate in words[1:3] and "rhigh" in words:
                sizes[plate]["hold"] = f"rhigh {microns(known['w'])} x {microns(known['l'])} um"
    return sizes


def plate_rows(plate, results):
    rows = []
    for capacitance in sorted(results[plate]):
        corners = results[plate][capacitance]
        row = [femto(capacitance) + (" (chosen)" if capacitance == CHOSEN[plate] else "")]
        row += [volts(corners[corner]['overdrive']) for corner in CORNERS]
        row += [f"{corners[corner]['hold']:.0f}" for corner in CORNERS]
        row += [volts(corners[corner]['margin']) for corner in CORNERS]
        rows.append(row)
    return rows


def limit_rows(plate, results):
    return [(capacitance, [corners[corner][key] for corner in CORNERS for key in ("overdrive", "margin")])
            for capacitance, corners in results[plate].items()]


def couple_values(path=COUPLE_VALUES):
    """Signoff's couple figures on the extracted netlist, or None."""
    if not Path(path).is_file():
        return None
    found = {}
    for line in Path(path).read_text().splitlines()[1:]:
        row, where, number, unit, *_ = line.split(",")
        found[row, where] = (float(number), unit)
    return found


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 100, break_on_hyphens=False) + [""]


def heading(title, underline="-"):
    return [title, underline * len(title), ""]


def placement(plate, found, lower, upper):
    """A sentence on where the chosen plate sits in its schematic window."""
    name, chosen = PLATES[plate]["name"], CHOSEN[plate]
    if found is None:
        return f"No {name} on this grid meets all four limits, so the chosen {femto(chosen)} fF has no window."
    if lower is not None and chosen < lower:
        return (f"The chosen {name} of {femto(chosen)} fF lies {(lower - chosen) / chosen * 100:.0f} % below its "
                f"schematic window.")
    if upper is not None and chosen > upper:
        return (f"The chosen {name} of {femto(chosen)} fF lies {(chosen - upper) / chosen * 100:.0f} % above its "
                f"schematic window.")
    below = "past the grid's end" if lower is None else f"{(chosen - lower) / chosen * 100:.0f} %"
    above = "past the grid's end" if upper is None else f"{(upper - chosen) / chosen * 100:.0f} %"
    return (f"The chosen {name} of {femto(chosen)} fF lies inside its schematic window, with {below} of room "
            f"below and {above} above.")


def report(command, grids, vth, overlaps, results, seconds, jobs, sizes, origin):
    lines = [f".. ucp/study/sizing.py generated this file with the command {command}", ""]
    lines += heading("Coupling plate sizing", "=")
    lines += paragraph(
        "This sweep sizes the plates Cn and Cp of ``ucp_in_cc`` on its schematic, ``cells/ucp_in_cc.cdl``. "
        "The plates are wiring in the layout and not devices in the schematic, so the sweep adds each one as an "
        "ideal capacitor from ``pad`` to its gate. It also adds each plate's lower capacitance, "
        f"{LOWER:.2f} times the plate, from ``gn`` to ``iovss`` and from ``gp`` to ``iovdd``. That ratio is the "
        f"kit's GatPoly-to-substrate area coefficient ({GATPOLY_SUBSTRATE} aF/um2) over its Metal1-over-GatPoly "
        f"coefficient ({METAL1_GATPOLY} aF/um2). The chosen plates are Cn {femto(CHOSEN['n'])} fF and Cp "
        f"{femto(CHOSEN['p'])} fF, the layout's extracted coupling of ``gn`` and ``gp`` to ``pad`` {origin}. "
        "While one plate is swept, the other stays at its chosen value.")

    # Chosen design
    lines += paragraph("The schematic holds these sizes on the two coupled gates.")
    rows = [["plate (fF)"] + [f"{PLATES[plate]['name']} {femto(CHOSEN[plate])}" for plate in PLATES]]
    for key, label in (("clamp", "clamp"), ("load", "load to the source rail"), ("hold", "hold resistor")):
        rows.append([label] + [sizes[plate].get(key, "not found") for plate in PLATES])
    lines += list_table(["item", "NMOS gate ``gn``", "PMOS gate ``gp``"], rows)

    # Conditions
    lines += heading("Conditions")
    lines += paragraph(
        "Each point of a plate runs the pulse and the edge of its own clamp at both corners, four decks in all. "
        "The typ corner is mos_tt, res_typ and cap_typ at 25 C with vdd 1.2 V and vddio 3.3 V. The slow corner "
        "is mos_ss, res_wcs and cap_wcs at 125 C with vdd 1.08 V and vddio 3.0 V.")
    lines += list_table(["run", "drive", "supplies", "figure"], [
        ["PS pulse", f"pad 0 to {PULSE} V in 10 ns through 50 ohm, held 2 us",
         "``iovss`` and ``vss`` at 0, ``iovdd`` and ``vdd`` floating with 100 pF",
         "overdrive_n = peak v(gn) - vth_n, and the hold above vth_n"],
        ["ND pulse", f"pad 0 to -{PULSE} V in 10 ns through 50 ohm, held 2 us",
         "``iovdd`` and ``vdd`` at 0, ``iovss`` and ``vss`` floating with 100 pF",
         "overdrive_p = peak of v(iovdd) - v(gp), less \\|vth_p\\|, and the hold beyond \\|vth_p\\|"],
        ["rising edge", "pad 0 to vddio in 0.1 ns through 50 ohm after 1 us idle",
         "``iovdd`` at vddio, ``vdd`` at the corner's vdd, ``iovss`` and ``vss`` at 0",
         "margin_n = vth_n - peak v(gn)"],
        ["falling edge", "pad vddio to 0 in 0.1 ns through 50 ohm after 1 us idle",
         "``iovdd`` at vddio, ``vdd`` at the corner's vdd, ``iovss`` and ``vss`` at 0",
         "margin_p = \\|vth_p\\| - peak of v(iovdd) - v(gp)"],
    ], [14, 30, 28, 28])
    lines += paragraph(
        "The thresholds come from ``ucp.sim.threshold`` on each clamp's own device, NMOS "
        f"{sizes['n'].get('clamp', 'not found')} and PMOS {sizes['p'].get('clamp', 'not found')}, by the max-gm "
        "method at \\|VDS\\| = 0.1 V.")
    lines += list_table(["threshold"] + list(CORNERS),
                        [[f"vth_{polarity} (V)"] + [f"{vth[polarity, corner]:.4f}" for corner in CORNERS]
                         for polarity in PLATES])

    # Per-plate tables
    for plate in PLATES:
        name, clamp = PLATES[plate]["name"], PLATES[plate]["clamp"]
        lines += heading(f"{name} and the {clamp} clamp")
        lines += paragraph(
            f"Overdrive and hold come from the {PLATES[plate]['pulse'].upper()} pulse, and the margin from the "
            f"{'rising' if plate == 'n' else 'falling'} edge. Overdrive and margin are in V and hold in ns.")
        heads = [f"{name} (fF)"] + [f"overdrive {corner}" for corner in CORNERS] + \
                [f"hold {corner}" for corner in CORNERS] + [f"margin {corner}" for corner in CORNERS]
        lines += list_table(heads, plate_rows(plate, results))

    # Windows
    lines += heading("Windows")
    lines += paragraph(
        "A plate's window is the range of grid points where the overdrive and the margin are both at least "
        f"{LIMIT} V at both corners. Its edges are also interpolated linearly between grid points on the worst "
        "of those four figures. The room is the chosen plate's distance to each interpolated edge as a share of "
        f"the plate, to set against the plate's own spread of {PLATE_SPREAD * 100:.0f} %. A negative room means "
        "that the chosen plate lies outside the window on that side.")
    rows, sentences = [], []
    for plate in PLATES:
        name, chosen = PLATES[plate]["name"], CHOSEN[plate]
        found = window(limit_rows(plate, results))
        lower, upper = edges(limit_rows(plate, results), found) if found else (None, None)
        sentences.append(placement(plate, found, lower, upper))
        if found is None:
            rows.append([name, "none on this grid", "", "", femto(chosen), "", ""])
            continue
        holds = [results[plate][c][corner]["hold"] for c in results[plate] if found[0] <= c <= found[1]
                 for corner in CORNERS]
        sentences.append(f"The shortest hold inside the {name} window is {min(holds):.0f} ns.")
        rows.append([name, f"{femto(found[0])} to {femto(found[1])}",
                     "below the grid" if lower is None else f"{lower:.1f}",
                     "above the grid" if upper is None else f"{upper:.1f}",
                     femto(chosen),
                     "" if lower is None else f"{(chosen - lower) / chosen * 100:.0f} %",
                     "" if upper is None else f"{(upper - chosen) / chosen * 100:.0f} %"])
    lines += list_table(["plate", "grid window (fF)", "lower edge (fF)", "upper edge (fF)", "chosen (fF)",
                         "room below", "room above"], rows)
    lines += paragraph(" ".join(sentences))

    # Coupling shares
    lines += heading("Share of the coupling charge")
    lines += paragraph(
        "Each plate should carry at least a third of its gate's coupling charge, so that drawn geometry and not "
        "the overlap's process spread sets the coupling. The share is the plate over the plate plus the clamp's "
        "gate-drain overlap. The overlap comes from a short ngspice measurement at typ. The drain of the whole "
        f"clamp ramps from 0 to {PULSE} V (NMOS) or -{PULSE} V (PMOS) in 1 us with gate, source and bulk held "
        "at 0, and the gate charge that flows is divided by that swing. The schematic's devices take the kit's "
        "default ``pre_layout=1`` and the extracted devices carry ``pre_layout=0``, so both are given.")
    rows = []
    for plate in PLATES:
        chosen = CHOSEN[plate]
        for pre_layout, netlist in ((1, "schematic"), (0, "extracted")):
            overlap = overlaps[plate, pre_layout]
            rows.append([PLATES[plate]["clamp"], f"{pre_layout} ({netlist})", f"{overlap:.1f}",
                         f"{PLATES[plate]['name']} {femto(chosen)}", f"{chosen / (chosen + overlap) * 100:.0f} %"])
    lines += list_table(["clamp", "pre_layout", "overlap (fF)", "plate (fF)", "plate's share"], rows)

    # Extracted netlist
    lines += heading("The extracted netlist")
    lines += paragraph(
        "The window on the extracted netlist differs from the schematic's, because the layout adds wiring "
        "capacitance on the gates, the pad and the rails that the schematic lacks, and because its devices carry "
        "``pre_layout=0``. The figures on the extracted netlist come from signoff's couple bench, run by "
        "``signoff sim signoff/ucp_io.toml couple``, and not from this sweep.")
    extracted = couple_values()
    if extracted:
        rows = []
        for row in ("couple_overdrive_n", "couple_overdrive_p", "couple_hold_n", "couple_hold_p"):
            if all((row, corner) in extracted for corner in CORNERS):
                unit = extracted[row, "typ"][1]
                rows.append([f"``{row}`` ({unit})"] + [f"{extracted[row, corner][0]:g}" for corner in CORNERS])
        if rows:
            lines += paragraph(f"When this file was written, ``{COUPLE_VALUES.relative_to(ROOT)}`` held these "
                               "figures from the last such run.")
            lines += list_table(["row"] + list(CORNERS), rows)
            sentences = []
            for plate in PLATES:
                row = f"couple_overdrive_{plate}"
                if (row, "typ") in extracted and CHOSEN[plate] in results[plate]:
                    schematic = results[plate][CHOSEN[plate]]["typ"]["overdrive"]
                    sentences.append(f"At the chosen {PLATES[plate]['name']} of {femto(CHOSEN[plate])} fF the "
                                     f"schematic gives {volts(schematic)} V of {PLATES[plate]['clamp']} overdrive "
                                     f"at typ, where the couple bench gives {extracted[row, 'typ'][0]:g} V on the "
                                     "extracted netlist.")
            if sentences:
                lines += paragraph(" ".join(sentences))

    # Commands
    points = sum(len(points) for points in grids.values())
    decks = points * 2 * len(CORNERS) + len(PLATES) * len(CORNERS) + 2 * len(PLATES)
    lines += heading("How to repeat it")
    lines += paragraph(
        f"Every figure above except the extracted ones comes from ``{command}``. It ran {decks} ngspice decks "
        f"in {seconds / 60:.1f} minutes, {jobs} at a time. You need ``PDK_ROOT`` set to the kit's install. "
        "Use ``--cn`` and ``--cp`` to change the grid in fF, as start:stop:step or as a comma list. The chosen "
        "plates are always added to their grids, and ``--extracted`` names the netlist they are read from. "
        "``--work`` moves the decks, which go to ``build/sweep`` by "
        "default, and ``--jobs`` sets how many run at once. Neither changes a figure, so neither is named in "
        "the command above.")
    return "\n".join(lines)


def recorded(arguments):
    """The command line without the options that change no figure."""
    kept, skip = [], False
    for argument in arguments:
        if skip:
            skip = False
        elif argument in ("--work", "--jobs"):
            skip = True
        elif not argument.startswith(("--work=", "--jobs=")):
            kept.append(argument)
    return " ".join(["python3 -m ucp.study.sizing"] + kept)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.study.sizing", description="Schematic sweep of Cn and Cp")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "sizing.rst")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--cn", type=grid, default=grid("30:110:10"), help="Cn grid in fF")
    parser.add_argument("--cp", type=grid, default=grid("40:200:10"), help="Cp grid in fF")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="netlist that gives the chosen plates")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    options = parser.parse_args(arguments)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("sweep: PDK_ROOT is not set", file=sys.stderr)
        return 2

    # Take the chosen plates from the extracted netlist
    if options.extracted.is_file():
        try:
            CHOSEN.update(extracted_coupling(options.extracted))
        except SchematicError as error:
            print(f"sweep: {error}", file=sys.stderr)
            return 1
        origin = f"in ``{options.extracted.resolve().relative_to(ROOT)}``" \
            if options.extracted.resolve().is_relative_to(ROOT) else f"in ``{options.extracted}``"
    else:
        origin = "as last extracted, since no extracted netlist was at hand"
    print(f"chosen plates Cn {femto(CHOSEN['n'])} fF, Cp {femto(CHOSEN['p'])} fF {origin.replace('``', '')}")

    # Add each chosen plate to its grid
    grids = {"n": sorted(set(options.cn) | {CHOSEN["n"]}), "p": sorted(set(options.cp) | {CHOSEN["p"]})}
    print(f"Cn grid {', '.join(map(femto, grids['n']))} fF")
    print(f"Cp grid {', '.join(map(femto, grids['p']))} fF")

    started = time.monotonic()
    try:
        vth, overlaps, results = sweep(options.schematic, grids, options.work, options.jobs, pdk_root)
    except (SchematicError, SimulationError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    print(f"sweep done in {seconds / 60:.1f} min")

    options.out.parent.mkdir(parents=True, exist_ok=True)
    sizes = schematic_sizes(convert(read_schematic(options.schematic), str(options.schematic)))
    options.out.write_text(report(recorded(arguments), grids, vth, overlaps, results, seconds, options.jobs, sizes,
                                  origin))
    for plate in PLATES:
        found = window(limit_rows(plate, results))
        shown = "none" if found is None else f"{femto(found[0])} to {femto(found[1])} fF"
        print(f"{PLATES[plate]['name']} window: {shown}")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
