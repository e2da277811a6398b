# ---------------------------------------------------------------------------
# estimate.py  Jiload's estimate of a net at its fixed-point slew
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from jiload import kit
from jiload.dcalc.stage import Calculator, StageError
from jiload.liberty import reader

# the fixed point: steps, and the largest move of a settled slew (the larger of the two)
STEPS = 12
SLEW_SHARE = 5e-4
SLEW_FLOOR = 0.05e-12

# first input slew of the iteration
START_SLEW = 100e-12


class EstimateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Estimate:
    """Jiload's stage of each output edge at the fixed point's input slews."""
    label:      str
    input_slew: dict        # by input edge, s
    stages:     dict        # by output edge
    steps:      int

    def figures(self, output_edge):
        stage = self.stages[output_edge]
        first = stage.sinks[0]
        return {"driver_delay": stage.gate_delay,
                "sink_delay": stage.gate_delay + first.wire_delay,
                "sink_slew": first.slew}


def slew_limit(slew):
    return max(SLEW_FLOOR, SLEW_SHARE * abs(slew))


def slew_settled(previous, current):
    """True when every input edge's slew moved by no more than its limit."""
    return all(abs(current[edge] - previous[edge]) <= slew_limit(current[edge]) for edge in current)


def stages_at(calculator, net, slews):
    """Stage of each output edge, each at the slew of the input edge that makes it."""
    stages = {}
    sense = calculator_sense(calculator, net)
    for edge in net.edges:
        slew = slews["rise"] if net.edge_triggered else slews[edge.input_edge]
        try:
            found = calculator.arc(kit.full_name(net.cell), net.pin, net.related_pin, slew,
                                   net.fanout, sense=sense, timing_type=net.timing_type,
                                   edges=(edge.output_edge,))
        except (StageError, ValueError, ArithmeticError) as error:
            raise EstimateError(f"{net.name}: {calculator.label}: {error}") from None
        stages[edge.output_edge] = found[edge.output_edge]
    return stages


def calculator_sense(calculator, net):
    """The timing_sense that picks the principal arc's group, where the cell has several."""
    groups = [arc for arc in reader.timing_tables(calculator.library, kit.full_name(net.cell),
                                                  net.pin)
              if arc["related_pin"] == net.related_pin and arc["timing_type"] == net.timing_type]
    return net.sense if len(groups) > 1 else None


def fixed_point(calculator, net, steps=STEPS, start=START_SLEW):
    """The input slews at which each sink slew comes back as the input slew of its edge.

    Each output edge's first sink slew becomes the next input slew of the edge of the same
    direction, so an inverting arc's two edges iterate together. An edge-triggered arc has
    one slew, the rising sink slew fed to the rising clock, which both edges use.
    """
    slews = {"rise": start} if net.edge_triggered else {edge.input_edge: start for edge in net.edges}
    for step in range(1, steps + 1):
        stages = stages_at(calculator, net, slews)
        following = {edge: stages[edge].sinks[0].slew for edge in slews}
        for edge, value in following.items():
            if not (math.isfinite(value) and value > 0.0):
                raise EstimateError(f"{net.name}: {calculator.label}: sink slew {value!r} of the "
                                    f"{edge} edge is not a positive time")
        if slew_settled(slews, following):
            return Estimate(calculator.label, following, stages_at(calculator, net, following),
                            step)
        slews = following
    text = ", ".join(f"{edge} {slews[edge] * 1e12:.4f} ps" for edge in slews)
    raise EstimateError(f"{net.name}: {calculator.label}: the input slew has not settled after "
                        f"{steps} steps ({text})")


def at_slews(calculator, net, slews):
    """The estimate at given input slews, such as another estimate's fixed point."""
    return Estimate(calculator.label, dict(slews), stages_at(calculator, net, slews), 0)


class LabelledCalculator(Calculator):
    def __init__(self, label, library, group, group_settings, sink_libraries=()):
        super().__init__(library, group, group_settings, sink_libraries)
        self.label = label


def calculators(project, kit_library, group_name, cell):
    """Jiload on the project's Liberty and on the kit's, with the project's wire_load group.

    A cell missing from the project's Liberty gives no project calculator.
    """
    groups = reader.wire_load_groups(project)
    if group_name not in groups:
        raise EstimateError(f"the project's Liberty has no wire_load group {group_name}")
    group = dict(groups[group_name], name=group_name)
    settings = reader.library_settings(project)
    found = {}
    if kit.full_name(cell) in reader.cell_names(project):
        found["project"] = LabelledCalculator("project", project, group, settings)
    if kit.full_name(cell) in reader.cell_names(kit_library):
        found["kit"] = LabelledCalculator("kit", kit_library, group, settings,
                                          sink_libraries=[project])
    if not found:
        raise EstimateError(f"{cell} is in neither Liberty")
    return found


def at_length(calculator, fanout, length):
    """The same calculator with a wire of the given length in um at the fanout."""
    group = dict(calculator.group, fanout_length=[(fanout, length)], slope=0.0)
    return LabelledCalculator(f"{calculator.label} at {length:g} um", calculator.library, group,
                              calculator.group_settings, calculator.sink_libraries)
