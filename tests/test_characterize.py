# ---------------------------------------------------------------------------
# test_characterize.py  Side states, tables and failed points
# ---------------------------------------------------------------------------

import pytest

from jiload.characterize import run as characterise
from jiload.characterize import timing
from jiload.characterize.function import arcs

PS = 1e-12
B1 = arcs("Y", "(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"])[2]


def b1_sweep(delays):
    """B1 to Y of a21oi_1 on a 2 by 2 grid, with delays[state] at every point."""
    arc_sweep = timing.ArcSweep("a21oi", B1, [10 * PS, 100 * PS], [1e-15, 4e-15])
    for state_index in range(len(B1.states)):
        for input_edge in ("rise", "fall"):
            for slew in arc_sweep.index_slew:
                for load in arc_sweep.index_load:
                    delay = delays[state_index] + (5 * PS if input_edge == "fall" else 0.0)
                    arc_sweep.values[(state_index, input_edge, slew, load)] = {
                        "delay": delay, "slew": delay / 2 + state_index * PS}
    return arc_sweep


# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delays, slowest", [
    ((100 * PS, 120 * PS, 110 * PS), 1),
    ((120 * PS, 100 * PS, 110 * PS), 0),
    ((100 * PS, 110 * PS, 120 * PS), 2),
])
def test_table_holds_the_slowest_state(delays, slowest):
    arc_sweep = b1_sweep(delays)
    tables = timing.tables(arc_sweep)
    assert tables["cell_fall"][0][0] == pytest.approx(delays[slowest])
    assert tables["cell_rise"][0][0] == pytest.approx(delays[slowest] + 5 * PS)
    # the slew comes from the same state as the delay
    assert tables["fall_transition"][0][0] == pytest.approx(delays[slowest] / 2 + slowest * PS)


def test_winner_is_recorded_per_edge():
    arc_sweep = b1_sweep((100 * PS, 120 * PS, 110 * PS))
    record = timing.winners(arc_sweep)
    assert record["rise->fall"]["state"] == {"A1": 0, "A2": 1}
    assert record["fall->rise"]["state"] == {"A1": 0, "A2": 1}
    assert record["rise->fall"]["points_won"] == 4


def test_winner_counts_points_when_states_cross():
    arc_sweep = b1_sweep((100 * PS, 110 * PS, 105 * PS))
    # state 2 is slowest at one point only
    key = (2, "rise", 10 * PS, 1e-15)
    arc_sweep.values[key] = {"delay": 500 * PS, "slew": 1 * PS}
    record = timing.winners(arc_sweep)["rise->fall"]
    assert record["state"] == {"A1": 0, "A2": 1}
    assert record["points_won"] == 3
    assert {"state": {"A1": 1, "A2": 0}, "points_won": 1} in record["others"]


# ---------------------------------------------------------------------------
# Pending rows of cells left out
# ---------------------------------------------------------------------------

def test_pending_rows_skip_comments(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\n\njiload:liberty:sky130_fd_sc_hd__fa_1/tt/present  reason\n"
                    "flow:wires:fits  not built\n")
    assert characterise.pending_rows(path) == {"jiload:liberty:sky130_fd_sc_hd__fa_1/tt/present",
                                               "flow:wires:fits"}


def test_lef_sizes_reads_macros(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO cell_a\n  CLASS CORE ;\n  SIZE 1.38 BY 2.72 ;\nEND cell_a\n"
                   "MACRO cell_b\n  SIZE 0.46 BY 2.72 ;\nEND cell_b\n")
    from jiload.extract.cells import lef_sizes
    assert lef_sizes(lef) == {"cell_a": (1.38, 2.72), "cell_b": (0.46, 2.72)}


# ---------------------------------------------------------------------------
# A point whose measurement fails
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    from jiload.extract import cells as extract
    from jiload.spice import models
    from jiload.corners import corner
    base = tmp_path_factory.mktemp("nand2")
    summaries, failures = extract.extract_all(["nand2_1"], base / "out", base / "run")
    assert not failures, failures
    tt = corner("tt_025C_1v80")
    return base, base / "out" / "sky130_fd_sc_hd__nand2_1.spice", models.write(tt, base / "models"), tt


def test_failed_measurement_names_cell_arc_and_point(nand2):
    from jiload.characterize import deck
    from jiload.characterize.function import Arc
    from jiload.spice import pool
    base, netlist, include, tt = nand2
    cell = "sky130_fd_sc_hd__nand2_1"
    text = deck.render(cell, netlist, include, tt, ["A", "B"], ["Y"])

    # B held low does not sensitise A, so Y never moves
    wrong = Arc("A", "Y", "negative_unate", ((("B", 0),),), ("negative_unate",))
    arc_sweep = timing.ArcSweep(cell, wrong, [50 * PS], [2e-15])
    cell_sweep = timing.CellSweep(cell, text, ["A", "B"], ["Y"], tt.vdd, [arc_sweep])
    with pool.WorkerPool(jobs=1, run_root=base / "runs") as workers:
        runner = timing.Runner(workers, cache_dir=base / "cache")
        runner.simulate([(cell_sweep, arc_sweep, arc_sweep.grid_keys())])

    assert arc_sweep.values == {}
    assert cell_sweep.failed
    assert len(arc_sweep.failures) == 2
    for message in arc_sweep.failures:
        for part in (cell, "A->Y", "side state B=0", "slew 0.05 ns", "load 0.002 pF"):
            assert part in message
    causes = " ".join(arc_sweep.failures)
    assert "not at the low rail" in causes and "NotSettled" in causes


# ---------------------------------------------------------------------------
# Non-unate arcs
# ---------------------------------------------------------------------------

def test_non_unate_arc_is_written_as_one_group_per_sense(tmp_path):
    from pathlib import Path
    from jiload.corners import corner
    tt = corner("tt_025C_1v80")
    include = tmp_path / "models.spice"
    include.write_text("* empty\n")
    spec = {"cell": "sky130_fd_sc_hd__mux2_1", "inputs": ["A0", "A1", "S"],
            "outputs": [{"name": "X", "function": "(A0&!S) | (A1&S)"}],
            "grids": {(pin, "X"): ([10 * PS, 100 * PS], [1e-15, 4e-15]) for pin in ("A0", "A1", "S")}}
    netlist = Path(__file__).parent / "cases" / "characterize" / "mux2_ports.spice"
    cell_sweep = characterise.sweeps_for(spec, netlist, include, tt)
    groups = {arc.name: arc for arc in cell_sweep.arcs}
    assert set(groups) == {"A0->X", "A1->X", "S->X positive_unate", "S->X negative_unate"}
    assert groups["S->X positive_unate"].arc.states == ((("A0", 0), ("A1", 1)),)
    assert groups["S->X negative_unate"].arc.states == ((("A0", 1), ("A1", 0)),)

    # each group's table pair comes from its own sense only
    positive = groups["S->X positive_unate"]
    assert positive.candidates("rise") == [(0, "rise")]
    assert positive.candidates("fall") == [(0, "fall")]


def test_cell_left_out_must_stand_on_the_pending_list(tmp_path):
    from jiload.corners import corner
    tt = corner("tt_025C_1v80")
    path = tmp_path / "pending"
    path.write_text("jiload:liberty:sky130_fd_sc_hd__fa_1/tt/present  not characterised\n")
    failures = {"sky130_fd_sc_hd__fa_1": "a point failed", "sky130_fd_sc_hd__inv_1": "a point failed"}
    assert characterise.unlisted(failures, path, tt) == ["sky130_fd_sc_hd__inv_1"]
    assert characterise.unlisted({}, path, tt) == []
    assert characterise.unlisted(failures, tmp_path / "missing", tt) == list(failures)
