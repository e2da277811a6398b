# ---------------------------------------------------------------------------
# capacitance.py  Input pin capacitance by charge over swing
# ---------------------------------------------------------------------------

import itertools
from dataclasses import replace

from jiload.characterize import deck as deck_module
from jiload.characterize import timing
from jiload.characterize.function import Function, FunctionError
from jiload.spice import pool

# the input edge of the measurement, and the time left after it for the cell to settle
SLEW = 100e-12
SETTLE = 1e-9
STEP = 1e-12


def points(cell_sweep, load):
    """Rising and falling edges of each input, in every state that sensitises one of its
    arcs, or in every state of the other inputs for a pin that has none (a data input)."""
    found = []
    for pin in cell_sweep.inputs:
        states = list(dict.fromkeys(state for arc_sweep in cell_sweep.arcs
                                    if arc_sweep.arc.related_pin == pin
                                    for state in arc_sweep.arc.states))
        if not states:
            others = [other for other in cell_sweep.inputs if other != pin]
            states = [tuple(zip(others, levels))
                      for levels in itertools.product((0, 1), repeat=len(others))]
        for state in states:
            for input_edge in ("rise", "fall"):
                found.append(point(cell_sweep, pin, dict(state), input_edge, load,
                                   tag=(cell_sweep.cell, pin, state, input_edge)))
    return found


def output_points(cell_sweep, deck_text, pin, states):
    """A three-state output driven by a ramp with its driver off, in each of states (the
    levels of every input that disable it); deck_text has the output as a source."""
    inputs = list(cell_sweep.inputs) + [pin]
    driven = replace(cell_sweep, deck=deck_text, inputs=inputs, outputs=[], three_state=[],
                     held=[])
    return [point(driven, pin, dict(levels), input_edge, 0.0,
                  tag=(cell_sweep.cell, pin, levels, input_edge))
            for levels in states for input_edge in ("rise", "fall")]


def disabling_states(inputs, three_state):
    """Every state of the inputs in which the three_state function holds."""
    disabled = Function(three_state)
    unknown = sorted(set(disabled.pins) - set(inputs))
    if unknown:
        raise FunctionError(f"three_state {three_state!r} names {', '.join(unknown)}, which are "
                            "not input pins")
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        if disabled(**{name: state[name] for name in disabled.pins}):
            states.append(tuple(sorted(state.items())))
    return states


def point(cell_sweep, pin, state, input_edge, load, tag):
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
    # an output that the edge enables starts at the rail it leaves, as in its arc
    enabled = {}
    key = tuple(sorted(state.items()))
    if cell_sweep.three_state and cell_sweep.sensitised(pin, key, input_edge):
        enabled = timing.enabled_rails(cell_sweep, pin, key, input_edge)
    for name in cell_sweep.held:
        alters += deck_module.hold_alters(name, enabled.get(name), deck_module.RELEASE)
    stop = deck_module.START + ramp + SETTLE
    options = {"current": f"{deck_module.source(pin)}#branch",
               "from": 0.0, "to": stop, "vdd": vdd}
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
