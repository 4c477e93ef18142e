"""Kit DRC of a pad frame's kit junctions."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..kit import ROOT
from .junctions import NARROW, PREFIX, Instance, JunctionError, placements, read_layout, read_macros
from .layout import Marker, read_markers as read_report

RUNNER = "run_drc.py"
DECKS = ("ihp-sg13g2.drc", "rule_decks/sg13g2_maximal.drc")
DENSITY = "rule_decks/density.drc"
COVER = "COVER"
TOLERANCE = 0.01  # um on each side of a marker's box: two marks of one rule within it lie at the same place
GAP = 200.0       # um between the clips of one run, far beyond every rule's reach but the density rules'


class KitDrcError(Exception):
    pass


@dataclasses.dataclass
class Piece:
    instance: Instance
    cell: int        # cell index in the layout
    trans: object    # db.DCplxTrans, in um


@dataclasses.dataclass
class Clip:
    number: int
    kit: Piece
    members: list    # the kit instance first, then its neighbours and bond pads
    joints: list     # (kit instance name, Ucoupe instance name, (axis, position, low, high)) of each junction
    keys: dict       # kit member name -> key of its run alone
    pads: dict       # kit member name -> the bond pads that the ring set against it


# Decks

def decks_folder(option):
    if option is not None:
        return Path(option)
    if not os.environ.get("PDK_ROOT"):
        raise KitDrcError("PDK_ROOT is not set, so the kit's DRC decks cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


def check_decks(folder):
    for name in (RUNNER, *DECKS, DENSITY):
        if not (folder / name).is_file():
            raise KitDrcError(f"{folder / name}: no such file; the kit's DRC runner and decks are needed")


def density_rules(folder):
    """Patterns of the rule names that the kit's density deck writes."""
    path = folder / DENSITY
    text = path.read_text()
    names = set(re.findall(r"""(?:output\(\s*|^\s*)['"]([A-Za-z][\w#{}]*\.[\w.#{}]+)['"]\s*,""", text, re.M))
    if not names:
        raise KitDrcError(f"{path}: no rule name found")
    patterns = []
    for name in sorted(names):
        parts = re.split(r"#\{\w+\}", name)
        patterns.append(re.compile(r"\w+".join(re.escape(part) for part in parts) + r"\Z"))
    return patterns


def is_density(rule, patterns):
    return any(pattern.match(rule) for pattern in patterns)


# Clips

def shared_edge(a, b):
    """The edge that two boxes share, as (axis, position, low, high), or None."""
    ax0, ay0, ax1, ay1 = a
    bx0, by0, bx1, by1 = b
    if ax1 == bx0 or ax0 == bx1:
        low, high = max(ay0, by0), min(ay1, by1)
        if high > low:
            return "x", ax1 if ax1 == bx0 else ax0, low, high
    if ay1 == by0 or ay0 == by1:
        low, high = max(ax0, bx0), min(ax1, bx1)
        if high > low:
            return "y", ay1 if ay1 == by0 else ay0, low, high
    return None


def attached(a, b):
    """Whether two boxes share an edge or overlap."""
    ax0, ay0, ax1, ay1 = a
    bx0, by0, bx1, by1 = b
    overlap = min(ax1, bx1) > max(ax0, bx0) and min(ay1, by1) > max(ay0, by0)
    return overlap or shared_edge(a, b) is not None


def cut_clips(pieces, kit_masters, macros):
    """A clip for each set of kit cells that abut Ucoupe cells, kit cells on both sides of a Ucoupe spacer in one set:
    the kit cells, every cell that abuts one of them, and their bond pads."""
    pads = [piece for piece in pieces if macros[piece.instance.master].kind == COVER]
    cells = [piece for piece in pieces if macros[piece.instance.master].kind != COVER]
    touching = {id(piece): [other for other in cells
                            if other is not piece and shared_edge(piece.instance.box, other.instance.box)]
                for piece in cells}

    def ucoupe(piece):
        return piece.instance.master.startswith(PREFIX)

    def kit(piece):
        return piece.instance.master in kit_masters

    clips, taken = [], set()
    for piece in cells:
        if not kit(piece) or id(piece) in taken or not any(ucoupe(other) for other in touching[id(piece)]):
            continue

        # Gather the kit cells that Ucoupe spacers join to this one, since a narrow spacer sets them within reach
        group, waiting = [piece], [piece]
        while waiting:
            for spacer in touching[id(waiting.pop())]:
                if not ucoupe(spacer) or macros[spacer.instance.master].kind != NARROW:
                    continue
                for other in touching[id(spacer)]:
                    if kit(other) and other not in group:
                        group.append(other)
                        waiting.append(other)
        taken |= {id(member) for member in group}
        joints = [(member.instance.name, other.instance.name, shared_edge(member.instance.box, other.instance.box))
                  for member in group for other in touching[id(member)] if ucoupe(other)]
        members = list(group)
        for member in group:
            members += [other for other in touching[id(member)] if other not in members]

        # Give each kit member the bond pads that the ring set against it
        keys, own, bonded = {}, {}, []
        for member in members:
            if not kit(member):
                continue
            name = member.instance.name
            own[name] = [pad for pad in pads if attached(member.instance.box, pad.instance.box)]
            keys[name] = (member.instance.master, tuple(sorted(
                (pad.instance.master, str(member.trans.inverted() * pad.trans)) for pad in own[name])))
            bonded += [pad for pad in own[name] if pad not in bonded]
        clips.append(Clip(len(clips) + 1, piece, members + bonded, joints, keys, own))
    return clips


def extent(layout, pieces):
    """Box in um of the drawn geometry of pieces."""
    boxes = [layout.cell(piece.cell).dbbox().transformed(piece.trans) for piece in pieces]
    return (min(box.left for box in boxes), min(box.bottom for box in boxes),
            max(box.right for box in boxes), max(box.top for box in boxes))


def write_run(layout, groups, path, name):
    """Write groups of pieces side by side into one top cell, and return each group's box there and shift."""
    import klayout.db as db

    top = layout.create_cell(name)
    placed, x = [], 0.0
    for pieces in groups:
        x0, y0, x1, y1 = extent(layout, pieces)
        shift = (x - x0, -y0)
        for piece in pieces:
            top.insert(db.DCellInstArray(piece.cell, db.DCplxTrans(db.DVector(*shift)) * piece.trans))
        placed.append(((x, 0.0, x + x1 - x0, y1 - y0), shift))
        x += x1 - x0 + GAP
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    layout.delete_cell(top.cell_index())
    return placed


# Runs of the kit's decks

def run_decks(folder, gds, top, decks):
    """Both decks on one layout through the kit's runner, density off and one thread; the merged report."""

    # Run flat, because in deep mode a marker inside a cell placed more than once is reported at one place only
    command = [sys.executable, str(decks / RUNNER), f"--path={gds}", f"--topcell={top}", f"--run_dir={folder}",
               "--no_density", "--mp=1", "--density_thr=1", "--run_mode=flat"]
    with open(folder / "drc.txt", "w") as out:
        subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder, check=False)
    report = folder / f"{Path(gds).stem}_{top}_full.lyrdb"
    if not report.is_file():
        raise KitDrcError(f"{folder}: the kit's runner left no merged report of both decks; see {folder / 'drc.txt'}")

    # Fail where the runner merged past a deck that crashed or a report it could not parse
    log = (folder / "drc.txt").read_text(errors="replace")
    for sign in ("Traceback", "Error parsing", "generated an exception"):
        if sign in log:
            raise KitDrcError(f"{folder}: the kit's runner says '{sign}'; see {folder / 'drc.txt'}")
    return report


def run_all(folder, layout, runs, decks, jobs, label):
    """Write and run each run's groups, in parallel, and return each group's markers in its own place."""
    folder.mkdir(parents=True)
    work = []
    for number, groups in enumerate(runs, 1):
        place = folder / f"{label}{number}"
        place.mkdir()
        name = f"kitdrc_{label}{number}"
        work.append((number, place, name, groups, write_run(layout, groups, place / f"{name}.gds", name)))

    def one(entry):
        number, place, name, groups, placed = entry
        start = time.time()
        markers = read_report(run_decks(place, place / f"{name}.gds", name, decks), name, KitDrcError)
        print(f"kitdrc: {label} run {number} of {len(runs)}: {len(groups)} layouts, {len(markers)} markers, "
              f"{time.time() - start:.0f} s", flush=True)
        return placed, markers

    found = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for placed, markers in pool.map(one, work):
            share = [[] for _ in placed]
            for marker in markers:
                x, y = (marker.box[0] + marker.box[2]) / 2, (marker.box[1] + marker.box[3]) / 2
                for index, ((x0, y0, x1, y1), shift) in enumerate(placed):
                    if x0 - GAP / 2 <= x <= x1 + GAP / 2 and y0 - GAP / 2 <= y <= y1 + GAP / 2:
                        share[index].append(Marker(marker.rule, (marker.box[0] - shift[0], marker.box[1] - shift[1],
                                                                 marker.box[2] - shift[0], marker.box[3] - shift[1])))
                        break
                else:
                    raise KitDrcError(f"{label} run: a marker of {marker.rule} at {marker.box} lies in no layout")
            found += share
    return found


def share_out(items, jobs, cost):
    """Items dealt into at most jobs runs, the costliest first, each to the run that costs least so far."""
    runs = [[] for _ in range(min(jobs, len(items)))]
    totals = [0.0] * len(runs)
    for item in sorted(items, key=cost, reverse=True):
        index = totals.index(min(totals))
        runs[index].append(item)
        totals[index] += cost(item)
    return runs


def area(pieces):
    return sum(float((piece.instance.box[2] - piece.instance.box[0]) * (piece.instance.box[3] - piece.instance.box[1]))
               for piece in pieces)


def alone_layouts(clips, clip_markers):
    """Each kit master of a clip that holds a marker, placed alone with the bond pads that the ring gave it."""
    import klayout.db as db

    layouts = {}
    for clip in clips:
        if not clip_markers[clip.number]:
            continue
        for member in clip.members:
            key = clip.keys.get(member.instance.name)
            if key is None or key in layouts:
                continue
            back = member.trans.inverted()
            layouts[key] = [Piece(member.instance, member.cell, db.DCplxTrans())] + \
                [Piece(pad.instance, pad.cell, back * pad.trans) for pad in clip.pads[member.instance.name]]
    return layouts


# Judgement

def same_place(a, b):
    return all(abs(p - q) <= TOLERANCE + 1e-9 for p, q in zip(a, b))


def local(box, trans):
    import klayout.db as db

    placed = db.DBox(*box).transformed(trans.inverted())
    return placed.left, placed.bottom, placed.right, placed.top


def nearest_joint(clip, box):
    best = None
    for kit, name, (axis, position, low, high) in clip.joints:
        position, low, high = float(position), float(low), float(high)
        if axis == "x":
            across = max(0.0, box[0] - position, position - box[2])
            along = max(0.0, box[1] - high, low - box[3])
            text = f"{kit} | {name} at x = {position:g} um, y {low:g} to {high:g}"
        else:
            across = max(0.0, box[1] - position, position - box[3])
            along = max(0.0, box[0] - high, low - box[2])
            text = f"{kit} | {name} at y = {position:g} um, x {low:g} to {high:g}"
        distance = math.hypot(across, along)
        if best is None or distance < best[0]:
            best = (distance, text)
    return best


def judge(clips, clip_markers, alone_markers, density):
    """Lines of the markers that a kit master makes alone, and of every other marker."""
    passed, failed = [], []
    for clip in clips:
        for marker in clip_markers[clip.number]:
            place = "({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(*marker.box)
            if is_density(marker.rule, density):
                failed.append(f"{marker.rule} at {place}, clip {clip.number}: a density rule, and density is not "
                              f"judged here because the segment has no Activ or GatPoly fill")
                continue
            maker = None
            for member in clip.members:
                key = clip.keys.get(member.instance.name)
                if key is None:
                    continue
                mine = local(marker.box, member.trans)
                if any(other.rule == marker.rule and same_place(mine, other.box) for other in alone_markers[key]):
                    maker = member.instance.master
                    break
            if maker:
                passed.append(f"{marker.rule} at {place}, clip {clip.number}: made by {maker} alone")
            else:
                distance, joint = nearest_joint(clip, marker.box)
                failed.append(f"{marker.rule} at {place}, clip {clip.number}: no kit master alone makes it; "
                              f"nearest junction {joint}, {distance:.2f} um away")
    return passed, failed


# Command

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucp.checks.kitdrc",
                                     description="Run the kit's main and extra DRC decks on clips of every kit cell "
                                                 "that abuts a Ucoupe cell in a pad frame's GDS")
    parser.add_argument("gds", type=Path, metavar="GDS", help="the pad frame with every cell's whole geometry")
    parser.add_argument("--kit-lef", type=Path, required=True, help="LEF of the kit's I/O cells")
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="LEF of the bond pad and the Ucoupe cells")
    parser.add_argument("--decks", help="the kit's KLayout DRC folder (default: from $PDK_ROOT)")
    parser.add_argument("--jobs", type=int, default=8, help="parallel runs, each of one thread")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "kitdrc", help="run folder")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    options.out = options.out.resolve()

    try:
        # Read the decks, the masters and the layout
        decks = decks_folder(options.decks)
        check_decks(decks)
        density = density_rules(decks)
        kit_masters = set(read_macros([options.kit_lef])[0])
        macros = read_macros([options.kit_lef, *options.lef])[0]
        layout, top = read_layout(options.gds)
        pieces = [Piece(instance, placed.cell_index, placed.dcplx_trans)
                  for instance, placed in placements(options.gds, layout, top, macros)[0]]
        clips = cut_clips(pieces, kit_masters, macros)
        if not clips:
            raise KitDrcError(f"{options.gds}: no kit cell abuts a Ucoupe cell")
        for clip in clips:
            print(f"kitdrc: clip {clip.number}: {clip.kit.instance.name} ({clip.kit.instance.master}) with "
                  f"{', '.join(member.instance.name for member in clip.members[1:])}", flush=True)

        # Run the clips, several to a run
        for name in ("clips", "alone"):
            shutil.rmtree(options.out / name, ignore_errors=True)
        runs = share_out(clips, options.jobs, lambda clip: area(clip.members))
        found = run_all(options.out / "clips", layout, [[clip.members for clip in run] for run in runs], decks,
                        options.jobs, "clips")
        clip_markers = {clip.number: markers for clip, markers in zip([c for run in runs for c in run], found)}

        # Run alone each kit master of a clip that holds a marker, with the bond pads the ring gave it
        keys = alone_layouts(clips, clip_markers)
        alone = share_out(list(keys), options.jobs, lambda key: area(keys[key]))
        found = run_all(options.out / "alone", layout, [[keys[key] for key in run] for run in alone], decks,
                        options.jobs, "alone") if alone else []
        alone_markers = dict(zip([key for run in alone for key in run], found))
        for key in keys:
            print(f"kitdrc: {key[0]} alone{' with its bond pad' if key[1] else ''}: "
                  f"{len(alone_markers[key])} markers", flush=True)
    except (JunctionError, KitDrcError, OSError) as error:
        print(f"kitdrc: {error}", flush=True)
        return 2

    # Report every marker
    passed, failed = judge(clips, clip_markers, alone_markers, density)
    print(f"kitdrc: {len(passed)} markers of {len(clips)} clips are made by a kit master alone", flush=True)
    for line in failed:
        print(f"kitdrc: FAIL {line}", flush=True)
    if failed:
        print(f"kitdrc: FAIL, {len(failed)} markers at the kit junctions", flush=True)
        return 1
    print(f"kitdrc: all {len(clips)} clips pass", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
