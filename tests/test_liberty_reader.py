# ---------------------------------------------------------------------------
# test_liberty_reader.py  Liberty reader, settings and parse cache
# ---------------------------------------------------------------------------

import importlib.util
import pickle
import shutil
import subprocess
from pathlib import Path

import pytest

from jiload.liberty import reader
from jiload.liberty.reader import LibertyError

ROOT = Path(__file__).resolve().parents[1]
SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"
DCALC = Path(__file__).parent / "cases" / "dcalc"
PROJECT_LIBERTY = ROOT / "lib" / "jiload__tt_025C_1v80.lib"


@pytest.fixture
def cache(tmp_path):
    return tmp_path / "cache"


@pytest.fixture
def small(cache):
    return reader.read_liberty(SMALL, cache_dir=cache)


def variant(tmp_path, old, new, name="variant.lib"):
    text = SMALL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture
def parses(monkeypatch):
    calls = []
    parse = reader.parse_liberty

    def counted(text):
        calls.append(len(text))
        return parse(text)

    monkeypatch.setattr(reader, "parse_liberty", counted)
    return calls


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

def test_settings(small):
    settings = reader.library_settings(small)
    assert settings["name"] == "jiload_test_small"
    assert settings["delay_model"] == "table_lookup"
    assert settings["time_unit"] == pytest.approx(1e-9)
    assert settings["capacitance_unit"] == pytest.approx(1e-12)
    assert settings["voltage_unit"] == pytest.approx(1.0)
    assert settings["resistance_unit"] == pytest.approx(1e3)
    assert settings["input_threshold_pct_rise"] == 50
    assert settings["input_threshold_pct_fall"] == 45
    assert settings["output_threshold_pct_rise"] == 55
    assert settings["output_threshold_pct_fall"] == 50
    assert settings["slew_lower_threshold_pct_rise"] == 20
    assert settings["slew_lower_threshold_pct_fall"] == 10
    assert settings["slew_upper_threshold_pct_rise"] == 80
    assert settings["slew_upper_threshold_pct_fall"] == 90
    assert settings["slew_derate_from_library"] == 0.5
    assert (settings["nom_process"], settings["nom_voltage"], settings["nom_temperature"]) == (1.0, 1.75, 27.0)
    assert settings["operating_conditions"] == {
        "name": "typical_27C", "process": 1.0, "voltage": 1.75, "temperature": 27.0,
        "tree_type": "balanced_tree"}


def test_default_operating_conditions_pick_the_named_group(tmp_path, cache):
    path = variant(tmp_path, 'default_operating_conditions : "typical_27C";',
                   'default_operating_conditions : "slow_85C";')
    settings = reader.library_settings(reader.read_liberty(path, cache_dir=cache))
    assert settings["operating_conditions"] == {
        "name": "slow_85C", "process": 1.2, "voltage": 1.6, "temperature": 85.0,
        "tree_type": "worst_case_tree"}


@pytest.mark.parametrize("old, new, scale", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', ("time_unit", 1e-12)),
    ('time_unit : "1ns";', 'time_unit : "100ps";', ("time_unit", 1e-10)),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");', ("capacitance_unit", 1e-15)),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (10, ff);', ("capacitance_unit", 1e-14)),
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";', ("voltage_unit", 1e-3)),
    ('pulling_resistance_unit : "1kohm";', 'pulling_resistance_unit : "1ohm";', ("resistance_unit", 1.0)),
])
def test_units(tmp_path, cache, old, new, scale):
    settings = reader.library_settings(reader.read_liberty(variant(tmp_path, old, new), cache_dir=cache))
    key, value = scale
    assert settings[key] == pytest.approx(value)


@pytest.mark.parametrize("line, attribute", [
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise"),
    ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall"),
    ("input_threshold_pct_fall : 45;", "input_threshold_pct_fall"),
    ("output_threshold_pct_rise : 55;", "output_threshold_pct_rise"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library"),
    ('time_unit : "1ns";', "time_unit"),
    ('capacitive_load_unit (1, "pf");', "capacitive_load_unit"),
    ('voltage_unit : "1V";', "voltage_unit"),
    ('pulling_resistance_unit : "1kohm";', "pulling_resistance_unit"),
    ("nom_voltage : 1.75;", "nom_voltage"),
    ('default_operating_conditions : "typical_27C";', "default_operating_conditions"),
    ('tree_type : "balanced_tree";', "tree_type"),
])
def test_missing_setting_fails_naming_it(tmp_path, cache, line, attribute):
    library = reader.read_liberty(variant(tmp_path, line, ""), cache_dir=cache)
    with pytest.raises(LibertyError, match=f"missing attribute {attribute}$"):
        reader.library_settings(library)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit is not a unit of s"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "pv");', "capacitive_load_unit is not a capacitance"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : half;", "slew_derate_from_library is not a number"),
    ('default_operating_conditions : "typical_27C";', 'default_operating_conditions : "hot";',
     "names hot, which is defined 0 times"),
    ("nom_voltage : 1.75;", "nom_voltage : 1.75;\n    nom_voltage : 1.8;", "nom_voltage is given 2 times"),
])
def test_garbled_setting_fails(tmp_path, cache, old, new, message):
    library = reader.read_liberty(variant(tmp_path, old, new), cache_dir=cache)
    with pytest.raises(LibertyError, match=message):
        reader.library_settings(library)


# ---------------------------------------------------------------------------
# Cells, pins and tables
# ---------------------------------------------------------------------------

def test_cell_pins_and_area(small):
    assert reader.cell_area(small, "test_inv") == 2.5
    assert reader.cell_area(small, "test_nand2") == 3.9
    assert reader.cell_pins(small, "test_inv") == [
        {"name": "A", "direction": "input", "capacitance": 0.0021, "rise_capacitance": 0.0022,
         "fall_capacitance": 0.002, "max_transition": 1.4},
        {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": 0.09},
    ]
    assert reader.cell_pins(small, "test_nand2")[2] == {
        "name": "Y", "direction": "output", "function": "!(A&B)", "three_state": "!A"}
    assert reader.cell_pg_pins(small, "test_inv") == [
        {"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
        {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"},
    ]


def test_timing_tables_own_index(small):
    [arc] = reader.timing_tables(small, "test_inv", "Y")
    assert (arc["related_pin"], arc["timing_sense"], arc["timing_type"], arc["when"]) == (
        "A", "negative_unate", "combinational", None)
    assert sorted(arc["tables"]) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    rise = arc["tables"]["cell_rise"]
    assert rise.variables == ("input_net_transition", "total_output_net_capacitance")
    assert rise.index_1.tolist() == [0.02, 0.3]
    assert rise.index_2.tolist() == [0.002, 0.02, 0.1]
    assert rise.values.tolist() == [[0.031, 0.072, 0.25], [0.064, 0.11, 0.29]]


def test_timing_table_without_index_takes_the_template_index(small):
    [arc] = reader.timing_tables(small, "test_inv", "Y")
    fall = arc["tables"]["cell_fall"]
    assert fall.index_1.tolist() == [0.05, 0.6]
    assert fall.index_2.tolist() == [0.001, 0.01, 0.08]
    assert fall.values.tolist() == [[0.021, 0.05, 0.18], [0.047, 0.081, 0.22]]
    assert fall.lookup(0.6, 0.01) == 0.081


def test_constraint_and_scalar_tables(small):
    [setup] = reader.timing_tables(small, "test_nand2", "B")
    assert (setup["timing_type"], setup["timing_sense"]) == ("setup_rising", None)
    rise = setup["tables"]["rise_constraint"]
    assert rise.variables == ("related_pin_transition", "constrained_pin_transition")
    assert rise.values.tolist() == [[0.12, -0.03], [0.21, 0.05]]

    [arc] = reader.timing_tables(small, "test_nand2", "Y")
    assert arc["when"] == "A"
    assert arc["tables"]["cell_rise"].order == 0
    assert arc["tables"]["cell_rise"].lookup() == 0.045
    assert reader.timing_tables(small, "test_nand2", "A") == []


def test_unknown_cell_and_pin_fail(small):
    with pytest.raises(LibertyError, match="cell nokit_inv is missing"):
        reader.cell_pins(small, "nokit_inv")
    with pytest.raises(LibertyError, match="pin Z is missing from cell test_inv"):
        reader.timing_tables(small, "test_inv", "Z")


@pytest.mark.parametrize("old, new, message", [
    ('function : "!A";', "", "cell test_inv pin Y: missing attribute function"),
    ("area : 2.5;", "", "cell test_inv: missing attribute area"),
    ('related_pin : "A";\n                timing_sense', "timing_sense",
     "cell test_inv pin Y timing group 1: missing attribute related_pin"),
    ("timing_type : combinational;\n                cell_rise", "cell_rise",
     r"timing group 1 \(from A\): missing attribute timing_type"),
    ('"0.064, 0.11, 0.29");', '"0.064, 0.11");', r"cell_rise: values have rows of unequal length \(3, 2\)"),
    ('index_1 ("0.02, 0.3");\n                    index_2 ("0.002, 0.02, 0.1");\n'
     '                    values ("0.015', 'index_1 ("0.3, 0.02");\n                    index_2 ("0.002, 0.02, 0.1");\n'
     '                    values ("0.015', "rise_transition: index_1 is not strictly increasing"),
    ('"0.047, 0.081, 0.22");', '"0.047, 0.08x1, 0.22");', "cell_fall: attribute values holds '0.08x1'"),
    ('cell_fall ("delay_2x3")', 'cell_fall ("delay_9x9")', "cell_fall: template delay_9x9 is not defined"),
])
def test_garbled_cell_fails_naming_it(tmp_path, cache, old, new, message):
    library = reader.read_liberty(variant(tmp_path, old, new), cache_dir=cache)
    with pytest.raises(LibertyError, match=message):
        reader.cell_area(library, "test_inv")
        reader.cell_pins(library, "test_inv")
        reader.timing_tables(library, "test_inv", "Y")


# ---------------------------------------------------------------------------
# Parse cache
# ---------------------------------------------------------------------------

def entries(cache):
    return sorted(path.name for path in cache.iterdir())


def test_warm_read_uses_the_cache(cache, parses):
    first = reader.read_liberty(SMALL, cache_dir=cache)
    second = reader.read_liberty(SMALL, cache_dir=cache)
    assert len(parses) == 1
    assert reader.library_settings(second) == reader.library_settings(first)
    [name] = entries(cache)
    assert name.endswith(".pickle") and len(name) == 64 + len(".pickle")


def test_edited_file_is_parsed_again(tmp_path, cache, parses):
    reader.read_liberty(SMALL, cache_dir=cache)
    path = variant(tmp_path, "slew_derate_from_library : 0.5;", "slew_derate_from_library : 0.6;")
    library = reader.read_liberty(path, cache_dir=cache)
    assert len(parses) == 2
    assert reader.library_settings(library)["slew_derate_from_library"] == 0.6
    assert len(entries(cache)) == 2


@pytest.mark.parametrize("garble", ["bytes", "truncated", "other_file", "other_parser"])
def test_garbled_cache_entry_is_deleted_and_parsed_again(tmp_path, cache, parses, garble):
    reader.read_liberty(SMALL, cache_dir=cache)
    [name] = entries(cache)
    entry = cache / name
    if garble == "bytes":
        entry.write_bytes(b"\x00 not a pickle \xff" * 20)
    elif garble == "truncated":
        entry.write_bytes(entry.read_bytes()[:200])
    else:
        payload = pickle.loads(entry.read_bytes())
        payload["sha256" if garble == "other_file" else "parser"] = "0" * 8
        entry.write_bytes(pickle.dumps(payload))

    library = reader.read_liberty(SMALL, cache_dir=cache)
    assert len(parses) == 2
    assert reader.library_settings(library)["name"] == "jiload_test_small"
    assert entries(cache) == [name]
    assert pickle.loads(entry.read_bytes())["sha256"] == name.removesuffix(".pickle")

    reader.read_liberty(SMALL, cache_dir=cache)
    assert len(parses) == 2


def test_file_that_does_not_parse_fails(tmp_path, cache):
    path = variant(tmp_path, "    cell (\"test_nand2\") {", "    cell (\"test_nand2\") { : ;")
    with pytest.raises(LibertyError, match=f"Liberty file {path} does not parse"):
        reader.read_liberty(path, cache_dir=cache)
    assert not cache.exists() or entries(cache) == []


def test_truncated_file_fails(tmp_path, cache):
    path = tmp_path / "truncated.lib"
    path.write_text(SMALL.read_text()[:1500])
    with pytest.raises(LibertyError, match="does not parse"):
        reader.read_liberty(path, cache_dir=cache)


def test_file_without_library_group_fails(tmp_path, cache):
    path = tmp_path / "cell.lib"
    path.write_text('cell ("lonely") { area : 1.0; }\n')
    with pytest.raises(LibertyError, match="does not hold a library group"):
        reader.read_liberty(path, cache_dir=cache)


def test_missing_file_fails(tmp_path, cache):
    with pytest.raises(LibertyError, match="cannot read Liberty file .*absent.lib"):
        reader.read_liberty(tmp_path / "absent.lib", cache_dir=cache)


# ---------------------------------------------------------------------------
# Thresholds, conditions and scale factors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("slew_lower_threshold_pct_fall : 10;", "", "missing attribute slew_lower_threshold_pct_fall$"),
    ("slew_upper_threshold_pct_rise : 80;", "", "missing attribute slew_upper_threshold_pct_rise$"),
    ("input_threshold_pct_rise : 50;", "", "missing attribute input_threshold_pct_rise$"),
    ("output_threshold_pct_fall : 50;", "", "missing attribute output_threshold_pct_fall$"),
    ('delay_model : "table_lookup";', "", "missing attribute delay_model$"),
    ("nom_process : 1.0;", "", "missing attribute nom_process$"),
    ("nom_temperature : 27.0;", "", "missing attribute nom_temperature$"),
    ("        process : 1.0;\n        voltage : 1.75;", "        voltage : 1.75;",
     "operating_conditions typical_27C: missing attribute process$"),
])
def test_missing_threshold_or_condition_fails_naming_it(tmp_path, cache, old, new, message):
    library = reader.read_liberty(variant(tmp_path, old, new), cache_dir=cache)
    with pytest.raises(LibertyError, match=message):
        reader.library_settings(library)


@pytest.mark.parametrize("old, new, message", [
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : twenty;",
     r"slew_lower_threshold_pct_rise is not a number \(twenty\)"),
    ('pulling_resistance_unit : "1kohm";', 'pulling_resistance_unit : "1kV";', "pulling_resistance_unit is not a unit of ohm"),
    ('voltage_unit : "1V";', 'voltage_unit : "volt";', "voltage_unit is not a unit of V"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "pf", 2);', r"capacitive_load_unit is not \(value, unit\)"),
    ('operating_conditions ("slow_85C")', 'operating_conditions ("typical_27C")', "names typical_27C, which is defined 2 times"),
])
def test_garbled_threshold_or_unit_fails(tmp_path, cache, old, new, message):
    library = reader.read_liberty(variant(tmp_path, old, new), cache_dir=cache)
    with pytest.raises(LibertyError, match=message):
        reader.library_settings(library)


def test_scale_factors_are_collected(tmp_path, cache):
    assert reader.library_settings(reader.read_liberty(SMALL, cache_dir=cache))["scale_factors"] == {}
    path = variant(tmp_path, "nom_process : 1.0;",
                   "nom_process : 1.0;\n    k_volt_cell_rise : -0.42;\n    k_temp_wire_res : 0.0025;")
    settings = reader.library_settings(reader.read_liberty(path, cache_dir=cache))
    assert settings["scale_factors"] == {"k_temp_wire_res": 0.0025, "k_volt_cell_rise": -0.42}


def test_garbled_scale_factor_fails(tmp_path, cache):
    path = variant(tmp_path, "nom_process : 1.0;", "nom_process : 1.0;\n    k_volt_cell_rise : steep;")
    with pytest.raises(LibertyError, match="k_volt_cell_rise is not a number"):
        reader.library_settings(reader.read_liberty(path, cache_dir=cache))


# ---------------------------------------------------------------------------
# Wire-load groups
# ---------------------------------------------------------------------------

WIRE_LOADS = """\
    default_wire_load : "w_short";
    default_wire_load_mode : "top";
    wire_load ("w_short") {
        capacitance : 0.00009;
        resistance  : 0.08;
        area        : 0.5;
        slope       : 6.5;
        fanout_length (3, 21.5);
        fanout_length (1, 7.25);
        fanout_length (2, 14.0);
    }
    wire_load ("w_long") {
        capacitance : 0.00012;
        resistance  : 0.002;
        slope       : 9.0;
        fanout_length (1, 11.0);
    }
"""
TEMPLATE = '    lu_table_template ("delay_2x3") {'


def with_wire_loads(tmp_path, old=None, new=None, text=WIRE_LOADS):
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return variant(tmp_path, TEMPLATE, text + TEMPLATE)


def test_wire_load_groups(tmp_path, cache):
    library = reader.read_liberty(with_wire_loads(tmp_path), cache_dir=cache)
    assert reader.wire_load_groups(library) == {
        "w_short": {"capacitance": 0.00009, "resistance": 0.08, "slope": 6.5, "area": 0.5,
                    "fanout_length": [(1.0, 7.25), (2.0, 14.0), (3.0, 21.5)]},
        "w_long": {"capacitance": 0.00012, "resistance": 0.002, "slope": 9.0, "area": None,
                   "fanout_length": [(1.0, 11.0)]},
    }
    settings = reader.library_settings(library)
    assert (settings["default_wire_load"], settings["default_wire_load_mode"]) == ("w_short", "top")


def test_library_without_wire_loads(small):
    settings = reader.library_settings(small)
    assert (settings["default_wire_load"], settings["default_wire_load_mode"]) == (None, None)
    assert reader.wire_load_groups(small) == {}


def test_wire_load_group_by_name_and_by_default(tmp_path, cache):
    library = reader.read_liberty(with_wire_loads(tmp_path), cache_dir=cache)
    assert reader.wire_load_group(library)["name"] == "w_short"
    chosen = reader.wire_load_group(library, "w_long")
    assert (chosen["name"], chosen["resistance"]) == ("w_long", 0.002)


def test_wire_load_group_without_default_fails(tmp_path, cache):
    path = with_wire_loads(tmp_path, '    default_wire_load : "w_short";\n', "")
    library = reader.read_liberty(path, cache_dir=cache)
    with pytest.raises(LibertyError, match="no wire_load group was named and the library has no attribute "
                                           "default_wire_load"):
        reader.wire_load_group(library)
    assert reader.wire_load_group(library, "w_short")["name"] == "w_short"


def test_missing_wire_load_group_fails(tmp_path, cache):
    library = reader.read_liberty(with_wire_loads(tmp_path), cache_dir=cache)
    with pytest.raises(LibertyError, match=r"wire_load group nokit_wire is missing from library "
                                           r"jiload_test_small \(groups: w_long, w_short\)"):
        reader.wire_load_group(library, "nokit_wire")


def test_default_wire_load_naming_no_group_fails(tmp_path, cache):
    path = with_wire_loads(tmp_path, 'default_wire_load : "w_short";', 'default_wire_load : "nokit_wire";')
    library = reader.read_liberty(path, cache_dir=cache)
    with pytest.raises(LibertyError, match="wire_load group nokit_wire is missing"):
        reader.wire_load_group(library)


@pytest.mark.parametrize("old, new, message", [
    ('wire_load ("w_long")', 'wire_load ("w_short")', "wire_load w_short is defined twice"),
    ("fanout_length (2, 14.0);", "fanout_length (1, 14.0);", "wire_load w_short: fanout_length gives a fanout twice"),
    ("fanout_length (2, 14.0);", "fanout_length (2, 14.0, 3.0);", r"w_short: fanout_length is not \(fanout, length\)"),
    ("fanout_length (2, 14.0);", "fanout_length (2);", r"w_short: fanout_length is not \(fanout, length\)"),
    ("fanout_length (2, 14.0);", "fanout_length (2, long);", r"w_short: fanout_length \(2, long\) is not two numbers"),
    ("        resistance  : 0.08;\n", "", "wire_load w_short: missing attribute resistance$"),
    ("        capacitance : 0.00009;\n", "", "wire_load w_short: missing attribute capacitance$"),
    ("        slope       : 6.5;\n", "", "wire_load w_short: missing attribute slope$"),
    ("        fanout_length (1, 11.0);\n", "", "wire_load w_long: missing attribute fanout_length$"),
    ("resistance  : 0.08;", "resistance  : low;", r"w_short: attribute resistance is not a number \(low\)"),
    ("slope       : 9.0;", "slope : 9.0;\n        slope : 9.5;", "w_long: attribute slope is given 2 times"),
    ("area        : 0.5;", "area : half;", "w_short: attribute area is not a number"),
])
def test_garbled_wire_load_fails_naming_it(tmp_path, cache, old, new, message):
    library = reader.read_liberty(with_wire_loads(tmp_path, old, new), cache_dir=cache)
    with pytest.raises(LibertyError, match=message):
        reader.wire_load_groups(library)


@pytest.mark.parametrize("old, new, message", [
    ("fanout_length (2, 14.0);", "fanout_length (2, nan);", "w_short: fanout_length"),
    ("resistance  : 0.08;", "resistance  : inf;", "w_short: attribute resistance"),
])
def test_wire_load_not_finite_fails(tmp_path, cache, old, new, message):
    library = reader.read_liberty(with_wire_loads(tmp_path, old, new), cache_dir=cache)
    with pytest.raises(LibertyError, match=message):
        reader.wire_load_groups(library)


# ---------------------------------------------------------------------------
# Delay calculator cases
# ---------------------------------------------------------------------------

CASE_CELLS = {"sky130_fd_sc_hd__a21oi_1": ("A1", "A2", "B1"), "sky130_fd_sc_hd__inv_1": ("A",)}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the check cannot run")
    return path


def read_case(name, cache):
    return reader.read_liberty(DCALC / name, cache_dir=cache)


def assert_rescaled(scaled, original, time_scale, cap_scale):
    """Every pin figure and table of the case cells, one library against the other."""
    figures = {"capacitance": cap_scale, "rise_capacitance": cap_scale, "fall_capacitance": cap_scale,
               "max_capacitance": cap_scale, "max_transition": time_scale}
    for cell, inputs in CASE_CELLS.items():
        pins = reader.cell_pins(scaled, cell)
        assert [pin["name"] for pin in pins] == [pin["name"] for pin in reader.cell_pins(original, cell)]
        for pin, reference in zip(pins, reader.cell_pins(original, cell)):
            assert sorted(pin) == sorted(reference)
            for key, scale in figures.items():
                if key in pin:
                    assert pin[key] == pytest.approx(reference[key] * scale, rel=1e-9), (cell, pin["name"], key)

        arcs = reader.timing_tables(scaled, cell, "Y")
        references = reader.timing_tables(original, cell, "Y")
        assert [arc["related_pin"] for arc in arcs] == list(inputs)
        assert [arc["related_pin"] for arc in references] == list(inputs)
        for arc, reference in zip(arcs, references):
            assert sorted(arc["tables"]) == sorted(DELAY_TABLES)
            for kind in DELAY_TABLES:
                table, source = arc["tables"][kind], reference["tables"][kind]
                assert table.variables == source.variables
                assert table.index_1 == pytest.approx(source.index_1 * time_scale, rel=1e-9)
                assert table.index_2 == pytest.approx(source.index_2 * cap_scale, rel=1e-9)
                assert table.values.ravel() == pytest.approx(source.values.ravel() * time_scale,
                                                             rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("name", ["ps_ff.lib", "derate_half.lib"])
def test_case_says_it_is_generated(name):
    first = (DCALC / name).read_text().splitlines()[0]
    assert first.startswith("/* Generated by tests/cases/dcalc/make_cases.py from ")
    assert "jiload__tt_025C_1v80.lib" in first


def test_case_settings(cache):
    ps_ff = reader.library_settings(read_case("ps_ff.lib", cache))
    half = reader.library_settings(read_case("derate_half.lib", cache))
    assert (ps_ff["time_unit"], ps_ff["capacitance_unit"], ps_ff["resistance_unit"]) == pytest.approx((1e-12, 1e-15, 1e3))
    assert (half["time_unit"], half["capacitance_unit"], half["resistance_unit"]) == pytest.approx((1e-9, 1e-12, 1e3))
    for edge in ("rise", "fall"):
        assert (ps_ff[f"slew_lower_threshold_pct_{edge}"], ps_ff[f"slew_upper_threshold_pct_{edge}"]) == (20, 80)
        assert (half[f"slew_lower_threshold_pct_{edge}"], half[f"slew_upper_threshold_pct_{edge}"]) == (10, 90)
        assert ps_ff[f"output_threshold_pct_{edge}"] == half[f"output_threshold_pct_{edge}"] == 50
    assert (ps_ff["slew_derate_from_library"], half["slew_derate_from_library"]) == (1, 0.5)
    for settings in (ps_ff, half):
        assert settings["operating_conditions"]["tree_type"] == "balanced_tree"
        assert settings["default_wire_load"] == "case_wire"
        assert settings["scale_factors"] == {}


def test_case_wire_load_in_library_units(cache):
    ps_ff = reader.wire_load_group(read_case("ps_ff.lib", cache))
    half = reader.wire_load_group(read_case("derate_half.lib", cache))
    assert ps_ff["name"] == half["name"] == "case_wire"
    assert (ps_ff["capacitance"], half["capacitance"]) == (0.08768827, 8.768827e-05)
    assert ps_ff["resistance"] == half["resistance"] == 0.0752941
    assert ps_ff["slope"] == half["slope"] == 16.75847
    assert ps_ff["fanout_length"] == half["fanout_length"]
    assert ps_ff["fanout_length"][:2] == [(1.0, 6.74945), (2.0, 13.441745)]


def test_case_tables_are_the_same_in_either_unit(cache):
    assert_rescaled(read_case("ps_ff.lib", cache), read_case("derate_half.lib", cache), 1000.0, 1000.0)


def test_case_generator_rescales_the_project_liberty(tmp_path, cache):
    spec = importlib.util.spec_from_file_location("make_cases", DCALC / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.main(["--source", str(PROJECT_LIBERTY), "--out", str(tmp_path), "--cache", str(cache)])

    source = reader.read_liberty(PROJECT_LIBERTY, cache_dir=cache)
    ps_ff = reader.read_liberty(tmp_path / "ps_ff.lib", cache_dir=cache)
    half = reader.read_liberty(tmp_path / "derate_half.lib", cache_dir=cache)
    assert_rescaled(ps_ff, source, 1000.0, 1000.0)
    assert_rescaled(half, source, 1.0, 1.0)

    group = reader.wire_load_group(source, "jiload_li1")
    written = reader.wire_load_group(ps_ff, "case_wire")
    assert written["capacitance"] == pytest.approx(group["capacitance"] * 1000, rel=1e-9)
    assert (written["resistance"], written["slope"]) == (group["resistance"], group["slope"])
    assert written["fanout_length"] == group["fanout_length"]


def test_opensta_reads_the_cases_without_warnings(tmp_path):
    sta = tool("sta")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {DCALC / 'ps_ff.lib'}\n"
                      f"read_liberty {DCALC / 'derate_half.lib'}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_full_name $cell]\" }\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    lines = (run.stdout + run.stderr).splitlines()
    assert run.returncode == 0
    assert [line for line in lines if "Warning" in line or "Error" in line] == []
    assert sorted(line.split()[1] for line in lines if line.startswith("cell ")) == [
        f"jiload_case_{name}/{cell}" for name in ("derate_half", "ps_ff") for cell in sorted(CASE_CELLS)]


# ---------------------------------------------------------------------------
# Library view
# ---------------------------------------------------------------------------

def test_view_gives_what_the_parsed_library_gives(small, cache):
    view = reader.library_view(SMALL, cache_dir=cache)
    assert reader.library_settings(view) == reader.library_settings(small)
    assert reader.cell_names(view) == reader.cell_names(small)
    for cell in reader.cell_names(small):
        assert reader.cell_pins(view, cell) == reader.cell_pins(small, cell)
        for pin in reader.cell_pins(small, cell):
            arcs = reader.timing_tables(small, cell, pin["name"])
            viewed = reader.timing_tables(view, cell, pin["name"])
            assert [arc["related_pin"] for arc in viewed] == [arc["related_pin"] for arc in arcs]
            for arc, seen in zip(arcs, viewed):
                for kind, table in arc["tables"].items():
                    assert seen["tables"][kind].lookup(*(0.1 for _ in table.axes)) == \
                        table.lookup(*(0.1 for _ in table.axes))


def test_view_is_read_back_from_the_cache(cache):
    first = reader.library_view(SMALL, cache_dir=cache)
    entries = list(Path(cache).glob("*.view.pickle"))
    assert len(entries) == 1
    second = reader.library_view(SMALL, cache_dir=cache)
    assert second is not first
    assert reader.cell_names(second) == reader.cell_names(first)


def test_view_keeps_a_cell_error_until_the_cell_is_asked_for(tmp_path, cache):
    path = variant(tmp_path, 'function : "!A";', 'no_function : "!A";', name="no_function.lib")
    view = reader.library_view(path, cache_dir=cache)
    assert "test_inv" in reader.cell_names(view)
    with pytest.raises(LibertyError, match="missing attribute function"):
        reader.cell_pins(view, reader.cell_names(view)[0])
    with pytest.raises(LibertyError, match="cell nokit_inv is missing"):
        reader.cell_pins(view, "nokit_inv")


def test_a_stale_view_entry_is_replaced(tmp_path, cache):
    view = reader.library_view(SMALL, cache_dir=cache)
    [entry] = Path(cache).glob("*.view.pickle")
    entry.write_bytes(b"not a pickle")
    again = reader.library_view(SMALL, cache_dir=cache)
    assert reader.cell_names(again) == reader.cell_names(view)
    assert entry.read_bytes() != b"not a pickle"


# ---------------------------------------------------------------------------
# Flip-flops
# ---------------------------------------------------------------------------

FLOP = Path(__file__).parent / "cases" / "liberty" / "flop.lib"
FLOP_GROUP = '''        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
'''


def flop_variant(tmp_path, old, new):
    text = FLOP.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "flop_variant.lib"
    path.write_text(text.replace(old, new))
    return path


def test_ff_group(cache):
    library = reader.read_liberty(FLOP, cache_dir=cache)
    assert reader.cell_ff(library, "test_flop") == {
        "state": "IQ", "state_inverted": "IQ_N", "clocked_on": "CLK", "next_state": "D"}
    assert reader.cell_ff(library, "test_buf") is None


def test_ff_group_keeps_a_clock_expression(tmp_path, cache):
    path = flop_variant(tmp_path, 'clocked_on : "CLK";', 'clocked_on : "!CLK";')
    assert reader.cell_ff(reader.read_liberty(path, cache_dir=cache), "test_flop")["clocked_on"] == "!CLK"


@pytest.mark.parametrize("old, new, message", [
    (FLOP_GROUP, FLOP_GROUP + FLOP_GROUP.replace('"IQ", "IQ_N"', '"IQ2", "IQ2_N"'),
     "cell test_flop ff: the cell has 2 ff groups"),
    ('            next_state : "D";\n', "",
     "cell test_flop ff: missing attribute next_state"),
    ('            clocked_on : "CLK";\n', "",
     "cell test_flop ff: missing attribute clocked_on"),
    ('next_state : "D";', 'next_state : "D";\n            next_state : "!D";',
     "cell test_flop ff: attribute next_state is given 2 times"),
    ('next_state : "D";', 'next_state : "D";\n            clear : "!RESET_B";',
     "cell test_flop ff: clear is not supported"),
    ('next_state : "D";', 'next_state : "D";\n            preset : "!SET_B";',
     "cell test_flop ff: preset is not supported"),
    ('ff ("IQ", "IQ_N")', 'ff ("IQ")', "cell test_flop ff: the group names 1 variables, not two"),
])
def test_garbled_ff_group_fails_naming_the_cell(tmp_path, cache, old, new, message):
    library = reader.read_liberty(flop_variant(tmp_path, old, new), cache_dir=cache)
    with pytest.raises(LibertyError, match=message):
        reader.cell_ff(library, "test_flop")
    assert reader.cell_ff(library, "test_buf") is None


def test_ff_of_an_unknown_cell_fails(cache):
    library = reader.read_liberty(FLOP, cache_dir=cache)
    with pytest.raises(LibertyError, match="cell nokit_flop is missing"):
        reader.cell_ff(library, "nokit_flop")


def test_view_gives_the_ff_group_of_the_parsed_library(cache):
    library = reader.read_liberty(FLOP, cache_dir=cache)
    view = reader.library_view(FLOP, cache_dir=cache)
    for cell in ("test_flop", "test_buf"):
        assert reader.cell_ff(view, cell) == reader.cell_ff(library, cell)
        assert reader.cell_pins(view, cell) == reader.cell_pins(library, cell)
    again = reader.library_view(FLOP, cache_dir=cache)
    assert reader.cell_ff(again, "test_flop") == reader.cell_ff(library, "test_flop")
    with pytest.raises(LibertyError, match="cell nokit_flop is missing"):
        reader.cell_ff(view, "nokit_flop")


def test_view_keeps_an_ff_error_until_the_ff_is_asked_for(tmp_path, cache):
    path = flop_variant(tmp_path, 'next_state : "D";', 'next_state : "D";\n            clear : "!RESET_B";')
    view = reader.library_view(path, cache_dir=cache)
    assert [pin["name"] for pin in reader.cell_pins(view, "test_flop")] == ["CLK", "D", "Q"]
    with pytest.raises(LibertyError, match="cell test_flop ff: clear is not supported"):
        reader.cell_ff(view, "test_flop")


def test_view_of_an_earlier_version_is_built_again(cache):
    reader.library_view(FLOP, cache_dir=cache)
    [entry] = Path(cache).glob("*.view.pickle")
    payload = pickle.loads(entry.read_bytes())
    payload["version"] = reader.VIEW_VERSION - 1
    for cell in payload["view"].cells.values():
        del cell["ff"]
    entry.write_bytes(pickle.dumps(payload))

    view = reader.library_view(FLOP, cache_dir=cache)
    assert reader.cell_ff(view, "test_flop")["next_state"] == "D"
    assert pickle.loads(entry.read_bytes())["version"] == reader.VIEW_VERSION
