# ---------------------------------------------------------------------------
# waveform.py  Edges and sink samples of a chain run
# ---------------------------------------------------------------------------

import functools
import hashlib
from pathlib import Path

import numpy as np

from jiload.spice import measure


def settle_time(time, voltage, level, direction, rail, band):
    """First time after the last crossing of level at which voltage is within band of rail."""
    moment = measure.last_crossing(time, voltage, level, direction)
    if moment is None:
        return None
    inside = np.nonzero((time > moment) & (np.abs(voltage - rail) <= band))[0]
    return float(time[inside[0]]) if inside.size else None


def chain_edges(vector, options):
    """Delay and slew to the driver pin and to the first sink for each edge of a run,
    with the sink's samples from the window's start until it has settled.

    An edge whose sink has not come within the settle band of its rail before its
    window closes is returned as short, without figures, so that the run is made again
    with a longer window.
    """
    time = vector("time")
    source, driver, sink = (vector(options[key]) for key in ("source", "driver", "sink"))
    vdd = options["vdd"]
    thresholds = options["thresholds"]
    band = options["settle"] * vdd
    edges = []
    for window in options["edges"]:
        # the window takes the last sample at or before its start, where the sink rests
        first = max(int(np.searchsorted(time, window["from"], side="right")) - 1, 0)
        inside = np.zeros(time.size, dtype=bool)
        inside[first:] = time[first:] <= window["to"]
        if inside.sum() < 3:
            raise measure.MeasureError(f"too few samples between {window['from']:.4g} s and "
                                       f"{window['to']:.4g} s")
        times, sink_wave = time[inside], sink[inside]
        direction = window["sink_direction"]
        rail = vdd if direction == "rise" else 0.0
        settled = settle_time(times, sink_wave, thresholds["delay_out"] * vdd, direction, rail,
                              band)
        if settled is None:
            edges.append({"short": True, "last_level": float(sink_wave[-1]) / vdd})
            continue

        kept = times <= settled
        arguments = (vdd, window["source_direction"], direction, thresholds, window["from"])
        try:
            to_driver = measure.edge(times[kept], source[inside][kept], driver[inside][kept],
                                     *arguments)
            to_sink = measure.edge(times[kept], source[inside][kept], sink_wave[kept], *arguments)
        except measure.MeasureError as error:
            raise type(error)(f"edge at {window['from'] * 1e9:.4g} ns: {error}") from None
        edges.append({"short": False, "driver": to_driver, "sink": to_sink, "settled": settled,
                      "samples": [times[kept].tolist(), sink_wave[kept].tolist()]})
    return {"edges": edges}


@functools.cache
def digest():
    """SHA-256 of this file, which chain points carry so that their cached results follow it."""
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]
