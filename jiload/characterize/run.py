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
from jiload.characterize import capacitance, constraint, refine, step_check, timing
from jiload.characterize import deck as deck_module
from jiload.characterize.function import arcs as find_arcs, by_sense, edge_arcs, three_state_arcs
from jiload.corners import CORNERS, corner as find_corner
from jiload.extract.cells import lef_sizes
from jiload.liberty import reader, writer
from jiload.pending import pending_rows
from jiload.spice import models, pool
from jiload.wires import wireload as wireload_table

SIGNOFF_CORNER = {"tt_025C_1v80": "tt", "ss_n40C_1v60": "ss", "ff_n40C_1v95": "ff"}


# timing type          kit table whose index a grid starts from
GRID_TABLES = {
    "combinational":       "cell_rise",
    "three_state_enable":  "cell_rise",
    "three_state_disable": "cell_rise",
    "rising_edge":         "cell_rise",
    "setup_rising":        "rise_constraint",
    "hold_rising":         "rise_constraint",
    "min_pulse_width":     "rise_constraint",
}
CONSTRAINTS = ("setup_rising", "hold_rising", "min_pulse_width")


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
    for pin in pins:
        for group in reader.timing_tables(library, cell, pin["name"]):
            kind = group["timing_type"]
            if kind not in GRID_TABLES or GRID_TABLES[kind] not in group["tables"]:
                continue
            table = group["tables"][GRID_TABLES[kind]]
            scales = (time_scale, time_scale) if kind in CONSTRAINTS else (time_scale, load_scale)
            axes = [[float(value) * scale for value in axis]
                    for axis, scale in zip(table.axes, scales)]
            grids[(group["related_pin"], pin["name"], kind)] = tuple(axes)
    return {
        "cell": cell,
        "area": round(width * height, 6),
        "inputs": inputs,
        "outputs": [{key: pin[key] for key in ("name", "function", "three_state") if key in pin}
                    for pin in outputs],
        "ff": reader.cell_ff(library, cell),
        "pg_pins": reader.cell_pg_pins(library, cell),
        "grids": grids,
    }


def output_arcs(spec, output):
    """The timing arcs of one output: clock to output for a flip-flop's, the function's
    arcs otherwise, and a three-state output's enable and disable arcs besides."""
    flop = spec["ff"]
    if flop is not None and output["function"] in (flop["state"], flop["state_inverted"]):
        if output["function"] != flop["state"]:
            raise SpecError(f"{spec['cell']} {output['name']} follows {output['function']}; "
                            "only an output of the stored state is built")
        return edge_arcs(output["name"], flop["next_state"], flop["clocked_on"], spec["inputs"])
    three_state = output.get("three_state")
    found = find_arcs(output["name"], output["function"], spec["inputs"], three_state)
    if three_state is not None:
        found += three_state_arcs(output["name"], output["function"], three_state,
                                  spec["inputs"])
    return found


def sweeps_for(spec, netlist, model_include, corner):
    three_state = [pin["name"] for pin in spec["outputs"] if "three_state" in pin]
    flop = spec["ff"]
    stored = [pin["name"] for pin in spec["outputs"]
              if flop is not None and pin["function"] == flop["state"]]
    held = three_state + stored
    text = deck_module.render(spec["cell"], netlist, model_include, corner, spec["inputs"],
                              [pin["name"] for pin in spec["outputs"]], held)
    arc_sweeps = []
    shared = {}
    for output in spec["outputs"]:
        for whole in output_arcs(spec, output):
            grid = spec["grids"].get((whole.related_pin, whole.output, whole.timing_type))
            if grid is None:
                raise SpecError(f"{spec['cell']} {whole.related_pin}->{whole.output} "
                                f"{whole.timing_type} has no kit grid to start from")
            # The kit gives fa_1's SUM a load index 0.1 to 0.6% below COUT's. Every arc of an
            # input starts from its first output's grid, so that one transient serves both.
            grid = shared.setdefault((whole.related_pin, whole.timing_type), grid)
            # OpenSTA reads one table pair for both input edges of a non_unate group, so
            # each sense gets a group of its own with its own slowest state
            parts = by_sense(whole)
            for arc in parts:
                arc_sweeps.append(timing.ArcSweep(spec["cell"], arc, list(grid[0]), list(grid[1]),
                                                  split=len(parts) > 1))
    outputs = [pin["name"] for pin in spec["outputs"]]
    cell_sweep = timing.CellSweep(spec["cell"], text, spec["inputs"], outputs, corner.vdd,
                                  arc_sweeps, three_state, held)
    if three_state:
        cell_sweep.three_state_functions = {pin["name"]: pin["three_state"]
                                            for pin in spec["outputs"] if "three_state" in pin}
        cell_sweep.output_deck = deck_module.render(spec["cell"], netlist, model_include, corner,
                                                    spec["inputs"] + three_state, [])
    if spec["ff"] is not None:
        cell_sweep.flop, cell_sweep.constraint_grids = flop_for(spec, cell_sweep)
    return cell_sweep


def flop_for(spec, cell_sweep):
    """The constraint runs of a flip-flop, on the kit's constraint grids."""
    edge, = [arc for arc in cell_sweep.arcs if arc.arc.timing_type == "rising_edge"]
    clock, output = edge.arc.related_pin, edge.arc.output
    data = [pin for pin in spec["inputs"] if pin != clock]
    if len(data) != 1:
        raise SpecError(f"{spec['cell']} has inputs {', '.join(data)} beside its clock; "
                        "one data input is built")
    grids = {}
    for kind, timing_type in constraint.TIMING_TYPES.items():
        pin = clock if kind == "pulse" else data[0]
        grid = spec["grids"].get((clock, pin, timing_type))
        if grid is None:
            raise SpecError(f"{spec['cell']} {timing_type} of {pin} has no kit grid to start from")
        grids[kind] = (list(grid[0]), list(grid[1]) if len(grid) > 1 else None)
    # the least load of the clock-to-output grid, where the push-out is judged most tightly
    flop = constraint.Flop(spec["cell"], cell_sweep.deck, clock, data[0], output,
                           cell_sweep.inputs, cell_sweep.outputs, cell_sweep.vdd,
                           edge.kit_load[0], [pin for pin in cell_sweep.held if pin == output])
    return flop, grids


# ---------------------------------------------------------------------------
# Liberty cells
# ---------------------------------------------------------------------------

def _capacitances(figures):
    return {key: figures[key] * 1e12
            for key in ("capacitance", "rise_capacitance", "fall_capacitance")}


def liberty_cell(spec, cell_sweep, pin_caps, written):
    """The cell as the writer takes it, with the timing groups of the written arcs only."""
    pins = []
    flop = cell_sweep.flop
    constraints = {}
    if flop is not None:
        for kind, group in constraint.tables(flop, cell_sweep.constraint_grids):
            pin = flop.clock if kind == "pulse" else flop.data
            constraints.setdefault(pin, []).append(group)
    for name in spec["inputs"]:
        slews = [arc.index_slew[-1] for arc in cell_sweep.arcs if arc.arc.related_pin == name]
        if not slews:
            slews = [max(cell_sweep.constraint_grids[kind][1]) for kind in ("setup", "hold")]
        pin = {"name": name, "direction": "input", **_capacitances(pin_caps[name]),
               "max_transition": max(slews) * 1e9}
        if flop is not None:
            pin["clock"] = name == flop.clock
        if name in constraints:
            pin["timing"] = constraints[name]
        pins.append(pin)
    for output in spec["outputs"]:
        own = [arc for arc in cell_sweep.arcs if arc.arc.output == output["name"]]
        arcs = [arc for arc in own if arc in written]
        groups = []
        for arc in arcs:
            tables = timing.tables(arc)
            group = {"related_pin": arc.arc.related_pin, "timing_sense": arc.arc.sense,
                     "timing_type": arc.arc.timing_type,
                     "index_1": [value * 1e9 for value in arc.index_slew],
                     "index_2": [value * 1e12 for value in arc.index_load]}
            for name, rows in tables.items():
                group[name] = [[value * 1e9 for value in row] for row in rows]
            if arc.arc.timing_type == "three_state_disable":
                group["rise_transition"] = group["fall_transition"] = 0
            groups.append(group)
        pin = {"name": output["name"], "direction": "output", "function": output["function"],
               "max_capacitance": min(arc.index_load[-1] for arc in arcs or own) * 1e12,
               "timing": groups}
        if "three_state" in output:
            pin["three_state"] = output["three_state"]
            pin.update(_capacitances(pin_caps[output["name"]]))
        pins.append(pin)
    cell = {"name": spec["cell"], "area": spec["area"], "pg_pins": spec["pg_pins"], "pins": pins}
    if spec["ff"] is not None:
        cell["ff"] = dict(spec["ff"])
    return cell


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


def constraint_rows(cell_sweep, library, settings):
    """Each constraint entry beside the kit's entry at the same index values."""
    flop = cell_sweep.flop
    if flop is None:
        return []
    scale = settings["time_unit"]
    kit_groups = {}
    for pin in (flop.clock, flop.data):
        for group in reader.timing_tables(library, cell_sweep.cell, pin):
            kit_groups[(pin, group["timing_type"])] = group["tables"]
    rows = []
    for check, found in sorted(flop.values.items(), key=lambda item: _check_order(item[0])):
        pin = flop.clock if check.kind == "pulse" else flop.data
        table = kit_groups.get((pin, constraint.TIMING_TYPES[check.kind]), {}).get(check.table)
        kit_value = None
        if table is not None:
            slews = [check.clock_slew] if check.data_slew is None else [check.clock_slew,
                                                                         check.data_slew]
            kit_value = table.lookup(*[slew / scale for slew in slews]) * scale
        rows.append({"cell": kit.short_name(cell_sweep.cell), "check": check,
                     "value": found["value"], "kit": kit_value,
                     "reference": found["reference"], "runs": flop.runs[check],
                     "step": flop.steps.get(check)})
    return rows


def _check_order(check):
    kinds = list(constraint.TIMING_TYPES)
    return (kinds.index(check.kind), check.edge != "rise", check.clock_slew,
            check.data_slew or 0.0)


def markdown(corner, rows, caps, stats, failures, left_out, wall, jobs, passes, steps,
             constraints=(), left_groups=()):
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
              "tables (slowest side state). For a disable arc tpHL is the release of a high "
              "output and tpLH that of a low one.", "",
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
    if constraints:
        lines += ["", "Table 5 gives the flip-flop's constraints, each the offset at which clock "
                  "to output is pushed out by 10% over a run with the data far from the edge "
                  "(the reference), found by bisection to 0.5 ps. A pulse width is of the clock "
                  "high (rise) or low (fall). The kit's figure at the same index values is "
                  "given beside, for comparison only, since the kit's definitions are not "
                  "stated. The fastest entry of each table is run again at a tenth of the "
                  "time step, and its step share is the change of the reference delay over "
                  "the limit of 0.1% or 0.1 ps (the found value must still pass).", "",
                  "| cell | table | clock slew (ps) | data slew (ps) | value (ps) | kit (ps) "
                  "| reference (ps) | runs | step share |", "|---|---|---|---|---|---|---|---|---|"]
        for row in constraints:
            check = row["check"]
            name = constraint.TIMING_TYPES[check.kind] + " " + check.table
            data = "" if check.data_slew is None else f"{check.data_slew * 1e12:.0f}"
            kit_text = "" if row["kit"] is None else f"{row['kit'] * 1e12:.1f}"
            lines.append(f"| {row['cell']} | {name} | {check.clock_slew * 1e12:.0f} | {data} | "
                         f"{row['value'] * 1e12:.1f} | {kit_text} | "
                         f"{row['reference'] * 1e12:.1f} | {row['runs']} | "
                         f"{'' if row['step'] is None else format(row['step'], '.2f')} |")
    if left_out:
        lines += ["", "Arcs left out of the library:", ""]
        lines += [f"- {kit.short_name(cell)} {arc.name}: worst centre {arc.worst_centre_error:.2f} "
                  f"times half the bound after {arc.passes} passes" for cell, arc in left_out]
    if left_groups:
        lines += ["", "Constraint groups left out of the library:", ""]
        lines += [f"- {kit.short_name(cell)} {timing_type}: {'; '.join(reasons[:3])}"
                  for cell, timing_type, reasons in left_groups]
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
            for input_edge in first.arc.input_edges]
    for arc in cell_sweep.arcs:
        for state in arc.arc.states:
            for input_edge in arc.arc.input_edges:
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
            # a disable point times the driver's release and has no slew
            figures = ("delay",) if point.measure == "release" else None
            comparison = step_check.compare(normal.result, fine.result, figures)
        except step_check.StepCheckError as error:
            rows.append((name, None, f"{name}: {error}"))
            continue
        rows.append((name, comparison, step_check.verdict(point, comparison, name)))
    found[cell_sweep.cell] = rows


def capacitance_job(cell_sweep, found):
    points = capacitance.points(cell_sweep, cell_sweep.arcs[0].index_load[0])
    outcomes = yield cell_sweep.cell, cell_sweep.deck, points
    found[cell_sweep.cell] = {point.tag: outcome for point, outcome in zip(points, outcomes)}
    if cell_sweep.output_deck is None:
        return
    specs = {pin: capacitance.disabling_states(cell_sweep.inputs, three_state)
             for pin, three_state in cell_sweep.three_state_functions.items()}
    points = [point for pin, states in specs.items()
              for point in capacitance.output_points(cell_sweep, cell_sweep.output_deck, pin,
                                                     states)]
    outcomes = yield cell_sweep.cell, cell_sweep.output_deck, points
    found[cell_sweep.cell].update({point.tag: outcome for point, outcome in zip(points, outcomes)})


def constraint_jobs(cell_sweep):
    if cell_sweep.flop is None:
        return []
    found = constraint.checks(cell_sweep.constraint_grids)
    checked = constraint.step_checked(found)
    return [constraint.check_job(cell_sweep.flop, check, check in checked) for check in found]


def characterise(sweeps, workers, cache_dir, passes, label, stream=sys.stderr):
    """Every arc's refinement, pin capacitance and constraint, in one pool with no barrier."""
    started = time.perf_counter()
    cap_outcomes, steps = {}, {}
    runner = timing.Runner(workers, cache_dir=cache_dir, label=label, stream=stream)
    timing.refine_all(sweeps, runner, passes=passes,
                      extra=[capacitance_job(cell, cap_outcomes) for cell in sweeps]
                      + [step_job(cell, steps) for cell in sweeps]
                      + [job for cell in sweeps for job in constraint_jobs(cell)])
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

    caps, left_out, left_groups = {}, [], []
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
                                                  cell_sweep.inputs + cell_sweep.three_state,
                                                  corner.vdd)
        if errors:
            failures[cell_sweep.cell] = "; ".join(errors[:3])
            continue
        if cell_sweep.flop is not None:
            left_groups += [(cell_sweep.cell, timing_type, reasons) for timing_type, reasons
                            in sorted(constraint.failed_groups(cell_sweep.flop).items())]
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
    constraints = [row for cell in written for row in constraint_rows(cell, library, settings)]
    report = markdown(corner, rows, caps, stats, failures, left_out, wall, jobs, args.passes,
                      steps, constraints, left_groups)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(report)
    summary = {"corner": corner.name, "wall_seconds": wall, "workers": jobs,
               "passes": args.passes, "transients": stats.transients, "cached": stats.cached,
               "sim_seconds": stats.sim_seconds, "load_seconds": stats.load_seconds,
               "overhead": stats.overhead, "by_cell": stats.by_name,
               "cells": [cell.cell for cell in written], "failures": failures,
               "left_out_constraints": [{"cell": cell, "timing_type": timing_type,
                                         "reasons": reasons}
                                        for cell, timing_type, reasons in left_groups],
               "left_out": [{"cell": cell, "arc": arc.name,
                             "worst_centre": arc.worst_centre_error, "passes": arc.passes}
                            for cell, arc in left_out],
               "arcs": rows,
               "constraints": [{"cell": row["cell"], "timing_type":
                                constraint.TIMING_TYPES[row["check"].kind],
                                "table": row["check"].table,
                                "clock_slew": row["check"].clock_slew,
                                "data_slew": row["check"].data_slew, "value": row["value"],
                                "kit": row["kit"], "reference": row["reference"],
                                "runs": row["runs"], "step_share": row["step"]}
                               for row in constraints]}
    (out / "characterisation.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(report)
    print(f"wrote {lib_path} with {len(written)} cells")

    lines, status = listing(failures, left_out, written, pending_rows(args.pending), corner,
                            left_groups)
    for line in lines:
        print(f"{line} ({args.pending})", file=sys.stderr)
    return status


def listing(failures, left_out, written, listed, corner, left_groups=()):
    """Cells, arcs and constraint groups left out, each of which must stand on the
    pending list.

    A row that outlives its miss is an error too, because the list must name only what
    is still open.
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
    for cell, timing_type, reasons in left_groups:
        key = constraint_key(cell, corner, timing_type)
        status |= key not in listed
        lines.append(f"left out {cell} {timing_type}: {'; '.join(reasons[:3])}; "
                     f"{'listed' if key in listed else 'NOT listed'} as {key}")
    missing = {(cell, timing_type) for cell, timing_type, _ in left_groups}
    for cell_sweep in written:
        for arc in cell_sweep.arcs:
            key = arc_key(cell_sweep.cell, corner, arc)
            if not arc.missed() and key in listed:
                status = 1
                lines.append(f"{key} is written now, so its pending row must go")
        if cell_sweep.flop is None:
            continue
        for timing_type in constraint.TIMING_TYPES.values():
            key = constraint_key(cell_sweep.cell, corner, timing_type)
            if (cell_sweep.cell, timing_type) not in missing and key in listed:
                status = 1
                lines.append(f"{key} is written now, so its pending row must go")
    return lines, status


def constraint_key(cell, corner, timing_type):
    return f"flow:constraint:{cell}/{SIGNOFF_CORNER[corner.name]}/{timing_type}"


def pending_key(cell, corner):
    return f"jiload:liberty:{cell}/{SIGNOFF_CORNER[corner.name]}/present"


def arc_key(cell, corner, arc_sweep):
    arc = arc_sweep.arc
    key = f"flow:arc:{cell}/{SIGNOFF_CORNER[corner.name]}/{arc.related_pin}->{arc.output}"
    if arc.timing_type in timing.THREE_STATE:
        return f"{key}/{timing.THREE_STATE[arc.timing_type]}"
    return f"{key}/{arc.sense}" if arc_sweep.split else key
