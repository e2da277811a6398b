# ---------------------------------------------------------------------------
# test_mapcheck.py  Tests of the Yosys and OpenSTA mapping check
# ---------------------------------------------------------------------------

import argparse
import re
import shutil
from pathlib import Path

import pytest

from jiload import cli
from jiload.sta import mapcheck as mc
from jiload.sta.mapcheck import MapcheckError

CASES = Path(__file__).parent / "cases"
LIBERTY = CASES / "liberty"
CASE = CASES / "mapcheck"
DESIGN = CASES / "designs" / "count8_parity.v"
TOP = "count8_parity"

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
BUF = "sky130_fd_sc_hd__buf_8"
DFF = "sky130_fd_sc_hd__dfxtp_1"
CELLS = {INV, NAND, BUF}
LIBRARY = mc.Library(frozenset(CELLS | {DFF}), frozenset({DFF}), frozenset())

# sta_clean.txt is OpenSTA 3.1.0's log of mapped_registered.v, both recorded
# from one run of jiload mapcheck on mapcheck_cells.lib. _176_ is the parity
# register.
WORST_ROW = "_176_/D (sky130_fd_sc_hd__dfxtp_1)      9.8800    1.3150    8.5650 (MET)\n"
LAST_ROW = "parity (output)                        10.0000    0.3000    9.7000 (MET)\n"


def clean_log():
    return (CASE / "sta_clean.txt").read_text()


def registered_netlist():
    return (CASE / "mapped_registered.v").read_text()


def without_cell(text, name):
    """Liberty text less the group of one cell."""
    start = text.index(f"cell ({name}) {{")
    depth = 0
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if text[end] == "}" and depth == 0:
            return text[:start] + text[end + 1:]
    raise AssertionError(f"cell {name} is not closed")


def clean_netlist():
    return (CASE / "mapped_clean.v").read_text()


def path_with(tmp_path, *tools):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in tools:
        (folder / tool).symlink_to(shutil.which(tool))
    return str(folder)


# ---------------------------------------------------------------------------
# Whole check with Yosys and OpenSTA
# ---------------------------------------------------------------------------

def test_design_maps_and_times_without_warning(tmp_path, capsys):
    out = tmp_path / "mapcheck"
    code = cli.main(["mapcheck", "--liberty", str(LIBERTY / "mapcheck_cells.lib"),
                     "--design", str(DESIGN), "--top", TOP, "--out", str(out)])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    assert re.search(r"^flip-flops +9$", printed.out, re.MULTILINE)
    assert re.search(r"^worst setup slack \(ns\) +\d+\.\d{4}$", printed.out, re.MULTILINE)

    counts = mc.check_netlist_file(out / "mapped.v", TOP, LIBRARY.cells)
    assert set(counts) <= LIBRARY.cells and counts[INV] > 0 and counts[NAND] > 0
    assert counts[DFF] == 9 == mc.count_flip_flops(counts, LIBRARY)
    timing = mc.check_sta_log((out / "sta.log").read_text())
    assert len(timing.endpoints) == 18 and timing.worst_arrival > 0
    assert sum(row.name.endswith("/D") for row in timing.endpoints) == 9
    assert (out / "report.txt").read_text() == printed.out


# The flip-flop in mapcheck_inv_nand.lib takes the registers, so this case
# still shows only that ABC cannot map the logic on inverter and NAND alone.
@pytest.mark.xfail(strict=True, raises=MapcheckError,
                   reason="ABC's read_lib refuses a library of fewer than three "
                          "cell classes, so inverter and NAND alone cannot be mapped")
def test_design_maps_onto_inverter_and_nand_alone(tmp_path):
    counts, timing, _ = mc.mapcheck(LIBERTY / "mapcheck_inv_nand.lib", DESIGN, TOP, tmp_path)
    assert set(counts) == {INV, NAND, DFF} and len(timing.endpoints) == 18


@pytest.mark.parametrize("library, classes", [
    ("mapcheck_buffer.lib", 1),
    ("mapcheck_inv_nand.lib", 2),
])
def test_library_too_small_for_abc_fails_naming_abc(tmp_path, library, classes):
    with pytest.raises(MapcheckError, match=r"Yosys failed: ERROR: ABC ") as caught:
        mc.mapcheck(LIBERTY / library, DESIGN, TOP, tmp_path)
    assert f"only {classes} cell classes" in str(caught.value)
    log = (tmp_path / "yosys.log").read_text()
    assert f"mapped 9 $_DFF_P_ cells to \\{DFF} cells" in log


def test_failed_run_returns_one_naming_yosys(tmp_path, capsys):
    args = argparse.Namespace(liberty=str(LIBERTY / "mapcheck_buffer.lib"), design=str(DESIGN),
                              top=TOP, out=str(tmp_path), endpoints=18, flip_flops=9)
    assert mc.run(args) == 1
    assert "Yosys" in capsys.readouterr().err


def test_run_with_another_flip_flop_count_fails(tmp_path):
    with pytest.raises(MapcheckError, match=r"mapped netlist \S+ holds 9 flip-flops, expected 8"):
        mc.mapcheck(LIBERTY / "mapcheck_cells.lib", DESIGN, TOP, tmp_path, flip_flops=8)


def test_library_without_flip_flop_fails_naming_the_register(tmp_path):
    text = (LIBERTY / "mapcheck_cells.lib").read_text()
    library = tmp_path / "no_flip_flop.lib"
    library.write_text(without_cell(text, DFF))
    assert mc.library_cells(library) == mc.Library(frozenset(CELLS), frozenset(), frozenset())
    with pytest.raises(MapcheckError, match=r"Yosys failed: ERROR: FF count8_parity\.\S+ "
                                            r"\(type \$_DFF_P_\) cannot be legalized"):
        mc.mapcheck(library, DESIGN, TOP, tmp_path / "out")


@pytest.mark.parametrize("present, missing", [("sta", "yosys"), ("yosys", "sta")])
def test_missing_tool_fails(tmp_path, monkeypatch, present, missing):
    monkeypatch.setenv("PATH", path_with(tmp_path, present))
    with pytest.raises(MapcheckError, match=rf"^{missing} is not on PATH"):
        mc.mapcheck(LIBERTY / "mapcheck_cells.lib", DESIGN, TOP, tmp_path / "out")


def test_sta_link_error_fails(tmp_path):
    with pytest.raises(MapcheckError, match=r"OpenSTA exited with code \d+: Error"):
        mc.run_sta(LIBERTY / "mapcheck_cells.lib", CASE / "mapped_clean.v", "count8", tmp_path)


@pytest.mark.parametrize("name, text", [
    ("liberty", "missing.lib"),
    ("design", "missing.v"),
])
def test_missing_input_fails(tmp_path, name, text):
    inputs = {"liberty": LIBERTY / "mapcheck_cells.lib", "design": DESIGN}
    inputs[name] = tmp_path / text
    with pytest.raises(MapcheckError, match=re.escape(text) + " is missing"):
        mc.mapcheck(inputs["liberty"], inputs["design"], TOP, tmp_path / "out")


def test_top_that_is_not_a_plain_name_fails(tmp_path):
    with pytest.raises(MapcheckError, match="not a plain Verilog name"):
        mc.mapcheck(LIBERTY / "mapcheck_cells.lib", DESIGN, "count8 parity", tmp_path)


# ---------------------------------------------------------------------------
# Script templates
# ---------------------------------------------------------------------------

def test_template_sections_match_the_log_reader():
    names = re.findall(r'^puts "==== mapcheck (\w+)"$', mc.TIME_SCRIPT.read_text(), re.MULTILINE)
    assert tuple(names) == mc.SECTIONS


def test_template_with_a_placeholder_left_fails():
    with pytest.raises(MapcheckError, match="no value for @NETLIST@"):
        mc.fill_template(mc.MAP_SCRIPT.read_text(), {"DESIGN": "a.v", "TOP": TOP, "LIBERTY": "a.lib"})


@pytest.mark.parametrize("value", ['a".lib', "a{b}.lib", "a\nb.lib"])
def test_template_value_that_breaks_quoting_fails(value):
    with pytest.raises(MapcheckError, match="quote, brace or newline"):
        mc.fill_template("read_liberty {@LIBERTY@}", {"LIBERTY": value})


# ---------------------------------------------------------------------------
# Liberty cells
# ---------------------------------------------------------------------------

def test_library_cells_are_read():
    assert mc.library_cells(LIBERTY / "mapcheck_cells.lib") == LIBRARY
    assert mc.library_cells(LIBERTY / "mapcheck_buffer.lib") == mc.Library(
        frozenset({BUF, DFF}), frozenset({DFF}), frozenset())


def test_cells_that_hold_state_are_sorted(tmp_path):
    library = tmp_path / "state.lib"
    library.write_text("""library (state) {
  cell (flop) { ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; } }
  cell (latch) { latch ("IQ", "IQ_N") { enable : "G"; data_in : "D"; } }
  cell (table) { statetable ("D CLK", "IQ") { table : "H R : - : H"; } }
  cell (inv) { area : 1.0; }
}
""")
    assert mc.library_cells(library) == mc.Library(
        frozenset({"flop", "latch", "table", "inv"}), frozenset({"flop"}),
        frozenset({"latch", "table"}))


def test_garbled_or_empty_liberty_fails(tmp_path):
    text = (LIBERTY / "mapcheck_cells.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(MapcheckError, match="cannot parse Liberty"):
        mc.library_cells(garbled)

    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(MapcheckError, match="defines no cell"):
        mc.library_cells(empty)


# ---------------------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------------------

def test_clean_netlist_is_counted():
    assert mc.check_netlist(clean_netlist(), TOP, CELLS) == {INV: 1, NAND: 2}


def test_netlist_with_and_gate_fails():
    with pytest.raises(MapcheckError, match=re.escape("$_AND_ (1)")):
        mc.check_netlist_file(CASE / "mapped_and_gate.v", TOP, CELLS)


def test_netlist_with_cell_of_another_library_fails():
    text = clean_netlist().replace(f"{INV} _2_", "sky130_fd_sc_hd__and2_1 _2_")
    with pytest.raises(MapcheckError, match="sky130_fd_sc_hd__and2_1 \\(1\\)"):
        mc.check_netlist(text, TOP, CELLS)


def test_netlist_cell_missing_from_library_fails():
    with pytest.raises(MapcheckError, match=re.escape(f"{INV} (1)")):
        mc.check_netlist(clean_netlist(), TOP, {NAND, BUF})


def test_assign_with_logic_fails():
    text = clean_netlist().replace("assign next[0] = _1_;", "assign next[0] = ~_1_;")
    with pytest.raises(MapcheckError, match="assign holds unmapped logic"):
        mc.check_netlist(text, TOP, CELLS)


@pytest.mark.parametrize("old, new, message", [
    ("    .Y(_0_)\n  );", "    .Y(_0_)\n  )", "text after the connections"),
    ("endmodule", "", "ends inside module"),
    ("  assign parity", "  always parity", "unexpected always"),
    ("wire _0_;", "wire _0_ `;", "cannot read"),
    ("module count8_parity", "module count8_parity2", "no module count8_parity"),
])
def test_garbled_netlist_fails(old, new, message):
    text = clean_netlist()
    assert old in text
    with pytest.raises(MapcheckError, match=message):
        mc.check_netlist(text.replace(old, new, 1), TOP, CELLS)


def test_registered_netlist_counts_nine_flip_flops():
    counts = mc.check_netlist(registered_netlist(), TOP, LIBRARY.cells)
    assert counts == {DFF: 9, INV: 28, NAND: 60}
    assert mc.count_flip_flops(counts, LIBRARY) == 9 == mc.DEFAULT_FLIP_FLOPS


@pytest.mark.parametrize("expected", [8, 10])
def test_flip_flop_count_other_than_the_design_fails(expected):
    counts = mc.check_netlist(registered_netlist(), TOP, LIBRARY.cells)
    with pytest.raises(MapcheckError, match=f"holds 9 flip-flops, expected {expected}"):
        mc.count_flip_flops(counts, LIBRARY, expected)


def test_netlist_with_unmapped_register_fails_naming_it():
    text = registered_netlist().replace(f"{DFF} _176_ (", "\\$_DFF_P_  _176_ (")
    assert text != registered_netlist()
    with pytest.raises(MapcheckError, match=re.escape("not mapped onto the library: $_DFF_P_ (1)")):
        mc.check_netlist(text, TOP, LIBRARY.cells)


def test_netlist_with_state_outside_flip_flops_fails():
    library = mc.Library(LIBRARY.cells, frozenset(), frozenset({DFF}))
    counts = mc.check_netlist(registered_netlist(), TOP, library.cells)
    with pytest.raises(MapcheckError, match=re.escape(f"not flip-flops: {DFF} (9)")):
        mc.count_flip_flops(counts, library)


def test_netlist_with_second_module_fails():
    text = clean_netlist() + "module spare(a);\n  input a;\nendmodule\n"
    with pytest.raises(MapcheckError, match="other than count8_parity: spare"):
        mc.check_netlist(text, TOP, CELLS)


def test_netlist_without_instances_fails():
    text = "module count8_parity(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"
    with pytest.raises(MapcheckError, match="no cell instance"):
        mc.check_netlist(text, TOP, CELLS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MapcheckError, match="mapped netlist .* is missing"):
        mc.check_netlist_file(tmp_path / "mapped.v", TOP, CELLS)


# ---------------------------------------------------------------------------
# OpenSTA log
# ---------------------------------------------------------------------------

def test_clean_log_is_read():
    timing = mc.check_sta_log(clean_log())
    assert (timing.worst_endpoint, timing.worst_arrival, timing.worst_slack) == ("_176_", 1.315, 8.565)
    assert len(timing.endpoints) == 18 == mc.DEFAULT_ENDPOINTS


def test_recorded_run_reports_flip_flops_and_worst_setup_slack():
    counts = mc.check_netlist_file(CASE / "mapped_registered.v", TOP, LIBRARY.cells)
    timing = mc.check_sta_log(clean_log())
    report = mc.report_text(LIBERTY / "mapcheck_cells.lib", DESIGN, TOP, counts,
                            mc.count_flip_flops(counts, LIBRARY), timing)
    assert "\nflip-flops              9\n" in report
    assert "\ntimed endpoints         18\n" in report
    assert report.endswith("\nworst setup slack (ns)  8.5650\n")


def test_log_with_warning_fails():
    with pytest.raises(MapcheckError, match="Warning: There is 1 output port"):
        mc.check_sta_log((CASE / "sta_warning.txt").read_text())


def test_log_without_slack_line_fails():
    with pytest.raises(MapcheckError, match="no slack line"):
        mc.check_sta_log((CASE / "sta_no_slack.txt").read_text())


def test_log_with_error_line_fails():
    text = clean_log().replace("==== mapcheck done", "Error: link_design failed.\n==== mapcheck done")
    with pytest.raises(MapcheckError, match="Error: link_design failed"):
        mc.check_sta_log(text)


def test_endpoint_count_at_limit_passes_and_one_either_side_fails():
    text = clean_log()
    fewer = text.replace(LAST_ROW, "")
    more = text.replace(LAST_ROW, LAST_ROW + LAST_ROW.replace("parity ", "spare2 "))
    assert len(mc.check_sta_log(text, endpoints=18).endpoints) == 18
    with pytest.raises(MapcheckError, match="timed 17 endpoints, expected 18"):
        mc.check_sta_log(fewer)
    with pytest.raises(MapcheckError, match="timed 19 endpoints, expected 18"):
        mc.check_sta_log(more)


def test_worst_endpoint_in_either_order():
    low = mc.Endpoint("_176_/D", 9.88, 1.315, 8.565)
    high = mc.Endpoint("_175_/D", 9.88, 1.190, 8.690)
    assert mc.worst_endpoint([low, high]) is low
    assert mc.worst_endpoint([high, low]) is low

    reordered = clean_log().replace(WORST_ROW, "").replace("\n==== mapcheck done",
                                                           WORST_ROW + "\n==== mapcheck done")
    assert reordered != clean_log()
    assert mc.check_sta_log(reordered).worst_endpoint == "_176_"


def test_worst_path_that_disagrees_with_table_fails():
    text = clean_log().replace("8.5650   slack (MET)", "8.6900   slack (MET)")
    with pytest.raises(MapcheckError, match="differs from the endpoint table"):
        mc.check_sta_log(text)


@pytest.mark.parametrize("slack, verdict, passes", [
    ("0.0000", "MET", True),
    ("-0.0001", "VIOLATED", False),
])
def test_slack_at_zero_passes_and_just_below_fails(slack, verdict, passes):
    text = (clean_log().replace("8.5650   slack (MET)", f"{slack}   slack ({verdict})")
            .replace("8.5650 (MET)", f"{slack} ({verdict})"))
    if passes:
        assert mc.check_sta_log(text).worst_slack == float(slack)
    else:
        with pytest.raises(MapcheckError, match="VIOLATED"):
            mc.check_sta_log(text)


@pytest.mark.parametrize("old, new, message", [
    ("==== mapcheck done\n", "", "ends before the end of the script"),
    ("==== mapcheck check_setup\n", "==== mapcheck check_setup\n  parity\n", "check_setup: parity"),
    ("8.5650 (MET)", "8.5x50 (MET)", "endpoint table: cannot read"),
    ("8.5650   slack (MET)", "8.56.50   slack (MET)", "worst path report: cannot read"),
    ("8.5650   slack (MET)", "8.5650   slack", "worst path report: cannot read"),
    ("1.3150   data arrival time", "1.3150   data arrival time (ns)", "worst path report: cannot read"),
    ("==== mapcheck endpoints\n", "", "no endpoints section"),
])
def test_garbled_log_fails(old, new, message):
    text = clean_log()
    assert old in text
    with pytest.raises(MapcheckError, match=re.escape(message)):
        mc.check_sta_log(text.replace(old, new, 1))


def test_empty_log_fails():
    with pytest.raises(MapcheckError, match="ends before the end of the script"):
        mc.check_sta_log("")


def test_repeated_endpoint_fails():
    text = clean_log().replace(WORST_ROW, WORST_ROW * 2)
    with pytest.raises(MapcheckError, match="lists _176_/D more than once"):
        mc.check_sta_log(text)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_line_defaults():
    parser = argparse.ArgumentParser()
    mc.add_arguments(parser)
    args = parser.parse_args([])
    assert (args.liberty, args.design, args.top, args.out, args.endpoints, args.flip_flops) == (
        "build/lib/jiload__tt_025C_1v80.lib", "tests/cases/designs/count8_parity.v",
        "count8_parity", "build/mapcheck", 18, 9)
