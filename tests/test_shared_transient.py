# ---------------------------------------------------------------------------
# test_shared_transient.py  One fa_1 transient for COUT and SUM
# ---------------------------------------------------------------------------

import os
from dataclasses import replace
from pathlib import Path

import pytest

from jiload.characterize import run as characterise
from jiload.characterize import timing
from jiload.corners import corner
from jiload.extract.cells import extract_all
from jiload.spice import models, pool
from jiload.spice.ngspice import Session

TT = corner("tt_025C_1v80")
FA = "sky130_fd_sc_hd__fa_1"
PS = 1e-12
OUTPUTS = {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "(A^B)^CIN"}


def sweep(outputs):
    spec = {"cell": FA, "inputs": ["A", "B", "CIN"],
            "outputs": [{"name": name, "function": OUTPUTS[name]} for name in outputs],
            "ff": None,
            "grids": {(pin, name, "combinational"): ([100 * PS], [5e-15])
                      for pin in ("A", "B", "CIN") for name in outputs}}
    return spec


@pytest.fixture(scope="module")
def fa(tmp_path_factory):
    base = tmp_path_factory.mktemp("fa")
    summaries, failures = extract_all(["fa_1"], base / "extracted", base / "magic")
    assert not failures, failures
    include = models.write(TT, base / "models")
    netlist = Path(summaries[FA].netlist)
    both = characterise.sweeps_for(sweep(["COUT", "SUM"]), netlist, include, TT)
    working = os.getcwd()
    try:
        session = Session(str(base / "run"))
    finally:
        os.chdir(working)
    return both, session


@pytest.mark.parametrize("state, edge", [((("B", 0), ("CIN", 1)), "rise"),
                                         ((("B", 1), ("CIN", 0)), "fall")])
def test_one_transient_gives_cout_and_sum_as_two_runs_do(fa, state, edge):
    both, session = fa
    key = ("A", state, edge, 100 * PS, 5e-15)
    assert set(both.sensitised("A", state)) == {"COUT", "SUM"}
    shared = timing.point_for(both, key)
    assert [sink["output"] for sink in shared.options["sinks"]] == ["COUT", "SUM"]

    # the same point, measuring one output a run
    alone = {}
    for output in ("COUT", "SUM"):
        own = timing.CellSweep(both.cell, both.deck, both.inputs, both.outputs, both.vdd,
                               [arc for arc in both.arcs if arc.arc.output == output])
        point = timing.point_for(own, key)
        outcome, _ = pool.serve_batch(pool.Batch(FA, both.deck, [point]), session)
        assert outcome[0].error is None, outcome[0].error
        alone[output] = outcome[0].result[output]

    outcome, _ = pool.serve_batch(pool.Batch(FA, both.deck, [shared]), session)
    assert outcome[0].error is None, outcome[0].error
    for output in ("COUT", "SUM"):
        for kind in ("delay", "slew"):
            assert outcome[0].result[output][kind] == pytest.approx(alone[output][kind],
                                                                    rel=1e-9)
    # COUT follows A, SUM goes the other way in these states
    assert outcome[0].result["COUT"]["delay"] != outcome[0].result["SUM"]["delay"]


def test_a_state_that_moves_sum_alone_measures_sum_alone(fa):
    both, session = fa
    key = ("A", (("B", 1), ("CIN", 1)), "rise", 100 * PS, 5e-15)
    assert set(both.sensitised("A", key[1])) == {"SUM"}
    point = timing.point_for(both, key)
    outcome, _ = pool.serve_batch(pool.Batch(FA, both.deck, [point]), session)
    assert outcome[0].error is None, outcome[0].error
    assert set(outcome[0].result) == {"SUM"}


def test_cost_of_loading_both_outputs_at_the_table_load(fa):
    """SUM with COUT at the same load, against COUT at 1 fF, where both switch.

    The shared transient needs both outputs at the point's load, so this is the convention
    that the bench must follow too. At this point it moves SUM by about 2.6%.
    """
    both, session = fa
    key = ("CIN", (("A", 0), ("B", 1)), "fall", 10 * PS, 22.966e-15)
    shared = timing.point_for(both, key)
    light = replace(shared, alters=[alter if not alter.startswith("alter c_cout ")
                                    else "alter c_cout = 1e-15" for alter in shared.alters])
    assert light.alters != shared.alters
    outcomes, _ = pool.serve_batch(pool.Batch(FA, both.deck, [shared, light]), session)
    assert all(outcome.error is None for outcome in outcomes), [o.error for o in outcomes]
    equal, alone = (outcome.result["SUM"]["delay"] for outcome in outcomes)
    change = (alone - equal) / equal
    assert 0.01 < change < 0.05, change
