# ---------------------------------------------------------------------------
# check.py  Seven-stage chain and time-step check of the emulation
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from jiload.characterize import deck as deck_module
from jiload.characterize import step_check
from jiload.reference import chain as chain_module
from jiload.reference import net as net_module

# the directly simulated chain, the stage measured, and its agreement with the emulation
STAGES = 7
MEASURED = 5
BOUND_SHARE = 0.01
BOUND_FLOOR = 0.5e-12

FIGURES = ("delay", "slew")


class CheckError(RuntimeError):
    pass


def bound(value):
    return max(BOUND_FLOOR, BOUND_SHARE * abs(value))


def agreement(emulated, direct):
    """Rows of tpHL, tpLH and their mean to the sink, emulated against direct.

    Both map output edge to the delay to the first sink. An edge that either side lacks
    is an error, never a pass.
    """
    if not emulated or set(emulated) != set(direct) or not set(emulated) <= {"rise", "fall"}:
        raise CheckError(f"the emulated chain gives edges {sorted(emulated)}, the direct one "
                         f"{sorted(direct)}")
    for name, figures in (("emulated", emulated), ("direct", direct)):
        for edge, value in figures.items():
            if not (isinstance(value, float) and math.isfinite(value) and value > 0.0):
                raise CheckError(f"the {name} chain's {edge} delay {value!r} is not a positive time")
    rows = []
    names = {"fall": "tpHL", "rise": "tpLH"}
    for edge in ("fall", "rise"):
        if edge in emulated:
            rows.append((names[edge], emulated[edge], direct[edge]))
    if len(emulated) == 2:
        rows.append(("mean", 0.5 * (emulated["rise"] + emulated["fall"]),
                     0.5 * (direct["rise"] + direct["fall"])))
    return [{"figure": figure, "emulated": ours, "direct": theirs,
             "difference": ours - theirs, "bound": bound(theirs),
             "passed": abs(ours - theirs) <= bound(theirs)} for figure, ours, theirs in rows]


# ---------------------------------------------------------------------------
# Seven stages
# ---------------------------------------------------------------------------

@dataclass
class Direct:
    chain:       object         # the emulated chain checked
    stages:      int = STAGES
    measured:    int = MEASURED
    figures:     dict = None    # by output edge: driver and sink figures at the measured stage
    rows:        list = field(default_factory=list)
    error:       str = None
    transients:  int = 0
    sim_seconds: float = 0.0

    @property
    def name(self):
        return f"{self.chain.name} chain of {self.stages}"

    @property
    def passed(self):
        return self.error is None and bool(self.rows) and all(row["passed"] for row in self.rows)


def stage_edges(net, input_edge, count):
    """Output edge of each of count stages after an input edge."""
    edges = []
    for _ in range(count):
        output = input_edge if net.sense == "positive_unate" else chain_module.opposite(input_edge)
        edges.append(output)
        input_edge = output
    return edges


def direct_plan(direct, profiles, guide, delays, factor):
    """Ramps into the first stage, and a window at the measured stage for each edge.

    The edges are far enough apart that each has settled at every stage before the
    next arrives, allowing for the difference of the two edges' delays.
    """
    net = direct.chain.net
    order = list(direct.chain.edges)
    if len(order) == 2 and profiles[order[0]].levels[0] != 0.0:
        order.reverse()
    before = direct.measured - 1
    span = max(guide.span(edge, factor) for edge in order)
    arrivals = {}
    for output_edge in order:
        input_edge = profiles[output_edge].direction
        arrivals[output_edge] = sum(delays[edge] for edge in stage_edges(net, input_edge, before))
    skew = max(arrivals.values()) - min(arrivals.values())
    spacing = 2.0 * span + skew

    moment = chain_module.LEAD + profiles[order[0]].lead
    edges, windows = [], []
    for position, output_edge in enumerate(order):
        if position:
            moment += spacing
        profile = profiles[output_edge]
        edges.append((moment, profile))
        arrival = moment + arrivals[output_edge]
        # the measured stage rests until the first stage's input moves
        start = max(arrival - span, 0.5 * chain_module.LEAD)
        windows.append({"from": start, "source_direction": profile.direction,
                        "sink_direction": output_edge, "edge": output_edge, "at": arrival})
    stop = windows[-1]["at"] + 2.0 * span
    for window, following in zip(windows, windows[1:] + [None]):
        window["to"] = following["from"] if following else stop
    state = net.edge(order[0]).state
    alters = chain_module.state_alters(net, state)
    alters += deck_module.vector_pwl_alters(net.related_pin,
                                            chain_module.corners(edges, profiles[order[0]].levels[0]))
    return {"alters": alters, "windows": windows, "stop": stop, "last": windows[-1]["at"],
            "order": order}


def direct_job(direct, deck, guide, lengthenings=chain_module.LENGTHENINGS):
    """Job for the pool's scheduler: the chain of identical stages, measured at one stage.

    It follows the emulated chain's own job, whose settled delays place the windows.
    """
    chain = direct.chain
    net = chain.net
    if not chain.settled:
        direct.error = f"{direct.name}: the emulated chain gave no settled delays to check"
        return
    delays = chain.delays(chain.runs[-1])
    profiles = chain_module.first_profiles(net, chain.edges, guide)
    factor = 1.0
    while True:
        try:
            plan = direct_plan(direct, profiles, guide, delays, factor)
        except chain_module.ChainError as error:
            direct.error = f"{direct.name}: {error}"
            return
        point = chain_module.run_point(
            net, plan, chain.step, plan["windows"][-1]["sink_direction"],
            tag=(direct.name, factor),
            source=net_module.input_node(net, direct.measured),
            driver=net_module.driver_node(direct.measured),
            sink=net_module.sink_node(direct.measured, 1))
        outcome, = yield direct.name, deck, [point]
        if not outcome.cached:
            direct.transients += outcome.attempts
            direct.sim_seconds += outcome.sim_seconds
        if outcome.error is not None:
            direct.error = f"{direct.name}: {outcome.error}"
            return
        found = outcome.result["edges"]
        if any(figures["short"] for figures in found):
            if factor >= 2 ** lengthenings:
                direct.error = (f"{direct.name}: stage {direct.measured} has not settled in a "
                                f"window lengthened {lengthenings} times")
                return
            factor *= 2.0
            continue
        direct.figures = {window["edge"]: {"driver": figures["driver"], "sink": figures["sink"]}
                          for window, figures in zip(plan["windows"], found)}
        break
    emulated = {edge: chain.runs[-1].figures[edge]["sink"]["delay"] for edge in chain.edges}
    measured = {edge: direct.figures[edge]["sink"]["delay"] for edge in chain.edges}
    try:
        direct.rows = agreement(emulated, measured)
    except CheckError as error:
        direct.error = f"{direct.name}: {error}"


# ---------------------------------------------------------------------------
# Time step
# ---------------------------------------------------------------------------

def step_limit(value):
    return max(step_check.LIMIT_LEAST, step_check.LIMIT_SHARE * abs(value))


def step_rows(coarse, fine):
    """Every figure of the settled run against the same run at a tenth of the step."""
    rows = []
    for edge in sorted(coarse):
        for place in ("driver", "sink"):
            for figure in FIGURES:
                try:
                    ours, theirs = coarse[edge][place][figure], fine[edge][place][figure]
                except (KeyError, TypeError):
                    raise CheckError(f"the {edge} edge gives no {place} {figure} at both steps") \
                        from None
                rows.append({"edge": edge, "place": place, "figure": figure, "coarse": ours,
                             "fine": theirs, "share": abs(ours - theirs) / step_limit(theirs)})
    return rows


def step_job(chain, deck, record):
    """Job that runs the chain's settled run again at a tenth of its step.

    record gets the rows and the worst share of the limit, or an error.
    """
    if not chain.settled or chain.plan is None:
        record["error"] = f"{chain.name}: no settled run to check the step on"
        return
    plan = chain.plan
    fine_step = chain.step * step_check.FINE_SHARE
    point = chain_module.run_point(chain.net, plan, fine_step,
                                   plan["windows"][-1]["sink_direction"],
                                   tag=(chain.name, "fine"))
    outcome, = yield chain.name, deck, [point]
    record["transients"] = 0 if outcome.cached else outcome.attempts
    record["sim_seconds"] = 0.0 if outcome.cached else outcome.sim_seconds
    if outcome.error is not None:
        record["error"] = f"{chain.name}: at a tenth of the step: {outcome.error}"
        return
    found = outcome.result["edges"]
    if any(figures["short"] for figures in found):
        record["error"] = f"{chain.name}: at a tenth of the step a sink has not settled"
        return
    fine = {window["edge"]: figures for window, figures in zip(plan["windows"], found)}
    try:
        rows = step_rows(chain.runs[-1].figures, fine)
    except CheckError as error:
        record["error"] = f"{chain.name}: {error}"
        return
    record["rows"] = rows
    record["step"] = chain.step
    record["worst"] = max(row["share"] for row in rows)
    top = max(rows, key=lambda row: row["share"])
    if top["share"] > 1.0:
        record["error"] = (f"{chain.name}: the {top['edge']} {top['place']} {top['figure']} moves "
                           f"from {top['coarse'] * 1e12:.4f} ps to {top['fine'] * 1e12:.4f} ps at a "
                           f"tenth of the {chain.step * 1e12:.3f} ps step, {top['share']:.2f} "
                           "times the limit")
