# ---------------------------------------------------------------------------
# test_wires.py  Wire extraction, fits, hand values and playback
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from jiload.extract import wires as extraction
from jiload.extract.cells import ExtractError
from jiload.extract.wires import Network, Wire
from jiload.spice import measure
from jiload.wires import fit, playback, techfile
from jiload.wires import run as wires_run

CASES = Path(__file__).parent / "cases" / "wires"

# met1 20 um as Magic 8.3.629 extracted it with 1 um taps (tests/cases/wires/met1_20um.*)
MET1_20_OHM = (20.0 - 0.14) / 0.14 * 0.125
MET1_20_FF = 1.70634


# ---------------------------------------------------------------------------
# Line fit
# ---------------------------------------------------------------------------

def test_fit_recovers_a_known_line():
    lengths = [10, 20, 50, 100, 200]
    line = fit.fit_line(lengths, [3.0 + 0.5 * length for length in lengths])
    assert line.intercept == pytest.approx(3.0, abs=1e-9)
    assert line.slope == pytest.approx(0.5, rel=1e-12)
    assert line.residuals == [0.0] * len(lengths)
    assert line(1000) == pytest.approx(503.0)


def test_fit_of_scattered_points_by_hand():
    # points (1, 1), (2, 3), (3, 2): slope 0.5 and intercept 1 by the normal equations
    line = fit.fit_line([1, 2, 3], [1, 3, 2])
    assert line.slope == pytest.approx(0.5)
    assert line.intercept == pytest.approx(1.0)
    assert line.residuals == pytest.approx([-0.5, 1.0, -0.5])
    assert line.largest_residual() == pytest.approx((2.0, 1.0, 1.0 / 3.0))


@pytest.mark.parametrize("values, expected", [
    ([10.2, 19.7, 30.0], (20.0, -0.3)),
    ([9.7, 20.2, 30.0], (10.0, -0.3)),
    ([10.3, 19.8, 30.0], (10.0, 0.3)),
    ([10.0, 19.8, 30.3], (30.0, 0.3)),
])
def test_largest_residual_in_either_order(values, expected):
    line = fit.Line(0.0, 1.0, [10.0, 20.0, 30.0], values)
    length, residual, share = line.largest_residual()
    assert (length, residual) == pytest.approx(expected)
    assert share == pytest.approx(residual / values[[10.0, 20.0, 30.0].index(length)])


def test_round_off_residual_is_zero():
    line = fit.Line(0.0, 1.0, [10.0, 1000.0], [10.0 + 1e-13, 1000.0])
    assert line.residuals == [0.0, 0.0]
    line = fit.Line(0.0, 1.0, [10.0, 1000.0], [10.0 + 1e-8, 1000.0])
    assert line.residuals[0] == pytest.approx(1e-8)


@pytest.mark.parametrize("lengths, values, message", [
    ([10, 10], [1, 2], "two distinct"),
    ([10], [1], "two distinct"),
    ([10, 20], [1], "2 lengths and 1 values"),
    ([10, 20], [1, -2], "not a positive"),
    ([10, 20], [1, float("nan")], "not a positive"),
    ([10, 20], [2, 1], "slope"),
])
def test_fit_rejects_bad_points(lengths, values, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit_line(lengths, values)


def test_unseen_error_by_hand():
    line = fit.Line(2.0, 3.0, [], [])
    assert fit.unseen_error(line, 10.0, 32.0) == 0.0
    assert fit.unseen_error(line, 10.0, 31.0) == pytest.approx(1.0 / 31.0)
    assert fit.unseen_error(line, 10.0, 33.0) == pytest.approx(-1.0 / 33.0)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.unseen_error(line, 10.0, 0.0)


# ---------------------------------------------------------------------------
# Wire list
# ---------------------------------------------------------------------------

def test_default_wire_list():
    wires = extraction.wire_list()
    assert len(wires) == 30
    for layer in ("li1", "met1", "met2"):
        own = [wire for wire in wires if wire.layer == layer]
        assert sorted(wire.length for wire in own if wire.role == "fit") == \
            [10, 20, 50, 100, 200, 500, 1000]
        assert sorted(wire.length for wire in own if wire.role == "unseen") == [30, 300, 700]
    assert Wire("li1", 700.0, "unseen").name == "wire_li1_700um"
    assert Wire("met1", 12.5, "unseen").name == "wire_met1_12p5um"


def test_unseen_length_just_inside_the_longest_passes():
    extraction.check_wire_list(extraction.wire_list() + [Wire("met1", 999.99, "unseen")])


def test_length_just_past_the_longest_fails():
    wires = extraction.wire_list() + [Wire("met1", 1000.01, "unseen")]
    with pytest.raises(ExtractError, match="wire_met1_1000p01um.*outside"):
        extraction.check_wire_list(wires)


def test_missing_layer_fails():
    wires = [wire for wire in extraction.wire_list() if wire.layer != "met2"]
    with pytest.raises(ExtractError, match="no wire on met2"):
        extraction.check_wire_list(wires)
    with pytest.raises(ExtractError, match="no wire on met2"):
        extraction.wire_list(layers=("li1", "met1"))


@pytest.mark.parametrize("extra, message", [
    (Wire("met1", 10.0, "fit"), "listed twice"),
    (Wire("met3", 10.0, "fit"), "unknown layer"),
    (Wire("met1", 0.2, "fit"), "too short"),
    (Wire("met1", 15.0, "spare"), "unknown role"),
])
def test_bad_wire_list_entries_fail(extra, message):
    with pytest.raises(ExtractError, match=message):
        extraction.check_wire_list(extraction.wire_list() + [extra])


def test_one_fit_length_fails():
    with pytest.raises(ExtractError, match="at least two"):
        extraction.wire_list(fit=(1000,), unseen=())
    with pytest.raises(ExtractError, match="empty"):
        extraction.check_wire_list([])


# ---------------------------------------------------------------------------
# Magic output
# ---------------------------------------------------------------------------

def test_recorded_extraction_reads():
    assert extraction.read_capacitance(CASES / "met1_20um.ext") == pytest.approx(MET1_20_FF)
    network = extraction.read_network(CASES / "met1_20um.res.ext")
    assert len(network.nodes) == 21 and len(network.resistors) == 20
    assert network.locations["A"] == (0, 0)
    assert network.locations["T1"] == (200, 0)
    assert network.locations["B"] == (3972, 0)
    assert network.resistance("A", "B") == pytest.approx(MET1_20_OHM, rel=1e-5)
    assert network.resistance("B", "A") == pytest.approx(MET1_20_OHM, rel=1e-5)


@pytest.mark.parametrize("name, message", [
    ("garbled.res.ext", "unparsed resistance"),
    ("short_line.res.ext", "unparsed resist line"),
    ("zero.res.ext", "not positive"),
    ("stray_line.res.ext", "line 43: unparsed line 'port A 1"),
    ("missing.res.ext", "is missing"),
])
def test_broken_resistance_extraction_fails(name, message):
    with pytest.raises(ExtractError, match=message):
        extraction.read_network(CASES / name)


def test_no_resistance_between_the_labels_fails():
    network = extraction.read_network(CASES / "open.res.ext")
    with pytest.raises(ExtractError, match="no resistive path from A to B"):
        network.resistance("A", "B")
    with pytest.raises(ExtractError, match="node C is not"):
        extraction.read_network(CASES / "met1_20um.res.ext").resistance("A", "C")


@pytest.mark.parametrize("name, message", [
    ("no_capacitance.ext", "no capacitance"),
    ("garbled.ext", "unparsed node line"),
    ("no_scale.ext", "no scale line"),
    ("two_nodes.ext", "2 nodes"),
    ("missing.ext", "is missing"),
])
def test_broken_capacitance_extraction_fails(name, message):
    with pytest.raises(ExtractError, match=message):
        extraction.read_capacitance(CASES / name)


def test_parallel_resistors_by_nodal_analysis():
    network = Network(["A", "M", "B"], [("A", "M", 2.0), ("A", "M", 2.0), ("M", "B", 3.0)])
    assert network.resistance("A", "B") == pytest.approx(4.0)


def test_failed_wire_names_itself(tmp_path, monkeypatch):
    wire = Wire("met1", 20.0, "fit")

    def fake_magic(wire, work, kit_name="sky130A"):
        work = Path(work)
        work.mkdir(parents=True)
        (work / f"{wire.name}.ext").write_text((CASES / "met1_20um.ext").read_text())
        (work / f"{wire.name}.res.ext").write_text((CASES / "open.res.ext").read_text())
        (work / "magic.log").write_text("Magic 8.3 revision 629\n")
        return work, work / "magic.log"

    monkeypatch.setattr(extraction, "run_magic", fake_magic)
    with pytest.raises(ExtractError, match="wire_met1_20um: no resistive path"):
        extraction.extract_wire(wire, tmp_path)


@pytest.fixture(scope="module")
def magic_wires(tmp_path_factory):
    run = tmp_path_factory.mktemp("wires")
    return {wire.length: extraction.extract_wire(wire, run)[0]
            for wire in (Wire("met1", 10.0, "fit"), Wire("met1", 100.0, "fit"))}


def test_magic_wire_against_hand_values(magic_wires):
    # One square between the label centres less than the drawn length, and the
    # two end faces each add one width of perimeter capacitance.
    hand = techfile.hand_values("met1", 0.14)
    for length, result in magic_wires.items():
        ohms = hand.r_ohm_per_um * (length - 0.14)
        farads = (hand.c_af_per_um * length + 2 * 0.14 * hand.perimeter_af_um) * 1e-3
        assert result.resistance_ohm == pytest.approx(ohms, rel=1e-4)
        assert result.capacitance_ff == pytest.approx(farads, rel=1e-4)
    assert len(magic_wires[100.0].network.resistors) == 100
    assert len(magic_wires[10.0].network.resistors) == 10


# ---------------------------------------------------------------------------
# Hand values from the technology file
# ---------------------------------------------------------------------------

def test_kit_hand_values():
    met1 = techfile.hand_values("met1", 0.14)
    assert (met1.sheet_mohm, met1.area_af_um2, met1.perimeter_af_um) == (125.0, 25.78, 40.57)
    assert met1.r_ohm_per_um == pytest.approx(0.125 / 0.14)
    assert met1.c_af_per_um == pytest.approx(25.78 * 0.14 + 2 * 40.57)
    li1 = techfile.hand_values("li1", 0.17)
    assert li1.r_ohm_per_um == pytest.approx(12.8 / 0.17)


def test_variant_and_style_choice():
    values = techfile.hand_values("met1", 0.5, CASES / "variants.tech")
    assert values.sheet_mohm == 100.0
    assert values.c_af_per_um == pytest.approx(20.0 * 0.5 + 2 * 30.0)


@pytest.mark.parametrize("name, message", [
    ("no_perimeter.tech", "no perimeter"),
    ("twice.tech", "second sheet"),
    ("no_extract.tech", "no extract section"),
    ("garbled_value.tech", "unparsed value"),
    ("missing.tech", "is missing"),
])
def test_broken_technology_file_fails(name, message):
    with pytest.raises(techfile.TechError, match=message):
        techfile.hand_values("met1", 0.14, CASES / name)


def test_unknown_layer_has_no_hand_values():
    with pytest.raises(techfile.TechError, match="met5"):
        techfile.hand_values("met5", 1.6)


@pytest.mark.parametrize("fitted, passed", [
    (1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False),
])
def test_hand_bound_either_side(fitted, passed):
    assert techfile.within_hand_bound(fitted, 1.0) is passed


def test_hand_difference_of_a_factor_of_two_fails():
    assert not techfile.within_hand_bound(2.0, 1.0)
    assert not techfile.within_hand_bound(0.5, 1.0)
    with pytest.raises(techfile.TechError):
        techfile.hand_difference(1.0, 0.0)


# ---------------------------------------------------------------------------
# Playback
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reference, played, passed", [
    (100e-12, 104e-12, True),
    (104e-12, 100e-12, True),
    (100e-12, 106e-12, False),
    (106e-12, 100e-12, False),
    (10e-12, 11.9e-12, True),
    (11.9e-12, 10e-12, True),
    (10e-12, 12.1e-12, False),
    (12.1e-12, 10e-12, False),
])
def test_playback_bound_in_either_order(reference, played, passed):
    assert playback.agrees(reference, played) is passed


@pytest.mark.parametrize("reference, played", [
    (float("nan"), 1e-12), (1e-12, float("inf")), (0.0, 1e-12), (1e-12, -1e-12), (None, 1e-12),
])
def test_playback_rejects_garbled_figures(reference, played):
    with pytest.raises(playback.PlaybackError):
        playback.agrees(reference, played)


def test_spread_gives_half_segments():
    rc = playback.spread([("a", "b", 1.0), ("b", "c", 1.0), ("c", "d", 1.0)], 6.0, "a", "d")
    assert rc.capacitors == pytest.approx({"a": 1.0, "b": 2.0, "c": 2.0, "d": 1.0})
    with pytest.raises(playback.PlaybackError, match="node e"):
        playback.spread([("a", "b", 1.0)], 6.0, "a", "e")
    with pytest.raises(playback.PlaybackError, match="no capacitance"):
        playback.spread([("a", "b", 1.0)], 0.0, "a", "b")


def test_extracted_capacitance_goes_by_location():
    network = extraction.read_network(CASES / "met1_20um.res.ext")
    rc = playback.extracted(network, 20.0, 20.0, 0.14)
    # label centres at 0.07, 1.07, ..., 19.07 and 19.93 um; 1 fF per um
    assert rc.capacitors["A"] == pytest.approx(0.57)
    assert rc.capacitors["T1"] == pytest.approx(1.0)
    assert rc.capacitors["T19"] == pytest.approx(0.5 + 0.43)
    assert rc.capacitors["B"] == pytest.approx(0.5)
    assert rc.capacitance == pytest.approx(20.0)
    assert rc.resistance == pytest.approx(MET1_20_OHM, rel=1e-5)


def straight(locations):
    names = list(locations)
    resistors = [(one, other, 1.0) for one, other in zip(names, names[1:])]
    return Network(names, resistors, locations)


@pytest.mark.parametrize("locations, message", [
    ({"A": (0, 0), "T1": (200, 5), "B": (400, 0)}, "one straight wire"),
    ({"A": (400, 0), "T1": (200, 0), "B": (0, 0)}, "does not lie past"),
    ({"A": (0, 0), "T1": (500, 0), "B": (400, 0)}, "outside the wire"),
    ({"A": (0, 0), "T1": (200, 0), "T2": (200, 0), "B": (400, 0)}, "share a location"),
])
def test_extracted_network_out_of_shape_fails(locations, message):
    with pytest.raises(playback.PlaybackError, match=message):
        playback.extracted(straight(locations), 1.0, 2.14, 0.14)


def test_extracted_node_without_location_fails():
    network = straight({"A": (0, 0), "B": (400, 0)})
    network.nodes.append("T1")
    with pytest.raises(playback.PlaybackError, match="T1 has no location"):
        playback.extracted(network, 1.0, 2.14, 0.14)


def li1_700_reference():
    # li1 700 um as Magic draws it: 1 um taps, 200 internal units to the um
    width, sheet = 0.17, 12.8
    locations = {"A": (0, 0)}
    locations.update({f"T{index}": (200 * index, 0) for index in range(1, 700)})
    locations["B"] = (round((700.0 - width) * 200), 0)
    names = list(locations)
    resistors = [(one, other, sheet * (locations[other][0] - locations[one][0]) / 200 / width)
                 for one, other in zip(names, names[1:])]
    return playback.extracted(Network(names, resistors, locations), 61.3956, 700.0, width)


def test_playback_catches_a_ladder_with_its_capacitance_at_the_far_end():
    reference = playback.simulate(li1_700_reference(), "unit li1 reference")
    ladder = playback.ladder(52693.1, 61.3956, 700.0)
    good = playback.simulate(ladder, "unit li1 ladder")
    ladder.capacitors = {name: 0.0 for name in ladder.capacitors}
    ladder.capacitors[ladder.far] = 61.3956
    bad = playback.simulate(ladder, "unit li1 far-end ladder")
    for name in ("delay", "slew"):
        assert playback.agrees(reference[name], good[name])
        assert not playback.agrees(reference[name], bad[name])


@pytest.mark.parametrize("length, segments", [(700.0, 70), (705.0, 71), (10.0, 1), (4.0, 1)])
def test_ladder_segments(length, segments):
    rc = playback.ladder(70.0, 7.0, length)
    assert len(rc.resistors) == segments
    assert rc.resistance == pytest.approx(70.0)
    assert rc.capacitance == pytest.approx(7.0)


def test_deck_names_both_ends():
    deck = playback.render(playback.ladder(100.0, 10.0, 20.0), "unit")
    assert "r1 n_near n_1 50" in deck
    assert "r2 n_1 n_far 50" in deck
    assert "rsource n_in n_near {rsource}" in deck
    assert deck.count("\nc") == 3


def modal_far_end(rc, times):
    """Far-end voltage of an RC network under the playback ramp, by its modes."""
    names = sorted({name for first, second, _ in rc.resistors for name in (first, second)})
    index = {name: position for position, name in enumerate(names)}
    size = len(names)
    conductance = np.zeros((size, size))
    for first, second, ohms in rc.resistors:
        i, j = index[first], index[second]
        conductance[[i, j], [i, j]] += 1.0 / ohms
        conductance[i, j] -= 1.0 / ohms
        conductance[j, i] -= 1.0 / ohms
    near = index[rc.near]
    conductance[near, near] += 1.0 / playback.SOURCE_OHM
    drive = np.zeros(size)
    drive[near] = 1.0 / playback.SOURCE_OHM
    scale = 1.0 / np.sqrt(np.array([rc.capacitors[name] * 1e-15 for name in names]))

    rates, modes = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
    weights = modes.T @ (scale * drive)
    far = scale[index[rc.far]] * modes[index[rc.far], :]

    def unit_ramp(t):
        t = np.clip(t, 0.0, None)[:, None]
        return (t - (1.0 - np.exp(-rates * t)) / rates) / rates

    local = times - playback.START
    response = (unit_ramp(local) - unit_ramp(local - playback.RAMP)) / playback.RAMP
    return playback.VDD * response @ (weights * far)


def test_playback_against_a_second_simulation():
    # met1 700 um as the fitted ladder, simulated by ngspice and by its modes
    rc = playback.ladder(624.875, 59.3358, 700.0)
    ngspice = playback.simulate(rc, "unit ladder")
    step, stop = playback.time_axis(rc)
    times = np.linspace(0.0, stop, 200001)
    source = playback.VDD * np.clip((times - playback.START) / playback.RAMP, 0.0, 1.0)
    modal = measure.edge(times, source, modal_far_end(rc, times), playback.VDD, "rise", "rise",
                         playback.THRESHOLDS, playback.START)
    assert ngspice["delay"] == pytest.approx(modal["delay"], rel=0.005)
    assert ngspice["slew"] == pytest.approx(modal["slew"], rel=0.005)
    # Sakurai's 50% step delay of a driven line, by hand; the ramp is short
    # beside the time constant and is measured from its own 50%
    hand = (0.377 * 624.875 + 0.693 * playback.SOURCE_OHM) * 59.3358e-15
    assert ngspice["delay"] == pytest.approx(hand, rel=0.05)


# ---------------------------------------------------------------------------
# Misses and the pending list
# ---------------------------------------------------------------------------

def record_with(hand_passed, playback_passed):
    figures = {
        "hand": {"passed": hand_passed, "r_difference": 0.03, "c_difference": 0.0},
        "playback": {"passed": playback_passed, "delay": {"difference": 0.07},
                     "slew": {"difference": -0.01}},
    }
    return {"layers": {"met1": figures}}


def test_misses_are_named_by_layer():
    assert wires_run.misses(record_with(True, True)) == {}
    found = wires_run.misses(record_with(False, False))
    assert set(found) == {"flow:wires:hand:met1", "flow:wires:playback:met1"}
    assert "+3.000%" in found["flow:wires:hand:met1"]
    assert "+7.000%" in found["flow:wires:playback:met1"]


@pytest.mark.parametrize("share, text", [
    (-1e-9, "0.000%"), (1e-9, "0.000%"), (0.012345, "+1.234%"), (-0.5, "-50.000%"),
])
def test_percent_has_no_negative_zero(share, text):
    assert wires_run.percent(share) == text
