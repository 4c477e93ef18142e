"""Liberty characterisation."""

import argparse
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from ..sim import SimulationError, read_corners
from .edges import max_capacitance, refinements, simulate_edges
from .jobs import BEND_ROUNDS, CELLS, EXTRACTED, JOBS, LEF, OUT, WORK, CharacterisationError, leakage, make_job, write_header
from .liberty_writer import write_libraries
from . import outputs


# Runs

class Progress:
    def __init__(self, stream=sys.stdout):
        self.lock = threading.Lock()
        self.done = 0
        self.stream = stream

    def __call__(self, job, what, started):
        with self.lock:
            self.done += 1
            print(f"[{self.done:4d}] {job.corner['name']:5s} {job.cell:16s} {what}: {time.time() - started:.1f} s",
                  file=self.stream, flush=True)


def grid_point(job, slew, load, progress):
    started = time.time()
    job.points[slew, load] = simulate_edges(job, slew * 1e-9, load * 1e-12)
    progress(job, f"slew {slew:g} ns, load {load:g} pF", started)


def leakage_point(job, progress):
    started = time.time()
    job.leakage = leakage(job)
    progress(job, "leakage", started)


def search(job, progress):
    job.max_capacitance = max_capacitance(job, progress)


def drive_point(job, slew, load, progress):
    started = time.time()
    job.drive[slew, load] = outputs.simulate_drive(job, slew * 1e-9, load * 1e-12)
    progress(job, f"drive, slew {slew:g} ns, load {load:g} pF", started)


def disable_point(job, slew, load, progress):
    started = time.time()
    job.disable[slew, load] = outputs.simulate_disable(job, slew * 1e-9, load * 1e-12)
    progress(job, f"disable, slew {slew:g} ns, load {load:g} pF", started)


def loop_point(job, slew, load, progress):
    started = time.time()
    job.loop[slew, load] = outputs.simulate_drive(job, slew * 1e-9, 0.0, load * 1e-12, output="p2c", enables=False)
    progress(job, f"c2p to p2c, slew {slew:g} ns, load {load:g} pF", started)


def pad_search(job, progress):
    job.pad_max_capacitance = outputs.pad_max_capacitance(job, progress)


def output_runs(pool, job, progress):
    """Futures of a three-state cell's driver: its tables on the kit's index points and its pad's limit."""
    job.drive_slews, job.drive_loads = list(outputs.SLEWS), list(outputs.LOADS)
    job.loop_slews, job.loop_loads = list(outputs.LOOP_SLEWS), list(outputs.LOOP_LOADS)
    futures = [pool.submit(pad_search, job, progress)]
    futures += [pool.submit(loop_point, job, slew, load, progress) for slew in job.loop_slews for load in job.loop_loads]
    for slew in job.drive_slews:
        futures += [pool.submit(drive_point, job, slew, load, progress) for load in job.drive_loads]
        futures += [pool.submit(disable_point, job, slew, load, progress) for load in job.drive_loads]
    return futures


def wait(futures):
    for future in futures:
        future.result()


def characterise(cells, corners, work=WORK, jobs=JOBS, progress=None, extracted=EXTRACTED, lef=LEF):
    """Simulate every cell at every corner; return {corner name: [Job]}."""
    progress = progress or Progress()
    everything = [make_job(cell, corner, work, extracted, lef) for corner in corners for cell in cells]
    for job in everything:
        write_header(job)
    inputs = [job for job in everything if job.kind in ("input", "bidir")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # Start the searches first, since each is a chain of runs
        futures = [pool.submit(search, job, progress) for job in inputs]
        for job in inputs:
            if job.kind == "bidir":
                futures += output_runs(pool, job, progress)
        futures += [pool.submit(leakage_point, job, progress) for job in everything]
        futures += [pool.submit(grid_point, job, slew, load, progress)
                    for job in inputs for slew in job.slews for load in job.loads]
        wait(futures)

        # Add index points where a table bends
        for _ in range(BEND_ROUNDS):
            futures = []
            for job in inputs:
                slews, loads = refinements(job.points, job.slews, job.loads)
                job.slews, job.loads = sorted(set(job.slews) | set(slews)), sorted(set(job.loads) | set(loads))
                futures += [pool.submit(grid_point, job, slew, load, progress)
                            for slew in job.slews for load in job.loads if (slew, load) not in job.points]
            if not futures:
                break
            wait(futures)
    found = {}
    for job in everything:
        found.setdefault(job.corner["name"], []).append(job)
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterise the built pad cells into one Liberty file per corner.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells (default: every built cell)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--out", default=str(OUT), help="folder of the Liberty files (default build/lib)")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.time()
    try:
        corners = read_corners()
        found = characterise(options.cells, corners, jobs=options.jobs)
        written = write_libraries(found, corners, options.out)
    except (CharacterisationError, SimulationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for path in written:
        print(f"wrote {os.path.relpath(path)}")
    print(f"ngspice CPU {children.ru_utime + children.ru_stime:.0f} s, wall {time.time() - started:.0f} s, "
          f"{options.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
