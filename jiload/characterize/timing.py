# ---------------------------------------------------------------------------
# timing.py  Delay and slew sweeps with grid refinement
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from jiload.characterize import deck as deck_module
from jiload.characterize import refine, step_check
from jiload.characterize.function import output_direction
from jiload.spice import pool

EDGES = ("rise", "fall")
KINDS = ("delay", "slew")

# transient settings, by input ramp and load
SETTLE_SHARE = 0.02
STOP_BASE = 2e-9
STOP_PER_FARAD = 40e-12 / 1e-15


@dataclass
class ArcSweep:
    cell: str
    arc: object
    index_slew: list
    index_load: list
    values: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    centre_errors: dict = field(default_factory=dict)
    passes: int = 0
    added: dict = field(default_factory=lambda: {"slew": [], "load": []})
    split: bool = False
    kit_slew: list = None
    kit_load: list = None
    _recorded: dict = field(default_factory=dict, repr=False, compare=False)

    def __post_init__(self):
        if self.kit_slew is None:
            self.kit_slew = list(self.index_slew)
        if self.kit_load is None:
            self.kit_load = list(self.index_load)

    @property
    def name(self):
        name = f"{self.arc.related_pin}->{self.arc.output}"
        return f"{name} {self.arc.sense}" if self.split else name

    @property
    def worst_centre_error(self):
        return max(self.centre_errors.values()) if self.centre_errors else float("nan")

    def missed(self):
        """True when a centre is still past the whole bound, twice the half bound."""
        return any(value > 2.0 for value in self.centre_errors.values())

    def candidates(self, output_edge):
        found = []
        for state_index, sense in enumerate(self.arc.senses):
            for input_edge in EDGES:
                if output_direction(input_edge, sense) == output_edge:
                    found.append((state_index, input_edge))
        return found

    def keys_at(self, slew, load):
        return [(state_index, input_edge, slew, load)
                for output_edge in EDGES
                for state_index, input_edge in self.candidates(output_edge)]

    def point_key(self, key):
        """The cell-wide key of a point: input pin, side state, input edge, slew and load."""
        state_index, input_edge, slew, load = key
        return (self.arc.related_pin, self.arc.states[state_index], input_edge, slew, load)

    def winner(self, output_edge, slew, load):
        best = None
        for state_index, input_edge in self.candidates(output_edge):
            figures = self.values[(state_index, input_edge, slew, load)]
            if best is None or figures["delay"] > best[1]["delay"]:
                best = ((state_index, input_edge), figures)
        return best

    def recorded(self, output_edge):
        """The state and input edge that win the delay at most grid points of an edge."""
        key = (output_edge, len(self.index_slew), len(self.index_load), len(self.values))
        if self._recorded.get(output_edge, (None,))[0] != key:
            counts = {}
            for slew in self.index_slew:
                for load in self.index_load:
                    candidate, _ = self.winner(output_edge, slew, load)
                    counts[candidate] = counts.get(candidate, 0) + 1
            best = max(counts, key=lambda candidate: (counts[candidate], candidate[0]))
            self._recorded[output_edge] = (key, best, counts)
        return self._recorded[output_edge][1:]

    def figure(self, output_edge, kind, slew, load):
        """The table's value: the slowest state's delay, and the recorded state's slew.

        The bench sets one state an edge, the one recorded in states.json, so the
        transition table follows that state everywhere. Where two states tie on delay
        (fa_1 A to SUM, falling input, within 0.2 ps) their slews can differ by 12%, and a
        slew taken from each point's own winner would jump wherever the tie flips.
        """
        if kind == "delay":
            return self.winner(output_edge, slew, load)[1]["delay"]
        state_index, input_edge = self.recorded(output_edge)[0]
        return self.values[(state_index, input_edge, slew, load)][kind]

    def grid_keys(self):
        return [key for slew in self.index_slew for load in self.index_load
                for key in self.keys_at(slew, load)]

    def centre_keys(self):
        keys = []
        for i, j in refine.cells(self.index_slew, self.index_load):
            slew = refine.centre(self.index_slew[i:i + 2])
            load = refine.centre(self.index_load[j:j + 2])
            keys += self.keys_at(slew, load)
        return keys

    def worst_centre(self, i, j):
        slew = refine.centre(self.index_slew[i:i + 2])
        load = refine.centre(self.index_load[j:j + 2])
        worst = 0.0
        for output_edge in EDGES:
            for kind in KINDS:
                def table(s, l, output_edge=output_edge, kind=kind):
                    return self.figure(output_edge, kind, s, l)
                error = refine.centre_error(self.index_slew, self.index_load, i, j, table,
                                            self.figure(output_edge, kind, slew, load))
                worst = max(worst, error)
        return worst

    def axis_errors(self, i, j):
        worst = {"slew": 0.0, "load": 0.0}
        for output_edge in EDGES:
            for kind in KINDS:
                def table(s, l, output_edge=output_edge, kind=kind):
                    return self.figure(output_edge, kind, s, l)
                errors = refine.axis_errors(self.index_slew, self.index_load, i, j, table, table)
                for axis in worst:
                    worst[axis] = max(worst[axis], errors[axis])
        return worst

    def midpoint_keys(self, i, j):
        keys = []
        for points in refine.midpoints(self.index_slew, self.index_load, i, j).values():
            for slew, load in points:
                keys += self.keys_at(slew, load)
        return keys


@dataclass
class CellSweep:
    cell: str
    deck: str
    inputs: list
    outputs: list
    vdd: float
    arcs: list

    @property
    def failed(self):
        return any(arc.failures for arc in self.arcs)

    def sensitised(self, pin, state):
        """Outputs that follow pin in a side state, each with its sense."""
        found = {}
        for arc_sweep in self.arcs:
            arc = arc_sweep.arc
            if arc.related_pin == pin and state in arc.states:
                found[arc.output] = arc.senses[arc.states.index(state)]
        return found


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def point_for(cell_sweep, point_key):
    """One transient that measures every output its side state sensitises.

    Every output carries the point's load, so that outputs switching together in one
    run are each measured at the load of their own table.
    """
    pin, state, input_edge, slew, load = point_key
    vdd = cell_sweep.vdd
    ramp = deck_module.ramp_time(slew)
    levels = dict(state)
    alters = []
    for other in cell_sweep.inputs:
        if other == pin:
            start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        else:
            start = end = vdd * levels[other]
        alters.append(deck_module.source_alter(other, start, end, ramp))
    for output in cell_sweep.outputs:
        alters.append(deck_module.load_alter(output, load))

    sinks, conditions = [], []
    for output, sense in sorted(cell_sweep.sensitised(pin, state).items()):
        direction = output_direction(input_edge, sense)
        node = deck_module.node(output)
        sinks.append({"output": output, "node": node, "direction": direction})
        if direction == "rise":
            conditions.append(f"v({node}) gt {(1 - SETTLE_SHARE) * vdd:.6g}")
        else:
            conditions.append(f"v({node}) lt {SETTLE_SHARE * vdd:.6g}")
    if not sinks:
        raise ValueError(f"{cell_sweep.cell}: {pin} in side state {levels} moves no output")

    options = {"source": deck_module.node(pin), "source_direction": input_edge, "vdd": vdd,
               "sinks": sinks, "thresholds": deck_module.THRESHOLDS, "start": deck_module.START}
    stop = deck_module.START + ramp + STOP_BASE + STOP_PER_FARAD * load
    # a stop command with several conditions stops once all of them hold
    return pool.Point(alters=alters, stop=stop, step=step_check.time_step(ramp, load),
                      measure="edges",
                      options=options, tag=point_key,
                      stop_when=" when ".join(conditions))


def describe(cell_sweep, point_key):
    pin, state, input_edge, slew, load = point_key
    state_text = ", ".join(f"{name}={level}" for name, level in state) or "none"
    outputs = ", ".join(sorted(cell_sweep.sensitised(pin, state)))
    return (f"{cell_sweep.cell} {pin}->{outputs} input {input_edge} side state {state_text} "
            f"slew {slew * 1e9:.6g} ns load {load * 1e12:.6g} pF")


# ---------------------------------------------------------------------------
# Refinement, one job per arc
# ---------------------------------------------------------------------------

def fetch(cell_sweep, arc_sweep, keys):
    """Yields the points that keys still lack; True once they hold values."""
    missing = [key for key in dict.fromkeys(keys) if key not in arc_sweep.values]
    if not missing or cell_sweep.failed:
        return not cell_sweep.failed
    point_keys = [arc_sweep.point_key(key) for key in missing]
    outcomes = yield cell_sweep, point_keys
    for key, point_key, outcome in zip(missing, point_keys, outcomes):
        if outcome.error is not None:
            arc_sweep.failures.append(f"{describe(cell_sweep, point_key)}: {outcome.error}")
        elif arc_sweep.arc.output not in outcome.result:
            arc_sweep.failures.append(f"{describe(cell_sweep, point_key)}: no figures for "
                                      f"{arc_sweep.arc.output}")
        else:
            arc_sweep.values[key] = outcome.result[arc_sweep.arc.output]
    return not cell_sweep.failed


def refine_arc(cell_sweep, arc, passes=None):
    """Job that fills and refines one arc's grid; it yields (cell_sweep, point keys)."""
    passes = refine.PASSES if passes is None else passes
    if not (yield from fetch(cell_sweep, arc, arc.grid_keys())):
        return
    for pass_number in range(1, passes + 1):
        if not (yield from fetch(cell_sweep, arc, arc.centre_keys())):
            return
        bad = [(i, j) for i, j in refine.cells(arc.index_slew, arc.index_load)
               if arc.worst_centre(i, j) > 1.0]
        if not bad:
            break
        if not (yield from fetch(cell_sweep, arc, [key for i, j in bad
                                                    for key in arc.midpoint_keys(i, j)])):
            return

        additions = {"slew": set(), "load": set()}
        for i, j in bad:
            if refine.choose_axis(arc.axis_errors(i, j)) == "slew":
                additions["slew"].add(refine.centre(arc.index_slew[i:i + 2]))
            else:
                additions["load"].add(refine.centre(arc.index_load[j:j + 2]))
        for axis, values in additions.items():
            index = arc.index_slew if axis == "slew" else arc.index_load
            for value in sorted(values):
                if refine.insert(index, value):
                    arc.added[axis].append(value)
        arc.passes = pass_number
        if not (yield from fetch(cell_sweep, arc, arc.grid_keys())):
            return

    # centres of the grid as written
    if not (yield from fetch(cell_sweep, arc, arc.centre_keys())):
        return
    arc.centre_errors = {(i, j): arc.worst_centre(i, j)
                         for i, j in refine.cells(arc.index_slew, arc.index_load)}


class Runner:
    """Serves jobs that yield (cell_sweep, point keys) through the pool's scheduler."""

    def __init__(self, workers, cache_dir="build/cache/spice", label="lib", stream=None):
        self.executor = pool.Executor(workers, cache_dir)
        self.label = label
        self.stream = stream

    @property
    def stats(self):
        return self.executor.stats

    def run(self, jobs, extra=()):
        """Runs timing jobs together with extra jobs that already yield pool batches."""
        jobs, extra = list(jobs), list(extra)
        progress = pool.Progress(self.label, len(jobs) + len(extra), "jobs",
                                 self.stream) if self.stream else None
        scheduler = pool.Scheduler(self.executor, progress=progress)
        for job in jobs:
            scheduler.add(_as_points(job))
        for job in extra:
            scheduler.add(job)
        scheduler.run()


def _as_points(job):
    outcomes = None
    while True:
        try:
            cell_sweep, point_keys = job.send(outcomes)
        except StopIteration:
            return
        points = [point_for(cell_sweep, key) for key in point_keys]
        outcomes = yield cell_sweep.cell, cell_sweep.deck, points


def refine_all(cell_sweeps, runner, passes=None, extra=()):
    runner.run([refine_arc(cell, arc, passes) for cell in cell_sweeps for arc in cell.arcs],
               extra)


# ---------------------------------------------------------------------------
# Tables and states
# ---------------------------------------------------------------------------

def tables(arc_sweep):
    """The four Liberty tables of an arc, slowest side state at every point."""
    result = {}
    names = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
             ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}
    for (output_edge, kind), name in names.items():
        result[name] = [[arc_sweep.figure(output_edge, kind, slew, load)
                         for load in arc_sweep.index_load] for slew in arc_sweep.index_slew]
    return result


def nearest(values, target):
    return min(values, key=lambda value: (abs(value - target), value))


def mean_point(arc_sweep, slew=100e-12, load=5e-15):
    """tpHL, tpLH and their mean at the kit's index entries nearest slew and load."""
    at_slew, at_load = nearest(arc_sweep.kit_slew, slew), nearest(arc_sweep.kit_load, load)
    high_low = arc_sweep.figure("fall", "delay", at_slew, at_load)
    low_high = arc_sweep.figure("rise", "delay", at_slew, at_load)
    return {"slew": at_slew, "load": at_load, "tphl": high_low, "tplh": low_high,
            "mean": 0.5 * (high_low + low_high)}


def winners(arc_sweep):
    """The state that each edge's tables hold, with how often it wins the delay.

    The delay table takes the slowest state point by point, so where another state wins
    a point it is listed under others with its count.
    """
    record = {}
    for output_edge in EDGES:
        best, counts = arc_sweep.recorded(output_edge)
        state_index, input_edge = best
        record[f"{input_edge}->{output_edge}"] = {
            "state": dict(arc_sweep.arc.states[state_index]),
            "input_edge": input_edge,
            "output_edge": output_edge,
            "points_won": counts[best],
            "points": len(arc_sweep.index_slew) * len(arc_sweep.index_load),
            "others": [{"state": dict(arc_sweep.arc.states[index]), "points_won": counts.get((index, edge), 0)}
                       for index, edge in arc_sweep.candidates(output_edge) if (index, edge) != best],
        }
    return record
