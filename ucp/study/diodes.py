"""Hand calculation of the antenna diodes' forward drop."""

import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..netlist import Netlist, NetlistError, enumerate_lines, number, parse_device
from .kitmodels import LOCKED, evaluate, models_folder

MODELS = ("dantenna", "dpantenna")
OTHERS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh", "rppd", "rsil"}
CORNERS = {corner["name"]: {"section": f"dio_{corner['process']}", "temp": float(corner["temp"])}
           for corner in LOCKED}

# ngspice's constants and the level 1 diode's defaults
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
KELVIN = 273.15
GMIN = 1e-12
DEFAULTS = {"is": 1e-14, "n": 1.0, "rs": 0.0, "ikf": 0.0, "isr": 0.0, "nr": 2.0, "xti": 3.0, "eg": 1.11,
            "tnom": 27.0, "vj": 1.0, "m": 0.5, "trs1": 0.0, "trs2": 0.0, "level": 1.0, "tlev": 0.0, "jsw": 0.0}
ALIASES = {"ik": "ikf", "trs": "trs1", "js": "is", "pb": "vj", "mj": "m"}

# Bisection bounds, by count
LIMIT_VOLTS = 1000.0
STEPS = 100


@dataclass
class Diode:
    """One diode call of a cell; lengths in metres, area in m2."""
    name: str
    anode: str
    cathode: str
    model: str
    w: float = None
    l: float = None
    area: float = None
    perimeter: float = None
    count: float = 1.0


@dataclass
class Kit:
    corner: str
    temp: float
    cards: dict
    subckts: dict


# Kit model cards

def section_text(path, section):
    if not Path(path).is_file():
        raise NetlistError(f"{path}: kit corner library not found")
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{path}: no section {section}")
    return match[1]


def read_cards(path, names):
    """The listed .model cards of a library: {name: {parameter: value}}, with ngspice's defaults."""
    found = {}
    for number_, line in enumerate_lines(Path(path).read_text(errors="replace")):
        match = re.match(r"\.model\s+(\S+)\s+(\w+)\s*\(?(.*?)\)?\s*$", line, re.IGNORECASE)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if match[2].lower() != "d":
            raise NetlistError(f"{path}:{number_}: {name} is a {match[2]} card, not a diode")
        values = dict(DEFAULTS)
        for key, text in re.findall(r"([a-z_]\w*)\s*=\s*([^\s()]+)", match[3].lower()):
            try:
                values[ALIASES.get(key, key)] = number(text)
            except ValueError:
                raise NetlistError(f"{path}:{number_}: cannot read {key}={text} of {name}") from None

        # Refuse what the hand calculation leaves out rather than give a wrong figure
        if values["level"] != 1 or values["tlev"] != 0 or values["jsw"] != 0:
            raise NetlistError(f"{path}:{number_}: {name} is not a level 1, tlev 0 card without jsw")
        found[name] = values
    missing = sorted(set(names) - set(found))
    if missing:
        raise NetlistError(f"{path}: no .model {', '.join(missing)}")
    return found


def read_subckt(path, model):
    """The .params text and the (card, area expression) of each junction of a kit diode."""
    lines = list(enumerate_lines(Path(path).read_text(errors="replace")))
    start = next((i for i, (_, line) in enumerate(lines)
                  if re.match(rf"\.subckt\s+{model}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise NetlistError(f"{path}: no .subckt {model}")
    pins = lines[start][1].split()[2:4]
    params, junctions = [], []
    for number_, line in lines[start + 1:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".ends":
            break
        if keyword in (".param", ".params"):
            params += words[1:]
        elif keyword.startswith("d"):
            area = next((word.split("=", 1)[1] for word in words[4:] if word.lower().startswith("area=")), None)
            if words[1:3] != pins or area is None:
                raise NetlistError(f"{path}:{number_}: {model} junction is not from {' to '.join(pins)} with an area")
            junctions.append((words[3].lower(), area))
    if not junctions:
        raise NetlistError(f"{path}: .subckt {model} has no junction")
    return params, junctions


def kit_cards(section, temp, folder=None, corner=None):
    """The two antenna diodes of the kit as the corner's section of cornerDIO.lib includes them."""
    folder = Path(folder) if folder else models_folder()
    text = section_text(folder / "cornerDIO.lib", section)
    includes = [Path(name.strip("'\"")).name for name in re.findall(r"^\s*\.include\s+(\S+)", text,
                                                                     re.IGNORECASE | re.MULTILINE)]
    if "diodes.lib" not in includes:
        raise NetlistError(f"{folder / 'cornerDIO.lib'}: section {section} does not include diodes.lib")
    library = folder / "diodes.lib"
    if not library.is_file():
        raise NetlistError(f"{library}: kit diode models not found")
    subckts = {model: read_subckt(library, model) for model in MODELS}
    names = {card for _, junctions in subckts.values() for card, _ in junctions}
    return Kit(corner or section, temp, read_cards(library, names), subckts)


def kit(corner):
    if corner not in CORNERS:
        raise NetlistError(f"unknown corner {corner}; the locked corners are {', '.join(CORNERS)}")
    return kit_cards(CORNERS[corner]["section"], CORNERS[corner]["temp"], corner=corner)


def junctions(kit_, diode):
    """(card, area factor) of each junction of one diode call, m included."""
    params, parts = kit_.subckts[diode.model]

    # Take area and perimeter as DEV_A and DEV_P where the call gives no w and l
    if diode.w is not None:
        given = {"w": diode.w, "l": diode.l}
    else:
        given = {"dev_a": diode.area / 1e-12, "dev_p": diode.perimeter / 1e-6}
    names = dict(given)
    for word in params:
        if "=" not in word:
            raise NetlistError(f"{diode.model}: cannot read parameter {word}")
        key, expression = (part.lower() for part in word.split("=", 1))
        if key not in given:
            names[key] = kit_value(diode.model, expression, names)
    return [(card, kit_value(diode.model, area.lower(), names) * diode.count) for card, area in parts]


def kit_value(model, expression, names):
    try:
        return evaluate(expression, names)
    except (ValueError, NameError, SyntaxError, TypeError, ZeroDivisionError) as error:
        raise NetlistError(f"{model}: cannot evaluate {expression} ({error})") from None


# Junction equations

def saturation(values, factor, emission, scale, kelvin):
    """A saturation current at temperature, as ngspice's tlev 0 scales it."""
    nominal = values["tnom"] + KELVIN
    thermal = BOLTZMANN * kelvin / CHARGE
    exponent = (kelvin / nominal - 1) * values["eg"] / (emission * thermal)
    exponent += values["xti"] / emission * math.log(kelvin / nominal)
    return scale * factor * math.exp(exponent)


def junction_amps(values, factor, vd, kelvin):
    """Current of one junction without its series resistance."""
    thermal = BOLTZMANN * kelvin / CHARGE
    diffusion = saturation(values, factor, values["n"], values["is"], kelvin)
    amps = diffusion * math.expm1(min(vd / (values["n"] * thermal), 700.0))

    # Take vj at tnom rather than at temperature: the recombination term matters only below a
    # microamp, and there this moves the drop by under 0.02 % at 125 C.
    if values["isr"]:
        recombination = saturation(values, factor, values["nr"], values["isr"], kelvin)
        shape = ((1 - vd / values["vj"]) ** 2 + 0.005) ** (values["m"] / 2)
        amps += recombination * math.expm1(min(vd / (values["nr"] * thermal), 700.0)) * shape

    # Bend over above the high-injection knee
    if values["ikf"] > 0 and amps > 1e-18:
        amps /= 1 + math.sqrt(amps / (values["ikf"] * factor))
    return amps + GMIN * vd


def branch_amps(values, factor, volts, kelvin):
    """Current of one junction with its series resistance rs/area at a terminal voltage."""
    delta = kelvin - KELVIN - values["tnom"]
    ohms = values["rs"] / factor * (1 + values["trs1"] * delta + values["trs2"] * delta * delta)
    if ohms == 0:
        return junction_amps(values, factor, volts, kelvin)
    low, high = 0.0, volts
    for _ in range(STEPS):
        middle = (low + high) / 2
        if middle + ohms * junction_amps(values, factor, middle, kelvin) > volts:
            high = middle
        else:
            low = middle
    return junction_amps(values, factor, (low + high) / 2, kelvin)


def diode_amps(kit_, diodes, volts):
    """Current of parallel diode calls at a forward voltage."""
    kelvin = kit_.temp + KELVIN
    parts = Counter(part for diode in diodes for part in junctions(kit_, diode))
    return sum(count * branch_amps(kit_.cards[card], factor, volts, kelvin) for (card, factor), count in parts.items())


def forward_volts(kit_, diodes, amps):
    """Forward voltage of parallel diode calls at a total current."""
    if amps <= 0:
        raise ValueError(f"forward current {amps} A is not positive")
    if not diodes:
        raise ValueError("no diode to carry the current")
    if diode_amps(kit_, diodes, LIMIT_VOLTS) < amps:
        raise ValueError(f"{amps} A needs more than {LIMIT_VOLTS:g} V across {diodes[0].anode} to {diodes[0].cathode}")
    low, high = 0.0, LIMIT_VOLTS
    for _ in range(STEPS):
        middle = (low + high) / 2
        if diode_amps(kit_, diodes, middle) > amps:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# Extracted netlist

def diode_of(words):
    """A Diode from the words of an X or D line of a kit diode."""
    positional = [word for word in words[1:] if "=" not in word]
    model = positional[-1].lower()
    if len(positional) != 3:
        raise ValueError(f"{model} needs an anode and a cathode")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
    diode = Diode(words[0], positional[0], positional[1], model, params.get("w"), params.get("l"),
                  params.get("a"), params.get("p"), params.get("m", 1.0))
    sizes = ("w", "l") if "w" in params or "l" in params else ("a", "p")
    if any(key not in params for key in sizes):
        raise ValueError(f"{model} without w and l or a and p")
    if any(params[key] <= 0 for key in sizes) or diode.count <= 0:
        raise ValueError(f"{model} with a size or m that is not positive")
    return diode


def read_diodes(path, cell=None):
    """The kit diodes of the first .subckt of an extracted netlist, or of the one named cell."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    scratch = Netlist(path, "", [])
    diodes, inside, done = [], False, False
    for number_, line in enumerate_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and not done:
            inside = len(words) > 1 and (cell is None or words[1].lower() == cell.lower())
            done = inside
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside or keyword.startswith("."):
            continue
        try:
            kind = keyword[0]
            model = next((word for word in reversed(words[1:]) if "=" not in word), "").lower()
            if kind == "d" or (kind == "x" and model in MODELS):
                if model not in MODELS:
                    raise ValueError(f"unknown model {model}, not a kit diode ({', '.join(MODELS)})")
                diodes.append(diode_of(words))
            elif kind == "x" and model not in OTHERS:
                raise ValueError(f"unknown model {model}")
            else:
                parse_device(scratch, words)
        except (ValueError, IndexError) as error:
            raise NetlistError(f"{path}:{number_}: cannot read '{line}' ({error})") from None
    if not done:
        raise NetlistError(f"{path}: no .subckt {cell} found" if cell else f"{path}: no .subckt found")
    return diodes


def diode_groups(diodes):
    """Diode calls in parallel: {(anode, cathode, model): [Diode]} in netlist order."""
    groups = {}
    for diode in diodes:
        groups.setdefault((diode.anode, diode.cathode, diode.model), []).append(diode)
    return groups


def label(anode, cathode):
    return f"{anode}_{cathode}"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.study.diodes")
    parser.add_argument("netlist")
    parser.add_argument("--cell")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    parser.add_argument("--amps", type=float, default=1e-3)
    options = parser.parse_args(arguments)
    try:
        groups = diode_groups(read_diodes(options.netlist, options.cell))
        if not groups:
            raise NetlistError(f"{options.netlist}: no kit diode in {options.cell or 'the first .subckt'}")
        kit_ = kit(options.corner)
        lines = {}
        for (anode, cathode, model), diodes in groups.items():
            lines[label(anode, cathode)] = (model, len(diodes), forward_volts(kit_, diodes, options.amps))
    except (NetlistError, ValueError) as error:
        print(f"diodes: {error}", file=sys.stderr)
        return 2
    print(f"# {options.corner}, {kit_.temp:g} C, {options.amps:g} A from anode to cathode")
    for name, (model, count, volts) in lines.items():
        print(f"# {name}: {count} {model}")
        print(f"hand_fwd_{name}_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
