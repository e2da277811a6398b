# ---------------------------------------------------------------------------
# test_placement.py  Net lengths of a hand-placed design
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from jiload.wires import placement

CASE = Path(__file__).parent / "cases" / "placement" / "three_nets.def"


def platform_lefs():
    lef = placement.flow_home() / "platforms" / "sky130hd" / "lef"
    return [lef / "sky130_fd_sc_hd.tlef", lef / "sky130_fd_sc_hd_merged.lef"]


@pytest.fixture(scope="module")
def three_nets(tmp_path_factory):
    out = tmp_path_factory.mktemp("placement") / "three_nets.json"
    return placement.measure("three_nets", [*platform_lefs(), CASE], out)


def test_lengths_against_hand_values(three_nets):
    # hand values from the case's own header
    found = {net["net"]: net for net in three_nets["nets"]}
    assert sorted(found) == ["n1", "n2", "n3"]
    hand = {"n1": (1, 10.0, 10.0), "n2": (2, 40.0, 40.0), "n3": (3, 60.0, 40.0)}
    for name, (fanout, steiner, hpwl) in hand.items():
        assert found[name]["fanout"] == fanout
        assert found[name]["steiner_um"] == pytest.approx(steiner, abs=1e-3)
        assert found[name]["hpwl_um"] == pytest.approx(hpwl, abs=1e-3)


def test_left_out_nets_counted(three_nets):
    excluded = three_nets["excluded"]
    assert (excluded["power"], excluded["ground"], excluded["clock"], excluded["no sink"]) == (1, 1, 1, 1)


def test_missing_def_fails(tmp_path):
    with pytest.raises(placement.PlacementError, match="net measurement failed"):
        placement.measure("none", [*platform_lefs(), tmp_path / "none.def"], tmp_path / "none.json")


def test_missing_design_config_fails(tmp_path):
    with pytest.raises(placement.PlacementError, match="config.mk is missing"):
        placement.place(tmp_path, tmp_path / "work", 1)


def test_nets_file_columns(tmp_path):
    path = tmp_path / "nets.csv"
    placement.write_nets([{"design": "d", "net": "n1", "fanout": 2, "steiner_um": 1.23456,
                           "hpwl_um": 1.0}], path)
    assert path.read_text() == "design,net,fanout,steiner_um,hpwl_um\nd,n1,2,1.2346,1.0000\n"


def test_tool_without_a_version_fails():
    with pytest.raises(placement.PlacementError, match="gave no version"):
        placement.tool_version(["false"])
