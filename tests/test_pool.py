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
# Splitting
# ---------------------------------------------------------------------------

def test_split_keeps_every_point_once_and_decks_together():
    cheap = pool.Batch("cheap", "deck a", [fake_point(("a", n), 1e-9) for n in range(40)])
    dear = pool.Batch("dear", "deck b", [fake_point(("b", n), 9e-9) for n in range(30)])
    parts = pool.split([cheap, dear], jobs=2, least=12)
    tags = [point.tag for part in parts for point in part.points]
    assert sorted(tags) == sorted(point.tag for point in cheap.points + dear.points)
    names = [part.name for part in parts]
    # the dearer deck goes first, and a deck's parts are never interleaved with another's
    assert names[0] == "dear"
    assert names == sorted(names, key=lambda name: name != "dear")
    assert all(len(part.points) <= 12 for part in parts)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_split_orders_decks_by_cost_in_both_orders(order):
    stops = {"a": 1e-9, "b": 5e-9}
    batches = [pool.Batch(name, name, [fake_point((name, n), stops[name]) for n in range(12)])
               for name in order]
    assert pool.split(batches, jobs=1)[0].name == "b"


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
    edge_point = timing.point_for(cell_sweep, arc_sweep, arc_sweep.grid_keys()[0])
    assert edge_point.stop_when
    charge_point = capacitance.point(cell_sweep, "A", {"B": 1}, "rise", 2e-15, tag="charge")

    alone, _ = pool.serve_batch(pool.Batch("alone", cell_sweep.deck, [charge_point]), session)
    after, _ = pool.serve_batch(pool.Batch("after", cell_sweep.deck, [edge_point, charge_point]),
                                session)
    assert alone[0].error is None and after[1].error is None, (alone[0].error, after[1].error)
    assert after[1].result["charge"] == pytest.approx(alone[0].result["charge"], rel=1e-9)


def test_edge_result_does_not_depend_on_the_point_before(nand2):
    cell_sweep, arc_sweep, session = nand2
    first, second = [timing.point_for(cell_sweep, arc_sweep, key) for key in arc_sweep.grid_keys()]
    forward, _ = pool.serve_batch(pool.Batch("forward", cell_sweep.deck, [first, second]), session)
    backward, _ = pool.serve_batch(pool.Batch("backward", cell_sweep.deck, [second, first]), session)
    assert forward[0].result["delay"] == pytest.approx(backward[1].result["delay"], rel=1e-9)
    assert forward[1].result["delay"] == pytest.approx(backward[0].result["delay"], rel=1e-9)


def test_run_starts_with_the_deck_it_ended_on(nand2, tmp_path):
    cell_sweep, arc_sweep, _ = nand2
    first, second = [timing.point_for(cell_sweep, arc_sweep, key) for key in arc_sweep.grid_keys()]
    other_deck = cell_sweep.deck.replace("* jiload cell testbench", "* jiload cell testbench again")
    workers = pool.WorkerPool(jobs=1, run_root=tmp_path / "run")
    with workers:
        pool.run([pool.Batch("a", cell_sweep.deck, [first])], cache_dir=None, workers=workers,
                 stream=None)
        assert workers.last_deck == cell_sweep.deck
        pool.run([pool.Batch("b", other_deck, [second]), pool.Batch("a", cell_sweep.deck, [first])],
                 cache_dir=None, workers=workers, stream=None)
        # the earlier deck went first, so the run ended on the other one
        assert workers.last_deck == other_deck
