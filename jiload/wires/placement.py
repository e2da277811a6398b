# ---------------------------------------------------------------------------
# placement.py  Place the designs and measure their nets
# ---------------------------------------------------------------------------

import csv
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from jiload.extract.cells import ExtractError, job_count
from jiload.wires.wireload import NET_COLUMNS

PLATFORM     = "sky130hd"
FLOW_TARGET  = "place"
PLACED_ODB   = "3_place.odb"
NETS_SCRIPT  = Path(__file__).with_name("placed_nets.py")
FLOW_LIMIT   = 1800
NETS_LIMIT   = 300
DESIGNS      = ("crc32_byte", "mac8")


class PlacementError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise PlacementError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    return Path(home)


def _tool(name):
    found = shutil.which(name)
    if not found:
        raise PlacementError(f"{name} is not on PATH")
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def place(design_dir, work, cores):
    """Synthesis and detailed placement of one design; returns the placed database."""
    config = (design_dir / "config.mk").resolve()
    if not config.is_file():
        raise PlacementError(f"{config} is missing")
    name = design_dir.name

    # The flow's own make would skip an up-to-date design, and the report's
    # wall times would then be those of a check, so every run starts afresh.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [_tool("make"), "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}",
               f"NUM_CORES={cores}", FLOW_TARGET]
    log = work / "flow.log"
    started = time.perf_counter()
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=FLOW_LIMIT)
        except subprocess.TimeoutExpired:
            raise PlacementError(f"{name}: the flow did not finish in {FLOW_LIMIT} s ({log})") from None
    seconds = time.perf_counter() - started
    if result.returncode != 0:
        raise PlacementError(f"{name}: the flow failed with status {result.returncode} ({log})")
    placed = work / "results" / PLATFORM / name / "base" / PLACED_ODB
    if not placed.is_file():
        raise PlacementError(f"{name}: the flow wrote no {placed}")
    return placed, seconds


def measure(name, inputs, out):
    """Nets of a placed design (an .odb, or LEF files and a DEF) through placed_nets.py."""
    command = [_tool("openroad"), "-python", "-exit", str(NETS_SCRIPT), str(out), name,
               *(str(path) for path in inputs)]
    log = out.with_suffix(".log")
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=NETS_LIMIT)
        except subprocess.TimeoutExpired:
            raise PlacementError(f"{name}: net measurement did not finish in {NETS_LIMIT} s") from None
    if result.returncode != 0 or not out.is_file():
        raise PlacementError(f"{name}: net measurement failed with status {result.returncode} ({log})")
    try:
        record = json.loads(out.read_text())
        record["nets"], record["excluded"], record["alpha"]
    except (ValueError, KeyError) as error:
        raise PlacementError(f"{name}: {out} cannot be read ({error!r})") from None
    return record


def tool_version(command):
    """Last line that a tool prints for its version flag."""
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, text=True, timeout=60)
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if result.returncode != 0 or not lines:
        raise PlacementError(f"{' '.join(command)} gave no version (status {result.returncode})")
    return lines[-1]


def write_nets(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(NET_COLUMNS)
        for row in rows:
            writer.writerow([row["design"], row["net"], row["fanout"],
                             f"{row['steiner_um']:.4f}", f"{row['hpwl_um']:.4f}"])


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--designs", nargs="+", default=[f"designs/{name}" for name in DESIGNS])
    parser.add_argument("--out", default="build/placement")


def run(args):
    out = Path(args.out).resolve()
    try:
        cores = job_count()
        tools = {"openroad": tool_version([_tool("openroad"), "-version"]),
                 "yosys": tool_version([_tool("yosys"), "-V"])}
        rows, summary = [], {"platform": PLATFORM, "num_cores": cores, "tools": tools,
                             "designs": {}}
        for design in args.designs:
            design_dir = Path(design)
            name = design_dir.name
            placed, seconds = place(design_dir, out / name, cores)
            record = measure(name, [placed], out / f"{name}.json")
            print(f"placed {name} in {seconds:.1f} s: {len(record['nets'])} nets, "
                  f"left out {record['excluded']}")
            rows += record["nets"]
            summary["alpha"] = record["alpha"]
            summary["designs"][name] = {"place_seconds": seconds, "instances": record["instances"],
                                        "nets": len(record["nets"]),
                                        "excluded": record["excluded"]}
    except (PlacementError, ExtractError) as error:
        print(f"jiload placement: {error}", file=sys.stderr)
        return 1

    write_nets(rows, out / "nets.csv")
    (out / "placement.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"wrote {out / 'nets.csv'} with {len(rows)} nets")
    return 0
