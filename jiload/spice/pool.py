# ---------------------------------------------------------------------------
# pool.py  Worker processes, each with one ngspice session
# ---------------------------------------------------------------------------

import heapq
import json
import multiprocessing
import os
import queue
import resource
import sys
import time
from dataclasses import dataclass, field, replace

from jiload.spice import cache as cache_module
from jiload.spice import measure, waveform

# a point whose output has not settled is run again with twice the stop time
SETTLE_RETRIES = 3

# most points in one task sent to a worker
CHUNK = 4

# how often a wait for results looks for a dead worker, in seconds; it bounds no run
LIVENESS_POLL = 2.0


class JobsError(ValueError):
    pass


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


def jobs_from_environment():
    value = os.environ.get("JILOAD_JOBS")
    if value is None:
        return os.cpu_count() or 1
    jobs = int(value) if value.isascii() and value.isdigit() else 0
    if jobs < 1:
        raise JobsError(f"JILOAD_JOBS must be a whole number of workers, at least 1, not {value!r}")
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


def _edge(time_vector, session, options, sink, sink_direction):
    return measure.edge(time_vector, session.vector(options["source"]), session.vector(sink),
                        options["vdd"], options["source_direction"], sink_direction,
                        options["thresholds"], options["start"])


def _measure(point, session):
    options = point.options
    if point.measure == "edge":
        return _edge(session.vector("time"), session, options, options["sink"],
                     options["sink_direction"])
    if point.measure == "edges":
        time_vector = session.vector("time")
        result = {}
        for sink in options["sinks"]:
            try:
                result[sink["output"]] = _edge(time_vector, session, options, sink["node"],
                                               sink["direction"])
            except measure.MeasureError as error:
                raise type(error)(f"output {sink['output']}: {error}") from None
        return result
    if point.measure == "capture":
        return measure.capture(session.vector("time"), session.vector(options["clock"]),
                               session.vector(options["output"]), options["vdd"],
                               options["direction"], options["thresholds"], options["after"])
    if point.measure == "release":
        result = measure.release(session.vector("time"), session.vector(options["source"]),
                                 session.vector(options["current"]), options["vdd"],
                                 options["source_direction"], options["thresholds"]["delay_in"],
                                 options["start"], options["share"])
        return {options["output"]: result}
    if point.measure == "chain":
        return waveform.chain_edges(session.vector, options)
    if point.measure == "charge":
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
    by_name: dict = field(default_factory=dict)

    def add(self, name, outcome):
        own = self.by_name.setdefault(name, {"transients": 0, "cached": 0, "sim_seconds": 0.0})
        if outcome.cached:
            self.cached += 1
            own["cached"] += 1
            return
        self.transients += outcome.attempts
        self.sim_seconds += outcome.sim_seconds
        own["transients"] += outcome.attempts
        own["sim_seconds"] += outcome.sim_seconds

    @property
    def overhead(self):
        """Wall time times workers over summed transient time."""
        return self.wall_seconds * self.workers / self.sim_seconds if self.sim_seconds else None


_version = None


def ngspice_version():
    global _version
    if _version is None:
        from jiload.spice.ngspice import Session
        _version = Session().version
    return _version


def result_version():
    """What a cached result depends on beside its deck and point: the simulator, and the
    code that measured it."""
    return f"{ngspice_version()} measure {measure.digest()}"


class WorkerPool:
    """Worker processes kept across runs, so that each starts and loads libngspice once."""

    def __init__(self, jobs=None, run_root="build/run"):
        self.jobs = jobs or jobs_from_environment()
        self.run_root = run_root
        self._pool = None

    def __enter__(self):
        return self

    def __exit__(self, kind, *rest):
        # after an error the workers may still hold tasks, so they are stopped, not joined
        self.close(terminate=kind is not None)

    def start(self):
        if self._pool is None:
            context = multiprocessing.get_context("spawn")
            counter = context.Value("i", 0)
            self._pool = context.Pool(self.jobs, initializer=_init_worker,
                                      initargs=(self.run_root, counter))
            self._processes = list(self._pool._pool)

    def submit(self, batch, done):
        """Serve batch on the next free worker; done(result, error) is called from another thread."""
        self.start()
        self._pool.apply_async(_serve, (batch,), callback=lambda result: done(result, None),
                               error_callback=lambda error: done(None, error))

    def dead(self):
        """Workers that have exited. The pool never retires one, so any exit is a crash, and
        the task it held would never come back."""
        if self._pool is None:
            return []
        return [process for process in self._processes if process.exitcode is not None]

    def close(self, terminate=False):
        if self._pool is not None:
            if terminate:
                self._pool.terminate()
            else:
                self._pool.close()
            self._pool.join()
            self._pool = None


class Executor:
    """Tasks to the worker pool; a point that the cache holds is answered at once."""

    def __init__(self, workers, cache_dir=None, stats=None):
        self.workers = workers
        self.jobs = workers.jobs
        self.cache = cache_module.Cache(cache_dir) if cache_dir else None
        self.stats = stats or RunStats(workers=workers.jobs)
        self.version = result_version()
        self.finished = queue.Queue()
        self.deck_hashes = {}

    def submit(self, batch):
        keys, todo, cached = {}, [], []
        if self.cache is not None:
            deck_hash = self.deck_hashes.get(batch.deck)
            if deck_hash is None:
                deck_hash = self.deck_hashes[batch.deck] = cache_module.deck_digest(batch.deck)
        for point in batch.points:
            stored = None
            if self.cache is not None:
                keys[point.tag] = cache_module.point_key(deck_hash, self.version, point.text())
                stored = self.cache.get(keys[point.tag])
            if stored is None:
                todo.append(point)
            else:
                cached.append(Outcome(point.tag, result=stored, cached=True))
        if not todo:
            self.finished.put((batch.name, cached, keys, None))
            return

        def done(result, error):
            self.finished.put((batch.name, cached + (result[1] if result else []), keys,
                               (result, error)))
        self.workers.submit(Batch(batch.name, batch.deck, todo), done)

    def wait(self):
        while True:
            try:
                name, outcomes, keys, served = self.finished.get(timeout=LIVENESS_POLL)
                break
            except queue.Empty:
                dead = self.workers.dead()
                if dead:
                    raise RuntimeError(f"{len(dead)} worker(s) died (exit code "
                                       f"{dead[0].exitcode}), so their tasks will never finish")
        if served is not None:
            result, error = served
            if error is not None:
                raise RuntimeError(f"a worker failed on {name}: {type(error).__name__}: {error}")
            self.stats.load_seconds += result[2]
            self.stats.peak_bytes = max(self.stats.peak_bytes, result[3])
        for outcome in outcomes:
            self.stats.add(name, outcome)
            if outcome.error is None and not outcome.cached and self.cache is not None:
                self.cache.put(keys[outcome.tag], outcome.result)
        return name, outcomes


# ---------------------------------------------------------------------------
# Scheduling
# ---------------------------------------------------------------------------

class Progress:
    """One line rewritten in place on a terminal, a line per tenth of the run in a log."""

    def __init__(self, label, total, unit, stream=sys.stderr):
        self.label = label
        self.total = total
        self.unit = unit
        self.stream = stream
        self.live = bool(stream) and hasattr(stream, "isatty") and stream.isatty()
        self.tenths = 0
        self.last = ""

    def update(self, done, text):
        if not self.stream:
            return
        line = f"[{self.label}] {done}/{self.total} {self.unit} done, {text}"
        if self.live:
            self.stream.write("\r" + line.ljust(len(self.last)))
            self.stream.flush()
            self.last = line
            return
        tenths = 10 * done // self.total if self.total else 10
        if tenths > self.tenths:
            self.tenths = tenths
            print(line, file=self.stream, flush=True)

    def close(self):
        if self.live and self.last:
            self.stream.write("\n")
            self.stream.flush()


@dataclass
class _Job:
    generator: object
    sequence: int
    depth: int = 0
    outcomes: list = None
    outstanding: int = 0


class Scheduler:
    """Runs jobs as their points come back, with no barrier between jobs.

    A job is a generator that yields (name, deck, points) and is sent back the outcomes of
    those points in the same order. Its next request is queued as soon as the last outcome
    of the previous one arrives. Requests deeper into a job go ahead of shallower ones, and
    a point asked for by two jobs is simulated once.
    """

    def __init__(self, executor, chunk=CHUNK, progress=None):
        self.executor = executor
        self.chunk = chunk
        self.progress = progress
        self.limit = 2 * executor.jobs
        self.ready = []
        self.in_flight = 0
        self.known = {}
        self.waiting = {}
        self.keys = []
        self.jobs = []
        self.finished = 0
        self.sequence = 0

    def add(self, generator):
        self.jobs.append(_Job(generator, len(self.jobs)))

    def run(self):
        for job in list(self.jobs):
            self._advance(job, None)
        while self.ready or self.in_flight:
            while self.ready and self.in_flight < self.limit:
                _, _, name, deck, points = heapq.heappop(self.ready)
                self.executor.submit(Batch(name, deck, points))
                self.in_flight += 1
            _, outcomes = self.executor.wait()
            self.in_flight -= 1
            for outcome in outcomes:
                self._resolve(outcome)
        stuck = len(self.jobs) - self.finished
        if stuck:
            raise RuntimeError(f"{stuck} jobs wait on points that were never queued")
        if self.progress:
            self.progress.close()

    @property
    def backlog(self):
        return sum(len(entry[4]) for entry in self.ready)

    def _advance(self, job, outcomes):
        while True:
            try:
                request = job.generator.send(outcomes)
            except StopIteration:
                self.finished += 1
                self._report()
                return
            name, deck, points = request
            job.depth += 1
            job.outcomes = [None] * len(points)
            job.outstanding = 0
            fresh = []
            for position, point in enumerate(points):
                key = (deck, point.text())
                if key in self.known:
                    job.outcomes[position] = self.known[key]
                    continue
                job.outstanding += 1
                if key not in self.waiting:
                    self.waiting[key] = []
                    fresh.append(replace(point, tag=len(self.keys)))
                    self.keys.append(key)
                self.waiting[key].append((job, position))
            for start in range(0, len(fresh), self.chunk):
                self.sequence += 1
                heapq.heappush(self.ready, (-job.depth, self.sequence, name, deck,
                                            fresh[start:start + self.chunk]))
            if job.outstanding:
                return
            outcomes = job.outcomes

    def _resolve(self, outcome):
        key = self.keys[outcome.tag]
        self.known[key] = outcome
        for job, position in self.waiting.pop(key):
            job.outcomes[position] = outcome
            job.outstanding -= 1
            if job.outstanding == 0:
                self._advance(job, job.outcomes)

    def _report(self):
        if self.progress:
            stats = self.executor.stats
            self.progress.update(self.finished, f"{stats.transients} transients, "
                                 f"{stats.cached} points from the cache, "
                                 f"{self.executor.jobs} workers")


def run(batches, jobs=None, cache_dir="build/cache/spice", run_root="build/run", label="spice",
        stream=sys.stderr, workers=None):
    """Simulate every point of every batch, from the cache where it holds the point."""
    if workers is None:
        with WorkerPool(jobs, run_root) as own:
            return run(batches, cache_dir=cache_dir, label=label, stream=stream, workers=own)

    started = time.perf_counter()
    executor = Executor(workers, cache_dir)
    progress = Progress(label, len(batches), "batches", stream) if stream else None
    scheduler = Scheduler(executor, progress=progress)
    outcomes = {}

    def job(batch):
        found = yield batch.name, batch.deck, batch.points
        for point, outcome in zip(batch.points, found):
            outcomes[point.tag] = replace(outcome, tag=point.tag)

    for batch in batches:
        scheduler.add(job(batch))
    scheduler.run()
    executor.stats.wall_seconds = time.perf_counter() - started
    return outcomes, executor.stats
