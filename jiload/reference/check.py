# ---------------------------------------------------------------------------
# check.py  Seven-stage chain and time-step check of the emulation
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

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


def direct_plan(direct, output_edge, profile, guide, delays, factor):
    """A ramp into the first stage for one edge, in a transient of its own from the
    operating point as in the emulation, measured at the measured stage.

    The run may stop once the edge has had the emulation's delays through the stages
    before the measured one and then two spans.
    """
    net = direct.chain.net
    arrival = sum(delays[edge] for edge in stage_edges(net, profile.direction,
                                                       direct.measured - 1))
    nodes = {"source": net_module.input_node(net, direct.measured),
             "driver": net_module.driver_node(direct.measured),
             "sink": net_module.sink_node(direct.measured, 1)}
    return chain_module.edge_plan(net, output_edge, profile, guide, factor, arrival=arrival,
                                  spans=2.0, nodes=nodes)


def direct_job(direct, deck, guide, lengthenings=chain_module.LENGTHENINGS):
    """Job for the pool's scheduler: the chain of identical stages, measured at one stage.

    It follows the emulated chain's own job, whose settled delays size its runs.
    """
    chain = direct.chain
    net = chain.net
    if not chain.settled or net.edge_triggered:
        direct.error = f"{direct.name}: the emulated chain gave no settled delays to check"
        return
    delays = chain.delays(chain.runs[-1])
    profiles = chain_module.first_profiles(net, chain.edges, guide)
    factors = {edge: 1.0 for edge in chain.edges}
    record = {}
    found = yield from chain_module.measure_runs(
        direct.name, net, deck, chain.step, list(chain.edges),
        lambda edge: direct_plan(direct, edge, profiles[edge], guide, delays, factors[edge]),
        factors, lengthenings, record)
    direct.transients += record.get("transients", 0)
    direct.sim_seconds += record.get("sim_seconds", 0.0)
    if found is None:
        direct.error = record["error"]
        return
    direct.figures = {window["edge"]: {"driver": figures["driver"], "sink": figures["sink"]}
                      for edge in chain.edges for window, figures in found[edge][1]}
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
    if not chain.settled or not chain.plans:
        record["error"] = f"{chain.name}: no settled run to check the step on"
        return
    fine_step = chain.step * step_check.FINE_SHARE
    plans = list(chain.plans.values())
    points = [chain_module.run_point(chain.net, plan, fine_step,
                                     plan["windows"][-1]["sink_direction"],
                                     tag=(chain.name, "fine", number))
              for number, plan in enumerate(plans)]
    outcomes = yield chain.name, deck, points
    record["transients"] = sum(0 if outcome.cached else outcome.attempts for outcome in outcomes)
    record["sim_seconds"] = sum(0.0 if outcome.cached else outcome.sim_seconds
                                for outcome in outcomes)
    fine = {}
    for plan, outcome in zip(plans, outcomes):
        if outcome.error is not None:
            record["error"] = f"{chain.name}: at a tenth of the step: {outcome.error}"
            return
        for window, figures in zip(plan["windows"], outcome.result["edges"]):
            if figures["short"]:
                record["error"] = f"{chain.name}: at a tenth of the step a sink has not settled"
                return
            fine[window["edge"]] = figures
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
