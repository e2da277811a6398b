# ---------------------------------------------------------------------------
# cells.py  Magic extraction of the standard cells
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jiload import kit
from jiload.cells import ALL

SCRIPT = Path(__file__).with_name("extract_cell.tcl")

# device models that extracted cells may name
MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    # dfxtp_1 holds four of these; the kit models them in its corner files, not with the fets
    "sky130_fd_pr__special_nfet_01v8",
)

# SPICE scale suffix   power of ten
SCALE = {
    "":    0,
    "meg": 6,
    "k":   3,
    "m":   -3,
    "u":   -6,
    "n":   -9,
    "p":   -12,
    "f":   -15,
    "a":   -18,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[kmunpfa])?", re.IGNORECASE)


class ExtractError(RuntimeError):
    pass


@dataclass
class Summary:
    cell: str
    netlist: str
    ports: list
    devices: int
    capacitors: int
    capacitance_ff: float

    def record(self):
        return {
            "netlist":        self.netlist,
            "ports":          self.ports,
            "devices":        self.devices,
            "capacitors":     self.capacitors,
            "capacitance_ff": self.capacitance_ff,
        }


# ---------------------------------------------------------------------------
# Kit pins
# ---------------------------------------------------------------------------

def read_lef(lef):
    """Pins and size of every MACRO of a LEF file."""
    lef = Path(lef)
    if not lef.is_file():
        raise ExtractError(f"LEF {lef} is missing")

    macros = {}
    macro = None
    for line in lef.read_text().splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        if words[0] == "MACRO":
            macro = words[1]
            macros[macro] = {"pins": [], "size": None}
        elif macro and words[0] == "PIN":
            macros[macro]["pins"].append(words[1])
        elif macro and words[0] == "SIZE" and len(words) >= 4 and words[2] == "BY":
            macros[macro]["size"] = (float(words[1]), float(words[3].rstrip(";")))
        elif macro and words[0] == "END" and words[1] == macro:
            macro = None
    return macros


def lef_pins(lef, cells):
    macros = read_lef(lef)
    return {cell: macros[cell]["pins"] for cell in cells if cell in macros}


def lef_sizes(lef):
    return {cell: macro["size"] for cell, macro in read_lef(lef).items() if macro["size"]}


# ---------------------------------------------------------------------------
# Netlist and log checks
# ---------------------------------------------------------------------------

def spice_number(text, exponent=0):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * 10.0 ** (SCALE[(match.group(2) or "").lower()] - exponent)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def check_netlist(path, cell, pins):
    cell = kit.full_name(cell)
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{cell}: netlist {path} was not written")

    try:
        lines = logical_lines(path.read_text())
    except (UnicodeDecodeError, ValueError) as error:
        raise ExtractError(f"{cell}: netlist {path} cannot be read ({error})") from None

    def fault(number, text):
        return ExtractError(f"{cell}: {path} line {number}: {text}")

    # subcircuit frame
    opened = [(number, line) for number, line in lines if line.lower().startswith(".subckt")]
    closed = [(number, line) for number, line in lines if line.lower().startswith(".ends")]
    if len(opened) != 1:
        raise ExtractError(f"{cell}: {path} holds {len(opened)} .subckt cards, exactly one is needed")
    if len(closed) != 1:
        raise ExtractError(f"{cell}: {path} holds {len(closed)} .ends cards, exactly one is needed")
    start, header = opened[0]
    end, footer = closed[0]
    if end < start:
        raise fault(end, ".ends comes before .subckt")

    words = header.split()
    if len(words) < 2 or words[1] != cell:
        name = words[1] if len(words) > 1 else "no name"
        raise fault(start, f".subckt is {name}, not {cell}")
    if len(footer.split()) > 1 and footer.split()[1] != cell:
        raise fault(end, f".ends names {footer.split()[1]}, not {cell}")

    # ports
    ports = words[2:]
    for port in ports:
        if "=" in port:
            raise fault(start, f"subckt parameter {port} is not a port")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise fault(start, f"ports repeated: {' '.join(repeated)}")
    missing = sorted(set(pins) - set(ports))
    extra = sorted(set(ports) - set(pins))
    if missing or extra:
        raise fault(start, "port set differs from the LEF pins"
                    f" (missing: {' '.join(missing) or 'none'}; extra: {' '.join(extra) or 'none'})")

    # devices and capacitors
    devices = 0
    capacitors = 0
    total = 0.0
    outside = {}
    for number, line in lines:
        if number in (start, end):
            continue
        if number < start or number > end:
            raise fault(number, f"element outside the subckt: {line}")
        words = line.split()
        kind = words[0][0].upper()

        if kind in "XM":
            params = [word for word in words if "=" in word]
            names = [word for word in words if "=" not in word]
            if len(names) != 6:
                raise fault(number, f"unparsed device line, a fet needs 4 terminals and a model: {line}")
            model = names[-1]
            if model not in MODELS:
                outside.setdefault(model, []).append(names[0])
            for param in params:
                key, _, value = param.partition("=")
                if not key or spice_number(value) is None:
                    raise fault(number, f"unparsed device parameter {param}")
            devices += 1

        elif kind == "C":
            value = spice_number(words[3], -15) if len(words) == 4 else None
            if value is None:
                raise fault(number, f"unparsed capacitor line: {line}")
            capacitors += 1
            total += value

        else:
            raise fault(number, f"unparsed line: {line}")

    if outside:
        listed = "; ".join(f"{model} ({' '.join(names)})" for model, names in outside.items())
        raise ExtractError(f"{cell}: {path} has devices outside the known device models: {listed}")
    if devices == 0:
        raise ExtractError(f"{cell}: {path} has no transistor")

    return Summary(cell, str(path), ports, devices, capacitors, round(total, 6))


def check_log(path, cell):
    cell = kit.full_name(cell)
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{cell}: Magic log {path} is missing")

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("Error") or "not found" in line.lower():
            raise ExtractError(f"{cell}: {path} line {number}: {line.strip()}")


# ---------------------------------------------------------------------------
# Magic runs
# ---------------------------------------------------------------------------

def run_script(name, script, work, settings, kit_name="sky130A"):
    """One batch Magic run of script in a fresh folder, with settings in the environment."""
    magicrc = kit.magicrc(kit_name)
    if not magicrc.is_file():
        raise ExtractError(f"{name}: Magic startup file {magicrc} is missing")
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError(f"{name}: magic is not on PATH")

    # fresh run folder
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "magic.log"

    # MAGTYPE is pinned because the kit's startup file would otherwise put
    # the abstract views first on the search path when the shell sets it.
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), MAGTYPE="mag", **settings)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractError(f"{name}: Magic exited with status {result.returncode} (log {log})")
    return work, log


def run_magic(cell, work, kit_name="sky130A"):
    cell = kit.full_name(cell)
    netlist_name = f"{cell}.spice"
    work, log = run_script(cell, SCRIPT, work, {
        "JILOAD_CELL":    cell,
        "JILOAD_LAYOUTS": str(kit.mag_path(kit_name)),
        "JILOAD_NETLIST": netlist_name,
    }, kit_name)
    return work / netlist_name, log


def extract_cell(cell, out_dir, run_dir, pins, kit_name="sky130A"):
    cell = kit.full_name(cell)
    out_dir = Path(out_dir)
    published = out_dir / f"{cell}.spice"

    # A failed cell must leave no netlist behind, so the earlier one goes first.
    published.unlink(missing_ok=True)

    layout = kit.mag_path(kit_name) / f"{cell}.mag"
    if not layout.is_file():
        raise ExtractError(f"{cell}: layout {layout} is missing")
    if cell not in pins:
        raise ExtractError(f"{cell}: the kit LEF has no MACRO {cell}")

    # extraction and checks
    netlist, log = run_magic(cell, Path(run_dir) / cell, kit_name)
    summary = check_netlist(netlist, cell, pins[cell])
    check_log(log, cell)

    # publish
    out_dir.mkdir(parents=True, exist_ok=True)
    staging = out_dir / f".{cell}.spice.part"
    shutil.copyfile(netlist, staging)
    os.replace(staging, published)
    summary.netlist = str(published)
    return summary


def job_count():
    text = os.environ.get("JILOAD_JOBS")
    if text is None:
        return os.cpu_count() or 1
    try:
        jobs = int(text)
    except ValueError:
        jobs = 0
    if jobs < 1:
        raise ExtractError(f"JILOAD_JOBS must be a positive whole number, not {text!r}")
    return jobs


def extract_all(cells, out_dir, run_dir, kit_name="sky130A"):
    names = list(dict.fromkeys(kit.full_name(cell) for cell in cells))
    if not names:
        raise ExtractError("no cells named")
    kit.kit_dir(kit_name)
    pins = lef_pins(kit.kit_lef(kit_name), names)
    jobs = min(job_count(), len(names))

    # one Magic process per cell
    summaries = {}
    failures = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(extract_cell, cell, out_dir, run_dir, pins, kit_name)
                   for cell in names}
        for cell, future in futures.items():
            try:
                summaries[cell] = future.result()
            except ExtractError as error:
                failures[cell] = str(error)

    # summary file
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    record = {
        "kit":    kit_name,
        "cells":  {cell: summary.record() for cell, summary in summaries.items()},
        "failed": failures,
    }
    (out_dir / "summary.json").write_text(json.dumps(record, indent=2) + "\n")
    return summaries, failures


def extract_cells(cells, out_dir, run_dir, kit_name="sky130A"):
    summaries, failures = extract_all(cells, out_dir, run_dir, kit_name)
    if failures:
        raise ExtractError("\n".join(failures.values()))
    return summaries


def table(summaries):
    width = max([len("cell")] + [len(cell) for cell in summaries])
    rows = [f"{'cell':<{width}}  {'devices':>7}  {'capacitors':>10}  {'C (fF)':>9}  ports"]
    for cell, summary in summaries.items():
        rows.append(f"{cell:<{width}}  {summary.devices:>7}  {summary.capacitors:>10}"
                    f"  {summary.capacitance_ff:>9.3f}  {' '.join(summary.ports)}")
    return "\n".join(rows)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--cells", nargs="+", default=list(ALL), metavar="NAME",
                        help="cells to extract (default: the eight cells of the study)")
    parser.add_argument("--out", default="build/extracted",
                        help="folder for the netlists and summary.json")
    parser.add_argument("--run", default="build/run/extract",
                        help="folder for the per-cell Magic run folders")
    parser.add_argument("--kit", default="sky130A", help="process kit")


def run(args):
    try:
        summaries, failures = extract_all(args.cells, args.out, args.run, args.kit)
    except (ExtractError, kit.KitError) as error:
        print(f"jiload cells: {error}", file=sys.stderr)
        return 1

    if summaries:
        print(table(summaries))
    for message in failures.values():
        print(f"jiload cells: {message}", file=sys.stderr)
    return 1 if failures else 0
