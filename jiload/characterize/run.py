# ---------------------------------------------------------------------------
# run.py  Characterise the cells and write the Liberty
# ---------------------------------------------------------------------------

import argparse
import json
import sys
import time
from pathlib import Path

from jiload import kit
from jiload.cells import CHARACTERISED
from jiload.characterize import capacitance, refine, step_check, timing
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
    shared = {}
    for output in spec["outputs"]:
        for whole in find_arcs(output["name"], output["function"], spec["inputs"]):
            grid = spec["grids"].get((whole.related_pin, whole.output))
            if grid is None:
                raise SpecError(f"{spec['cell']} {whole.related_pin}->{whole.output} has no kit "
                                "grid to start from")
            # The kit gives fa_1's SUM a load index 0.1 to 0.6% below COUT's. Every arc of an
            # input starts from its first output's grid, so that one transient serves both.
            grid = shared.setdefault(whole.related_pin, grid)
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

def liberty_cell(spec, cell_sweep, pin_caps, written):
    """The cell as the writer takes it, with the timing groups of the written arcs only."""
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
        own = [arc for arc in cell_sweep.arcs if arc.arc.output == output["name"]]
        arcs = [arc for arc in own if arc in written]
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
                     "max_capacitance": min(arc.index_load[-1] for arc in arcs or own) * 1e12,
                     "timing": groups})
    return {"name": spec["cell"], "area": spec["area"], "pg_pins": spec["pg_pins"], "pins": pins}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def arc_report(cell_sweep):
    rows = []
    for arc in cell_sweep.arcs:
        point = timing.mean_point(arc) if arc.values else None
        rows.append({
            "cell": kit.short_name(cell_sweep.cell), "arc": arc.name, "sense": arc.arc.sense,
            "states": len(arc.arc.states), "grid": f"{len(arc.index_slew)}x{len(arc.index_load)}",
            "passes": arc.passes, "added_slew": len(arc.added["slew"]),
            "added_load": len(arc.added["load"]),
            "worst_centre": arc.worst_centre_error,
            "centres_over_half": sum(1 for value in arc.centre_errors.values() if value > 1.0),
            "written": not arc.missed(),
            "mean_point": point,
        })
    return rows


def markdown(corner, rows, caps, stats, failures, left_out, wall, jobs, passes, steps):
    lines = [f"# Characterisation at {corner.name}", "",
             f"Generated by `jiload lib --corner {corner.name}` with {jobs} workers and at most "
             f"{passes} refinement passes. It ran {stats.transients} transients "
             f"({stats.cached} points from the cache) in {wall:.0f} s of wall time.", "",
             "The worst centre is the largest error of the bilinear value at the centre of a grid "
             "cell against ngspice, over the four tables of the arc and every grid cell, as a share "
             "of half the arc bound (half of 5% or 2 ps, whichever is larger). A share above 1 "
             "misses the refinement target, and an arc with a share above 2 after its last pass "
             "is past the whole bound and left out of the library.", "",
             "| cell | arc | sense | side states | grid | passes | slews added | loads added "
             "| worst centre | centres over half bound | written |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['arc']} | {row['sense']} | {row['states']} | "
                     f"{row['grid']} | {row['passes']} | {row['added_slew']} | "
                     f"{row['added_load']} | {row['worst_centre']:.2f} | "
                     f"{row['centres_over_half']} | {'yes' if row['written'] else 'no'} |")

    lines += ["", "Table 2 gives each arc's propagation delays at one point of the kit's grid, "
              "the index entries nearest 100 ps of input slew and 5 fF of load, from the written "
              "tables (slowest side state).", "",
              "| cell | arc | slew (ps) | load (fF) | tpHL (ps) | tpLH (ps) | mean (ps) |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        point = row["mean_point"]
        if point is None:
            continue
        lines.append(f"| {row['cell']} | {row['arc']} | {point['slew'] * 1e12:.2f} | "
                     f"{point['load'] * 1e15:.2f} | {point['tphl'] * 1e12:.2f} | "
                     f"{point['tplh'] * 1e12:.2f} | {point['mean'] * 1e12:.2f} |")

    lines += ["", "Table 3 gives the cost of each cell. Worker seconds are the summed ngspice "
              "time of its transients.", "",
              "| cell | transients | worker seconds | from the cache |", "|---|---|---|---|"]
    for name, own in sorted(stats.by_name.items()):
        lines.append(f"| {kit.short_name(name)} | {own['transients']} | "
                     f"{own['sim_seconds']:.1f} | {own['cached']} |")
    if stats.overhead:
        lines += ["", f"The overhead ratio of the whole run (wall time times workers over summed "
                  f"transient time) is {stats.overhead:.2f}."]
    else:
        lines += ["", "No transient ran, so the run has no overhead ratio."]

    lines += ["", "Table 4 gives the time-step check. Each cell's first arc and side state is run "
              "at the corners of its kit grid, and every other arc and state at the grid's "
              "smallest slew and load, with both input edges, and again at a tenth of the "
              "step. The share is the largest error of delay or slew over the limit of 0.1% or "
              "0.1 ps, whichever is larger, and a share above 1 leaves the cell out.", "",
              "| cell | points | worst share | figure | point |", "|---|---|---|---|---|"]
    for cell, found in sorted(steps.items()):
        compared = [(name, comparison) for name, comparison, _ in found if comparison]
        if len(compared) < len(found):
            lines.append(f"| {kit.short_name(cell)} | {len(found)} | not compared | | |")
            continue
        name, worst = max(compared, key=lambda pair: pair[1].share)
        figure = worst.figure if worst.output is None else f"{worst.output} {worst.figure}"
        lines.append(f"| {kit.short_name(cell)} | {len(found)} | {worst.share:.2f} | {figure} | "
                     f"{name.split(' ', 1)[1]} |")

    lines += ["", "Input pin capacitance is charge over swing for a 100 ps input edge, the largest "
              "over the side states that sensitise the pin.", "",
              "| cell | pin | rise (fF) | fall (fF) |", "|---|---|---|---|"]
    for cell, pins in caps.items():
        for pin, figures in pins.items():
            lines.append(f"| {kit.short_name(cell)} | {pin} | "
                         f"{figures['rise_capacitance'] * 1e15:.4f} | "
                         f"{figures['fall_capacitance'] * 1e15:.4f} |")
    if left_out:
        lines += ["", "Arcs left out of the library:", ""]
        lines += [f"- {kit.short_name(cell)} {arc.name}: worst centre {arc.worst_centre_error:.2f} "
                  f"times half the bound after {arc.passes} passes" for cell, arc in left_out]
    if failures:
        lines += ["", "Cells left out of the library:", ""]
        lines += [f"- {kit.short_name(cell)}: {reason}" for cell, reason in failures.items()]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def passes_count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"a pass count is at least 0, not {value}")
    return value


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
    parser.add_argument("--passes", type=passes_count, default=refine.PASSES)
    parser.add_argument("--wireload", default="build/wireload/wireload.json",
                        help="fanout-length table and per-layer loads for the wire_load groups")


def step_keys(cell_sweep):
    """Points of the time-step check: the first arc and side state at the corners of its
    kit grid, and every other arc and state at the grid's smallest slew and load, where
    the step is tightest, each with both input edges."""
    first = cell_sweep.arcs[0]
    keys = [(first.arc.related_pin, first.arc.states[0], input_edge, slew, load)
            for slew, load in step_check.fixed_points(first.kit_slew, first.kit_load)
            for input_edge in timing.EDGES]
    for arc in cell_sweep.arcs:
        for state in arc.arc.states:
            for input_edge in timing.EDGES:
                keys.append((arc.arc.related_pin, state, input_edge, arc.kit_slew[0],
                             arc.kit_load[0]))
    return list(dict.fromkeys(keys))


def step_job(cell_sweep, found):
    """The time-step check of a cell, each point against a run at a tenth of its step."""
    keys = step_keys(cell_sweep)
    coarse = [timing.point_for(cell_sweep, key) for key in keys]
    outcomes = yield cell_sweep.cell, cell_sweep.deck, coarse + [step_check.fine(point)
                                                                for point in coarse]
    rows = []
    for key, point, normal, fine in zip(keys, coarse, outcomes, outcomes[len(keys):]):
        name = timing.describe(cell_sweep, key)
        if normal.error or fine.error:
            rows.append((name, None, f"{name}: {normal.error or fine.error}"))
            continue
        try:
            comparison = step_check.compare(normal.result, fine.result)
        except step_check.StepCheckError as error:
            rows.append((name, None, f"{name}: {error}"))
            continue
        rows.append((name, comparison, step_check.verdict(point, comparison, name)))
    found[cell_sweep.cell] = rows


def capacitance_job(cell_sweep, found):
    points = capacitance.points(cell_sweep, cell_sweep.arcs[0].index_load[0])
    outcomes = yield cell_sweep.cell, cell_sweep.deck, points
    found[cell_sweep.cell] = {point.tag: outcome for point, outcome in zip(points, outcomes)}


def characterise(sweeps, workers, cache_dir, passes, label, stream=sys.stderr):
    """Every arc's refinement and every pin capacitance, in one pool with no barrier."""
    started = time.perf_counter()
    cap_outcomes, steps = {}, {}
    runner = timing.Runner(workers, cache_dir=cache_dir, label=label, stream=stream)
    timing.refine_all(sweeps, runner, passes=passes,
                      extra=[capacitance_job(cell, cap_outcomes) for cell in sweeps]
                      + [step_job(cell, steps) for cell in sweeps])
    runner.stats.wall_seconds = time.perf_counter() - started
    return runner.stats, cap_outcomes, steps


def run(args):
    started = time.perf_counter()
    jobs = pool.jobs_from_environment()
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

    workers = pool.WorkerPool(jobs, run_root=args.run)
    with workers:
        stats, cap_outcomes, steps = characterise(sweeps, workers, args.cache, args.passes,
                                                  f"lib {corner.name}")

    caps, left_out = {}, []
    for cell_sweep in sweeps:
        if cell_sweep.failed:
            failures[cell_sweep.cell] = "; ".join(
                failure for arc in cell_sweep.arcs for failure in arc.failures[:3])
            continue
        misses = [text for _, _, text in steps[cell_sweep.cell] if text]
        if misses:
            failures[cell_sweep.cell] = "time step check: " + "; ".join(misses[:3])
            continue
        figures, errors = capacitance.pin_figures(cap_outcomes[cell_sweep.cell],
                                                  cell_sweep.inputs, corner.vdd)
        if errors:
            failures[cell_sweep.cell] = "; ".join(errors[:3])
            continue
        caps[cell_sweep.cell] = figures
        left_out += [(cell_sweep.cell, arc) for arc in cell_sweep.arcs if arc.missed()]

    # library, states and report
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = [cell for cell in sweeps if cell.cell in caps]
    cells = [liberty_cell(specs[cell.cell], cell, caps[cell.cell],
                          [arc for arc in cell.arcs if not arc.missed()]) for cell in written]
    lib_path = out / f"jiload__{corner.name}.lib"
    writer.write_library(lib_path, corner, cells, wire_loads=wire_loads,
                         command=f"jiload lib --corner {corner.name}")

    states = {kit.short_name(cell.cell): {arc.name: timing.winners(arc)
                                          for arc in cell.arcs if not arc.missed()}
              for cell in written}
    (out / "states.json").write_text(json.dumps(states, indent=1, sort_keys=True) + "\n")

    rows = [row for cell in written for row in arc_report(cell)]
    wall = time.perf_counter() - started
    report = markdown(corner, rows, caps, stats, failures, left_out, wall, jobs, args.passes,
                      steps)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(report)
    summary = {"corner": corner.name, "wall_seconds": wall, "workers": jobs,
               "passes": args.passes, "transients": stats.transients, "cached": stats.cached,
               "sim_seconds": stats.sim_seconds, "load_seconds": stats.load_seconds,
               "overhead": stats.overhead, "by_cell": stats.by_name,
               "cells": [cell.cell for cell in written], "failures": failures,
               "left_out": [{"cell": cell, "arc": arc.name,
                             "worst_centre": arc.worst_centre_error, "passes": arc.passes}
                            for cell, arc in left_out],
               "arcs": rows}
    (out / "characterisation.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(report)
    print(f"wrote {lib_path} with {len(written)} cells")

    lines, status = listing(failures, left_out, written, pending_rows(args.pending), corner)
    for line in lines:
        print(f"{line} ({args.pending})", file=sys.stderr)
    return status


def listing(failures, left_out, written, listed, corner):
    """Cells and arcs left out, each of which must stand on the pending list.

    An arc row that outlives its miss is an error too, because the list must name only
    what is still open.
    """
    lines, status = [], 0
    for cell, reason in failures.items():
        key = pending_key(cell, corner)
        status |= key not in listed
        lines.append(f"left out {cell}: {reason}; {'listed' if key in listed else 'NOT listed'} "
                     f"as {key}")
    for cell, arc in left_out:
        key = arc_key(cell, corner, arc)
        status |= key not in listed
        lines.append(f"left out {cell} {arc.name}: worst centre {arc.worst_centre_error:.2f} "
                     f"times half the bound after {arc.passes} passes; "
                     f"{'listed' if key in listed else 'NOT listed'} as {key}")
    for cell_sweep in written:
        for arc in cell_sweep.arcs:
            key = arc_key(cell_sweep.cell, corner, arc)
            if not arc.missed() and key in listed:
                status = 1
                lines.append(f"{key} is written now, so its pending row must go")
    return lines, status


def pending_key(cell, corner):
    return f"jiload:liberty:{cell}/{SIGNOFF_CORNER[corner.name]}/present"


def arc_key(cell, corner, arc_sweep):
    arc = arc_sweep.arc
    key = f"flow:arc:{cell}/{SIGNOFF_CORNER[corner.name]}/{arc.related_pin}->{arc.output}"
    return f"{key}/{arc.sense}" if arc_sweep.split else key
