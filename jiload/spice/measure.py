# ---------------------------------------------------------------------------
# measure.py  Threshold crossings, delays and slews
# ---------------------------------------------------------------------------

import hashlib
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


class NotSettled(MeasureError):
    pass


# bisections of a crossing inside its sample interval, past double precision of the time
BISECTIONS = 64

# least driver current that a disable measurement can follow
RELEASE_FLOOR = 1e-6


def crossing(time, voltage, level, direction, after=None):
    """Time of the first crossing of level in direction ('rise' or 'fall')."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    for i in _hits(voltage, level, direction):
        moment = _moment(time, voltage, i, level)
        if after is None or moment > after:
            return moment
    return None


def _hits(voltage, level, direction):
    shifted = voltage - level
    if direction == "rise":
        return np.nonzero((shifted[:-1] < 0.0) & (shifted[1:] >= 0.0))[0]
    return np.nonzero((shifted[:-1] > 0.0) & (shifted[1:] <= 0.0))[0]


def count_crossings(time, voltage, level, direction, after):
    return sum(1 for i in _hits(voltage, level, direction)
               if _moment(time, voltage, i, level) > after)


def last_crossing(time, voltage, level, direction):
    hits = _hits(voltage, level, direction)
    if hits.size == 0:
        return None
    return _moment(time, voltage, hits[-1], level)


# ---------------------------------------------------------------------------
# Interpolation between samples
# ---------------------------------------------------------------------------

def _linear(time, voltage, i, level):
    span = voltage[i + 1] - voltage[i]
    return float(time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / span)


def _slope(time, voltage, k):
    """Slope at sample k from its neighbours, weighted for unequal intervals."""
    secants = []
    for first in (k - 1, k):
        if 0 <= first and first + 1 < len(time):
            width = float(time[first + 1] - time[first])
            if width > 0.0:
                secants.append((width, float(voltage[first + 1] - voltage[first]) / width))
    if len(secants) == 1:
        return secants[0][1]
    (left_width, left), (right_width, right) = secants
    return (right_width * left + left_width * right) / (left_width + right_width)


def _moment(time, voltage, i, level):
    """Crossing of level between samples i and i + 1 on a cubic Hermite piece.

    The piece is solved by bisection on the interval, so the time cannot leave it. Where the
    piece turns back inside the interval it can cross level more than once, and the linear
    crossing is taken there instead.
    """
    start, width = float(time[i]), float(time[i + 1] - time[i])
    low, high = float(voltage[i]), float(voltage[i + 1])
    if width <= 0.0:
        return _linear(time, voltage, i, level)
    rise = high - low
    first = _slope(time, voltage, i) * width
    second = _slope(time, voltage, i + 1) * width

    # power form: v(u) = low + first u + square u^2 + cube u^3 on u in [0, 1]
    square = 3.0 * rise - 2.0 * first - second
    cube = first + second - 2.0 * rise
    if not _monotone(rise, first, second, square, cube):
        return _linear(time, voltage, i, level)

    sign = 1.0 if rise > 0.0 else -1.0
    lower, upper = 0.0, 1.0
    for _ in range(BISECTIONS):
        middle = 0.5 * (lower + upper)
        value = low + middle * (first + middle * (square + middle * cube))
        if sign * (value - level) < 0.0:
            lower = middle
        else:
            upper = middle
    return start + 0.5 * (lower + upper) * width


def _monotone(rise, first, second, square, cube):
    """True when the piece moves only in the direction of rise over the whole interval."""
    sign = 1.0 if rise > 0.0 else -1.0
    if sign * first < 0.0 or sign * second < 0.0:
        return False
    # the derivative first + 2 square u + 3 cube u^2 at its turning point
    if cube != 0.0:
        turn = -square / (3.0 * cube)
        if 0.0 < turn < 1.0:
            least = first + 2.0 * square * turn + 3.0 * cube * turn * turn
            if sign * least < 0.0:
                return False
    return True


def opposite(direction):
    return "fall" if direction == "rise" else "rise"


def _resting(time, output, vdd, direction, moment, what, otherwise):
    """The output must rest within 10% of the rail it leaves before moment."""
    rest_level = 0.0 if direction == "rise" else vdd
    before = output[time <= moment]
    if before.size == 0:
        raise MeasureError(f"no samples before {what}")
    if abs(before[-1] - rest_level) > 0.1 * vdd:
        raise MeasureError(f"output rests at {before[-1]:.3f} V before {what}, {otherwise}")


def edge(time, source, sink, vdd, source_direction, sink_direction, thresholds, start):
    """Delay from source to sink and the sink's slew, for one switching edge.

    thresholds holds the library's fractions: delay_in, delay_out, slew_low, slew_high.
    The sink must rest at its starting rail before start and cross every threshold once
    after it, so a glitch or an edge that never comes is an error and never a value.
    """
    _resting(time, sink, vdd, sink_direction, start, "the input edge",
             f"not at the {'low' if sink_direction == 'rise' else 'high'} rail")

    source_time = crossing(time, source, thresholds["delay_in"] * vdd, source_direction, after=start)
    if source_time is None:
        raise MeasureError("input never crosses its delay threshold")

    middle = thresholds["delay_out"] * vdd
    sink_time = last_crossing(time, sink, middle, sink_direction)
    if sink_time is None or sink_time < start:
        raise NotSettled("output never crosses its delay threshold")
    forward = count_crossings(time, sink, middle, sink_direction, start)
    backward = count_crossings(time, sink, middle, opposite(sink_direction), start)
    if forward != 1 or backward != 0:
        raise MeasureError(f"output crosses its delay threshold {forward} times forward and "
                           f"{backward} times back after the edge")

    low = thresholds["slew_low"] * vdd
    high = thresholds["slew_high"] * vdd
    if sink_direction == "rise":
        first = last_crossing(time, sink, low, "rise")
        second = last_crossing(time, sink, high, "rise")
    else:
        first = last_crossing(time, sink, high, "fall")
        second = last_crossing(time, sink, low, "fall")
    if first is None or second is None or first < start:
        raise NotSettled("output does not pass both slew thresholds")
    end_level = vdd if sink_direction == "rise" else 0.0
    if abs(sink[-1] - end_level) > 0.05 * vdd:
        raise NotSettled(f"output ends at {sink[-1]:.3f} V, not yet within 5% of its rail")

    slew_derate = thresholds.get("slew_derate", 1.0)
    return {"delay": sink_time - source_time, "slew": (second - first) * slew_derate,
            "sink_time": sink_time}


def release(time, source, current, vdd, source_direction, threshold, start, share):
    """Delay from the input's threshold until an output current has fallen for the last
    time to share of its level before the edge.

    The current is taken in the sense it had before the edge, so that the charge the
    input edge couples into the output, which flows the other way, counts as released.
    """
    before = current[time <= start]
    if before.size == 0:
        raise MeasureError("no samples before the input edge")
    held = float(before[-1])
    if abs(held) < RELEASE_FLOOR:
        raise MeasureError(f"output current before the edge is {abs(held):.3g} A, so the "
                           "driver holds nothing to release")
    source_time = crossing(time, source, threshold * vdd, source_direction, after=start)
    if source_time is None:
        raise MeasureError("input never crosses its delay threshold")
    signed = current * (1.0 if held > 0 else -1.0)
    level = share * abs(held)
    if signed[-1] > level:
        raise NotSettled(f"output current ends at {signed[-1]:.3g} A, above {level:.3g} A")
    hits = _hits(signed, level, "fall")
    if hits.size == 0 or time[hits[-1] + 1] <= start:
        raise MeasureError("output current never falls after the edge")
    return {"delay": _linear(time, signed, hits[-1], level) - source_time}


def capture(time, clock, output, vdd, direction, thresholds, after):
    """Whether the output takes the stored level after a clock edge, and how late.

    The output must rest at the other rail before the edge. It is captured when it
    crosses its delay threshold once towards the stored level and never back; the delay
    runs from the clock's rising threshold crossing.
    """
    _resting(time, output, vdd, direction, after, "the clock edge",
             "so the preset did not store the other level")
    clock_time = crossing(time, clock, thresholds["delay_in"] * vdd, "rise", after=after)
    if clock_time is None:
        raise MeasureError("clock never crosses its delay threshold")
    middle = thresholds["delay_out"] * vdd
    forward = count_crossings(time, output, middle, direction, after)
    backward = count_crossings(time, output, middle, opposite(direction), after)
    if forward == 1 and backward == 0:
        return {"captured": True,
                "delay": crossing(time, output, middle, direction, after=after) - clock_time}
    return {"captured": False, "delay": None, "forward": forward, "backward": backward}


def charge(time, current):
    return float(np.trapezoid(current, time))


def digest():
    """SHA-256 of this file, so that cached results follow a change of measurement."""
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]

