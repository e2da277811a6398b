# ---------------------------------------------------------------------------
# spice_check.py  Wire delay and sink slew of one stage against ngspice
# ---------------------------------------------------------------------------

# The source swings 1 V, because the network is linear. A fall edge is
# simulated as a real fall and measured at the library's fall thresholds,
# so asymmetric thresholds would show where the calculator mirrors a rise.

import math
from dataclasses import dataclass
from importlib import resources
from string import Template

from jiload.dcalc import ceff
from jiload.dcalc.network import NetworkError, build
from jiload.spice import measure
from jiload.spice.ngspice import NgspiceError, Session
from jiload.wires.playback import SEGMENT, PlaybackError, ladder

# agreement of Jiload and ngspice, each figure, as a share of ngspice's value
BOUND = 0.05

VDD = 1.0

# time axis, by count
STEPS        = 10000   # steps over the ramp and the settling after it, at least
WIRE_STEPS   = 4       # steps across the largest sink branch time constant, at least
LEAD_STEPS   = 100     # steps at rest before the ramp starts
SETTLE       = 12      # drive time constants after the ramp ends

LAYOUTS = ("distributed", "lumped")
DECK = "decks/stage_wire.sp"


class SpiceCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figures:
    """Wire delay from the near node to one sink and that sink's slew."""
    wire_delay: float
    slew:       float


@dataclass(frozen=True)
class Simulation:
    edge:          str
    sink:          int
    layout:        str
    segments:      int          # segments of one branch (1 for the lumped layout)
    step:          float
    stop:          float
    shift:         float        # simulation time less Jiload's time
    figures:       Figures      # ngspice's wire delay and sink slew
    near_crossing: float        # near node at the output threshold, in Jiload's time
    near_slew:     float        # near node slew, in the library's slew measure
    sink_crossing: float        # sink at the output threshold, in Jiload's time


@dataclass(frozen=True)
class Comparison:
    edge:                  str
    jiload:                Figures
    spice:                 Figures
    wire_delay_difference: float   # (Jiload - ngspice) / ngspice
    slew_difference:       float
    bound:                 float
    simulation:            Simulation = None

    @property
    def agrees(self):
        return (abs(self.wire_delay_difference) <= self.bound
                and abs(self.slew_difference) <= self.bound)


# ---------------------------------------------------------------------------
# Jiload's side
# ---------------------------------------------------------------------------

def jiload_figures(stage, sink=0):
    try:
        figures = stage.sinks[sink]
    except IndexError:
        raise SpiceCheckError(f"{stage.edge}: the stage has no sink {sink}") from None
    return Figures(figures.wire_delay, figures.slew)


def single_pole(stage, sink=0):
    """True where the sink's figures are the single-pole response, not the Elmore fallback.

    The same tests as the calculator's load delay: a fitted ramp (no lumped
    load, no failed iteration) and an Elmore delay of at least 10^-3 of the
    driver slew.
    """
    figures = stage.sinks[sink]
    return (stage.method != "lumped" and not stage.fallbacks and figures.elmore > 0.0
            and not figures.elmore < stage.driver_slew * ceff.THRESHOLD)


# ---------------------------------------------------------------------------
# Network
# ---------------------------------------------------------------------------

def _fanout(stage):
    fanout = len(stage.sinks)
    if fanout < 1:
        raise SpiceCheckError(f"{stage.edge}: the stage has no sinks")
    return fanout


def branches(stage, tree_type, layout="distributed", segment=SEGMENT):
    """Resistors, node capacitances and sink nodes of the stage's wire.

    distributed: balanced_tree gives each sink a branch of R/f and C/f over
    length/f, and worst_case_tree one line of R and C over the whole length
    with every sink at its end; each line is cut into segments of at most
    segment um, each node holding half of the wire on either side.
    lumped: the network the calculator solved (network.build), with each
    branch's capacitance at its end.
    The driver pin capacitance sits at the near node and each sink pin
    capacitance at its sink node. Node names are ngspice node names.
    """
    if layout not in LAYOUTS:
        raise SpiceCheckError(f"layout {layout!r} is not one of {', '.join(LAYOUTS)}")
    if tree_type == "best_case_tree":
        raise SpiceCheckError("best_case_tree has no wire resistance, so there is no wire delay to check")
    fanout = _fanout(stage)
    pins = [sink.pin_capacitance for sink in stage.sinks]

    if layout == "lumped":
        try:
            net = build(tree_type, stage.wire_resistance, stage.wire_capacitance,
                        stage.driver_capacitance, pins)
        except NetworkError as error:
            raise SpiceCheckError(f"{stage.edge}: {error}") from None
        names = ["n_near"] + [f"n_x{node}" for node in range(1, len(net.parent))]
        resistors = [(names[net.parent[node]], names[node], net.resistance[node])
                     for node in range(1, len(net.parent))]
        capacitors = {}
        for node, farads in enumerate(net.capacitance):
            capacitors[names[node]] = capacitors.get(names[node], 0.0) + farads
        return resistors, capacitors, [names[node] for node in net.sinks], 1

    if tree_type == "balanced_tree":
        lines = [(stage.wire_resistance / fanout, stage.wire_capacitance / fanout,
                  stage.length / fanout, f"n_s{index}", f"n_b{index}_") for index in range(1, fanout + 1)]
        sink_nodes = [far for _, _, _, far, _ in lines]
    elif tree_type == "worst_case_tree":
        lines = [(stage.wire_resistance, stage.wire_capacitance, stage.length, "n_s1", "n_b1_")]
        sink_nodes = ["n_s1"] * fanout
    else:
        raise SpiceCheckError(f"tree_type {tree_type!r} is not balanced_tree, worst_case_tree "
                              "or best_case_tree")

    resistors, capacitors = [], {"n_near": stage.driver_capacitance}
    segments = None
    for resistance, capacitance, length, far, prefix in lines:
        try:
            rc = ladder(resistance, capacitance, length, segment)
        except PlaybackError as error:
            raise SpiceCheckError(f"{stage.edge}: {error}") from None
        segments = len(rc.resistors)

        def node(name, rc=rc, far=far, prefix=prefix):
            if name == rc.near:
                return "n_near"
            if name == rc.far:
                return far
            return prefix + name

        resistors += [(node(first), node(second), ohms) for first, second, ohms in rc.resistors]
        for name, farads in rc.capacitors.items():
            capacitors[node(name)] = capacitors.get(node(name), 0.0) + farads
    for name, farads in zip(sink_nodes, pins):
        capacitors[name] = capacitors.get(name, 0.0) + farads
    return resistors, capacitors, sink_nodes, segments


def render(stage, tree_type, shift, layout="distributed", segment=SEGMENT, name=None):
    """Deck text of the stage, its ramp starting at t0 + shift, and the sink nodes."""
    if stage.edge not in ("rise", "fall"):
        raise SpiceCheckError(f"edge {stage.edge!r} is not rise or fall")
    for label, value in (("drive resistance", stage.rd), ("ramp width dt", stage.dt)):
        if not (math.isfinite(value) and value > 0.0):
            raise SpiceCheckError(f"{stage.edge}: the stage has no fitted driver ramp "
                                  f"({label} {value!r}, method {stage.method})")
    resistors, capacitors, sink_nodes, segments = branches(stage, tree_type, layout, segment)
    lines = [f"r{index} {first} {second} {ohms:.15g}"
             for index, (first, second, ohms) in enumerate(resistors, 1)]
    lines += [f"c{index} {node} 0 {farads:.15g}"
              for index, (node, farads) in enumerate(sorted(capacitors.items()), 1) if farads > 0.0]
    start, end = (0.0, VDD) if stage.edge == "rise" else (VDD, 0.0)
    t_start = stage.t0 + shift
    template = Template(resources.files("jiload.spice").joinpath(DECK).read_text())
    text = template.substitute(name=name or f"{stage.edge} {layout} {tree_type}",
                               v_start=f"{start:g}", v_end=f"{end:g}", rd=f"{stage.rd:.15g}",
                               t_start=f"{t_start:.15g}", t_end=f"{t_start + stage.dt:.15g}",
                               network="\n".join(lines))
    return text, sink_nodes, segments


# ---------------------------------------------------------------------------
# Time axis
# ---------------------------------------------------------------------------

def time_constants(stage, tree_type):
    """The drive time constant and the largest sink branch time constant, from the stage's wire.

    The drive one, (Rd + path resistance) times the whole capacitance, bounds
    every node's Elmore delay from above. The branch one is the path
    resistance times the capacitance behind it, the wire's own lumped at the end.
    """
    fanout = _fanout(stage)
    pins = [sink.pin_capacitance for sink in stage.sinks]
    if tree_type == "balanced_tree":
        path = stage.wire_resistance / fanout
        behind = stage.wire_capacitance / fanout + max(pins)
    else:
        path = stage.wire_resistance
        behind = stage.wire_capacitance + sum(pins)
    total = stage.driver_capacitance + stage.wire_capacitance + sum(pins)
    return (stage.rd + path) * total, path * behind


def time_axis(stage, tree_type, step_scale=1.0):
    """Step, stop time and the shift that starts the ramp after LEAD_STEPS steps."""
    drive, wire = time_constants(stage, tree_type)
    if not (wire > 0.0 and drive > 0.0):
        raise SpiceCheckError(f"{stage.edge}: the wire has no time constant to resolve")
    span = stage.dt + SETTLE * drive
    step = min(span / STEPS, wire / WIRE_STEPS) * step_scale
    lead = LEAD_STEPS * step
    return step, lead + span, lead - stage.t0


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def measure_thresholds(thresholds):
    """The measurement's thresholds from the library's, as shares of the swing.

    measure.edge multiplies its slew by slew_derate, while the library's
    slew is the measured one divided by slew_derate_from_library.
    """
    return {"delay_in": thresholds.vth, "delay_out": thresholds.vth,
            "slew_low": thresholds.vl, "slew_high": thresholds.vh,
            "slew_derate": 1.0 / thresholds.derate}


def simulate(stage, tree_type, thresholds, sink=0, layout="distributed", segment=SEGMENT,
             step_scale=1.0, stop=None, session=None):
    """ngspice's wire delay and slew at one sink of the stage.

    stop, when given, replaces the stop time of the time axis; it is in
    Jiload's time, seconds after the input's crossing (a test uses it to cut
    the run short). A crossing that is missing or a sink that has not settled
    is an error, never a value.
    """
    where = f"{stage.edge} edge, sink {sink}, {layout} {tree_type}"
    if not 0 <= sink < _fanout(stage):
        raise SpiceCheckError(f"{where}: the stage has {len(stage.sinks)} sinks")
    step, full_stop, shift = time_axis(stage, tree_type, step_scale)
    stop = full_stop if stop is None else stop + shift
    text, sink_nodes, segments = render(stage, tree_type, shift, layout, segment)
    direction = stage.edge
    levels = measure_thresholds(thresholds)
    start = stage.t0 + shift

    session = session or Session()
    try:
        session.load(text)
        session.tran(step, stop, step)
        time = session.vector("time")
        source = session.vector("n_in")
        near = session.vector("n_near")
        far = session.vector(sink_nodes[sink])
    except NgspiceError as error:
        raise SpiceCheckError(f"{where}: {error}") from None
    try:
        wire = measure.edge(time, near, far, VDD, direction, direction, levels, start)
        drive = measure.edge(time, source, near, VDD, direction, direction, levels, start)
    except measure.MeasureError as error:
        raise SpiceCheckError(f"{where}: {error} (stop {stop - shift:.6g} s in Jiload's time)") from None
    figures = Figures(wire["delay"], wire["slew"])
    return Simulation(stage.edge, sink, layout, segments, step, stop, shift, figures,
                      drive["sink_time"] - shift, drive["slew"], wire["sink_time"] - shift)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def _time(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not value > 0.0:
        raise SpiceCheckError(f"{what} {value!r} is not a positive time, so it cannot be compared")
    return float(value)


def compare(jiload, spice, bound=BOUND, edge="", simulation=None):
    """Jiload's figures beside ngspice's and their relative differences.

    A figure on either side that is missing, not finite or not positive is
    an error, so a figure that could not be measured never passes.
    """
    where = f"{edge} edge: " if edge else ""
    if jiload is None or spice is None:
        raise SpiceCheckError(f"{where}{'Jiload' if jiload is None else 'ngspice'} gave no figures")
    differences = []
    for name in ("wire_delay", "slew"):
        ours = _time(getattr(jiload, name, None), f"{where}Jiload {name}")
        theirs = _time(getattr(spice, name, None), f"{where}ngspice {name}")
        differences.append((ours - theirs) / theirs)
    return Comparison(edge, jiload, spice, differences[0], differences[1], bound, simulation)


def check(stage, tree_type, thresholds, sink=0, layout="distributed", bound=BOUND, **options):
    """Simulate one sink of the stage and compare its figures with Jiload's."""
    simulation = simulate(stage, tree_type, thresholds, sink, layout, **options)
    return compare(jiload_figures(stage, sink), simulation.figures, bound, stage.edge, simulation)
