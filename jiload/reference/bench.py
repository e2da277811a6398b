# ---------------------------------------------------------------------------
# bench.py  Cost of the reference bench per net and per run
# ---------------------------------------------------------------------------


def rows(runs):
    """Cost of each net: runs, transients, worker seconds, and the settled chain against
    one ramp run of the same net."""
    found = []
    for run in runs:
        net = run.net
        entry = {"net": net.name, "cell": net.cell, "fanout": net.fanout, "length": net.length,
                 "failed": run.failed, "chains": len(run.chains),
                 "runs": [len(chain.runs) for chain in run.chains],
                 "transients": sum(chain.transients for chain in run.chains),
                 "sim_seconds": sum(chain.sim_seconds for chain in run.chains)}
        ramp = sum(chain.runs[0].sim_seconds for chain in run.chains if chain.runs)
        count = sum(entry["runs"])
        entry["per_transient"] = (entry["sim_seconds"] / entry["transients"]
                                  if entry["transients"] else None)
        entry["per_run"] = entry["sim_seconds"] / count if count else None
        entry["ramp_seconds"] = ramp
        entry["ratio"] = entry["sim_seconds"] / ramp if ramp > 0 else None
        entry["settled_runs"] = count
        found.append(entry)
    return found


def markdown(runs, stats, run_text, workers):
    table = rows(runs)
    lines = ["# Cost of the reference bench", "",
             f"Run: {run_text}, {workers} workers, no cache, {stats.transients} transients, "
             f"{stats.sim_seconds:.1f} worker-s of simulation, {stats.wall_seconds:.1f} s wall.",
             "",
             "Every studied cell was run at each fanout on its layer, chain runs only (no "
             "time-step check and no seven-stage chain). A chain run is one transient an edge, "
             "or the flip-flop's one clock train, and its cost includes every transient made "
             "again with a longer window. The ratio is the net's whole cost over its ramp runs "
             "alone, one a chain.", "",
             "| net | length (um) | runs a chain | transients | worker-s | worker-s a transient | "
             "worker-s a chain run | ramp runs worker-s | ratio |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in table:
        if entry["failed"]:
            reasons = "; ".join(next(run for run in runs if run.net.name == entry["net"]).failures())
            lines.append(f"| {entry['net']} | {entry['length']:.2f} | failed: {reasons} | | | | | | |")
            continue
        lines.append(f"| {entry['net']} | {entry['length']:.2f} | "
                     f"{'/'.join(str(count) for count in entry['runs'])} | {entry['transients']} | "
                     f"{entry['sim_seconds']:.2f} | {entry['per_transient']:.2f} | "
                     f"{entry['per_run']:.2f} | "
                     f"{entry['ramp_seconds']:.2f} | {entry['ratio']:.2f} |")
    done = [entry for entry in table if not entry["failed"]]
    if done:
        total = sum(entry["sim_seconds"] for entry in done)
        lines += ["", f"The {len(done)} nets that settled took {total:.1f} worker-s, "
                  f"{total / len(done):.1f} worker-s a net on average, "
                  f"{total / workers / 60:.1f} minutes on {workers} workers at no overhead."]
    return "\n".join(lines) + "\n"
