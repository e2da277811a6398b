# ---------------------------------------------------------------------------
# network.py  Wire-load RC network of one net
# ---------------------------------------------------------------------------

from dataclasses import dataclass

TREE_TYPES = ("balanced_tree", "worst_case_tree", "best_case_tree")


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Network:
    """RC tree rooted at the driver pin, node 0.

    Node i (i > 0) hangs from parent[i] through resistance[i], every parent
    comes before its children, and capacitance[i] is grounded at node i.
    sinks[k] is the node of the k-th receiver pin.
    """
    tree_type:   str
    parent:      tuple
    resistance:  tuple
    capacitance: tuple
    sinks:       tuple


def build(tree_type, wire_resistance, wire_capacitance, driver_capacitance, sink_capacitances):
    """The network that OpenSTA's wire-load estimate stands for.

    balanced_tree gives each sink its own branch of R/f and C/f with the
    branch capacitance at the sink. worst_case_tree puts the whole wire and
    every sink behind one resistor, and best_case_tree has no resistance.
    The driver pin's own capacitance sits at the near node in all three.
    """
    sinks = [float(value) for value in sink_capacitances]
    if not sinks:
        raise NetworkError("a net needs at least one sink")
    for name, value in (("wire resistance", wire_resistance), ("wire capacitance", wire_capacitance),
                        ("driver pin capacitance", driver_capacitance)):
        if not value >= 0:
            raise NetworkError(f"{name} {value} is negative or not a number")
    if not all(value >= 0 for value in sinks):
        raise NetworkError("a sink pin capacitance is negative or not a number")

    # balanced tree, one branch a sink
    if tree_type == "balanced_tree":
        fanout = len(sinks)
        parent = (None,) + (0,) * fanout
        resistance = (0.0,) + (wire_resistance / fanout,) * fanout
        capacitance = (driver_capacitance,) + tuple(wire_capacitance / fanout + pin for pin in sinks)
        return Network(tree_type, parent, resistance, capacitance, tuple(range(1, fanout + 1)))

    # worst case, all of the load behind the wire
    if tree_type == "worst_case_tree":
        far = wire_capacitance + sum(sinks)
        return Network(tree_type, (None, 0), (0.0, wire_resistance), (driver_capacitance, far),
                       (1,) * len(sinks))

    # best case, no resistance
    if tree_type == "best_case_tree":
        total = driver_capacitance + wire_capacitance + sum(sinks)
        return Network(tree_type, (None,), (0.0,), (total,), (0,) * len(sinks))

    raise NetworkError(f"tree_type {tree_type!r} is not one of {', '.join(TREE_TYPES)}")
