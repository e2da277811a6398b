# ---------------------------------------------------------------------------
# bench.py  Throughput of the characterisation on the worker pool
# ---------------------------------------------------------------------------

import time
from pathlib import Path

from jiload import kit
from jiload.cells import CHARACTERISED
from jiload.characterize import refine, timing
from jiload.characterize import run as characterisation
from jiload.corners import CORNERS, corner as find_corner
from jiload.extract.cells import lef_sizes
from jiload.liberty import reader
from jiload.spice import models, pool


def sweeps_for(corner, cells, extracted, kit_name):
    library = reader.read_liberty(kit.kit_liberty(corner, kit_name))
    settings = reader.library_settings(library)
    sizes = lef_sizes(kit.kit_lef(kit_name))
    include = models.write(corner, "build/models", kit_name)
    sweeps = []
    for cell in cells:
        full = kit.full_name(cell)
        spec = characterisation.cell_spec(library, settings, full, sizes)
        sweeps.append(characterisation.sweeps_for(spec, Path(extracted) / f"{full}.spice",
                                                  include, corner))
    return sweeps


def grid_batches(sweeps):
    """The kit grid of every arc, each point once, one batch a cell."""
    batches = []
    for cell_sweep in sweeps:
        keys = dict.fromkeys(arc.point_key(key) for arc in cell_sweep.arcs
                             for key in arc.grid_keys())
        batches.append(pool.Batch(cell_sweep.cell, cell_sweep.deck,
                                  [timing.point_for(cell_sweep, key) for key in keys]))
    return batches


def add_arguments(parser):
    parser.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(CHARACTERISED))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--run", default="build/run/bench")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--passes", type=characterisation.passes_count, default=refine.PASSES)


def rows_for(title, stats, wall, failed):
    worker_seconds = wall * stats.workers
    return [
        (title, ""),
        ("  workers",                      f"{stats.workers}"),
        ("  transients",                   f"{stats.transients}"),
        ("  failed points",                f"{failed}"),
        ("  wall time (s)",                f"{wall:.1f}"),
        ("  worker seconds in ngspice",    f"{stats.sim_seconds:.1f}"),
        ("  transients per second",        f"{stats.transients / wall:.2f}"),
        ("  mean transient (s)",           f"{stats.sim_seconds / max(stats.transients, 1):.3f}"),
        ("  model loading, share of worker time",
         f"{100 * stats.load_seconds / worker_seconds:.1f}%"),
        ("  overhead ratio",               f"{worker_seconds / stats.sim_seconds:.2f}"),
        ("  peak worker memory (MB)",      f"{stats.peak_bytes / 2**20:.0f}"),
    ]


def run(args):
    jobs = pool.jobs_from_environment()
    corner = find_corner(args.corner)
    sweeps = sweeps_for(corner, args.cells, args.extracted, args.kit)
    rows = [("cells", " ".join(args.cells))]

    # the kit grids alone, a fixed batch
    workers = pool.WorkerPool(jobs, run_root=args.run)
    started = time.perf_counter()
    with workers:
        outcomes, stats = pool.run(grid_batches(sweeps), cache_dir=None, label="bench grid",
                                   workers=workers)
    wall = time.perf_counter() - started
    failed = [outcome for outcome in outcomes.values() if outcome.error]
    rows += rows_for("fixed batch (kit grids)", stats, wall, len(failed))

    # a whole characterisation from a cold start, refinement and capacitance included
    fresh = sweeps_for(corner, args.cells, args.extracted, args.kit)
    workers = pool.WorkerPool(jobs, run_root=args.run)
    with workers:
        whole, cap_outcomes, steps = characterisation.characterise(fresh, workers, None,
                                                                   args.passes, "bench whole")
    whole_failed = sum(len(arc.failures) for cell in fresh for arc in cell.arcs)
    whole_failed += sum(1 for found in cap_outcomes.values() for outcome in found.values()
                        if outcome.error)
    whole_failed += sum(1 for rows in steps.values() for _, _, text in rows if text)
    rows += rows_for("whole characterisation", whole, whole.wall_seconds, whole_failed)

    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        print(f"{name:<{width}}  {value}")
    if failed:
        print(f"first failure: {failed[0].tag}: {failed[0].error}")
    return 1 if failed or whole_failed else 0
