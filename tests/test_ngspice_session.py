# ---------------------------------------------------------------------------
# test_ngspice_session.py  Circuits kept loaded in one ngspice session
# ---------------------------------------------------------------------------

import multiprocessing
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from jiload.characterize import deck, timing
from jiload.characterize.function import arcs
from jiload.corners import corner
from jiload.spice import models, ngspice, pool
from jiload.spice.ngspice import NgspiceError, Session

CASES = Path(__file__).parent / "cases" / "spice"
PS = 1e-12
FF = 1e-15
TITLE = "* jiload cell testbench test_nand2"


@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    base = tmp_path_factory.mktemp("session")
    tt = corner("tt_025C_1v80")
    include = models.write(tt, base / "models")

    def render(netlist):
        return deck.render("test_nand2", CASES / netlist, include, tt, ["A", "B"], ["Y"])

    text = render("nand2.spice")
    assert text.startswith(TITLE + "\n") and "\n.temp 25\n" in text
    # the same cell at another temperature, so that a mixed-up circuit shows in the delays
    hot = text.replace(TITLE, TITLE + " hot", 1).replace("\n.temp 25\n", "\n.temp 100\n")
    arc = arcs("Y", "!(A&B)", ["A", "B"])[0]
    arc_sweep = timing.ArcSweep("test_nand2", arc, [50 * PS], [2 * FF])
    cell_sweep = timing.CellSweep("test_nand2", text, ["A", "B"], ["Y"], tt.vdd, [arc_sweep])
    points = [timing.point_for(cell_sweep, arc_sweep.point_key(key))
              for key in arc_sweep.grid_keys()]
    netlist = str((CASES / "nand2.spice").resolve())
    missing = CASES / "nand2_missing.spice"
    assert netlist in text and not missing.exists()
    return SimpleNamespace(base=base, text=text, hot=hot, points=points,
                           garbled=render("nand2_garbled.spice"),
                           unclosed=render("nand2_unclosed.spice"),
                           missing=text.replace(netlist, str(missing.resolve())))


@pytest.fixture
def session(nand2):
    # the session moves the whole process into its run folder
    here = os.getcwd()
    try:
        yield Session(str(nand2.base / "run"))
    finally:
        os.chdir(here)


def titled(text, suffix):
    return text.replace(TITLE, f"{TITLE} {suffix}", 1)


def listed(session):
    return [line for line in session.command("setcirc", check=False)
            if ngspice.LISTING_PATTERN.match(line.strip())]


def figures(outcomes):
    assert all(outcome.error is None for outcome in outcomes), [outcome.error for outcome in outcomes]
    return [outcome.result["Y"] for outcome in outcomes]


# ---------------------------------------------------------------------------
# Fresh processes
# ---------------------------------------------------------------------------

def _serve_in_turn(run_dir, decks, points):
    session = Session(run_dir)
    served = []
    for text in decks:
        held = session.holds(text)
        outcomes, _ = pool.serve_batch(pool.Batch("test_nand2", text, points), session)
        served.append((held, outcomes))
    return served


def in_fresh_process(run_dir, decks, points):
    """Each deck served in turn by one new session, in a process of its own."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(1) as workers:
        return workers.apply(_serve_in_turn, (str(run_dir), decks, points))


@pytest.fixture(scope="module")
def alone(nand2):
    return {name: figures(in_fresh_process(nand2.base / f"alone_{name}", [text], nand2.points)[0][1])
            for name, text in (("text", nand2.text), ("hot", nand2.hot))}


# ---------------------------------------------------------------------------
# Switching between circuits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("text", "hot"), ("hot", "text")])
def test_alternated_decks_equal_each_deck_alone(nand2, alone, order, tmp_path):
    for first, second in zip(alone["text"], alone["hot"]):
        assert first["delay"] != pytest.approx(second["delay"], rel=1e-3)

    names = list(order) * 2
    served = in_fresh_process(tmp_path / "run", [getattr(nand2, name) for name in names],
                              nand2.points)
    assert [held for held, _ in served] == [False, False, True, True]
    for name, (_, outcomes) in zip(names, served):
        for mixed, own in zip(figures(outcomes), alone[name]):
            for kind in ("delay", "slew"):
                assert mixed[kind] == pytest.approx(own[kind], rel=1e-12), (name, kind)


@pytest.mark.parametrize("touched, removed", [(1, 2), (2, 1)])
def test_count_bound_removes_the_least_recently_used(nand2, session, monkeypatch, touched, removed):
    monkeypatch.setattr(ngspice, "CIRCUITS", 3)
    # every case has decks of its own, since the process keeps the circuits of the last
    decks = {number: titled(nand2.text, f"bound {touched} {number}") for number in range(1, 5)}

    # at the bound every circuit stays
    for number in (1, 2, 3):
        assert session.load(decks[number])
    assert all(session.holds(decks[number]) for number in (1, 2, 3))
    assert len(listed(session)) == 3
    assert session.load(decks[touched]) == []

    # one past the bound
    assert session.load(decks[4])
    kept = [number for number in (1, 2, 3, 4) if number != removed]
    assert [number for number in decks if session.holds(decks[number])] == kept
    assert len(listed(session)) == 3
    for number in kept:
        assert session.load(decks[number]) == []
    assert session.load(decks[removed])


def test_count_bound_of_one_parses_every_change(nand2, session, monkeypatch):
    monkeypatch.setattr(ngspice, "CIRCUITS", 1)
    first, second = titled(nand2.text, "single 1"), titled(nand2.text, "single 2")
    assert session.load(first)
    assert session.load(second)
    assert not session.holds(first)
    assert len(listed(session)) == 1


def test_switch_after_a_reset_finds_each_circuit(nand2, session):
    decks = [titled(nand2.text, "reset"), titled(nand2.hot, "reset")]
    before = []
    for text in decks:
        outcomes, _ = pool.serve_batch(pool.Batch("test_nand2", text, nand2.points), session)
        before.append(figures(outcomes))

    # a reset loads the circuit again as the newest, which renumbers the others
    session.load(decks[0])
    session.reset()
    for text, figures_before in zip(reversed(decks), reversed(before)):
        assert session.load(text) == []
        outcomes, _ = pool.serve_batch(pool.Batch("test_nand2", text, nand2.points), session)
        assert figures(outcomes) == figures_before


# ---------------------------------------------------------------------------
# Decks that fail to load
# ---------------------------------------------------------------------------

def test_garbled_deck_raises_and_the_others_are_still_served(nand2, session):
    decks = [titled(nand2.text, "kept"), titled(nand2.hot, "kept")]
    before = []
    for text in decks:
        outcomes, _ = pool.serve_batch(pool.Batch("test_nand2", text, nand2.points), session)
        before.append(figures(outcomes))

    with pytest.raises(NgspiceError, match="deck did not load"):
        session.load(nand2.garbled)
    assert not session.exited
    assert not session.holds(nand2.garbled)
    # the last deck is current again, so a run needs no load first
    session.tran(1e-12, 1e-10, 1e-12)
    assert len(session.vector("time")) > 1

    for text, figures_before in zip(reversed(decks), reversed(before)):
        assert session.holds(text)
        assert session.load(text) == []
        outcomes, _ = pool.serve_batch(pool.Batch("test_nand2", text, nand2.points), session)
        assert figures(outcomes) == figures_before


def test_flagged_deck_that_ngspice_keeps_leaves_no_circuit(nand2, session):
    kept = titled(nand2.text, "flagged")
    session.load(kept)
    count = len(listed(session))

    # ngspice warns and runs at 27 C, and the warning names the word error
    flagged = titled(nand2.text, "flagged").replace("\n.temp 25\n", "\n.temp error\n")
    with pytest.raises(NgspiceError, match="Could not set temperature to error"):
        session.load(flagged)
    assert not session.holds(flagged)
    assert len(listed(session)) == count
    assert session.load(kept) == []


def _fatal_then_served(run_dir, broken, text, points):
    session = Session(run_dir)
    session.load(text)
    try:
        session.load(broken)
    except NgspiceError:
        pass
    else:
        raise AssertionError("a broken deck loaded")
    exited = session.exited
    session.restart()
    held = session.holds(text)
    outcomes, _ = pool.serve_batch(pool.Batch("test_nand2", text, points), session)
    return exited, held, outcomes


@pytest.mark.parametrize("broken", ["unclosed", "missing"])
def test_fatal_deck_restarts_and_serves_the_deck_again(nand2, alone, broken, tmp_path):
    context = multiprocessing.get_context("spawn")
    with context.Pool(1) as workers:
        exited, held, outcomes = workers.apply(
            _fatal_then_served,
            (str(tmp_path / "run"), getattr(nand2, broken), nand2.text, nand2.points))
    assert exited
    # a new instance holds no circuit, so the deck is parsed again
    assert not held
    assert figures(outcomes) == alone["text"]
