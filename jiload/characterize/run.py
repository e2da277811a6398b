# ---------------------------------------------------------------------------
# run.py  Characterise the cells and write the Liberty
# ---------------------------------------------------------------------------

import json
import sys
import time
from pathlib import Path

from jiload import kit
from jiload.cells import CHARACTERISED
from jiload.characterize import capacitance, refine, timing
from jiload.characterize import deck as deck_module
from jiload.characterize.function import arcs as find_arcs, by_sense
from jiload.corners import CORNERS, corner as find_corner
from jiload.extract.cells import lef_sizes
from jiload.liberty import reader, writer
from jiload.pending import pending_rows
from jiload.spice import models, pool
from jiload.wires import wireload as wireload_table

SIGNOFF_CORNER = {"tt_025C_1v80": "tt", "ss_n40C_1v60": "ss", "ff_n40C_1v95": "ff"}


class SpecError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Cell views
# ---------------------------------------------------------------------------

def cell_spec(library, settings, cell, sizes):
    """Pins, functions and starting grids of a cell, read from the kit's views."""
    if cell not in sizes:
        raise SpecError(f"{cell} has no SIZE in the kit LEF")
    width, height = sizes[cell]
    pins = reader.cell_pins(library, cell)
    inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
    outputs = [pin for pin in pins if pin["direction"] == "output"]
    if not outputs:
        raise SpecError(f"{cell} has no output pin")
    time_scale, load_scale = settings["time_unit"], settings["capacitance_unit"]
    grids = {}
    for output in outputs:
        for group in reader.timing_tables(library, cell, output["name"]):
            if group["timing_type"] != "combinational" or "cell_rise" not in group["tables"]:
                continue
            table = group["tables"]["cell_rise"]
            grids[(group["related_pin"], output["name"])] = (
                [float(value) * time_scale for value in table.index_1],
                [float(value) * load_scale for value in table.index_2])
    return {
        "cell": cell,
        "area": round(width * height, 6),
        "inputs": inputs,
        "outputs": [{"name": pin["name"], "function": pin["function"]} for pin in outputs],
        "pg_pins": reader.cell_pg_pins(library, cell),
        "grids": grids,
    }


def sweeps_for(spec, netlist, model_include, corner):
    text = deck_module.render(spec["cell"], netlist, model_include, corner, spec["inputs"],
                              [pin["name"] for pin in spec["outputs"]])
    arc_sweeps = []
    for output in spec["outputs"]:
        for whole in find_arcs(output["name"], output["function"], spec["inputs"]):
            grid = spec["grids"].get((whole.related_pin, whole.output))
            if grid is None:
                raise SpecError(f"{spec['cell']} {whole.related_pin}->{whole.output} has no kit "
                                "grid to start from")
            # OpenSTA reads one table pair for both input edges of a non_unate group, so
            # each sense gets a group of its own with its own slowest state
            parts = by_sense(whole)
            for arc in parts:
                arc_sweeps.append(timing.ArcSweep(spec["cell"], arc, list(grid[0]), list(grid[1]),
                                                  split=len(parts) > 1))
    return timing.CellSweep(spec["cell"], text, spec["inputs"],
                            [pin["name"] for pin in spec["outputs"]], corner.vdd, arc_sweeps)


# ---------------------------------------------------------------------------
# Liberty cells
# ---------------------------------------------------------------------------

def liberty_cell(spec, cell_sweep, pin_caps):
    pins = []
    for name in spec["inputs"]:
        slews = [arc.index_slew[-1] for arc in cell_sweep.arcs if arc.arc.related_pin == name]
        figures = pin_caps[name]
        pins.append({"name": name, "direction": "input",
                     "capacitance": figures["capacitance"] * 1e12,
                     "rise_capacitance": figures["rise_capacitance"] * 1e12,
                     "fall_capacitance": figures["fall_capacitance"] * 1e12,
                     "max_transition": max(slews) * 1e9})
    for output in spec["outputs"]:
        arcs = [arc for arc in cell_sweep.arcs if arc.arc.output == output["name"]]
        groups = []
        for arc in arcs:
            tables = timing.tables(arc)
            group = {"related_pin": arc.arc.related_pin, "timing_sense": arc.arc.sense,
                     "timing_type": "combinational",
                     "index_1": [value * 1e9 for value in arc.index_slew],
                     "index_2": [value * 1e12 for value in arc.index_load]}
            for name, rows in tables.items():
                group[name] = [[value * 1e9 for value in row] for row in rows]
            groups.append(group)
        pins.append({"name": output["name"], "direction": "output",
                     "function": output["function"],
                     "max_capacitance": min(arc.index_load[-1] for arc in arcs) * 1e12,
                     "timing": groups})
    return {"name": spec["cell"], "area": spec["area"], "pg_pins": spec["pg_pins"], "pins": pins}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def arc_report(cell_sweep):
    rows = []
    for arc in cell_sweep.arcs:
        worst = max(arc.centre_errors.values()) if arc.centre_errors else float("nan")
        rows.append({
            "cell": kit.short_name(cell_sweep.cell), "arc": arc.name, "sense": arc.arc.sense,
            "states": len(arc.arc.states), "grid": f"{len(arc.index_slew)}x{len(arc.index_load)}",
            "passes": arc.passes, "added_slew": len(arc.added["slew"]),
            "added_load": len(arc.added["load"]),
            "worst_centre": worst,
            "centres_over_half": sum(1 for value in arc.centre_errors.values() if value > 1.0),
        })
    return rows


def markdown(corner, rows, caps, stats, failures, wall, jobs):
    lines = [f"# Characterisation at {corner.name}", "",
             f"Generated by `jiload lib --corner {corner.name}` with {jobs} workers. "
             f"It ran {stats['transients']} transients ({stats['cached']} points from the cache) "
             f"in {wall:.0f} s of wall time.", "",
             "The worst centre is the largest error of the bilinear value at the centre of a grid "
             "cell against ngspice, over the four tables of the arc and every grid cell, as a share "
             "of half the arc bound (half of 5% or 2 ps, whichever is larger). A share above 1 "
             "misses the refinement target.", "",
             "| cell | arc | sense | side states | grid | passes | slews added | loads added "
             "| worst centre | centres over half bound |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['arc']} | {row['sense']} | {row['states']} | "
                     f"{row['grid']} | {row['passes']} | {row['added_slew']} | "
                     f"{row['added_load']} | {row['worst_centre']:.2f} | "
                     f"{row['centres_over_half']} |")
    lines += ["", "Input pin capacitance is charge over swing for a 100 ps input edge, the largest "
              "over the side states that sensitise the pin.", "",
              "| cell | pin | rise (fF) | fall (fF) |", "|---|---|---|---|"]
    for cell, pins in caps.items():
        for pin, figures in pins.items():
            lines.append(f"| {kit.short_name(cell)} | {pin} | "
                         f"{figures['rise_capacitance'] * 1e15:.4f} | "
                         f"{figures['fall_capacitance'] * 1e15:.4f} |")
    if failures:
        lines += ["", "Cells left out of the library:", ""]
        lines += [f"- {kit.short_name(cell)}: {reason}" for cell, reason in failures.items()]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(CHARACTERISED))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--report", default="build/lib/characterisation.md")
    parser.add_argument("--cache", default="build/cache/spice")
    parser.add_argument("--run", default="build/run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--passes", type=int, default=refine.PASSES)
    parser.add_argument("--wireload", default="build/wireload/wireload.json",
                        help="fanout-length table and per-layer loads for the wire_load groups")


def run(args):
    started = time.perf_counter()
    corner = find_corner(args.corner)
    try:
        wire_loads = wireload_table.liberty_groups(wireload_table.load(args.wireload))
    except wireload_table.WireloadError as error:
        print(f"jiload lib: {error}", file=sys.stderr)
        return 1
    full_names = [kit.full_name(cell) for cell in args.cells]
    library = reader.read_liberty(kit.kit_liberty(corner, args.kit))
    settings = reader.library_settings(library)
    sizes = lef_sizes(kit.kit_lef(args.kit))
    model_include = models.write(corner, Path(args.out).parent / "models", args.kit)

    specs, sweeps, failures = {}, [], {}
    for cell in full_names:
        netlist = Path(args.extracted) / f"{cell}.spice"
        try:
            if not netlist.exists():
                raise SpecError(f"extracted netlist {netlist} is missing (run jiload cells)")
            specs[cell] = cell_spec(library, settings, cell, sizes)
            sweeps.append(sweeps_for(specs[cell], netlist, model_include, corner))
        except (SpecError, deck_module.DeckError, reader.LibertyError) as error:
            failures[cell] = str(error)

    workers = pool.WorkerPool(run_root=args.run)
    jobs = workers.jobs
    with workers:
        runner = timing.Runner(workers, cache_dir=args.cache, label=f"lib {corner.name}")
        timing.refine_all(sweeps, runner, passes=args.passes)

        cap_points = {cell.cell: capacitance.points(cell, cell.arcs[0].index_load[0])
                      for cell in sweeps if not cell.failed}
        batches = [pool.Batch(cell, next(s.deck for s in sweeps if s.cell == cell), found)
                   for cell, found in cap_points.items()]
        cap_outcomes, cap_stats = pool.run(batches, cache_dir=args.cache,
                                           label=f"pin capacitance {corner.name}",
                                           workers=workers)
    runner.stats.append(cap_stats)

    caps = {}
    for cell_sweep in sweeps:
        if cell_sweep.failed:
            failures[cell_sweep.cell] = "; ".join(
                failure for arc in cell_sweep.arcs for failure in arc.failures[:3])
            continue
        outcomes = {tag: outcome for tag, outcome in cap_outcomes.items() if tag[0] == cell_sweep.cell}
        figures, errors = capacitance.pin_figures(outcomes, cell_sweep.inputs, corner.vdd)
        if errors:
            failures[cell_sweep.cell] = "; ".join(errors[:3])
            continue
        caps[cell_sweep.cell] = figures

    # library, states and report
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = [cell for cell in sweeps if cell.cell in caps]
    cells = [liberty_cell(specs[cell.cell], cell, caps[cell.cell]) for cell in written]
    lib_path = out / f"jiload__{corner.name}.lib"
    writer.write_library(lib_path, corner, cells, wire_loads=wire_loads,
                         command=f"jiload lib --corner {corner.name}")

    states = {kit.short_name(cell.cell): {arc.name: timing.winners(arc) for arc in cell.arcs}
              for cell in written}
    (out / "states.json").write_text(json.dumps(states, indent=1, sort_keys=True) + "\n")

    totals = {"transients": sum(stat.transients for stat in runner.stats),
              "cached": sum(stat.cached for stat in runner.stats)}
    rows = [row for cell in written for row in arc_report(cell)]
    wall = time.perf_counter() - started
    report = markdown(corner, rows, caps, totals, failures, wall, jobs)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(report)
    summary = {"corner": corner.name, "wall_seconds": wall, "workers": jobs, **totals,
               "sim_seconds": sum(stat.sim_seconds for stat in runner.stats),
               "load_seconds": sum(stat.load_seconds for stat in runner.stats),
               "cells": [cell.cell for cell in written], "failures": failures, "arcs": rows}
    (out / "characterisation.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(report)
    print(f"wrote {lib_path} with {len(written)} cells")

    # a cell left out must stand on the pending list
    missing = unlisted(failures, args.pending, corner)
    for cell, reason in failures.items():
        state = "NOT listed" if cell in missing else "listed"
        print(f"left out {cell}: {reason} ({state} in {args.pending})", file=sys.stderr)
    return 1 if missing else 0


def pending_key(cell, corner):
    return f"jiload:liberty:{cell}/{SIGNOFF_CORNER[corner.name]}/present"


def unlisted(failures, pending_path, corner):
    """Cells left out of the library whose row is missing from the pending list."""
    listed = pending_rows(pending_path)
    return [cell for cell in failures if pending_key(cell, corner) not in listed]
