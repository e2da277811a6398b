# ---------------------------------------------------------------------------
# test_roundtrip.py  Wire loads read back through OpenSTA
# ---------------------------------------------------------------------------

import json
import re
from collections import Counter
from pathlib import Path

import pytest

from jiload import cli
from jiload.liberty import writer
from jiload.sta import roundtrip as rt
from jiload.sta.roundtrip import RoundtripError
from jiload.wires import wireload

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "roundtrip"
WIRELOAD = CASES / "wireload.json"
COMMITTED = ROOT / "lib" / "jiload__tt_025C_1v80.lib"

GROUP = "jiload_met1"
FANOUTS = [1, 2, 3, 4, 5, 6, 12]


def recorded_log():
    return (CASES / "sta_met1.log").read_text()


# ---------------------------------------------------------------------------
# Test netlist
# ---------------------------------------------------------------------------

INSTANCE = re.compile(r"^  (\S+) (\S+) \(\.A\((\S+)\), \.(X|Y)\((\S*)\)\);$")


def test_netlist_fanouts_are_the_table_and_twice_its_last():
    assert rt.netlist_fanouts(wireload.load(WIRELOAD)) == FANOUTS


def test_netlist_nets_have_exactly_their_fanout():
    text = rt.netlist(FANOUTS)
    instances = [INSTANCE.match(line) for line in text.splitlines() if line.startswith("  sky130")]
    assert all(instances)
    names = [match.group(2) for match in instances]
    assert len(names) == len(set(names))

    drivers = Counter(match.group(5) for match in instances if match.group(1) == rt.DRIVER)
    loads = Counter(match.group(3) for match in instances if match.group(1) == rt.LOAD)
    inputs = {match.group(3) for match in instances if match.group(1) == rt.DRIVER}
    outputs = {match.group(5) for match in instances if match.group(1) == rt.LOAD}
    assert drivers == {f"fanout_{fanout}": 1 for fanout in FANOUTS}
    assert loads == {f"fanout_{fanout}": fanout for fanout in FANOUTS}
    assert inputs == {"in"} and outputs == {""}
    assert text.startswith("module roundtrip (in);\n  input in;\n")


def test_netlist_adds_a_fanout_in_each_gap_and_below_the_start():
    table = {"table": [{"fanout": 2}, {"fanout": 5}, {"fanout": 9}]}
    assert rt.netlist_fanouts(table) == [1, 2, 3, 5, 7, 9, 18]


# ---------------------------------------------------------------------------
# OpenSTA log
# ---------------------------------------------------------------------------

def test_recorded_log_reads():
    reports = rt.read_log(recorded_log(), GROUP, FANOUTS)
    assert list(reports) == [f"fanout_{fanout}" for fanout in FANOUTS]
    first = reports["fanout_1"]
    assert (first.low_ff, first.high_ff, first.drivers, first.loads) == (0.572056, 0.572056, 1, 1)
    assert (reports["fanout_2"].low_ff, reports["fanout_2"].high_ff) == (1.139026, 1.139027)
    assert reports["fanout_12"].loads == 12 and len(reports["fanout_12"].load_pins) == 12


def test_rpi_is_read_from_report_dcalc():
    reports = rt.read_log(recorded_log(), GROUP, FANOUTS)
    assert reports["fanout_1"].rpi == (0.006027, 0.006027)
    assert reports["fanout_1"].rpi_step == pytest.approx(1e-6)


PI_1 = "Pi model C2=0.000000 Rpi=0.006027 C1=0.002995, Ceff=0.002995\n"
DCALC_1 = "==== roundtrip dcalc fanout_1\n"


@pytest.mark.parametrize("old, new, count, message", [
    (PI_1, "Pi model C2=0.000000 Rpi=0.0060x7 C1=0.002995, Ceff=0.002995\n", 1,
     "jiload_met1 net fanout_1: report_dcalc: cannot read 'Pi model"),
    (PI_1, "Pi model C2=0.000000 Rpi= C1=0.002995, Ceff=0.002995\n", 1, "cannot read 'Pi model"),
    (PI_1, "", 1, "jiload_met1 net fanout_1: report_dcalc gives 1 pi models"),
    (PI_1, "", 2, "jiload_met1 net fanout_1: report_dcalc gives 0 pi models"),
    ("Cell: sky130_fd_sc_hd__buf_8\n", "Cell: sky130_fd_sc_hd__inv_1\n", 1,
     "jiload_met1 net fanout_1: report_dcalc names cell"),
    (DCALC_1, "==== roundtrip dcalc fanout_99\n", 1,
     "jiload_met1 net fanout_1: OpenSTA log has no report_dcalc of the driver"),
])
def test_garbled_dcalc_fails(old, new, count, message):
    text = recorded_log()
    assert old in text
    with pytest.raises(RoundtripError, match=message):
        rt.read_log(text.replace(old, new, count), GROUP, FANOUTS)


def test_unit_is_read_from_the_log():
    text = recorded_log().replace(" capacitance 1fF\n", " capacitance 1pF\n")
    reports = rt.read_log(text, GROUP, FANOUTS)
    assert reports["fanout_1"].low_ff == pytest.approx(572.056, rel=1e-12)


WIRE_1 = " Wire capacitance: 0.572056\n"
NET_1 = "==== roundtrip net fanout_1\n"


@pytest.mark.parametrize("old, new, message", [
    (WIRE_1, "", "jiload_met1 net fanout_1: report_net gives no wire capacitance lines"),
    (WIRE_1, WIRE_1 + WIRE_1, "jiload_met1 net fanout_1: report_net gives 2 wire capacitance lines"),
    (WIRE_1, " Wire capacitance: 0.57x056\n", "jiload_met1 net fanout_1: report_net: cannot read"),
    (WIRE_1, " Wire capacitance: nan\n", "jiload_met1 net fanout_1: report_net: cannot read"),
    (WIRE_1, " Wire capacitance:\n", "jiload_met1 net fanout_1: report_net: cannot read"),
    (WIRE_1, " Wire capacitance: -0.572056\n", "jiload_met1 net fanout_1: report_net: cannot read"),
    (WIRE_1, WIRE_1 + " Wire load: 0.5\n", "jiload_met1 net fanout_1: report_net: cannot read 'Wire load: 0.5'"),
    (" Number of loads: 1\n", " Number of loads: 2\n",
     r"jiload_met1 net fanout_1: OpenSTA counts 1 driver\(s\) and 2 loads"),
    (" Number of loads: 1\n", "", "jiload_met1 net fanout_1: report_net gives no number of loads"),
    (" Number of drivers: 1\n", " Number of drivers: 2\n",
     r"jiload_met1 net fanout_1: OpenSTA counts 2 driver\(s\)"),
    ("Net fanout_1\n", "Net fanout_2\n", "jiload_met1 net fanout_1: report_net names fanout_2"),
    (NET_1, "", "jiload_met1: report_units: cannot read 'Net fanout_1'"),
    (" capacitance 1fF\n", "", "jiload_met1: report_units gives 0 capacitance units"),
    (" capacitance 1fF\n", " capacitance 1fV\n", "jiload_met1: report_units: capacitance unit '1fV'"),
    ("==== roundtrip done\n", "", "jiload_met1: OpenSTA log ends before the end of the script"),
    ("==== roundtrip units\n", "", "jiload_met1: OpenSTA printed 'time 1ns' outside the reports"),
    ("==== roundtrip net fanout_12\n", "==== roundtrip net fanout_13\n",
     "jiload_met1 net fanout_12: OpenSTA log has no report of the net"),
    (NET_1, "Warning: wl.lib line 40, wire_load slope is ignored.\n" + NET_1,
     "jiload_met1: OpenSTA: Warning: wl.lib line 40"),
])
def test_garbled_log_fails_naming_group_and_net(old, new, message):
    text = recorded_log()
    assert old in text
    with pytest.raises(RoundtripError, match=message):
        rt.read_log(text.replace(old, new, 1), GROUP, FANOUTS)


def test_empty_log_fails():
    with pytest.raises(RoundtripError, match="ends before the end of the script"):
        rt.read_log("", GROUP, FANOUTS)


def test_report_of_an_unasked_net_fails():
    with pytest.raises(RoundtripError, match="report of dcalc fanout_12, which is no test net"):
        rt.read_log(recorded_log(), GROUP, FANOUTS[:-1])


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("share, passed", [
    (+0.0049, True), (-0.0049, True), (+0.0051, False), (-0.0051, False), (0.0, True),
])
def test_bound_on_both_sides(share, passed):
    expected = 3.271311
    figure = expected * (1 + share)
    value, difference, result = rt.verdict(expected, figure, figure)
    assert value == figure and result is passed
    assert difference == pytest.approx(share, abs=1e-12)


@pytest.mark.parametrize("low, high, worst", [
    (1.990, 2.001, 1.990),
    (1.999, 2.020, 2.020),
])
def test_range_end_farther_from_expected_is_compared(low, high, worst):
    value, _, passed = rt.verdict(2.0, low, high)
    assert value == worst and not passed


@pytest.mark.parametrize("low, high, passed", [
    (1.9950, 2.0102, False), (1.9898, 2.0050, False),
    (1.9950, 2.0098, True),  (1.9902, 2.0050, True),
])
def test_range_is_judged_by_its_worse_end(low, high, passed):
    assert rt.verdict(2.0, low, high)[2] is passed


@pytest.mark.parametrize("low, high, passed", [
    (0.0, 0.0, True), (0.0, 1e-6, False), (1e-6, 1e-6, False),
])
def test_zero_expected(low, high, passed):
    value, difference, result = rt.verdict(0.0, low, high)
    assert difference is None and result is passed and value == high


@pytest.mark.parametrize("first, second, passed", [(3.000, 3.020, False), (3.000, 3.010, True)])
def test_two_capacitances_in_both_orders(first, second, passed):
    # each value once as wireload.json's figure and once as OpenSTA's
    assert rt.verdict(first, second, second)[2] is passed
    assert rt.verdict(second, first, first)[2] is passed


def moments_rpi(resistance, capacitance, pin, fanout):
    """Rpi and C2 from the admittance moments of f equal branches (a second calculation)."""
    branch_r, branch_c = resistance / fanout, capacitance / fanout + pin
    y1 = fanout * branch_c
    y2 = -fanout * branch_r * branch_c ** 2
    y3 = fanout * branch_r ** 2 * branch_c ** 3
    c1 = y2 ** 2 / y3
    return -y3 ** 2 / y2 ** 3, y1 - c1


def test_expected_rpi_by_hand_and_by_moments():
    # li1 at fanout 4 of the test table: 75.294 ohm/um over 27.1 um is 2040.4674 ohm
    assert rt.expected_rpi_ohm(75.294, 27.1, 4) == pytest.approx(2040.4674 / 16)
    rpi, c2 = moments_rpi(2040.4674, 2.376e-15, 2.423e-15, 4)
    assert rpi == pytest.approx(rt.expected_rpi_ohm(75.294, 27.1, 4), rel=1e-12)
    assert abs(c2) < 1e-27


@pytest.mark.parametrize("share, raises", [(0.99, False), (1.01, True)])
def test_rpi_digits_must_decide_the_bound(share, raises):
    expected = 0.4700
    step = 2 * rt.BOUND * expected * share
    if raises:
        with pytest.raises(RoundtripError, match="too coarse"):
            rt.rpi_verdict(expected, [expected], step, "jiload_met1 net fanout_12")
    else:
        assert rt.rpi_verdict(expected, [expected], step, "jiload_met1 net fanout_12")[2]


@pytest.mark.parametrize("edges, worst", [((1.00, 1.02), 1.02), ((1.02, 1.00), 1.02)])
def test_rpi_worse_edge_is_judged_in_both_orders(edges, worst):
    value, difference, passed = rt.rpi_verdict(1.0, list(edges), 1e-6, "net")
    assert value == worst and not passed


def miss_row(fanout, highest, rpi_passed=True, jiload_passed=True):
    return {"group": GROUP, "net": f"fanout_{fanout}", "fanout": fanout, "highest": highest,
            "sta_ff": 0.151256, "expected_ff": 6.423974, "difference": -0.976454,
            "c_passed": False, "rpi_sta_ohm": 6026.8, "rpi_expected_ohm": 6.0268,
            "rpi_difference": 999.0, "rpi_passed": rpi_passed,
            "rpi_jiload_ohm": 0.0, "rpi_jiload_difference": -1.0,
            "rpi_jiload_passed": jiload_passed, "passed": False}


def test_miss_line_names_everything():
    [line] = rt.miss_lines(miss_row(12, True))
    for part in (GROUP, "fanout_12", "fanout 12", "wire capacitance", "0.151256 fF",
                 "6.42397 fF", "-97.64540%", "highest-fanout net"):
        assert part in line
    assert "highest-fanout" not in rt.miss_lines(miss_row(6, False))[0]


def test_miss_lines_for_every_figure():
    lines = rt.miss_lines(miss_row(12, True, rpi_passed=False, jiload_passed=False))
    assert len(lines) == 3
    assert "Rpi OpenSTA 6026.8 ohm, expected 6.0268 ohm" in lines[1]
    assert "Jiload Rpi 0 ohm, expected 6.0268 ohm, difference -100.00000%" in lines[2]
    assert all("highest-fanout net" in line for line in lines)


def test_miss_line_of_zero_expected():
    row = dict(miss_row(1, False), expected_ff=0.0, difference=None)
    assert "difference n/a because zero is expected" in rt.miss_lines(row)[0]


# ---------------------------------------------------------------------------
# Whole check with OpenSTA
# ---------------------------------------------------------------------------

def timed_library(path, groups):
    """The committed Liberty, with timing, its wire_load groups replaced by the given ones."""
    text = COMMITTED.read_text()
    text = re.sub(r"\n    wire_load \(\"[^\"]+\"\) \{\n(?:        [^\n]*\n)*    \}\n", "\n", text)
    assert "wire_load" not in text
    lines = writer._Lines()
    lines.depth = 1
    writer._wire_loads(lines, [writer._check_wire_load(group) for group in groups])
    anchor = text.index("\n", text.rindex("voltage_map ("))
    path.write_text(text[:anchor + 1] + lines.text() + text[anchor + 1:])
    return path


@pytest.fixture
def groups():
    return wireload.liberty_groups(wireload.load(WIRELOAD))


@pytest.fixture
def work(tmp_path, monkeypatch):
    # The Liberty cache goes below the working folder, so move it off the project.
    monkeypatch.chdir(tmp_path)
    return tmp_path


def roundtrip_cli(liberty, out, capsys):
    code = cli.main(["roundtrip", "--liberty", str(liberty), "--wireload", str(WIRELOAD),
                     "--out", str(out)])
    return code, capsys.readouterr()


def test_written_groups_come_back_from_opensta(work, groups, capsys):
    liberty = timed_library(work / "small.lib", groups)
    code, printed = roundtrip_cli(liberty, work / "out", capsys)
    assert code == 0, printed.err
    assert printed.err == ""

    record = json.loads((work / "out" / "roundtrip.json").read_text())
    assert record["passed"] and record["library"] == "jiload__tt_025C_1v80"
    rows = record["nets"]
    assert [(row["group"], row["fanout"]) for row in rows] == [
        (group, fanout) for group in ("jiload_li1", "jiload_met1", "jiload_met2") for fanout in FANOUTS]
    for row in rows:
        assert row["passed"] and abs(row["difference"]) <= rt.BOUND
        assert row["sta_ff"] > 0
    assert "jiload_met2  fanout_12" in printed.out
    assert (work / "out" / "roundtrip" / "roundtrip.v").is_file()


def test_groups_in_their_own_processes_differ(work, groups, capsys):
    liberty = timed_library(work / "small.lib", groups)
    code, printed = roundtrip_cli(liberty, work / "out", capsys)
    assert code == 0, printed.err
    rows = json.loads((work / "out" / "roundtrip.json").read_text())["nets"]
    figures = {(row["group"], row["fanout"]): row["sta_ff"] for row in rows}
    for fanout in FANOUTS:
        assert len({figures[(group, fanout)] for group in ("jiload_li1", "jiload_met1", "jiload_met2")}) == 3


def test_swapped_fanout_length_misses_on_the_highest_fanout_net(work, groups, capsys, monkeypatch):
    line = writer._fanout_length_line
    monkeypatch.setattr(writer, "_fanout_length_line", lambda fanout, length: line(length, fanout))
    liberty = timed_library(work / "swapped.lib", groups)
    assert "fanout_length (38.600000, 6);" in liberty.read_text()

    code, printed = roundtrip_cli(liberty, work / "out", capsys)
    assert code == 1
    highest = [line for line in printed.err.splitlines() if "highest-fanout net" in line]
    assert len(highest) == 9
    assert highest[3].startswith("miss jiload_met1 net fanout_12 (fanout 12, highest-fanout net): "
                                 "wire capacitance")
    assert highest[4].startswith("miss jiload_met1 net fanout_12 (fanout 12, highest-fanout net): Rpi")
    assert highest[5].startswith("miss jiload_met1 net fanout_12 (fanout 12, highest-fanout net): "
                                 "Jiload Rpi")
    assert not json.loads((work / "out" / "roundtrip.json").read_text())["passed"]


def test_resistance_1000_times_too_large_misses_on_rpi(work, groups, capsys):
    groups[0] = dict(groups[0], resistance=groups[0]["resistance"] * 1000)
    liberty = timed_library(work / "r1000.lib", groups)
    code, printed = roundtrip_cli(liberty, work / "out", capsys)
    assert code == 1
    misses = printed.err.splitlines()
    assert len(misses) == 2 * len(FANOUTS)
    assert all(line.startswith("miss jiload_li1 ") for line in misses)
    assert sum(": Rpi OpenSTA" in line for line in misses) == len(FANOUTS)
    assert sum(": Jiload Rpi" in line for line in misses) == len(FANOUTS)


def test_group_missing_from_the_library_fails(work, groups, capsys):
    liberty = timed_library(work / "two.lib", groups[:2])
    (work / "out").mkdir()
    (work / "out" / "roundtrip.json").write_text('{"passed": true}\n')
    code, printed = roundtrip_cli(liberty, work / "out", capsys)
    assert code == 1
    assert "defines no wire_load group jiload_met2" in printed.err
    assert not (work / "out" / "roundtrip.json").exists()


def test_missing_sta_fails(work, groups, capsys, monkeypatch):
    liberty = timed_library(work / "small.lib", groups)
    (work / "bin").mkdir()
    monkeypatch.setenv("PATH", str(work / "bin"))
    code, printed = roundtrip_cli(liberty, work / "out", capsys)
    assert code == 1 and "sta is not on PATH" in printed.err


@pytest.mark.parametrize("text", ["", "{}", '{"table": [], "slope_um": 6.2}'])
def test_garbled_wireload_fails(work, groups, capsys, text):
    liberty = timed_library(work / "small.lib", groups)
    bad = work / "wireload.json"
    bad.write_text(text)
    code = cli.main(["roundtrip", "--liberty", str(liberty), "--wireload", str(bad),
                     "--out", str(work / "out")])
    assert code == 1 and "jiload roundtrip: " in capsys.readouterr().err


def test_missing_liberty_fails(work, capsys):
    code, printed = roundtrip_cli(work / "nolib.lib", work / "out", capsys)
    assert code == 1 and "cannot read Liberty file" in printed.err


def test_jiload_rpi_twice_too_large_misses_alone(work, groups, capsys, monkeypatch):
    from jiload.dcalc import pi_model
    model = pi_model.pi_model
    monkeypatch.setattr(pi_model, "pi_model",
                        lambda network: pi_model.PiModel(model(network).c2, 2 * model(network).rpi,
                                                         model(network).c1))
    liberty = timed_library(work / "small.lib", groups)
    code, printed = roundtrip_cli(liberty, work / "out", capsys)
    assert code == 1
    misses = printed.err.splitlines()
    assert len(misses) == 3 * len(FANOUTS)
    assert all(": Jiload Rpi" in line and "difference +100.00000%" in line for line in misses)
