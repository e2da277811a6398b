# ---------------------------------------------------------------------------
# measure.py  Threshold crossings, delays and slews
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(RuntimeError):
    pass


class NotSettled(MeasureError):
    pass


def crossing(time, voltage, level, direction, after=None):
    """Time of the first crossing of level in direction ('rise' or 'fall')."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    for i in _hits(voltage, level, direction):
        span = voltage[i + 1] - voltage[i]
        moment = float(time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / span)
        if after is None or moment > after:
            return moment
    return None


def _hits(voltage, level, direction):
    shifted = voltage - level
    if direction == "rise":
        return np.nonzero((shifted[:-1] < 0.0) & (shifted[1:] >= 0.0))[0]
    return np.nonzero((shifted[:-1] > 0.0) & (shifted[1:] <= 0.0))[0]


def count_crossings(time, voltage, level, direction, after):
    count = 0
    for i in _hits(voltage, level, direction):
        span = voltage[i + 1] - voltage[i]
        if time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / span > after:
            count += 1
    return count


def last_crossing(time, voltage, level, direction):
    hits = _hits(voltage, level, direction)
    if hits.size == 0:
        return None
    i = hits[-1]
    span = voltage[i + 1] - voltage[i]
    return float(time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / span)


def opposite(direction):
    return "fall" if direction == "rise" else "rise"


def edge(time, source, sink, vdd, source_direction, sink_direction, thresholds, start):
    """Delay from source to sink and the sink's slew, for one switching edge.

    thresholds holds the library's fractions: delay_in, delay_out, slew_low, slew_high.
    The sink must rest at its starting rail before start and cross every threshold once
    after it, so a glitch or an edge that never comes is an error and never a value.
    """
    rest_level = 0.0 if sink_direction == "rise" else vdd
    before = sink[time <= start]
    if before.size == 0:
        raise MeasureError("no samples before the input edge")
    if abs(before[-1] - rest_level) > 0.1 * vdd:
        raise MeasureError(f"output rests at {before[-1]:.3f} V before the edge, "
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


def charge(time, current):
    return float(np.trapezoid(current, time))
