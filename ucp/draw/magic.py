"""Magic Tcl writer and batch runner."""

import os
import re
import subprocess
from pathlib import Path

GRID = 0.005
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# Magic type names of the kit's layers
LAYER = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4", "Metal5": "metal5",
         "TopMetal1": "metal6", "TopMetal2": "metal7"}
VIA_ABOVE = {"Metal1": "via1", "Metal2": "via2", "Metal3": "via3", "Metal4": "via4", "Metal5": "via5", "TopMetal1": "via6"}

# Lines that Magic prints on a failed command
FAILED = re.compile(r"^(Error|.*[Uu]nrecognized|.*not a valid|.*[Bb]ad (layer|type)|.*[Cc]annot|Unknown|.*No such|.*couldn't)", re.M)


class MagicError(Exception):
    pass


def um(value):
    """Snap a length to the manufacturing grid and print it in microns."""
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise MagicError(f"{value} um is off the {GRID} um grid")
    return f"{steps * GRID:.3f}".rstrip("0").rstrip(".") + "um"


class Drawing:
    def __init__(self, cell, generator):
        self.cell = cell
        self.generator = generator
        self.lines = []
        self.ports = []
        self.pins = []  # (net, LEF layer, x0, y0, x1, y1, direction, use)
        self.rhigh = []  # rhigh bodies, which need nSD in the GDS
        self.labelled = {}  # (text, box): times labelled

    def comment(self, text):
        self.lines += ["", f"# {text}"]

    def box(self, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise MagicError(f"{self.cell}: empty box ({x0}, {y0}) ({x1}, {y1})")
        self.lines.append(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {LAYER.get(layer, layer)}")

    def paint_each(self, layer, boxes):
        """Paint one layer in many boxes with a single Tcl loop."""
        for x0, y0, x1, y1 in boxes:
            if x1 <= x0 or y1 <= y0:
                raise MagicError(f"{self.cell}: empty box ({x0}, {y0}) ({x1}, {y1})")
        values = " ".join(um(value).removesuffix("um") for box in boxes for value in box)
        self.lines.append(f"foreach {{x0 y0 x1 y1}} {{{values}}} {{box ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um; "
                          f"paint {LAYER.get(layer, layer)}}}")

    def erase(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"erase {LAYER.get(layer, layer)}")

    def label(self, text, layer, x0, y0, x1, y1, direction=None, use=None, pin=None):
        """A net label; with a direction it is a port, numbered in the order ports are first named.

        pin: the port's shape for the LEF, where it differs from the label's box; () records none.
        """
        shape = (x0, y0, x1, y1)

        # Magic keeps one label of a text on one box, whatever its layer, so shorten each repeat along its
        # longer side by a grid step at each end
        repeat = self.labelled.get((text, shape), 0)
        self.labelled[(text, shape)] = repeat + 1
        along_x, along_y = (x1 - x0 >= y1 - y0), (y1 - y0 >= x1 - x0)
        inset_x, inset_y = repeat * GRID * along_x, repeat * GRID * along_y
        self.box(x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y)
        self.lines.append(f"label {text} FreeSans 1um 0 0 0 c {LAYER.get(layer, layer)}")
        if direction:
            if text not in self.ports:
                self.ports.append(text)
            if pin != ():
                self.pins.append((text, layer, *(pin or shape), direction, use or "signal"))
            self.lines.append(f"port make {self.ports.index(text) + 1}")
            self.lines.append(f"port class {direction}")
            self.lines.append(f"port use {use or 'signal'}")

    def raw(self, *lines):
        self.lines += list(lines)

    def script(self, gds):
        head = [f"# {self.cell}: written by {self.generator}; do not edit", "",
                f"load {self.cell} -silent", "snap internal", "drc off", "box values 0 0 0 0"]
        tail = ["", "# Write the layout", "select top cell", f"save {self.cell}", f"gds write {gds}", "quit -noprompt"]
        return "\n".join(head + self.lines + tail) + "\n"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MAGICRC).is_file():
        raise MagicError(f"the kit's magicrc is not at $PDK_ROOT/{MAGICRC}")
    return Path(root)


def run(script, folder, log_name="magic.log"):
    """Run a Tcl script in Magic in batch inside folder; raise on any failed command."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk_root() / MAGICRC), str(Path(script).resolve())]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish {script}") from None
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    bad = [line for line in log.splitlines() if FAILED.match(line)]
    if done.returncode != 0 or bad:
        raise MagicError(f"magic failed on {script} (exit {done.returncode}); see {folder / log_name}:\n" + "\n".join(bad[:10]))
    return log
