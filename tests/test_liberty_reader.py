# ---------------------------------------------------------------------------
# test_liberty_reader.py  Liberty reader, settings and parse cache
# ---------------------------------------------------------------------------

import pickle
from pathlib import Path

import pytest

from jiload.liberty import reader
from jiload.liberty.reader import LibertyError

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"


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
