# ---------------------------------------------------------------------------
# test_spice_check.py  Wire delay and sink slew of a met1 stage against ngspice
# ---------------------------------------------------------------------------
#
# The checked point is buf_8 A to X driving 7 buf_8 A pins (the highest
# fanout of the wire_load table, 83.9 um) on jiload_met1 with a 10 ps input
# slew. Both edges take the single-pole response there: the zero_c2 driver
# (buf_8's X has no pin capacitance, so C2 is zero) and a sink Elmore delay of
# 89.5 fs above 10^-3 of the driver slew (87.2 ps rise, 46.9 ps fall). At
# twice the fanout the rise edge takes the Elmore fallback instead.

import dataclasses
import math
from pathlib import Path

import pytest

from jiload.dcalc import spice_check
from jiload.dcalc.spice_check import BOUND, Figures, SpiceCheckError
from jiload.dcalc.stage import Calculator, thresholds
from jiload.liberty import reader

LIBERTY = Path(__file__).resolve().parent.parent / "lib" / "jiload__tt_025C_1v80.lib"
GROUP = "jiload_met1"
CELL = "sky130_fd_sc_hd__buf_8"
IN_SLEW = 10e-12
FANOUT = 7
EDGES = ("rise", "fall")


@pytest.fixture(scope="module")
def calculator():
    library = reader.read_liberty(LIBERTY)
    return Calculator(library, reader.wire_load_group(library, GROUP))


@pytest.fixture(scope="module")
def stages(calculator):
    return calculator.arc(CELL, "X", "A", IN_SLEW, FANOUT, sense="positive_unate",
                          timing_type="combinational")


@pytest.fixture(scope="module")
def levels(calculator):
    return {edge: thresholds(calculator.settings, edge) for edge in EDGES}


@pytest.fixture(scope="module")
def simulations(calculator, stages, levels):
    """ngspice at the checked point, each edge on both layouts, run once."""
    return {(edge, layout): spice_check.simulate(stages[edge], calculator.tree_type, levels[edge],
                                                 layout=layout)
            for edge in EDGES for layout in spice_check.LAYOUTS}


def branch_excess(stage):
    """How far the branch capacitance at the sink (the wire-load model) lengthens the
    Elmore delay of a distributed branch: (C/f + Cpin) / (C/(2f) + Cpin) - 1."""
    branch = stage.wire_capacitance / len(stage.sinks)
    pin = stage.sinks[0].pin_capacitance
    return (branch + pin) / (branch / 2.0 + pin) - 1.0


# ---------------------------------------------------------------------------
# The checked point and its deck
# ---------------------------------------------------------------------------

def test_the_point_is_the_single_pole_response(calculator, stages):
    for edge in EDGES:
        stage = stages[edge]
        assert stage.method == "zero_c2" and not stage.fallbacks
        assert stage.length == pytest.approx(83.9477)
        assert spice_check.single_pole(stage)
        # the sink slew is no copy of the driver slew by accident of a fallback
        assert stage.sinks[0].elmore >= 1e-3 * stage.driver_slew
    # twice the fanout: the rise edge falls back to plain Elmore
    twice = calculator.arc(CELL, "X", "A", IN_SLEW, 2 * FANOUT, sense="positive_unate")
    assert not spice_check.single_pole(twice["rise"])
    assert spice_check.single_pole(twice["fall"])


def test_deck_lays_out_the_balanced_tree(calculator, stages):
    stage = stages["rise"]
    resistors, capacitors, sinks, segments = spice_check.branches(stage, "balanced_tree")
    pins = sum(sink.pin_capacitance for sink in stage.sinks)

    # one branch a sink, of R/f over length/f, cut into segments of at most 10 um
    assert segments == math.ceil(stage.length / FANOUT / 10.0)
    assert len(resistors) == FANOUT * segments
    assert len(set(sinks)) == FANOUT
    for sink in sinks:
        path = [ohms for _, second, ohms in resistors if second == sink or second.startswith(
            sink.replace("n_s", "n_b") + "_")]
        assert sum(path) == pytest.approx(stage.wire_resistance / FANOUT, rel=1e-12)
    assert sum(capacitors.values()) == pytest.approx(stage.driver_capacitance + stage.wire_capacitance
                                                     + pins, rel=1e-12)
    # the sink holds its pin and half a segment of its branch
    half_segment = stage.wire_capacitance / FANOUT / segments / 2.0
    assert capacitors[sinks[0]] == pytest.approx(stage.sinks[0].pin_capacitance + half_segment,
                                                 rel=1e-12)

    # the lumped layout is the network the calculator solved
    resistors, capacitors, sinks, segments = spice_check.branches(stage, "balanced_tree", "lumped")
    assert len(resistors) == FANOUT and segments == 1
    assert capacitors[sinks[0]] == pytest.approx(stage.wire_capacitance / FANOUT
                                                 + stage.sinks[0].pin_capacitance, rel=1e-12)

    text, _, _ = spice_check.render(stage, "balanced_tree", 1e-12)
    assert text.splitlines()[0] == "* jiload stage wire rise distributed balanced_tree"


def test_a_stage_without_a_fitted_ramp_is_refused(calculator):
    # a21oi_1's drive resistance dwarfs the met1 wire, so its load is lumped
    stage = calculator.arc("sky130_fd_sc_hd__a21oi_1", "Y", "A1", IN_SLEW, FANOUT,
                           sense="negative_unate")["rise"]
    assert stage.method == "lumped"
    with pytest.raises(SpiceCheckError, match="no fitted driver ramp"):
        spice_check.render(stage, "balanced_tree", 1e-12)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edge", EDGES)
def test_check_on_the_tree_the_calculator_solved(stages, simulations, edge):
    # Each branch's capacitance at its sink, as the wire-load model has it: the
    # pi model is then exact and the branch a single pole, so only the
    # calculator's own arithmetic separates the two.
    simulation = simulations[(edge, "lumped")]
    comparison = spice_check.compare(spice_check.jiload_figures(stages[edge]), simulation.figures,
                                     edge=edge)
    assert comparison.agrees
    assert abs(comparison.wire_delay_difference) < 1e-3
    assert abs(comparison.slew_difference) < 1e-3


@pytest.mark.xfail(strict=True, reason="listed miss flow:tests:spice_check_distributed_met1: "
                   "the wire-load model puts each branch's capacitance at its sink, which makes "
                   "the wire delay 6.5% longer than on the distributed wire at fanout 7")
@pytest.mark.parametrize("edge", EDGES)
def test_distributed_wire_within_the_bound(stages, simulations, edge):
    comparison = spice_check.compare(spice_check.jiload_figures(stages[edge]),
                                     simulations[(edge, "distributed")].figures, edge=edge)
    assert comparison.agrees


@pytest.mark.parametrize("edge", EDGES)
def test_distributed_wire_gap_is_the_branch_capacitance(stages, simulations, edge):
    # The sink's slew agrees, and the wire delay is longer in Jiload by just
    # the branch capacitance that the wire-load model puts at the sink instead
    # of along the branch.
    stage = stages[edge]
    simulation = simulations[(edge, "distributed")]
    comparison = spice_check.compare(spice_check.jiload_figures(stage), simulation.figures, edge=edge)
    assert abs(comparison.slew_difference) <= BOUND
    assert comparison.wire_delay_difference == pytest.approx(branch_excess(stage), abs=1e-3)
    assert simulation.figures.wire_delay == pytest.approx(84.06e-15, rel=1e-3)


@pytest.mark.parametrize("edge", EDGES)
def test_distributed_wire_at_fanout_two(calculator, levels, edge):
    # 13.4 um, two branches: the branch capacitance is a smaller share of the
    # sink's load, so the distributed wire stays inside the bound
    stage = calculator.arc(CELL, "X", "A", IN_SLEW, 2, sense="positive_unate")[edge]
    assert spice_check.single_pole(stage)
    simulation = spice_check.simulate(stage, calculator.tree_type, levels[edge])
    comparison = spice_check.compare(spice_check.jiload_figures(stage), simulation.figures, edge=edge)
    assert comparison.wire_delay_difference == pytest.approx(branch_excess(stage), abs=1e-3)
    assert comparison.agrees


def test_halving_the_step(calculator, stages, levels, simulations):
    stage = stages["rise"]
    coarse = simulations[("rise", "distributed")]
    fine = spice_check.simulate(stage, calculator.tree_type, levels["rise"], step_scale=0.5)
    assert fine.step == pytest.approx(coarse.step / 2.0)
    for name in ("wire_delay", "slew"):
        moved = getattr(fine.figures, name) / getattr(coarse.figures, name) - 1.0
        assert abs(moved) < BOUND / 100.0, name


# ---------------------------------------------------------------------------
# Faults the comparison must catch
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("layout", spice_check.LAYOUTS)
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_a_factor_of_two_on_the_wire_delay_is_caught(stages, simulations, edge, layout, factor):
    jiload = spice_check.jiload_figures(stages[edge])
    planted = dataclasses.replace(jiload, wire_delay=jiload.wire_delay * factor)
    comparison = spice_check.compare(planted, simulations[(edge, layout)].figures, edge=edge)
    assert not comparison.agrees
    assert abs(comparison.wire_delay_difference) > 8 * BOUND


@pytest.mark.parametrize("layout", spice_check.LAYOUTS)
@pytest.mark.parametrize("figures_edge, simulated_edge", (("rise", "fall"), ("fall", "rise")))
def test_a_swapped_edge_is_caught(stages, simulations, layout, figures_edge, simulated_edge):
    comparison = spice_check.compare(spice_check.jiload_figures(stages[figures_edge]),
                                     simulations[(simulated_edge, layout)].figures)
    assert not comparison.agrees
    # The slew catches it: the two edges' wire delays differ by 0.01%, so the
    # wire delay alone would not.
    assert abs(comparison.slew_difference) > 8 * BOUND
    assert stages["rise"].sinks[0].wire_delay == pytest.approx(stages["fall"].sinks[0].wire_delay,
                                                               rel=1e-3)


# ---------------------------------------------------------------------------
# Figures that cannot be measured
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("share", (0.2, 1.0))
def test_a_run_stopped_short_is_an_error(calculator, stages, levels, share):
    # 0.2: stopped before the near node reaches the output threshold;
    # 1.0: stopped at the ramp's end, before the sink passes its upper slew
    # threshold and settles
    stage = stages["rise"]
    with pytest.raises(SpiceCheckError, match="rise edge, sink 0"):
        spice_check.check(stage, calculator.tree_type, levels["rise"],
                          stop=stage.t0 + share * stage.dt)


@pytest.mark.parametrize("value", (None, math.nan, math.inf, 0.0, -1e-13, "84 fs"))
def test_an_unmeasured_figure_is_an_error(value):
    good = Figures(84e-15, 87e-12)
    with pytest.raises(SpiceCheckError):
        spice_check.compare(good, Figures(value, 87e-12))
    with pytest.raises(SpiceCheckError):
        spice_check.compare(Figures(84e-15, value), good)
    with pytest.raises(SpiceCheckError):
        spice_check.compare(good, None)
