# ---------------------------------------------------------------------------
# test_parity.py  Jiload against OpenSTA, comparison and live cases
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from jiload import kit
from jiload.corners import corner
from jiload.dcalc import ceff
from jiload.dcalc.gate_model import gate_model
from jiload.dcalc.stage import Calculator
from jiload.liberty import reader
from jiload.sta import dcalc as sta_dcalc
from jiload.sta import parity

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dcalc"
KIT = kit.kit_liberty(corner("tt_025C_1v80"))
EBUFN = "sky130_fd_sc_hd__ebufn_2"
Z_CAP = 2.754e-15


# ---------------------------------------------------------------------------
# Differences and worst
# ---------------------------------------------------------------------------

def item(difference, figure="gate delay", driver="d0"):
    return parity.Item("case", "jiload_met1", driver, "n0", "cell", "A->Y", 0.1, 1, "rise", "",
                       figure, 1.0, 1.0, difference, False)


def test_difference_just_inside_and_just_past_the_bound():
    assert parity.difference(1.0299, 1.0) == pytest.approx(0.0299 / 1.0299)
    assert item(parity.difference(102.99, 100.0)).passed
    assert item(parity.difference(100.0, 102.99)).passed
    assert not item(parity.difference(103.10, 100.0)).passed
    assert not item(parity.difference(100.0, 103.10)).passed


def test_capacitance_share_of_the_pi_model():
    # C2 of 6e-30 F against an exact zero is no difference of C1 + C2
    assert parity.difference(6.3e-30, 0.0, 5e-14) < 1e-15
    assert parity.difference(1.2e-15, 0.0, 40e-15) == pytest.approx(0.03)
    assert not item(parity.difference(1.25e-15, 0.0, 40e-15)).passed


def test_two_zeros_agree_and_a_zero_scale_with_a_difference_fails():
    assert parity.difference(0.0, 0.0) == 0.0
    assert parity.difference(0.0, 2e-15) == 1.0
    with pytest.raises(parity.ParityError):
        parity.difference(1e-15, 0.0, 0.0)


def test_worst_picks_the_largest_in_either_order():
    low, high = item(0.010, driver="d1"), item(0.020, driver="d2")
    assert parity.worst([low, high]) is high
    assert parity.worst([high, low]) is high
    first, second = item(0.02, driver="d3"), item(0.02, driver="d4")
    assert parity.worst([first, second]) is first
    with pytest.raises(parity.ParityError):
        parity.worst([])


def test_summary_needs_every_figure():
    with pytest.raises(parity.ParityError, match="no C2 was compared"):
        parity.summary([item(0.0)])


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_table_fanouts_add_twice_the_last():
    group = {"name": "g", "fanout_length": [(1.0, 5.0), (2.0, 9.0), (4.0, 20.0)]}
    assert parity.table_fanouts(group) == [1, 2, 4, 8]


def test_plan_of_the_kit_cells():
    library = reader.read_liberty(KIT)
    drivers = parity.plan(library, [EBUFN, "sky130_fd_sc_hd__inv_1"], [1, 2])
    # ebufn_2: A, TE_B enable, TE_B disable; inv_1: A. Three slews, two fanouts.
    assert len(drivers) == 4 * 3 * 2
    slews = sorted({driver.slew for driver in drivers if driver.cell == EBUFN})
    assert slews == [0.01, 0.122474, 1.5]
    assert {driver.timing_type for driver in drivers} == {
        "combinational", "three_state_enable", "three_state_disable"}
    assert drivers[0].sinks == ("d0_s0",) and drivers[1].sinks == ("d1_s0", "d1_s1")


# ---------------------------------------------------------------------------
# ebufn_2 at each side of each method threshold (DR-4)
# ---------------------------------------------------------------------------

HEADER = """library (thresholds) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions (typical) {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : balanced_tree;
    }
    default_operating_conditions : typical;
"""

SINKS = {"case_sink": 2e-15, "case_tiny": 1e-18}
LENGTH = 10.0


def group_text(name, resistance, capacitance):
    # one fanout at 10 um, so the branch is the whole wire
    return (f"    wire_load ({name}) {{\n        resistance : {resistance / 1e3 / LENGTH:.9g};\n"
            f"        capacitance : {capacitance / 1e-12 / LENGTH:.9g};\n        slope : 0;\n"
            f"        fanout_length (1, {LENGTH});\n    }}\n")


def threshold_points():
    """Groups on either side of each method threshold, both output edges."""
    library = reader.read_liberty(KIT)
    settings = reader.library_settings(library)
    arc = Calculator(library, {"fanout_length": [(1.0, LENGTH)], "slope": 0.0, "resistance": 0.0,
                               "capacitance": 0.0, "name": "none"}).timing_group(EBUFN, "Z", "A")
    points = []
    for edge in ("rise", "fall"):
        model = gate_model(arc, edge, settings, "ebufn_2")
        c1 = 2e-15 + SINKS["case_sink"]
        rd = ceff.drive_resistance(model, 0.1e-9, Z_CAP, c1, 0.5)
        for side, share, method in (("inside", 0.95, "lumped"), ("past", 1.05, "pi")):
            points.append((f"rpi_{edge}_{side}", edge, "case_sink", share * rd * 1e-3, 2e-15, method))
        for side, share, method in (("inside", 0.95, "lumped"), ("past", 1.05, "pi")):
            wire = share * Z_CAP * 1e-3 - SINKS["case_tiny"]
            points.append((f"c1_{edge}_{side}", edge, "case_tiny", 1e3, wire, method))
        for side, share, method in (("inside", 1.05, "zero_c2"), ("past", 0.95, "pi")):
            wire = share * Z_CAP / 1e-3 - SINKS["case_sink"]
            points.append((f"c2_{edge}_{side}", edge, "case_sink", 1e3, wire, method))
    return points


@pytest.fixture(scope="module")
def threshold_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thresholds")
    points = threshold_points()
    cells = "".join(f"    cell ({name}) {{\n        area : 1;\n        pin (A) {{\n"
                    f"            direction : input;\n            capacitance : {value / 1e-12:.9g};\n"
                    f"        }}\n    }}\n" for name, value in SINKS.items())
    text = HEADER + "".join(group_text(name, r, c) for name, _, _, r, c, _ in points) + cells + "}\n"
    liberty = folder / "thresholds.lib"
    liberty.write_text(text)

    drivers = [sta_dcalc.Driver(instance=f"d_{sink}", cell=EBUFN, related_pin="A", pin="Z",
                                sense="positive_unate", timing_type="combinational", slew=0.1,
                                fanout=1, port="slew_0", net=f"n_{sink}", sinks=(f"s_{sink}",),
                                sink_cell=sink, sink_pin="A") for sink in SINKS]
    _, items = parity.parity("thresholds", KIT, liberty, [EBUFN], folder,
                             names=[name for name, *_ in points], drivers=drivers)
    library = reader.read_liberty(KIT)
    groups = reader.wire_load_groups(reader.read_liberty(liberty))
    return points, items, library, reader.read_liberty(liberty)


@pytest.mark.parametrize("number", range(12))
def test_ebufn_2_each_side_of_each_threshold(threshold_run, number):
    points, items, library, case = threshold_run
    name, edge, sink, _, _, method = points[number]
    calculator = Calculator(library, reader.wire_load_group(case, name),
                            reader.library_settings(case), sink_libraries=[case])
    stage = calculator.arc(EBUFN, "Z", "A", 0.1e-9, 1, sink_cell=sink, sink_pin="A")[edge]
    assert stage.method == method
    assert stage.c2 == pytest.approx(Z_CAP, rel=1e-9)

    checked = [entry for entry in items if entry.group == name and entry.driver == f"d_{sink}"
               and (entry.edge == edge or entry.edge.endswith(("^" if edge == "rise" else "v")))]
    assert {entry.figure for entry in checked} == {figure for figure, _ in parity.FIGURES}
    worst = parity.worst(checked)
    assert worst.passed, f"{worst.figure}: {worst.jiload} against {worst.opensta}"


# ---------------------------------------------------------------------------
# Project Liberty: sub-0.1 ps wire delay and C2 of zero (DR-1, DR-16)
# ---------------------------------------------------------------------------

OWN = ROOT / "lib" / "jiload__tt_025C_1v80.lib"
A21OI = "sky130_fd_sc_hd__a21oi_1"


@pytest.fixture(scope="module")
def own_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("own")
    drivers = [sta_dcalc.Driver(instance="d0", cell=A21OI, related_pin="A1", pin="Y",
                                sense="negative_unate", timing_type="combinational", slew=0.01,
                                fanout=14, port="slew_0", net="n0",
                                sinks=tuple(f"d0_s{number}" for number in range(14)))]
    _, items = parity.parity("own", OWN, OWN, [A21OI], folder, names=["jiload_met1"], drivers=drivers)
    return items


def test_met1_wire_delay_below_a_tenth_of_a_picosecond(own_run):
    wires = [entry for entry in own_run if entry.figure == "wire delay"]
    assert len(wires) == 28
    assert all(0 < entry.opensta < 0.1e-12 for entry in wires)
    assert all(entry.passed for entry in wires)


def test_c2_is_zero_in_both_tools(own_run):
    c2 = [entry for entry in own_run if entry.figure == "C2"]
    assert c2 and all(entry.opensta == 0.0 and abs(entry.jiload) < 1e-25 for entry in c2)
    assert all(entry.difference < 1e-9 for entry in c2)


def test_every_figure_of_the_own_case_within_the_bound(own_run):
    worst = parity.worst(own_run)
    assert worst.passed and not math.isnan(worst.difference)


# ---------------------------------------------------------------------------
# Liberty cases in ps and fF, and with a slew derate of 0.5
# ---------------------------------------------------------------------------

CASE_CELLS = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1"]


@pytest.mark.parametrize("case", ["ps_ff", "derate_half"])
def test_case_liberty_agrees_with_opensta(case, tmp_path):
    liberty = CASES / f"{case}.lib"
    drivers, items = parity.parity(case, liberty, liberty, CASE_CELLS, tmp_path, names=["case_wire"])
    assert len(drivers) == 4 * 3 * 8
    assert {entry.figure for entry in items} == {figure for figure, _ in parity.FIGURES}
    worst = parity.worst(items)
    assert worst.passed, f"{worst.where()} {worst.figure}: {worst.jiload} against {worst.opensta}"


def test_ps_ff_case_gives_the_figures_of_the_ns_library(tmp_path):
    # the same cells in ps and fF, computed by Jiload alone, in SI units
    ps = reader.read_liberty(CASES / "ps_ff.lib")
    ns = reader.read_liberty(OWN)
    ps_stage = Calculator(ps, reader.wire_load_group(ps, "case_wire")).arc(
        A21OI, "Y", "A1", 0.1e-9, 3)
    ns_stage = Calculator(ns, reader.wire_load_group(ns, "jiload_li1")).arc(
        A21OI, "Y", "A1", 0.1e-9, 3)
    for edge in ("rise", "fall"):
        assert ps_stage[edge].gate_delay == pytest.approx(ns_stage[edge].gate_delay, rel=1e-6)
        assert ps_stage[edge].sinks[0].wire_delay == pytest.approx(ns_stage[edge].sinks[0].wire_delay,
                                                                   rel=1e-6)


# ---------------------------------------------------------------------------
# Tree types and capacitance ranges
# ---------------------------------------------------------------------------

def case_variant(path, old, new):
    text = (CASES / "ps_ff.lib").read_text()
    assert text.count(old) >= 1, old
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("tree", ["worst_case_tree", "best_case_tree"])
def test_tree_type_agrees_with_opensta(tree, tmp_path):
    # OpenSTA keeps the balanced tree unless the operating conditions are set
    liberty = case_variant(tmp_path / f"{tree}.lib", 'tree_type   : "balanced_tree";',
                           f'tree_type   : "{tree}";')
    inv = "sky130_fd_sc_hd__inv_1"
    drivers = [sta_dcalc.Driver(instance=f"d{fanout}", cell=inv, related_pin="A", pin="Y",
                                sense="negative_unate", timing_type="combinational", slew=100.0,
                                fanout=fanout, port="slew_0", net=f"n{fanout}",
                                sinks=tuple(f"d{fanout}_s{sink}" for sink in range(fanout)))
               for fanout in (1, 4, 14)]
    _, items = parity.parity(tree, liberty, liberty, [inv], tmp_path, names=["case_wire"],
                             drivers=drivers)
    worst = parity.worst(items)
    assert worst.passed, f"{worst.where()} {worst.figure}: {worst.jiload} against {worst.opensta}"
    rpi = [entry.opensta for entry in items if entry.figure == "Rpi"]
    assert (min(rpi) == 0.0) == (tree == "best_case_tree")


def test_capacitance_range_takes_its_upper_end(tmp_path):
    # inv_1 A with a range of 2 to 6 fF on both edges
    text = (CASES / "ps_ff.lib").read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    pin = text.index('pin ("A")', start)
    head, tail = text[:pin], text[pin:]
    tail = tail.replace("            rise_capacitance", "            rise_capacitance_range (2, 6);\n"
                        "            rise_capacitance", 1)
    tail = tail.replace("            fall_capacitance", "            fall_capacitance_range (2, 6);\n"
                        "            fall_capacitance", 1)
    liberty = tmp_path / "range.lib"
    liberty.write_text(head + tail)

    library = reader.read_liberty(liberty)
    [pin_a] = [entry for entry in reader.cell_pins(library, "sky130_fd_sc_hd__inv_1") if entry["name"] == "A"]
    assert pin_a["rise_capacitance_range"] == (2.0, 6.0)

    inv = "sky130_fd_sc_hd__inv_1"
    drivers = [sta_dcalc.Driver(instance="d1", cell=inv, related_pin="A", pin="Y",
                                sense="negative_unate", timing_type="combinational", slew=100.0,
                                fanout=1, port="slew_0", net="n1", sinks=("d1_s0",))]
    _, items = parity.parity("range", liberty, liberty, [inv], tmp_path, names=["case_wire"],
                             drivers=drivers)
    c1 = [entry for entry in items if entry.figure == "C1"]
    wire = reader.wire_load_group(library, "case_wire")
    assert all(entry.jiload == pytest.approx(6e-15 + wire["capacitance"] * 1e-15 * 6.74945, rel=1e-6)
               for entry in c1)
    assert parity.worst(items).passed


def test_uncovered_timing_type_is_refused():
    library = reader.read_liberty(KIT)
    with pytest.raises(parity.ParityError, match="timing_type clear is not covered"):
        parity.plan(library, ["sky130_fd_sc_hd__dfrtp_1"], [1])
