# ---------------------------------------------------------------------------
# pool.py  Worker processes, each with one ngspice session
# ---------------------------------------------------------------------------

import json
import multiprocessing
import os
import resource
import sys
import time
from dataclasses import dataclass, field

from jiload.spice import cache as cache_module
from jiload.spice import measure

# a point whose output has not settled is run again with twice the stop time
SETTLE_RETRIES = 3


@dataclass
class Point:
    alters: list
    stop: float
    step: float
    measure: str
    options: dict
    tag: object = None
    stop_when: str = None
    params: dict = field(default_factory=dict)

    def text(self):
        return json.dumps({"alters": self.alters, "params": self.params, "stop": self.stop,
                           "step": self.step, "measure": self.measure, "options": self.options,
                           "stop_when": self.stop_when}, sort_keys=True)


@dataclass
class Batch:
    name: str
    deck: str
    points: list = field(default_factory=list)


@dataclass
class Outcome:
    tag: object
    result: dict = None
    error: str = None
    sim_seconds: float = 0.0
    cached: bool = False
    attempts: int = 1


def cost(point):
    return point.stop / point.step


def split(batches, jobs, least=12):
    """Cut batches into small parts, one deck each, in a queue that keeps decks together.

    Workers take parts in queue order, so a worker keeps its deck loaded until the
    queue moves on to the next deck. The dearest deck goes first (cost is stop time
    over step) and the small parts keep the last worker from finishing long after
    the others.
    """
    total = sum(len(batch.points) for batch in batches)
    size = max(least, -(-total // (16 * jobs)))
    ordered = sorted(batches, key=lambda batch: -sum(cost(point) for point in batch.points))
    return [Batch(batch.name, batch.deck, batch.points[start:start + size])
            for batch in ordered for start in range(0, len(batch.points), size)]


def jobs_from_environment():
    value = os.environ.get("JILOAD_JOBS")
    if value is None:
        return os.cpu_count() or 1
    jobs = int(value)
    if jobs < 1:
        raise ValueError(f"JILOAD_JOBS must be at least 1, not {value}")
    return jobs


# ---------------------------------------------------------------------------
# Worker side
# ---------------------------------------------------------------------------

_session = None


def _init_worker(run_root, counter):
    global _session
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    from jiload.spice.ngspice import Session
    _session = Session(os.path.abspath(os.path.join(run_root, f"w{index}")))


def _measure(point, session):
    if point.measure == "edge":
        options = point.options
        time_vector = session.vector("time")
        return measure.edge(time_vector, session.vector(options["source"]),
                            session.vector(options["sink"]), options["vdd"],
                            options["source_direction"], options["sink_direction"],
                            options["thresholds"], options["start"])
    if point.measure == "charge":
        options = point.options
        time_vector = session.vector("time")
        current = session.vector(options["current"])
        window = (time_vector >= options["from"]) & (time_vector <= options["to"])
        if window.sum() < 2:
            raise measure.MeasureError("too few samples in the charge window")
        settled = abs(current[-1]) <= options.get("settled_current", 1e-7)
        if not settled:
            raise measure.NotSettled(f"input current is {current[-1]:.3g} A at the end")
        return {"charge": measure.charge(time_vector[window], current[window])}
    raise measure.MeasureError(f"unknown measurement {point.measure!r}")


def serve_batch(batch, session):
    outcomes = []
    started = time.perf_counter()
    try:
        session.load(batch.deck)
    except Exception as error:
        session.restart()
        return [Outcome(point.tag, error=f"deck did not load: {error}") for point in batch.points], \
            time.perf_counter() - started
    load_seconds = time.perf_counter() - started
    for number, point in enumerate(batch.points):
        if session.exited:
            # the rest of the batch needs the deck again in a fresh instance
            session.restart()
            rest = Batch(batch.name, batch.deck, batch.points[number:])
            more, more_seconds = serve_batch(rest, session)
            return outcomes + more, load_seconds + more_seconds
        stop = point.stop
        sim_seconds = 0.0
        for attempt in range(SETTLE_RETRIES + 1):
            try:
                # parameters need a reset, which parses the deck again; alters do not
                if point.params:
                    session.alterparam(**point.params)
                    session.reset()
                for command in point.alters:
                    session.command(command)

                # a breakpoint outlives its run, so each point clears the last one's
                session.command("delete all", check=False)
                if point.stop_when:
                    session.command(f"stop when {point.stop_when}")
                begun = time.perf_counter()
                session.tran(point.step, stop, point.step)
                sim_seconds += time.perf_counter() - begun
                result = _measure(point, session)
                outcomes.append(Outcome(point.tag, result=result, sim_seconds=sim_seconds,
                                        attempts=attempt + 1))
                break
            except measure.NotSettled as error:
                # a run with a stop condition already had all the time its point allows
                if point.stop_when or attempt == SETTLE_RETRIES:
                    doublings = f" after {attempt} doublings of the stop time" if attempt else ""
                    outcomes.append(Outcome(point.tag, error=f"NotSettled: not settled by "
                                            f"{stop * 1e9:.4g} ns{doublings}: {error}",
                                            sim_seconds=sim_seconds, attempts=attempt + 1))
                    break
                stop *= 2.0
            except Exception as error:
                outcomes.append(Outcome(point.tag, error=f"{type(error).__name__}: {error}",
                                        sim_seconds=sim_seconds, attempts=attempt + 1))
                break
    return outcomes, load_seconds


def _serve(batch):
    outcomes, load_seconds = serve_batch(batch, _session)
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024
    return batch.name, outcomes, load_seconds, peak


# ---------------------------------------------------------------------------
# Parent side
# ---------------------------------------------------------------------------

@dataclass
class RunStats:
    transients: int = 0
    cached: int = 0
    sim_seconds: float = 0.0
    load_seconds: float = 0.0
    wall_seconds: float = 0.0
    workers: int = 0
    peak_bytes: int = 0


_version = None


def ngspice_version():
    global _version
    if _version is None:
        from jiload.spice.ngspice import Session
        _version = Session().version
    return _version


class WorkerPool:
    """Worker processes kept across runs, so that each starts and loads libngspice once."""

    def __init__(self, jobs=None, run_root="build/run"):
        self.jobs = jobs or jobs_from_environment()
        self.run_root = run_root
        self.last_deck = None
        self._pool = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def serve(self, batches):
        if self._pool is None:
            context = multiprocessing.get_context("spawn")
            counter = context.Value("i", 0)
            self._pool = context.Pool(self.jobs, initializer=_init_worker,
                                      initargs=(self.run_root, counter))
        return self._pool.imap_unordered(_serve, batches)

    def close(self):
        if self._pool is not None:
            self._pool.close()
            self._pool.join()
            self._pool = None


def run(batches, jobs=None, cache_dir="build/cache/spice", run_root="build/run", label="spice",
        stream=sys.stderr, workers=None):
    """Simulate every point of every batch, from the cache where it holds the point."""
    if workers is None:
        with WorkerPool(jobs, run_root) as own:
            return run(batches, cache_dir=cache_dir, label=label, stream=stream, workers=own)

    stats = RunStats(workers=workers.jobs)
    started = time.perf_counter()
    cache = cache_module.Cache(cache_dir) if cache_dir else None
    version = ngspice_version()

    outcomes = {}
    pending = []
    keys = {}
    for batch in batches:
        deck_hash = cache_module.deck_digest(batch.deck)
        todo = []
        for point in batch.points:
            key = cache_module.point_key(deck_hash, version, point.text())
            keys[id(point)] = key
            stored = cache.get(key) if cache else None
            if stored is not None:
                outcomes[point.tag] = Outcome(point.tag, result=stored, cached=True)
                stats.cached += 1
            else:
                todo.append(point)
        if todo:
            pending.append(Batch(batch.name, batch.deck, todo))

    total = sum(len(batch.points) for batch in pending)
    done = 0
    by_tag = {point.tag: point for batch in pending for point in batch.points}
    if pending:
        # the deck that the last run ended on is still loaded in some workers, so it goes first
        pending.sort(key=lambda batch: batch.deck != workers.last_deck)
        workers.last_deck = pending[-1].deck
        for name, batch_outcomes, load_seconds, peak in workers.serve(pending):
            stats.load_seconds += load_seconds
            stats.peak_bytes = max(stats.peak_bytes, peak)
            for outcome in batch_outcomes:
                outcomes[outcome.tag] = outcome
                stats.transients += outcome.attempts
                stats.sim_seconds += outcome.sim_seconds
                if outcome.error is None and cache:
                    cache.put(keys[id(by_tag[outcome.tag])], outcome.result)
            done += len(batch_outcomes)
            if stream:
                print(f"[{label}] {done}/{total} points simulated, {stats.cached} from cache, "
                      f"{workers.jobs} workers", file=stream, flush=True)
    stats.wall_seconds = time.perf_counter() - started
    return outcomes, stats
