# ---------------------------------------------------------------------------
# test_measure.py  Crossings, delay and slew on synthetic waveforms
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from jiload.characterize.deck import START, THRESHOLDS
from jiload.spice import measure
from jiload.spice.measure import MeasureError, NotSettled

VDD = 1.8
PS = 1e-12
TIME = np.linspace(0.0, 1000 * PS, 1001)


def pwl(*corners, time=TIME):
    """Piecewise-linear waveform through (picoseconds, fraction of vdd) corners."""
    times = [at * PS for at, _ in corners]
    levels = [fraction * VDD for _, fraction in corners]
    return np.interp(time, times, levels)


# input ramps between 100 and 200 ps, so both cross 50% at 150 ps
RISING_INPUT = pwl((100, 0.0), (200, 1.0))
FALLING_INPUT = pwl((100, 1.0), (200, 0.0))


def falling_edge(sink, source=RISING_INPUT):
    return measure.edge(TIME, source, sink, VDD, "rise", "fall", THRESHOLDS, START)


# ---------------------------------------------------------------------------
# Delay and slew
# ---------------------------------------------------------------------------

def test_falling_output_two_slopes():
    # 80% on the first segment at 170 ps, 50% and 20% on the second at 200 and 260 ps
    sink = pwl((160, 1.0), (180, 0.6), (300, 0.0))
    result = falling_edge(sink)
    assert result["delay"] == pytest.approx(50 * PS, abs=1e-15)
    assert result["slew"] == pytest.approx(90 * PS, abs=1e-15)
    assert result["sink_time"] == pytest.approx(200 * PS, abs=1e-15)


def test_rising_output():
    # 20%, 50% and 80% at 160, 190 and 220 ps
    sink = pwl((140, 0.0), (240, 1.0))
    result = measure.edge(TIME, FALLING_INPUT, sink, VDD, "fall", "rise", THRESHOLDS, START)
    assert result["delay"] == pytest.approx(40 * PS, abs=1e-15)
    assert result["slew"] == pytest.approx(60 * PS, abs=1e-15)


def test_rising_exponential():
    # Sampling at 0.1 ps keeps the interpolation error near h*h/(8*tau), about 1e-17 s.
    tau = 100 * PS
    time = np.linspace(0.0, 2000 * PS, 20001)
    source = pwl((100, 1.0), (200, 0.0), time=time)
    sink = np.where(time > 150 * PS, VDD * (1.0 - np.exp(-(time - 150 * PS) / tau)), 0.0)
    result = measure.edge(time, source, sink, VDD, "fall", "rise", THRESHOLDS, START)
    assert result["delay"] == pytest.approx(tau * np.log(2.0), abs=1e-15)
    assert result["slew"] == pytest.approx(tau * np.log(4.0), abs=1e-15)


# ---------------------------------------------------------------------------
# Resting and settling limits
# ---------------------------------------------------------------------------

def test_output_resting_off_its_rail_fails():
    sink = pwl((160, 0.89), (260, 0.0))
    with pytest.raises(MeasureError, match="rests at"):
        falling_edge(sink)


def test_output_resting_near_its_rail_passes():
    sink = pwl((160, 0.91), (260, 0.0))
    assert falling_edge(sink)["delay"] > 0.0


def test_output_ending_short_of_its_rail_is_not_settled():
    sink = pwl((160, 1.0), (300, 0.051))
    with pytest.raises(NotSettled, match="not yet within 5%"):
        falling_edge(sink)


def test_output_ending_near_its_rail_passes():
    sink = pwl((160, 1.0), (300, 0.049))
    assert falling_edge(sink)["slew"] > 0.0


def test_output_that_never_switches_is_not_settled():
    sink = np.full_like(TIME, VDD)
    with pytest.raises(NotSettled, match="never crosses"):
        falling_edge(sink)


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

def test_glitch_through_the_middle_fails():
    sink = pwl((160, 1.0), (200, 0.3), (250, 1.0), (300, 1.0), (400, 0.0))
    with pytest.raises(MeasureError, match="2 times forward and 1 times back") as caught:
        falling_edge(sink)
    assert not isinstance(caught.value, NotSettled)


def test_input_that_never_crosses_fails():
    sink = pwl((160, 1.0), (260, 0.0))
    with pytest.raises(MeasureError, match="input never crosses"):
        falling_edge(sink, source=np.zeros_like(TIME))


def test_no_samples_before_the_edge_fails():
    late = TIME + 100 * PS
    sink = pwl((160, 1.0), (260, 0.0))
    with pytest.raises(MeasureError, match="no samples before"):
        measure.edge(late, RISING_INPUT, sink, VDD, "rise", "fall", THRESHOLDS, START)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossing_both_directions():
    triangle = pwl((0, 0.0), (100, 1.0), (200, 0.0))
    assert measure.crossing(TIME, triangle, 0.5 * VDD, "rise") == pytest.approx(50 * PS, abs=1e-15)
    assert measure.crossing(TIME, triangle, 0.5 * VDD, "fall") == pytest.approx(150 * PS, abs=1e-15)
    assert measure.crossing(TIME, triangle, 1.1 * VDD, "rise") is None


def test_unknown_direction_fails():
    with pytest.raises(MeasureError, match="unknown direction"):
        measure.crossing(TIME, RISING_INPUT, 0.5 * VDD, "up")


def test_after_skips_an_earlier_crossing():
    pulses = pwl((0, 0.0), (100, 1.0), (200, 0.0), (300, 1.0))
    assert measure.crossing(TIME, pulses, 0.5 * VDD, "rise") == pytest.approx(50 * PS, abs=1e-15)
    later = measure.crossing(TIME, pulses, 0.5 * VDD, "rise", after=100 * PS)
    assert later == pytest.approx(250 * PS, abs=1e-15)
    last = measure.last_crossing(TIME, pulses, 0.5 * VDD, "rise")
    assert last == pytest.approx(250 * PS, abs=1e-15)
    assert measure.count_crossings(TIME, pulses, 0.5 * VDD, "rise", 0.0) == 2
    assert measure.count_crossings(TIME, pulses, 0.5 * VDD, "rise", 100 * PS) == 1


def test_after_inside_a_sample_interval():
    time = np.linspace(0.0, 100 * PS, 11)
    ramp = np.interp(time, [0.0, 24 * PS], [0.0, VDD])
    assert measure.crossing(time, ramp, 0.5 * VDD, "rise", after=15 * PS) is None


def test_charge_of_a_constant_current():
    time = np.linspace(0.0, 1e-9, 11)
    assert measure.charge(time, np.full_like(time, 2e-6)) == pytest.approx(2e-15, rel=1e-12)
