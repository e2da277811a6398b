#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record_fa1_sum.py  fa_1 A to SUM figures in both side states
# ---------------------------------------------------------------------------
# Writes fa1_sum_states.json beside this file from ngspice runs of the fa_1
# Magic extraction at tt_025C_1v80. Run from the project root after make cells.

import json
import sys
from pathlib import Path

from jiload.characterize import run as characterise
from jiload.characterize import timing
from jiload.corners import corner
from jiload.spice import models, pool

HERE = Path(__file__).parent
CELL = "sky130_fd_sc_hd__fa_1"
SLEW = 122.5e-12
LOAD = 3.5e-15


def main():
    tt = corner("tt_025C_1v80")
    spec = {"cell": CELL, "inputs": ["A", "B", "CIN"],
            "outputs": [{"name": "COUT", "function": "(A&B) | (A&CIN) | (B&CIN)"},
                        {"name": "SUM", "function": "(A^B)^CIN"}],
            "grids": {(pin, output): ([SLEW], [LOAD]) for pin in ("A", "B", "CIN")
                      for output in ("COUT", "SUM")}}
    netlist = Path("build/extracted") / f"{CELL}.spice"
    include = models.write(tt, Path("build/models"))
    cell_sweep = characterise.sweeps_for(spec, netlist, include, tt)
    arc = next(arc for arc in cell_sweep.arcs if arc.name == "A->SUM positive_unate")
    points = {key: timing.point_for(cell_sweep, arc.point_key(key)) for key in arc.grid_keys()}
    outcomes, _ = pool.run([pool.Batch(CELL, cell_sweep.deck, list(points.values()))],
                           jobs=1, cache_dir=None, run_root="build/run/record", stream=None)
    records = []
    for key, point in points.items():
        outcome = outcomes[point.tag]
        if outcome.error:
            sys.exit(f"{key}: {outcome.error}")
        state_index, input_edge, slew, load = key
        figures = outcome.result["SUM"]
        records.append({"state": dict(arc.arc.states[state_index]), "input_edge": input_edge,
                        "input_slew": slew, "load": load, "delay": figures["delay"],
                        "output_slew": figures["slew"]})
    (HERE / "fa1_sum_states.json").write_text(json.dumps({
        "generator": "tests/cases/characterize/record_fa1_sum.py",
        "cell": CELL, "arc": "A->SUM positive_unate", "corner": tt.name,
        "points": records}, indent=1) + "\n")


if __name__ == "__main__":
    main()
