# ---------------------------------------------------------------------------
# record.py  Records the reference cases from a built tree
# ---------------------------------------------------------------------------

import json
import shutil
import sys
import tempfile
from pathlib import Path

from jiload.cli import main as jiload_main
from jiload.reference import chain as chain_module
from jiload.reference import run as run_module
from jiload.spice import pool

HERE = Path(__file__).resolve().parent
NET = ("a21oi_1", "jiload_met1", 4)


class Arguments:
    liberty = run_module.DEFAULT_LIBERTY.format(corner="tt_025C_1v80")
    states = run_module.DEFAULT_STATES
    wireload = run_module.DEFAULT_WIRELOAD
    extracted = "build/extracted"
    models = "build/models"
    corner = "tt_025C_1v80"
    kit = "sky130A"


def ramp_run():
    """The first sink's samples of the net's ramp run, with its windows and figures."""
    inputs = run_module.read_inputs(Arguments)
    item, = run_module.prepare(inputs, *NET)
    guide = run_module.guide_of(item)
    net = item.net
    deck = run_module.net_module.render(net, run_module.netlist_of(inputs, net.cell),
                                        inputs.models, inputs.corner, stages=2)
    edges = net.chains()[0]
    profiles = chain_module.first_profiles(net, edges, guide)
    plans = [chain_module.edge_plan(net, edge, profiles[edge], guide, 1.0) for edge in edges]
    points = [chain_module.run_point(net, plan, guide.step(net), edge, tag=edge)
              for edge, plan in zip(edges, plans)]
    outcomes, _ = pool.run([pool.Batch("record", deck, points)], jobs=1, cache_dir=None)
    windows, found = [], []
    for edge, plan in zip(edges, plans):
        if outcomes[edge].error:
            raise SystemExit(outcomes[edge].error)
        windows += plan["windows"]
        found += outcomes[edge].result["edges"]
    return {"net": net.name, "vdd": net.vdd, "windows": windows, "edges": found}


if __name__ == "__main__":
    shutil.copy(run_module.DEFAULT_STATES, HERE / "states.json")
    shutil.copy(run_module.DEFAULT_WIRELOAD, HERE / "wireload.json")
    (HERE / "a21oi_1_met1_fo4_ramp.json").write_text(json.dumps(ramp_run(), indent=1) + "\n")
    with tempfile.TemporaryDirectory() as folder:
        status = jiload_main(["reference", *map(str, NET), "--out", folder])
        shutil.copy(Path(folder) / "a21oi_1_met1_fo4.json", HERE / "a21oi_1_met1_fo4_net.json")
    sys.exit(status)
