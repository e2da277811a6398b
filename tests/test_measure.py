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
    # sampling at 0.1 ps keeps the interpolation error far below 1 fs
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


# ---------------------------------------------------------------------------
# Cubic crossings between samples
# ---------------------------------------------------------------------------

def mirrored(voltage, level, direction):
    """The waveform and level for direction, from a rising original."""
    if direction == "rise":
        return voltage, level
    return VDD - voltage, VDD - level


def linear_crossing(time, voltage, level):
    """The crossing of a monotonic waveform on straight lines between samples."""
    order = np.argsort(voltage)
    return float(np.interp(level, voltage[order], time[order]))


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_straight_ramp_crossings_are_exact(direction):
    # unequal intervals, every level between samples
    time = np.array([0, 7, 10, 22, 25, 40, 41, 60]) * PS
    voltage, _ = mirrored(VDD * time / (60 * PS), 0.0, direction)
    for fraction in (0.05, 0.2, 0.5, 0.8, 0.99):
        rising_level = fraction * VDD
        _, level = mirrored(voltage, rising_level, direction)
        expected = fraction * 60 * PS
        assert measure.crossing(time, voltage, level, direction) == pytest.approx(expected, rel=1e-12)
        assert measure.last_crossing(time, voltage, level, direction) == pytest.approx(expected,
                                                                                      rel=1e-12)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_coarse_rc_edge_is_closer_than_the_linear_crossing(direction):
    # a 25 ps step on a 100 ps time constant puts the linear crossing about 0.5 ps late
    tau = 100 * PS
    time = np.arange(0, 41) * 25 * PS
    voltage, level = mirrored(VDD * (1.0 - np.exp(-time / tau)), 0.5 * VDD, direction)
    exact = tau * np.log(2.0)
    linear_error = abs(linear_crossing(time, voltage, level) - exact)
    first_error = abs(measure.crossing(time, voltage, level, direction) - exact)
    last_error = abs(measure.last_crossing(time, voltage, level, direction) - exact)
    assert linear_error > 0.5 * PS
    assert first_error < 0.03 * PS and first_error < linear_error / 10
    assert last_error == first_error


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_coarse_rc_edge_delay_and_slew(direction):
    tau = 100 * PS
    time = np.arange(0, 201) * 10 * PS
    source_direction = measure.opposite(direction)
    source, _ = mirrored(pwl((100, 0.0), (200, 1.0), time=time), 0.0, source_direction)
    rising = np.where(time > 150 * PS, VDD * (1.0 - np.exp(-(time - 150 * PS) / tau)), 0.0)
    sink, _ = mirrored(rising, 0.0, direction)
    result = measure.edge(time, source, sink, VDD, source_direction, direction, THRESHOLDS, START)
    assert result["delay"] == pytest.approx(tau * np.log(2.0), abs=0.002 * PS)
    assert result["slew"] == pytest.approx(tau * np.log(4.0), abs=0.002 * PS)


def hermite(voltage, u):
    """The cubic Hermite piece of samples 1 and 2 of four at equal intervals."""
    first = (voltage[2] - voltage[0]) / 2
    second = (voltage[3] - voltage[1]) / 2
    return ((2 * u**3 - 3 * u**2 + 1) * voltage[1] + (u**3 - 2 * u**2 + u) * first
            + (-2 * u**3 + 3 * u**2) * voltage[2] + (u**3 - u**2) * second)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_overshooting_piece_falls_back_to_the_linear_crossing(direction):
    time = np.array([0, 10, 20, 30]) * PS
    voltage, level = mirrored(np.array([0.0, 0.49, 0.51, 1.0]) * VDD, 0.495 * VDD, direction)
    piece = hermite(voltage, np.linspace(0.0, 1.0, 101))
    assert piece.max() > 0.51 * VDD and piece.min() < 0.49 * VDD
    for found in (measure.crossing(time, voltage, level, direction),
                  measure.last_crossing(time, voltage, level, direction)):
        assert 10 * PS <= found <= 20 * PS
        assert found == pytest.approx(12.5 * PS, rel=1e-12)
    assert measure.count_crossings(time, voltage, level, direction, 0.0) == 1


# A symmetric piece turns back once its end slopes pass three times the secant of its
# interval. Here the neighbours set them to 2.95 and 3.05 times.
@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("side, shoulder", [("inside", 4.9 / 10.8), ("past", 5.1 / 11.2)])
def test_turning_point_limit(direction, side, shoulder):
    time = np.array([0, 10, 20, 30]) * PS
    voltage, level = mirrored(np.array([0.0, shoulder, 1.0 - shoulder, 1.0]) * VDD, 0.47 * VDD,
                              direction)
    found = measure.crossing(time, voltage, level, direction)
    linear = linear_crossing(time, voltage, level)
    assert 10 * PS <= found <= 20 * PS
    if side == "inside":
        assert abs(found - linear) > 0.5 * PS
    else:
        assert found == pytest.approx(linear, rel=1e-12)


def test_charge_of_a_constant_current():
    time = np.linspace(0.0, 1e-9, 11)
    assert measure.charge(time, np.full_like(time, 2e-6)) == pytest.approx(2e-15, rel=1e-12)
