# ---------------------------------------------------------------------------
# test_pool.py  Batches, splitting and order independence
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from jiload.characterize import capacitance, deck, timing
from jiload.characterize.function import arcs
from jiload.corners import corner
from jiload.spice import models, pool
from jiload.spice.ngspice import Session

CASES = Path(__file__).parent / "cases" / "spice"
PS = 1e-12


def fake_point(tag, stop, step=1e-12):
    return pool.Point(alters=[], stop=stop, step=step, measure="edge", options={}, tag=tag)


# ---------------------------------------------------------------------------
# Order independence in one session
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    base = tmp_path_factory.mktemp("pool")
    tt = corner("tt_025C_1v80")
    include = models.write(tt, base / "models")
    text = deck.render("test_nand2", CASES / "nand2.spice", include, tt, ["A", "B"], ["Y"])
    arc = arcs("Y", "!(A&B)", ["A", "B"])[0]
    arc_sweep = timing.ArcSweep("test_nand2", arc, [50 * PS], [2e-15])
    cell_sweep = timing.CellSweep("test_nand2", text, ["A", "B"], ["Y"], tt.vdd, [arc_sweep])
    here = Path.cwd()
    session = Session(base / "run")
    # the session moves the process into its run folder
    import os
    os.chdir(here)
    return cell_sweep, arc_sweep, session


def test_charge_after_a_stopped_edge_equals_charge_alone(nand2):
    cell_sweep, arc_sweep, session = nand2
    edge_point = timing.point_for(cell_sweep, arc_sweep.point_key(arc_sweep.grid_keys()[0]))
    assert edge_point.stop_when
    charge_point = capacitance.point(cell_sweep, "A", {"B": 1}, "rise", 2e-15, tag="charge")

    alone, _ = pool.serve_batch(pool.Batch("alone", cell_sweep.deck, [charge_point]), session)
    after, _ = pool.serve_batch(pool.Batch("after", cell_sweep.deck, [edge_point, charge_point]),
                                session)
    assert alone[0].error is None and after[1].error is None, (alone[0].error, after[1].error)
    assert after[1].result["charge"] == pytest.approx(alone[0].result["charge"], rel=1e-9)


def test_edge_result_does_not_depend_on_the_point_before(nand2):
    cell_sweep, arc_sweep, session = nand2
    first, second = [timing.point_for(cell_sweep, arc_sweep.point_key(key))
                     for key in arc_sweep.grid_keys()]
    forward, _ = pool.serve_batch(pool.Batch("forward", cell_sweep.deck, [first, second]), session)
    backward, _ = pool.serve_batch(pool.Batch("backward", cell_sweep.deck, [second, first]), session)
    assert forward[0].result["Y"]["delay"] == pytest.approx(backward[1].result["Y"]["delay"], rel=1e-9)
    assert forward[1].result["Y"]["delay"] == pytest.approx(backward[0].result["Y"]["delay"], rel=1e-9)


def test_a_worker_that_dies_fails_the_run(nand2, tmp_path):
    import os
    import signal
    import time
    from dataclasses import replace
    cell_sweep, arc_sweep, _ = nand2
    point = timing.point_for(cell_sweep, arc_sweep.point_key(arc_sweep.grid_keys()[0]))
    # a run far longer than the test, so the worker is busy when it is killed
    endless = replace(point, stop=1e-3, step=1e-14, stop_when=None)
    with pytest.raises(RuntimeError, match="died"):
        with pool.WorkerPool(jobs=1, run_root=tmp_path / "run") as workers:
            executor = pool.Executor(workers)
            executor.submit(pool.Batch("endless", cell_sweep.deck, [endless]))
            time.sleep(3.0)
            os.kill(workers._processes[0].pid, signal.SIGKILL)
            executor.wait()

