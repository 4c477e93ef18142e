"""Build cells from source: Magic Tcl, GDS and LEF."""

import argparse
import shutil
import sys

from ..kit import ROOT, TemplateError, read
from . import bidir, fillers, finish, grounds, inputs, lef, magic, supplies

PORTS = ["iovdd", "iovss", "vdd", "vss"]
CELLS = {
    "ucp_fill1": lambda template: fillers.filler(template, 1),
    "ucp_fill2": lambda template: fillers.filler(template, 2),
    "ucp_fill5": lambda template: fillers.filler(template, 5),
    "ucp_fill10": lambda template: fillers.filler(template, 10),
    "ucp_corner": fillers.corner,
    "ucp_in_gg": inputs.grounded_gate,
    "ucp_in_cc": inputs.coupled,
    "ucp_clamp_iovdd": supplies.clamp_iovdd,
    "ucp_clamp_vdd": supplies.clamp_vdd,
    "ucp_ground_iovss": grounds.ground_iovss,
    "ucp_ground_vss": grounds.ground_vss,
    "ucp_bidir_cc": bidir.bidirectional,
}


def build(name, template, root=ROOT):
    drawing, extra = CELLS[name](template)
    work = root / "build" / "magic" / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for folder in ("build/gds", "build/lef"):
        (root / folder).mkdir(parents=True, exist_ok=True)

    # Write the Tcl
    width = extra["width"]
    script = root / "build" / "magic" / f"{name}.tcl"
    script.write_text(drawing.script(f"{name}.gds"))

    # Run Magic, then finish the GDS and write the LEF
    print(f"build: {name}: magic", flush=True)
    magic.run(script, work)
    gds = root / "build" / "gds" / f"{name}.gds"
    finish.finish(work / f"{name}.gds", gds, name, dfpad=extra.get("dfpad"), rhigh=drawing.rhigh)
    lef.write(root / "build" / "lef" / f"{name}.lef", name, extra["class"], extra.get("site", template.site), width,
              extra.get("height", template.height),
              drawing.pins, extra.get("ports", PORTS), gds, "ucp/draw/lef.py")
    print(f"build: {name}: {gds.relative_to(root)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    try:
        template = read()
        for name in args.cells or CELLS:
            if name not in CELLS:
                raise SystemExit(f"build: no generator for {name}")
            build(name, template)
    except (TemplateError, magic.MagicError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
