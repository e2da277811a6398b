# ---------------------------------------------------------------------------
# test_refine.py  Grid refinement at grid-cell centres
# ---------------------------------------------------------------------------

import pytest

from jiload.characterize import refine, timing
from jiload.characterize.function import arcs
from jiload.spice import pool

PS = 1e-12


# ---------------------------------------------------------------------------
# Half bound
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [
    (100 * PS, 2.5 * PS),     # percentage governs
    (40 * PS, 1.0 * PS),      # where the two meet
    (10 * PS, 1.0 * PS),      # floor governs
])
def test_half_bound(value, expected):
    assert refine.half_bound(value) == pytest.approx(expected)


# ---------------------------------------------------------------------------
# Centre rule
# ---------------------------------------------------------------------------

def flat_table(value):
    return lambda slew, load: value


@pytest.mark.parametrize("offset, over", [(1.01, True), (0.99, False)])
def test_centre_just_past_and_inside_half_bound(offset, over):
    corner = 200 * PS
    simulated = corner / (1 - refine.HALF_PERCENT / 100 * offset)
    error = refine.centre_error([0.0, 1.0], [0.0, 1.0], 0, 0, flat_table(corner), simulated)
    assert (error > 1.0) is over


def test_centre_bilinear_on_corners_that_all_differ():
    values = {(0.0, 0.0): 100 * PS, (0.0, 2.0): 160 * PS, (1.0, 0.0): 130 * PS, (1.0, 2.0): 220 * PS}
    table = lambda slew, load: values[(slew, load)]
    exact = (100 + 160 + 130 + 220) / 4 * PS
    assert refine.centre_error([0.0, 1.0], [0.0, 2.0], 0, 0, table, exact) == pytest.approx(0.0)


def test_bilinear_off_centre_by_hand():
    # corners 10, 20 (load high), 30 (slew high), 50; u = 0.25, v = 0.75
    value = refine.bilinear(0.25, 1.5, 0.0, 1.0, 0.0, 2.0, 10.0, 20.0, 30.0, 50.0)
    expected = 10 * 0.75 * 0.25 + 30 * 0.25 * 0.25 + 20 * 0.75 * 0.75 + 50 * 0.25 * 0.75
    assert value == pytest.approx(expected)
    assert value == pytest.approx(24.375)


def test_centre_in_the_last_interval_of_both_axes():
    index_slew, index_load = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]
    values = {(s, l): (70 + 30 * s + 20 * l + 10 * s * l + 10 * s * s) * PS
              for s in index_slew for l in index_load}
    table = lambda slew, load: values[(slew, load)]
    corners = [values[(1.0, 2.0)], values[(1.0, 5.0)], values[(3.0, 2.0)], values[(3.0, 5.0)]]
    exact = sum(corners) / 4
    assert refine.centre_error(index_slew, index_load, 1, 1, table, exact) == pytest.approx(0.0)
    assert refine.centre_error(index_slew, index_load, 1, 1, table, exact * 1.03) > 1.0


def bump_model(height):
    """A bilinear surface plus a bump that is zero on every grid line."""
    def model(slew, load):
        u, v = slew % 1.0, load % 1.0
        return (100 + 20 * slew + 30 * load + 5 * slew * load) * PS + height * 16 * u * (1 - u) * v * (1 - v)
    return model


def test_centre_caught_where_edge_midpoints_hold():
    # the edge midpoints lie on grid lines, so only the centre shows the bump
    model = bump_model(4 * PS)
    index = [0.0, 1.0]
    errors = refine.axis_errors(index, index, 0, 0, model, model)
    assert errors["slew"] == pytest.approx(0.0) and errors["load"] == pytest.approx(0.0)
    assert refine.centre_error(index, index, 0, 0, model, model(0.5, 0.5)) > 1.0


def test_axis_with_the_larger_midpoint_error_is_chosen():
    curved_in_slew = lambda slew, load: (100 + 80 * slew ** 2 + 10 * load) * PS
    curved_in_load = lambda slew, load: (100 + 10 * slew + 80 * load ** 2) * PS
    index = [0.0, 1.0]
    errors = refine.axis_errors(index, index, 0, 0, curved_in_slew, curved_in_slew)
    assert refine.choose_axis(errors) == "slew"
    errors = refine.axis_errors(index, index, 0, 0, curved_in_load, curved_in_load)
    assert refine.choose_axis(errors) == "load"


@pytest.mark.parametrize("errors, axis", [
    ({"slew": 0.5, "load": 0.8}, "load"),
    ({"slew": 0.8, "load": 0.5}, "slew"),
])
def test_choose_axis_both_orders(errors, axis):
    assert refine.choose_axis(errors) == axis


def test_insert_keeps_order_and_skips_a_present_value():
    index = [1.0, 2.0, 4.0]
    assert refine.insert(index, 3.0)
    assert index == [1.0, 2.0, 3.0, 4.0]
    assert not refine.insert(index, 2.0)


# ---------------------------------------------------------------------------
# Passes on an analytic cell
# ---------------------------------------------------------------------------

class AnalyticRunner:
    """Serves timing jobs from a formula in place of ngspice, one job after another."""

    def __init__(self, model):
        self.model = model
        self.points = 0

    def run(self, jobs, extra=()):
        for job in jobs:
            outcomes = None
            while True:
                try:
                    cell_sweep, point_keys = job.send(outcomes)
                except StopIteration:
                    break
                outcomes = []
                for pin, state, input_edge, slew, load in point_keys:
                    value = self.model(slew, load)
                    outputs = cell_sweep.sensitised(pin, state)
                    outcomes.append(pool.Outcome(None, result={
                        output: {"delay": value, "slew": value} for output in outputs}))
                    self.points += 1


def inverter_sweep(index_slew, index_load):
    arc = arcs("Y", "!A", ["A"])[0]
    arc_sweep = timing.ArcSweep("inv", arc, list(index_slew), list(index_load))
    return timing.CellSweep("inv", "", ["A"], ["Y"], 1.8, [arc_sweep]), arc_sweep


def test_refinement_adds_slew_points_for_slew_curvature():
    model = lambda slew, load: (50 + 400 * (slew * 1e9) ** 2 + 2 * load * 1e15) * PS
    cell, arc = inverter_sweep([0.0, 0.5e-9, 1.0e-9], [1e-15, 5e-15, 9e-15])
    timing.refine_all([cell], AnalyticRunner(model))
    assert arc.added["slew"] and not arc.added["load"]
    assert max(arc.centre_errors.values()) <= 1.0


def test_refinement_stops_after_its_pass_count():
    # a steep curve that three passes cannot flatten
    model = lambda slew, load: (50 + 5000 * (slew * 1e9) ** 4) * PS
    cell, arc = inverter_sweep([0.0, 1.0e-9], [1e-15, 9e-15])
    timing.refine_all([cell], AnalyticRunner(model), passes=3)
    assert arc.passes == 3
    assert max(arc.centre_errors.values()) > 1.0


def test_linear_cell_needs_no_pass():
    model = lambda slew, load: (50 + 100 * slew * 1e9 + 3 * load * 1e15) * PS
    cell, arc = inverter_sweep([0.0, 0.5e-9, 1.0e-9], [1e-15, 9e-15])
    runner = AnalyticRunner(model)
    timing.refine_all([cell], runner)
    assert arc.passes == 0 and not arc.added["slew"] and not arc.added["load"]
