# ---------------------------------------------------------------------------
# test_capacitance.py  Pin capacitance against a small-signal sweep
# ---------------------------------------------------------------------------

import math
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jiload.characterize import capacitance, deck
from jiload.corners import corner
from jiload.extract.cells import extract_all
from jiload.spice import models, pool
from jiload.spice.ngspice import Session

TT = corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"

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
    sweep = SimpleNamespace(cell=INV, vdd=TT.vdd, inputs=["A"], outputs=["Y"])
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
