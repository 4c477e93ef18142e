"""Reports drawn from the benches' runs."""

import argparse
import csv
import os
import shutil
import sys
from pathlib import Path

from ..kit import ROOT
from ..sim import SimulationError, run, signoff_sim
from ..views.liberty import PROJECT, TABLES, LibertyError, read, shown
from .readers import KIT_LIBERTY, KIT_NETLIST, PAD_BENCH, DatasheetError, bench_figures, kit_clamp_width

CORNERS = ("typ", "slow")


def simulate(bench):
    """Run one bench at every corner with signoff sim; return the folder of its runs."""
    try:
        return signoff_sim(bench, ROOT, who="report")
    except SimulationError as error:
        raise SystemExit(f"report: {error}") from None


def monitor_csv(folder, target):
    """Join the monitor sweeps of both corners into one committed CSV."""
    rows = []
    for corner in CORNERS:
        source = folder / corner / "monitor.csv"
        if not source.is_file():
            raise SystemExit(f"report: {source} is missing")
        with source.open() as handle:
            for row in csv.DictReader(handle):
                rows.append({"corner": corner, **row})
    if not rows:
        raise SystemExit("report: the monitor sweeps are empty")
    with target.open("w", newline="") as handle:
        handle.write("# written by ucp/docs/report.py from: signoff sim signoff/ucp_io.toml monitor\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"report: {target.relative_to(ROOT)}", flush=True)
    return rows


def figures(folder, corner):
    """name = number lines of one bench run."""
    try:
        return {name: float(value) for name, value in bench_figures(folder / corner / "command.log").items()}
    except DatasheetError as error:
        raise SystemExit(f"report: {error}") from None


def comparison(target):
    """The coupled cell against the grounded-gate cell on the same benches."""
    results = {cell: {corner: figures(simulate(f"pad_{cell}"), corner) for corner in CORNERS} for cell in ("cc", "gg")}
    lines = [".. written by ucp/docs/report.py (python3 -m ucp.docs.report compare); do not edit", "",
             "ucp_in_cc against ucp_in_gg", "===========================", "",
             "Both cells have the same pad, clamps and receiver. The coupled cell's clamp gates are",
             "driven by the plates under the pad, and the grounded-gate cell's are tied to their",
             "sources. Every figure comes from the extracted netlists by ``signoff sim",
             "signoff/ucp_io.toml pad_cc`` and ``signoff sim signoff/ucp_io.toml pad_gg``",
             "(bench ``benches/pad.py``), at the typ and slow corners of the specification.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - unit"]
    for corner in CORNERS:
        lines += [f"     - ucp_in_cc {corner}", f"     - ucp_in_gg {corner}"]
    for name, about, unit in PAD_BENCH:
        lines += [f"   * - {about}", f"     - {unit}"]
        for corner in CORNERS:
            lines += [f"     - {results['cc'][corner][name]:.4g}", f"     - {results['gg'][corner][name]:.4g}"]
    lines += ["", "Both cells have clamps of the same size. The coupled cell's plates add their coupling to the",
              "clamp gates, and through those gates the loads, to the pad capacitance.", "",
              "For the kit's cell, its typical Liberty file (``sg13g2_io_typ_1p2V_3p3V_25C.lib``) gives",
              "the ``pad`` pin of ``sg13g2_IOPadIn`` 0.221 pF, without the separate bond pad that the platform",
              "places under it. The Ucoupe figures include each cell's own bond pad.", ""]
    target.write_text("\n".join(lines))
    print(f"report: {target.relative_to(ROOT)}", flush=True)


# Each supply pad, the kit's pad of the same supply, its bench, its supply and the parameter of its level
SUPPLY_PAIRS = (("ucp_clamp_iovdd", "sg13g2_IOPadIOVdd", "clamp", "iovdd", "vddio"),
                ("ucp_clamp_vdd", "sg13g2_IOPadVdd", "clamp_vdd", "vdd", "vdd"))
SUPPLIES = {"iovdd": "vio iovdd 0 {vddio}", "vdd": "vcore vdd 0 {vdd}"}
SOURCES = {"iovdd": "vio", "vdd": "vcore"}


def kit_leakage(header, folder, kit_cell, supply):
    """DC current into the supply of one of the kit's supply pads at its level, from the kit's own netlist."""
    root = Path(os.environ["PDK_ROOT"])
    # Join the kit's substrate node sub! across its subcircuits, as its netlist expects
    body = "\n".join([".global sub!", f'.include "{root / KIT_NETLIST}"', f"xkit vss vdd iovss iovdd {kit_cell}",
                      *SUPPLIES.values(), "vgnd iovss 0 0", "vcoregnd vss 0 0", "vsubstrate sub! 0 0", ".op"])
    source = SOURCES[supply]
    table = run(folder, f"kit_{supply}_leak", body, header, None, [f"i({source})"], rows=1)
    return abs(float(table[f"i({source})"][-1]))


def kit_comparison(target):
    """The coupled supply pads against the kit's supply pads."""
    from ..kit import read

    template = read()
    bond = template.bondpad
    try:
        kit_width = kit_clamp_width(os.environ["PDK_ROOT"])
    except DatasheetError as error:
        raise SystemExit(f"report: {error}") from None
    lines = [".. written by ucp/docs/report.py (python3 -m ucp.docs.report kit); do not edit", "",
             "Coupled supply pads against the kit's", "=====================================", "",
             "``ucp_clamp_iovdd`` and ``ucp_clamp_vdd`` bring ``iovdd`` and ``vdd`` in on an 80 um wide pad cell",
             "and clamp the pad to ``iovss`` with an hv NMOS, as the kit's ``sg13g2_IOPadIOVdd`` and",
             "``sg13g2_IOPadVdd`` do. The kit's cells trigger their clamp, the same in both, with an RC timer and",
             "an inverter, and take the separate ``bondpad_70x70`` that the platform places below them. The",
             "Ucoupe cells couple their clamp gate to the pad through a plate under their own bond pad.", ""]
    for cell, kit_cell, bench, supply, level in SUPPLY_PAIRS:
        folder = simulate(bench)
        kit = template.macros[kit_cell]
        ours = {corner: figures(folder, corner) for corner in CORNERS}
        theirs = {corner: kit_leakage(folder / corner / "header.spice", ROOT / "build" / "report" / corner, kit_cell,
                                      supply) for corner in CORNERS}
        title = f"{cell} against {kit_cell}"
        lines += [title, "-" * len(title), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure", f"     - {cell}", f"     - {kit_cell}", "     - source",
                  "   * - width (um)", f"     - {template.pitch:g}", f"     - {kit.width:g}", "     - the LEF files",
                  "   * - drawn box with the bond pad (um2)", f"     - {template.pitch * (template.height + bond[1] - 2):g}",
                  f"     - {kit.width * (kit.height + bond[1]):g}", "     - the LEF files and ``bondpad_70x70``",
                  "   * - clamp NMOS (um, at L 0.6 um)", "     - 480", f"     - {kit_width:g}",
                  f"     - ``cells/{cell}.cdl``, the kit's SPICE netlist"]
        for corner in CORNERS:
            lines += [f"   * - DC current into ``{supply}`` at {level}, {corner} (nA)",
                      f"     - {ours[corner]['leak_na']:.3g}", f"     - {theirs[corner] * 1e9:.3g}",
                      f"     - ``signoff sim signoff/ucp_io.toml {bench}`` (extracted), and ngspice on the kit's netlist"]
        lines += [""]
    lines += ["The Ucoupe figures come from the netlists that signoff extracts, and the kit's from its",
              f"schematic netlist ``$PDK_ROOT/{KIT_NETLIST}``, with the same models, corner and supplies",
              "(``iovdd`` at vddio, ``vdd`` at the corner's vdd, grounds at 0). Ucoupe's box stops at the top of",
              "its rails, 2 um below the cell's edge, because it has no core-side pin.", ""]
    target.write_text("\n".join(lines))
    print(f"report: {target.relative_to(ROOT)}", flush=True)


KIT_INPUT = "sg13g2_IOPadIn"
TIMED = ["ucp_in_cc", "ucp_in_gg"]
POINTS = [(0.12, 0.024), (0.6, 0.096), (3.5, 0.24)]


def timing_table(ours, kit):
    """One corner's list-table: pad capacitance, then each p2c table at each point."""
    cells = [(cell, ours) for cell in TIMED] + [(KIT_INPUT, kit)]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - input transition (ns)", "     - load (pF)"]
    lines += [f"     - ``{cell}``" for cell, _ in cells]
    lines += ["   * - pad capacitance (pF)", "     -", "     -"]
    lines += [f"     - {library.capacitance(cell, 'pad'):.4g}" for cell, library in cells]
    for kind in TABLES:
        for transition, load in POINTS:
            lines += [f"   * - ``{kind}`` (ns)", f"     - {transition:g}", f"     - {load:g}"]
            for cell, library in cells:
                value, how = library.table(cell, "p2c", "pad", kind).at(transition, load)
                lines.append(f"     - {value:.4g}{' *' if how == 'interpolated' else ''}")
    return lines


def timing(target, typ=None, slow=None):
    """The input cells' pad to p2c timing beside the kit's input cell, from the Liberty files."""
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("report: PDK_ROOT is not set")
    ours = {"typ": Path(typ or PROJECT["typ"]), "slow": Path(slow or PROJECT["slow"])}
    kit = {corner: Path(os.environ["PDK_ROOT"]) / path for corner, path in KIT_LIBERTY.items()}
    command = " ".join(["python3 -m ucp.docs.report timing"] + [f"--{corner} {shown(path)}" for corner, path in
                                                           (("typ", typ), ("slow", slow)) if path])

    # Read the four files before writing anything
    try:
        libraries = {corner: (read(ours[corner]), read(kit[corner])) for corner in CORNERS}
        tables = {corner: timing_table(*libraries[corner]) for corner in CORNERS}
    except LibertyError as error:
        raise SystemExit(f"report: {error}") from None

    names = [shown(ours["typ"]), shown(ours["slow"]), shown(kit["typ"]), shown(kit["slow"])]
    lines = [f".. written by ucp/docs/report.py ({command}); do not edit",
             f"   It read {names[0]},", f"   {names[1]},", f"   {names[2]} and", f"   {names[3]}.", "",
             "Input cell timing", "=================", "",
             "Here you can compare the arc from ``pad`` to ``p2c`` of ``ucp_in_cc`` and ``ucp_in_gg`` with that",
             f"of the kit's ``{KIT_INPUT}``, and the capacitance of each ``pad``. Every figure comes from the",
             "corner's Liberty files, at three points of each table. A value marked * lies between the table's",
             "points, and the report interpolates it linearly in input transition and load. Every other value",
             "is read from the table.", ""]
    for corner, title in zip(CORNERS, ("Typical corner", "Slow corner")):
        lines += [title, "-" * len(title), "",
                  f"These figures come from ``{shown(ours[corner])}`` and the kit's ``{kit[corner].name}``.", ""]
        lines += tables[corner] + [""]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    print(f"report: {target}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["monitor", "compare", "kit", "timing"])
    parser.add_argument("--typ", type=Path, help="timing: the project's typical Liberty file")
    parser.add_argument("--slow", type=Path, help="timing: the project's slow Liberty file")
    args = parser.parse_args(argv)
    if args.what == "monitor":
        if not shutil.which("signoff"):
            raise SystemExit("report: signoff is not on PATH")
        monitor_csv(simulate("monitor"), ROOT / "doc" / "monitor_sweep.csv")
    if args.what == "compare":
        comparison(ROOT / "doc" / "cc_vs_gg.rst")
    if args.what == "kit":
        kit_comparison(ROOT / "doc" / "clamp_vs_kit.rst")
    if args.what == "timing":
        timing(ROOT / "doc" / "timing.rst", args.typ, args.slow)
    return 0


if __name__ == "__main__":
    sys.exit(main())
