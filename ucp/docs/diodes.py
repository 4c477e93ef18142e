"""The ground pads' diodes beside the kit's."""

from collections import Counter

from .readers import CORNERS, as_printed, kit_diodes, leakage_nw, plain, shown

DIODES_FORWARD = (
    "The diode sizes come from the run's extracted netlist and the kit's SPICE netlist, the leakage from each "
    "library's Liberty files and the rest from the diode bench (``benches/diodes.py``). The kit fitted its diode "
    "models in reverse only, so the forward drops are the models extrapolated. Their series resistance sets them "
    "above about 0.1 mA, and the parasitic PNP of a p+ diode is not modelled. They compare the drawn diodes and "
    "rate no ESD event. The Liberty leakage is ngspice's gmin of 1 pS across each reverse-biased junction at the "
    "corner's voltages, far above the p+ diode's modelled reverse current. HBM and MM robustness is not simulated.")
SOFT_BREAKDOWN = (" The n+ diode's reverse current is its model's soft breakdown, which grows with the number of diode "
                  "calls and not with their area.")


def diode_groups(diodes):
    """{(anode, cathode, model): [(W, L), ...]} of diode calls, sizes in um."""
    groups = {}
    for anode, cathode, model, w, l in diodes:
        groups.setdefault((anode, cathode, model), []).append((w, l))
    return groups


def sizes_text(sizes):
    return ", ".join(f"{count} x {plain(w)} by {plain(l)}" for (w, l), count in sorted(Counter(sizes).items()))


def diode_rows(cell, kit, context):
    """The diode table beside the kit's cell, and a sentence on a kit diode that the cell has no match for."""
    ours = diode_groups([(device.nets[0], device.nets[1], device.model, device.params["w"] * 1e6,
                          device.params["l"] * 1e6) for device in context["netlist"](cell).devices
                         if device.model in ("dantenna", "dpantenna")])
    theirs = diode_groups(kit_diodes(context["pdk_root"], kit))
    libs, kit_libs, bench = context["libraries"], context["kit_libraries"], context["grounds"][cell]
    header = ["figure", "unit"] + [f"``{name}`` {corner}" for corner in CORNERS for name in (cell, kit)]
    rows = []
    for (anode, cathode, model), sizes in sorted(ours.items()):
        kind = "p+" if model == "dpantenna" else "n+"
        name, other = f"{kind} diode {anode} to {cathode}", theirs.get((anode, cathode, model), [])
        area = [shown(sum(w * l for w, l in sizes)), shown(sum(w * l for w, l in other)) if other else "none"]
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
