# ---------------------------------------------------------------------------
# test_wireload.py  Fanout-length table, slope and lookup
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from jiload.wires import wireload

CASES = Path(__file__).parent / "cases" / "wireload"


@pytest.fixture
def table_from_cases():
    return wireload.build(CASES / "nets_four_five.csv", CASES / "fits.json")


# ---------------------------------------------------------------------------
# Nets file
# ---------------------------------------------------------------------------

def test_nets_read():
    rows = wireload.read_nets(CASES / "nets_four_five.csv")
    assert len(rows) == 20
    assert rows[0] == {"design": "a", "net": "n0", "fanout": 1, "steiner_um": 2.0, "hpwl_um": 2.0}


def test_missing_column_fails():
    with pytest.raises(wireload.WireloadError, match="steiner_um is missing"):
        wireload.read_nets(CASES / "nets_missing_column.csv")


def test_negative_length_fails():
    with pytest.raises(wireload.WireloadError, match="line 8: steiner_um is -0.0001"):
        wireload.read_nets(CASES / "nets_negative.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(wireload.WireloadError, match="missing"):
        wireload.read_nets(tmp_path / "nets.csv")


@pytest.mark.parametrize("line, message", [
    ("a,x,0,1.0,1.0", "fanout is 0, below 1"),
    ("a,x,two,1.0,1.0", "not a whole number"),
    ("a,x,1,nan,1.0", "not a finite length"),
    ("a,x,1,1.0", "does not fill"),
    ("a,x,1,1.0,1.0,9", "does not fill"),
    ("a,x,1,abc,1.0", "not a number"),
])
def test_garbled_rows_fail(tmp_path, line, message):
    path = tmp_path / "nets.csv"
    path.write_text("design,net,fanout,steiner_um,hpwl_um\n" + line + "\n")
    with pytest.raises(wireload.WireloadError, match=message):
        wireload.read_nets(path)


def test_net_given_twice_fails(tmp_path):
    path = tmp_path / "nets.csv"
    path.write_text("design,net,fanout,steiner_um,hpwl_um\na,x,1,1.0,1.0\nb,x,1,1.0,1.0\n"
                    "a,x,2,3.0,3.0\n")
    with pytest.raises(wireload.WireloadError, match="line 4: net x of a is given twice"):
        wireload.read_nets(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "nets.csv"
    path.write_text("design,net,fanout,steiner_um,hpwl_um\n")
    with pytest.raises(wireload.WireloadError, match="no nets"):
        wireload.read_nets(path)


def test_zero_length_passes(tmp_path):
    path = tmp_path / "nets.csv"
    path.write_text("design,net,fanout,steiner_um,hpwl_um\na,x,1,0.0,0.0\n")
    assert wireload.read_nets(path)[0]["steiner_um"] == 0.0


# ---------------------------------------------------------------------------
# Table and slope
# ---------------------------------------------------------------------------

def test_four_nets_listed_five_averaged(table_from_cases):
    table = {entry["fanout"]: entry for entry in table_from_cases["table"]}
    assert sorted(table) == [1, 3, 4]
    assert table_from_cases["too_few"] == [{"fanout": 2, "nets": 4,
                                            "lengths_um": [10.0, 12.0, 14.0, 100.0]}]
    assert table[1]["nets"] == 5
    assert table[1]["mean_um"] == pytest.approx(6.0)
    assert table[3]["mean_um"] == pytest.approx(24.0)
    assert table[4]["mean_um"] == pytest.approx(206.0 / 6)


def test_percentiles_by_hand(table_from_cases):
    entry = table_from_cases["table"][0]
    # lengths 2, 4, 6, 8, 10: ranks 0.4 and 3.6 between neighbours
    assert entry["p10_um"] == pytest.approx(2.8)
    assert entry["p90_um"] == pytest.approx(9.2)


def test_slope_upper_half_by_hand(table_from_cases):
    # upper half of entries 1, 3, 4 is 3 and 4: (34.333 - 24) / 1
    assert table_from_cases["slope_fanouts"] == [3, 4]
    assert table_from_cases["slope_um"] == pytest.approx(206.0 / 6 - 24.0)


def test_slope_least_squares_by_hand():
    table = [{"fanout": fanout, "mean_um": length}
             for fanout, length in [(1, 5.0), (2, 9.0), (3, 10.0), (4, 14.0), (6, 20.0), (8, 31.0)]]
    # upper half 4, 6, 8 against 14, 20, 31: mean fanout 6, mean length 21.667
    # slope = ((-2)(-7.667) + 0 + 2(9.333)) / 8 = 34 / 8
    assert wireload.slope(table) == pytest.approx(34.0 / 8)
    assert [entry["fanout"] for entry in wireload.upper_half(table)] == [4, 6, 8]


def test_one_entry_cannot_give_a_slope():
    rows = [{"design": "a", "net": f"n{number}", "fanout": 1, "steiner_um": 1.0, "hpwl_um": 1.0}
            for number in range(5)]
    with pytest.raises(wireload.WireloadError, match="no slope"):
        wireload.fanout_table(rows)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def test_lookup_on_entries(table_from_cases):
    assert wireload.length_um(table_from_cases, 1) == pytest.approx(6.0)
    assert wireload.length_um(table_from_cases, 4) == pytest.approx(206.0 / 6)


def test_lookup_between_entries(table_from_cases):
    # fanout 2 lies between entries 1 (6 um) and 3 (24 um)
    assert wireload.length_um(table_from_cases, 2) == pytest.approx(15.0)


def test_lookup_in_last_interval(table_from_cases):
    assert wireload.length_um(table_from_cases, 3.5) == pytest.approx(24.0 + 0.5 * (206.0 / 6 - 24.0))


def test_lookup_past_end_with_slope(table_from_cases):
    rate = 206.0 / 6 - 24.0
    assert wireload.length_um(table_from_cases, 8) == pytest.approx(206.0 / 6 + 4 * rate)


def test_lookup_below_first_entry_clamps_at_zero(table_from_cases):
    rate = 206.0 / 6 - 24.0
    assert wireload.length_um(table_from_cases, 0.5) == pytest.approx(6.0 - 0.5 * rate)
    assert wireload.length_um(table_from_cases, 0) == 0.0


# ---------------------------------------------------------------------------
# Groups and files
# ---------------------------------------------------------------------------

def test_groups_in_library_units(table_from_cases):
    groups = {group["name"]: group for group in wireload.liberty_groups(table_from_cases)}
    assert list(groups) == ["jiload_li1", "jiload_met1", "jiload_met2"]
    # 0.89286 ohm/um is 0.00089286 kohm/um, and 84.749 aF/um is 8.4749e-5 pF/um
    assert groups["jiload_met1"]["resistance"] == pytest.approx(0.00089286)
    assert groups["jiload_met1"]["capacitance"] == pytest.approx(8.4749e-5)
    assert groups["jiload_li1"]["fanout_length"] == [(1, 6.0), (3, 24.0), (4, pytest.approx(206.0 / 6))]


def test_round_trip_through_file(tmp_path, table_from_cases):
    path = tmp_path / "wireload.json"
    path.write_text(json.dumps(table_from_cases))
    loaded = wireload.load(path)
    assert wireload.length_um(loaded, 8) == pytest.approx(wireload.length_um(table_from_cases, 8))


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("slope_um"), "cannot be read"),
    (lambda data: data["table"].reverse(), "rising order"),
    (lambda data: data["table"][0].update(mean_um=-1.0), "finite"),
    (lambda data: data["layers"]["met2"].update(c_af_per_um=0.0), "positive"),
    (lambda data: data["layers"].pop("li1"), "cannot be read"),
])
def test_garbled_wireload_fails(tmp_path, table_from_cases, change, message):
    change(table_from_cases)
    path = tmp_path / "wireload.json"
    path.write_text(json.dumps(table_from_cases))
    with pytest.raises(wireload.WireloadError, match=message):
        wireload.load(path)


def test_unreadable_wireload_fails(tmp_path):
    path = tmp_path / "wireload.json"
    path.write_text("{ not json")
    with pytest.raises(wireload.WireloadError, match="cannot be read"):
        wireload.load(path)


def test_fits_without_a_layer_fails(tmp_path):
    path = tmp_path / "fits.json"
    path.write_text(json.dumps({"layers": {"li1": {"r_ohm_per_um": 1, "c_af_per_um": 1}}}))
    with pytest.raises(wireload.WireloadError, match="per-unit R and C"):
        wireload.layer_loads(path)


def test_report_names_the_run(table_from_cases):
    placement = {"num_cores": 2, "alpha": 0.3, "tools": {"openroad": "26Q2", "yosys": "Yosys 0.69"},
                 "designs": {
        "a": {"place_seconds": 40.2, "instances": 10, "nets": 9,
              "excluded": {"power": 1, "ground": 1, "clock": 1, "no sink": 0, "no driver": 0}}}}
    report = wireload.markdown(table_from_cases, placement)
    assert "`jiload wireload`" in report and "`jiload placement`" in report
    assert "| 1 | 5 | 6.000 | 2.800 | 9.200 |" in report
    assert "| 2 | 4 | 10.0, 12.0, 14.0, 100.0 | 15.0 |" in report
    assert "OpenROAD 26Q2, Yosys 0.69" in report
    assert "| jiload_met1 | 0.89286 | 84.749 |" in report
