# ---------------------------------------------------------------------------
# timing.py  Delay and slew sweeps with grid refinement
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from jiload.characterize import deck as deck_module
from jiload.characterize import refine
from jiload.characterize.function import output_direction
from jiload.spice import pool

EDGES = ("rise", "fall")
KINDS = ("delay", "slew")

# transient settings, by input ramp and load
STEP_SHARE = 0.01
STEP_LEAST = 0.5e-12
STEP_MOST = 5e-12
SETTLE_SHARE = 0.02
UNLOADED = 1e-15
STOP_BASE = 2e-9
STOP_PER_FARAD = 40e-12 / 1e-15

# least points in a part of a round (pool.split sets the rest)
BATCH_POINTS = 12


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

    @property
    def name(self):
        name = f"{self.arc.related_pin}->{self.arc.output}"
        return f"{name} {self.arc.sense}" if self.split else name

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

    def winner(self, output_edge, slew, load):
        best = None
        for state_index, input_edge in self.candidates(output_edge):
            figures = self.values[(state_index, input_edge, slew, load)]
            if best is None or figures["delay"] > best[1]["delay"]:
                best = ((state_index, input_edge), figures)
        return best

    def figure(self, output_edge, kind, slew, load):
        return self.winner(output_edge, slew, load)[1][kind]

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


def point_for(cell_sweep, arc_sweep, key):
    state_index, input_edge, slew, load = key
    arc = arc_sweep.arc
    vdd = cell_sweep.vdd
    ramp = deck_module.ramp_time(slew)
    alters = []
    state = dict(arc.states[state_index])
    for pin in cell_sweep.inputs:
        if pin == arc.related_pin:
            start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        else:
            start = end = vdd * state[pin]
        alters.append(deck_module.source_alter(pin, start, end, ramp))
    for pin in cell_sweep.outputs:
        alters.append(deck_module.load_alter(pin, load if pin == arc.output else UNLOADED))
    step = min(max(ramp * STEP_SHARE, STEP_LEAST), STEP_MOST)
    stop = deck_module.START + ramp + STOP_BASE + STOP_PER_FARAD * load
    sense = arc.senses[state_index]
    sink_direction = output_direction(input_edge, sense)
    sink = deck_module.node(arc.output)
    if sink_direction == "rise":
        stop_when = f"v({sink}) gt {(1 - SETTLE_SHARE) * vdd:.6g}"
    else:
        stop_when = f"v({sink}) lt {SETTLE_SHARE * vdd:.6g}"

    options = {
        "source": deck_module.node(arc.related_pin),
        "sink": deck_module.node(arc.output),
        "vdd": vdd,
        "source_direction": input_edge,
        "sink_direction": sink_direction,
        "thresholds": deck_module.THRESHOLDS,
        "start": deck_module.START,
    }
    tag = (cell_sweep.cell, arc_sweep.name, key)
    return pool.Point(alters=alters, stop=stop, step=step, measure="edge", options=options,
                      tag=tag, stop_when=stop_when)


def describe(cell_sweep, arc_sweep, key):
    state_index, input_edge, slew, load = key
    state = ", ".join(f"{pin}={level}" for pin, level in arc_sweep.arc.states[state_index]) or "none"
    return (f"{cell_sweep.cell} {arc_sweep.name} input {input_edge} side state {state} "
            f"slew {slew * 1e9:.6g} ns load {load * 1e12:.6g} pF")


class Runner:
    """Simulates the points that sweeps ask for, batch by batch, across cells."""

    def __init__(self, workers, cache_dir="build/cache/spice", label="lib"):
        self.workers = workers
        self.cache_dir = cache_dir
        self.label = label
        self.stats = []

    def simulate(self, requests):
        by_cell = {}
        owners = {}
        for cell_sweep, arc_sweep, keys in requests:
            points = by_cell.setdefault(cell_sweep.cell, (cell_sweep, []))[1]
            for key in dict.fromkeys(keys):
                if key in arc_sweep.values:
                    continue
                point = point_for(cell_sweep, arc_sweep, key)
                owners[point.tag] = (cell_sweep, arc_sweep, key)
                points.append(point)
        batches = pool.split([pool.Batch(cell_sweep.cell, cell_sweep.deck, points)
                              for cell_sweep, points in by_cell.values() if points],
                             self.workers.jobs, BATCH_POINTS)
        if not batches:
            return
        outcomes, stats = pool.run(batches, cache_dir=self.cache_dir, label=self.label,
                                   workers=self.workers)
        self.stats.append(stats)
        for tag, outcome in outcomes.items():
            cell_sweep, arc_sweep, key = owners[tag]
            if outcome.error is not None:
                arc_sweep.failures.append(f"{describe(cell_sweep, arc_sweep, key)}: {outcome.error}")
            else:
                arc_sweep.values[key] = outcome.result


def refine_all(cell_sweeps, runner, passes=refine.PASSES):
    def live():
        return [(cell, arc) for cell in cell_sweeps if not cell.failed for arc in cell.arcs]

    runner.simulate([(cell, arc, arc.grid_keys()) for cell, arc in live()])

    for pass_number in range(1, passes + 1):
        runner.simulate([(cell, arc, arc.centre_keys()) for cell, arc in live()])
        needs = []
        for cell, arc in live():
            bad = [(i, j) for i, j in refine.cells(arc.index_slew, arc.index_load)
                   if arc.worst_centre(i, j) > 1.0]
            if bad:
                needs.append((cell, arc, bad))
        if not needs:
            break

        runner.simulate([(cell, arc, [key for i, j in bad for key in arc.midpoint_keys(i, j)])
                         for cell, arc, bad in needs if not cell.failed])
        for cell, arc, bad in needs:
            if cell.failed:
                continue
            additions = {"slew": set(), "load": set()}
            for i, j in bad:
                axis = refine.choose_axis(arc.axis_errors(i, j))
                if axis == "slew":
                    additions["slew"].add(refine.centre(arc.index_slew[i:i + 2]))
                else:
                    additions["load"].add(refine.centre(arc.index_load[j:j + 2]))
            for axis, values in additions.items():
                index = arc.index_slew if axis == "slew" else arc.index_load
                for value in sorted(values):
                    if refine.insert(index, value):
                        arc.added[axis].append(value)
            arc.passes = pass_number
        runner.simulate([(cell, arc, arc.grid_keys()) for cell, arc, _ in needs if not cell.failed])

    # final centre check on the grid as written
    runner.simulate([(cell, arc, arc.centre_keys()) for cell, arc in live()])
    for cell, arc in live():
        arc.centre_errors = {(i, j): arc.worst_centre(i, j)
                             for i, j in refine.cells(arc.index_slew, arc.index_load)}


def tables(arc_sweep):
    """The four Liberty tables of an arc, slowest side state at every point."""
    result = {}
    names = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
             ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}
    for (output_edge, kind), name in names.items():
        result[name] = [[arc_sweep.figure(output_edge, kind, slew, load)
                         for load in arc_sweep.index_load] for slew in arc_sweep.index_slew]
    return result


def winners(arc_sweep):
    """Side state that the table holds for each edge, with how often it wins."""
    record = {}
    for output_edge in EDGES:
        counts = {}
        total = 0
        for slew in arc_sweep.index_slew:
            for load in arc_sweep.index_load:
                total += 1
                candidate, _ = arc_sweep.winner(output_edge, slew, load)
                counts[candidate] = counts.get(candidate, 0) + 1
        best = max(counts, key=lambda candidate: (counts[candidate], candidate[0]))
        state_index, input_edge = best
        record[f"{input_edge}->{output_edge}"] = {
            "state": dict(arc_sweep.arc.states[state_index]),
            "input_edge": input_edge,
            "output_edge": output_edge,
            "points_won": counts[best],
            "points": total,
            "others": [{"state": dict(arc_sweep.arc.states[index]), "points_won": counts.get((index, edge), 0)}
                       for index, edge in arc_sweep.candidates(output_edge) if (index, edge) != best],
        }
    return record
