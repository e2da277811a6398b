# ---------------------------------------------------------------------------
# test_models.py  Short model include against the whole kit section
# ---------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import pytest

from jiload import cli, kit
from jiload.characterize import deck, timing
from jiload.characterize import run as characterise
from jiload.corners import CORNERS, corner
from jiload.extract.cells import extract_all, lef_sizes
from jiload.liberty import reader
from jiload.spice import measure, models, pool
from jiload.spice.ngspice import Session

TT = corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"

# operating point of the comparison
RAMP = 100e-12
LOAD = 5e-15
STEP = 1e-12
STOP = 1.5e-9


def include_paths(text):
    return [Path(match) for match in re.findall(r"^\.include\s+(\S+)$", text, re.MULTILINE)]


def new_session(folder):
    # The session changes the working folder of the whole process, so it is put back.
    working = os.getcwd()
    try:
        return Session(str(folder))
    finally:
        os.chdir(working)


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


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_include_ends_with_the_legacy_corner_file(name):
    # the legacy corner file alone holds the special_nfet_01v8 of dfxtp_1
    chosen = corner(name)
    paths = include_paths(models.include_text(chosen))
    assert paths[-1] == kit.combined_models() / "corners" / f"{chosen.process}.spice"
    assert paths[-1].is_file()
    assert "special_nfet_01v8" in paths[-1].read_text()
    assert [path.name for path in paths].count(f"{chosen.process}.spice") == 1


def test_unknown_kit_stops_the_flop_before_any_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("JILOAD_JOBS", "1")
    wireload = tmp_path / "wireload.json"
    layer = {"r_ohm_per_um": 12.0, "c_af_per_um": 80.0}
    wireload.write_text(json.dumps({"table": [{"fanout": 1, "mean_um": 5.0},
                                              {"fanout": 2, "mean_um": 9.0}],
                                    "slope_um": 4.0,
                                    "layers": {"li1": layer, "met1": layer, "met2": layer}}))
    out = tmp_path / "out"
    arguments = ["lib", "--kit", "nokit", "--cells", "dfxtp_1", "--extracted", str(out / "extracted"),
                 "--out", str(out / "lib"), "--report", str(out / "lib" / "report.md"),
                 "--cache", str(out / "cache"), "--run", str(out / "run"),
                 "--wireload", str(wireload)]
    with pytest.raises(kit.KitError, match="nokit"):
        cli.main(arguments)
    assert not out.exists()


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


# ---------------------------------------------------------------------------
# Flip-flop clock to output
# ---------------------------------------------------------------------------

# clock slew and load of the comparison
CLOCK_SLEW = 100e-12
FLOP_LOAD = 5e-15


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    base = tmp_path_factory.mktemp("flop")
    summaries, failures = extract_all(["dfxtp_1"], base / "extracted", base / "magic")
    assert not failures, failures
    library = reader.read_liberty(kit.kit_liberty(TT))
    spec = characterise.cell_spec(library, reader.library_settings(library), DFXTP,
                                  lef_sizes(kit.kit_lef()))
    return base, Path(summaries[DFXTP].netlist), spec, new_session(base / "run")


def clock_to_output(session, spec, netlist, include, level):
    """Outcome of one clock-to-Q point of the flow, with D at level."""
    cell_sweep = characterise.sweeps_for(spec, netlist, include, TT)
    point = timing.point_for(cell_sweep, ("CLK", (("D", level),), "rise", CLOCK_SLEW, FLOP_LOAD))
    assert point.measure == "edges"
    [outcome], _ = pool.serve_batch(pool.Batch(DFXTP, cell_sweep.deck, [point]), session)
    return outcome


def test_short_include_matches_whole_section_on_the_flop(flop):
    base, netlist, spec, session = flop
    short = models.write(TT, base / "short")
    full = base / "full.spice"
    full.write_text(models.full_include_text(TT))

    figures = {}
    for name, include in (("short", short), ("full", full)):
        for level, edge in ((0, "fall"), (1, "rise")):
            outcome = clock_to_output(session, spec, netlist, include, level)
            assert outcome.error is None, outcome.error
            result = outcome.result["Q"]
            figures[name, level] = (f"{result['delay']:.6e}", f"{result['slew']:.6e}")
            print(f"dfxtp_1 CLK rise to Q {edge}, {name:5} include: delay {figures[name, level][0]} s "
                  f"slew {figures[name, level][1]} s")
    for level in (0, 1):
        assert figures["short", level] == figures["full", level]


def test_flop_deck_without_its_models_fails_to_load(flop):
    base, netlist, spec, session = flop
    fets_only = base / "fets_only.spice"
    fets_only.write_text("".join(line + "\n" for line in models.include_text(TT).splitlines()
                                 if "/corners/" not in line))
    for include, cause in ((base / "absent.spice", "Could not find include file"),
                           (fets_only, "special_nfet_01v8")):
        outcome = clock_to_output(session, spec, netlist, include, 1)
        assert outcome.result is None
        assert outcome.error.startswith("deck did not load")
        assert cause in outcome.error

    # the session recovers for the next deck
    outcome = clock_to_output(session, spec, netlist, models.write(TT, base / "short"), 1)
    assert outcome.error is None, outcome.error
    assert outcome.result["Q"]["delay"] > 0
