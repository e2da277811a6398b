# ---------------------------------------------------------------------------
# test_constraint.py  Flip-flop constraints, capture and disable release
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path
from string import Template

import numpy as np
import pytest

from jiload.characterize import constraint, deck, timing
from jiload.characterize.constraint import (BRACKETS, RESOLUTION, STORED_CLEAR, BracketError,
                                            Check, bisection, passes, stimulus)
from jiload.characterize.function import three_state_arcs
from jiload.corners import corner
from jiload.extract.cells import extract_all
from jiload.spice import measure, models, pool
from jiload.spice.measure import RELEASE_FLOOR, MeasureError, NotSettled
from jiload.spice.ngspice import Session

CASES = Path(__file__).parent / "cases" / "constraint"
TT = corner("tt_025C_1v80")
DFF = "sky130_fd_sc_hd__dfxtp_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"

VDD = 1.8
HALF = 0.5 * VDD
PS = 1e-12
NS = 1e-9
UA = 1e-6
TIME = np.linspace(0.0, 1000 * PS, 1001)

# kit grid ends of the constraint slews
FAST = 10 * PS
SLOW = 1.5 * NS


def drive(search, criterion):
    """Runs a bisection against criterion(offset); the value found and every offset asked."""
    asked = []
    offset = next(search)
    try:
        while True:
            asked.append(offset)
            offset = search.send(criterion(offset))
    except StopIteration as done:
        return done.value, asked


def from_root(root):
    return lambda offset: offset >= root


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def test_negative_hold_root_is_found_within_the_resolution():
    root = -0.2 * NS
    found, asked = drive(bisection(*BRACKETS["hold"]), from_root(root))
    assert 0.0 <= found - root <= RESOLUTION
    assert from_root(root)(found)
    assert len(asked) <= 2 + constraint.STEPS


@pytest.mark.parametrize("root", [-0.2 * NS, 0.7 * NS])
def test_bracket_ends_are_tried_before_any_middle_point(root):
    low, high = BRACKETS["setup"]
    _, asked = drive(bisection(low, high), from_root(root))
    assert asked[:2] == [low, high]
    assert all(low < offset < high for offset in asked[2:])
    assert asked[2] == pytest.approx(0.5 * (low + high), abs=1e-21)


@pytest.mark.parametrize("criterion, ends", [
    (from_root(-2.0 * NS), "its low end passes and its high end passes"),
    (from_root(2.0 * NS), "its low end fails and its high end fails"),
    (lambda offset: offset < -0.2 * NS, "its low end passes and its high end fails"),
])
def test_bracket_that_does_not_straddle_the_root_fails(criterion, ends):
    asked = []

    def recorded(offset):
        asked.append(offset)
        return criterion(offset)

    with pytest.raises(BracketError, match=re.escape("bracket [-1.5, 1.5] ns")) as caught:
        drive(bisection(-1.5 * NS, 1.5 * NS), recorded)
    assert ends in str(caught.value)
    assert asked == [-1.5 * NS, 1.5 * NS]


@pytest.mark.parametrize("root", [-1.5 * NS + RESOLUTION, 1.5 * NS - RESOLUTION])
def test_root_one_resolution_inside_an_end_is_found(root):
    found, _ = drive(bisection(*BRACKETS["hold"]), from_root(root))
    assert 0.0 <= found - root <= RESOLUTION
    assert from_root(root)(found)


@pytest.mark.parametrize("low, high", [(1 * NS, 1 * NS), (1 * NS, -1 * NS),
                                       (float("nan"), 1 * NS)])
def test_empty_bracket_fails(low, high):
    with pytest.raises(BracketError, match="empty"):
        next(bisection(low, high))


def test_step_limit_is_a_count():
    found, asked = drive(bisection(-1.5 * NS, 1.5 * NS, steps=3, resolution=1e-30),
                         from_root(-0.2 * NS))
    assert asked == [-1.5 * NS, 1.5 * NS, 0.0, -0.75 * NS, -0.375 * NS]
    assert found == 0.0


# ---------------------------------------------------------------------------
# Pass criterion
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reference", [27 * PS, 2.7 * NS])
@pytest.mark.parametrize("share, verdict", [(1.1 * (1 + 1e-6), False), (1.1 * (1 - 1e-6), True)])
def test_push_out_limit(reference, share, verdict):
    assert passes({"captured": True, "delay": share * reference}, reference) is verdict


def test_output_not_captured_fails():
    assert passes({"captured": False, "delay": None, "forward": 0, "backward": 0},
                  272 * PS) is False
    assert passes({"captured": False, "delay": 272 * PS}, 272 * PS) is False


def test_result_without_a_capture_verdict_fails():
    with pytest.raises(KeyError):
        passes({"delay": 272 * PS}, 272 * PS)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def crossings(corners, level):
    """(time, direction) of every crossing of level by straight lines between corners."""
    found = []
    for (start, first), (end, second) in zip(corners, corners[1:]):
        if first < level <= second or first > level >= second:
            moment = start + (level - first) * (end - start) / (second - first)
            found.append((moment, "rise" if second > first else "fall"))
    return found


def level_at(corners, moment):
    times, levels = zip(*corners)
    return float(np.interp(moment, times, levels))


def ascending(corners):
    return all(later[0] > earlier[0] for earlier, later in zip(corners, corners[1:]))


SLEWS = [(FAST, FAST), (FAST, SLOW), (SLOW, FAST), (SLOW, SLOW)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("clock_slew, data_slew", SLEWS)
@pytest.mark.parametrize("offset", [-1 * NS, 80 * PS, 2 * NS])
def test_setup_data_crosses_offset_before_the_clock(edge, clock_slew, data_slew, offset):
    clock, data, moment, stored, settled = stimulus(Check("setup", edge, clock_slew, data_slew),
                                                    offset, VDD)
    assert ascending(clock) and ascending(data)

    clock_edges = crossings(clock, HALF)
    assert [direction for _, direction in clock_edges] == ["rise", "fall", "rise"]
    timed = clock_edges[-1][0]
    assert timed == pytest.approx(moment, abs=1e-18)

    (data_time, direction), = crossings(data, HALF)
    assert direction == edge
    assert stored == (1 if edge == "rise" else 0)
    assert timed - data_time == pytest.approx(offset, abs=1e-18)

    # the preset edge stores the other level
    assert level_at(data, clock_edges[0][0]) == VDD * (1 - stored)
    assert settled >= data_time


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("clock_slew, data_slew", SLEWS)
@pytest.mark.parametrize("offset", [-1.5 * NS, -0.2 * NS, 1.5 * NS])
def test_hold_data_leaves_offset_after_the_clock(edge, clock_slew, data_slew, offset):
    clock, data, moment, stored, settled = stimulus(Check("hold", edge, clock_slew, data_slew),
                                                    offset, VDD)
    assert ascending(clock) and ascending(data)

    clock_edges = crossings(clock, HALF)
    assert [direction for _, direction in clock_edges] == ["rise", "fall", "rise"]
    timed = clock_edges[-1][0]
    assert timed == pytest.approx(moment, abs=1e-18)

    # a rising data edge of the hold table leaves a stored 0
    assert stored == (0 if edge == "rise" else 1)
    arrival, departure = crossings(data, HALF)
    assert arrival[1] == ("rise" if stored else "fall")
    assert departure[1] == edge
    assert departure[0] - timed == pytest.approx(offset, abs=1e-18)

    at_stored = [moment for moment, level in data if level == VDD * stored]
    reached, leaves = at_stored[0], at_stored[-1]
    assert leaves - reached >= STORED_CLEAR - 1e-18

    assert level_at(data, clock_edges[0][0]) == VDD * (1 - stored)
    assert settled >= departure[0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("clock_slew, width", [
    (FAST, 100 * PS), (FAST, 5 * PS), (FAST, 1 * PS), (FAST, FAST / 0.6),
    (SLOW, 3 * NS), (SLOW, 1 * NS), (SLOW, 1 * PS),
], ids=["fast-long", "fast-triangle", "fast-least", "fast-as-wide-as-its-ramp",
        "slow-long", "slow-triangle", "slow-least"])
def test_pulse_crossings_are_width_apart(edge, clock_slew, width):
    ramp = clock_slew / 0.6
    clock, data, moment, stored, settled = stimulus(Check("pulse", edge, clock_slew), width, VDD)
    assert ascending(clock) and ascending(data)

    clock_edges = crossings(clock, HALF)
    expected = ["rise", "fall", "rise", "fall"] if edge == "rise" else ["rise", "fall", "rise"]
    assert [direction for _, direction in clock_edges] == expected
    first, second = clock_edges[-2:]
    assert second[0] - first[0] == pytest.approx(width, abs=1e-18)
    assert moment == pytest.approx(first[0] if edge == "rise" else second[0], abs=1e-18)

    # a pulse shorter than the ramp keeps the clock's slope on both sides
    pulse = [corner for corner in clock if corner[0] >= first[0] - 0.5 * ramp - 1e-18]
    for (start, low), (end, high) in zip(pulse, pulse[1:]):
        if low != high:
            assert abs(high - low) / (end - start) == pytest.approx(VDD / ramp, rel=1e-9)
    if width <= ramp:
        assert len(pulse) == 3

    assert stored == (1 if edge == "rise" else 0)
    assert level_at(data, clock_edges[0][0]) == VDD * (1 - stored)
    assert level_at(data, first[0]) == VDD * stored
    assert settled >= second[0]


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_reference_run_keeps_the_data_clear(kind):
    check = Check(kind, "rise", FAST, None if kind == "pulse" else FAST)
    assert stimulus(check, None, VDD) == stimulus(check, constraint.REFERENCE_CLEAR, VDD)


# ---------------------------------------------------------------------------
# Jobs on synthetic outcomes
# ---------------------------------------------------------------------------

def synthetic_flop():
    return constraint.Flop(DFF, "* deck", "CLK", "D", "Q", ["CLK", "D"], ["Q"], VDD, 0.5e-15)


def run_job(flop, check, answer):
    """Drives check_job with answer(point), an Outcome for each point asked for."""
    job = constraint.check_job(flop, check)
    outcomes = None
    while True:
        try:
            _, _, points = job.send(outcomes)
        except StopIteration:
            return
        outcomes = [answer(point) for point in points]


def setup_cell(root, reference=272 * PS):
    """A flip-flop whose delay grows by a fifth once the data lead falls below root."""
    def answer(point):
        offset = point.tag[2]
        late = offset is not None and offset < root
        delay = reference * (1.2 if late else 1.0)
        return pool.Outcome(point.tag, result={"captured": True, "delay": delay})
    return answer


def test_job_finds_the_setup_of_a_synthetic_cell():
    flop, check = synthetic_flop(), Check("setup", "rise", 10 * PS, 10 * PS)
    run_job(flop, check, setup_cell(73 * PS))
    assert not flop.failures
    found = flop.values[check]
    assert found["reference"] == 272 * PS
    assert 0.0 <= found["value"] - 73 * PS <= RESOLUTION
    # the reference, both ends and the middles of a 3 ns bracket down to 0.5 ps
    assert flop.runs[check] == 1 + 2 + 13


def test_job_with_a_failed_reference_run_has_no_value():
    flop, check = synthetic_flop(), Check("hold", "fall", 10 * PS, 10 * PS)
    run_job(flop, check, lambda point: pool.Outcome(point.tag, error="MeasureError: no samples"))
    assert check not in flop.values
    assert list(flop.failures) == [check]
    assert "reference run: MeasureError" in flop.failures[check]


def test_job_whose_reference_is_not_captured_has_no_value():
    flop, check = synthetic_flop(), Check("pulse", "rise", 10 * PS)
    run_job(flop, check, lambda point: pool.Outcome(point.tag, result={"captured": False,
                                                                       "delay": None}))
    assert check not in flop.values
    assert "does not take the stored level" in flop.failures[check]


def test_job_with_a_failed_run_inside_the_bisection_has_no_value():
    flop, check = synthetic_flop(), Check("setup", "fall", 10 * PS, 10 * PS)
    good = setup_cell(73 * PS)

    def answer(point):
        offset = point.tag[2]
        if offset is not None and BRACKETS["setup"][0] < offset < BRACKETS["setup"][1]:
            return pool.Outcome(point.tag, error="NotSettled: not settled")
        return good(point)
    run_job(flop, check, answer)
    assert check not in flop.values
    assert list(flop.failures) == [check]
    assert "offset 0.5 ns: NotSettled" in flop.failures[check]


def test_job_whose_bracket_misses_the_criterion_has_no_value():
    flop, check = synthetic_flop(), Check("setup", "rise", 10 * PS, 10 * PS)
    run_job(flop, check, setup_cell(2.5 * NS))
    assert check not in flop.values
    assert "does not straddle" in flop.failures[check]


def fine_outcomes(reference, found_delay, found_captured=True):
    return (pool.Outcome("reference", result={"captured": True, "delay": reference}),
            pool.Outcome("found", result={"captured": found_captured, "delay": found_delay}))


@pytest.mark.parametrize("fine, verdict", [
    (272 * PS * (1 + 0.999e-3), None), (272 * PS * (1 - 0.999e-3), None),
    (272 * PS * (1 + 1.002e-3), "reference delay"), (272 * PS * (1 - 1.002e-3), "reference delay"),
])
def test_fine_reference_just_past_the_step_limit_fails(fine, verdict):
    reason = constraint.step_reason(*fine_outcomes(fine, 280 * PS), 272 * PS)
    assert reason is None if verdict is None else verdict in reason


def test_found_value_failing_at_a_tenth_of_the_step_fails():
    late = 272 * PS * 1.1 * (1 + 1e-6)
    assert "fails at a tenth" in constraint.step_reason(*fine_outcomes(272 * PS, late),
                                                        272 * PS)
    assert "fails at a tenth" in constraint.step_reason(
        *fine_outcomes(272 * PS, 280 * PS, found_captured=False), 272 * PS)
    error = pool.Outcome("found", error="NotSettled: not settled")
    assert "found value run: NotSettled" in constraint.step_reason(
        fine_outcomes(272 * PS, 0.0)[0], error, 272 * PS)


def test_step_is_checked_at_the_fastest_entry_of_each_table():
    grids = {"setup": ([500 * PS, 10 * PS], [1500 * PS, 10 * PS]),
             "hold": ([10 * PS, 500 * PS], [10 * PS, 1500 * PS]),
             "pulse": ([1500 * PS, 10 * PS], None)}
    chosen = constraint.step_checked(constraint.checks(grids))
    assert len(chosen) == 6
    assert all(check.clock_slew == 10 * PS and check.data_slew in (None, 10 * PS)
               for check in chosen)


def test_job_with_a_step_check_runs_two_more_and_records_the_share():
    flop, check = synthetic_flop(), Check("setup", "rise", 10 * PS, 10 * PS)
    job = constraint.check_job(flop, check, step_checked=True)
    answer, outcomes, asked = setup_cell(73 * PS), None, []
    while True:
        try:
            _, _, points = job.send(outcomes)
        except StopIteration:
            break
        asked.append(len(points))
        outcomes = [answer(point) for point in points]
    assert asked[-1] == 2 and flop.runs[check] == 1 + 2 + 13 + 2
    assert flop.steps[check] == 0.0 and check in flop.values


def test_group_with_a_failed_entry_is_left_out_whole():
    grids = {"setup": ([10 * PS, 500 * PS], [10 * PS]), "hold": ([10 * PS, 500 * PS], [10 * PS]),
             "pulse": ([10 * PS, 500 * PS], None)}
    flop = synthetic_flop()
    for check in constraint.checks(grids):
        flop.values[check] = {"value": 50 * PS, "reference": 272 * PS}
    failed = Check("hold", "fall", 500 * PS, 10 * PS)
    del flop.values[failed]
    flop.failures[failed] = "hold_rising fall_constraint: bracket does not straddle"

    assert constraint.failed_groups(flop) == {
        "hold_rising": ["hold_rising fall_constraint: bracket does not straddle"]}
    groups = dict(constraint.tables(flop, grids))
    assert set(groups) == {"setup", "pulse"}
    assert groups["setup"]["rise_constraint"] == [[pytest.approx(0.05)], [pytest.approx(0.05)]]
    assert groups["pulse"]["fall_constraint"] == [pytest.approx(0.05), pytest.approx(0.05)]


# ---------------------------------------------------------------------------
# Capture
# ---------------------------------------------------------------------------

def pwl(*corners):
    """Waveform through (picoseconds, fraction of vdd) corners."""
    return np.interp(TIME, [at * PS for at, _ in corners], [share * VDD for _, share in corners])


# a preset pulse, then the timed edge from 100 to 200 ps, 50% at 150 ps
CLOCK = pwl((0, 0.0), (10, 0.0), (20, 1.0), (40, 1.0), (50, 0.0), (100, 0.0), (200, 1.0))
AFTER = 100 * PS


def capture(output, direction="rise", clock=CLOCK):
    return measure.capture(TIME, clock, output, VDD, direction, deck.THRESHOLDS, AFTER)


def test_captured_rising_output():
    # 50% at 300 ps
    result = capture(pwl((0, 0.0), (250, 0.0), (350, 1.0)))
    assert result["captured"] is True
    assert result["delay"] == pytest.approx(150 * PS, abs=1e-15)


def test_captured_falling_output():
    # 50% at 280 ps
    result = capture(pwl((0, 1.0), (260, 1.0), (300, 0.0)), "fall")
    assert result["captured"] is True
    assert result["delay"] == pytest.approx(130 * PS, abs=1e-15)


def test_edge_of_the_preset_is_not_counted():
    # the output falls with the preset, then rises with the timed edge, 50% at 300 ps
    result = capture(pwl((0, 1.0), (30, 1.0), (60, 0.0), (250, 0.0), (350, 1.0)))
    assert result["captured"] is True
    assert result["delay"] == pytest.approx(150 * PS, abs=1e-15)


@pytest.mark.parametrize("output, forward, backward", [
    (pwl((0, 0.0), (250, 0.0), (280, 0.7), (320, 0.0)), 1, 1),
    (pwl((0, 0.0), (250, 0.0), (280, 0.7), (320, 0.0), (400, 0.0), (450, 1.0)), 2, 1),
    (pwl((0, 0.0), (250, 0.0), (300, 1.0), (500, 1.0), (550, 0.0)), 1, 1),
], ids=["glitch", "glitch-then-edge", "edge-then-lost"])
def test_output_that_comes_back_is_not_captured(output, forward, backward):
    result = capture(output)
    assert result["captured"] is False and result["delay"] is None
    assert (result["forward"], result["backward"]) == (forward, backward)


def test_output_that_never_moves_is_not_captured():
    result = capture(np.zeros_like(TIME))
    assert result == {"captured": False, "delay": None, "forward": 0, "backward": 0}


@pytest.mark.parametrize("rest, direction", [(0.11, "rise"), (0.5, "rise"), (0.89, "fall")])
def test_output_off_the_other_rail_before_the_edge_fails(rest, direction):
    end = 1.0 if direction == "rise" else 0.0
    with pytest.raises(MeasureError, match="preset did not store"):
        capture(pwl((0, rest), (250, rest), (350, end)), direction)


@pytest.mark.parametrize("rest, direction", [(0.09, "rise"), (0.91, "fall")])
def test_output_near_the_other_rail_before_the_edge_passes(rest, direction):
    end = 1.0 if direction == "rise" else 0.0
    assert capture(pwl((0, rest), (250, rest), (350, end)), direction)["captured"] is True


def test_clock_that_never_rises_after_the_preset_fails():
    clock = pwl((0, 0.0), (10, 0.0), (20, 1.0), (40, 1.0), (50, 0.0))
    with pytest.raises(MeasureError, match="clock never crosses"):
        capture(pwl((0, 0.0), (250, 0.0), (350, 1.0)), clock=clock)


def test_capture_with_no_samples_before_the_edge_fails():
    with pytest.raises(MeasureError, match="no samples before"):
        measure.capture(TIME + 200 * PS, CLOCK, np.zeros_like(TIME), VDD, "rise",
                        deck.THRESHOLDS, AFTER)


# ---------------------------------------------------------------------------
# Release
# ---------------------------------------------------------------------------

# TE_B from 100 to 200 ps, 50% at 150 ps
ENABLE = pwl((0, 0.0), (100, 0.0), (200, 1.0))


def current(*corners, sign=1.0):
    """Current through (picoseconds, microamperes) corners."""
    return sign * np.interp(TIME, [at * PS for at, _ in corners], [level * UA for _, level in corners])


def release(current_wave, source=ENABLE):
    return measure.release(TIME, source, current_wave, VDD, "rise", deck.THRESHOLDS["delay_in"],
                           deck.START, timing.RELEASE_SHARE)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_linear_fall_gives_the_tenth(sign):
    # 200 uA falling to 0 from 180 to 380 ps passes 20 uA at 360 ps
    result = release(current((0, 200), (180, 200), (380, 0), sign=sign))
    assert result["delay"] == pytest.approx(210 * PS, abs=1e-15)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("corners, delay", [
    # coupled charge takes the current past zero, it recovers, then falls from 250 to 450 ps
    (((0, 200), (120, 200), (140, -80), (170, 200), (250, 200), (450, 0)), 280 * PS),
    # the fall overshoots past zero and comes back to rest, 20 uA at 270 ps
    (((0, 200), (180, 200), (310, -60), (400, 0)), 120 * PS),
], ids=["dip-then-fall", "fall-then-overshoot"])
def test_current_past_zero_gives_the_last_fall(sign, corners, delay):
    assert release(current(*corners, sign=sign))["delay"] == pytest.approx(delay, abs=1e-15)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_current_that_never_falls_is_not_settled(sign):
    with pytest.raises(NotSettled):
        release(current((0, 200), (1000, 200), sign=sign))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_current_resting_just_past_a_tenth_is_not_settled(sign):
    with pytest.raises(NotSettled, match="ends at"):
        release(current((0, 200), (180, 200), (380, 22), sign=sign))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_current_resting_just_under_a_tenth_is_released(sign):
    # from 200 to 18 uA over 200 ps, so 20 uA is 180 / 0.91 ps after 180 ps
    result = release(current((0, 200), (180, 200), (380, 18), sign=sign))
    assert result["delay"] == pytest.approx((180 + 180 / 0.91 - 150) * PS, abs=1e-15)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_held_current_below_the_floor_fails(sign):
    scale = 0.9 * RELEASE_FLOOR / (200 * UA)
    with pytest.raises(MeasureError, match="holds nothing to release") as caught:
        release(scale * current((0, 200), (180, 200), (380, 0), sign=sign))
    assert not isinstance(caught.value, NotSettled)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_held_current_above_the_floor_is_timed(sign):
    scale = 1.1 * RELEASE_FLOOR / (200 * UA)
    result = release(scale * current((0, 200), (180, 200), (380, 0), sign=sign))
    assert result["delay"] == pytest.approx(210 * PS, abs=1e-15)


def test_release_without_an_input_edge_fails():
    with pytest.raises(MeasureError, match="input never crosses"):
        release(current((0, 200), (180, 200), (380, 0)), source=np.zeros_like(TIME))


# ---------------------------------------------------------------------------
# Separate testbenches
# ---------------------------------------------------------------------------

# the decks hold the corner's supply and temperature, and these port orders
PORTS = {DFF:   ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
         EBUFN: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]}

# transient of the separate testbenches
STEP = 1 * PS
SETUP_STOP = 3.6 * NS
DISABLE_STOP = 2.5 * NS

# setup sweep: data lead of the reference, the first lead, and the steps, in picoseconds
FAR_LEAD = 2000
FIRST_LEAD = 400
LEAD_STEPS = (50, 5, 1)
LEAST_LEAD = -200


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    base = tmp_path_factory.mktemp("constraint")
    summaries, failures = extract_all(["dfxtp_1", "ebufn_2"], base / "extracted", base / "magic")
    assert not failures, failures
    netlists = {cell: Path(summaries[cell].netlist) for cell in (DFF, EBUFN)}
    for cell, ports in PORTS.items():
        assert deck.subckt_ports(netlists[cell], cell) == ports
    assert (TT.vdd, TT.temp) == (1.8, 25)

    # The session changes the working folder of the whole process, so it is put back.
    working = os.getcwd()
    try:
        session = Session(str(base / "run"))
    finally:
        os.chdir(working)
    return {"netlists": netlists, "models": models.write(TT, base / "models"),
            "session": session}


def separate_deck(name, bench, cell):
    template = Template((CASES / name).read_text())
    return template.substitute(models=bench["models"], netlist=bench["netlists"][cell].resolve())


def measured(lines, name):
    """A .meas result from the run's output, None where ngspice reports it failed."""
    for line in lines:
        match = re.match(rf"stdout\s+{name}\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if match:
            return float(match.group(1))
    if any(name in line.lower() and "failed" in line.lower() for line in lines):
        return None
    raise AssertionError(f".meas {name} printed neither a value nor a failure")


def serve(session, name, text, point):
    (outcome,), _ = pool.serve_batch(pool.Batch(name, text, [point]), session)
    assert outcome.error is None, outcome.error
    return outcome.result


# ---------------------------------------------------------------------------
# Setup against a separate testbench
# ---------------------------------------------------------------------------

def separate_setup(bench):
    """Lead of the data at which the clock-to-Q delay reaches 1.1 times that of FAR_LEAD."""
    session = bench["session"]
    session.load(separate_deck("dfxtp_1_setup.spice", bench, DFF))
    delays = {}

    def delay_at(lead):
        if lead not in delays:
            session.alterparam(lead=lead * PS, clock_slew=FAST, data_slew=FAST)
            session.reset()
            delays[lead] = measured(session.tran(STEP, SETUP_STOP, STEP), "clock_to_q")
        return delays[lead]

    reference = delay_at(FAR_LEAD)
    assert reference is not None
    limit = 1.1 * reference
    good, bad = FIRST_LEAD, None
    assert delay_at(good) is not None and delay_at(good) <= limit

    # walk the data towards the clock, each pass in finer steps inside the last interval
    for step in LEAD_STEPS:
        lead = good - step
        while (bad is None and lead >= LEAST_LEAD) or (bad is not None and lead > bad):
            delay = delay_at(lead)
            if delay is None or delay > limit:
                bad = lead
                break
            good = lead
            lead -= step
    assert bad is not None and good - bad == LEAD_STEPS[-1]
    assert delays[bad] is not None, f"Q is not captured at a lead of {bad} ps"

    rise = delays[bad] - delays[good]
    found = bad + (delays[bad] - limit) / rise * (good - bad)
    return found * PS, reference, len(delays)


def project_setup(bench):
    session = bench["session"]
    text = deck.render(DFF, bench["netlists"][DFF], bench["models"], TT, ["CLK", "D"], ["Q"],
                       ["Q"])
    flop = constraint.Flop(DFF, text, "CLK", "D", "Q", ["CLK", "D"], ["Q"], TT.vdd, 0.5e-15,
                           ["Q"])
    check = Check("setup", "rise", FAST, FAST)

    reference = serve(session, DFF, text, constraint.run_point(flop, check, None))
    assert reference["captured"]
    runs = 1

    def criterion(offset):
        nonlocal runs
        runs += 1
        result = serve(session, DFF, text,
                       constraint.run_point(flop, check, offset, reference["delay"]))
        return passes(result, reference["delay"])

    found, _ = drive(bisection(*BRACKETS["setup"]), criterion)
    return found, reference["delay"], runs


def test_setup_matches_a_separate_testbench(bench):
    separate, separate_reference, separate_runs = separate_setup(bench)
    found, reference, runs = project_setup(bench)
    print(f"dfxtp_1 setup rise, 10 ps slews: testbench {separate / PS:.2f} ps "
          f"(reference {separate_reference / PS:.2f} ps, {separate_runs} runs), "
          f"bisection {found / PS:.2f} ps (reference {reference / PS:.2f} ps, {runs} runs)")
    assert abs(found - separate) <= 2 * PS


# ---------------------------------------------------------------------------
# Disable against a separate testbench
# ---------------------------------------------------------------------------

DISABLE_SLEW = 100 * PS


def separate_disable(bench, level):
    """Release time of Z's driver, from a first run for the held current and a second."""
    session = bench["session"]
    session.load(separate_deck("ebufn_2_disable.spice", bench, EBUFN))
    settings = {"slew": DISABLE_SLEW, "a_level": level * VDD, "sense": 1.0, "held": 1.0}
    session.alterparam(**settings)
    session.reset()
    held = measured(session.tran(STEP, DISABLE_STOP, STEP), "held_current")
    assert held is not None and abs(held) > 10 * RELEASE_FLOOR

    session.alterparam(**dict(settings, sense=1.0 if held > 0 else -1.0, held=abs(held)))
    session.reset()
    released = measured(session.tran(STEP, DISABLE_STOP, STEP), "released")
    assert released is not None
    return released, held


def project_disable(bench, level):
    text = deck.render(EBUFN, bench["netlists"][EBUFN], bench["models"], TT, ["A", "TE_B"],
                       ["Z"], ["Z"])
    arcs = [timing.ArcSweep(EBUFN, arc, [DISABLE_SLEW], [5e-15])
            for arc in three_state_arcs("Z", "A", "TE_B", ["A", "TE_B"])]
    cell_sweep = timing.CellSweep(EBUFN, text, ["A", "TE_B"], ["Z"], TT.vdd, arcs, ["Z"], ["Z"])
    point = timing.point_for(cell_sweep, ("TE_B", (("A", level),), "rise", DISABLE_SLEW, 5e-15))
    assert point.measure == "release"
    return serve(bench["session"], EBUFN, text, point)["Z"]["delay"]


@pytest.mark.parametrize("level", [1, 0], ids=["A=1", "A=0"])
def test_disable_matches_a_separate_testbench(bench, level):
    separate, held = separate_disable(bench, level)
    found = project_disable(bench, level)
    print(f"ebufn_2 TE_B rise, A={level}, {DISABLE_SLEW / PS:.0f} ps: held {held / UA:.2f} uA, "
          f"testbench {separate / PS:.3f} ps, release_point {found / PS:.3f} ps")
    assert abs(found - separate) <= max(1 * PS, 0.01 * abs(separate))
