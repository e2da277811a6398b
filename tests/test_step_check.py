# ---------------------------------------------------------------------------
# test_step_check.py  Time step of a point and its fine-step check
# ---------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from jiload.characterize import deck, step_check
from jiload.characterize.step_check import StepCheckError, compare, fine, time_step, verdict
from jiload.corners import corner
from jiload.spice import models, pool
from jiload.spice.ngspice import Session

CASES = Path(__file__).parent / "cases" / "spice"
PS = 1e-12
FF = 1e-15


def figures(delay, slew):
    return {"delay": delay, "slew": slew, "sink_time": 1e-9}


def point(step=2 * PS, tag=("cell", "A->Y", (0, "rise", 1e-11, 5e-16))):
    return pool.Point(alters=["alter @v_a[pwl] = [ 0 0 5e-11 0 6e-11 1.8 ]", "alter c_y = 5e-16"],
                      stop=2.1e-9, step=step, measure="edge",
                      options={"source": "n_a", "sink": "n_y", "vdd": 1.8},
                      tag=tag, stop_when="v(n_y) lt 0.036", params={"cload_y": 5e-16})


# ---------------------------------------------------------------------------
# The rule
# ---------------------------------------------------------------------------

def test_step_is_held_at_its_least_for_small_loads_whatever_the_ramp():
    for ramp in (10 * PS, 100 * PS, 2.5e-9, 8.3e-9):
        assert time_step(ramp, 0.5 * FF) == step_check.STEP_LEAST


def test_step_grows_with_the_load_and_is_bounded_by_the_ramp_and_its_most():
    ramp = 2.5e-9
    assert time_step(ramp, 500 * FF) == pytest.approx(step_check.STEP_PER_FARAD * 500 * FF)
    assert time_step(ramp, 5000 * FF) == step_check.STEP_MOST
    # a fast input edge into a large load: the ramp share
    assert time_step(16.7 * PS, 5000 * FF) == pytest.approx(step_check.STEP_RAMP_SHARE * 16.7 * PS)
    loads = [0.5 * FF, 10 * FF, 100 * FF, 1000 * FF, 10000 * FF]
    steps = [time_step(ramp, load) for load in loads]
    assert steps == sorted(steps)


@pytest.mark.parametrize("ramp, load", [(0.0, 1 * FF), (-1 * PS, 1 * FF), (math.nan, 1 * FF),
                                        (10 * PS, -1 * FF), (10 * PS, math.nan), (10 * PS, math.inf)])
def test_step_refuses_a_ramp_or_load_that_is_not_one(ramp, load):
    with pytest.raises(ValueError):
        time_step(ramp, load)


def test_fixed_points_are_the_corners_of_the_grid():
    assert step_check.fixed_points([1, 2, 3], [10, 20]) == [(1, 10), (1, 20), (3, 10), (3, 20)]
    assert step_check.fixed_points([1], [10]) == [(1, 10)]


# ---------------------------------------------------------------------------
# The fine point
# ---------------------------------------------------------------------------

def test_fine_keeps_everything_but_the_step():
    coarse = point()
    refined = fine(coarse)
    assert refined.step == pytest.approx(coarse.step / 10, rel=1e-15)
    for name in ("alters", "stop", "stop_when", "measure", "options", "params", "tag"):
        assert getattr(refined, name) == getattr(coarse, name), name
    # a copy: changing the fine point leaves the coarse one as it was
    refined.alters.append("alter c_y = 1e-15")
    refined.options["vdd"] = 0.0
    assert len(coarse.alters) == 2 and coarse.options["vdd"] == 1.8
    assert coarse.step == 2 * PS


def test_fine_takes_a_tag_of_its_own_when_given_one():
    assert fine(point(), tag="fine").tag == "fine"


# ---------------------------------------------------------------------------
# The limit: 0.1% of the fine value or 0.1 ps, whichever is larger
# ---------------------------------------------------------------------------

def test_just_past_a_tenth_of_a_percent_fails_and_just_inside_passes():
    fine_result = figures(500 * PS, 300 * PS)
    past = compare(figures(500 * PS * (1 + 1.01e-3), 300 * PS), fine_result)
    inside = compare(figures(500 * PS * (1 + 0.99e-3), 300 * PS), fine_result)
    assert past.figure == "delay" and past.share == pytest.approx(1.01, rel=1e-6)
    assert not past.passed
    assert inside.share == pytest.approx(0.99, rel=1e-6)
    assert inside.passed
    # the same on the slew, and below the fine value as well as above it
    below = compare(figures(500 * PS, 300 * PS * (1 - 1.01e-3)), fine_result)
    assert below.figure == "slew" and not below.passed


def test_floor_of_a_tenth_of_a_picosecond_at_a_small_value():
    # 0.1% of 20 ps is 0.02 ps, so the 0.1 ps floor is the limit
    fine_result = figures(20 * PS, 15 * PS)
    past = compare(figures(20 * PS + 0.101 * PS, 15 * PS), fine_result)
    inside = compare(figures(20 * PS + 0.099 * PS, 15 * PS), fine_result)
    assert past.limit == pytest.approx(0.1 * PS)
    assert past.share == pytest.approx(1.01, rel=1e-6) and not past.passed
    assert inside.share == pytest.approx(0.99, rel=1e-6) and inside.passed
    slew_past = compare(figures(20 * PS, 15 * PS - 0.101 * PS), fine_result)
    assert slew_past.figure == "slew" and not slew_past.passed


def test_floor_holds_for_a_negative_delay():
    # a slow input into a small load can give a negative delay
    result = compare(figures(-9.2 * PS - 0.05 * PS, 197 * PS), figures(-9.2 * PS, 197 * PS))
    assert result.figure == "delay" and result.share == pytest.approx(0.5, rel=1e-6)


# ---------------------------------------------------------------------------
# The largest of the figures
# ---------------------------------------------------------------------------

def test_delay_worse_than_slew_picks_the_delay():
    result = compare(figures(400.8 * PS, 200.1 * PS), figures(400 * PS, 200 * PS))
    assert result.figure == "delay"
    assert result.share == pytest.approx(0.8 * PS / (0.4 * PS), rel=1e-6)
    assert result.coarse == pytest.approx(400.8 * PS) and result.fine == pytest.approx(400 * PS)


def test_slew_worse_than_delay_picks_the_slew():
    result = compare(figures(400.1 * PS, 200.8 * PS), figures(400 * PS, 200 * PS))
    assert result.figure == "slew"
    assert result.share == pytest.approx(0.8 * PS / (0.2 * PS), rel=1e-6)


def test_results_keyed_by_output_pick_the_worst_output_and_figure():
    coarse = {"COUT": figures(300.1 * PS, 100 * PS), "SUM": figures(500 * PS, 250.9 * PS)}
    fine_result = {"COUT": figures(300 * PS, 100 * PS), "SUM": figures(500 * PS, 250 * PS)}
    result = compare(coarse, fine_result)
    assert (result.output, result.figure) == ("SUM", "slew")
    assert result.share == pytest.approx(0.9 * PS / (0.25 * PS), rel=1e-6)
    reverse = compare({"COUT": figures(302 * PS, 100 * PS), "SUM": figures(500 * PS, 250 * PS)},
                      fine_result)
    assert (reverse.output, reverse.figure) == ("COUT", "delay")


def test_equal_results_pass_with_a_share_of_nought():
    result = compare(figures(100 * PS, 50 * PS), figures(100 * PS, 50 * PS))
    assert result.share == 0.0 and result.passed


# ---------------------------------------------------------------------------
# Results that cannot be compared are errors, never passes
# ---------------------------------------------------------------------------

def test_a_missing_output_raises():
    coarse = {"COUT": figures(300 * PS, 100 * PS), "SUM": figures(500 * PS, 250 * PS)}
    with pytest.raises(StepCheckError, match="SUM"):
        compare(coarse, {"COUT": figures(300 * PS, 100 * PS)})
    with pytest.raises(StepCheckError, match="SUM"):
        compare({"COUT": figures(300 * PS, 100 * PS)}, coarse)


def test_outputs_that_differ_or_a_flat_against_a_keyed_result_raise():
    with pytest.raises(StepCheckError, match="X"):
        compare({"X": figures(1 * PS, 1 * PS)}, {"Y": figures(1 * PS, 1 * PS)})
    with pytest.raises(StepCheckError, match="unnamed"):
        compare(figures(1 * PS, 1 * PS), {"Y": figures(1 * PS, 1 * PS)})
    with pytest.raises(StepCheckError, match="mixes"):
        compare({"Y": figures(1 * PS, 1 * PS), "delay": 1 * PS}, {"Y": figures(1 * PS, 1 * PS)})
    with pytest.raises(StepCheckError, match="empty"):
        compare({}, {})


@pytest.mark.parametrize("side", ["coarse", "fine"])
@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_a_missing_figure_raises(side, figure):
    whole = figures(100 * PS, 50 * PS)
    lacking = {key: value for key, value in whole.items() if key != figure}
    pair = (lacking, whole) if side == "coarse" else (whole, lacking)
    with pytest.raises(StepCheckError, match=f"{side} result has no {figure}"):
        compare(*pair)
    with pytest.raises(StepCheckError, match=f"no {figure} of output Y"):
        compare(*[{"Y": result} for result in pair])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "1e-12", True])
@pytest.mark.parametrize("side", ["coarse", "fine"])
def test_a_figure_that_is_not_a_finite_number_raises(bad, side):
    whole = figures(100 * PS, 50 * PS)
    broken = dict(whole, slew=bad)
    pair = (broken, whole) if side == "coarse" else (whole, broken)
    with pytest.raises(StepCheckError, match=f"{side} slew"):
        compare(*pair)


def test_a_nan_in_one_output_of_several_raises():
    good = {"COUT": figures(300 * PS, 100 * PS), "SUM": figures(500 * PS, 250 * PS)}
    broken = {"COUT": figures(300 * PS, 100 * PS), "SUM": figures(math.nan, 250 * PS)}
    with pytest.raises(StepCheckError, match="delay of output SUM"):
        compare(broken, good)


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

def test_verdict_names_the_point_and_the_figure_only_past_the_limit():
    coarse_point = point()
    failed = compare({"Y": figures(100 * PS, 50.2 * PS)}, {"Y": figures(100 * PS, 50 * PS)})
    text = verdict(coarse_point, failed)
    assert "cell A->Y 0 rise 1e-11 5e-16" in text
    assert "Y slew" in text and "2 ps" in text and "2.00 times the limit" in text
    named = verdict(coarse_point, failed, name="sky130_fd_sc_hd__inv_1 A->Y input rise")
    assert named.startswith("sky130_fd_sc_hd__inv_1 A->Y input rise: ")
    passed = compare(figures(100 * PS, 50.05 * PS), figures(100 * PS, 50 * PS))
    assert verdict(coarse_point, passed) is None


# ---------------------------------------------------------------------------
# One nand2 point in ngspice at the rule's step and at a tenth of it
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    base = tmp_path_factory.mktemp("step_check")
    tt = corner("tt_025C_1v80")
    include = models.write(tt, base / "models")
    text = deck.render("test_nand2", CASES / "nand2.spice", include, tt, ["A", "B"], ["Y"])
    here = Path.cwd()
    session = Session(base / "run")
    # the session moves the process into its run folder
    os.chdir(here)
    return tt, text, session


def nand2_point(vdd, slew, load):
    """A rises with B held high, so Y falls: the point as timing.point_for builds it."""
    ramp = deck.ramp_time(slew)
    alters = [deck.source_alter("A", 0.0, vdd, ramp), deck.source_alter("B", vdd, vdd, ramp),
              deck.load_alter("Y", load)]
    options = {"source": deck.node("A"), "sink": deck.node("Y"), "vdd": vdd,
               "source_direction": "rise", "sink_direction": "fall",
               "thresholds": deck.THRESHOLDS, "start": deck.START}
    return pool.Point(alters=alters, stop=deck.START + ramp + 2e-9 + 40e-12 / FF * load,
                      step=time_step(ramp, load), measure="edge", options=options,
                      tag=("test_nand2", "A->Y", (0, "rise", slew, load)),
                      stop_when=f"v({deck.node('Y')}) lt {0.02 * vdd:.6g}")


def test_nand2_point_at_the_rule_step_is_within_the_limit_of_a_tenth(nand2):
    tt, text, session = nand2
    # a small load, where the step is held at its least and the error is largest
    # (about a tenth of the limit)
    coarse_point = nand2_point(tt.vdd, 50 * PS, 2 * FF)
    assert coarse_point.step == step_check.STEP_LEAST
    outcomes, _ = pool.serve_batch(pool.Batch("step", text, [coarse_point, fine(coarse_point)]),
                                   session)
    assert [outcome.error for outcome in outcomes] == [None, None]
    result = compare(outcomes[0].result, outcomes[1].result)
    assert verdict(coarse_point, result) is None, verdict(coarse_point, result)
    assert result.share <= 1.0
