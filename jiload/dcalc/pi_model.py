# ---------------------------------------------------------------------------
# pi_model.py  Admittance moments, pi model and Elmore delays
# ---------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class PiModel:
    c2:  float
    rpi: float
    c1:  float


@dataclass(frozen=True)
class Elmore:
    resistance:  float
    capacitance: float
    delay:       float


def moments(network):
    """First three admittance moments y1, y2, y3 seen from the driver."""
    count = len(network.capacitance)
    y = [[capacitance, 0.0, 0.0] for capacitance in network.capacitance]

    # children first, each carried through its resistor to the parent
    for node in range(count - 1, 0, -1):
        y1, y2, y3 = y[node]
        r = network.resistance[node]
        above = y[network.parent[node]]
        above[0] += y1
        above[1] += y2 - r * y1 * y1
        above[2] += y3 - 2.0 * r * y1 * y2 + r * r * y1 ** 3
    return tuple(y[0])


def pi_model(network):
    y1, y2, y3 = moments(network)
    if y2 == 0.0 or y3 == 0.0:
        # no resistance, so the load is lumped at the driver
        return PiModel(y1, 0.0, 0.0)
    c1 = y2 * y2 / y3
    return PiModel(y1 - c1, -y3 * y3 / (y2 * y2 * y2), c1)


def elmore(network):
    """Path resistance, its effective capacitance and the Elmore delay of each sink."""
    count = len(network.capacitance)
    downstream = list(network.capacitance)
    for node in range(count - 1, 0, -1):
        downstream[network.parent[node]] += downstream[node]

    delays = []
    for sink in network.sinks:
        resistance = delay = 0.0
        node = sink
        while node:
            resistance += network.resistance[node]
            delay += network.resistance[node] * downstream[node]
            node = network.parent[node]
        capacitance = delay / resistance if resistance else 0.0
        delays.append(Elmore(resistance, capacitance, delay))
    return delays
