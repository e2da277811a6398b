# ---------------------------------------------------------------------------
# test_models.py  Short model include against the whole kit section
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from jiload import kit
from jiload.characterize import deck
from jiload.corners import corner
from jiload.extract.cells import extract_all
from jiload.spice import measure, models
from jiload.spice.ngspice import Session

TT = corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"

# operating point of the comparison
RAMP = 100e-12
LOAD = 5e-15
STEP = 1e-12
STOP = 1.5e-9


def include_paths(text):
    return [Path(match) for match in re.findall(r"^\.include\s+(\S+)$", text, re.MULTILINE)]


# ---------------------------------------------------------------------------
# Include text
# ---------------------------------------------------------------------------

def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        models.include_text(TT, "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        models.full_include_text(TT, "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        models.write(TT, tmp_path, "nokit")
    assert not list(tmp_path.iterdir())


def test_tt_include_names_kit_files():
    text = models.include_text(TT)
    paths = include_paths(text)
    names = [path.name for path in paths]
    assert "parameters_fet_tt.spice" in names
    assert "models_fet.spice" in names
    for path in paths:
        assert path.is_absolute()
        assert path.is_file()
        assert path.parent.parent == kit.combined_models()


def test_write_keeps_an_unchanged_file(tmp_path):
    path = models.write(TT, tmp_path)
    assert path.read_text() == models.include_text(TT)
    stamp = path.stat().st_mtime_ns
    assert models.write(TT, tmp_path) == path
    assert path.stat().st_mtime_ns == stamp


# ---------------------------------------------------------------------------
# One point with each include
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    base = tmp_path_factory.mktemp("models")
    summaries, failures = extract_all(["inv_1"], base / "extracted", base / "magic")
    assert not failures, failures
    return base, Path(summaries[INV].netlist)


def falling_delay(session, deck_text):
    session.load(deck_text)
    session.alterparam(a_from=0.0, a_to=TT.vdd, ramp=RAMP, cload_y=LOAD)
    session.reset()
    session.tran(STEP, STOP, STEP)
    result = measure.edge(session.vector("time"), session.vector(deck.node("A")),
                          session.vector(deck.node("Y")), TT.vdd, "rise", "fall",
                          deck.THRESHOLDS, deck.START)
    return result["delay"]


def test_short_include_matches_whole_section(inverter):
    base, netlist = inverter
    short = models.write(TT, base / "short")
    full = base / "full.spice"
    full.write_text(models.full_include_text(TT))

    # The session changes the working folder of the whole process, so it is put back.
    working = os.getcwd()
    try:
        session = Session(str(base / "run"))
    finally:
        os.chdir(working)

    delays = {}
    for name, include in (("short", short), ("full", full)):
        text = deck.render(INV, netlist, include, TT, ["A"], ["Y"])
        delays[name] = f"{falling_delay(session, text):.6e}"
        print(f"inv_1 A rise to Y fall, {name:5} include: {delays[name]} s")
    assert delays["short"] == delays["full"]
