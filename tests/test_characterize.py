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
    # here the slowest state also has the largest slew
    assert tables["fall_transition"][0][0] == pytest.approx(delays[slowest] / 2 + slowest * PS)


@pytest.mark.parametrize("slews", [(40 * PS, 55 * PS, 50 * PS), (55 * PS, 40 * PS, 50 * PS)])
def test_transition_table_follows_the_recorded_state(slews):
    # state 1 is slowest on delay, so its slew is written whether it is the widest or not
    arc_sweep = b1_sweep((100 * PS, 120 * PS, 110 * PS))
    for key, figures in arc_sweep.values.items():
        figures["slew"] = slews[key[0]]
    tables = timing.tables(arc_sweep)
    assert tables["cell_fall"][0][0] == pytest.approx(120 * PS)
    assert tables["fall_transition"][0][0] == pytest.approx(slews[1])
    assert timing.winners(arc_sweep)["rise->fall"]["state"] == {"A1": 0, "A2": 1}


def test_a_point_won_by_another_state_keeps_the_recorded_slew():
    arc_sweep = b1_sweep((100 * PS, 110 * PS, 105 * PS))
    key = (2, "rise", 10 * PS, 1e-15)
    arc_sweep.values[key] = {"delay": 500 * PS, "slew": 99 * PS}
    tables = timing.tables(arc_sweep)
    # the delay is the slowest state's at that point, the slew stays with state 1
    assert tables["cell_fall"][0][0] == pytest.approx(500 * PS)
    assert tables["fall_transition"][0][0] == pytest.approx(110 * PS / 2 + 1 * PS)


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
        runner.run([timing.fetch(cell_sweep, arc_sweep, arc_sweep.grid_keys())])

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
            "ff": None,
            "grids": {(pin, "X", "combinational"): ([10 * PS, 100 * PS], [1e-15, 4e-15])
                      for pin in ("A0", "A1", "S")}}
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


def test_cell_left_out_must_stand_on_the_pending_list():
    from jiload.corners import corner
    tt = corner("tt_025C_1v80")
    listed = {"jiload:liberty:sky130_fd_sc_hd__fa_1/tt/present"}
    failures = {"sky130_fd_sc_hd__fa_1": "a point failed", "sky130_fd_sc_hd__inv_1": "a point failed"}
    lines, status = characterise.listing(failures, [], [], listed, tt)
    assert status == 1
    assert "listed as jiload:liberty:sky130_fd_sc_hd__fa_1/tt/present" in lines[0]
    assert "NOT listed as jiload:liberty:sky130_fd_sc_hd__inv_1/tt/present" in lines[1]
    assert characterise.listing({"sky130_fd_sc_hd__fa_1": "a point failed"}, [], [], listed,
                                tt)[1] == 0
    assert characterise.listing(failures, [], [], set(), tt)[1] == 1


def test_constraint_group_left_out_must_stand_on_the_pending_list():
    from jiload.characterize import constraint
    from jiload.corners import corner
    tt = corner("tt_025C_1v80")
    cell = "sky130_fd_sc_hd__dfxtp_1"
    key = f"flow:constraint:{cell}/tt/hold_rising"
    assert characterise.constraint_key(cell, tt, "hold_rising") == key
    left = [(cell, "hold_rising", ["bracket [-1.5, 1.5] ns does not straddle the criterion"])]

    lines, status = characterise.listing({}, [], [], {key}, tt, left)
    assert status == 0 and lines == [f"left out {cell} hold_rising: bracket [-1.5, 1.5] ns "
                                     f"does not straddle the criterion; listed as {key}"]
    lines, status = characterise.listing({}, [], [], set(), tt, left)
    assert status == 1 and "NOT listed" in lines[0]

    # a row for a group that is written again must go
    flop = constraint.Flop(cell, "", "CLK", "D", "Q", ["CLK", "D"], ["Q"], 1.8, 0.5e-15)
    written = timing.CellSweep(cell, "", ["CLK", "D"], ["Q"], 1.8, [], flop=flop)
    lines, status = characterise.listing({}, [], [written], {key}, tt)
    assert status == 1 and lines == [f"{key} is written now, so its pending row must go"]
    assert characterise.listing({}, [], [written], {key}, tt, left)[1] == 0


# ---------------------------------------------------------------------------
# Arcs past the whole bound
# ---------------------------------------------------------------------------

def centred_sweep(worst, split=False):
    arc = arcs("SUM", "(A^B)^CIN", ["A", "B", "CIN"])[0]
    from jiload.characterize.function import by_sense
    part = by_sense(arc)[1]
    arc_sweep = timing.ArcSweep("sky130_fd_sc_hd__fa_1", part, [10 * PS, 100 * PS],
                                [1e-15, 4e-15], split=split)
    arc_sweep.centre_errors = {(0, 0): 0.5, (0, 1): worst}
    arc_sweep.passes = 6
    return arc_sweep


@pytest.mark.parametrize("worst, missed", [(2.0 + 1e-6, True), (2.0 - 1e-6, False),
                                           (2.0, False)])
def test_arc_just_past_the_whole_bound_misses(worst, missed):
    assert centred_sweep(worst).missed() is missed


def test_arc_past_the_whole_bound_is_left_out_and_must_be_listed():
    from jiload.corners import corner
    tt = corner("tt_025C_1v80")
    cell = "sky130_fd_sc_hd__fa_1"
    past, inside = centred_sweep(2.01, split=True), centred_sweep(1.99, split=True)
    key = f"flow:arc:{cell}/tt/A->SUM/negative_unate"
    assert characterise.arc_key(cell, tt, past) == key

    lines, status = characterise.listing({}, [(cell, past)], [], {key}, tt)
    assert status == 0 and "2.01 times half the bound after 6 passes; listed" in lines[0]
    lines, status = characterise.listing({}, [(cell, past)], [], set(), tt)
    assert status == 1 and "NOT listed" in lines[0]

    # a row that outlives its miss must go
    written = timing.CellSweep(cell, "", ["A", "B", "CIN"], ["SUM"], 1.8, [inside])
    lines, status = characterise.listing({}, [], [written], {key}, tt)
    assert status == 1 and "must go" in lines[0]
    assert characterise.listing({}, [], [written], set(), tt) == ([], 0)


def test_arc_left_out_has_no_timing_group():
    cell = "sky130_fd_sc_hd__fa_1"
    # B and CIN have no arcs here, so the spec holds A alone
    spec = {"cell": cell, "area": 20.0, "pg_pins": [], "inputs": ["A"], "ff": None,
            "outputs": [{"name": "SUM", "function": "(A^B)^CIN"}]}
    past, inside = centred_sweep(2.01, split=True), centred_sweep(1.99, split=True)
    from jiload.characterize.function import by_sense
    past.arc = by_sense(arcs("SUM", "(A^B)^CIN", ["A", "B", "CIN"])[0])[0]
    for arc_sweep in (past, inside):
        for key in arc_sweep.grid_keys():
            arc_sweep.values[key] = {"delay": 100 * PS, "slew": 50 * PS}
    cell_sweep = timing.CellSweep(cell, "", ["A", "B", "CIN"], ["SUM"], 1.8, [past, inside])
    caps = {pin: {"capacitance": 1e-15, "rise_capacitance": 1e-15, "fall_capacitance": 1e-15}
            for pin in ("A", "B", "CIN")}
    written = [arc for arc in cell_sweep.arcs if not arc.missed()]
    liberty = characterise.liberty_cell(spec, cell_sweep, caps, written)
    groups = liberty["pins"][-1]["timing"]
    assert [group["timing_sense"] for group in groups] == ["negative_unate"]


# ---------------------------------------------------------------------------
# Propagation delays at the fixed point
# ---------------------------------------------------------------------------

def test_mean_point_takes_the_kit_entries_nearest_100_ps_and_5_ff():
    arc = arcs("Y", "!A", ["A"])[0]
    slews = [10 * PS, 53.1 * PS, 122.5 * PS, 282.3 * PS]
    loads = [0.5e-15, 1.3e-15, 3.5e-15, 9.4e-15]
    arc_sweep = timing.ArcSweep("inv", arc, slews, loads)
    # refinement adds entries nearer the target; the kit's own entries still decide
    arc_sweep.index_slew.insert(2, 95 * PS)
    arc_sweep.index_load.insert(3, 5.0e-15)
    for slew in arc_sweep.index_slew:
        for load in arc_sweep.index_load:
            arc_sweep.values[(0, "rise", slew, load)] = {"delay": slew + load * 1e3, "slew": 1 * PS}
            arc_sweep.values[(0, "fall", slew, load)] = {"delay": 2 * slew + load * 1e3,
                                                         "slew": 1 * PS}
    point = timing.mean_point(arc_sweep)
    assert point["slew"] == 122.5 * PS and point["load"] == 3.5e-15
    # an input rise gives the output fall of an inverter, which is tpHL
    assert point["tphl"] == pytest.approx(122.5 * PS + 3.5e-12)
    assert point["tplh"] == pytest.approx(2 * 122.5 * PS + 3.5e-12)
    assert point["mean"] == pytest.approx(1.5 * 122.5 * PS + 3.5e-12)


@pytest.mark.parametrize("values, nearest", [([90e-12, 112e-12], 90e-12),
                                             ([112e-12, 90e-12], 90e-12),
                                             ([80e-12, 130e-12], 80e-12),
                                             ([130e-12, 80e-12], 80e-12)])
def test_nearest_entry_in_both_orders(values, nearest):
    assert timing.nearest(values, 100e-12) == nearest


# ---------------------------------------------------------------------------
# fa_1 A to SUM, recorded figures
# ---------------------------------------------------------------------------

def recorded_sum_sweep(swap=False):
    """A to SUM positive_unate of fa_1 from tests/cases/characterize/fa1_sum_states.json."""
    import json
    from pathlib import Path
    from jiload.characterize.function import by_sense
    record = json.loads((Path(__file__).parent / "cases" / "characterize" /
                         "fa1_sum_states.json").read_text())
    arc = by_sense(arcs("SUM", "(A^B)^CIN", ["A", "B", "CIN"])[0])[0]
    points = record["points"]
    slew, load = points[0]["input_slew"], points[0]["load"]
    arc_sweep = timing.ArcSweep(record["cell"], arc, [slew], [load], split=True)
    states = [dict(state) for state in arc.states]
    for point in points:
        state_index = states.index(point["state"])
        if swap:
            state_index = 1 - state_index
        arc_sweep.values[(state_index, point["input_edge"], slew, load)] = {
            "delay": point["delay"], "slew": point["output_slew"]}
    return arc_sweep


def test_fa1_sum_edges_win_in_different_side_states():
    record = timing.winners(recorded_sum_sweep())
    # tpLH is slowest with B = CIN = 1, tpHL with B = CIN = 0
    assert record["rise->rise"]["state"] == {"B": 1, "CIN": 1}
    assert record["fall->fall"]["state"] == {"B": 0, "CIN": 0}
    tables = timing.tables(recorded_sum_sweep())
    sweep = recorded_sum_sweep()
    assert tables["cell_rise"][0][0] == max(
        sweep.values[(index, "rise", sweep.index_slew[0], sweep.index_load[0])]["delay"]
        for index in (0, 1))


def test_fa1_sum_winners_follow_the_figures_when_swapped():
    record = timing.winners(recorded_sum_sweep(swap=True))
    assert record["rise->rise"]["state"] == {"B": 0, "CIN": 0}
    assert record["fall->fall"]["state"] == {"B": 1, "CIN": 1}


# ---------------------------------------------------------------------------
# The committed library
# ---------------------------------------------------------------------------

def test_mux2_s_to_x_is_two_groups_whose_tables_differ():
    from pathlib import Path
    from jiload.liberty import reader
    library = reader.read_liberty(Path(__file__).parents[1] / "lib" / "jiload__tt_025C_1v80.lib")
    groups = [group for group in reader.timing_tables(library, "sky130_fd_sc_hd__mux2_1", "X")
              if group["related_pin"] == "S"]
    assert sorted(group["timing_sense"] for group in groups) == ["negative_unate",
                                                                 "positive_unate"]
    positive, negative = sorted(groups, key=lambda group: group["timing_sense"] != "positive_unate")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert positive["tables"][kind].values.tolist() != negative["tables"][kind].values.tolist()


def test_arcs_of_one_input_share_its_first_output_grid(tmp_path):
    from pathlib import Path
    from jiload.corners import corner
    tt = corner("tt_025C_1v80")
    include = tmp_path / "models.spice"
    include.write_text("* empty\n")
    cout_grid = ([10 * PS, 100 * PS], [0.5e-15, 3.3953e-15])
    sum_grid = ([10 * PS, 100 * PS], [0.5e-15, 3.38867e-15])
    spec = {"cell": "sky130_fd_sc_hd__fa_1", "inputs": ["A", "B", "CIN"],
            "outputs": [{"name": "COUT", "function": "(A&B) | (A&CIN) | (B&CIN)"},
                        {"name": "SUM", "function": "(A^B)^CIN"}],
            "ff": None,
            "grids": {**{(pin, "COUT", "combinational"): cout_grid for pin in ("A", "B", "CIN")},
                      **{(pin, "SUM", "combinational"): sum_grid for pin in ("A", "B", "CIN")}}}
    netlist = Path(__file__).parent / "cases" / "characterize" / "fa1_ports.spice"
    cell_sweep = characterise.sweeps_for(spec, netlist, include, tt)
    for arc_sweep in cell_sweep.arcs:
        assert arc_sweep.index_load == cout_grid[1], arc_sweep.name
    # so COUT and the SUM group of the same side states ask for the very same points
    cout = next(arc for arc in cell_sweep.arcs if arc.name == "A->COUT")
    negative = next(arc for arc in cell_sweep.arcs if arc.name == "A->SUM negative_unate")
    assert {cout.point_key(key) for key in cout.grid_keys()} == \
        {negative.point_key(key) for key in negative.grid_keys()}


def test_time_step_check_covers_every_arc_and_state_at_its_tightest_point(tmp_path):
    from pathlib import Path
    from jiload.corners import corner
    tt = corner("tt_025C_1v80")
    include = tmp_path / "models.spice"
    include.write_text("* empty\n")
    grid = ([10 * PS, 100 * PS, 1500 * PS], [0.5e-15, 3.4e-15, 156e-15])
    spec = {"cell": "sky130_fd_sc_hd__fa_1", "inputs": ["A", "B", "CIN"],
            "outputs": [{"name": "COUT", "function": "(A&B) | (A&CIN) | (B&CIN)"},
                        {"name": "SUM", "function": "(A^B)^CIN"}],
            "ff": None,
            "grids": {(pin, output, "combinational"): grid for pin in ("A", "B", "CIN")
                      for output in ("COUT", "SUM")}}
    netlist = Path(__file__).parent / "cases" / "characterize" / "fa1_ports.spice"
    cell_sweep = characterise.sweeps_for(spec, netlist, include, tt)
    keys = characterise.step_keys(cell_sweep)
    assert len(keys) == len(set(keys))
    # the first arc's four corners
    first = cell_sweep.arcs[0]
    for slew in (10 * PS, 1500 * PS):
        for load in (0.5e-15, 156e-15):
            for edge in ("rise", "fall"):
                assert ("A", first.arc.states[0], edge, slew, load) in keys
    # every pin and side state once at the smallest slew and load, each input edge
    tightest = {(pin, state, edge) for pin, state, edge, slew, load in keys
                if slew == 10 * PS and load == 0.5e-15}
    expected = {(arc.arc.related_pin, state, edge) for arc in cell_sweep.arcs
                for state in arc.arc.states for edge in ("rise", "fall")}
    assert tightest == expected and len(expected) == 24
