# ---------------------------------------------------------------------------
# playback.py  Fitted wire ladder against the extracted RC network
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from importlib import resources
from string import Template

from jiload.spice import measure
from jiload.spice.ngspice import Session

# drive of both networks
SOURCE_OHM = 1000.0
RAMP       = 20e-12
START      = 10e-12
VDD        = 1.8

THRESHOLDS = {"delay_in": 0.5, "delay_out": 0.5, "slew_low": 0.2, "slew_high": 0.8,
              "slew_derate": 1.0}

# agreement of the two networks, each figure
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12

# longest ladder segment in um
SEGMENT = 10.0

# time axis, by count: the run lasts this many source-plus-wire time
# constants and takes at least this many steps
TIME_CONSTANTS = 10
STEPS = 4000


class PlaybackError(RuntimeError):
    pass


@dataclass
class RC:
    """A wire as resistors between named nodes and a capacitor to ground at each node."""
    resistors: list
    capacitors: dict
    near: str
    far: str

    @property
    def resistance(self):
        return sum(ohms for _, _, ohms in self.resistors)

    @property
    def capacitance(self):
        return sum(self.capacitors.values())


def spread(resistors, capacitance, near, far):
    """Capacitors for a resistor chain, each node taking half the wire on either side.

    A wire of one width has its resistance in proportion to its length, so the
    resistance on either side of a node gives the share of the capacitance it holds.
    """
    total = sum(ohms for _, _, ohms in resistors)
    if not total > 0.0:
        raise PlaybackError("the network has no resistance")
    if not capacitance > 0.0:
        raise PlaybackError("the network has no capacitance")
    share = {}
    for first, second, ohms in resistors:
        share[first] = share.get(first, 0.0) + ohms / 2.0
        share[second] = share.get(second, 0.0) + ohms / 2.0
    for name in (near, far):
        if name not in share:
            raise PlaybackError(f"node {name} is on no resistor")
    return RC(list(resistors), {name: capacitance * part / total for name, part in share.items()},
              near, far)


def ladder(resistance, capacitance, length, segment=SEGMENT):
    """The fitted wire as a uniform chain of segments of at most segment um."""
    count = max(1, math.ceil(length / segment - 1e-9))
    names = [f"{index}" for index in range(count + 1)]
    resistors = [(names[index], names[index + 1], resistance / count) for index in range(count)]
    return spread(resistors, capacitance, names[0], names[-1])


def extracted(network, capacitance, length, width, near="A", far="B"):
    """Magic's resistor network with its extracted capacitance placed by node location.

    Magic writes every node of its resistance extraction with no capacitance,
    so each label node takes the wire from halfway to its neighbours (to the
    wire's end for the end labels). Locations are Magic's lower-left label
    corners, scaled so that the near and far labels sit where they were drawn.
    """
    if not capacitance > 0.0:
        raise PlaybackError("the network has no capacitance")
    locations = network.locations
    for name in set(network.nodes) | {near, far}:
        if name not in locations:
            raise PlaybackError(f"node {name} has no location")
    if len({y for _, y in locations.values()}) != 1:
        raise PlaybackError("the label nodes do not lie on one straight wire")
    origin, end = locations[near][0], locations[far][0]
    if not end > origin:
        raise PlaybackError(f"far node {far} does not lie past near node {near}")

    scale = (length - width) / (end - origin)
    centre = {name: (x - origin) * scale + width / 2.0 for name, (x, _) in locations.items()}
    order = sorted(centre, key=centre.get)
    if order[0] != near or order[-1] != far:
        raise PlaybackError(f"a node lies outside the wire from {near} to {far}")
    points = [centre[name] for name in order]
    if any(second <= first for first, second in zip(points, points[1:])):
        raise PlaybackError("two label nodes share a location")

    bounds = [0.0] + [(first + second) / 2.0 for first, second in zip(points, points[1:])] + [length]
    capacitors = {name: capacitance * (bounds[index + 1] - bounds[index]) / length
                  for index, name in enumerate(order)}
    return RC(list(network.resistors), capacitors, near, far)


def node_name(name, rc):
    if name == rc.near:
        return "n_near"
    if name == rc.far:
        return "n_far"
    return "n_" + name.lower()


def render(rc, name):
    lines = [f"r{index} {node_name(first, rc)} {node_name(second, rc)} {ohms:.12g}"
             for index, (first, second, ohms) in enumerate(rc.resistors, 1)]
    lines += [f"c{index} {node_name(node, rc)} 0 {farads * 1e-15:.12g}"
              for index, (node, farads) in enumerate(sorted(rc.capacitors.items()), 1)]
    template = Template(resources.files("jiload.spice").joinpath("decks/wire.sp").read_text())
    return template.substitute(name=name, vdd=f"{VDD:g}", t0=f"{START:g}", ramp=f"{RAMP:g}",
                               rsource=f"{SOURCE_OHM:g}", network="\n".join(lines))


def time_axis(rc):
    # The source resistance and the whole wire resistance times the whole wire
    # capacitance bounds the far end's Elmore delay from above.
    bound = (SOURCE_OHM + rc.resistance) * rc.capacitance * 1e-15
    stop = START + RAMP + TIME_CONSTANTS * bound
    return stop / STEPS, stop


def simulate(rc, name, session=None):
    """Delay from the source's 50% to the far end's 50%, and the far end's 20 to 80% slew."""
    session = session or Session()
    step, stop = time_axis(rc)
    session.load(render(rc, name))
    session.tran(step, stop, min(step, RAMP / 4))
    time = session.vector("time")
    try:
        figures = measure.edge(time, session.vector("n_in"), session.vector("n_far"), VDD,
                               "rise", "rise", THRESHOLDS, START)
    except measure.MeasureError as error:
        raise PlaybackError(f"{name}: {error}") from None
    return {"delay": figures["delay"], "slew": figures["slew"]}


def bound(reference):
    return max(BOUND_SHARE * abs(reference), BOUND_FLOOR)


def agrees(reference, played):
    """The played-back figure lies within 5% or 2 ps of the extracted one."""
    for value in (reference, played):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0):
            raise PlaybackError(f"figure {value!r} is not a positive time")
    return abs(played - reference) <= bound(reference)
