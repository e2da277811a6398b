# ---------------------------------------------------------------------------
# test_dcalc_bench.py  Tests of the Jiload and OpenSTA delay calculation bench
# ---------------------------------------------------------------------------

import argparse
from collections import Counter
from pathlib import Path

import pytest

from jiload.liberty import reader
from jiload.sta import dcalc_bench as db
from jiload.sta.dcalc_bench import DcalcBenchError

CASE = Path(__file__).parent / "cases" / "dcalc_bench"
CELLS = CASE / "bench_cells.lib"
PROJECT = CASE / "bench_project.lib"
NETLIST = CASE / "small.v"
NETS_CSV = CASE / "nets.csv"
COUNT_LOG = CASE / "sta_count.txt"

INV = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SLEW = 0.1e-9

MODULE_HEAD = "module small (a, y);\n input a;\n output y;\n wire n1;\n"


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("libraries")
    groups = db.liberty_groups.groups_only(PROJECT, folder / "groups.lib")
    library = reader.read_liberty(CELLS, folder / "cache")
    groups_library = reader.read_liberty(groups, folder / "cache")
    return library, groups_library


@pytest.fixture(scope="module")
def calculator(libraries):
    library, groups_library = libraries
    return db.BenchCalculator(library, reader.wire_load_group(groups_library, "jiload_met1"),
                              reader.library_settings(groups_library))


@pytest.fixture(scope="module")
def small(calculator):
    return db.link(db.read_netlist(NETLIST, "small"), calculator.cell_pins)


def netlist_with(body):
    return MODULE_HEAD + body + "endmodule\n"


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def test_netlist_ports_instances_and_open_pins():
    netlist = db.read_netlist(NETLIST, "small")
    assert netlist.ports == {"a": "input", "clk": "input", "rst_n": "input", "y": "output",
                             "z": "output", "b[1]": "input", "b[0]": "input"}
    instances = {instance.name: instance for instance in netlist.instances}
    assert len(instances) == 8
    flop = instances["q_reg[0]$_DFF_PN0_"]
    assert dict(flop.pins) == {"CLK": "clk", "D": "n3", "RESET_B": "rst_n", "Q": "q[0]"}
    assert dict(instances["u6"].pins) == {"A": "n2", "Y": None}
    assert instances["TAP_0"].pins == ()
    assert dict(instances["u2"].pins)["B"] == "b[0]"


def test_constant_connection_is_marked():
    netlist = db.parse_netlist(netlist_with(f" {INV} u1 (.A(1'b0), .Y(y));\n"), "small")
    assert dict(netlist.instances[0].pins)["A"] is db.CONSTANT_NET


@pytest.mark.parametrize("body, message", [
    (f" {INV} u1 (a, y);\n", "not named"),
    (f" {INV} u1 (.A(a), .A(n1), .Y(y));\n", "pin A twice"),
    (f" {INV} u1 (.A(a + n1), .Y(y));\n", "cannot read the connection"),
    (f" {INV} u1 (.A(a), .Y(y)) extra;\n", "text after the connections"),
    (f" {INV} u1 (.A(a), .Y(y));\n {INV} u1 (.A(n1), .Y(y));\n", "defined twice"),
    (" assign y = a;\n", "assign statements are not read"),
    (" always @(a) y = a;\n", "cannot read"),
])
def test_garbled_netlist_fails(body, message):
    with pytest.raises(DcalcBenchError, match=message):
        db.parse_netlist(netlist_with(body), "small")


def test_netlist_of_another_module_or_cut_short_fails():
    text = netlist_with(f" {INV} u1 (.A(a), .Y(y));\n")
    with pytest.raises(DcalcBenchError, match="is not the design mac8"):
        db.parse_netlist(text, "mac8")
    with pytest.raises(DcalcBenchError, match="ends inside module small"):
        db.parse_netlist(text.replace("endmodule\n", ""), "small")
    with pytest.raises(DcalcBenchError, match="cannot read the range"):
        db.parse_netlist(text.replace(" input a;", " input [7:x] a;"), "small")
    with pytest.raises(DcalcBenchError, match="second module"):
        db.parse_netlist(text + text, "small")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DcalcBenchError, match="netlist .*nothing.v of small is missing"):
        db.read_netlist(tmp_path / "nothing.v", "small")


# ---------------------------------------------------------------------------
# Nets and stages
# ---------------------------------------------------------------------------

def test_port_driver_and_fanout_three(small):
    nets = {net.name: net for net in small.nets}
    assert sorted(nets) == ["n1", "n2", "n3", "q[0]", "y", "z"]
    assert [(sink.instance, sink.pin) for sink in nets["n1"].sinks] == \
        [("u2", "A"), ("u3", "A"), ("u4", "A")]
    assert small.fanouts["n1"] == 3

    # the input ports drive their nets, which are counted and listed
    assert sorted(small.skipped[db.PORT_DRIVEN]) == ["a", "b[0]", "b[1]", "clk", "rst_n"]
    assert small.fanouts["a"] == 1
    assert small.skipped[db.OPEN_OUTPUT] == ["u6/Y"]
    assert small.skipped[db.NO_LIBERTY] == [f"TAP_0 ({TAP})"]
    assert small.missing == {TAP}

    # an output port is a sink of no capacitance
    assert [(sink.instance, sink.pin) for sink in nets["z"].sinks] == [(None, "z")]


def test_stage_count_by_hand(calculator, small):
    # u1 inv 1 group x 2 edges, u2 and u3 nand2 2 x 2, u4 xor2 non-unate 2 x 2 (8 arcs),
    # q_reg CLK to Q 2 and RESET_B to Q clear 1 (fall only), u5 inv 2
    tally = calculator.compute([small], SLEW)
    assert (tally.nets, tally.driver_pins) == (6, 6)
    assert tally.timing_groups == 1 + 2 + 2 + 2 + 2 + 1
    assert tally.stages == 2 + 4 + 4 + 4 + 3 + 2 == 19
    assert tally.arcs == 2 + 4 + 4 + 8 + 3 + 2 == 23
    assert tally.keys[("small", "u4", "X", "A", "rise", "fall")] == 1
    assert tally.keys[("small", "q_reg[0]$_DFF_PN0_", "Q", "RESET_B", "fall", "fall")] == 1
    assert ("small", "q_reg[0]$_DFF_PN0_", "Q", "RESET_B", "rise", "rise") not in tally.keys
    assert not tally.skipped


def test_input_edges_of_each_timing_type():
    assert db.from_edges("combinational", "positive_unate", "rise") == ("rise",)
    assert db.from_edges("combinational", "negative_unate", "rise") == ("fall",)
    assert db.from_edges("combinational", "non_unate", "fall") == ("rise", "fall")
    assert db.from_edges("rising_edge", "non_unate", "fall") == ("rise",)
    assert db.from_edges("falling_edge", "non_unate", "rise") == ("fall",)
    assert db.from_edges("clear", "positive_unate", "fall") == ("fall",)
    with pytest.raises(DcalcBenchError, match="timing_sense None"):
        db.from_edges("combinational", None, "rise")


def test_unknown_pin_of_a_cell_fails(calculator):
    netlist = db.parse_netlist(netlist_with(f" {INV} u1 (.A(a), .Z(y));\n"), "small")
    with pytest.raises(DcalcBenchError, match=f"cell {INV} has no pin Z"):
        db.link(netlist, calculator.cell_pins)


def test_middle_slew_of_the_shared_axis(libraries):
    library, _ = libraries
    value, shared, tables = db.middle_slew(library, {INV, "sky130_fd_sc_hd__dfrtp_1", TAP})
    assert value == 0.1 and shared == tables == 5


def test_most_common_axis_in_both_orders():
    short, long = (0.01, 0.1, 1.0), (0.01, 0.05, 0.1, 0.5, 1.0)
    assert db.most_common_axis(Counter({short: 3, long: 2})) == (short, 3)
    assert db.most_common_axis(Counter({long: 2, short: 3})) == (short, 3)
    with pytest.raises(DcalcBenchError, match="shared by 2 delay tables each"):
        db.most_common_axis(Counter({short: 2, long: 2}))
    with pytest.raises(DcalcBenchError, match="no delay table"):
        db.most_common_axis(Counter())


def test_fastest_run_in_both_orders():
    quick = db.JiloadRun(1.0, 0.1, 1.0, None, [])
    slow = db.JiloadRun(0.5, 0.1, 2.0, None, [])
    assert db.fastest([quick, slow]) is quick
    assert db.fastest([slow, quick]) is quick


# ---------------------------------------------------------------------------
# nets.csv
# ---------------------------------------------------------------------------

def test_fanouts_match_nets_csv(small):
    assert db.check_fanouts(NETS_CSV, [small]) == Counter({"small": 11})


def test_fanout_mismatch_and_garbled_nets_csv_fail(small, tmp_path):
    text = NETS_CSV.read_text()
    wrong = tmp_path / "wrong.csv"
    wrong.write_text(text.replace("small,n1,3,", "small,n1,4,"))
    with pytest.raises(DcalcBenchError, match="net n1 has fanout 4, the netlist gives 3"):
        db.check_fanouts(wrong, [small])
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(text.replace("small,n1,3,", "small,n1,three,"))
    with pytest.raises(DcalcBenchError, match="cannot read"):
        db.check_fanouts(garbled, [small])
    other = tmp_path / "other.csv"
    other.write_text(text.replace("small,", "mac8,"))
    with pytest.raises(DcalcBenchError, match="lists no net of small"):
        db.check_fanouts(other, [small])
    with pytest.raises(DcalcBenchError, match="is missing"):
        db.check_fanouts(tmp_path / "none.csv", [small])


# ---------------------------------------------------------------------------
# OpenSTA count log
# ---------------------------------------------------------------------------

def count_log():
    return COUNT_LOG.read_text()


def test_recorded_count_log(calculator, small):
    count = db.parse_count_log(count_log(), ["small"], {TAP})
    assert sum(count.keys.values()) == 25 and count.computations == 50
    assert count.port_seeds == 5 and count.check_arcs == 0

    comparison = db.compare_arcs(calculator.compute([small], SLEW), count, [small])
    assert comparison.both == 23 and not comparison.jiload_only
    assert {kind: len(keys) for kind, keys in comparison.sta_only.items()} == {db.OPEN_OUTPUT: 2}
    assert (comparison.sta_pins, comparison.sta_nets) == (7, 6)
    db.check_comparison(comparison)


def test_arc_missing_on_either_side_fails(calculator, small):
    tally = calculator.compute([small], SLEW)
    count = db.parse_count_log(count_log(), ["small"], {TAP})
    dropped = next(key for key in count.keys if key[1] == "u1")
    count.keys.pop(dropped)
    with pytest.raises(DcalcBenchError, match="OpenSTA computed no arc"):
        db.check_comparison(db.compare_arcs(tally, count, [small]))

    count = db.parse_count_log(count_log(), ["small"], {TAP})
    tally.keys.pop(("small", "u1", "Y", "A", "fall", "rise"))
    with pytest.raises(DcalcBenchError, match="on a pin that Jiload computed"):
        db.check_comparison(db.compare_arcs(tally, count, [small]))


@pytest.mark.parametrize("change, message", [
    (("==== dcalcbench done\n", ""), "ends before the end"),
    (("delay_calc: found", "delay_calc: lost"), "cannot read"),
    (("(combinational) scene:default/max", "(combinational) scene:default/most"), "cannot read"),
    (("A ^ -> Y v (combinational)", "A ^ -> Y q (combinational)"), "cannot read the edges"),
    (("==== dcalcbench design small", "==== dcalcbench design other"), "out of order"),
    (("Warning 198", "Warning 199: something else\nWarning 198"), "OpenSTA printed"),
])
def test_garbled_count_log_fails(change, message):
    with pytest.raises(DcalcBenchError, match=message):
        db.parse_count_log(count_log().replace(*change, 1), ["small"], {TAP})


def test_black_box_of_a_known_cell_fails():
    with pytest.raises(DcalcBenchError, match="OpenSTA printed"):
        db.parse_count_log(count_log(), ["small"], set())


def test_timed_log_markers():
    text = ("==== dcalcbench threads 1\n==== dcalcbench design crc32_byte\n"
            "==== dcalcbench design mac8\n==== dcalcbench done\n")
    assert db.check_sta_log(text, ["crc32_byte", "mac8"], set(), "run") == 1
    with pytest.raises(DcalcBenchError, match="markers"):
        db.check_sta_log(text.replace("==== dcalcbench done\n", ""), ["crc32_byte", "mac8"],
                         set(), "run")
    with pytest.raises(DcalcBenchError, match="markers"):
        db.check_sta_log(text.replace("==== dcalcbench threads 1\n", ""),
                         ["crc32_byte", "mac8"], set(), "run")
    with pytest.raises(DcalcBenchError, match="OpenSTA printed"):
        db.check_sta_log("Error: cannot read\n" + text, ["crc32_byte", "mac8"], set(), "run")


def test_script_rejects_unsafe_values():
    netlists = {"small": NETLIST}
    with pytest.raises(DcalcBenchError, match="space"):
        db.sta_script("a lib.lib", PROJECT, netlists, "jiload_met1", "bench", 0.1, False)
    with pytest.raises(DcalcBenchError, match="not a plain name"):
        db.sta_script(CELLS, PROJECT, {"small$1": NETLIST}, "jiload_met1", "bench", 0.1, False)
    with pytest.raises(DcalcBenchError, match="not a positive number"):
        db.sta_script(CELLS, PROJECT, netlists, "jiload_met1", "bench", 0.0, False)


# ---------------------------------------------------------------------------
# Whole bench on the small case, OpenSTA included
# ---------------------------------------------------------------------------

def test_bench_on_the_small_case(tmp_path):
    facts, table, notes = db.bench(CELLS, PROJECT, {"small": NETLIST}, tmp_path, repeats=1,
                                   nets_csv=NETS_CSV)
    assert (facts["jiload"]["nets"], facts["jiload"]["arcs"], facts["jiload"]["stages"]) == \
        (6, 23, 19)
    assert (facts["sta"]["arcs"], facts["sta"]["computations"]) == (25, 50)
    assert facts["slew_ns"] == pytest.approx(0.1)
    assert facts["sta_threads"] == "1"
    assert facts["ratio"] > 0 and facts["sta"]["seconds"] > 0
    assert "ratio Jiload / OpenSTA" in table
    report = (tmp_path / "dcalc_bench.md").read_text()
    assert "| net driven by an input port | 5 |" in report
    assert "nets.csv matches the netlist (small 11)" in report
    assert (tmp_path / "dcalc_bench.json").is_file()


def test_repeats_below_one_fail(tmp_path):
    with pytest.raises(DcalcBenchError, match="repeats 0 is not a positive count"):
        db.bench(CELLS, PROJECT, {"small": NETLIST}, tmp_path, repeats=0)


def test_missing_netlist_in_the_bench_fails(tmp_path):
    with pytest.raises(DcalcBenchError, match="netlist .* of small is missing"):
        db.bench(CELLS, PROJECT, {"small": tmp_path / "small.v"}, tmp_path, repeats=1)


def test_missing_design_folder_or_database_fails(tmp_path, capsys):
    with pytest.raises(DcalcBenchError, match="design folder .* is missing"):
        db.placed_database(tmp_path / "mac8")
    (tmp_path / "mac8").mkdir()
    with pytest.raises(DcalcBenchError, match="placed database .*3_place.odb is missing"):
        db.placed_database(tmp_path / "mac8")

    parser = argparse.ArgumentParser()
    db.add_arguments(parser)
    args = parser.parse_args(["--designs", str(tmp_path / "crc32_byte"),
                              "--out", str(tmp_path / "out")])
    assert db.run(args) == 1
    assert "design folder" in capsys.readouterr().err


def test_examples_limit():
    assert db.examples(["a", "b", "c", "d", "e"]) == "a, b, c, d, e"
    assert db.examples(["a", "b", "c", "d", "e", "f"]) == "a, b, c, d, e and 1 more"


def test_profile_parts_sum_to_the_total(calculator, small):
    total, parts, functions = db.profile(lambda: calculator.compute([small], SLEW))
    assert sum(parts.values()) == pytest.approx(total)
    assert parts["table lookup"] > 0 and parts["effective capacitance and waveforms"] > 0
    assert 0 < len(functions) <= db.PROFILE_ROWS
