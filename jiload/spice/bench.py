# ---------------------------------------------------------------------------
# bench.py  Throughput of the simulation worker pool
# ---------------------------------------------------------------------------

import time
from pathlib import Path

from jiload import kit
from jiload.cells import CHARACTERISED
from jiload.characterize import run as characterise
from jiload.characterize import timing
from jiload.corners import CORNERS, corner as find_corner
from jiload.extract.cells import lef_sizes
from jiload.liberty import reader
from jiload.spice import models, pool


def batches_for(corner, cells, extracted, kit_name):
    library = reader.read_liberty(kit.kit_liberty(corner, kit_name))
    settings = reader.library_settings(library)
    sizes = lef_sizes(kit.kit_lef(kit_name))
    include = models.write(corner, "build/models", kit_name)
    batches = []
    for cell in cells:
        full = kit.full_name(cell)
        spec = characterise.cell_spec(library, settings, full, sizes)
        cell_sweep = characterise.sweeps_for(spec, Path(extracted) / f"{full}.spice", include,
                                             corner)
        points = [timing.point_for(cell_sweep, arc, key)
                  for arc in cell_sweep.arcs for key in arc.grid_keys()]
        batches.append(pool.Batch(full, cell_sweep.deck, points))
    return batches


def add_arguments(parser):
    parser.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(CHARACTERISED))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--run", default="build/run/bench")
    parser.add_argument("--kit", default="sky130A")


def run(args):
    corner = find_corner(args.corner)
    workers = pool.WorkerPool(run_root=args.run)
    batches = pool.split(batches_for(corner, args.cells, args.extracted, args.kit), workers.jobs)
    started = time.perf_counter()
    with workers:
        outcomes, stats = pool.run(batches, cache_dir=None, label="bench", workers=workers)
    wall = time.perf_counter() - started
    failed = [outcome for outcome in outcomes.values() if outcome.error]

    worker_seconds = wall * stats.workers
    rows = [
        ("cells",                        " ".join(args.cells)),
        ("workers",                      f"{stats.workers}"),
        ("transients",                   f"{stats.transients}"),
        ("failed points",                f"{len(failed)}"),
        ("wall time (s)",                f"{wall:.1f}"),
        ("transients per second",        f"{stats.transients / wall:.2f}"),
        ("mean transient (s)",           f"{stats.sim_seconds / max(stats.transients, 1):.3f}"),
        ("model loading, share of worker time", f"{100 * stats.load_seconds / worker_seconds:.1f}%"),
        ("overhead ratio",               f"{worker_seconds / stats.sim_seconds:.2f}"),
        ("peak worker memory (MB)",      f"{stats.peak_bytes / 2**20:.0f}"),
    ]
    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        print(f"{name:<{width}}  {value}")
    if failed:
        print(f"first failure: {failed[0].tag}: {failed[0].error}")
        return 1
    return 0
