# ---------------------------------------------------------------------------
# step_check.py  Time step of a delay point and the check that guards it
# ---------------------------------------------------------------------------

import copy
import math
from collections.abc import Mapping
from dataclasses import dataclass, replace

# Largest time step of a point, from its input ramp (0 to 100% time) and its load. At small
# loads the output stage sets the step whatever the ramp, because a buffered output edge stays
# near 20 to 90 ps however slow the input, and the step grows with load only at the pace of
# the strongest studied driver (buf_8). A study kept outside the repository ran the six cells
# with the cubic crossings of measure.py at the corners of every arc's kit grid and at 338
# points inside the grids, where these constants met the limit with worst shares of 0.34 and
# 0.47. They sit one step below the cheapest rule that kept a margin of two (0.12, 0.03 ps/fF,
# 1.2 ps, 22.5 ps, worst share 0.497), for headroom. Every jiload lib run checks the rule again.
STEP_LEAST      = 1.15e-12
STEP_MOST       = 20e-12
STEP_PER_FARAD  = 0.03e-12 / 1e-15
STEP_RAMP_SHARE = 0.11

# the check: the same point at a tenth of the step, within 0.1% or 0.1 ps of it
FINE_SHARE      = 0.1
LIMIT_SHARE     = 1e-3
LIMIT_LEAST     = 0.1e-12
FIGURES         = ("delay", "slew")


class StepCheckError(ValueError):
    """Two results that cannot be compared: a figure or output missing, or not a number."""


def time_step(ramp, load):
    """Largest time step of a delay point, in seconds, from its ramp and its load (F)."""
    if not (math.isfinite(ramp) and ramp > 0.0):
        raise ValueError(f"ramp must be a positive time, not {ramp!r}")
    if not (math.isfinite(load) and load >= 0.0):
        raise ValueError(f"load must be a capacitance of at least 0, not {load!r}")
    step = min(STEP_RAMP_SHARE * ramp, STEP_PER_FARAD * load)
    return min(max(step, STEP_LEAST), STEP_MOST)


def fixed_points(index_slew, index_load):
    """The (slew, load) pairs of an arc on which its step is checked: the grid's corners."""
    slews = sorted({index_slew[0], index_slew[-1]})
    loads = sorted({index_load[0], index_load[-1]})
    return [(slew, load) for slew in slews for load in loads]


def fine(point, tag=None):
    """A copy of point with a tenth of its step, and of its max step where it holds one apart.

    Alters, stop, stop condition, parameters and measurement stay as they are. The tag
    stays too unless tag is given, so a fine point must not share one pool run with its
    coarse point, whose outcome it would replace.
    """
    changes = {"step": point.step * FINE_SHARE}
    for name in ("max_step", "tmax"):
        if getattr(point, name, None) is not None:
            changes[name] = getattr(point, name) * FINE_SHARE
    if tag is not None:
        changes["tag"] = tag
    return replace(copy.deepcopy(point), **changes)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    """The figure with the largest error, as a share of its limit (above 1 misses it)."""
    share: float
    figure: str
    output: str
    coarse: float
    fine: float
    limit: float

    @property
    def error(self):
        return abs(self.coarse - self.fine)

    @property
    def passed(self):
        return self.share <= 1.0


def limit(fine_value):
    return max(LIMIT_SHARE * abs(fine_value), LIMIT_LEAST)


def _by_output(result, side):
    """{output: figures}, with None as the one output of a result that is not keyed by output."""
    if not isinstance(result, Mapping):
        raise StepCheckError(f"the {side} result is a {type(result).__name__}, not a mapping")
    if not result:
        raise StepCheckError(f"the {side} result is empty")
    nested = [isinstance(value, Mapping) for value in result.values()]
    if all(nested):
        return dict(result)
    if any(nested):
        raise StepCheckError(f"the {side} result mixes outputs and figures: {sorted(map(str, result))}")
    return {None: result}


def _value(figures, figure, side, output):
    where = f" of output {output}" if output is not None else ""
    if figure not in figures:
        raise StepCheckError(f"the {side} result has no {figure}{where}")
    value = figures[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StepCheckError(f"the {side} {figure}{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise StepCheckError(f"the {side} {figure}{where} is {value!r}")
    return float(value)


def compare(coarse, fine_result, figures=None):
    """Largest error of delay and slew between two results as a share of the limit.

    Each result is {"delay": s, "slew": s, ...} or {output: {"delay": s, "slew": s, ...}}.
    The limit is max(0.1% of the fine value, 0.1 ps). A missing output or figure, outputs
    that differ, or a value that is not a finite number raise StepCheckError.
    """
    coarse_outputs = _by_output(coarse, "coarse")
    fine_outputs = _by_output(fine_result, "fine")
    if set(coarse_outputs) != set(fine_outputs):
        def names(outputs):
            return "one unnamed output" if None in outputs else ", ".join(sorted(outputs))
        raise StepCheckError(f"the coarse result has {names(coarse_outputs)} and the fine "
                             f"result has {names(fine_outputs)}")
    worst = None
    for output in sorted(coarse_outputs, key=lambda name: "" if name is None else name):
        for figure in figures or FIGURES:
            coarse_value = _value(coarse_outputs[output], figure, "coarse", output)
            fine_value = _value(fine_outputs[output], figure, "fine", output)
            bound = limit(fine_value)
            share = abs(coarse_value - fine_value) / bound
            if worst is None or share > worst.share:
                worst = Comparison(share, figure, output, coarse_value, fine_value, bound)
    return worst


def point_name(point):
    """The point's tag as text, times and loads as they are written in the tag."""
    def text(part):
        if isinstance(part, (tuple, list)):
            return " ".join(text(item) for item in part)
        if isinstance(part, float):
            return f"{part:.6g}"
        return str(part)
    return text(point.tag) if point.tag is not None else "untagged point"


def verdict(point, comparison, name=None):
    """None when the comparison meets the limit, else the error text naming point and figure."""
    if comparison.passed:
        return None
    what = comparison.figure if comparison.output is None else f"{comparison.output} {comparison.figure}"
    return (f"{name or point_name(point)}: time step {point.step * 1e12:.4g} ps is too coarse: "
            f"{what} is {comparison.coarse * 1e12:.4f} ps against {comparison.fine * 1e12:.4f} ps "
            f"at a tenth of the step, off by {comparison.error * 1e12:.4f} ps, "
            f"{comparison.share:.2f} times the limit of {comparison.limit * 1e12:.4f} ps "
            f"(0.1% or 0.1 ps, whichever is larger)")
