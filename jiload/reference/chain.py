# ---------------------------------------------------------------------------
# chain.py  Infinite chain emulation of one net in ngspice
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from jiload.characterize import deck as deck_module
from jiload.characterize import step_check, timing
from jiload.reference import net as net_module
from jiload.spice import pool, waveform

THRESHOLDS = deck_module.THRESHOLDS

# runs of a chain, the first a straight ramp
RUNS = 12

# two successive runs have settled when their delays differ by at most the larger
SETTLE_SHARE = 5e-4
SETTLE_FLOOR = 0.05e-12

# A sink has settled once it is within this share of the supply from its rail. Its
# edge is kept that far, and the run stops there after its last edge.
SINK_BAND = 0.005

# time after an input edge's 50% point that a window gives its sink: the estimate's
# delay to the sink and this many of its sink slews, doubled at each lengthening
SPAN_SLEWS = 5.0
LENGTHENINGS = 3

# Largest time step, as a share of the 0 to 100% time of the net's fastest edge. In
# probes of the fixed set run again at a tenth of the step, the sink slews moved by up to
# 5.3 times their limit at 0.11 (mux2_1), 1.0 times at 0.04 (fa_1) and 0.30 times at 0.02.
STEP_RAMP_SHARE = 0.02

# rest before the first input edge, so that the operating point is met at rest
LEAD = deck_module.START

# flip-flop: the data input moves with an edge of DATA_SLEW once the sinks are this many
# sink slews past their delay, and rests as long before the next clock rise as in the
# characteriser's clock-to-output points, because the clock to Q delay still moves by
# 0.2 ps between data that moved 0.7 and 1 ns before the edge
DATA_SLEW = 10e-12
DATA_AFTER_SLEWS = 2.0
DATA_CLEAR = timing.CLOCKED_START - timing.PRESET_DATA


class ChainError(RuntimeError):
    pass


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def settle_limit(delay):
    """Largest change from the run before that counts as settled, for a run's delay."""
    return max(SETTLE_FLOOR, SETTLE_SHARE * abs(delay))


def has_settled(previous, current):
    """True when every edge's delay moved by no more than its limit; both map edge to delay."""
    if set(previous) != set(current):
        raise ChainError(f"runs measured edges {sorted(previous)} and then {sorted(current)}")
    return all(abs(current[edge] - previous[edge]) <= settle_limit(current[edge])
               for edge in current)


# ---------------------------------------------------------------------------
# Input edges
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Profile:
    """One input edge from rail to rail, its times taken from its 50% point."""
    direction: str
    times:     tuple
    levels:    tuple

    @property
    def lead(self):
        return -self.times[0]

    @property
    def tail(self):
        return self.times[-1]


def ramp_profile(direction, slew, vdd):
    """A straight ramp whose slew thresholds are slew apart."""
    if not (math.isfinite(slew) and slew > 0.0):
        raise ChainError(f"input slew {slew!r} is not a positive time")
    half = 0.5 * deck_module.ramp_time(slew)
    levels = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    return Profile(direction, (-half, half), levels)


def shift_and_clip(times, levels, delay, input_time, direction, vdd, band=SINK_BAND,
                   spacing=None):
    """A sink's edge moved left by the run's delay and clipped to 0 and vdd, as the
    next run's input edge, with its times taken from input_time.

    The edge starts at the last sample before its 50% point that lies within band of
    the rail it leaves, and both ends are set to their rails exactly. With a spacing the
    edge is then resampled on a uniform grid from its start, because every corner of a
    PWL source is a breakpoint: kept whole, the corners of each run's input reappear
    among the next run's samples, and the runs of a21oi_1 on li1 at fanout 3 grew from
    0.35 s to 9.7 s by the fourth.
    """
    times = np.asarray(times, dtype=float) - delay - input_time
    levels = np.clip(np.asarray(levels, dtype=float), 0.0, vdd)
    if times.size < 3 or times.size != levels.size:
        raise ChainError("the sink's edge holds too few samples to drive a run")
    start_rail, end_rail = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    middle = THRESHOLDS["delay_out"] * vdd
    past = (levels >= middle) if direction == "rise" else (levels <= middle)
    if not past.any():
        raise ChainError("the sink's edge never crosses its delay threshold")
    crossing = int(np.argmax(past))
    resting = np.nonzero(np.abs(levels[:crossing] - start_rail) <= band * vdd)[0]
    if resting.size == 0:
        raise ChainError("the sink's edge does not start at rest on its rail")
    if abs(levels[-1] - end_rail) > band * vdd:
        raise ChainError(f"the sink's edge ends at {levels[-1]:.4f} V, not within "
                         f"{band:.2%} of its rail")
    first = int(resting[-1])
    kept_times = times[first:]
    kept_levels = levels[first:].copy()
    kept_levels[0], kept_levels[-1] = start_rail, end_rail
    if spacing is not None:
        if not (math.isfinite(spacing) and spacing > 0.0):
            raise ChainError(f"resampling spacing {spacing!r} is not a positive time")
        count = max(int(math.ceil((kept_times[-1] - kept_times[0]) / spacing - 1e-9)), 1)
        grid = kept_times[0] + spacing * np.arange(count)
        grid = np.append(grid, kept_times[-1])
        kept_levels = np.interp(grid, kept_times, kept_levels)
        kept_times = grid
    return Profile(direction, tuple(kept_times.tolist()), tuple(kept_levels.tolist()))


def corners(edges, start_level):
    """PWL corners of an input from (time of 50% point, profile) pairs in time order."""
    points = [(0.0, start_level)]
    level = start_level
    for moment, profile in edges:
        if profile.levels[0] != level:
            raise ChainError(f"an input edge at {moment * 1e9:.4g} ns starts at "
                             f"{profile.levels[0]:g} V, where the input rests at {level:g} V")
        for offset, value in zip(profile.times, profile.levels):
            time = moment + offset
            if time <= points[-1][0]:
                raise ChainError(f"input edges overlap at {time * 1e9:.4g} ns")
            points.append((time, value))
        level = profile.levels[-1]
    return points


# ---------------------------------------------------------------------------
# Guide from the estimate
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Guide:
    """What the estimate gives a chain: the fixed-point input slew of each input edge,
    and the delay to the sink and sink slew of each output edge."""
    input_slew: dict
    delay:      dict
    slew:       dict

    def span(self, output_edge, factor=1.0):
        return factor * (self.delay[output_edge] + SPAN_SLEWS * self.slew[output_edge])

    def step(self, net, share=STEP_RAMP_SHARE):
        """Largest time step of every run of the net, a share of its fastest edge's ramp."""
        fastest = min(list(self.input_slew.values()) + list(self.slew.values()))
        step = share * deck_module.ramp_time(fastest)
        return min(max(step, step_check.STEP_LEAST), step_check.STEP_MOST)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    """Figures of one run, by output edge: delay and slew at the driver pin and sink."""
    number:   int
    figures:  dict
    windows:  int = 1       # spans in force: 1 as sized, 2 once doubled, and so on
    sim_seconds: float = 0.0


@dataclass
class Chain:
    net:      object
    edges:    tuple          # output edges that this chain measures
    runs:     list = field(default_factory=list)
    error:    str = None
    transients: int = 0
    sim_seconds: float = 0.0
    step:     float = None
    plans:    dict = None        # the last run's transients, by edge or "train"

    @property
    def name(self):
        return f"{self.net.name} {'+'.join(self.edges)}"

    @property
    def settled(self):
        return self.error is None and len(self.runs) >= 2

    def delays(self, run):
        return {edge: run.figures[edge]["sink"]["delay"] for edge in self.edges}


def state_alters(net, state):
    alters = []
    for pin, level in state:
        value = net.vdd * level
        alters += deck_module.vector_pwl_alters(pin, [(0.0, value), (1.0, value)])
    return alters


def run_point(net, plan, step, stop_edge, tag):
    """A pool point for one transient of a plan of input edges.

    plan holds the alters, the measured windows, the time after which the run may stop,
    and the nodes measured where they are not the first stage's.
    """
    nodes = plan.get("nodes") or {"source": net_module.input_node(net, 1),
                                  "driver": net_module.driver_node(1),
                                  "sink": net_module.sink_node(1, 1)}
    options = dict(nodes, vdd=net.vdd, thresholds=THRESHOLDS, settle=SINK_BAND,
                   edges=plan["windows"], code=waveform.digest())
    node = nodes["sink"]
    if stop_edge == "rise":
        condition = f"v({node}) gt {(1.0 - SINK_BAND) * net.vdd:.6g}"
    else:
        condition = f"v({node}) lt {SINK_BAND * net.vdd:.6g}"
    return pool.Point(alters=plan["alters"], stop=plan["stop"], step=step, measure="chain",
                      options=options, tag=tag,
                      stop_when=f"time gt {plan['last']:.6g} when {condition}")


def edge_plan(net, output_edge, profile, guide, factor, arrival=0.0, spans=1.0, nodes=None):
    """One measured edge of a combinational chain, in a transient of its own.

    Each edge starts from the operating point with the input at the rail it leaves,
    because an edge that follows another within a few slews depends on how long the
    cell has rested: a21oi_1's tpLH at fanout 4 on met1 rose by 2.4 ps as the rest
    before it went from 5 to 40 sink slews. For a stage further down a chain (nodes)
    the edge arrives later by arrival, and the run lasts spans of its span after that.
    """
    moment = LEAD + profile.lead
    at = moment + arrival
    stop = at + spans * guide.span(output_edge, factor)
    window = {"from": LEAD, "to": stop, "source_direction": profile.direction,
              "sink_direction": output_edge, "edge": output_edge, "at": at}
    alters = state_alters(net, net.edge(output_edge).state)
    alters += deck_module.vector_pwl_alters(net.related_pin,
                                            corners([(moment, profile)], profile.levels[0]))
    plan = {"alters": alters, "windows": [window], "stop": stop, "last": at}
    if nodes is not None:
        plan["nodes"] = nodes
    return plan


def clocked_plan(net, profiles, guide, factor):
    """Clock train of a flip-flop run: a rise that stores a zero, then a rise that
    captures a one and one that captures a zero, a period apart.

    Every clock rise takes the rising profile and every fall the falling one, half a
    period after the rise. The data input moves once the receivers, whose data pins it
    drives too, have captured, and the period holds the slower edge's span and the next
    rise's lead, and the data input's rest before the next rise.
    """
    rise, fall = profiles["rise"], profiles["fall"]
    span = max(guide.span("rise", factor), guide.span("fall", factor))
    ramp = deck_module.ramp_time(DATA_SLEW)
    moves = factor * max(guide.delay[edge] + DATA_AFTER_SLEWS * guide.slew[edge]
                         for edge in ("rise", "fall"))
    period = max(span + rise.lead, moves + ramp + DATA_CLEAR + rise.lead)
    start = LEAD + rise.lead
    rises = [start + period * number for number in range(3)]
    edges = []
    for moment in rises:
        edges.append((moment, rise))
        edges.append((moment + 0.5 * period, fall))
    (data_pin, one), = net.edge("rise").state
    (_, zero), = net.edge("fall").state
    data_corners = [(0.0, net.vdd * zero)]
    for moment, level in ((rises[0], one), (rises[1], zero)):
        data_corners += [(moment + moves, data_corners[-1][1]),
                         (moment + moves + ramp, net.vdd * level)]

    windows = []
    for number, output_edge in ((1, "rise"), (2, "fall")):
        moment = rises[number]
        windows.append({"from": moment - rise.lead, "source_direction": "rise",
                        "sink_direction": output_edge, "edge": output_edge, "at": moment})
    stop = rises[2] + span
    windows[0]["to"] = windows[1]["from"]
    windows[1]["to"] = stop
    alters = deck_module.vector_pwl_alters(data_pin, data_corners)
    alters += deck_module.vector_pwl_alters(net.related_pin, corners(edges, 0.0))
    return {"alters": alters, "windows": windows, "stop": stop, "last": rises[2]}


def first_profiles(net, chain_edges, guide):
    """Straight ramps at the fixed-point slews, keyed by the output edge they make."""
    if net.edge_triggered:
        return {"rise": ramp_profile("rise", guide.input_slew["rise"], net.vdd),
                "fall": ramp_profile("fall", guide.input_slew["rise"], net.vdd)}
    profiles = {}
    for output_edge in chain_edges:
        input_edge = net.edge(output_edge).input_edge
        profiles[output_edge] = ramp_profile(input_edge, guide.input_slew[input_edge], net.vdd)
    return profiles


def next_profiles(net, measured, step):
    """Each measured sink edge shifted, clipped and resampled, keyed by the output edge it
    will make; measured holds (window, figures) pairs.

    An edge is resampled at the step's share of its own 0 to 100% time, and never
    finer than the step.
    """
    profiles = {}
    for window, figures in measured:
        edge = window["edge"]
        times, levels = figures["samples"]
        spacing = max(step, STEP_RAMP_SHARE * deck_module.ramp_time(figures["sink"]["slew"]))
        profile = shift_and_clip(times, levels, figures["sink"]["delay"], window["at"], edge,
                                 net.vdd, spacing=spacing)
        # an inverting stage turns the sink's edge into the other output edge
        profiles[opposite(edge) if net.sense == "negative_unate" else edge] = profile
    return profiles


def plan_for(net, key, profiles, guide, factor):
    """The transient of a key: a measured edge, or the flip-flop's whole train."""
    if net.edge_triggered:
        return clocked_plan(net, profiles, guide, factor)
    return edge_plan(net, key, profiles[key], guide, factor)


def measure_runs(name, net, deck, step, keys, plan_of, factors, lengthenings, record):
    """Runs the transients of keys until every sink has settled in its window.

    plan_of(key) builds a key's transient at factors[key]; a key whose sink has not
    settled, or whose edges overlap, is made again with its spans doubled, up to
    lengthenings times. Yields pool requests and returns the (plan, measured) of each
    key, or None after writing the error to record["error"].
    """
    found = {}
    waiting = list(keys)
    while waiting:
        plans = {}
        for key in list(waiting):
            try:
                plans[key] = plan_of(key)
            except ChainError as error:
                if factors[key] >= 2 ** lengthenings:
                    record["error"] = f"{name}: {error}"
                    return None
                factors[key] *= 2.0
        if not plans:
            continue
        points = [run_point(net, plan, step, plan["windows"][-1]["sink_direction"],
                            tag=(name, key, factors[key])) for key, plan in plans.items()]
        outcomes = yield name, deck, points
        for (key, plan), outcome in zip(plans.items(), outcomes):
            if not outcome.cached:
                record["transients"] = record.get("transients", 0) + outcome.attempts
                record["sim_seconds"] = record.get("sim_seconds", 0.0) + outcome.sim_seconds
            if outcome.error is not None:
                record["error"] = f"{name}: {outcome.error}"
                return None
            measured = list(zip(plan["windows"], outcome.result["edges"]))
            short = [(window, figures) for window, figures in measured if figures["short"]]
            if not short:
                found[key] = (plan, measured)
                waiting.remove(key)
                continue
            if factors[key] >= 2 ** lengthenings:
                levels = ", ".join(f"{window['edge']} at {figures['last_level']:.1%} of the swing"
                                   for window, figures in short)
                record["error"] = (f"{name}: the first sink has not settled in a window "
                                   f"lengthened {lengthenings} times ({levels})")
                return None
            factors[key] *= 2.0
    return found


def chain_job(chain, deck, guide, runs=RUNS, lengthenings=LENGTHENINGS):
    """Job for the pool's scheduler: runs the chain until its delays settle.

    The chain's runs, or its error, are left in chain. Each run is one transient per
    measured edge, or the flip-flop's one clock train, made again with its spans
    doubled while a sink has not settled in its window.
    """
    net = chain.net
    step = guide.step(net)
    profiles = first_profiles(net, chain.edges, guide)
    keys = ["train"] if net.edge_triggered else list(chain.edges)
    factors = {key: 1.0 for key in keys}
    for number in range(1, runs + 1):
        record = {}
        found = yield from measure_runs(
            f"{chain.name} run {number}", net, deck, step, keys,
            lambda key: plan_for(net, key, profiles, guide, factors[key]), factors,
            lengthenings, record)
        chain.transients += record.get("transients", 0)
        chain.sim_seconds += record.get("sim_seconds", 0.0)
        if found is None:
            chain.error = record["error"]
            return
        measured = [pair for key in keys for pair in found[key][1]]
        figures = {window["edge"]: {"driver": result["driver"], "sink": result["sink"]}
                   for window, result in measured}
        sizings = int(round(math.log2(max(factors.values())))) + 1
        chain.runs.append(Run(number, figures, windows=sizings,
                              sim_seconds=record.get("sim_seconds", 0.0)))
        chain.step, chain.plans = step, {key: found[key][0] for key in keys}
        if len(chain.runs) >= 2 and has_settled(chain.delays(chain.runs[-2]),
                                                chain.delays(chain.runs[-1])):
            return
        if number == runs:
            last, before = chain.delays(chain.runs[-1]), chain.delays(chain.runs[-2])
            text = ", ".join(f"{edge} {before[edge] * 1e12:.4f} ps then {last[edge] * 1e12:.4f} ps"
                             for edge in chain.edges)
            chain.error = f"{chain.name}: not settled after {runs} runs ({text})"
            return
        try:
            profiles = next_profiles(net, measured, step)
        except ChainError as error:
            chain.error = f"{chain.name} run {number}: {error}"
            return
