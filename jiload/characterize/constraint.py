# ---------------------------------------------------------------------------
# constraint.py  Setup, hold and pulse width of a flip-flop by bisection
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from jiload.characterize import deck as deck_module
from jiload.characterize import step_check, timing
from jiload.spice import pool

# criterion: the stored level appears within this share above the free clock to output
PUSH_OUT = 0.10

# bisection limits, by count and by bracket width
STEPS = 20
RESOLUTION = 0.5e-12

# kind      bracket (fail side, pass side), in seconds
BRACKETS = {
    "setup": (-1.0e-9, 2.0e-9),
    "hold":  (-1.5e-9, 1.5e-9),
    "pulse": (1.0e-12, 3.0e-9),
}

# kind      Liberty timing type
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "pulse": "min_pulse_width"}

# time after the judged moment in which the output must hold its new level
HOLD_MARGIN = 300e-12
# time the reference run leaves the data still around the measured edge
REFERENCE_CLEAR = 2e-9
# A hold run leaves the data at the stored level this long before it departs, past any
# setup time, so that the master has settled on that level however early it departs.
STORED_CLEAR = 1e-9


class BracketError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    """One entry of a constraint table.

    edge is the data edge for setup and hold (rise_constraint or fall_constraint), and
    for pulse width the clock level of the pulse: rise for high, fall for low.
    """
    kind: str
    edge: str
    clock_slew: float
    data_slew: float = None

    @property
    def table(self):
        return "rise_constraint" if self.edge == "rise" else "fall_constraint"

    def text(self):
        slews = f"clock slew {self.clock_slew * 1e9:.6g} ns"
        if self.data_slew is not None:
            slews += f", data slew {self.data_slew * 1e9:.6g} ns"
        if self.kind == "pulse":
            return f"min_pulse_width {'high' if self.edge == 'rise' else 'low'} at {slews}"
        return f"{TIMING_TYPES[self.kind]} {self.table} at {slews}"


@dataclass
class Flop:
    """What the runs need to know of the cell: its deck, pins, supply and output load."""
    cell: str
    deck: str
    clock: str
    data: str
    output: str
    inputs: list
    outputs: list
    vdd: float
    load: float
    held: list = field(default_factory=list)      # outputs with a hold switch in the deck
    values: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)    # by check
    runs: dict = field(default_factory=dict)
    steps: dict = field(default_factory=dict)       # share of the step check's limit


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def bisection(low, high, steps=STEPS, resolution=RESOLUTION):
    """Generator of the offsets to try; it receives True where the cell passes.

    low must fail and high must pass. Both ends are tried before any step, and a
    bracket that does not straddle the criterion raises BracketError. The result is the
    passing end of the last bracket, so the cell works at the value returned.
    """
    if not low < high:
        raise BracketError(f"bracket [{low:.6g}, {high:.6g}] is empty")
    low_passes = yield low
    high_passes = yield high
    if low_passes or not high_passes:
        found = ("passes" if low_passes else "fails", "passes" if high_passes else "fails")
        raise BracketError(f"bracket [{low * 1e9:.6g}, {high * 1e9:.6g}] ns does not straddle the "
                           f"criterion: its low end {found[0]} and its high end {found[1]}")
    for _ in range(steps):
        if high - low <= resolution:
            break
        middle = 0.5 * (low + high)
        if (yield middle):
            high = middle
        else:
            low = middle
    return high


def passes(result, reference_delay):
    return result["captured"] and result["delay"] <= (1.0 + PUSH_OUT) * reference_delay


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def _ramp(slew):
    return deck_module.ramp_time(slew)


def _edge(moment, slew, low_to_high, vdd):
    """Corners of a ramp whose threshold crossing is at moment."""
    half = 0.5 * _ramp(slew)
    start, end = (0.0, vdd) if low_to_high else (vdd, 0.0)
    return [(moment - half, start), (moment + half, end)]


def _pulse(first, width, slew, high, vdd):
    """Corners of a pulse whose threshold crossings are width apart from first.

    Where the width is no longer than the ramp the two ramps meet at or below the rail.
    The test is on the corner times themselves, because a width equal to the ramp but
    for rounding would give two corners at one time.
    """
    ramp = _ramp(slew)
    rest, top = (0.0, vdd) if high else (vdd, 0.0)
    begin = first - 0.5 * ramp
    if begin + width > begin + ramp:
        return [(begin, rest), (begin + ramp, top), (begin + width, top),
                (begin + width + ramp, rest)]
    peak = rest + (top - rest) * min(1.0, (ramp + width) / (2.0 * ramp))
    return [(begin, rest), (begin + 0.5 * (ramp + width), peak), (begin + width + ramp, rest)]


def _waveform(corners):
    """Corners from time zero on, each later than the last."""
    ordered = [corners[0]]
    for moment, level in corners[1:]:
        if moment <= ordered[-1][0]:
            raise ValueError(f"waveform corner at {moment:.6g} s does not follow "
                             f"{ordered[-1][0]:.6g} s")
        ordered.append((moment, level))
    return ordered


def stimulus(check, offset, vdd):
    """Clock and data corners and the clock's judged crossing for one run.

    offset None is the reference run, in which the data keeps clear of the measured edge.
    Setup: the data moves to the stored level offset before the clock. Hold: the data
    leaves the stored level offset after the clock. Pulse: the clock pulse is offset wide.
    """
    fast = _ramp(timing.PRESET_SLEW)
    clock_half = 0.5 * _ramp(check.clock_slew)
    data_half = 0.5 * _ramp(check.data_slew) if check.data_slew is not None else 0.0
    stored = 1 if check.edge == "rise" else 0
    ready = timing.PRESET_DATA + fast

    if check.kind == "setup":
        lead = REFERENCE_CLEAR if offset is None else offset
        moment = max(timing.CLOCKED_START + clock_half, ready + data_half + lead + fast)
        data_at = moment - lead
        clock = timing.preset_clock(vdd) + _edge(moment, check.clock_slew, True, vdd)
        data = [(0.0, vdd * (1 - stored)), (data_at - data_half, vdd * (1 - stored))] + \
            _edge(data_at, check.data_slew, bool(stored), vdd)[1:]
        return _waveform(clock), _waveform(data), moment, stored, data_at + data_half

    if check.kind == "hold":
        # the level stored is the one the data leaves, so a rising data edge stores 0
        stored = 1 - stored
        lag = REFERENCE_CLEAR if offset is None else offset
        moment = max(timing.CLOCKED_START + clock_half, ready + STORED_CLEAR + data_half - lag)
        data_at = moment + lag
        clock = timing.preset_clock(vdd) + _edge(moment, check.clock_slew, True, vdd)
        data = timing.data_wave(vdd, stored, timing.PRESET_DATA)
        data += [(data_at - data_half, vdd * stored)] + \
            _edge(data_at, check.data_slew, not stored, vdd)[1:]
        return _waveform(clock), _waveform(data), moment, stored, data_at + data_half

    # pulse width: the data waits at the level to store, and the clock edge that ends a
    # high pulse or starts after a low one is judged
    width = REFERENCE_CLEAR if offset is None else offset
    data = timing.data_wave(vdd, stored, timing.PRESET_DATA)
    if check.edge == "rise":
        first = timing.CLOCKED_START + clock_half
        clock = timing.preset_clock(vdd) + _pulse(first, width, check.clock_slew, True, vdd)
        return _waveform(clock), _waveform(data), first, stored, clock[-1][0]
    first = timing.CLOCKED_START + clock_half
    preset = timing.preset_clock(vdd)[:3]
    clock = preset + _pulse(first, width, check.clock_slew, False, vdd)
    return _waveform(clock), _waveform(data), first + width, stored, clock[-1][0]


def run_point(flop, check, offset, reference_delay=None):
    clock, data, moment, stored, settled = stimulus(check, offset, flop.vdd)
    ramp = _ramp(check.clock_slew)
    alters = [deck_module.pwl_alter(flop.clock, clock), deck_module.pwl_alter(flop.data, data)]
    alters += [deck_module.load_alter(output, flop.load) for output in flop.outputs]
    # the output waits at the preset's level until just before any clock edge is judged
    for output in flop.held:
        alters += deck_module.hold_alters(output, flop.vdd * (1 - stored),
                                          timing.CLOCKED_START - timing.PRESET_LEAD)
    judged = moment + (timing.STOP_BASE if reference_delay is None
                       else (1.0 + PUSH_OUT) * reference_delay)
    stop = max(judged, settled) + HOLD_MARGIN
    options = {"clock": deck_module.node(flop.clock), "output": deck_module.node(flop.output),
               "after": moment - 0.5 * ramp, "direction": "rise" if stored else "fall",
               "vdd": flop.vdd, "thresholds": deck_module.THRESHOLDS}
    return pool.Point(alters=alters, stop=stop, step=step_check.time_step(ramp, flop.load),
                      measure="capture", options=options,
                      tag=(flop.cell, check, offset))


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------

def check_job(flop, check, step_checked=False):
    """Job for the pool's scheduler: the reference run, then the bisection.

    With step_checked, the reference and the run at the found value are repeated at a
    tenth of the time step: the reference delay must agree within the step check's limit,
    and the found value must still pass.
    """
    name = f"{flop.cell} {check.text()}"
    outcome, = yield flop.cell, flop.deck, [run_point(flop, check, None)]
    flop.runs[check] = 1
    if outcome.error is not None or not outcome.result["captured"]:
        reason = outcome.error or "the output does not take the stored level"
        flop.failures[check] = f"{name}: reference run: {reason}"
        return
    reference = outcome.result["delay"]

    low, high = BRACKETS[check.kind]
    search = bisection(low, high)
    offset = next(search)
    try:
        while True:
            outcome, = yield flop.cell, flop.deck, [run_point(flop, check, offset, reference)]
            flop.runs[check] += 1
            if outcome.error is not None:
                flop.failures[check] = f"{name}: offset {offset * 1e9:.6g} ns: {outcome.error}"
                search.close()
                return
            offset = search.send(passes(outcome.result, reference))
    except StopIteration as done:
        found = done.value
    except BracketError as error:
        flop.failures[check] = f"{name}: {error}"
        return
    if step_checked:
        fine_reference, fine_found = yield flop.cell, flop.deck, [
            step_check.fine(run_point(flop, check, None)),
            step_check.fine(run_point(flop, check, found, reference))]
        flop.runs[check] += 2
        reason = step_reason(fine_reference, fine_found, reference)
        if reason:
            flop.failures[check] = f"{name}: time step check: {reason}"
            return
        flop.steps[check] = abs(fine_reference.result["delay"] - reference) / \
            step_check.limit(fine_reference.result["delay"])
    flop.values[check] = {"value": found, "reference": reference}


def step_reason(fine_reference, fine_found, reference):
    """Why the runs at a tenth of the step overturn a constraint, or None."""
    for label, outcome in (("reference", fine_reference), ("found value", fine_found)):
        if outcome.error is not None:
            return f"{label} run: {outcome.error}"
    if not fine_reference.result["captured"]:
        return "the reference run does not take the stored level"
    fine_delay = fine_reference.result["delay"]
    if abs(fine_delay - reference) > step_check.limit(fine_delay):
        return (f"reference delay {reference * 1e12:.4f} ps against {fine_delay * 1e12:.4f} ps "
                "at a tenth of the step")
    if not passes(fine_found.result, fine_delay):
        return "the found value fails at a tenth of the step"
    return None


def step_checked(checks_found):
    """The entries whose time step is checked: each table's fastest slews."""
    first = {}
    for check in checks_found:
        key = (check.kind, check.edge)
        slews = (check.clock_slew, check.data_slew or 0.0)
        if key not in first or slews < first[key][0]:
            first[key] = (slews, check)
    return {check for _, check in first.values()}


def checks(grids):
    """Every entry of the setup, hold and pulse width tables on the kit's grids.

    grids maps a kind to (clock slews, data slews), data slews None for pulse width.
    """
    found = []
    for kind in ("setup", "hold"):
        clock_slews, data_slews = grids[kind]
        found += [Check(kind, edge, clock_slew, data_slew) for edge in ("rise", "fall")
                  for clock_slew in clock_slews for data_slew in data_slews]
    clock_slews, _ = grids["pulse"]
    found += [Check("pulse", edge, clock_slew) for edge in ("rise", "fall")
              for clock_slew in clock_slews]
    return found


def failed_groups(flop):
    """Timing types with an entry that was not found, each with its reasons."""
    found = {}
    for check, reason in flop.failures.items():
        found.setdefault(TIMING_TYPES[check.kind], []).append(reason)
    return found


def tables(flop, grids):
    """The Liberty groups every entry of which was found; a group with a failed entry is
    left out whole."""
    groups = []
    failed = failed_groups(flop)
    for kind in ("setup", "hold", "pulse"):
        if TIMING_TYPES[kind] in failed:
            continue
        clock_slews, data_slews = grids[kind]
        group = {"related_pin": flop.clock, "timing_type": TIMING_TYPES[kind],
                 "index_1": [slew * 1e9 for slew in clock_slews]}
        if data_slews is not None:
            group["index_2"] = [slew * 1e9 for slew in data_slews]
        for edge in ("rise", "fall"):
            table = "rise_constraint" if edge == "rise" else "fall_constraint"
            if data_slews is None:
                group[table] = [flop.values[Check(kind, edge, slew)]["value"] * 1e9
                                for slew in clock_slews]
            else:
                group[table] = [[flop.values[Check(kind, edge, clock_slew, data_slew)]["value"]
                                 * 1e9 for data_slew in data_slews]
                                for clock_slew in clock_slews]
        groups.append((kind, group))
    return groups
