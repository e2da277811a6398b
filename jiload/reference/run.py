# ---------------------------------------------------------------------------
# run.py  The jiload reference command
# ---------------------------------------------------------------------------

import json
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

from jiload import kit
from jiload.characterize import deck as deck_module
from jiload.corners import corner as find_corner
from jiload.liberty import reader
from jiload.pending import pending_rows
from jiload.reference import chain as chain_module
from jiload.reference import check as check_module
from jiload.reference import estimate as estimate_module
from jiload.reference import net as net_module
from jiload.reference import opensta
from jiload.spice import pool
from jiload.wires import wireload as wireload_module

DEFAULT_LIBERTY  = "build/lib/jiload__{corner}.lib"
DEFAULT_STATES   = "build/lib/states.json"
DEFAULT_WIRELOAD = "build/wireload/wireload.json"
DEFAULT_OUT      = "build/reference"
PENDING          = "signoff/pending"

# the specification's stage limit: the larger of a share and a floor
STAGE_SHARE = 0.05
STAGE_FLOOR = 2e-12

# cell       group          fanout
FIXED_SET = (
    ("a21oi_1", "jiload_met1", 4),
    ("mux2_1",  "jiload_met1", 4),
    ("fa_1",    "jiload_met1", 4),
    ("ebufn_2", "jiload_met1", 4),
    ("buf_8",   "jiload_met1", 4),
    ("dfxtp_1", "jiload_met1", 4),
)

# nets checked against a directly simulated chain; "last" is the table's last fanout
CHECK_NETS = (
    ("a21oi_1", "jiload_met1", 4),
    ("buf_8",   "jiload_li1",  "last"),
)

# cost of the reference, on two workers, every studied cell on the dearest layer
BENCH_GROUP   = "jiload_li1"
BENCH_FANOUTS = (3, 7, 13)
BENCH_WORKERS = 2

SOURCES = ("reference", "project", "kit", "opensta")
TITLES = {"reference": "reference (ngspice chain)", "project": "Jiload, project Liberty",
          "kit": "Jiload, kit Liberty", "opensta": "OpenSTA report_dcalc"}

# figure                 place     edge or mean
FIGURES = (
    ("tpHL to pin",       "driver", "fall"),
    ("tpLH to pin",       "driver", "rise"),
    ("mean to pin",       "driver", "mean"),
    ("tpHL to sink",      "sink",   "fall"),
    ("tpLH to sink",      "sink",   "rise"),
    ("mean to sink",      "sink",   "mean"),
    ("sink slew, fall",   "slew",   "fall"),
    ("sink slew, rise",   "slew",   "rise"),
)


class ReferenceError(RuntimeError):
    pass


@dataclass
class NetRun:
    net:        object
    primary:    str = None           # label of the Liberty whose fixed point drives the net
    estimates:  dict = field(default_factory=dict)
    chains:     list = field(default_factory=list)
    steps:      dict = field(default_factory=dict)     # chain name: time-step record
    directs:    list = field(default_factory=list)
    opensta:    dict = None
    errors:     list = field(default_factory=list)
    notes:      list = field(default_factory=list)
    sizing:     object = None        # Jiload's stage at a length other than the table's

    @property
    def failed(self):
        return bool(self.failures())

    def failures(self):
        found = list(self.errors)
        found += [chain.error for chain in self.chains if chain.error]
        found += [record["error"] for record in self.steps.values() if "error" in record]
        return found


# ---------------------------------------------------------------------------
# Figures and limits
# ---------------------------------------------------------------------------

def stage_limit(reference):
    return max(STAGE_FLOOR, STAGE_SHARE * abs(reference))


def with_means(by_edge):
    """The eight figures from driver delay, sink delay and sink slew by output edge."""
    values = {}
    for name, place, edge in FIGURES:
        key = {"driver": "driver_delay", "sink": "sink_delay", "slew": "sink_slew"}[place]
        if edge == "mean":
            values[name] = 0.5 * (by_edge["rise"][key] + by_edge["fall"][key])
        else:
            values[name] = by_edge[edge][key]
    return values


def reference_by_edge(run):
    """The settled run of each chain, as delay to pin and sink and sink slew by edge."""
    found = {}
    for chain in run.chains:
        if not chain.settled:
            raise ReferenceError(f"{chain.name} has no settled run")
        for edge in chain.edges:
            figures = chain.runs[-1].figures[edge]
            found[edge] = {"driver_delay": figures["driver"]["delay"],
                           "sink_delay": figures["sink"]["delay"],
                           "sink_slew": figures["sink"]["slew"]}
    return found


def judged(reference, estimate):
    """Each estimate figure's error against the reference and whether it holds."""
    rows = {}
    for name in reference:
        error = estimate[name] - reference[name]
        limit = stage_limit(reference[name])
        rows[name] = {"value": estimate[name], "error": error, "share": error / reference[name],
                      "limit": limit, "holds": abs(error) <= limit}
    return rows


def worst(rows):
    """Name of the row whose error is the largest share of its limit, the first of equals."""
    if not rows:
        raise ReferenceError("no judged figure to pick a worst from")
    names = list(rows)
    best = names[0]
    for name in names[1:]:
        if abs(rows[name]["error"]) / rows[name]["limit"] > \
                abs(rows[best]["error"]) / rows[best]["limit"]:
            best = name
    return best


def net_tables(run):
    """Figures of every source, and each estimate's judgement against the reference."""
    values = {"reference": with_means(reference_by_edge(run))}
    for label, estimate in run.estimates.items():
        values[label] = with_means({edge: estimate.figures(edge) for edge in ("rise", "fall")})
    if run.opensta is not None:
        values["opensta"] = with_means(run.opensta)
    judgements = {label: judged(values["reference"], figures)
                  for label, figures in values.items() if label != "reference"}
    return values, judgements


def changes(chain):
    """Change of sink delay and slew from the ramp run to the settled run, by edge."""
    first, last = chain.runs[0], chain.runs[-1]
    return {edge: {"delay": last.figures[edge]["sink"]["delay"] - first.figures[edge]["sink"]["delay"],
                   "slew": last.figures[edge]["sink"]["slew"] - first.figures[edge]["sink"]["slew"]}
            for edge in chain.edges}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@dataclass
class Inputs:
    corner:    object
    liberty:   Path
    project:   object
    kit_path:  Path
    kit_lib:   object
    states:    dict
    wireload:  dict
    extracted: Path
    models:    Path


def read_inputs(args):
    try:
        corner = find_corner(args.corner)
    except KeyError as error:
        raise ReferenceError(error.args[0]) from None
    liberty = Path(args.liberty.format(corner=corner.name))
    if not liberty.is_file():
        raise ReferenceError(f"{liberty} is missing (run jiload lib)")
    models = Path(args.models) / f"{corner.name}.spice"
    if not models.is_file():
        raise ReferenceError(f"{models} is missing (run jiload models)")
    kit_path = kit.kit_liberty(corner, args.kit)
    if not kit_path.is_file():
        raise ReferenceError(f"the kit's Liberty {kit_path} is missing")
    try:
        wireload = wireload_module.load(args.wireload)
    except wireload_module.WireloadError as error:
        raise ReferenceError(str(error)) from None
    return Inputs(corner, liberty, reader.library_view(liberty), kit_path,
                  reader.library_view(kit_path), net_module.read_states(args.states), wireload,
                  Path(args.extracted), models)


def netlist_of(inputs, cell):
    path = inputs.extracted / f"{kit.full_name(cell)}.spice"
    if not path.is_file():
        raise ReferenceError(f"{path} is missing (run jiload cells)")
    return path


def last_fanout(wireload):
    return max(int(entry["fanout"]) for entry in wireload["table"])


def prepare(inputs, cell, group, fanout, length=None):
    """The nets of a cell's principal arc, one for each sense it is run in, each with its
    fixed-point estimate on the project's Liberty and the kit's.

    A net whose estimate fails carries the error and is not simulated.
    """
    if fanout == "last":
        fanout = last_fanout(inputs.wireload)
    calculators = estimate_module.calculators(inputs.project, inputs.kit_lib, group, cell)
    primary_label = "project" if "project" in calculators else "kit"
    library = inputs.project if primary_label == "project" else inputs.kit_lib
    runs = []
    for sense in net_module.principal_senses(inputs.states, cell):
        net = net_module.build(cell, group, fanout, library, inputs.states, inputs.wireload,
                               length, vdd=inputs.corner.vdd, sense=sense)
        run = NetRun(net, primary=primary_label)
        runs.append(run)
        if primary_label == "kit":
            run.notes.append(f"{cell} is not in the project's Liberty, so it is estimated on "
                             "the kit's Liberty only")
        if net.length != net.table_length:
            run.notes.append(f"the wire is {net.length:g} um where the table gives "
                             f"{net.table_length:.2f} um; every estimate is at the table's "
                             "length, as a wire-load estimate is, so its error holds the error "
                             "of the length too, and the runs are sized from Jiload's stage at "
                             f"{net.length:g} um")
        try:
            primary = estimate_module.fixed_point(calculators[primary_label], net)
            run.estimates[primary_label] = primary
            for label, calculator in calculators.items():
                if label != primary_label:
                    run.estimates[label] = estimate_module.at_slews(calculator, net,
                                                                    primary.input_slew)
            if net.length != net.table_length:
                longer = estimate_module.at_length(calculators[primary_label], fanout,
                                                   net.length)
                run.sizing = estimate_module.at_slews(longer, net, primary.input_slew)
        except estimate_module.EstimateError as error:
            run.errors.append(str(error))
    return runs


def guide_of(run):
    """The fixed point's slews, and the delays and slews that size the runs."""
    estimate = run.estimates[run.primary]
    sizing = run.sizing or estimate
    figures = {edge: sizing.figures(edge) for edge in ("rise", "fall")}
    return chain_module.Guide(estimate.input_slew,
                              {edge: figures[edge]["sink_delay"] for edge in figures},
                              {edge: figures[edge]["sink_slew"] for edge in figures})


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def net_job(run, deck, guide, direct_deck=None, step_check=False):
    """One chain's runs, then its time-step check and its seven-stage chain where asked."""
    def job(chain, direct):
        yield from chain_module.chain_job(chain, deck, guide)
        if chain.error:
            return
        if step_check:
            record = run.steps.setdefault(chain.name, {})
            yield from check_module.step_job(chain, deck, record)
        if direct is not None:
            yield from check_module.direct_job(direct, direct_deck, guide)

    jobs = []
    for edges in run.net.chains():
        chain = chain_module.Chain(run.net, edges)
        run.chains.append(chain)
        direct = None
        if direct_deck is not None:
            direct = check_module.Direct(chain)
            run.directs.append(direct)
        jobs.append(job(chain, direct))
    return jobs


def simulate(runs, inputs, workers, cache_dir, checked=(), step_check=False, stream=sys.stderr):
    """Every chain of every net through the worker pool, one chain a job."""
    executor = pool.Executor(workers, cache_dir)
    progress = pool.Progress("reference", 0, "chains", stream) if stream else None
    scheduler = pool.Scheduler(executor, progress=progress)
    started = time.perf_counter()
    count = 0
    for run in runs:
        if run.errors:
            continue
        try:
            netlist = netlist_of(inputs, run.net.cell)
            # the first sink drives a second stage like the first, as the next stage of a chain
            deck = net_module.render(run.net, netlist, inputs.models, inputs.corner, stages=2)
            direct_deck = None
            if run.net.name in checked:
                direct_deck = net_module.render(run.net, netlist, inputs.models, inputs.corner,
                                                stages=check_module.STAGES)
            jobs = net_job(run, deck, guide_of(run), direct_deck, step_check)
        except (net_module.NetError, ReferenceError, deck_module.DeckError) as error:
            run.errors.append(f"{run.net.name}: {error}")
            continue
        for job in jobs:
            scheduler.add(job)
            count += 1
    if progress:
        progress.total = count
    scheduler.run()
    executor.stats.wall_seconds = time.perf_counter() - started
    return executor.stats


def opensta_figures(runs, inputs, out):
    """OpenSTA's figures of every net, one process a net, on the Liberty each net is
    estimated on, so that a failure stays with its net."""
    settings = reader.library_settings(inputs.project)
    sources = {"project": ([inputs.liberty], settings),
               "kit": ([inputs.kit_path, inputs.liberty], reader.library_settings(inputs.kit_lib))}
    for run in runs:
        if run.errors:
            continue
        liberties, cell_settings = sources[run.primary]
        slews = {run.net.name: run.estimates[run.primary].input_slew}
        try:
            found = opensta.run(liberties, settings["name"], [run.net], slews,
                                Path(out) / "opensta" / run.net.name, cell_settings)
        except opensta.OpenstaError as error:
            run.errors.append(f"{run.net.name}: OpenSTA: {error}")
            continue
        run.opensta = found[run.net.name]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def ps(value, digits=2):
    return f"{value * 1e12:.{digits}f}"


def run_name(command):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git description"
    return f"`{command}` on {date.today().isoformat()}, tree {commit}"


def chain_state_text(net, edges):
    states = {net.edge(edge).state for edge in edges}
    return "; ".join(net_module.state_text(state) for state in sorted(states))


def net_heading(run):
    net = run.net
    length = f"{net.length:.2f} um"
    if net.length != net.table_length:
        length += f", the table gives {net.table_length:.2f} um"
    return (f"{net.cell} {net.related_pin} to {net.pin} ({net.sense}), {net.group}, "
            f"fanout {net.fanout}, {length}")


def chain_lines(run):
    lines = ["The chains are given in the next table, with the change of the delay to the sink "
             "and of the sink slew from the ramp run to the settled run.", "",
             "| chain | side state | runs | change of delay | change of sink slew |",
             "|---|---|---|---|---|"]
    for chain in run.chains:
        if not chain.settled:
            lines.append(f"| {'+'.join(chain.edges)} | {chain_state_text(run.net, chain.edges)} | "
                         f"failed | | |")
            continue
        moved = changes(chain)
        delay = ", ".join(f"{edge} {ps(moved[edge]['delay'], 3)} ps" for edge in chain.edges)
        slew = ", ".join(f"{edge} {ps(moved[edge]['slew'], 3)} ps" for edge in chain.edges)
        lines.append(f"| {'+'.join(chain.edges)} | {chain_state_text(run.net, chain.edges)} | "
                     f"{len(chain.runs)} | {delay} | {slew} |")
    return lines


def figure_lines(run, values, judgements):
    sources = [source for source in SOURCES if source in values]
    lines = ["Each estimate is judged against the reference by the stage limit, 5% or 2 ps, "
             "whichever is larger. A figure past it is marked **past**.", "",
             "| figure (ps) | " + " | ".join(TITLES[source] for source in sources) + " |",
             "|---|" + "---|" * len(sources)]
    for name, _, _ in FIGURES:
        cells = [ps(values["reference"][name])]
        for source in sources[1:]:
            row = judgements[source][name]
            mark = "" if row["holds"] else " **past**"
            cells.append(f"{ps(row['value'])} ({row['share']:+.2%}){mark}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def markdown(runs, stats, name, worker_count):
    lines = ["# Reference bench", "",
             f"Run: {name}, {worker_count} workers, {stats.transients} transients, "
             f"{stats.cached} runs from the cache, {stats.sim_seconds:.1f} worker-s of "
             f"simulation, {stats.wall_seconds:.1f} s wall.", "",
             "Each net is measured in ngspice as one stage of an infinite chain of its cell. "
             "The driver's input is the previous run's first sink waveform, shifted left by "
             "that run's delay and clipped to the rails, until two successive runs agree within "
             "0.05 ps or 0.05%. The first run is a straight ramp at the fixed-point input slew "
             "of Jiload's estimate, at which every estimate below is computed.", ""]

    summary = ["## 1 Summary", "",
               "The nets are given in the next table with the worst figure of each estimate, "
               "as its error against the reference.", "",
               "| net | runs | reference tpHL / tpLH / mean to sink (ps) | "
               + " | ".join(f"worst, {TITLES[source]}" for source in SOURCES[1:]) + " |",
               "|---|---|---|" + "---|" * (len(SOURCES) - 1)]
    details = []
    for number, run in enumerate(runs, 2):
        details += [f"## {number} {net_heading(run)}", ""]
        estimate = run.estimates.get(run.primary)
        if estimate is not None:
            slews = ", ".join(f"{edge} {ps(value)} ps" for edge, value in
                              sorted(estimate.input_slew.items()))
            details += [f"Fixed-point input slew ({TITLES[run.primary]}, {estimate.steps} "
                        f"steps): {slews}.", ""]
        details += [f"{note[0].upper()}{note[1:]}." for note in run.notes]
        if run.notes:
            details.append("")
        if run.failed:
            summary.append(f"| {run.net.name} | failed | | | | |")
            details += ["The net failed:", ""] + [f"- {text}" for text in run.failures()] + [""]
            continue
        values, judgements = net_tables(run)
        details += chain_lines(run) + [""] + figure_lines(run, values, judgements) + [""]
        cells = []
        for source in SOURCES[1:]:
            if source not in judgements:
                cells.append("not run")
                continue
            name = worst(judgements[source])
            row = judgements[source][name]
            mark = "" if row["holds"] else " **past**"
            cells.append(f"{name} {ps(row['error'])} ps ({row['share']:+.2%}){mark}")
        reference = values["reference"]
        summary.append(f"| {run.net.name} | {'/'.join(str(len(chain.runs)) for chain in run.chains)}"
                       f" | {ps(reference['tpHL to sink'])} / {ps(reference['tpLH to sink'])} / "
                       f"{ps(reference['mean to sink'])} | " + " | ".join(cells) + " |")

    checks = check_lines(runs)
    return "\n".join(lines + summary + [""] + details + checks) + "\n"


def check_lines(runs):
    number = len(runs) + 2
    lines = []
    directs = [direct for run in runs for direct in run.directs]
    if directs:
        lines += [f"## {number} Check against a chain of {check_module.STAGES} stages", "",
                  f"A chain of {check_module.STAGES} identical stages, each stage's first sink "
                  "driving the next, is simulated directly and measured at stage "
                  f"{check_module.MEASURED}. It must agree with the emulated net within 1% or "
                  "0.5 ps, whichever is larger.", "",
                  "| chain | figure | emulated (ps) | direct (ps) | difference (ps) | bound (ps) | "
                  "result |", "|---|---|---|---|---|---|---|"]
        for direct in directs:
            if direct.error:
                lines.append(f"| {direct.name} | | | | | | failed: {direct.error} |")
                continue
            for row in direct.rows:
                lines.append(f"| {direct.name} | {row['figure']} | {ps(row['emulated'], 3)} | "
                             f"{ps(row['direct'], 3)} | {ps(row['difference'], 3)} | "
                             f"{ps(row['bound'], 3)} | {'agrees' if row['passed'] else 'MISS'} |")
        lines.append("")
        number += 1
    records = [(name, record) for run in runs for name, record in run.steps.items()]
    if records:
        lines += [f"## {number} Time step", "",
                  "The settled run of each chain was run again at a tenth of its step. Every "
                  "delay and slew must stay within 0.1% or 0.1 ps of it, whichever is larger.", "",
                  "| chain | step (ps) | worst share of the limit |", "|---|---|---|"]
        for name, record in records:
            if "error" in record:
                lines.append(f"| {name} | | failed: {record['error']} |")
            else:
                lines.append(f"| {name} | {ps(record['step'], 3)} | {record['worst']:.3f} |")
        lines.append("")
    return lines


def json_of(runs, stats):
    nets = []
    for run in runs:
        net = run.net
        entry = {"net": net.name, "cell": net.cell, "arc": f"{net.related_pin}->{net.pin}",
                 "sense": net.sense, "timing_type": net.timing_type, "group": net.group,
                 "fanout": net.fanout, "length_um": net.length,
                 "table_length_um": net.table_length, "primary": run.primary,
                 "states": {edge.output_edge: dict(edge.state) for edge in net.edges},
                 "notes": run.notes, "failures": run.failures()}
        entry["estimates"] = {label: {"input_slew": estimate.input_slew, "steps": estimate.steps,
                                      "figures": {edge: estimate.figures(edge)
                                                  for edge in ("rise", "fall")}}
                              for label, estimate in run.estimates.items()}
        entry["opensta"] = run.opensta
        entry["chains"] = [{"edges": list(chain.edges), "error": chain.error,
                            "transients": chain.transients, "sim_seconds": chain.sim_seconds,
                            "step": chain.step,
                            "runs": [{"number": item.number, "windows": item.windows,
                                      "figures": item.figures} for item in chain.runs]}
                           for chain in run.chains]
        entry["step_checks"] = run.steps
        entry["seven_stage"] = [{"chain": direct.chain.name, "error": direct.error,
                                 "figures": direct.figures, "rows": direct.rows,
                                 "transients": direct.transients,
                                 "sim_seconds": direct.sim_seconds} for direct in run.directs]
        if not run.failed:
            values, judgements = net_tables(run)
            entry["figures"] = values
            entry["judged"] = judgements
        nets.append(entry)
    return {"generator": "jiload reference", "stage_limit": {"share": STAGE_SHARE,
                                                              "floor_s": STAGE_FLOOR},
            "transients": stats.transients, "cached": stats.cached,
            "sim_seconds": stats.sim_seconds, "wall_seconds": stats.wall_seconds, "nets": nets}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("cell", nargs="?", help="studied cell, such as a21oi_1")
    parser.add_argument("group", nargs="?", help="wire_load group, such as jiload_met1")
    parser.add_argument("fanout", nargs="?", type=int)
    parser.add_argument("--length", type=float, help="wire length in um, instead of the table's")
    parser.add_argument("--fixed-set", action="store_true",
                        help="run the fixed set and the seven-stage checks (make reference)")
    parser.add_argument("--bench", action="store_true",
                        help="measure the cost of the reference on two workers (make bench)")
    parser.add_argument("--step-check", action="store_true",
                        help="run each settled run again at a tenth of its step")
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY, help="the project's Liberty")
    parser.add_argument("--states", default=DEFAULT_STATES)
    parser.add_argument("--wireload", default=DEFAULT_WIRELOAD)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--models", default="build/models")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--out", default=DEFAULT_OUT)
    parser.add_argument("--cache", default="build/cache/spice")
    parser.add_argument("--run", default="build/run", help="folder of the workers' run folders")
    parser.add_argument("--pending", default=PENDING)


def plan_of(args):
    """The nets to run, the names of those checked by a direct chain, and whether to
    check the step."""
    modes = sum([bool(args.fixed_set), bool(args.bench), args.cell is not None])
    if modes != 1:
        raise ReferenceError("give a cell, a group and a fanout, or --fixed-set, or --bench")
    if args.cell is not None:
        if args.group is None or args.fanout is None:
            raise ReferenceError("a net needs a cell, a wire_load group and a fanout")
        return [(args.cell, args.group, args.fanout, args.length)], set(), args.step_check
    if args.length is not None:
        raise ReferenceError("--length applies to one net only")
    if args.bench:
        return ([(cell, BENCH_GROUP, fanout, None) for cell in net_module.PRINCIPAL
                 for fanout in BENCH_FANOUTS], set(), False)
    nets = [(cell, group, fanout, None) for cell, group, fanout in FIXED_SET]
    for cell, group, fanout in CHECK_NETS:
        if (cell, group, fanout, None) not in nets:
            nets.append((cell, group, fanout, None))
    return nets, {(cell, group, fanout) for cell, group, fanout in CHECK_NETS}, True


def run(args):
    started = time.perf_counter()
    try:
        nets, checked, step_check = plan_of(args)
        if args.bench:
            command = "jiload reference --bench"
        elif args.fixed_set:
            command = "jiload reference --fixed-set"
        else:
            command = f"jiload reference {args.cell} {args.group} {args.fanout}"
            if args.length is not None:
                command += f" --length {args.length:g}"
        # the tree is named before the run, which may take long enough for it to change
        name = run_name(command)
        inputs = read_inputs(args)
        runs, seen = [], set()
        for cell, group, fanout, length in nets:
            try:
                prepared = prepare(inputs, cell, group, fanout, length)
            except (net_module.NetError, estimate_module.EstimateError) as error:
                raise ReferenceError(str(error)) from None
            for item in prepared:
                if item.net.name not in seen:
                    seen.add(item.net.name)
                    runs.append(item)
        checked_names = set()
        for cell, group, fanout in checked:
            resolved = last_fanout(inputs.wireload) if fanout == "last" else fanout
            checked_names |= {run.net.name for run in runs if (run.net.cell, run.net.group,
                                                               run.net.fanout) == (cell, group, resolved)}
        jobs = BENCH_WORKERS if args.bench else pool.jobs_from_environment()
        cache = None if args.bench else args.cache
        with pool.WorkerPool(jobs, args.run) as workers:
            stats = simulate(runs, inputs, workers, cache, checked_names, step_check)
        opensta_figures(runs, inputs, args.out)
    except (ReferenceError, reader.LibertyError, kit.KitError) as error:
        print(f"jiload reference: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.bench:
        from jiload.reference import bench
        text = bench.markdown(runs, stats, name, BENCH_WORKERS)
        (out / "bench.md").write_text(text)
        print(text)
        return 0 if not any(run.failed for run in runs) else 1

    text = markdown(runs, stats, name, jobs)
    stem = "reference" if args.fixed_set else runs[0].net.stem
    (out / f"{stem}.md").write_text(text)
    (out / f"{stem}.json").write_text(json.dumps(json_of(runs, stats), indent=1) + "\n")
    print(text)

    status = 0
    listed = pending_rows(args.pending)
    for item in runs:
        key = f"flow:reference:{item.net.name}"
        if item.failed:
            listed_text = "listed" if key in listed else "NOT listed"
            print(f"jiload reference: {item.net.name} failed; {listed_text} as {key}")
            for reason in item.failures():
                print(f"  {reason}")
            status |= key not in listed
        elif key in listed:
            print(f"jiload reference: {key} passes now, so its pending row must go")
            status = 1
    for item in runs:
        for direct in item.directs:
            if not direct.passed:
                print(f"jiload reference: MISS {direct.name}: "
                      f"{direct.error or 'the emulated net and the direct chain disagree'}")
                status = 1
    print(f"jiload reference: {len(runs)} nets in {time.perf_counter() - started:.1f} s")
    return status
