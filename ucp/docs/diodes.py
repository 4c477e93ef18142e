"""The ground pads' diodes beside the kit's."""

from collections import Counter

from ..netlist import NetlistError
from ..study.diodes import diode_groups, read_diodes
from .readers import CORNERS, DatasheetError, as_printed, kit_diodes, leakage_nw, plain, shown

DIODES_FORWARD = (
    "The diode sizes come from the run's extracted netlist and the kit's SPICE netlist, the leakage from each "
    "library's Liberty files and the rest from the diode bench (``benches/diodes.py``). The kit fitted its diode "
    "models in reverse only, so the forward drops are the models extrapolated. Their series resistance sets them "
    "above about 0.1 mA, and the parasitic PNP of a p+ diode is not modelled. They compare the drawn diodes and "
    "rate no ESD event. The Liberty leakage is ngspice's gmin of 1 pS across each reverse-biased junction at the "
    "corner's voltages, far above the p+ diode's modelled reverse current. HBM and MM robustness is not simulated.")
SOFT_BREAKDOWN = (" The n+ diode's reverse current is its model's soft breakdown, which grows with the number of diode "
                  "calls and not with their area.")


def sizes_text(diodes):
    """Diode calls as COUNT x W by L in um."""
    sizes = Counter((round(diode.w * 1e6, 4), round(diode.l * 1e6, 4)) for diode in diodes)
    return ", ".join(f"{count} x {plain(w)} by {plain(l)}" for (w, l), count in sorted(sizes.items()))


def area_text(diodes):
    return shown(sum(diode.w * diode.l for diode in diodes) * 1e12)


def diode_rows(cell, kit, context):
    """The diode table beside the kit's cell, and a sentence on a kit diode that the cell has no match for."""
    try:
        ours = diode_groups(read_diodes(context["run"].folder / "netlists" / f"{cell}.spice", cell))
    except NetlistError as error:
        raise DatasheetError(str(error)) from None
    theirs = diode_groups(kit_diodes(context["pdk_root"], kit))
    libs, kit_libs, bench = context["libraries"], context["kit_libraries"], context["grounds"][cell]
    header = ["figure", "unit"] + [f"``{name}`` {corner}" for corner in CORNERS for name in (cell, kit)]
    rows = []
    for (anode, cathode, model), sizes in sorted(ours.items()):
        kind = "p+" if model == "dpantenna" else "n+"
        name, other = f"{kind} diode {anode} to {cathode}", theirs.get((anode, cathode, model), [])
        area = [area_text(sizes), area_text(other) if other else "none"]
        calls = [sizes_text(sizes), sizes_text(other) if other else "none"]
        rows += [[f"{name}, calls W by L", "um", *calls * 2], [f"{name}, area", "um2", *area * 2]]
        for key, label, unit in (("fwd_1ma", "forward drop at 1 mA", "V"), ("fwd_10ma", "forward drop at 10 mA", "V"),
                                 ("leak", "reverse current at vddio", "nA")):
            figure = f"{key}_{anode}_{cathode}_{unit.lower()}"
            rows.append([f"{name}, {label}", unit, *(entry for corner in CORNERS
                                                      for entry in (as_printed(bench[corner][figure]), "n/a"))])
    rows.append(["leakage", "nW", *(shown(leakage_nw(library[corner], name)) for corner in CORNERS
                                    for library, name in ((libs, cell), (kit_libs, kit)))])
    shorted = [anode for anode, cathode, _ in theirs if anode == cathode]
    extra = SOFT_BREAKDOWN if any(model == "dantenna" for _, _, model in ours) else ""
    if shorted:
        extra += f" The kit's cell also holds an n+ diode whose anode and cathode are both ``{shorted[0]}``."
    return header, rows, extra
