"""The kit's model cards at a hand-calculation corner."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..netlist import NetlistError, number
from ..sim import read_corners


def corner_table(corners):
    """Model sections, temperature, vdd and vddio of each locked corner, and the low-resistance rhigh extreme."""
    # The limits file names each corner's process, resistor and capacitor corners, and the model
    # files name their sections after them.
    table = {corner["name"]: {"mos": f"mos_{corner['process']}", "res": f"res_{corner['res']}",
                              "cap": f"cap_{corner['cap']}", "temp": float(corner["temp"]), "vdd": corner["vdd"],
                              "vddio": corner["vddio"]}
             for corner in corners}
    if "typ" not in table:
        raise ValueError(f"no typ corner among {', '.join(table) or 'none'}")

    # Hold the low-resistance rhigh extreme at the hottest locked temperature, which no locked corner holds
    table["rlow"] = dict(table["typ"], res="res_bcs", temp=max(entry["temp"] for entry in table.values()))
    return table


LOCKED = read_corners()
CORNERS = corner_table(LOCKED)


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise NetlistError(f"{folder}: kit models not found")
    return folder


def evaluate(expression, names):
    text = expression.strip().strip("'\"{}")
    text = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpfa])(?![\w])",
                  lambda m: repr(number(m[0])), text, flags=re.IGNORECASE)
    if "?" in text:
        raise ValueError(f"cannot evaluate {expression}")
    return float(eval(text, {"__builtins__": {}}, {**names, "log": math.log, "sqrt": math.sqrt,
                                                    "max": max, "min": min}))


def assignments(text):
    """Name and expression pairs of .param and .model lines."""
    pairs = re.findall(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=()]+)", text)
    return [(name.lower(), value) for name, value in pairs]


def library_section(path, section):
    text = Path(path).read_text()
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{path}: no section {section}")
    names = {}
    for line in match[1].splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in assignments(line[6:]):
                names[name] = evaluate(value, names)
    return names


def model_block(path, start, names):
    """Parameters of the .model or .subckt .param block that begins with start."""
    lines = Path(path).read_text().splitlines()
    index = next((i for i, line in enumerate(lines) if line.lower().startswith(start.lower())), None)
    if index is None:
        raise NetlistError(f"{path}: {start} not found")
    block = [lines[index]]
    for line in lines[index + 1:]:
        if not line.startswith("+") and not line.lower().startswith(".param"):
            if line.strip() and not line.startswith("*"):
                break
            continue
        block.append(line.lstrip("+").replace(".param", ""))
    values = dict(names)
    for name, value in assignments(" ".join(block)):
        try:
            values[name] = evaluate(value, values)
        except (ValueError, NameError, SyntaxError, ZeroDivisionError, TypeError):
            pass
    return values


@dataclass
class Kit:
    corner: str
    temp: float
    cards: dict
    rhigh: dict
    cmim: dict


def kit(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    settings = CORNERS[corner]
    folder = models_folder()
    mos = library_section(folder / "cornerMOShv.lib", settings["mos"])
    cards = {}
    for name in ("sg13g2_hv_nmos_psp", "sg13g2_hv_pmos_psp"):
        names = dict(mos, pre_layout=0.0, ng=1.0, rfmode=0.0, l=1.0, w=1.0, swsoa=0.0)
        cards[name] = model_block(folder / "sg13g2_moshv_parm.lib", f".model {name} ", names)

    # Read rhigh geometry from the subcircuit and its temperature terms from the model card.
    # The card's xw is in um, unlike every other length in these files.
    res = library_section(folder / "cornerRES.lib", settings["res"])
    geometry = model_block(folder / "resistors_mod.lib", ".subckt rhigh ", {"w": 0.5e-6, "l": 1e-6, "b": 0.0})
    card = model_block(folder / "resistors_mod.lib", ".model rmod_rhigh ", {"rz": 0.0, "cax": 0.0, "cpx": 0.0})
    rhigh = {"rsh": res["rsh_rhigh"], "trim": geometry["w"] - geometry["weff"], "rzspec": geometry["rzspec"], "kappa": geometry["kappa"],
             "ps": geometry["ps"], "xw": card["xw"] * 1e-6, "tc1": card["tc1"], "tc2": card["tc2"],
             "tnom": card.get("tnom", 27.0), "lhead": geometry["lhead"], "ca": geometry["cax"], "cp": geometry["cpx"]}

    cap = library_section(folder / "cornerCAP.lib", settings["cap"])
    core = model_block(folder / "capacitors_mod.lib", ".model cmim_core ", {"cap_carea": cap["cap_carea"]})
    cmim = {"area": core["cj"], "perimeter": core["cjsw"], "tc1": core["tc1"],
            "tc2": core["tc2"], "tnom": core["tnom"]}
    return Kit(corner, settings["temp"], cards, rhigh, cmim)


def rhigh_ohms(kit_, device):
    """Resistance of one rhigh call at the corner's temperature."""
    rhigh = kit_.rhigh
    w, l = device.params["w"], device.params["l"]
    bends = device.params.get("b", 0.0)
    weff = w - rhigh["trim"]
    leff = (bends + 1) * l + (2 / rhigh["kappa"] * weff + rhigh["ps"]) * bends
    ends = 2 * rhigh["rzspec"] / w
    dt = kit_.temp - rhigh["tnom"]
    scale = 1 + rhigh["tc1"] * dt + rhigh["tc2"] * dt * dt
    return (rhigh["rsh"] * leff / (weff + rhigh["xw"]) + ends) * scale / device.params.get("m", 1.0)


def rhigh_end_farads(kit_, device):
    """Capacitance from each end of one rhigh call to its bulk net."""
    # The card's ca is per um2 and cp per um, and each end carries half the body.
    rhigh = kit_.rhigh
    w, l = device.params["w"], device.params["l"]
    bends = device.params.get("b", 0.0)
    weff = w - rhigh["trim"]
    leff = (bends + 1) * l + (2 / rhigh["kappa"] * weff + rhigh["ps"]) * bends
    area = 0.5 * (leff + rhigh["lhead"]) * w * 1e12
    perimeter = (leff + rhigh["lhead"] + w) * 1e6
    return (rhigh["ca"] * area + rhigh["cp"] * perimeter) * device.params.get("m", 1.0)


def cmim_farads(kit_, device):
    cmim = kit_.cmim
    w, l = device.params["w"] * 1e6, device.params["l"] * 1e6
    dt = kit_.temp - cmim["tnom"]
    value = cmim["area"] * w * l + cmim["perimeter"] * 2 * (w + l)
    return value * (1 + cmim["tc1"] * dt + cmim["tc2"] * dt * dt) * device.params.get("m", 1.0)
