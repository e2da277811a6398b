# ---------------------------------------------------------------------------
# dcalc.py  OpenSTA gate and wire figures for the parity run
# ---------------------------------------------------------------------------

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jiload.extract.cells import ExtractError, job_count
from jiload.liberty import reader
from jiload.sta.mapcheck import MapcheckError, fill_template, require_tool, split_log, sta_script

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "dcalc.tcl"

TOP = "dcalc"
FEMTO = 1e-15

# OpenSTA holds slews in single precision
SLEW_TOLERANCE = 1e-6

# Rpi needs six decimals to judge a few ohms in kohm
RPI_DECIMALS = 6

SENSES = ("positive_unate", "negative_unate", "non_unate")

# printed input edge
INPUT_EDGES = {"^": "rise", "v": "fall"}

# printed transition   output edge
TRANSITIONS = {
    "^":  "rise",
    "v":  "fall",
    "0Z": "rise",
    "Z1": "rise",
    "1Z": "fall",
    "Z0": "fall",
}

# Tcl substitutes $ and brackets in bare words, so names stay plain.
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class StaDcalcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Driver:
    instance: str
    cell: str
    related_pin: str
    pin: str
    sense: str
    timing_type: str
    slew: float
    fanout: int
    port: str
    net: str
    sinks: tuple
    sink_cell: str = ""     # receivers, by default the driver's cell on its related pin
    sink_pin: str = ""
    fall_slew: float = None  # falling input slew, by default the same as slew

    @property
    def receiver(self):
        return self.sink_cell or self.cell, self.sink_pin or self.related_pin

    @property
    def slews(self):
        """Rising and falling input slew, in the library's time unit."""
        return {"rise": self.slew, "fall": self.slew if self.fall_slew is None else self.fall_slew}


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def check_plan(drivers):
    if not drivers:
        raise StaDcalcError("the plan names no driver")
    instances, nets = set(), set()
    for driver in drivers:
        where = f"driver {driver.instance}"
        for field in ("instance", "cell", "related_pin", "pin", "timing_type", "port", "net"):
            value = getattr(driver, field)
            if not isinstance(value, str) or not NAME.match(value):
                raise StaDcalcError(f"{where}: {field} {value!r} is not a plain name")
        for field in ("sink_cell", "sink_pin"):
            value = getattr(driver, field)
            if not isinstance(value, str) or (value and not NAME.match(value)):
                raise StaDcalcError(f"{where}: {field} {value!r} is not a plain name")
        if driver.sense not in SENSES:
            raise StaDcalcError(f"{where}: sense {driver.sense!r} is none of {', '.join(SENSES)}")
        if not positive(driver.slew):
            raise StaDcalcError(f"{where}: input slew {driver.slew!r} is not a positive number")
        if driver.fall_slew is not None and not positive(driver.fall_slew):
            raise StaDcalcError(f"{where}: falling input slew {driver.fall_slew!r} is not a "
                                "positive number")
        if not isinstance(driver.sinks, tuple) or len(driver.sinks) != driver.fanout \
                or driver.fanout < 1:
            raise StaDcalcError(f"{where}: fanout {driver.fanout!r} with sinks {driver.sinks!r}")
        for name in (driver.instance,) + driver.sinks:
            if not isinstance(name, str) or not NAME.match(name):
                raise StaDcalcError(f"{where}: instance name {name!r} is not a plain name")
            if name in instances:
                raise StaDcalcError(f"{where}: instance {name} is named twice")
            instances.add(name)
        if driver.net in nets:
            raise StaDcalcError(f"{where}: net {driver.net} is named twice")
        nets.add(driver.net)

    ports = input_ports(drivers)
    clashes = sorted(set(ports) & (nets | instances))
    if clashes:
        raise StaDcalcError(f"port {clashes[0]} also names a net or an instance")


def positive(value):
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def slew_pair_text(pair):
    rise, fall = pair
    return f"{rise!r}" if rise == fall else f"{rise!r} rise/{fall!r} fall"


def input_ports(drivers):
    """Rising and falling input slew of each top port, in the library's time unit."""
    ports = {}
    for driver in drivers:
        pair = (driver.slews["rise"], driver.slews["fall"])
        if ports.setdefault(driver.port, pair) != pair:
            raise StaDcalcError(f"driver {driver.instance}: port {driver.port} carries "
                                f"{slew_pair_text(ports[driver.port])} and {slew_pair_text(pair)}")
    return ports


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def connections(cell, connected, pins):
    """Named connections of one instance, every pin not in connected left open."""
    order = list(connected)
    if pins is not None:
        if cell not in pins:
            raise StaDcalcError(f"no pin list for cell {cell}")
        missing = [pin for pin in connected if pin not in pins[cell]]
        if missing:
            raise StaDcalcError(f"cell {cell} has no pin {missing[0]}")
        order = list(pins[cell])
    return ", ".join(f".{pin}({connected.get(pin, '')})" for pin in order)


def netlist(drivers, top=TOP, pins=None):
    # The receivers' outputs stay open, because an output port on a net
    # would count as one more load.
    check_plan(drivers)
    if not NAME.match(top):
        raise StaDcalcError(f"top module name {top!r} is not a plain name")
    ports = list(input_ports(drivers))

    lines = [f"module {top} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ports]
    lines += [f"  wire {driver.net};" for driver in drivers]
    for driver in drivers:
        lines.append("")
        driving = {driver.related_pin: driver.port, driver.pin: driver.net}
        lines.append(f"  {driver.cell} {driver.instance} "
                     f"({connections(driver.cell, driving, pins)});")
        sink_cell, sink_pin = driver.receiver
        receiving = {sink_pin: driver.net}
        if sink_cell == driver.cell:
            receiving[driver.pin] = ""
        for sink in driver.sinks:
            lines.append(f"  {sink_cell} {sink} ({connections(sink_cell, receiving, pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------

def tcl_path(path):
    text = str(path)
    if not text or re.search(r"[\s\\]", text):
        raise StaDcalcError(f"path {text!r} is empty or holds a space or backslash")
    return text


def script(liberties, netlist_path, top, group, group_library, drivers, ports, conditions):
    check_plan(drivers)
    if not liberties:
        raise StaDcalcError("no Liberty file given")
    for name, value in (("top", top), ("group", group), ("library", group_library),
                        ("operating conditions", conditions)):
        if not isinstance(value, str) or not NAME.match(value):
            raise StaDcalcError(f"{name} {value!r} is not a plain name")
    if dict(ports) != input_ports(drivers):
        raise StaDcalcError(f"ports {dict(ports)!r} differ from the drivers' ports "
                            f"{input_ports(drivers)!r}")

    values = {
        "LIBERTIES": " ".join(tcl_path(path) for path in liberties),
        "NETLIST":   tcl_path(netlist_path),
        "TOP":       top,
        "GROUP":     group,
        "LIBRARY":   group_library,
        "CONDITIONS": conditions,
        "PORTS":     " ".join(f"{port} {float(rise)!r} {float(fall)!r}"
                              for port, (rise, fall) in ports.items()),
        "DRIVERS":   " ".join(f"{driver.instance} {driver.related_pin} {driver.pin} "
                              f"{driver.timing_type} {driver.sense}" for driver in drivers),
        "SINKS":     " ".join(f"{driver.instance} {sink} {driver.receiver[1]}"
                              for driver in drivers for sink in driver.sinks),
    }
    try:
        return fill_template(SCRIPT.read_text(), values, name=SCRIPT.name)
    except MapcheckError as error:
        raise StaDcalcError(str(error)) from None


# ---------------------------------------------------------------------------
# OpenSTA log
# ---------------------------------------------------------------------------

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

MARKER = re.compile(r"^==== dcalc (setup|done|(?:report|graph) (\S+))$")

SETUP_LINE = re.compile(r"^(group|library) (\S+)$")
UNIT_LINE = re.compile(r"^ (\w+) (\S+)$")
UNIT_VALUE = re.compile(r"^(\d+(?:\.\d+)?)([afpnumkM]?)(s|F|ohm)$")
PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
            "k": 1e3, "M": 1e6}
UNIT_KINDS = {"time": "s", "capacitance": "F", "resistance": "ohm"}

HEADER_LINES = (
    ("library", re.compile(r"^Library: (\S+)$")),
    ("cell",    re.compile(r"^Cell: (\S+)$")),
    ("sense",   re.compile(r"^Arc sense: (\S+)$")),
    ("type",    re.compile(r"^Arc type: (.+)$")),
)
HEADER_KEYS = [key for key, _ in HEADER_LINES]
ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) (\^|v|0Z|1Z|Z0|Z1)$")
PI_LINE = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=(-?\d+(?:\.(\d*))?) C1=({NUMBER}), "
                     rf"Ceff=({NUMBER})$")
FIGURE_LINE = re.compile(rf"^(Delay|Slew|Driver waveform slew) = ({NUMBER})$")
END_LINE = re.compile(r"^\.{10,}$")

# table lookups
LOOKUP_LINES = (
    re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$"),
    re.compile(rf"^PVT scale factor = {NUMBER}$"),
)
ONE_AXIS_LINE = re.compile(r"^Table is indexed by$")
FIRST_INDEX = re.compile(rf"^-+ (\w+) = ({NUMBER})$")
SECOND_INDEX = re.compile(rf"^\|\s+(\w+) = ({NUMBER})$")
ONLY_INDEX = re.compile(rf"^  (\w+) = ({NUMBER})$")
TABLE_VALUE = re.compile(rf"^Table value = {NUMBER}$")
TABLE_CONSTANT = re.compile(rf"^Table value constant = {NUMBER}$")
TABLE_BODY = (
    re.compile(rf"^\|(\s+{NUMBER})+$"),
    re.compile(r"^v\s+-+$"),
    re.compile(rf"^{NUMBER} \|(\s+{NUMBER})+$"),
    re.compile(rf"^ +{NUMBER}(\s+{NUMBER})*$"),
    re.compile(r"^ +-+$"),
)
SLEW_INDEX = "input_net_transition"
ARC_FIGURES = ("c2", "rpi", "c1", "ceff", "delay", "slew", "driver_slew")

EDGE_LINE = re.compile(r"^edge (\S+ -> \S+) (.+)$")
SENSE_LINE = re.compile(r"^sense (\S+)$")
PAIR_LINE = re.compile(rf"^(input_slew|gate|driver_pin_slew) ({NUMBER}) ({NUMBER})$")
SINK_LINE = re.compile(rf"^sink (\S+) (wire|slew) ({NUMBER}) ({NUMBER})$")


def log_sections(text):
    try:
        sections = split_log(text, MARKER)
    except ValueError as error:
        raise StaDcalcError(str(error)) from None
    stray = [line.strip() for line in sections.pop(None) if line.strip()]
    if stray:
        raise StaDcalcError(f"OpenSTA printed {stray[0]!r} before the reports")
    if "done" not in sections:
        raise StaDcalcError("OpenSTA log ends before the end of the script")
    stray = [line.strip() for line in sections.pop("done") if line.strip()]
    if stray:
        raise StaDcalcError(f"OpenSTA printed {stray[0]!r} after the reports")
    return sections


def unit_scale(text):
    match = UNIT_VALUE.match(text)
    if not match:
        return None, None
    return float(match.group(1)) * PREFIXES[match.group(2)], match.group(3)


def read_setup(lines, units):
    """Group, cells' library and a check of the units against the ones given."""
    facts, printed = {}, {}
    for line in lines:
        if not line.strip():
            continue
        if match := SETUP_LINE.match(line):
            facts[match.group(1)] = match.group(2)
        elif match := UNIT_LINE.match(line):
            printed[match.group(1)] = match.group(2)
        else:
            raise StaDcalcError(f"OpenSTA setup: cannot read {line.strip()!r}")
    for key in ("group", "library"):
        if key not in facts:
            raise StaDcalcError(f"OpenSTA setup names no {key}")
    group = facts["group"]

    for kind, symbol in UNIT_KINDS.items():
        if kind not in units:
            raise StaDcalcError(f"{group}: no {kind} unit given")
        if kind not in printed:
            raise StaDcalcError(f"{group}: report_units gives no {kind} unit")
        scale, found = unit_scale(printed[kind])
        if found != symbol:
            raise StaDcalcError(f"{group}: report_units gives {kind} unit {printed[kind]!r}, "
                                f"not a unit of {symbol}")
        if not math.isclose(scale, units[kind], rel_tol=1e-9):
            raise StaDcalcError(f"{group}: the library's {kind} unit is {printed[kind]}, "
                                f"but {units[kind]:g} {symbol} was given")
    return group, facts["library"]


def read_report(lines, driver, role, library, units, where):
    """Figures of every arc of the tested timing group in one report_dcalc.

    index_slew is the input slew, in seconds, at which the arc's tables
    were looked up, or None where no table of the arc is indexed by it.
    """
    arcs, headers, pending, tested_groups = [], {}, {}, 0
    arc = table = None
    for line in lines:
        if not line.strip():
            continue
        header = next(((key, match) for key, pattern in HEADER_LINES
                       if (match := pattern.match(line))), None)
        if header:
            key, match = header
            if arc is not None or HEADER_KEYS.index(key) != len(pending):
                raise StaDcalcError(f"{where}: report_dcalc: {line.strip()!r} out of place")
            pending[key] = match.group(1)
            if key != "type":
                continue
            headers, pending = pending, {}
            if headers["library"] != library:
                raise StaDcalcError(f"{where}: report_dcalc cell comes from "
                                    f"{headers['library']}, not {library}")
            if headers["cell"] != driver.cell:
                raise StaDcalcError(f"{where}: report_dcalc names cell {headers['cell']}, "
                                    f"not {driver.cell}")
            tested_groups += headers["sense"] == driver.sense and headers["type"] == role
            continue

        if match := ARC_LINE.match(line):
            if arc is not None or not headers or pending:
                raise StaDcalcError(f"{where}: report_dcalc: {line.strip()!r} out of place")
            if (match.group(1), match.group(3)) != (driver.related_pin, driver.pin):
                raise StaDcalcError(f"{where}: report_dcalc: arc {line.strip()!r} is not "
                                    f"{driver.related_pin} to {driver.pin}")
            arc = {"from": match.group(2), "to": match.group(4),
                   "output": TRANSITIONS[match.group(4)], "index_slew": None}
            continue

        if arc is None:
            raise StaDcalcError(f"{where}: report_dcalc: cannot read {line.strip()!r}")
        name = f"{where}: report_dcalc arc {arc['from']} -> {arc['to']}"

        # table lookups
        opening = ONE_AXIS_LINE.match(line) or FIRST_INDEX.match(line)
        following = SECOND_INDEX.match(line) or ONLY_INDEX.match(line)
        if opening:
            if table is not None:
                raise StaDcalcError(f"{name}: {line.strip()!r} inside a table")
            if opening.re is FIRST_INDEX:
                table = {"axes": 2, "indices": [opening.groups()]}
            else:
                table = {"axes": 1, "indices": []}
            continue
        if following:
            axes = 2 if following.re is SECOND_INDEX else 1
            if table is None or table["axes"] != axes or len(table["indices"]) != axes - 1:
                raise StaDcalcError(f"{name}: table index {line.strip()!r} comes without "
                                    "the lines before it")
            table["indices"].append(following.groups())
            continue
        if any(pattern.match(line) for pattern in TABLE_BODY):
            if table is None:
                raise StaDcalcError(f"{name}: {line.strip()!r} outside a table")
            continue
        if TABLE_VALUE.match(line):
            if table is None:
                raise StaDcalcError(f"{name}: {line.strip()!r} outside a table")
            if len(table["indices"]) != table["axes"]:
                raise StaDcalcError(f"{name}: a table gives {len(table['indices'])} of its "
                                    f"{table['axes']} indices")
            for variable, value in table["indices"]:
                if variable == SLEW_INDEX:
                    add_index_slew(arc, float(value) * units["time"], name)
            table = None
            continue
        if table is not None:
            known = (TABLE_CONSTANT, PI_LINE, FIGURE_LINE, END_LINE) + LOOKUP_LINES
            if any(pattern.match(line) for pattern in known):
                raise StaDcalcError(f"{name}: {line.strip()!r} inside a table")
            raise StaDcalcError(f"{where}: report_dcalc: cannot read {line.strip()!r}")
        if TABLE_CONSTANT.match(line) or any(pattern.match(line) for pattern in LOOKUP_LINES):
            continue

        # figures
        if line.startswith("Pi model"):
            match = PI_LINE.match(line)
            if not match:
                raise StaDcalcError(f"{where}: report_dcalc: cannot read {line.strip()!r}")
            if len(match.group(3) or "") < RPI_DECIMALS:
                raise StaDcalcError(f"{where}: report_dcalc prints Rpi with fewer than "
                                    f"{RPI_DECIMALS} decimals in {line.strip()!r}")
            figures = {
                "c2":   (match.group(1), "capacitance"),
                "rpi":  (match.group(2), "resistance"),
                "c1":   (match.group(4), "capacitance"),
                "ceff": (match.group(5), "capacitance"),
            }
        elif match := FIGURE_LINE.match(line):
            key = {"Delay": "delay", "Slew": "slew",
                   "Driver waveform slew": "driver_slew"}[match.group(1)]
            figures = {key: (match.group(2), "fs" if key == "driver_slew" else "time")}
        elif END_LINE.match(line):
            missing = [key for key in ARC_FIGURES if key not in arc]
            if missing:
                raise StaDcalcError(f"{name} gives no {missing[0]}")
            if headers["sense"] == driver.sense and headers["type"] == role:
                arcs.append(arc)
            arc = None
            continue
        else:
            raise StaDcalcError(f"{where}: report_dcalc: cannot read {line.strip()!r}")

        for key, (text, unit) in figures.items():
            if key in arc:
                raise StaDcalcError(f"{name} gives {key} twice")
            arc[key] = float(text) * (FEMTO if unit == "fs" else units[unit])

    if arc is not None:
        raise StaDcalcError(f"{where}: report_dcalc ends inside arc {arc['from']} -> {arc['to']}")
    if pending:
        raise StaDcalcError(f"{where}: report_dcalc ends inside a group header")
    if tested_groups != 1:
        raise StaDcalcError(f"{where}: report_dcalc prints {tested_groups} {driver.sense} "
                            f"{role} groups, expected one")
    if not arcs:
        raise StaDcalcError(f"{where}: report_dcalc prints no arc of the {driver.sense} "
                            f"{role} group")
    return arcs


def add_index_slew(arc, slew, name):
    """Every table of one arc must be looked up at the same input slew."""
    if arc["index_slew"] is None:
        arc["index_slew"] = slew
    elif not math.isclose(slew, arc["index_slew"], rel_tol=SLEW_TOLERANCE):
        raise StaDcalcError(f"{name} looks up tables at input slews of "
                            f"{arc['index_slew']:.9g} s and {slew:.9g} s")


def read_graph(lines, driver, where):
    """Role of the tested edge and the graph figures, in seconds."""
    prefix = f"{driver.instance}/{driver.related_pin} -> {driver.instance}/{driver.pin}"
    found, sinks, role = {}, {}, None
    for line in lines:
        if not line.strip():
            continue
        if match := EDGE_LINE.match(line):
            if role is not None or match.group(1) != prefix:
                raise StaDcalcError(f"{where}: tested edge {line.strip()!r} is out of place")
            role = match.group(2)
        elif match := SENSE_LINE.match(line):
            if match.group(1) != driver.sense:
                raise StaDcalcError(f"{where}: tested edge is {match.group(1)}, "
                                    f"not {driver.sense}")
            found["sense"] = match.group(1)
        elif match := PAIR_LINE.match(line):
            key = match.group(1)
            if key in found:
                raise StaDcalcError(f"{where}: {key} given twice")
            found[key] = {"rise": float(match.group(2)) * FEMTO,
                          "fall": float(match.group(3)) * FEMTO}
        elif match := SINK_LINE.match(line):
            sink, key = match.group(1), match.group(2)
            if sink not in driver.sinks:
                raise StaDcalcError(f"{where}: {sink} is no sink of the driver")
            if key in sinks.setdefault(sink, {}):
                raise StaDcalcError(f"{where}: sink {sink} {key} given twice")
            sinks[sink][key] = {"rise": float(match.group(3)) * FEMTO,
                                "fall": float(match.group(4)) * FEMTO}
        else:
            raise StaDcalcError(f"{where}: graph figures: cannot read {line.strip()!r}")

    if role is None:
        raise StaDcalcError(f"{where}: graph figures name no tested edge")
    for key in ("sense", "input_slew", "gate", "driver_pin_slew"):
        if key not in found:
            raise StaDcalcError(f"{where}: graph figures give no {key}")
    for sink in driver.sinks:
        for key in ("wire", "slew"):
            if key not in sinks.get(sink, {}):
                raise StaDcalcError(f"{where}: graph figures give no {key} for sink {sink}")
    found.pop("sense")
    return role, found, {sink: sinks[sink] for sink in driver.sinks}


def parse(log, drivers, units):
    """Figures of each driver in seconds, farads and ohms, keyed by instance."""
    sections = log_sections(log)
    if "setup" not in sections:
        raise StaDcalcError("OpenSTA log has no setup section")
    group, library = read_setup(sections.pop("setup"), units)

    parsed = {}
    for driver in drivers:
        where = f"{group} driver {driver.instance}"
        for kind in ("graph", "report"):
            if f"{kind} {driver.instance}" not in sections:
                raise StaDcalcError(f"{where}: OpenSTA log has no {kind} section")
        role, graph, sinks = read_graph(sections.pop(f"graph {driver.instance}"), driver, where)
        arcs = read_report(sections.pop(f"report {driver.instance}"), driver, role, library,
                           units, where)
        parsed[driver.instance] = {
            "given_slew":      {edge: slew * units["time"] for edge, slew in driver.slews.items()},
            "input_slew":      graph["input_slew"],
            "arcs":            arcs,
            "gate":            graph["gate"],
            "driver_pin_slew": graph["driver_pin_slew"],
            "sinks":           sinks,
        }
    if sections:
        raise StaDcalcError(f"{group}: OpenSTA log has section {sorted(sections)[0]}, "
                            "which is no driver of the plan")
    return parsed


def driver_figures(parsed, driver):
    if driver.instance not in parsed:
        raise StaDcalcError(f"driver {driver.instance}: no OpenSTA figures")
    return parsed[driver.instance]


def check_input_slews(parsed, drivers):
    """OpenSTA must hold exactly the given slew of each edge at each driver's input pin."""
    for driver in drivers:
        figures = driver_figures(parsed, driver)
        for edge in ("rise", "fall"):
            held, given = figures["input_slew"][edge], figures["given_slew"][edge]
            if not math.isclose(held, given, rel_tol=SLEW_TOLERANCE):
                raise StaDcalcError(f"driver {driver.instance}: OpenSTA holds a {edge} slew of "
                                    f"{held:.6g} s at {driver.related_pin}, but "
                                    f"{given:.6g} s was given")


def check_index_slews(parsed, drivers):
    """report_dcalc must look up every arc at the given slew of its input edge.

    OpenSTA ignores set_input_transition on a pin that a clock reaches, and
    a lookup can then use another slew than the graph holds. An arc with no
    slew index fails too, because the slew it used cannot be shown.
    """
    for driver in drivers:
        figures = driver_figures(parsed, driver)
        for arc in figures["arcs"]:
            name = f"{driver.related_pin} {arc['from']} -> {driver.pin} {arc['to']}"
            edge = INPUT_EDGES[arc["from"]]
            used, given = arc["index_slew"], figures["given_slew"][edge]
            if used is None:
                raise StaDcalcError(f"driver {driver.instance}: report_dcalc prints no "
                                    f"{SLEW_INDEX} for {name}, so the slew it used is unknown")
            if not math.isclose(used, given, rel_tol=SLEW_TOLERANCE):
                raise StaDcalcError(f"driver {driver.instance}: report_dcalc looks up {name} "
                                    f"at an input slew of {used:.9g} s, but {given:.9g} s "
                                    f"was given for the {edge} edge")


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

def run_group(sta, liberties, group, library, drivers, folder, units, top, pins, conditions):
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{top}.v"
    script_path = folder / "dcalc.tcl"
    log = folder / "sta.log"
    log.unlink(missing_ok=True)
    netlist_path.write_text(netlist(drivers, top, pins))
    script_path.write_text(script(liberties, netlist_path, top, group, library, drivers,
                                  input_ports(drivers), conditions))
    try:
        output = sta_script(sta, script_path, folder, log)
    except MapcheckError as error:
        raise StaDcalcError(f"{group}: {error}") from None
    try:
        parsed = parse(output, drivers, units)
    except StaDcalcError as error:
        raise StaDcalcError(f"{error} (log {log})") from None
    try:
        check_input_slews(parsed, drivers)
        check_index_slews(parsed, drivers)
    except StaDcalcError as error:
        raise StaDcalcError(f"{group}: {error} (log {log})") from None
    return parsed


def run(liberties, groups, drivers, out, units, top=TOP, pins=None):
    """Figures of every driver under each wire_load group, keyed by group and instance.

    groups maps each wire_load group to the library that holds it.
    """
    liberties = [Path(path).resolve() for path in liberties]
    missing = [path for path in liberties if not path.is_file()]
    if missing:
        raise StaDcalcError(f"Liberty file {missing[0]} is missing")
    if not groups:
        raise StaDcalcError("no wire_load group given")
    check_plan(drivers)
    try:
        sta = require_tool("sta")
        jobs = min(job_count(), len(groups))
    except (MapcheckError, ExtractError) as error:
        raise StaDcalcError(str(error)) from None

    # the cells' library's default operating conditions carry its tree_type
    try:
        settings = reader.library_settings(reader.read_liberty(liberties[0]))
    except reader.LibertyError as error:
        raise StaDcalcError(str(error)) from None
    conditions = settings["operating_conditions"]["name"]

    # one OpenSTA process per group
    out = Path(out).resolve()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {group: pool.submit(run_group, sta, liberties, group, library, drivers,
                                      out / group, units, top, pins, conditions)
                   for group, library in groups.items()}
        return {group: future.result() for group, future in futures.items()}
