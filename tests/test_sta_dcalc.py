# ---------------------------------------------------------------------------
# test_sta_dcalc.py  OpenSTA gate and wire figures for the parity run
# ---------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from jiload.sta import dcalc
from jiload.sta.dcalc import Driver, StaDcalcError

CASES = Path(__file__).parent / "cases" / "sta_dcalc"
KIT_LOG = CASES / "kit_li1.txt"
PS_LOG = CASES / "ps_ff_li1.txt"
PS_LIBERTY = CASES / "jiload_ps_ff.lib"

NS_UNITS = {"time": 1e-9, "capacitance": 1e-12, "resistance": 1e3}
PS_UNITS = {"time": 1e-12, "capacitance": 1e-15, "resistance": 1.0}


def driver(instance, cell, related, pin, sense, timing_type, slew, port, fanout):
    return Driver(instance, f"sky130_fd_sc_hd__{cell}", related, pin, sense, timing_type, slew,
                  fanout, port, f"{instance}_out",
                  tuple(f"{instance}_load{number}" for number in range(1, fanout + 1)))


# kit cells under jiload_li1, slews in ns
KIT_PLAN = (
    driver("a21oi",   "a21oi_1", "A1",   "Y",   "negative_unate", "combinational",
           0.01, "in_10ps", 1),
    driver("fa",      "fa_1",    "A",    "SUM", "negative_unate", "combinational",
           0.01, "in_10ps", 2),
    driver("enable",  "ebufn_2", "TE_B", "Z",   "negative_unate", "three_state_enable",
           0.01, "in_10ps", 1),
    driver("disable", "ebufn_2", "TE_B", "Z",   "positive_unate", "three_state_disable",
           0.01, "in_10ps", 1),
    driver("flop",    "dfxtp_1", "CLK",  "Q",   "non_unate",      "rising_edge",
           0.02, "in_20ps", 1),
)

# jiload_ps_ff cells under its own jiload_li1, slews in ps
PS_PLAN = (
    driver("a21oi", "a21oi_1", "A1", "Y", "negative_unate", "combinational", 10.0, "in_10ps", 2),
    driver("buf",   "buf_8",   "A",  "X", "positive_unate", "combinational", 20.0, "in_20ps", 1),
    driver("inv",   "inv_1",   "A",  "Y", "negative_unate", "combinational", 10.0, "in_10ps", 3),
)


def kit_log():
    return KIT_LOG.read_text()


def ps_log():
    return PS_LOG.read_text()


def flat(mapping, prefix=()):
    """Nested figures as one mapping from key paths to values."""
    values = {}
    for key, value in mapping.items():
        if isinstance(value, dict):
            values.update(flat(value, prefix + (key,)))
        else:
            values[prefix + (key,)] = value
    return values


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_netlist_lines():
    plan = (
        Driver("drive_a", "sky130_fd_sc_hd__nand2_1", "B", "Y", "negative_unate",
               "combinational", 0.01, 2, "in_10ps", "net_a", ("load_a1", "load_a2")),
        Driver("drive_b", "sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate",
               "combinational", 0.05, 1, "in_50ps", "net_b", ("load_b1",)),
    )
    pins = {"sky130_fd_sc_hd__nand2_1": ("A", "B", "Y"), "sky130_fd_sc_hd__inv_1": ("A", "Y")}
    assert dcalc.netlist(plan, "parity", pins).splitlines() == [
        "module parity (in_10ps, in_50ps);",
        "  input in_10ps;",
        "  input in_50ps;",
        "  wire net_a;",
        "  wire net_b;",
        "",
        "  sky130_fd_sc_hd__nand2_1 drive_a (.A(), .B(in_10ps), .Y(net_a));",
        "  sky130_fd_sc_hd__nand2_1 load_a1 (.A(), .B(net_a), .Y());",
        "  sky130_fd_sc_hd__nand2_1 load_a2 (.A(), .B(net_a), .Y());",
        "",
        "  sky130_fd_sc_hd__inv_1 drive_b (.A(in_50ps), .Y(net_b));",
        "  sky130_fd_sc_hd__inv_1 load_b1 (.A(net_b), .Y());",
        "endmodule",
    ]


def test_netlist_refuses_a_port_with_two_slews():
    plan = (KIT_PLAN[0], replace(KIT_PLAN[4], port="in_10ps"))
    with pytest.raises(StaDcalcError, match="port in_10ps carries 0.01 and 0.02"):
        dcalc.netlist(plan)


# an inverting driver with its own rising and falling slew beside a shared port
EDGE_PLAN = (
    replace(KIT_PLAN[0], port="in_edges", fall_slew=0.02),
    KIT_PLAN[1],
)


def test_port_with_two_edge_slews(tmp_path):
    assert dcalc.input_ports(EDGE_PLAN) == {"in_edges": (0.01, 0.02), "in_10ps": (0.01, 0.01)}
    assert dcalc.netlist(EDGE_PLAN).splitlines()[:3] == [
        "module dcalc (in_edges, in_10ps);", "  input in_edges;", "  input in_10ps;"]

    text = dcalc.script([tmp_path / "cells.lib"], tmp_path / "dcalc.v", "dcalc", "jiload_li1",
                        "jiload__tt_025C_1v80", EDGE_PLAN, dcalc.input_ports(EDGE_PLAN),
                        "tt_025C_1v80")
    assert "foreach {port rise fall} {in_edges 0.01 0.02 in_10ps 0.01 0.01} {" in text
    assert "set_input_transition -fall $fall [get_ports $port]" in text


@pytest.mark.parametrize("rise, fall, message", [
    (0.02, 0.01, "port in_edges carries 0.01 rise/0.02 fall and 0.02 rise/0.01 fall"),
    (0.01, None, "port in_edges carries 0.01 rise/0.02 fall and 0.01"),
])
def test_port_with_two_edge_pairs_fails(rise, fall, message):
    plan = EDGE_PLAN + (replace(KIT_PLAN[2], port="in_edges", slew=rise, fall_slew=fall),)
    with pytest.raises(StaDcalcError, match=message):
        dcalc.netlist(plan)


@pytest.mark.parametrize("fall", [0.0, -0.02, float("nan"), float("inf"), "0.02"])
def test_bad_falling_slew_fails(fall):
    with pytest.raises(StaDcalcError, match=f"driver a21oi: falling input slew {fall!r} "
                                            "is not a positive number"):
        dcalc.check_plan((replace(KIT_PLAN[0], fall_slew=fall),))


# ---------------------------------------------------------------------------
# Recorded logs
# ---------------------------------------------------------------------------

def test_kit_log_reads_in_si_units():
    parsed = dcalc.parse(kit_log(), KIT_PLAN, NS_UNITS)
    assert list(parsed) == [driver.instance for driver in KIT_PLAN]

    # Delay and Slew print in ns, the driver waveform slew in fs
    fall = parsed["a21oi"]["arcs"][0]
    assert (fall["from"], fall["to"], fall["output"]) == ("^", "v", "fall")
    assert fall["delay"] == pytest.approx(0.0430407561e-9, rel=1e-12)
    assert fall["slew"] == pytest.approx(0.0409526750e-9, rel=1e-12)
    assert fall["driver_slew"] == pytest.approx(40393.86328125e-15, rel=1e-12)
    assert fall["rpi"] == pytest.approx(508.1937313, rel=1e-12)
    assert fall["c1"] == pytest.approx(2.8708475e-15, rel=1e-12) and fall["c2"] == 0.0
    assert fall["ceff"] == fall["c1"]

    figures = parsed["a21oi"]
    assert figures["gate"] == pytest.approx({"rise": 106572.148438e-15, "fall": 42917.261719e-15})
    assert figures["driver_pin_slew"]["fall"] == pytest.approx(fall["driver_slew"], rel=1e-12)
    assert figures["input_slew"] == pytest.approx({"rise": 1e-11, "fall": 1e-11})
    assert flat(figures["sinks"]) == pytest.approx({
        ("a21oi_load1", "wire", "rise"): 1532.169189e-15,
        ("a21oi_load1", "wire", "fall"): 1456.401733e-15,
        ("a21oi_load1", "slew", "rise"): 91328.0625e-15,
        ("a21oi_load1", "slew", "fall"): 40409.636719e-15})


def test_ps_ff_log_reads_in_si_units():
    parsed = dcalc.parse(ps_log(), PS_PLAN, PS_UNITS)
    fall = parsed["a21oi"]["arcs"][0]
    assert fall["delay"] == pytest.approx(65.2992401123e-12, rel=1e-12)
    assert fall["slew"] == pytest.approx(68.7200851440e-12, rel=1e-12)
    assert fall["driver_slew"] == pytest.approx(67115.5e-15, rel=1e-12)
    assert fall["rpi"] == pytest.approx(253.0210113525, rel=1e-12)
    assert fall["c1"] == pytest.approx(6.4231691360e-15, rel=1e-12)
    assert parsed["buf"]["gate"]["rise"] == pytest.approx(67671.484375e-15, rel=1e-12)
    assert list(parsed["inv"]["sinks"]) == ["inv_load1", "inv_load2", "inv_load3"]


def test_other_groups_between_the_pins_are_skipped():
    parsed = dcalc.parse(kit_log(), KIT_PLAN, NS_UNITS)
    edges = {name: [(arc["from"], arc["to"], arc["output"]) for arc in parsed[name]["arcs"]]
             for name in ("fa", "enable", "disable", "flop")}
    assert edges == {
        "fa":      [("^", "v", "fall"), ("v", "^", "rise")],
        "enable":  [("v", "Z1", "rise"), ("v", "Z0", "fall")],
        "disable": [("^", "0Z", "rise"), ("^", "1Z", "fall")],
        "flop":    [("^", "^", "rise"), ("^", "v", "fall")],
    }
    assert parsed["fa"]["arcs"][1]["delay"] == pytest.approx(0.6079848409e-9, rel=1e-12)

    # the disable group's transition table is a scalar zero
    assert [arc["slew"] for arc in parsed["disable"]["arcs"]] == [0.0, 0.0]
    assert parsed["enable"]["arcs"][0]["delay"] == pytest.approx(0.0962863266e-9, rel=1e-12)


PI_A21OI = "Pi model C2=0.0000000000 Rpi=0.5081937313 C1=0.0028708475, Ceff=0.0028708475\n"


@pytest.mark.parametrize("old, new, message", [
    ("Driver waveform slew = 40393.8632812500\n", "",
     "jiload_li1 driver a21oi: report_dcalc arc \\^ -> v gives no driver_slew"),
    ("Delay = 0.0430407561\n", "Delay = 0.04304x7561\n",
     "jiload_li1 driver a21oi: report_dcalc: cannot read 'Delay = 0.04304x7561'"),
    (PI_A21OI, PI_A21OI.replace("0.5081937313", "0.51"), "Rpi with fewer than 6 decimals"),
    (PI_A21OI, PI_A21OI.replace("0.5081937313", "0.508x94"), "cannot read 'Pi model"),
    ("Delay = 0.0430407561\n", "Delay = 0.0430407561\nDelay = 0.0430407561\n", "gives delay twice"),
    ("sink a21oi_load1 wire 1532.169189 1456.401733\n", "",
     "jiload_li1 driver a21oi: graph figures give no wire for sink a21oi_load1"),
    ("gate 106572.148438 42917.261719\n", "gate 106572.148438\n",
     "jiload_li1 driver a21oi: graph figures: cannot read 'gate 106572.148438'"),
    ("Arc sense: non_unate\n", "Arc sense: positive_unate\n",
     "driver flop: report_dcalc prints 0 non_unate Reg Clk to Q groups"),
    ("Arc sense: positive_unate\nArc type: combinational\n",
     "Arc sense: negative_unate\nArc type: combinational\n",
     "driver fa: report_dcalc prints 2 negative_unate combinational groups"),
    ("Cell: sky130_fd_sc_hd__dfxtp_1\n", "Cell: sky130_fd_sc_hd__dfxtp_2\n",
     "driver flop: report_dcalc names cell sky130_fd_sc_hd__dfxtp_2"),
    ("Library: sky130_fd_sc_hd__tt_025C_1v80\nCell: sky130_fd_sc_hd__dfxtp_1\n",
     "Library: jiload__tt_025C_1v80\nCell: sky130_fd_sc_hd__dfxtp_1\n",
     "driver flop: report_dcalc cell comes from jiload__tt_025C_1v80"),
    ("==== dcalc report flop\n", "==== dcalc report flip\n",
     "jiload_li1 driver flop: OpenSTA log has no report section"),
    ("==== dcalc report fa\n", "==== dcalc graph a21oi\n", "section graph a21oi twice"),
    ("==== dcalc done\n", "", "OpenSTA log ends before the end of the script"),
    ("==== dcalc setup\n", "Warning: cell has no timing\n==== dcalc setup\n",
     "OpenSTA printed 'Warning: cell has no timing' before the reports"),
    (" time 1ns\n", " time 1ps\n", "jiload_li1: the library's time unit is 1ps"),
])
def test_garbled_log_fails(old, new, message):
    text = kit_log()
    assert old in text
    with pytest.raises(StaDcalcError, match=message):
        dcalc.parse(text.replace(old, new, 1), KIT_PLAN, NS_UNITS)


# ---------------------------------------------------------------------------
# Input slews
# ---------------------------------------------------------------------------

def test_input_slews_equal_to_the_given_ones_pass():
    dcalc.check_input_slews(dcalc.parse(kit_log(), KIT_PLAN, NS_UNITS), KIT_PLAN)


def test_input_slew_slowed_by_the_port_net_fails():
    # a21oi_1 A1 with the port net left under jiload_li1
    text = kit_log().replace("input_slew 10000.000000 10000.000000\n",
                             "input_slew 12247.164062 12264.345703\n", 1)
    parsed = dcalc.parse(text, KIT_PLAN, NS_UNITS)
    with pytest.raises(StaDcalcError, match="driver a21oi: OpenSTA holds a rise slew of "
                                            "1.22472e-11 s at A1, but 1e-11 s was given"):
        dcalc.check_input_slews(parsed, KIT_PLAN)


def edge_log():
    """Kit log with a 10 ps rising and a 12 ps falling slew at a21oi_1 A1."""
    text = kit_log().replace("input_slew 10000.000000 10000.000000\n",
                             "input_slew 10000.000000 12000.000000\n", 1)
    lines = text.split("\n")
    start, end = lines.index("A1 v -> Y ^"), lines.index("==== dcalc graph a21oi")
    for number in range(start, end):
        lines[number] = lines[number].replace("input_net_transition = 0.0100000007",
                                              "input_net_transition = 0.0120000001")
    return "\n".join(lines)


def test_unequal_edge_slews_each_match_their_own():
    plan = (replace(KIT_PLAN[0], fall_slew=0.012),) + KIT_PLAN[1:]
    parsed = dcalc.parse(edge_log(), plan, NS_UNITS)
    dcalc.check_input_slews(parsed, plan)
    dcalc.check_index_slews(parsed, plan)


def test_swapped_edge_slews_fail():
    plan = (replace(KIT_PLAN[0], slew=0.012, fall_slew=0.01),) + KIT_PLAN[1:]
    parsed = dcalc.parse(edge_log(), plan, NS_UNITS)
    with pytest.raises(StaDcalcError, match="driver a21oi: OpenSTA holds a rise slew of "
                                            "1e-11 s at A1, but 1.2e-11 s was given"):
        dcalc.check_input_slews(parsed, plan)
    with pytest.raises(StaDcalcError, match="driver a21oi: report_dcalc looks up "
                                            "A1 \\^ -> Y v at an input slew of 1.00000007e-11 s, "
                                            "but 1.2e-11 s was given for the rise edge"):
        dcalc.check_index_slews(parsed, plan)


# ---------------------------------------------------------------------------
# Slews of the table lookups (DR-18)
# ---------------------------------------------------------------------------

FLOP_INDEX = "------- input_net_transition = 0.0200000014\n"
A21OI_INDEX = "------- input_net_transition = 0.0100000007\n"


def test_index_slews_read_in_seconds():
    kit = dcalc.parse(kit_log(), KIT_PLAN, NS_UNITS)
    assert [arc["index_slew"] for arc in kit["flop"]["arcs"]] == \
        pytest.approx([0.0200000014e-9] * 2, rel=1e-12)
    assert kit["a21oi"]["arcs"][1]["index_slew"] == pytest.approx(0.0100000007e-9, rel=1e-12)
    ps = dcalc.parse(ps_log(), PS_PLAN, PS_UNITS)
    assert ps["buf"]["arcs"][0]["index_slew"] == pytest.approx(20e-12, rel=1e-12)

    dcalc.check_index_slews(kit, KIT_PLAN)
    dcalc.check_index_slews(ps, PS_PLAN)


@pytest.mark.parametrize("printed, passes", [("0.0200000190", True), ("0.0200000210", False)])
def test_index_slew_at_the_tolerance(printed, passes):
    # 0.02 ns within and just past one part in a million
    parsed = dcalc.parse(kit_log().replace(FLOP_INDEX, FLOP_INDEX.replace("0.0200000014", printed)),
                         KIT_PLAN, NS_UNITS)
    if passes:
        dcalc.check_index_slews(parsed, KIT_PLAN)
        return
    with pytest.raises(StaDcalcError, match="driver flop: report_dcalc looks up CLK \\^ -> Q \\^ "
                                            "at an input slew of 2.0000021e-11 s, "
                                            "but 2e-11 s was given for the rise edge"):
        dcalc.check_index_slews(parsed, KIT_PLAN)


def test_clock_slew_other_than_the_given_one_fails():
    # the second index of the kit's CLK axis in place of the given 20 ps
    text = kit_log().replace(FLOP_INDEX, FLOP_INDEX.replace("0.0200000014", "0.0230506007"))
    parsed = dcalc.parse(text, KIT_PLAN, NS_UNITS)
    dcalc.check_input_slews(parsed, KIT_PLAN)
    with pytest.raises(StaDcalcError, match="driver flop: report_dcalc looks up CLK \\^ -> Q \\^ "
                                            "at an input slew of 2.30506007e-11 s, "
                                            "but 2e-11 s was given for the rise edge"):
        dcalc.check_index_slews(parsed, KIT_PLAN)


# changed table of a21oi A1 ^ -> Y v    slews in the order read
@pytest.mark.parametrize("table, first, second", [
    ("delay", "1.0000021e-11",  "1.00000007e-11"),
    ("slew",  "1.00000007e-11", "1.0000021e-11"),
])
def test_two_index_slews_in_one_arc_fail(table, first, second):
    position = kit_log().index(A21OI_INDEX)
    if table == "slew":
        position = kit_log().index(A21OI_INDEX, position + 1)
    text = kit_log()[:position] + A21OI_INDEX.replace("0.0100000007", "0.0100000210") + \
        kit_log()[position + len(A21OI_INDEX):]
    with pytest.raises(StaDcalcError, match=f"driver a21oi: report_dcalc arc \\^ -> v looks up "
                                            f"tables at input slews of {first} s and {second} s"):
        dcalc.parse(text, KIT_PLAN, NS_UNITS)


@pytest.mark.parametrize("old, new, message", [
    (A21OI_INDEX, "", "arc \\^ -> v: table index '\\|       total_output_net_capacitance = "
                      "0.0028708475' comes without the lines before it"),
    (A21OI_INDEX, A21OI_INDEX.replace("0.0100000007", "0.01000x0007"),
     "cannot read '------- input_net_transition = 0.01000x0007'"),
    ("|       total_output_net_capacitance = 0.0028708475\n", "",
     "arc \\^ -> v: a table gives 1 of its 2 indices"),
    ("Table value = 0.0430407561\n", "",
     "arc \\^ -> v: 'PVT scale factor = 1.0000000000' inside a table"),
])
def test_garbled_table_index_fails(old, new, message):
    assert old in kit_log()
    with pytest.raises(StaDcalcError, match=f"jiload_li1 driver a21oi: .*{message}"):
        dcalc.parse(kit_log().replace(old, new, 1), KIT_PLAN, NS_UNITS)


def test_arc_with_no_slew_index_reads_and_fails_the_check():
    # both tables of a21oi A1 ^ -> Y v indexed by the load alone
    slew_table = kit_log().index(A21OI_INDEX, kit_log().index(A21OI_INDEX) + 1)
    end = kit_log().index("Table value = 0.0409526750\n") + len("Table value = 0.0409526750\n")
    text = kit_log()[:slew_table] + "Table value constant = 0.0409526750\n" + kit_log()[end:]
    parsed = dcalc.parse(text.replace(TWO_AXES, ONE_AXIS, 1), KIT_PLAN, NS_UNITS)
    assert parsed["a21oi"]["arcs"][0]["index_slew"] is None
    with pytest.raises(StaDcalcError, match="driver a21oi: report_dcalc prints no "
                                            "input_net_transition for A1 \\^ -> Y v"):
        dcalc.check_index_slews(parsed, KIT_PLAN)


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

def ps_run(tmp_path, plan, liberty=PS_LIBERTY, groups=("jiload_li1",)):
    return dcalc.run([liberty], {group: "jiload_ps_ff" for group in groups}, plan, tmp_path,
                     PS_UNITS)


def test_run_keeps_each_group_apart(tmp_path, monkeypatch):
    monkeypatch.setenv("JILOAD_JOBS", "2")
    result = ps_run(tmp_path, PS_PLAN, groups=("jiload_li1", "jiload_met2"))
    assert result["jiload_li1"] == dcalc.parse(ps_log(), PS_PLAN, PS_UNITS)
    li1, met2 = result["jiload_li1"]["buf"], result["jiload_met2"]["buf"]
    assert met2["arcs"][0]["c1"] < li1["arcs"][0]["c1"]
    assert met2["arcs"][0]["rpi"] < li1["arcs"][0]["rpi"] / 50
    assert (tmp_path / "jiload_met2" / "sta.log").is_file()


def test_ns_and_ps_libraries_give_the_same_figures(tmp_path):
    plan = tuple(replace(driver, slew=driver.slew / 1000) for driver in PS_PLAN)
    ns = dcalc.run([Path(__file__).parents[1] / "lib" / "jiload__tt_025C_1v80.lib"],
                   {"jiload_li1": "jiload__tt_025C_1v80"}, plan, tmp_path, NS_UNITS)["jiload_li1"]
    ps = dcalc.parse(ps_log(), PS_PLAN, PS_UNITS)

    # six decimals of ns, pF and kohm
    steps = {"c2": 1e-18, "c1": 1e-18, "ceff": 1e-18, "rpi": 1e-3, "delay": 1e-15,
             "slew": 1e-15, "driver_slew": 1e-20}
    for name in ps:
        for ns_arc, ps_arc in zip(ns[name]["arcs"], ps[name]["arcs"], strict=True):
            for key, step in steps.items():
                assert ns_arc[key] == pytest.approx(ps_arc[key], rel=1e-5, abs=step), (name, key)
        assert ns[name]["gate"] == pytest.approx(ps[name]["gate"], rel=1e-5)
        assert flat(ns[name]["sinks"]) == pytest.approx(flat(ps[name]["sinks"]), rel=1e-5)


def test_two_matching_timing_groups_fail(tmp_path):
    text = PS_LIBERTY.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    opening = text.index("            timing () {\n", start)
    closing = text.index("\n            }\n", opening) + len("\n            }\n")
    liberty = tmp_path / "twice.lib"
    liberty.write_text(text[:closing] + text[opening:closing] + text[closing:])

    with pytest.raises(StaDcalcError, match="driver inv: 2 timing edges are negative_unate "
                                            "combinational from A to Y, expected one"):
        ps_run(tmp_path / "run", PS_PLAN[2:], liberty)


def test_no_matching_timing_group_fails(tmp_path):
    plan = (replace(PS_PLAN[2], sense="positive_unate"),)
    with pytest.raises(StaDcalcError, match="driver inv: 0 timing edges are positive_unate"):
        ps_run(tmp_path, plan)


def test_flop_clock_looked_up_at_its_rising_slew(tmp_path):
    flop = replace(KIT_PLAN[4], slew=0.03, fall_slew=0.02, fanout=2,
                   sinks=("flop_load1", "flop_load2"), port="clk")
    figures = dcalc.run([Path(__file__).parents[1] / "lib" / "jiload__tt_025C_1v80.lib"],
                        {"jiload_met1": "jiload__tt_025C_1v80"}, (flop,), tmp_path,
                        NS_UNITS)["jiload_met1"]["flop"]
    assert figures["input_slew"] == pytest.approx({"rise": 30e-12, "fall": 20e-12}, rel=1e-6)
    assert [(arc["from"], arc["to"]) for arc in figures["arcs"]] == [("^", "^"), ("^", "v")]
    assert [arc["index_slew"] for arc in figures["arcs"]] == pytest.approx([30e-12] * 2, rel=1e-6)


def test_bad_job_count_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("JILOAD_JOBS", "0")
    with pytest.raises(StaDcalcError, match="JILOAD_JOBS"):
        ps_run(tmp_path, PS_PLAN)


# ---------------------------------------------------------------------------
# One-dimensional tables
# ---------------------------------------------------------------------------

TWO_AXES = """------- input_net_transition = 0.0100000007
|       total_output_net_capacitance = 0.0028708475
|        0.0026467801     0.0060896501
v      --------------------
0.0099999998 | 0.0418398008     0.0602928959
0.0230506007 | 0.0458168015     0.0643841028
"""

# as report_dcalc prints a table indexed by the load alone
ONE_AXIS = """Table is indexed by
  total_output_net_capacitance = 0.0028708475
  0.0026467801      0.0060896501
    --------------------
| 0.0418398008     0.0602928959
"""


def test_one_axis_table_block_is_read():
    assert kit_log().count(TWO_AXES) >= 1
    parsed = dcalc.parse(kit_log().replace(TWO_AXES, ONE_AXIS, 1), KIT_PLAN, NS_UNITS)
    assert parsed["a21oi"]["arcs"][0]["delay"] == pytest.approx(0.0430407561e-9, rel=1e-12)


def test_garbled_one_axis_block_fails():
    garbled = ONE_AXIS.replace("| 0.0418398008", "| 0.04183x8008")
    with pytest.raises(StaDcalcError, match="cannot read"):
        dcalc.parse(kit_log().replace(TWO_AXES, garbled, 1), KIT_PLAN, NS_UNITS)
