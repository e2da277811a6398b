# ---------------------------------------------------------------------------
# capacitance.py  Input pin capacitance by charge over swing
# ---------------------------------------------------------------------------

from jiload.characterize import deck as deck_module
from jiload.characterize.function import output_direction
from jiload.spice import pool

# the input edge of the measurement, and the time left after it for the cell to settle
SLEW = 100e-12
SETTLE = 1e-9
STEP = 1e-12


def points(cell_sweep, load):
    """Rising and falling edges of each input, in every state that sensitises one of its arcs."""
    found = []
    for arc_sweep in cell_sweep.arcs:
        arc = arc_sweep.arc
        for state_index, state in enumerate(arc.states):
            for input_edge in ("rise", "fall"):
                found.append(point(cell_sweep, arc.related_pin, dict(state), input_edge, load,
                                   tag=(cell_sweep.cell, arc.related_pin, state, input_edge),
                                   output=arc.output,
                                   output_edge=output_direction(input_edge,
                                                                arc.senses[state_index])))
    return found


def point(cell_sweep, pin, state, input_edge, load, tag, output=None, output_edge=None):
    vdd = cell_sweep.vdd
    ramp = deck_module.ramp_time(SLEW)
    alters = []
    for other in cell_sweep.inputs:
        if other == pin:
            start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        else:
            start = end = vdd * state[other]
        alters.append(deck_module.source_alter(other, start, end, ramp))
    for name in cell_sweep.outputs:
        alters.append(deck_module.load_alter(name, load))
    stop = deck_module.START + ramp + SETTLE
    options = {"current": f"{deck_module.source(pin)}#branch",
               "from": 0.0, "to": stop, "vdd": vdd}
    if output is not None:
        options["output"] = deck_module.node(output)
        options["output_edge"] = output_edge
    return pool.Point(alters=alters, stop=stop, step=STEP, measure="charge", options=options,
                      tag=tag)


def pin_figures(outcomes, inputs, vdd):
    """Rise, fall and mean capacitance of each input, the largest over its states."""
    figures = {pin: {"rise": [], "fall": []} for pin in inputs}
    errors = []
    for tag, outcome in outcomes.items():
        cell, pin, state, input_edge = tag
        if outcome.error is not None:
            state_text = ", ".join(f"{name}={level}" for name, level in state) or "none"
            errors.append(f"{cell} pin {pin} {input_edge} capacitance, side state {state_text}: "
                          f"{outcome.error}")
            continue
        figures[pin][input_edge].append(abs(outcome.result["charge"]) / vdd)
    result = {}
    for pin, edges in figures.items():
        if not edges["rise"] or not edges["fall"]:
            if not errors:
                errors.append(f"pin {pin} has no capacitance measurement")
            continue
        rise, fall = max(edges["rise"]), max(edges["fall"])
        result[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                       "capacitance": 0.5 * (rise + fall)}
    return result, errors
