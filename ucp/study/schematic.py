"""Schematic CDL to an ngspice netlist of the kit's subcircuits."""

from pathlib import Path

from ..netlist import number

CELL = "ucp_in_cc"
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rhigh", "rppd", "rsil"}
CAPACITOR_MODELS = {"cap_cmim"}

# The CDL draws rhigh and rppd with two pins, and the kit's subcircuits take a third for the substrate
RESISTOR_BULK = "iovss"


class SchematicError(Exception):
    pass


def parameters(words, where):
    """Check the key=value words and return them by key."""
    found = {}
    for word in words:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise SchematicError(f"{where}: '{word}' is not a key=value parameter")
        try:
            number(text)
        except ValueError:
            raise SchematicError(f"{where}: '{word}' has no SPICE number") from None
        found[key.lower()] = text
    for key in ("w", "l"):
        if key not in found:
            raise SchematicError(f"{where}: no {key}=")
    return found


def joined_lines(text):
    """CDL lines with their + continuations joined, each with its line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def convert_line(line, where="line"):
    """One CDL line in the form ngspice needs with the kit's models."""
    words = line.split()
    if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
        return line
    kind = words[0][0].upper()

    if kind == "M":
        if len(words) < 6 or words[5] not in MOS_MODELS:
            raise SchematicError(f"{where}: '{line.strip()}' is not a MOS of the kit")
        parameters(words[6:], where)
        return " ".join(["X" + words[0]] + words[1:])

    if kind == "R":
        if len(words) < 4 or words[3] not in RESISTOR_MODELS:
            raise SchematicError(f"{where}: '{line.strip()}' is not a resistor of the kit")
        parameters(words[4:], where)
        return " ".join(["X" + words[0], words[1], words[2], RESISTOR_BULK] + words[3:])

    if kind == "C":
        if len(words) < 4 or words[3] not in CAPACITOR_MODELS:
            raise SchematicError(f"{where}: '{line.strip()}' is not a capacitor of the kit")
        parameters(words[4:], where)
        return " ".join(["X" + words[0]] + words[1:])

    raise SchematicError(f"{where}: cannot convert '{line.strip()}'")


def read_schematic(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    return path.read_text()


def convert(text, source="schematic", cell=CELL):
    """The CDL subcircuits as ngspice text."""
    lines = [convert_line(line, f"{source}:{number}") for number, line in joined_lines(text)]
    if not any(line.lower().startswith(f".subckt {cell}") for line in lines):
        raise SchematicError(f"{source}: no .SUBCKT {cell}")
    return "\n".join(lines) + "\n"
