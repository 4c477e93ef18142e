#!/usr/bin/env python3
"""What only an output has: drive at 0.4 V from each rail, clamp margins at the cell's own edges, power-up leakage,
and the charge through the output transistors while the supplies come up."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucp.sim import SimulationError, environment  # noqa: E402
from ucp.study.bidir import driver_figures  # noqa: E402


def main():
    settings = environment()
    figures = driver_figures(Path(settings["dir"]), settings["header"], settings["netlist"], float(settings["vddio"]))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"drive: {error}", file=sys.stderr)
        sys.exit(1)
