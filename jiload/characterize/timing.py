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

# three-state arcs by the word that names them
THREE_STATE = {"three_state_enable": "enable", "three_state_disable": "disable"}

# transient settings, by input ramp and load
SETTLE_SHARE = 0.02
STOP_BASE = 2e-9
STOP_PER_FARAD = 40e-12 / 1e-15

# disable: share of the enabled driver current at which the output counts as released,
# and a hold release time past every stop
RELEASE_SHARE = 0.1
RELEASE_NEVER = 1.0

# clock to output: the preset pulse (fast edges), the data move after it, and the
# measured edge, before which the output is released from its hold. The data settles a
# nanosecond before the edge, because the flip-flop's delay still shortens by 0.2 ps
# (of 272 ps) between data that moved 0.7 and 1 ns before the edge.
PRESET_SLEW = 10e-12
PRESET_EDGE = 20e-12
PRESET_FALL = 400e-12
PRESET_DATA = 450e-12
CLOCKED_START = 1.5e-9
PRESET_LEAD = 20e-12

# enable: the output floats in the operating point, is held at the rail it leaves from
# ENABLE_HOLD until RELEASE before the input ramp, which starts at ENABLE_START
ENABLE_HOLD = 100e-12
ENABLE_START = 1.1e-9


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
        if self.arc.timing_type in THREE_STATE:
            return f"{name} {THREE_STATE[self.arc.timing_type]}"
        return f"{name} {self.arc.sense}" if self.split else name

    @property
    def kinds(self):
        """Figures that the arc's tables hold; a disabled output makes no edge to time."""
        return ("delay",) if self.arc.timing_type == "three_state_disable" else KINDS

    @property
    def worst_centre_error(self):
        return max(self.centre_errors.values()) if self.centre_errors else float("nan")

    def missed(self):
        """True when a centre is still past the whole bound, twice the half bound."""
        return any(value > 2.0 for value in self.centre_errors.values())

    def candidates(self, output_edge):
        found = []
        for state_index, sense in enumerate(self.arc.senses):
            for input_edge in self.arc.input_edges:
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
            for kind in self.kinds:
                def table(s, l, output_edge=output_edge, kind=kind):
                    return self.figure(output_edge, kind, s, l)
                error = refine.centre_error(self.index_slew, self.index_load, i, j, table,
                                            self.figure(output_edge, kind, slew, load))
                worst = max(worst, error)
        return worst

    def axis_errors(self, i, j):
        worst = {"slew": 0.0, "load": 0.0}
        for output_edge in EDGES:
            for kind in self.kinds:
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
    three_state: list = field(default_factory=list)
    held: list = field(default_factory=list)      # outputs with a hold switch in the deck
    three_state_functions: dict = None
    output_deck: str = None       # three-state outputs driven as sources, driver off
    flop: object = None           # the constraint runs of a flip-flop
    constraint_grids: dict = None

    @property
    def failed(self):
        return any(arc.failures for arc in self.arcs)

    def sensitised(self, pin, state, input_edge=None):
        """Outputs that follow an edge of pin in a side state, each with its sense."""
        found = {}
        for arc_sweep in self.arcs:
            arc = arc_sweep.arc
            if input_edge is not None and input_edge not in arc.input_edges:
                continue
            if arc.related_pin == pin and state in arc.states:
                found[arc.output] = arc.senses[arc.states.index(state)]
        return found

    def timing_type(self, pin, state, input_edge):
        """The kind of arc that an edge of pin times; one transient serves one kind."""
        kinds = {arc_sweep.arc.timing_type for arc_sweep in self.arcs
                 if arc_sweep.arc.related_pin == pin and state in arc_sweep.arc.states
                 and input_edge in arc_sweep.arc.input_edges}
        if len(kinds) != 1:
            raise ValueError(f"{self.cell}: {pin} {input_edge} in side state {dict(state)} times "
                             f"{', '.join(sorted(kinds)) or 'no arc'}")
        return kinds.pop()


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
    timing_type = cell_sweep.timing_type(pin, state, input_edge)
    if timing_type == "rising_edge":
        return clocked_point(cell_sweep, point_key)

    # An output being enabled floats in the operating point, as a disabled output does,
    # and is then held at the rail it leaves until just before the input ramp.
    start, close = deck_module.START, 0.0
    if timing_type == "three_state_enable":
        start, close = ENABLE_START, ENABLE_HOLD
    alters = []
    for other in cell_sweep.inputs:
        if other == pin:
            low, high = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
            alters.append(deck_module.source_alter(other, low, high, ramp, start))
        else:
            level = vdd * levels[other]
            alters.append(deck_module.source_alter(other, level, level, ramp))
    for output in cell_sweep.outputs:
        alters.append(deck_module.load_alter(output, load))

    sensitised = sorted(cell_sweep.sensitised(pin, state, input_edge).items())
    if not sensitised:
        raise ValueError(f"{cell_sweep.cell}: {pin} in side state {levels} moves no output")
    if timing_type == "three_state_disable":
        return release_point(cell_sweep, point_key, alters, sensitised)

    holds = {output: None for output in cell_sweep.held}
    holds.update(enabled_rails(cell_sweep, pin, state, input_edge))
    sinks, conditions = [], []
    for output, sense in sensitised:
        direction = output_direction(input_edge, sense)
        node = deck_module.node(output)
        sinks.append({"output": output, "node": node, "direction": direction})
        if direction == "rise":
            conditions.append(f"v({node}) gt {(1 - SETTLE_SHARE) * vdd:.6g}")
        else:
            conditions.append(f"v({node}) lt {SETTLE_SHARE * vdd:.6g}")
    for output, level in holds.items():
        alters += deck_module.hold_alters(output, level, start - deck_module.START
                                          + deck_module.RELEASE, close)
    if timing_type == "three_state_enable":
        conditions.insert(0, f"time gt {start:.6g}")

    options = {"source": deck_module.node(pin), "source_direction": input_edge, "vdd": vdd,
               "sinks": sinks, "thresholds": deck_module.THRESHOLDS, "start": start}
    stop = start + ramp + STOP_BASE + STOP_PER_FARAD * load
    # a stop command with several conditions stops once all of them hold
    return pool.Point(alters=alters, stop=stop, step=step_check.time_step(ramp, load),
                      measure="edges",
                      options=options, tag=point_key,
                      stop_when=" when ".join(conditions))


def release_point(cell_sweep, point_key, alters, sensitised):
    """Disable: the output is held at half the supply, and the delay runs from the input's
    threshold until the driver's current into the hold has fallen to a tenth.

    The load cannot move the output while it is held, so the figure is the driver's own.
    """
    pin, state, input_edge, slew, load = point_key
    vdd = cell_sweep.vdd
    ramp = deck_module.ramp_time(slew)
    (output, sense), = sensitised
    for other in cell_sweep.held:
        level = 0.5 * vdd if other == output else None
        release = RELEASE_NEVER if other == output else deck_module.RELEASE
        alters = alters + deck_module.hold_alters(other, level, release)
    options = {"source": deck_module.node(pin), "source_direction": input_edge, "vdd": vdd,
               "current": f"v_pre_{output.lower()}#branch", "output": output,
               "thresholds": deck_module.THRESHOLDS, "start": deck_module.START,
               "share": RELEASE_SHARE}
    # The held output takes no charge from its load, so every load of a slew gives the
    # same transient, and the points of one slew are made equal for the pool to share.
    alters = [text for text in alters if not text.startswith("alter c_")]
    alters += [deck_module.load_alter(name, 0.0) for name in cell_sweep.outputs]
    stop = deck_module.START + ramp + STOP_BASE
    return pool.Point(alters=alters, stop=stop, step=step_check.time_step(ramp, 0.0),
                      measure="release", options=options, tag=point_key)


def enabled_rails(cell_sweep, pin, state, input_edge):
    """The rail that each output an edge of pin enables starts from, by output."""
    if cell_sweep.timing_type(pin, state, input_edge) != "three_state_enable":
        return {}
    return {output: 0.0 if output_direction(input_edge, sense) == "rise" else cell_sweep.vdd
            for output, sense in cell_sweep.sensitised(pin, state, input_edge).items()}


def clocked_point(cell_sweep, point_key):
    """Clock to output: a first clock pulse stores the other level, the data input then
    moves to the state's level, and the measured edge follows.

    The output is held at the stored level until just before the measured edge, because
    at 162 fF it is still 10% off its rail 2.6 ns after the first pulse (cell_fall at
    10 ps came out 8.6% fast with the output left to settle alone).
    """
    pin, state, input_edge, slew, load = point_key
    vdd = cell_sweep.vdd
    ramp = deck_module.ramp_time(slew)
    start = CLOCKED_START
    alters = [deck_module.pwl_alter(pin, preset_clock(vdd) + [(start, 0.0), (start + ramp, vdd)])]
    for name, level in state:
        alters.append(deck_module.pwl_alter(name, data_wave(vdd, level, PRESET_DATA)))
    for output in cell_sweep.outputs:
        alters.append(deck_module.load_alter(output, load))

    sinks, conditions = [], [f"time gt {start:.6g}"]
    for output, sense in sorted(cell_sweep.sensitised(pin, state, input_edge).items()):
        direction = output_direction(input_edge, sense)
        node = deck_module.node(output)
        sinks.append({"output": output, "node": node, "direction": direction})
        # the output waits at the preset's level, which the flip-flop drives too
        if output in cell_sweep.held:
            alters += deck_module.hold_alters(output, 0.0 if direction == "rise" else vdd,
                                              start - PRESET_LEAD)
        if direction == "rise":
            conditions.append(f"v({node}) gt {(1 - SETTLE_SHARE) * vdd:.6g}")
        else:
            conditions.append(f"v({node}) lt {SETTLE_SHARE * vdd:.6g}")
    options = {"source": deck_module.node(pin), "source_direction": input_edge, "vdd": vdd,
               "sinks": sinks, "thresholds": deck_module.THRESHOLDS, "start": start}
    stop = start + ramp + STOP_BASE + STOP_PER_FARAD * load
    return pool.Point(alters=alters, stop=stop, step=step_check.time_step(ramp, load),
                      measure="edges", options=options, tag=point_key,
                      stop_when=" when ".join(conditions))


def preset_clock(vdd):
    """Corners of the clock pulse that stores the level opposite to the one measured."""
    fast = deck_module.ramp_time(PRESET_SLEW)
    return [(0.0, 0.0), (PRESET_EDGE, 0.0), (PRESET_EDGE + fast, vdd),
            (PRESET_FALL, vdd), (PRESET_FALL + fast, 0.0)]


def data_wave(vdd, level, moment):
    """A data input at the other level for the preset edge, moving to level at moment."""
    fast = deck_module.ramp_time(PRESET_SLEW)
    return [(0.0, vdd * (1 - level)), (moment, vdd * (1 - level)), (moment + fast, vdd * level)]


def describe(cell_sweep, point_key):
    pin, state, input_edge, slew, load = point_key
    state_text = ", ".join(f"{name}={level}" for name, level in state) or "none"
    outputs = ", ".join(sorted(cell_sweep.sensitised(pin, state, input_edge)))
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
        if kind not in arc_sweep.kinds:
            continue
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
            "timing_type": arc_sweep.arc.timing_type,
            "state": dict(arc_sweep.arc.states[state_index]),
            "input_edge": input_edge,
            "output_edge": output_edge,
            "points_won": counts[best],
            "points": len(arc_sweep.index_slew) * len(arc_sweep.index_load),
            "others": [{"state": dict(arc_sweep.arc.states[index]), "points_won": counts.get((index, edge), 0)}
                       for index, edge in arc_sweep.candidates(output_edge) if (index, edge) != best],
        }
    return record
