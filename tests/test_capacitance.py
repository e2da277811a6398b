# ---------------------------------------------------------------------------
# test_capacitance.py  Pin capacitance against a small-signal sweep
# ---------------------------------------------------------------------------

import math
import os
from pathlib import Path
from string import Template

import numpy as np
import pytest

from jiload import kit
from jiload.characterize import capacitance, deck, timing
from jiload.characterize import run as characterise
from jiload.characterize.function import FunctionError
from jiload.corners import corner
from jiload.extract.cells import extract_all, lef_sizes
from jiload.liberty import reader
from jiload.spice import models, pool
from jiload.spice.ngspice import Session

TT = corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
AC_DECK = Path(__file__).parent / "cases" / "capacitance" / "ebufn_2_z_ac.spice"

# smallest load of the kit's inv_1 grid, as in the library run
LOAD = 0.5e-15

# small-signal sweep
LEVELS = 37
FREQUENCY = 1e6

AGREEMENT = 0.10


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    base = tmp_path_factory.mktemp("capacitance")
    summaries, failures = extract_all(["inv_1"], base / "extracted", base / "magic")
    assert not failures, failures
    include = models.write(TT, base / "models")
    text = deck.render(INV, Path(summaries[INV].netlist), include, TT, ["A"], ["Y"])

    # The session changes the working folder of the whole process, so it is put back.
    working = os.getcwd()
    try:
        session = Session(str(base / "run"))
    finally:
        os.chdir(working)
    return session, text


def charge_over_swing(session, text):
    sweep = timing.CellSweep(INV, text, ["A"], ["Y"], TT.vdd, [])
    points = [capacitance.point(sweep, "A", {}, edge, LOAD, tag=(INV, "A", (), edge))
              for edge in ("rise", "fall")]
    outcomes, _ = pool.serve_batch(pool.Batch(INV, text, points), session)
    figures, errors = capacitance.pin_figures({outcome.tag: outcome for outcome in outcomes},
                                              ["A"], TT.vdd)
    assert not errors, errors
    return figures["A"]


def small_signal_charge(session, text):
    """Integral of Im(I)/(2 pi f) over the input's DC level, from 0 to vdd."""
    prefix = deck.source("A") + " "
    lines = [line + " ac 1" if line.startswith(prefix) else line for line in text.splitlines()]
    assert sum(line.endswith(" ac 1") for line in lines) == 1
    session.load("\n".join(lines))

    low, high = deck.level_parameters("A")
    levels = np.linspace(0.0, TT.vdd, LEVELS)
    capacitances = []
    for level in levels:
        session.alterparam(**{low: level, high: level, deck.load_parameter("Y"): LOAD})
        session.reset()
        session.ac(1, FREQUENCY, FREQUENCY)
        assert session.vector("frequency").real[0] == pytest.approx(FREQUENCY)
        # the branch current flows into the source, so the cell draws its negative
        current = -session.vector(deck.source("A") + "#branch")[0]
        capacitances.append(current.imag / (2.0 * math.pi * FREQUENCY))
    return float(np.trapezoid(capacitances, levels))


def test_charge_over_swing_matches_small_signal(bench):
    session, text = bench
    figures = charge_over_swing(session, text)
    reference = small_signal_charge(session, text) / TT.vdd
    print(f"inv_1 A  rise {figures['rise_capacitance'] * 1e15:.4f} fF  "
          f"fall {figures['fall_capacitance'] * 1e15:.4f} fF  "
          f"small-signal {reference * 1e15:.4f} fF")
    for edge in ("rise_capacitance", "fall_capacitance"):
        assert figures[edge] == pytest.approx(reference, rel=AGREEMENT)


# ---------------------------------------------------------------------------
# Disabled three-state output
# ---------------------------------------------------------------------------

# DC levels of the output for the small-signal mean
OUTPUT_LEVELS = [share * TT.vdd for share in (0.0, 0.25, 0.5, 0.75, 1.0)]


def test_disabling_states_of_ebufn():
    assert capacitance.disabling_states(["A", "TE_B"], "(TE_B)") == [
        (("A", 0), ("TE_B", 1)), (("A", 1), ("TE_B", 1))]
    assert capacitance.disabling_states(["TE_B", "A"], "TE_B") == [
        (("A", 0), ("TE_B", 1)), (("A", 1), ("TE_B", 1))]


def test_disabling_states_of_an_active_high_enable():
    assert capacitance.disabling_states(["A", "EN"], "!EN") == [
        (("A", 0), ("EN", 0)), (("A", 1), ("EN", 0))]


@pytest.mark.parametrize("text, message", [
    ("(TE_B", "unbalanced parenthesis"),
    ("TE_B &", "unexpected"),
    ("TE_B - A", "unexpected '-'"),
    ("", "empty function"),
])
def test_garbled_three_state_fails(text, message):
    with pytest.raises(FunctionError, match=message):
        capacitance.disabling_states(["A", "TE_B"], text)


def test_three_state_naming_a_non_input_fails():
    with pytest.raises(FunctionError, match="EN"):
        capacitance.disabling_states(["A", "TE_B"], "EN")


def test_output_without_a_disabling_state_has_no_capacitance():
    assert capacitance.disabling_states(["A", "TE_B"], "0") == []
    figures, errors = capacitance.pin_figures({}, ["Z"], TT.vdd)
    assert figures == {}
    assert errors == ["pin Z has no capacitance measurement"]


@pytest.mark.parametrize("first, second", [(4.3e-15, 5.2e-15), (5.2e-15, 4.3e-15)])
def test_output_figures_take_the_largest_state_in_either_order(first, second):
    outcomes = {}
    for level, value in ((0, first), (1, second)):
        state = (("A", level), ("TE_B", 1))
        for edge, share in (("rise", 1.0), ("fall", 0.9)):
            tag = (EBUFN, "Z", state, edge)
            outcomes[tag] = pool.Outcome(tag, result={"charge": -value * share * TT.vdd})
    figures, errors = capacitance.pin_figures(outcomes, ["Z"], TT.vdd)
    assert errors == []
    assert figures["Z"]["rise_capacitance"] == pytest.approx(5.2e-15, rel=1e-12)
    assert figures["Z"]["fall_capacitance"] == pytest.approx(0.9 * 5.2e-15, rel=1e-12)
    assert figures["Z"]["capacitance"] == pytest.approx(0.95 * 5.2e-15, rel=1e-12)


def test_failed_output_point_fails_naming_the_state():
    state = (("A", 1), ("TE_B", 1))
    outcomes = {(EBUFN, "Z", state, edge): pool.Outcome((EBUFN, "Z", state, edge),
                                                        result={"charge": 8e-15})
                for edge in ("rise", "fall")}
    outcomes[EBUFN, "Z", state, "fall"] = pool.Outcome((EBUFN, "Z", state, "fall"),
                                                       error="NotSettled: input current")
    figures, errors = capacitance.pin_figures(outcomes, ["Z"], TT.vdd)
    assert figures == {}
    assert errors == [f"{EBUFN} pin Z fall capacitance, side state A=1, TE_B=1: "
                      "NotSettled: input current"]


def test_output_points_ramp_the_output_with_its_driver_off():
    cell_sweep = timing.CellSweep(EBUFN, "cell deck", ["A", "TE_B"], ["Z"], TT.vdd, [], ["Z"], ["Z"])
    states = capacitance.disabling_states(["A", "TE_B"], "(TE_B)")
    points = capacitance.output_points(cell_sweep, "output deck", "Z", states)
    assert [point.tag[2:] for point in points] == [(state, edge) for state in states
                                                  for edge in ("rise", "fall")]
    ramp = deck.ramp_time(capacitance.SLEW)
    for point in points:
        _, _, state, edge = point.tag
        levels = dict(state)
        start, end = (0.0, TT.vdd) if edge == "rise" else (TT.vdd, 0.0)
        assert point.alters == [
            deck.source_alter("A", levels["A"] * TT.vdd, levels["A"] * TT.vdd, ramp),
            deck.source_alter("TE_B", TT.vdd, TT.vdd, ramp),
            deck.source_alter("Z", start, end, ramp)]
        assert point.measure == "charge"
        assert point.options["current"] == "v_z#branch"


@pytest.fixture(scope="module")
def three_state_bench(tmp_path_factory):
    base = tmp_path_factory.mktemp("three_state")
    summaries, failures = extract_all(["ebufn_2"], base / "extracted", base / "magic")
    assert not failures, failures
    netlist = Path(summaries[EBUFN].netlist)
    library = reader.read_liberty(kit.kit_liberty(TT))
    spec = characterise.cell_spec(library, reader.library_settings(library), EBUFN,
                                  lef_sizes(kit.kit_lef()))
    include = models.write(TT, base / "models")
    cell_sweep = characterise.sweeps_for(spec, netlist, include, TT)

    # The session changes the working folder of the whole process, so it is put back.
    working = os.getcwd()
    try:
        session = Session(str(base / "run"))
    finally:
        os.chdir(working)
    return session, cell_sweep, include, netlist


def output_charges(session, cell_sweep):
    """Charge over swing of Z for each level of A and each edge, and the library figures."""
    states = capacitance.disabling_states(cell_sweep.inputs, cell_sweep.three_state_functions["Z"])
    points = capacitance.output_points(cell_sweep, cell_sweep.output_deck, "Z", states)
    outcomes, _ = pool.serve_batch(pool.Batch(EBUFN, cell_sweep.output_deck, points), session)
    assert [outcome.error for outcome in outcomes if outcome.error] == []
    charges = {(dict(outcome.tag[2])["A"], outcome.tag[3]): abs(outcome.result["charge"]) / TT.vdd
               for outcome in outcomes}
    figures, errors = capacitance.pin_figures({outcome.tag: outcome for outcome in outcomes},
                                              ["Z"], TT.vdd)
    assert not errors, errors
    return charges, figures["Z"]


def small_signal_capacitances(session, include, netlist, level_a):
    """Im(I)/(2 pi f) of Z at each output level, driver off."""
    text = Template(AC_DECK.read_text()).substitute(models=include, netlist=netlist,
                                                    temp=f"{TT.temp:g}", vdd=f"{TT.vdd:g}")
    session.load(text)
    capacitances = []
    for level in OUTPUT_LEVELS:
        session.alterparam(level_a=level_a * TT.vdd, level_z=level)
        session.reset()
        session.ac(1, FREQUENCY, FREQUENCY)
        assert session.vector("frequency").real[0] == pytest.approx(FREQUENCY)
        # the branch current flows into the source, so the cell draws its negative
        current = -session.vector("v_z#branch")[0]
        capacitances.append(current.imag / (2.0 * math.pi * FREQUENCY))
    return capacitances


def test_disabled_output_charge_matches_small_signal(three_state_bench):
    session, cell_sweep, include, netlist = three_state_bench
    assert deck.subckt_ports(netlist, EBUFN) == ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    assert cell_sweep.three_state == ["Z"]
    assert cell_sweep.three_state_functions == {"Z": "(TE_B)"}
    assert f"{deck.source('Z')} {deck.node('Z')} 0 pwl(" in cell_sweep.output_deck

    charges, figures = output_charges(session, cell_sweep)
    assert sorted(charges) == [(0, "fall"), (0, "rise"), (1, "fall"), (1, "rise")]
    assert figures["rise_capacitance"] == max(charges[0, "rise"], charges[1, "rise"])
    assert figures["fall_capacitance"] == max(charges[0, "fall"], charges[1, "fall"])

    for level_a in (0, 1):
        capacitances = small_signal_capacitances(session, include, netlist, level_a)
        reference = float(np.mean(capacitances))
        levels = "  ".join(f"{value * 1e15:.4f}" for value in capacitances)
        print(f"ebufn_2 Z, TE_B=1 A={level_a}  rise {charges[level_a, 'rise'] * 1e15:.4f} fF  "
              f"fall {charges[level_a, 'fall'] * 1e15:.4f} fF  small-signal mean "
              f"{reference * 1e15:.4f} fF ({levels} fF at "
              f"{', '.join(f'{level:g}' for level in OUTPUT_LEVELS)} V)")
        for edge in ("rise", "fall"):
            assert charges[level_a, edge] == pytest.approx(reference, rel=AGREEMENT)
