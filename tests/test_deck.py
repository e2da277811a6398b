# ---------------------------------------------------------------------------
# test_deck.py  Cell testbench decks and library thresholds
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from jiload.characterize import deck
from jiload.characterize.deck import DeckError
from jiload.corners import corner
from jiload.liberty import reader, writer

CASES = Path(__file__).parent / "cases" / "spice"
TT = corner("tt_025C_1v80")
NAND2 = CASES / "nand2.spice"


def render_nand2(tmp_path, inputs=("A", "B"), outputs=("Y",)):
    return deck.render("test_nand2", NAND2, tmp_path / "models.spice", TT, list(inputs),
                       list(outputs))


# ---------------------------------------------------------------------------
# Port checks
# ---------------------------------------------------------------------------

def test_port_that_is_neither_pin_nor_supply_fails(tmp_path):
    with pytest.raises(DeckError, match="test_inv has ports SLEEP that are neither"):
        deck.render("test_inv", CASES / "stray_port.spice", tmp_path / "models.spice", TT,
                    ["A"], ["Y"])


def test_missing_pin_fails(tmp_path):
    with pytest.raises(DeckError, match="test_nand2 netlist lacks pins C"):
        render_nand2(tmp_path, inputs=("A", "B", "C"))


def test_missing_subckt_fails(tmp_path):
    with pytest.raises(DeckError, match="holds no .subckt test_nor2"):
        deck.render("test_nor2", NAND2, tmp_path / "models.spice", TT, ["A", "B"], ["Y"])


# ---------------------------------------------------------------------------
# Rendered deck
# ---------------------------------------------------------------------------

def test_deck_has_a_source_per_input_and_a_load_per_output(tmp_path):
    text = render_nand2(tmp_path)
    lines = text.splitlines()

    sources = [line for line in lines if "pwl(" in line.lower()]
    assert len(sources) == 2
    for pin, line in zip(("A", "B"), sources):
        low, high = deck.level_parameters(pin)
        assert line.split()[:3] == [deck.source(pin), deck.node(pin), "0"]
        assert f"{{{low}}}" in line and f"{{{high}}}" in line
        assert f".param {low}=0 {high}=0" in lines

    loads = [line for line in lines if line.lower().startswith("c_")]
    assert loads == [f"c_y {deck.node('Y')} 0 {{{deck.load_parameter('Y')}}}"]
    assert f".param {deck.load_parameter('Y')}=1e-15" in lines


def test_deck_connects_supplies_and_pins(tmp_path):
    text = render_nand2(tmp_path)
    instance = next(line for line in text.splitlines() if line.startswith("xdut "))
    assert instance.split() == ["xdut", "n_a", "n_b", "vgnd", "vgnd", "vpwr", "vpwr", "n_y",
                                "test_nand2"]
    assert re.search(r"^vpwr vpwr 0 \{vdd\}$", text, re.MULTILINE)
    assert f".param vdd={TT.vdd:g} " in text
    assert f".temp {TT.temp:g}" in text


def test_deck_includes_absolute_paths(tmp_path):
    text = render_nand2(tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* jiload cell testbench test_nand2"
    includes = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include")]
    assert includes == [(tmp_path / "models.spice").resolve(), NAND2.resolve()]
    assert lines[-1] == ".end"


# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------

def test_ramp_time():
    assert deck.ramp_time(100e-12) == pytest.approx(100e-12 / 0.6, rel=1e-12)


def minimal_cell():
    pg_pins = [{"name": name, "pg_type": kind, "voltage_name": name}
               for name, kind in (("VGND", "primary_ground"), ("VNB", "pwell"),
                                  ("VPB", "nwell"), ("VPWR", "primary_power"))]
    pins = [{"name": "A", "direction": "input", "capacitance": 0.0024, "max_transition": 1.5},
            {"name": "Y", "direction": "output", "function": "!A"}]
    return {"name": "test_inv", "area": 3.75, "pg_pins": pg_pins, "pins": pins}


def test_thresholds_match_the_written_library(tmp_path):
    path = tmp_path / "thresholds.lib"
    writer.write_library(path, TT, [minimal_cell()], command="pytest thresholds")
    settings = reader.library_settings(reader.read_liberty(path, cache_dir=tmp_path / "cache"))

    for edge in ("rise", "fall"):
        assert settings[f"input_threshold_pct_{edge}"] / 100 == deck.THRESHOLDS["delay_in"]
        assert settings[f"output_threshold_pct_{edge}"] / 100 == deck.THRESHOLDS["delay_out"]
        assert settings[f"slew_lower_threshold_pct_{edge}"] / 100 == deck.THRESHOLDS["slew_low"]
        assert settings[f"slew_upper_threshold_pct_{edge}"] / 100 == deck.THRESHOLDS["slew_high"]
    assert settings["slew_derate_from_library"] == deck.THRESHOLDS["slew_derate"]
    assert deck.THRESHOLDS == {"delay_in": 0.5, "delay_out": 0.5, "slew_low": 0.2,
                               "slew_high": 0.8, "slew_derate": 1.0}
