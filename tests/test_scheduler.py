# ---------------------------------------------------------------------------
# test_scheduler.py  Jobs on the pool with no barrier between them
# ---------------------------------------------------------------------------

import heapq
import io
from collections import deque

import pytest

from jiload.characterize import deck, refine, timing
from jiload.characterize.function import arcs
from jiload.cli import main
from jiload.spice import pool

PS = 1e-12


# ---------------------------------------------------------------------------
# Workers on a simulated clock
# ---------------------------------------------------------------------------

def point_figures(point, models):
    """Delay and slew of an analytic cell, read back from the point's alters."""
    ramp_words = next(alter for alter in point.alters
                      if alter.startswith(f"alter @{deck.source(point.options['source'][2:].upper())}"))
    levels = [float(word) for word in ramp_words.split("= [")[1].split("]")[0].split()]
    slew = (levels[4] - levels[2]) * (deck.THRESHOLDS["slew_high"] - deck.THRESHOLDS["slew_low"])
    result = {}
    for sink in point.options["sinks"]:
        load_alter = next(alter for alter in point.alters
                          if alter.startswith(f"alter c_{sink['output'].lower()} "))
        load = float(load_alter.split("=")[1])
        value = models[sink["output"]](slew, load)
        result[sink["output"]] = {"delay": value, "slew": value}
    return result


class ClockedExecutor:
    """Fake workers: a point takes cost seconds, a free worker takes the queue's head."""

    def __init__(self, jobs, models, cost=lambda point: 1.0):
        self.jobs = jobs
        self.models = models    # by deck, then by output
        self.cost = cost
        self.stats = pool.RunStats(workers=jobs)
        self.clock = 0.0
        self.queue = deque()
        self.running = []
        self.free = jobs
        self.sequence = 0
        self.scheduler = None
        self.idle_while_queued = []
        self.points = 0

    def submit(self, batch):
        self.queue.append(batch)
        self._start()

    def _start(self):
        while self.free and self.queue:
            batch = self.queue.popleft()
            self.free -= 1
            self.sequence += 1
            finish = self.clock + sum(self.cost(point) for point in batch.points)
            heapq.heappush(self.running, (finish, self.sequence, batch))

    def wait(self):
        # the scheduler has just queued all it may, so a free worker means nothing is left
        if self.free and (self.queue or self.scheduler.ready):
            self.idle_while_queued.append(self.clock)
        finish, _, batch = heapq.heappop(self.running)
        self.clock = finish
        self.free += 1
        self._start()
        outcomes = []
        for point in batch.points:
            self.points += 1
            outcomes.append(pool.Outcome(point.tag, sim_seconds=self.cost(point),
                                         result=point_figures(point, self.models[batch.deck])))
        for outcome in outcomes:
            self.stats.add(batch.name, outcome)
        return batch.name, outcomes


def analytic_cell(name, model, index_slew, index_load):
    arc = arcs("Y", "!A", ["A"])[0]
    arc_sweep = timing.ArcSweep(name, arc, list(index_slew), list(index_load))
    return timing.CellSweep(name, f"* deck {name}", ["A"], ["Y"], 1.8, [arc_sweep])


MODELS = {
    "linear":  lambda slew, load: (50 + 100 * slew * 1e9 + 3 * load * 1e15) * PS,
    "bent":    lambda slew, load: (50 + 400 * (slew * 1e9) ** 2 + 2 * load * 1e15) * PS,
    "steep":   lambda slew, load: (50 + 5000 * (slew * 1e9) ** 4) * PS,
}


def cells():
    return [analytic_cell(name, model, [0.05e-9, 0.5e-9, 1.0e-9], [1e-15, 5e-15, 9e-15])
            for name, model in MODELS.items()]


def scheduled(jobs, passes=6):
    sweeps = cells()
    models = {cell.deck: {"Y": MODELS[cell.cell]} for cell in sweeps}
    executor = ClockedExecutor(jobs, models)
    scheduler = pool.Scheduler(executor, chunk=2)
    executor.scheduler = scheduler
    for cell in sweeps:
        for arc in cell.arcs:
            scheduler.add(timing._as_points(timing.refine_arc(cell, arc, passes)))
    scheduler.run()
    return sweeps, executor


def round_by_round(passes=6):
    """Every job advances one request a round, with a barrier between rounds."""
    sweeps = cells()
    jobs = [(cell, timing.refine_arc(cell, arc, passes)) for cell in sweeps for arc in cell.arcs]
    answers = {id(job): None for _, job in jobs}
    rounds = 0
    while jobs:
        rounds += 1
        requests = []
        for cell, job in jobs:
            try:
                requests.append((cell, job, job.send(answers[id(job)])))
            except StopIteration:
                pass
        jobs = []
        for cell, job, (cell_sweep, point_keys) in requests:
            models = {"Y": MODELS[cell.cell]}
            answers[id(job)] = [pool.Outcome(None, result=point_figures(
                timing.point_for(cell_sweep, key), models)) for key in point_keys]
            jobs.append((cell, job))
    return sweeps, rounds


# ---------------------------------------------------------------------------
# Scheduling
# ---------------------------------------------------------------------------

def test_arcs_of_different_pass_counts_leave_no_worker_idle_while_work_is_queued():
    sweeps, executor = scheduled(jobs=3)
    passes = {cell.cell: cell.arcs[0].passes for cell in sweeps}
    assert passes["linear"] == 0 and passes["steep"] >= 3 > passes["linear"]
    assert executor.idle_while_queued == []


def test_results_equal_those_of_the_round_by_round_order():
    sweeps, _ = scheduled(jobs=3)
    rounds, count = round_by_round()
    assert count > 3
    for cell, other in zip(sweeps, rounds):
        arc, reference = cell.arcs[0], other.arcs[0]
        assert arc.index_slew == reference.index_slew
        assert arc.index_load == reference.index_load
        assert arc.values == reference.values
        assert arc.centre_errors == reference.centre_errors


@pytest.mark.parametrize("jobs", [1, 2, 5])
def test_results_do_not_depend_on_the_worker_count(jobs):
    reference, _ = scheduled(jobs=3)
    sweeps, _ = scheduled(jobs=jobs)
    for cell, other in zip(sweeps, reference):
        assert cell.arcs[0].values == other.arcs[0].values


def test_a_point_asked_for_twice_is_simulated_once():
    cell = cells()[0]
    arc = cell.arcs[0]
    executor = ClockedExecutor(2, {cell.deck: {"Y": MODELS["linear"]}})
    scheduler = pool.Scheduler(executor)
    executor.scheduler = scheduler
    twin = timing.ArcSweep(cell.cell, arc.arc, list(arc.index_slew), list(arc.index_load))
    for own in (arc, twin):
        scheduler.add(timing._as_points(timing.fetch(cell, own, own.grid_keys())))
    scheduler.run()
    assert executor.points == len(arc.grid_keys())
    assert arc.values == twin.values and arc.values


class Recorder(ClockedExecutor):
    """Answers any point with an empty result, and records the order points ran in."""

    def wait(self):
        finish, _, batch = heapq.heappop(self.running)
        self.clock = finish
        self.free += 1
        self._start()
        self.order = getattr(self, "order", []) + [(point.options.get("name"),
                                                    point.options.get("step"))
                                                   for point in batch.points]
        return batch.name, [pool.Outcome(point.tag, result={}) for point in batch.points]


def fake_point(**options):
    return pool.Point(alters=[], stop=1.0, step=1.0, measure="fake", options=options)


def test_deeper_requests_go_first():
    def job(name, depth):
        for step in range(depth):
            yield name, "deck", [fake_point(name=name, step=step)]

    executor = Recorder(1, {})
    scheduler = pool.Scheduler(executor, chunk=1)
    executor.scheduler = scheduler
    scheduler.add(job("long", 3))
    scheduler.add(job("short", 1))
    scheduler.add(job("other", 1))
    scheduler.run()
    # with two tasks in flight for the one worker, long's second step overtakes other's first
    assert executor.order == [("long", 0), ("short", 0), ("long", 1), ("other", 0), ("long", 2)]
    assert scheduler.finished == 3


def test_a_job_waiting_on_a_point_never_answered_is_an_error():
    class Forgetful(Recorder):
        def wait(self):
            name, outcomes = super().wait()
            return name, []
    executor = Forgetful(1, {})
    scheduler = pool.Scheduler(executor)
    executor.scheduler = scheduler

    def job():
        yield "x", "deck", [fake_point()]
    scheduler.add(job())
    with pytest.raises(RuntimeError, match="never"):
        scheduler.run()


# ---------------------------------------------------------------------------
# Progress
# ---------------------------------------------------------------------------

class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_in_a_log_prints_a_line_per_tenth():
    log = io.StringIO()
    progress = pool.Progress("lib", 40, "jobs", log)
    for done in range(1, 41):
        progress.update(done, "text")
    progress.close()
    lines = log.getvalue().splitlines()
    assert len(lines) == 10
    assert lines[0] == "[lib] 4/40 jobs done, text" and lines[-1] == "[lib] 40/40 jobs done, text"


def test_progress_on_a_terminal_rewrites_one_line():
    terminal = Terminal()
    progress = pool.Progress("lib", 40, "jobs", terminal)
    for done in range(1, 41):
        progress.update(done, "text")
    progress.close()
    text = terminal.getvalue()
    assert text.count("\n") == 1 and text.endswith("\n")
    assert text.count("\r") == 40


# ---------------------------------------------------------------------------
# Worker count
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["0", "abc", "-2", "1.5", "", "1_0", " 4"])
def test_bad_worker_count_is_one_line(value, monkeypatch, capsys):
    monkeypatch.setenv("JILOAD_JOBS", value)
    with pytest.raises(pool.JobsError, match="JILOAD_JOBS"):
        pool.jobs_from_environment()
    assert main(["lib", "--wireload", "missing.json"]) == 2
    assert main(["bench", "--extracted", "missing"]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 2
    for line in lines:
        assert "JILOAD_JOBS" in line and repr(value) in line and "Traceback" not in line


@pytest.mark.parametrize("value, jobs", [("1", 1), ("8", 8)])
def test_good_worker_count(value, jobs, monkeypatch):
    monkeypatch.setenv("JILOAD_JOBS", value)
    assert pool.jobs_from_environment() == jobs
