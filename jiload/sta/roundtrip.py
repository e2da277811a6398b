# ---------------------------------------------------------------------------
# roundtrip.py  Wire loads of the Liberty read back through OpenSTA
# ---------------------------------------------------------------------------

import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from jiload.dcalc.stage import Calculator, StageError
from jiload.liberty import reader
from jiload.sta.mapcheck import (MapcheckError, fill_template, require_tool, split_log, sta_script,
                                  tool_environment)
from jiload.wires import wireload as wireload_table

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "roundtrip.tcl"

DEFAULT_LIBERTY  = "build/lib/jiload__tt_025C_1v80.lib"
DEFAULT_WIRELOAD = "build/wireload/wireload.json"
DEFAULT_OUT      = "build/wireload"

BOUND  = 0.005
TOP    = "roundtrip"
DRIVER = "sky130_fd_sc_hd__buf_8"
LOAD   = "sky130_fd_sc_hd__inv_1"

# unit prefix   scale in fF
PREFIXES = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12, "": 1e15}


class RoundtripError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Test netlist
# ---------------------------------------------------------------------------

def net_name(fanout):
    return f"fanout_{fanout}"


def driver_name(fanout):
    return f"drive_{fanout}"


def netlist_fanouts(wireload):
    """Every fanout of the table, one inside each gap and below its start, and twice its last."""
    fanouts = [int(entry["fanout"]) for entry in wireload["table"]]
    if not fanouts:
        raise RoundtripError("the wire-load table is empty")
    between = [low + (high - low) // 2 for low, high in zip(fanouts, fanouts[1:]) if high - low > 1]
    below = [1] if fanouts[0] > 1 else []
    return sorted(set(below + fanouts + between)) + [2 * fanouts[-1]]


def netlist(fanouts, top=TOP):
    # The load outputs stay open, because an output port on a net would
    # count as one more load in OpenSTA's fanout.
    nets = [net_name(fanout) for fanout in fanouts]
    lines = [f"module {top} (in);", "  input in;"]
    lines += [f"  wire {net};" for net in nets]
    for fanout, net in zip(fanouts, nets):
        lines.append("")
        lines.append(f"  {DRIVER} {driver_name(fanout)} (.A(in), .X({net}));")
        for number in range(1, fanout + 1):
            lines.append(f"  {LOAD} load_{fanout}_{number} (.A({net}), .Y());")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# OpenSTA log
# ---------------------------------------------------------------------------

MARKER = re.compile(r"^==== roundtrip (units|net (\S+)|(dcalc \S+)|done)$")

NUMBER = r"\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
RANGE = rf"({NUMBER})(?:-({NUMBER}))?"
UNIT_LINE = re.compile(r"^ (\w+) (\d+(?:\.\d+)?[A-Za-z]+)$")
CAPACITANCE_UNIT = re.compile(r"^(\d+(?:\.\d+)?)([afpnum]?)F$")
NET_LINE = re.compile(r"^Net (\S+)$")
FIGURE_LINE = re.compile(rf"^ (Pin|Wire|Total) capacitance: {RANGE}$")
COUNT_LINE = re.compile(r"^ Number of (drivers|loads|pins): (\d+)$")
HEADING_LINE = re.compile(r"^(Driver|Load) pins$")
PIN_LINE = re.compile(rf"^ (\S+) (\w+) (?:port|\((\S+)\))(?: {RANGE})?$")
PI_LINE = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=(\d+\.(\d+)) C1=({NUMBER}), Ceff=({NUMBER})$")
CELL_LINE = re.compile(r"^Cell: (\S+)$")


@dataclass(frozen=True)
class NetReport:
    name: str
    low_ff: float
    high_ff: float
    drivers: int
    loads: int
    load_pins: tuple
    rpi: tuple = ()
    rpi_step: float = 0.0


def log_sections(text, group):
    try:
        sections = split_log(text, MARKER, lambda match: match.group(2) or match.group(3) or match.group(1))
    except ValueError as error:
        raise RoundtripError(f"{group}: {error}") from None
    if "done" not in sections:
        raise RoundtripError(f"{group}: OpenSTA log ends before the end of the script")
    stray = [line.strip() for line in sections.pop(None) + sections.pop("done") if line.strip()]
    if stray:
        raise RoundtripError(f"{group}: OpenSTA printed {stray[0]!r} outside the reports")
    return sections


def capacitance_scale(lines, group):
    """fF per unit of the capacitances that report_net prints."""
    scales = []
    for line in lines:
        if not line.strip():
            continue
        match = UNIT_LINE.match(line)
        if not match:
            raise RoundtripError(f"{group}: report_units: cannot read {line.strip()!r}")
        if match.group(1) == "capacitance":
            unit = CAPACITANCE_UNIT.match(match.group(2))
            if not unit:
                raise RoundtripError(f"{group}: report_units: capacitance unit "
                                     f"{match.group(2)!r} is not a unit of farads")
            scales.append(float(unit.group(1)) * PREFIXES[unit.group(2)])
    if len(scales) != 1:
        raise RoundtripError(f"{group}: report_units gives {len(scales)} capacitance units, "
                             "expected one")
    return scales[0]


def net_report(lines, group, net, scale):
    where = f"{group} net {net}"
    names, wire, counts, load_pins = [], [], {}, []
    heading = None
    for line in lines:
        if not line.strip():
            continue
        if match := NET_LINE.match(line):
            names.append(match.group(1))
        elif match := FIGURE_LINE.match(line):
            if match.group(1) == "Wire":
                low = float(match.group(2))
                high = float(match.group(3)) if match.group(3) else low
                wire.append((low * scale, high * scale))
        elif match := COUNT_LINE.match(line):
            if match.group(1) in counts:
                raise RoundtripError(f"{where}: report_net gives the number of "
                                     f"{match.group(1)} twice")
            counts[match.group(1)] = int(match.group(2))
        elif match := HEADING_LINE.match(line):
            heading = match.group(1)
        elif (match := PIN_LINE.match(line)) and heading is not None:
            if heading == "Load":
                load_pins.append((match.group(1), match.group(3)))
        else:
            raise RoundtripError(f"{where}: report_net: cannot read {line.strip()!r}")

    if names != [net]:
        raise RoundtripError(f"{where}: report_net names {', '.join(names) or 'no net'}")
    if len(wire) != 1:
        state = "no" if not wire else f"{len(wire)}"
        raise RoundtripError(f"{where}: report_net gives {state} wire capacitance lines, expected one")
    for key in ("drivers", "loads"):
        if key not in counts:
            raise RoundtripError(f"{where}: report_net gives no number of {key}")
    low, high = sorted(wire[0])
    return NetReport(net, low, high, counts["drivers"], counts["loads"], tuple(load_pins))


def pi_models(lines, group, net):
    """Rpi of every arc that report_dcalc prints for the net's driver, and its last digit."""
    where = f"{group} net {net}"
    cells, values, step = [], [], 0.0
    for line in lines:
        if match := CELL_LINE.match(line):
            cells.append(match.group(1))
        elif line.startswith("Pi model"):
            match = PI_LINE.match(line)
            if not match:
                raise RoundtripError(f"{where}: report_dcalc: cannot read {line.strip()!r}")
            values.append(float(match.group(2)))
            step = max(step, 10.0 ** -len(match.group(3)))
    if cells != [DRIVER]:
        raise RoundtripError(f"{where}: report_dcalc names cell(s) {', '.join(cells) or 'none'}, "
                             f"expected {DRIVER}")
    if len(values) != 2:
        raise RoundtripError(f"{where}: report_dcalc gives {len(values)} pi models, expected "
                             "one for each edge")
    return tuple(values), step


def read_log(text, group, fanouts):
    flagged = [line.strip() for line in text.splitlines() if "Warning" in line or "Error" in line]
    if flagged:
        more = f" and {len(flagged) - 1} more" if len(flagged) > 1 else ""
        raise RoundtripError(f"{group}: OpenSTA: {flagged[0]}{more}")

    sections = log_sections(text, group)
    if "units" not in sections:
        raise RoundtripError(f"{group}: OpenSTA log has no units section")
    scale = capacitance_scale(sections.pop("units"), group)

    reports = {}
    for fanout in fanouts:
        net = net_name(fanout)
        if net not in sections:
            raise RoundtripError(f"{group} net {net}: OpenSTA log has no report of the net")
        report = net_report(sections.pop(net), group, net, scale)
        loads = [pin for pin, cell in report.load_pins if cell == LOAD and pin.endswith("/A")]
        if report.drivers != 1 or report.loads != fanout or len(loads) != fanout:
            raise RoundtripError(f"{group} net {net}: OpenSTA counts {report.drivers} driver(s) and "
                                 f"{report.loads} loads ({len(loads)} {LOAD} inputs), "
                                 f"expected 1 and {fanout}")
        dcalc = f"dcalc {net}"
        if dcalc not in sections:
            raise RoundtripError(f"{group} net {net}: OpenSTA log has no report_dcalc of the driver")
        rpi, step = pi_models(sections.pop(dcalc), group, net)
        reports[net] = NetReport(report.name, report.low_ff, report.high_ff, report.drivers,
                                 report.loads, report.load_pins, rpi, step)
    if sections:
        raise RoundtripError(f"{group}: OpenSTA log has a report of {sorted(sections)[0]}, "
                             "which is no test net")
    return reports


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def verdict(expected_ff, low_ff, high_ff):
    """OpenSTA's figure farther from the expected one, its relative difference and the result."""
    value = max((low_ff, high_ff), key=lambda figure: abs(figure - expected_ff))
    if expected_ff == 0:
        return value, None, value == 0
    difference = (value - expected_ff) / abs(expected_ff)
    return value, difference, abs(difference) <= BOUND


def percent(share):
    if share is None:
        return "n/a"
    text = f"{share * 100:+.5f}"
    return ("0.00000" if float(text) == 0.0 else text) + "%"


def expected_rpi_ohm(r_ohm_per_um, length, fanout):
    """Rpi of a balanced tree of equal sinks: each branch R/f, so Rpi = R/f^2 and C2 = 0."""
    return r_ohm_per_um * length / fanout ** 2


def rpi_verdict(expected_ohm, values_ohm, step_ohm, where):
    """verdict() on Rpi, after checking that the printed digits can decide the bound."""
    if expected_ohm > 0 and step_ohm / 2 > BOUND * expected_ohm:
        raise RoundtripError(f"{where}: report_dcalc prints Rpi in steps of {step_ohm:g} ohm, too "
                             f"coarse to judge {BOUND * 100:g}% of {expected_ohm:g} ohm")
    return verdict(expected_ohm, min(values_ohm), max(values_ohm))


def miss_lines(row):
    highest = ", highest-fanout net" if row["highest"] else ""
    head = f"miss {row['group']} net {row['net']} (fanout {row['fanout']}{highest}): "
    lines = []
    for figure, unit, sta, expected, difference, passed in (
            ("wire capacitance", "fF", row["sta_ff"], row["expected_ff"], row["difference"],
             row["c_passed"]),
            ("Rpi", "ohm", row["rpi_sta_ohm"], row["rpi_expected_ohm"], row["rpi_difference"],
             row["rpi_passed"]),
            ("Jiload Rpi", "ohm", row["rpi_jiload_ohm"], row["rpi_expected_ohm"],
             row["rpi_jiload_difference"], row["rpi_jiload_passed"])):
        if passed:
            continue
        source = "" if figure.startswith("Jiload") else "OpenSTA "
        text = f"{head}{figure} {source}{sta:.6g} {unit}, expected {expected:.6g} {unit}, "
        if difference is None:
            lines.append(text + "difference n/a because zero is expected")
        else:
            lines.append(text + f"difference {percent(difference)} (bound {BOUND * 100:g}%)")
    return lines


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

def sta_version(sta):
    result = subprocess.run([sta, "-version"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=tool_environment())
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise RoundtripError(f"sta -version exited with code {result.returncode}")
    return version


def run_group(sta, liberty, netlist_path, library, group, fanouts, folder):
    script = folder / f"{group}.tcl"
    log = folder / f"{group}.log"
    try:
        script.write_text(fill_template(SCRIPT.read_text(), {
            "LIBERTY": liberty, "NETLIST": netlist_path, "TOP": TOP, "GROUP": group,
            "LIBRARY": library,
            "NETS": " ".join(f"{net_name(fanout)} {driver_name(fanout)}" for fanout in fanouts),
        }, name=SCRIPT.name))
        output = sta_script(sta, script, folder, log)
    except MapcheckError as error:
        raise RoundtripError(f"{group}: {error}") from None
    return read_log(output, group, fanouts)


def library_facts(liberty, cache_dir):
    try:
        library = reader.read_liberty(liberty, cache_dir=cache_dir)
    except reader.LibertyError as error:
        raise RoundtripError(str(error)) from None
    if len(library.args) != 1:
        raise RoundtripError(f"{liberty}: the library group has no name")
    name = str(library.args[0]).strip('"')
    groups = [str(group.args[0]).strip('"') for group in library.get_groups("wire_load")
              if len(group.args) == 1]
    try:
        resistance_unit = reader.library_settings(library)["resistance_unit"]
    except reader.LibertyError as error:
        raise RoundtripError(str(error)) from None
    return name, groups, resistance_unit


def jiload_calculator(liberty, group, cache_dir):
    try:
        library = reader.read_liberty(liberty, cache_dir=cache_dir)
        return Calculator(library, reader.wire_load_group(library, group))
    except (reader.LibertyError, StageError) as error:
        raise RoundtripError(f"{group}: {error}") from None


def jiload_rpi(calculator, fanout, where):
    """Rpi of the test net from Jiload's pi model, one value an output edge."""
    try:
        stages = calculator.arc(DRIVER, "X", "A", 0.0, fanout, sink_cell=LOAD, sink_pin="A")
    except (StageError, ValueError, ArithmeticError) as error:
        raise RoundtripError(f"{where}: Jiload: {error}") from None
    return [stage.rpi for stage in stages.values()]


def roundtrip(liberty, wireload_path, out, cache_dir=reader.CACHE_DIR):
    liberty = Path(liberty).resolve()
    out = Path(out).resolve()
    try:
        wireload = wireload_table.load(wireload_path)
        groups = wireload_table.liberty_groups(wireload)
    except wireload_table.WireloadError as error:
        raise RoundtripError(str(error)) from None
    library, defined, resistance_unit = library_facts(liberty, cache_dir)
    missing = [group["name"] for group in groups if group["name"] not in defined]
    if missing:
        raise RoundtripError(f"{liberty} defines no wire_load group {missing[0]}")
    try:
        sta = require_tool("sta")
    except MapcheckError as error:
        raise RoundtripError(str(error)) from None

    fanouts = netlist_fanouts(wireload)
    folder = out / "roundtrip"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{TOP}.v"
    netlist_path.write_text(netlist(fanouts))

    rows = []
    for group, (layer, figures) in zip(groups, wireload["layers"].items()):
        reports = run_group(sta, liberty, netlist_path, library, group["name"], fanouts, folder)
        calculator = jiload_calculator(liberty, group["name"], cache_dir)
        for fanout in fanouts:
            net = net_name(fanout)
            report = reports[net]
            length = wireload_table.length_um(wireload, fanout)
            expected = figures["c_af_per_um"] * length * 1e-3
            value, difference, c_passed = verdict(expected, report.low_ff, report.high_ff)

            # report_dcalc prints Rpi in the library's resistance unit
            rpi_expected = expected_rpi_ohm(figures["r_ohm_per_um"], length, fanout)
            rpi_values = [rpi * resistance_unit for rpi in report.rpi]
            rpi, rpi_difference, rpi_passed = rpi_verdict(
                rpi_expected, rpi_values, report.rpi_step * resistance_unit,
                f"{group['name']} net {net}")
            # Jiload's own pi model of the same net, both edges
            rpi_jiload = jiload_rpi(calculator, fanout, f"{group['name']} net {net}")
            rpi_jiload_value, rpi_jiload_difference, rpi_jiload_passed = verdict(
                rpi_expected, min(rpi_jiload), max(rpi_jiload))
            rows.append({
                "group":            group["name"],
                "layer":            layer,
                "net":              net,
                "fanout":           fanout,
                "highest":          fanout == fanouts[-1],
                "length_um":        length,
                "expected_ff":      expected,
                "sta_ff":           value,
                "sta_range_ff":     [report.low_ff, report.high_ff],
                "difference":       difference,
                "c_passed":         c_passed,
                "rpi_expected_ohm": rpi_expected,
                "rpi_sta_ohm":      rpi,
                "rpi_edges_ohm":    rpi_values,
                "rpi_difference":   rpi_difference,
                "rpi_passed":       rpi_passed,
                "rpi_jiload_ohm":   rpi_jiload_value,
                "rpi_jiload_difference": rpi_jiload_difference,
                "rpi_jiload_passed": rpi_jiload_passed,
                "passed":           c_passed and rpi_passed and rpi_jiload_passed,
            })
    return {
        "generator": "jiload roundtrip",
        "liberty":   str(liberty),
        "library":   library,
        "wireload":  str(wireload_path),
        "sta":       sta_version(sta),
        "bound":     BOUND,
        "passed":    all(row["passed"] for row in rows),
        "nets":      rows,
    }


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def table_text(record):
    width = max(len(row["group"]) for row in record["nets"]) + 2
    net_width = max(len(row["net"]) for row in record["nets"]) + 2
    lines = [
        f"wire_load groups of {record['library']} read back through OpenSTA {record['sta']}, "
        f"bound {BOUND * 100:g}%",
        "",
        f"{'group':<{width}}{'net':<{net_width}}{'fanout':>6}{'length (um)':>13}"
        f"{'C (fF)':>12}{'OpenSTA':>12}{'difference':>13}"
        f"{'Rpi (ohm)':>12}{'OpenSTA':>12}{'difference':>13}{'Jiload':>12}{'difference':>13}  result",
    ]
    for row in record["nets"]:
        lines.append(
            f"{row['group']:<{width}}{row['net']:<{net_width}}{row['fanout']:>6}"
            f"{row['length_um']:>13.4f}{row['expected_ff']:>12.6f}{row['sta_ff']:>12.6f}"
            f"{percent(row['difference']):>13}{row['rpi_expected_ohm']:>12.4f}"
            f"{row['rpi_sta_ohm']:>12.4f}{percent(row['rpi_difference']):>13}"
            f"{row['rpi_jiload_ohm']:>12.4f}{percent(row['rpi_jiload_difference']):>13}  "
            f"{'pass' if row['passed'] else 'MISS'}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY, help="Liberty with the wire_load groups")
    parser.add_argument("--wireload", default=DEFAULT_WIRELOAD, help="wireload.json to compare with")
    parser.add_argument("--out", default=DEFAULT_OUT, help="folder for roundtrip.json and the runs")


def run(args):
    # A stale record must never stand for this run.
    result_path = Path(args.out) / "roundtrip.json"
    result_path.unlink(missing_ok=True)
    try:
        record = roundtrip(args.liberty, args.wireload, args.out)
    except RoundtripError as error:
        print(f"jiload roundtrip: {error}", file=sys.stderr)
        return 1

    result_path.write_text(json.dumps(record, indent=1) + "\n")
    print(table_text(record), end="")
    for row in record["nets"]:
        for line in miss_lines(row):
            print(line, file=sys.stderr)
    return 0 if record["passed"] else 1
