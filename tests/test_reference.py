# ---------------------------------------------------------------------------
# test_reference.py  Reference nets, fixed-point estimates and checks
# ---------------------------------------------------------------------------

import json
import os
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jiload import kit
from jiload.characterize import deck
from jiload.corners import corner as find_corner
from jiload.extract.cells import extract_all
from jiload.liberty import reader
from jiload.reference import chain, check, estimate
from jiload.reference import net as net_module
from jiload.reference import opensta
from jiload.reference import run as run_module
from jiload.spice import models, pool
from jiload.spice.ngspice import COMMAND_LIMIT, NgspiceError, Session
from jiload.sta import dcalc as sta_dcalc
from jiload.wires import wireload as wireload_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reference"
LIBERTY = ROOT / "lib" / "jiload__tt_025C_1v80.lib"
TT = find_corner("tt_025C_1v80")
PS = 1e-12


@pytest.fixture(scope="module")
def project():
    return reader.library_view(LIBERTY)


@pytest.fixture(scope="module")
def states():
    return net_module.read_states(CASES / "states.json")


@pytest.fixture(scope="module")
def wireload():
    return wireload_module.load(CASES / "wireload.json")


def built(project, states, wireload, cell, group="jiload_met1", fanout=4, length=None,
          sense=None):
    return net_module.build(cell, group, fanout, project, states, wireload, length, sense=sense)


# ---------------------------------------------------------------------------
# Nets and side states
# ---------------------------------------------------------------------------

def test_fa1_sum_runs_one_chain_an_edge(project, states, wireload):
    net = built(project, states, wireload, "fa_1", sense="positive_unate")
    assert net.sense == "positive_unate" and net.name == "fa_1_met1_fo4_positive"
    assert dict(net.edge("rise").state) == {"B": 1, "CIN": 1}
    assert dict(net.edge("fall").state) == {"B": 0, "CIN": 0}
    assert net.chains() == [("rise",), ("fall",)]


def test_fa1_sum_negative_half_is_one_inverting_chain(project, states, wireload):
    net = built(project, states, wireload, "fa_1", sense="negative_unate")
    assert net.name == "fa_1_met1_fo4_negative"
    assert dict(net.edge("rise").state) == dict(net.edge("fall").state) == {"B": 0, "CIN": 1}
    assert net.chains() == [("rise", "fall")]


def test_a_non_unate_arc_runs_both_senses(project, states, wireload):
    assert net_module.principal_senses(states, "fa_1") == ["positive_unate", "negative_unate"]
    assert net_module.principal_senses(states, "mux2_1") == ["positive_unate", "negative_unate"]
    assert net_module.principal_senses(states, "a21oi_1") == [None]
    with pytest.raises(net_module.NetError, match="split by sense"):
        built(project, states, wireload, "fa_1")
    with pytest.raises(net_module.NetError, match="none of"):
        built(project, states, wireload, "fa_1", sense="non_unate")
    cut = json.loads(json.dumps(states))
    cut["fa_1"]["A->SUM positive_unate"]["rise->rise"]["input_edge"] = "fall"
    cut["fa_1"]["A->SUM positive_unate"]["fall->rise"] = cut["fa_1"]["A->SUM positive_unate"].pop("rise->rise")
    with pytest.raises(net_module.NetError, match="fall input make a rise output"):
        built(project, cut, wireload, "fa_1", sense="positive_unate")


def test_a21oi_runs_both_edges_in_one_chain(project, states, wireload):
    net = built(project, states, wireload, "a21oi_1")
    assert net.sense == "negative_unate"
    assert net.chains() == [("rise", "fall")]
    assert dict(net.edge("fall").state) == {"A2": 1, "B1": 0}


def test_inverting_arc_in_two_states_fails(project, states, wireload):
    net = built(project, states, wireload, "a21oi_1")
    rise, fall = net.edges
    split = replace(net, edges=(rise, replace(fall, state=(("A2", 0), ("B1", 0)))))
    with pytest.raises(net_module.NetError, match="different side states"):
        split.chains()


def test_flip_flop_net_is_edge_triggered(project, states, wireload):
    net = built(project, states, wireload, "dfxtp_1")
    assert net.edge_triggered and net.timing_type == "rising_edge"
    assert dict(net.edge("rise").state) == {"D": 1} and dict(net.edge("fall").state) == {"D": 0}


def test_missing_and_garbled_states_fail(tmp_path):
    with pytest.raises(net_module.NetError, match="missing"):
        net_module.read_states(tmp_path / "states.json")
    (tmp_path / "states.json").write_text("{ not json")
    with pytest.raises(net_module.NetError, match="not JSON"):
        net_module.read_states(tmp_path / "states.json")
    (tmp_path / "states.json").write_text("[1, 2]")
    with pytest.raises(net_module.NetError, match="not a table"):
        net_module.read_states(tmp_path / "states.json")


def test_a_state_missing_for_one_edge_fails(project, states, wireload):
    cut = json.loads(json.dumps(states))
    del cut["a21oi_1"]["A1->Y"]["rise->fall"]
    with pytest.raises(net_module.NetError, match="no state for the fall edge"):
        built(project, cut, wireload, "a21oi_1")


@pytest.mark.parametrize("change, message", [
    ({"state": {"A2": 2, "B1": 0}}, "side state"),
    ({"state": {"A2": 1}}, "side state"),
    ({"input_edge": "up"}, "names edges"),
])
def test_a_garbled_state_fails(project, states, wireload, change, message):
    cut = json.loads(json.dumps(states))
    cut["a21oi_1"]["A1->Y"]["fall->rise"].update(change)
    with pytest.raises(net_module.NetError, match=message):
        built(project, cut, wireload, "a21oi_1")


def test_a_cell_without_the_arc_fails(project, states, wireload):
    cut = json.loads(json.dumps(states))
    del cut["buf_8"]
    with pytest.raises(net_module.NetError, match="no arcs of buf_8"):
        built(project, cut, wireload, "buf_8")


@pytest.mark.parametrize("fanout", [0, -1, 2.5, True])
def test_bad_fanouts_fail(project, states, wireload, fanout):
    with pytest.raises(net_module.NetError, match="fanout"):
        built(project, states, wireload, "buf_8", fanout=fanout)


def test_unknown_cell_and_group_fail(project, states, wireload):
    with pytest.raises(net_module.NetError, match="none of the studied"):
        built(project, states, wireload, "inv_1")
    with pytest.raises(net_module.NetError, match="not one of the project's"):
        built(project, states, wireload, "buf_8", group="nokit_met1")
    with pytest.raises(net_module.NetError, match="no layer met9"):
        built(project, states, wireload, "buf_8", group="jiload_met9")


def test_length_follows_the_table_and_can_be_replaced(project, states, wireload):
    # fanout 4 is an entry of the table, 35.82 um; 2.5 lies halfway between 2 and 3
    net = built(project, states, wireload, "buf_8", fanout=4)
    assert net.length == pytest.approx(35.821917, abs=1e-6) and net.length == net.table_length
    half = built(project, states, wireload, "buf_8", fanout=3)
    assert half.length == pytest.approx(24.637361, abs=1e-6)
    longer = built(project, states, wireload, "buf_8", fanout=4, length=72.97)
    assert longer.length == 72.97 and longer.table_length == net.table_length
    assert longer.name == "buf_8_met1_fo4_72.97um"
    with pytest.raises(net_module.NetError, match="length"):
        built(project, states, wireload, "buf_8", length=-3.0)


def test_deck_cuts_each_branch_into_segments(project, states, wireload):
    net = built(project, states, wireload, "buf_8", group="jiload_li1", fanout=7)
    # 83.9477 um over 7 branches is 11.99 um, so two segments of 5.996 um each; li1 has
    # 75.2941 ohm/um, so each segment holds 451.5 ohm
    netlist = CASES / "buf_8_ports.spice"
    text = net_module.render(net, netlist, "models.spice", TT, stages=2)
    resistors = [line.split() for line in text.splitlines() if line.startswith("rw1_1_")]
    assert len(resistors) == 2
    assert float(resistors[0][3]) == pytest.approx(75.2941 * 83.9477 / 7 / 2, rel=1e-5)
    # stage 1's first sink drives stage 2, the other six are loaded receivers
    assert "xdrv2 n_snk1_1 " in text
    assert sum(line.startswith("xrcv1_") for line in text.splitlines()) == 6
    assert sum(line.startswith("xrcv2_") for line in text.splitlines()) == 7
    load = [line for line in text.splitlines() if line.startswith("crcv1_2_x ")]
    assert float(load[0].split()[3]) == pytest.approx(net.receiver_load)


# ---------------------------------------------------------------------------
# Fixed-point slew
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("previous, current, settled", [
    (50.0, 50.049, True), (50.0, 50.051, False), (50.049, 50.0, True), (50.051, 50.0, False),
    (400.0, 400.199, True), (400.0, 400.201, False), (400.199, 400.0, True),
    (400.201, 400.0, False),
])
def test_slew_rule_takes_the_larger_limit(previous, current, settled):
    assert estimate.slew_settled({"rise": previous * PS}, {"rise": current * PS}) is settled


class StubStage:
    def __init__(self, in_slew, out_slew):
        self.in_slew = in_slew
        self.sinks = (SimpleNamespace(slew=out_slew, wire_delay=0.0),)
        self.gate_delay = 100 * PS


def stub_net():
    edges = (net_module.Edge("rise", "rise", ()), net_module.Edge("fall", "fall", ()))
    return net_module.Net("buf_8", "A", "X", "positive_unate", "combinational", "jiload_met1",
                          4, 35.8, 35.8, 0.89, 84.7e-18, 2.6e-15, ("A",), ("X",), edges)


def test_fixed_point_that_never_settles_fails_naming_the_net(monkeypatch):
    def stages_at(calculator, net, slews):
        # each step swings the slew between 50 and 150 ps
        return {edge: StubStage(slews[edge], 200 * PS - slews[edge]) for edge in ("rise", "fall")}
    monkeypatch.setattr(estimate, "stages_at", stages_at)
    with pytest.raises(estimate.EstimateError, match="buf_8_met1_fo4: stub: the input slew has "
                                                     "not settled after 12 steps"):
        estimate.fixed_point(SimpleNamespace(label="stub"), stub_net(), start=50 * PS)


def test_fixed_point_just_inside_and_past_its_rule(monkeypatch):
    # the sink slew moves towards 80 ps by a tenth of the distance each step
    def stages_at(calculator, net, slews):
        return {edge: StubStage(slews[edge], 80 * PS + 0.1 * (slews[edge] - 80 * PS))
                for edge in ("rise", "fall")}
    monkeypatch.setattr(estimate, "stages_at", stages_at)
    # from 80.5 ps: 80.05, then 80.005 (a move of 0.045 ps, inside 0.05 ps)
    found = estimate.fixed_point(SimpleNamespace(label="stub"), stub_net(), start=80.5 * PS)
    assert found.steps == 2
    # from 80.6 ps: 80.06, then 80.006 (0.054 ps, past), then 80.0006
    found = estimate.fixed_point(SimpleNamespace(label="stub"), stub_net(), start=80.6 * PS)
    assert found.steps == 3


@pytest.fixture(scope="module")
def calculators(project):
    kit_library = reader.library_view(kit.kit_liberty(TT))
    return {cell: estimate.calculators(project, kit_library, "jiload_met1", cell)
            for cell in ("dfxtp_1", "a21oi_1")}


def test_flip_flop_estimates_both_edges_at_the_rising_sink_slew(project, states, wireload,
                                                                 calculators):
    net = built(project, states, wireload, "dfxtp_1")
    found = estimate.fixed_point(calculators["dfxtp_1"]["project"], net)
    assert list(found.input_slew) == ["rise"]
    clock = found.input_slew["rise"]
    assert found.stages["rise"].in_slew == clock and found.stages["fall"].in_slew == clock
    rising_sink = found.stages["rise"].sinks[0].slew
    assert abs(rising_sink - clock) <= estimate.slew_limit(clock)
    # the falling Q slew is far from it, so using it would move tpHL
    assert found.stages["fall"].sinks[0].slew < 0.7 * clock


def test_inverting_arc_feeds_the_rising_sink_to_the_rising_input(project, states, wireload,
                                                                 calculators):
    net = built(project, states, wireload, "a21oi_1")
    found = estimate.fixed_point(calculators["a21oi_1"]["project"], net)
    # the falling output comes from the rising input
    assert found.stages["fall"].in_slew == found.input_slew["rise"]
    assert found.stages["rise"].in_slew == found.input_slew["fall"]
    for edge in ("rise", "fall"):
        assert abs(found.stages[edge].sinks[0].slew - found.input_slew[edge]) <= \
            estimate.slew_limit(found.input_slew[edge])
    kit_found = estimate.at_slews(calculators["a21oi_1"]["kit"], net, found.input_slew)
    assert kit_found.input_slew == found.input_slew


def inputs_of(project):
    return SimpleNamespace(project=project, kit_lib=reader.library_view(kit.kit_liberty(TT)),
                           states=net_module.read_states(CASES / "states.json"),
                           wireload=wireload_module.load(CASES / "wireload.json"), corner=TT)


def test_a_longer_wire_sizes_the_runs_but_not_the_estimates(project):
    table, = run_module.prepare(inputs_of(project), "buf_8", "jiload_met1", 4)
    longer, = run_module.prepare(inputs_of(project), "buf_8", "jiload_met1", 4, length=400.0)
    # the estimates stay at the table's 35.82 um, the sizing stage is at 400 um
    for label in ("project", "kit"):
        assert longer.estimates[label].stages["rise"].length == pytest.approx(35.821917, abs=1e-6)
        assert longer.estimates[label].figures("rise") == table.estimates[label].figures("rise")
    assert table.sizing is None and longer.sizing.stages["rise"].length == pytest.approx(400.0)
    assert run_module.guide_of(longer).delay["rise"] > 1.25 * run_module.guide_of(table).delay["rise"]
    assert "every estimate is at the table's length" in longer.notes[0]


def test_a_net_whose_fixed_point_fails_carries_its_error(monkeypatch, project):
    def stages_at(calculator, net, slews):
        # from 100 ps the slew swings between 100 and 200 ps
        return {edge: StubStage(slews[edge], 300 * PS - slews[edge]) for edge in ("rise", "fall")}
    monkeypatch.setattr(estimate, "stages_at", stages_at)
    item, = run_module.prepare(inputs_of(project), "buf_8", "jiload_met1", 4)
    assert item.failed and "has not settled after 12 steps" in item.errors[0]


def test_cell_missing_from_the_project_is_estimated_on_the_kit_only(monkeypatch, project):
    original = reader.cell_names

    def names(library):
        found = original(library)
        return [name for name in found if name != kit.full_name("buf_8")] \
            if library is project else found
    monkeypatch.setattr(reader, "cell_names", names)
    item, = run_module.prepare(inputs_of(project), "buf_8", "jiload_met1", 2)
    assert item.primary == "kit" and list(item.estimates) == ["kit"]
    assert "estimated on the kit's Liberty only" in item.notes[0]


# ---------------------------------------------------------------------------
# Judgement, runs and changes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reference, value, holds", [
    (100.0, 104.99, True), (100.0, 105.01, False), (100.0, 95.01, True), (100.0, 94.99, False),
    (20.0, 21.99, True), (20.0, 22.01, False), (20.0, 18.01, True), (20.0, 17.99, False),
])
def test_stage_limit_is_five_percent_or_two_ps(reference, value, holds):
    rows = run_module.judged({"x": reference * PS}, {"x": value * PS})
    assert rows["x"]["holds"] is holds


@pytest.mark.parametrize("first, second, expected", [
    (1.0, 3.0, "b"), (3.0, 1.0, "a"), (-3.0, 1.0, "a"), (1.0, -3.0, "b")])
def test_worst_picks_the_largest_share_of_the_limit(first, second, expected):
    rows = {"a": {"error": first * PS, "limit": 2 * PS}, "b": {"error": second * PS, "limit": 2 * PS}}
    assert run_module.worst(rows) == expected
    with pytest.raises(run_module.ReferenceError):
        run_module.worst({})


def test_means_from_both_edges():
    values = run_module.with_means({
        "rise": {"driver_delay": 300 * PS, "sink_delay": 310 * PS, "sink_slew": 90 * PS},
        "fall": {"driver_delay": 200 * PS, "sink_delay": 206 * PS, "sink_slew": 60 * PS}})
    assert values["mean to pin"] == pytest.approx(250 * PS)
    assert values["mean to sink"] == pytest.approx(258 * PS)
    assert values["tpHL to sink"] == 206 * PS and values["sink slew, rise"] == 90 * PS


def test_runs_taken_and_change_from_the_ramp_of_a_recorded_net():
    recorded = json.loads((CASES / "a21oi_1_met1_fo4_net.json").read_text())
    entry, = recorded["nets"]
    runs = [chain.Run(item["number"], item["figures"]) for item in entry["chains"][0]["runs"]]
    delays = [{edge: item.figures[edge]["sink"]["delay"] for edge in ("rise", "fall")}
              for item in runs]
    # run 3 to 4: fall 204.44986 to 204.48795 ps (0.0381, within 0.1022 ps), rise 329.90535
    # to 329.93779 ps (0.0324, within 0.1650 ps); run 2 to 3 moved the fall by 0.3456 ps
    assert len(runs) == 4
    assert not chain.has_settled(delays[1], delays[2])
    assert chain.has_settled(delays[2], delays[3])
    moved = run_module.changes(SimpleNamespace(runs=runs, edges=("rise", "fall")))
    # fall: 204.48795 - 194.28687 ps and 172.43046 - 151.54327 ps of slew
    assert moved["fall"]["delay"] / PS == pytest.approx(10.20108, abs=1e-4)
    assert moved["fall"]["slew"] / PS == pytest.approx(20.88719, abs=1e-4)
    # rise: 329.93779 - 319.87891 ps and 343.12241 - 338.57842 ps
    assert moved["rise"]["delay"] / PS == pytest.approx(10.05888, abs=1e-4)
    assert moved["rise"]["slew"] / PS == pytest.approx(4.54399, abs=1e-4)


@pytest.mark.parametrize("arguments, message", [
    (dict(cell=None, fixed_set=False, bench=False), "give a cell"),
    (dict(cell="a21oi_1", fixed_set=True, bench=False), "give a cell"),
    (dict(cell="a21oi_1", group=None, fixed_set=False, bench=False), "needs a cell"),
    (dict(cell=None, fixed_set=True, bench=False, length=30.0), "one net only"),
])
def test_bad_command_lines_fail(arguments, message):
    values = dict(cell=None, group="jiload_met1", fanout=4, length=None, fixed_set=False,
                  bench=False, step_check=False)
    values.update(arguments)
    with pytest.raises(run_module.ReferenceError, match=message):
        run_module.plan_of(SimpleNamespace(**values))


def test_fixed_set_runs_the_checks():
    nets, checked, step_check = run_module.plan_of(SimpleNamespace(
        cell=None, group=None, fanout=None, length=None, fixed_set=True, bench=False,
        step_check=False))
    assert len(nets) == 7 and step_check
    assert ("buf_8", "jiload_li1", "last") in checked


# ---------------------------------------------------------------------------
# Seven-stage agreement and time-step rows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("emulated, direct, passed", [
    # 1% of 100 ps is 1 ps, the larger
    (100.99, 100.0, True), (101.01, 100.0, False), (99.01, 100.0, True), (98.99, 100.0, False),
    # 0.5 ps is the larger below 50 ps
    (30.49, 30.0, True), (30.51, 30.0, False), (29.51, 30.0, True), (29.49, 30.0, False),
])
def test_seven_stage_bound(emulated, direct, passed):
    rows = check.agreement({"rise": emulated * PS}, {"rise": direct * PS})
    assert rows[0]["passed"] is passed


def test_seven_stage_rows_with_a_mean():
    rows = check.agreement({"rise": 300 * PS, "fall": 200 * PS}, {"rise": 302 * PS, "fall": 199 * PS})
    assert [row["figure"] for row in rows] == ["tpHL", "tpLH", "mean"]
    assert rows[2]["difference"] / PS == pytest.approx(-0.5)


@pytest.mark.parametrize("emulated, direct", [
    ({"rise": 1e-10}, {"fall": 1e-10}), ({}, {}), ({"rise": float("nan")}, {"rise": 1e-10}),
    ({"rise": -1e-10}, {"rise": 1e-10})])
def test_seven_stage_refuses_missing_or_garbled_delays(emulated, direct):
    with pytest.raises(check.CheckError):
        check.agreement(emulated, direct)


def test_step_rows_refuse_a_missing_figure():
    coarse = {"rise": {"driver": {"delay": 1e-10, "slew": 5e-11}, "sink": {"delay": 1e-10, "slew": 5e-11}}}
    fine = {"rise": {"driver": {"delay": 1e-10, "slew": 5e-11}, "sink": {"delay": 1e-10}}}
    with pytest.raises(check.CheckError, match="sink slew"):
        check.step_rows(coarse, fine)
    rows = check.step_rows(coarse, coarse)
    assert max(row["share"] for row in rows) == 0.0


def step_check_of(coarse, fine, monkeypatch):
    """The record of a step check whose fine run gives fine, with no simulator."""
    item = SimpleNamespace(settled=True,
                           plans={"rise": {"windows": [{"sink_direction": "rise", "edge": "rise"}]}},
                           step=2 * PS, runs=[SimpleNamespace(figures=coarse)], net=None,
                           edges=("rise",), name="stub")
    monkeypatch.setattr(chain, "run_point", lambda *arguments, **options: "point")
    record = {}
    job = check.step_job(item, "deck", record)
    next(job)
    with pytest.raises(StopIteration):
        job.send([pool.Outcome(None, result={"edges": [dict(fine["rise"], short=False)]})])
    return record


def coarse_figures():
    return {"rise": {"driver": {"delay": 100 * PS, "slew": 50 * PS},
                     "sink": {"delay": 100 * PS, "slew": 50 * PS}}}


def test_step_check_past_its_limit_fails(monkeypatch):
    fine = coarse_figures()
    fine["rise"]["sink"]["slew"] = 50.2 * PS
    record = step_check_of(coarse_figures(), fine, monkeypatch)
    assert record["worst"] == pytest.approx(2.0)
    assert "sink slew moves" in record["error"]


@pytest.mark.parametrize("driver_slew, sink_slew, named", [
    (50.3, 50.2, "driver"), (50.2, 50.3, "sink")])
def test_step_check_names_the_larger_move(driver_slew, sink_slew, named, monkeypatch):
    fine = coarse_figures()
    fine["rise"]["driver"]["slew"] = driver_slew * PS
    fine["rise"]["sink"]["slew"] = sink_slew * PS
    record = step_check_of(coarse_figures(), fine, monkeypatch)
    # 0.3 ps is three times the 0.1 ps limit, 0.2 ps twice it
    assert record["worst"] == pytest.approx(3.0)
    assert f"rise {named} slew moves" in record["error"]


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

def test_opensta_drivers_carry_the_fixed_point(project, states, wireload):
    flop = built(project, states, wireload, "dfxtp_1")
    gate = built(project, states, wireload, "a21oi_1")
    drivers = opensta.drivers_for([flop, gate], {flop.name: {"rise": 120 * PS},
                                                 gate.name: {"rise": 300 * PS, "fall": 150 * PS}},
                                  1e-9)
    assert drivers[flop.name].slews == {"rise": pytest.approx(0.12), "fall": pytest.approx(0.12)}
    assert drivers[gate.name].slews == {"rise": pytest.approx(0.3), "fall": pytest.approx(0.15)}
    assert drivers[flop.name].timing_type == "rising_edge"


def test_flip_flop_run_fails_when_a_clock_takes_its_slew(tmp_path, project, states, wireload,
                                                         monkeypatch):
    net = built(project, states, wireload, "dfxtp_1")
    settings = reader.library_settings(project)
    slews = {net.name: {"rise": 120 * PS}}
    found = opensta.run([LIBERTY], settings["name"], [net], slews, tmp_path / "plain", settings)
    assert set(found[net.name]) == {"rise", "fall"}

    # with a clock on the port OpenSTA looks CLK to Q up at the clock's own slew
    script = tmp_path / "clocked.tcl"
    script.write_text(sta_dcalc.SCRIPT.read_text().replace(
        "# one timing group per driver", "create_clock -name clock -period 10 [get_ports p0]\n"
        "# one timing group per driver"))
    monkeypatch.setattr(sta_dcalc, "SCRIPT", script)
    with pytest.raises(opensta.OpenstaError, match="CLK"):
        opensta.run([LIBERTY], settings["name"], [net], slews, tmp_path / "clocked", settings)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def session(tmp_path_factory):
    working = os.getcwd()
    try:
        return Session(str(tmp_path_factory.mktemp("reference_session")))
    finally:
        os.chdir(working)


def test_a_command_past_the_limit_fails(session):
    session.command("echo " + "x" * (COMMAND_LIMIT - 5))
    with pytest.raises(NgspiceError, match="past the 1023"):
        session.command("echo " + "x" * (COMMAND_LIMIT - 4))


def test_a_long_pwl_reaches_the_source_whole(session):
    session.load("* long pwl\nv_a n_a 0 pwl(0 0 1 0)\nr1 n_a 0 1k\n.end\n")
    times = np.linspace(100 * PS, 300 * PS, 400)
    points = [(0.0, 0.0)] + [(moment, 1.8 * (moment - 100 * PS) / (200 * PS)) for moment in times]
    for command in deck.vector_pwl_alters("A", points):
        session.command(command)
    session.tran(1 * PS, 400 * PS, 1 * PS)
    time, voltage = session.vector("time"), session.vector("n_a")
    # the last corners hold the top of the ramp, which a cut command would lose
    assert np.interp(299.5 * PS, time, voltage) == pytest.approx(1.8 * 199.5 / 200, abs=1e-6)
    assert voltage[-1] == pytest.approx(1.8, abs=1e-9)


def test_a_pwl_out_of_order_fails():
    with pytest.raises(deck.DeckError):
        deck.vector_pwl_alters("A", [(0.0, 0.0), (2 * PS, 1.0), (1 * PS, 0.0)])
    with pytest.raises(deck.DeckError):
        deck.vector_pwl_alters("A", [(0.0, 0.0)])


# ---------------------------------------------------------------------------
# A flip-flop chain in ngspice
# ---------------------------------------------------------------------------

def test_flip_flop_chain_settles_with_both_edges(tmp_path, project, states, wireload, calculators):
    summaries, failures = extract_all(["dfxtp_1"], tmp_path / "extracted", tmp_path / "magic")
    assert not failures, failures
    netlist = Path(summaries[kit.full_name("dfxtp_1")].netlist)
    include = models.write(TT, tmp_path / "models")
    net = built(project, states, wireload, "dfxtp_1", fanout=1)
    found = estimate.fixed_point(calculators["dfxtp_1"]["project"], net)
    figures = {edge: found.figures(edge) for edge in ("rise", "fall")}
    guide = chain.Guide(found.input_slew, {edge: figures[edge]["sink_delay"] for edge in figures},
                        {edge: figures[edge]["sink_slew"] for edge in figures})
    text = net_module.render(net, netlist, include, TT, stages=2)
    item = chain.Chain(net, ("rise", "fall"))
    with pool.WorkerPool(1, str(tmp_path / "run")) as workers:
        scheduler = pool.Scheduler(pool.Executor(workers, None))
        scheduler.add(chain.chain_job(item, text, guide))
        scheduler.run()
    assert item.error is None and item.settled
    last = item.runs[-1].figures
    assert set(last) == {"rise", "fall"}
    # the clock reaches Q in some hundreds of picoseconds on both edges
    for edge in ("rise", "fall"):
        assert 200 * PS < last[edge]["sink"]["delay"] < 600 * PS


def test_bench_rows_count_runs_and_transients():
    from jiload.reference import bench
    chains = [SimpleNamespace(runs=[SimpleNamespace(sim_seconds=2.0), SimpleNamespace(sim_seconds=4.0),
                                    SimpleNamespace(sim_seconds=4.0)], transients=6, sim_seconds=10.0)]
    item = SimpleNamespace(net=SimpleNamespace(name="n", cell="buf_8", fanout=3, length=24.6),
                           failed=False, chains=chains)
    row, = bench.rows([item])
    # 10 s over 6 transients and 3 runs, against a ramp run of 2 s
    assert row["per_transient"] == pytest.approx(10 / 6)
    assert row["per_run"] == pytest.approx(10 / 3)
    assert row["ratio"] == pytest.approx(5.0)

