"""Extracted netlists and SPICE numbers."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


# Netlist

@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    devices: list = field(default_factory=list)
    wiring: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nets)
        for pair in self.wiring:
            found.update(pair)
        return found

    def coupling(self, net):
        """Wiring capacitance from net to each other net."""
        result = {}
        for (a, b), value in self.wiring.items():
            if net in (a, b) and a != b:
                other = b if a == net else a
                result[other] = result.get(other, 0.0) + value
        return result


def read_netlist(path, cell=None):
    """The first .subckt of the file, or the one named cell."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    text = path.read_text(errors="replace")
    netlist, skipping = None, False
    for number_, line in enumerate_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if netlist is not None or skipping:
                raise NetlistError(f"{path}:{number_}: nested .subckt")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number_}: .subckt without a name")
            if cell is not None and words[1].lower() != cell.lower():
                skipping = True
                continue
            netlist = Netlist(path, words[1], [w for w in words[2:] if "=" not in w])
            continue
        if keyword == ".ends":
            if skipping:
                skipping = False
                continue
            break
        if netlist is None or keyword.startswith("."):
            continue
        try:
            parse_device(netlist, words)
        except (ValueError, IndexError) as error:
            raise NetlistError(f"{path}:{number_}: cannot read '{line}' ({error})") from None
    if netlist is None:
        raise NetlistError(f"{path}: no .subckt {cell} found" if cell else f"{path}: no .subckt found")
    return netlist


def enumerate_lines(text):
    number_ = 0
    pending = None
    for raw in text.splitlines():
        number_ += 1
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number_}: continuation without a line")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number_, line)
    if pending is not None:
        yield pending


def parse_device(netlist, words):
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) < 4 or "=" in words[3]:
            raise ValueError("capacitor needs two nets and a value")
        a, b = sorted(words[1:3])
        value = number(words[3])
        netlist.wiring[(a, b)] = netlist.wiring.get((a, b), 0.0) + value
    elif kind == "r":
        if len(words) < 4 or "=" in words[3]:
            raise ValueError("resistor needs two nets and a value")
        netlist.resistors.append((words[1], words[2], number(words[3])))
    elif kind == "x":
        positional = [w for w in words[1:] if "=" not in w]
        if len(positional) < 3:
            raise ValueError("subcircuit call needs nets and a model")
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = number(value)
        device = Device(words[0], positional[:-1], positional[-1].lower(), params)
        check_device(device)
        netlist.devices.append(device)
    else:
        raise ValueError(f"unknown element {words[0]}")


def check_device(device):
    needs = {"sg13_hv_nmos": (4, "wl"), "sg13_hv_pmos": (4, "wl"), "sg13_lv_nmos": (4, "wl"),
             "sg13_lv_pmos": (4, "wl"), "cap_cmim": (2, "wl"), "rhigh": (2, "wl"),
             "rppd": (2, "wl"), "rsil": (2, "wl")}
    if device.model not in needs:
        return
    count, keys = needs[device.model]
    if len(device.nets) < count:
        raise ValueError(f"{device.model} needs {count} nets")
    for key in keys:
        if key not in device.params:
            raise ValueError(f"{device.model} without {key}")
