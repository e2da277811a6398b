# ---------------------------------------------------------------------------
# test_reference_chain.py  Shift, clip, settle rule and the chain job
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from jiload.characterize import deck
from jiload.reference import chain
from jiload.reference import net as net_module
from jiload.spice import measure, waveform
from jiload.spice.pool import Outcome

CASES = Path(__file__).parent / "cases" / "reference"
PS = 1e-12
VDD = 1.8


def recorded():
    return json.loads((CASES / "a21oi_1_met1_fo4_ramp.json").read_text())


def edge_net(sense="negative_unate", rise_state=(("A2", 1), ("B1", 0)),
             fall_state=(("A2", 1), ("B1", 0)), timing_type="combinational"):
    if timing_type == "rising_edge":
        edges = (net_module.Edge("rise", "rise", rise_state), net_module.Edge("rise", "fall", fall_state))
    elif sense == "negative_unate":
        edges = (net_module.Edge("fall", "rise", rise_state), net_module.Edge("rise", "fall", fall_state))
    else:
        edges = (net_module.Edge("rise", "rise", rise_state), net_module.Edge("fall", "fall", fall_state))
    inputs = ("CLK", "D") if timing_type == "rising_edge" else ("A1", "A2", "B1")
    return net_module.Net("a21oi_1", inputs[0], "Y", sense, timing_type, "jiload_met1", 4, 35.8,
                          35.8, 0.89, 84.7e-18, 2.6e-15, inputs, ("Y",), edges, VDD)


# ---------------------------------------------------------------------------
# Shift and clip
# ---------------------------------------------------------------------------

def test_recorded_edges_overshoot_both_rails():
    case = recorded()
    rising, falling = case["edges"]
    assert max(falling["samples"][1]) > VDD
    assert min(rising["samples"][1]) < 0.0


def test_shift_and_clip_on_the_recorded_falling_edge():
    case = recorded()
    window, found = case["windows"][1], case["edges"][1]
    times, levels = found["samples"]
    profile = chain.shift_and_clip(times, levels, found["sink"]["delay"], window["at"], "fall", VDD)

    # sample 53 (310.50627 ps, 1.79248 V) is the last one within 9 mV of vdd before the
    # crossing; the delay 194.28687 ps and the input's 50% point 317.58509 ps move it to
    # 310.50627 - 194.28687 - 317.58509 = -201.36569 ps, and its level is set to vdd
    assert profile.times[0] / PS == pytest.approx(-201.36569, abs=1e-4)
    assert profile.levels[0] == VDD
    # sample 54 (315.66481 ps, 1.78688 V) keeps its level
    assert profile.times[1] / PS == pytest.approx(-196.20715, abs=1e-4)
    assert profile.levels[1] == pytest.approx(1.7868806, abs=1e-7)
    # the last sample (902.42039 ps, 8.95 mV) ends the edge at 0 V
    assert profile.times[-1] / PS == pytest.approx(390.54843, abs=1e-4)
    assert profile.levels[-1] == 0.0
    assert len(profile.times) == 175 - 53
    # the overshoot to 1.81712 V lies before the edge's start
    assert max(profile.levels) <= VDD and min(profile.levels) >= 0.0


def test_shift_and_clip_on_the_recorded_rising_edge():
    case = recorded()
    window, found = case["windows"][0], case["edges"][0]
    times, levels = found["samples"]
    profile = chain.shift_and_clip(times, levels, found["sink"]["delay"], window["at"], "rise", VDD)

    # sample 49 (274.39599 ps, 6.82 mV) less 319.87891 ps and 178.96341 ps; the
    # undershoot to -30.4 mV lies before it
    assert profile.times[0] / PS == pytest.approx(-224.44633, abs=1e-4)
    assert profile.levels[0] == 0.0
    assert profile.times[1] / PS == pytest.approx(-219.28779, abs=1e-4)
    assert profile.levels[1] == pytest.approx(0.0213588, abs=1e-7)
    assert profile.times[-1] / PS == pytest.approx(719.56681, abs=1e-4)
    assert profile.levels[-1] == VDD
    assert min(profile.levels) >= 0.0


def test_clip_inside_the_edge():
    times = np.arange(8) * PS
    levels = [0.0, -0.05, 0.2, 0.8, 1.4, 1.9, 1.85, 1.8]
    profile = chain.shift_and_clip(times, levels, 1 * PS, 2 * PS, "rise", VDD)
    # -0.05 V rests within the band once clipped, so the edge starts at sample 1
    assert profile.times[0] / PS == pytest.approx(1 - 1 - 2)
    assert list(profile.levels) == [0.0, 0.2, 0.8, 1.4, VDD, VDD, VDD]


@pytest.mark.parametrize("levels, message", [
    ([0.5, 0.6, 0.7, 0.8, 1.8], "does not start at rest"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], "never crosses"),
    ([0.0, 0.5, 1.0, 1.5, 1.7], "not within"),
    ([0.0, 1.8], "too few samples"),
])
def test_edges_that_cannot_drive_a_run_fail(levels, message):
    times = np.arange(len(levels)) * PS
    with pytest.raises(chain.ChainError, match=message):
        chain.shift_and_clip(times, levels, 0.0, 0.0, "rise", VDD)


def test_ramp_profile_has_its_slew_between_the_thresholds():
    profile = chain.ramp_profile("fall", 60 * PS, VDD)
    # 20 to 80% in 60 ps is 100 ps from rail to rail, centred on the 50% point
    assert profile.times[0] / PS == pytest.approx(-50.0)
    assert profile.times[-1] / PS == pytest.approx(50.0)
    assert profile.levels == (VDD, 0.0)
    with pytest.raises(chain.ChainError):
        chain.ramp_profile("rise", -1 * PS, VDD)


def test_corners_refuse_overlap_and_a_wrong_rail():
    ramp = chain.ramp_profile("rise", 60 * PS, VDD)
    back = chain.ramp_profile("fall", 60 * PS, VDD)
    points = chain.corners([(100 * PS, ramp), (300 * PS, back)], 0.0)
    assert points[0] == (0.0, 0.0) and points[-1] == (pytest.approx(350 * PS), 0.0)
    with pytest.raises(chain.ChainError, match="overlap"):
        chain.corners([(100 * PS, ramp), (140 * PS, back)], 0.0)
    with pytest.raises(chain.ChainError, match="starts at"):
        chain.corners([(100 * PS, ramp), (300 * PS, ramp)], 0.0)


# ---------------------------------------------------------------------------
# Settle rule
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("previous, current, settled", [
    # 0.05 ps is the larger below 100 ps
    (50.0, 50.049, True), (50.0, 50.051, False),
    (50.049, 50.0, True), (50.051, 50.0, False),
    # 0.05% of 400 ps is 0.2 ps, the larger
    (400.0, 400.199, True), (400.0, 400.201, False),
    (400.199, 400.0, True), (400.201, 400.0, False),
])
def test_settle_rule_takes_the_larger_limit(previous, current, settled):
    assert chain.has_settled({"rise": previous * PS}, {"rise": current * PS}) is settled


def test_settle_rule_needs_every_edge():
    assert not chain.has_settled({"rise": 50 * PS, "fall": 80 * PS},
                                 {"rise": 50 * PS, "fall": 80.2 * PS})
    with pytest.raises(chain.ChainError):
        chain.has_settled({"rise": 50 * PS}, {"fall": 50 * PS})


# ---------------------------------------------------------------------------
# The chain job, against a stub simulator
# ---------------------------------------------------------------------------

def guide():
    return chain.Guide({"rise": 100 * PS, "fall": 80 * PS}, {"rise": 150 * PS, "fall": 120 * PS},
                       {"rise": 90 * PS, "fall": 70 * PS})


def figures_for(edge, delay, slew=60 * PS):
    """A measured edge whose samples make a sink that settles."""
    at = 1000 * PS
    times = [at + offset * PS for offset in (-200, -100, 0, 100, 200, 300)]
    levels = [0.0, 0.2, 0.9, 1.6, 1.79, VDD] if edge == "rise" else [VDD, 1.6, 0.9, 0.2, 0.01, 0.0]
    return {"short": False, "driver": {"delay": delay, "slew": slew},
            "sink": {"delay": delay, "slew": slew}, "settled": times[-1],
            "samples": [times, levels]}


def drive(job, answer):
    """Runs a chain job against answer(request number, point), which returns an Outcome,
    and returns the points of each request."""
    requests = []
    outcomes = None
    while True:
        try:
            name, deck_text, points = job.send(outcomes)
        except StopIteration:
            return requests
        requests.append(points)
        outcomes = [answer(len(requests), point) for point in points]


def settled_answer(delays):
    def answer(number, point):
        edges = [figures_for(window["sink_direction"], delays(number, window["sink_direction"]))
                 for window in point.options["edges"]]
        return Outcome(None, result={"edges": edges})
    return answer


def test_chain_settles_and_keeps_every_run():
    net = edge_net()
    item = chain.Chain(net, ("rise", "fall"))
    # run 3 is 0.02 ps from run 2, inside 0.05% of 200 ps
    shifts = {1: 10.0, 2: 0.06, 3: 0.04}
    drive(chain.chain_job(item, "deck", guide()),
          settled_answer(lambda number, edge: (200.0 - shifts.get(number, 0.04)) * PS))
    assert item.error is None and item.settled
    assert [run.number for run in item.runs] == [1, 2, 3]


def test_chain_that_never_settles_fails_at_the_twelfth_run():
    net = edge_net()
    item = chain.Chain(net, ("rise", "fall"))
    points = drive(chain.chain_job(item, "deck", guide()),
                   settled_answer(lambda number, edge: (200.0 + (number % 2)) * PS))
    assert len(points) == 12
    assert not item.settled
    assert item.error.startswith("a21oi_1_met1_fo4 rise+fall: not settled after 12 runs")
    assert "200.0000 ps then 201.0000 ps" in item.error or "201.0000 ps then 200.0000 ps" in item.error


def test_a_short_window_is_lengthened_and_run_again():
    net = edge_net()
    item = chain.Chain(net, ("rise", "fall"))
    stops = []

    def answer(number, point):
        stops.append(point.stop)
        edges = []
        for window in point.options["edges"]:
            if number == 1:
                edges.append({"short": True, "last_level": 0.7})
            else:
                edges.append(figures_for(window["sink_direction"], 200 * PS))
        return Outcome(None, result={"edges": edges})

    drive(chain.chain_job(item, "deck", guide()), answer)
    assert item.settled
    # the first attempt of each edge was not measured; the next ran with its span doubled
    assert item.runs[0].number == 1 and item.runs[0].windows == 2
    assert stops[2] > stops[0] and stops[3] > stops[1]


def test_a_sink_that_never_settles_fails_naming_the_net_and_run():
    net = edge_net()
    item = chain.Chain(net, ("rise", "fall"))
    points = drive(chain.chain_job(item, "deck", guide()),
                   lambda number, point: Outcome(None, result={"edges": [
                       {"short": True, "last_level": 0.4} for _ in point.options["edges"]]}))
    assert len(points) == 1 + chain.LENGTHENINGS
    assert item.error.startswith("a21oi_1_met1_fo4 rise+fall run 1: the first sink has not settled")
    assert not item.runs


def test_a_failed_run_is_never_given_a_value():
    net = edge_net()
    item = chain.Chain(net, ("rise", "fall"))
    drive(chain.chain_job(item, "deck", guide()),
          lambda number, point: Outcome(None, error="MeasureError: output never crosses"))
    assert item.error == "a21oi_1_met1_fo4 rise+fall run 1: MeasureError: output never crosses"
    assert not item.runs and not item.settled


def test_inverting_chain_feeds_each_sink_to_the_other_edge():
    net = edge_net()
    item = chain.Chain(net, ("rise", "fall"))
    requests = drive(chain.chain_job(item, "deck", guide()),
                     settled_answer(lambda number, edge: 200 * PS))
    # one transient an edge, each from the operating point: the falling input makes the
    # rising output and the rising input the falling one
    for points in requests:
        assert [[(window["source_direction"], window["sink_direction"])
                 for window in point.options["edges"]] for point in points] == \
            [[("fall", "rise")], [("rise", "fall")]]
    # the falling sink of a run drives the next run's falling input, which makes the rise
    first_rise = [command for command in requests[1][0].alters if command.startswith("let pwl_a1[1]")]
    assert float(first_rise[0].split("=")[1]) == VDD


def test_clock_train_captures_a_one_and_a_zero():
    net = edge_net(timing_type="rising_edge", sense="non_unate", rise_state=(("D", 1),),
                   fall_state=(("D", 0),))
    profiles = chain.first_profiles(net, ("rise", "fall"), guide())
    # one fixed point: the clock's falls are ramps at the rising slew too
    assert profiles["fall"].times == profiles["rise"].times
    assert profiles["fall"].levels == (VDD, 0.0)
    plan = chain.clocked_plan(net, profiles, guide(), 1.0)
    # the data moves 150 + 2 x 90 ps after a rise, in 16.7 ps, and rests 1.05 ns before
    # the next rise's ramp starts 83.3 ps ahead of its 50% point; that is longer than the
    # rising span of 150 + 5 x 90 ps
    moves = 330 * PS
    period = moves + 10 * PS / 0.6 + 1050 * PS + profiles["rise"].lead
    rises = [window["at"] for window in plan["windows"]]
    assert rises[1] - rises[0] == pytest.approx(period)
    assert [window["sink_direction"] for window in plan["windows"]] == ["rise", "fall"]

    # the data input: zero for the first rise, one for the second, zero for the third
    data = [command for command in plan["alters"] if command.startswith("let pwl_d[")]
    values = [float(command.split("=")[1]) for command in data]
    moments, levels = values[0::2], values[1::2]
    assert levels == [0.0, 0.0, VDD, VDD, 0.0]
    first_rise = rises[0] - period
    assert moments[1] == pytest.approx(first_rise + moves)
    assert moments[3] == pytest.approx(rises[0] + moves)
    assert rises[1] - (moments[4]) == pytest.approx(1050 * PS + profiles["rise"].lead)


def test_flip_flop_chain_reports_both_edges():
    net = edge_net(timing_type="rising_edge", sense="non_unate", rise_state=(("D", 1),),
                   fall_state=(("D", 0),))
    item = chain.Chain(net, ("rise", "fall"))
    drive(chain.chain_job(item, "deck", guide()), settled_answer(lambda number, edge: 300 * PS))
    assert item.settled and set(item.runs[-1].figures) == {"rise", "fall"}


# ---------------------------------------------------------------------------
# Worker side
# ---------------------------------------------------------------------------

def synthetic(end_level):
    time = np.linspace(0.0, 1000 * PS, 1001)
    source = np.clip((time - 100 * PS) / (100 * PS), 0.0, 1.0) * VDD
    sink = np.clip((time - 200 * PS) / (300 * PS), 0.0, 1.0) * end_level
    vectors = {"time": time, "n_a": source, "n_d": sink, "n_s": sink}
    options = {"source": "n_a", "driver": "n_d", "sink": "n_s", "vdd": VDD,
               "thresholds": deck.THRESHOLDS, "settle": chain.SINK_BAND,
               "edges": [{"from": 50 * PS, "to": 1000 * PS, "source_direction": "rise",
                          "sink_direction": "rise"}]}
    return vectors, options


def test_worker_measures_a_settled_sink():
    vectors, options = synthetic(VDD)
    found = waveform.chain_edges(vectors.__getitem__, options)
    edge, = found["edges"]
    assert not edge["short"]
    # 50% at 150 ps in, 350 ps out; 20 to 80% of a 300 ps ramp is 180 ps
    assert edge["sink"]["delay"] / PS == pytest.approx(200.0, abs=1e-6)
    assert edge["sink"]["slew"] / PS == pytest.approx(180.0, abs=1e-6)
    assert edge["samples"][0][-1] <= edge["settled"]


def test_worker_returns_a_sink_short_of_its_rail_as_short():
    vectors, options = synthetic(0.9 * VDD)
    edge, = waveform.chain_edges(vectors.__getitem__, options)["edges"]
    assert edge["short"] and edge["last_level"] == pytest.approx(0.9)


def test_worker_refuses_a_window_with_too_few_samples():
    vectors, options = synthetic(VDD)
    options["edges"][0].update({"from": 2000 * PS, "to": 2001 * PS})
    with pytest.raises(measure.MeasureError):
        waveform.chain_edges(vectors.__getitem__, options)


def test_resampling_keeps_the_rails_and_interpolates():
    times = np.array([0.0, 1.0, 2.5, 4.0, 7.0]) * PS
    levels = [0.0, 0.3, 0.9, 1.5, VDD]
    profile = chain.shift_and_clip(times, levels, 0.0, 2.5 * PS, "rise", VDD, spacing=2 * PS)
    # a grid of 2 ps from -2.5 ps and the last sample at 4.5 ps
    assert [value / PS for value in profile.times] == pytest.approx([-2.5, -0.5, 1.5, 3.5, 4.5])
    # at 1.5 ps past the 50% point (4.0 ps in the run) the level is the sample's 1.5 V;
    # at -0.5 ps (2.0 ps) it lies 2/3 of the way from 0.3 V to 0.9 V
    assert profile.levels[1] == pytest.approx(0.3 + 0.6 * 1.0 / 1.5)
    assert profile.levels[2] == pytest.approx(1.5)
    assert profile.levels[0] == 0.0 and profile.levels[-1] == VDD
    with pytest.raises(chain.ChainError, match="spacing"):
        chain.shift_and_clip(times, levels, 0.0, 2.5 * PS, "rise", VDD, spacing=0.0)


def test_next_input_has_a_bounded_count_of_corners():
    # a sink edge sampled 20000 times, as a run whose input had dense corners returns it
    net = edge_net(sense="positive_unate", rise_state=(), fall_state=())
    times = np.linspace(0.0, 600 * PS, 20001) + 400 * PS
    levels = VDD / (1.0 + np.exp(-(times - 700 * PS) / (20 * PS)))
    levels[0], levels[-1] = 0.0, VDD
    sink = {"delay": 300 * PS, "slew": 60 * PS}
    measured = [({"edge": "rise", "at": 400 * PS}, {"samples": [times.tolist(), levels.tolist()],
                                                  "sink": sink})]
    profile = chain.next_profiles(net, measured, 1 * PS)["rise"]
    # 2% of the 100 ps ramp of a 60 ps slew is 2 ps, so about 300 corners for 600 ps
    assert len(profile.times) <= 600 / 2 + 2
    assert np.diff(profile.times).max() <= 2 * PS * (1 + 1e-9)
