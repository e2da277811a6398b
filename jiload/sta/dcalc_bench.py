# ---------------------------------------------------------------------------
# dcalc_bench.py  Jiload against OpenSTA on the placed designs
# ---------------------------------------------------------------------------

import cProfile
import csv
import json
import math
import os
import pstats
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from jiload import kit
from jiload.corners import CORNERS, corner as find_corner
from jiload.dcalc.gate_model import EDGES, GateModelError, gate_model
from jiload.dcalc.stage import StageError, check_settings, pin_capacitance, stage, thresholds
from jiload.dcalc.wireload import wire as wire_of
from jiload.liberty import groups as liberty_groups
from jiload.liberty import reader
from jiload.liberty.table import TableError
from jiload.sta.dcalc import TRANSITIONS
from jiload.sta.mapcheck import MapcheckError, closing, fill_template, statements, \
    tokenize, tool_environment
from jiload.wires.placement import DESIGNS, PLACED_ODB, PLATFORM

HERE = Path(__file__).resolve().parent
STA_SCRIPT = HERE / "dcalc_bench.tcl"
NETLIST_SCRIPT = HERE / "dcalc_bench_netlist.tcl"

OUT             = "build/bench"
PLACEMENT       = "build/placement"
NETS_CSV        = "build/placement/nets.csv"
GROUP           = "jiload_met1"
REPEATS         = 3
PROFILE_ROWS    = 15
EXAMPLES        = 5

SLEW = "input_net_transition"

# Names go into Tcl unquoted, where $ and brackets would be substituted.
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

OTHER_EDGE = {"rise": "fall", "fall": "rise"}

# timing types whose stage Jiload computes
STAGE_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "three_state_enable", "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable", "three_state_disable_rise", "three_state_disable_fall",
}

# skipped items, by kind
PORT_DRIVEN    = "net driven by an input port"
NO_LIBERTY     = "instance of a cell missing from the Liberty"
UNREADABLE     = "instance of a cell whose pins cannot be read"
OPEN_OUTPUT    = "output pin with no net"
NO_LOAD        = "net with no load"
NO_DRIVER      = "net with no driver"
MULTI_DRIVER   = "net with more than one driver"
INOUT          = "net on an inout pin or port"
FOREIGN        = "net on a pin of an unread cell"
CONSTANT       = "pin tied to a constant"
POWER_PIN      = "pin on a power or ground net"


class DcalcBenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

CONSTANT_NET = object()
DIRECTIONS = {"input", "output", "inout"}


@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    pins:  tuple        # (pin, net), the net None when open or CONSTANT_NET when tied
    line:  int


@dataclass(frozen=True)
class Netlist:
    design:     str
    ports:      dict    # net of each port bit, with its direction
    instances:  tuple


def _identifier(token):
    return token.text[1:] if token.kind == "escaped" else token.text


def _names_with_range(statement, where):
    """Bits declared by one input, output, inout or wire statement."""
    index = 1
    bits = None
    if index < len(statement) and statement[index].text == "[":
        parts = [token.text for token in statement[index:index + 5]]
        if (len(parts) != 5 or parts[2] != ":" or parts[4] != "]"
                or not parts[1].isdigit() or not parts[3].isdigit()):
            raise DcalcBenchError(f"{where}: cannot read the range of {statement[0].text}")
        high, low = int(parts[1]), int(parts[3])
        step = -1 if high >= low else 1
        bits = list(range(high, low + step, step))
        index += 5

    names = []
    expect_name = True
    for token in statement[index:]:
        if expect_name and token.kind in ("name", "escaped"):
            names.append(_identifier(token))
        elif not expect_name and token.text == ",":
            pass
        else:
            raise DcalcBenchError(f"{where}: cannot read {token.text!r} in {statement[0].text}")
        expect_name = not expect_name
    if not names or expect_name:
        raise DcalcBenchError(f"{where}: {statement[0].text} names no net")
    if bits is None:
        return names
    return [f"{name}[{bit}]" for name in names for bit in bits]


def _net(tokens, where):
    """Net of one connection expression."""
    if not tokens:
        return None
    if len(tokens) == 1 and tokens[0].kind in ("name", "escaped"):
        return _identifier(tokens[0])
    if len(tokens) == 1 and tokens[0].kind == "number" and "'" in tokens[0].text:
        return CONSTANT_NET
    if (len(tokens) == 4 and tokens[0].kind in ("name", "escaped") and tokens[1].text == "["
            and tokens[2].kind == "number" and tokens[2].text.isdigit() and tokens[3].text == "]"):
        return f"{_identifier(tokens[0])}[{tokens[2].text}]"
    text = " ".join(token.text for token in tokens)
    raise DcalcBenchError(f"{where}: cannot read the connection {text!r}")


def _instance(statement, source):
    first = statement[0]
    where = f"{source} line {first.line}"
    index = 1
    if index < len(statement) and statement[index].text == "#":
        if index + 1 >= len(statement) or statement[index + 1].text != "(":
            raise DcalcBenchError(f"{where}: cannot read the parameters of {first.text}")
        index = closing(statement, index + 1)
    if index >= len(statement) or statement[index].kind not in ("name", "escaped"):
        raise DcalcBenchError(f"{where}: instance of {first.text} has no name")
    name = _identifier(statement[index])
    index += 1
    if index >= len(statement) or statement[index].text != "(":
        raise DcalcBenchError(f"{where}: instance {name} has no connections")
    end = closing(statement, index)
    if end != len(statement):
        raise DcalcBenchError(f"{where}: text after the connections of {name}")

    # named connections
    body = statement[index + 1:end - 1]
    pins, seen = [], set()
    position = 0
    while position < len(body):
        if (body[position].text != "." or position + 2 >= len(body)
                or body[position + 1].kind not in ("name", "escaped")
                or body[position + 2].text != "("):
            raise DcalcBenchError(f"{where}: instance {name} has a connection that is not "
                                  f"named (at {body[position].text!r})")
        pin = _identifier(body[position + 1])
        stop = closing(body, position + 2)
        if pin in seen:
            raise DcalcBenchError(f"{where}: instance {name} connects pin {pin} twice")
        seen.add(pin)
        pins.append((pin, _net(body[position + 3:stop - 1], f"{where} pin {pin}")))
        position = stop
        if position < len(body):
            if body[position].text != "," or position + 1 == len(body):
                raise DcalcBenchError(f"{where}: instance {name}: cannot read "
                                      f"{body[position].text!r} after pin {pin}")
            position += 1
    cell = first.text[1:] if first.kind == "escaped" else first.text
    return Instance(name, cell, tuple(pins), first.line)


def parse_netlist(text, design, source="netlist"):
    """The flat module named after the design, as OpenROAD's write_verilog gives it."""
    try:
        tokens = tokenize(text)
        found = list(statements(tokens))
    except MapcheckError as error:
        raise DcalcBenchError(f"{source}: {error}") from None

    module, done = None, False
    ports, instances, names = {}, [], set()
    for statement in found:
        first = statement[0]
        keyword = first.text if first.kind == "name" else None
        where = f"{source} line {first.line}"

        if keyword == "module":
            if module is not None or done:
                raise DcalcBenchError(f"{where}: a second module; the netlist must be flat")
            if len(statement) < 2 or statement[1].kind not in ("name", "escaped"):
                raise DcalcBenchError(f"{where}: module has no name")
            module = _identifier(statement[1])
            if module != design:
                raise DcalcBenchError(f"{where}: module {module} is not the design {design}")
            continue
        if module is None or done:
            raise DcalcBenchError(f"{where}: {first.text!r} outside the module")

        if keyword == "endmodule":
            done = True
        elif keyword in DIRECTIONS:
            for net in _names_with_range(statement, where):
                if net in ports:
                    raise DcalcBenchError(f"{where}: port {net} is declared twice")
                ports[net] = keyword
        elif keyword == "wire":
            _names_with_range(statement, where)
        elif keyword == "assign":
            raise DcalcBenchError(f"{where}: assign statements are not read; "
                                  "the netlist must connect nets through instances only")
        elif first.kind in ("name", "escaped"):
            instance = _instance(statement, source)
            if instance.name in names:
                raise DcalcBenchError(f"{where}: instance {instance.name} is defined twice")
            names.add(instance.name)
            instances.append(instance)
        else:
            raise DcalcBenchError(f"{where}: cannot read the statement at {first.text!r}")

    if module is None:
        raise DcalcBenchError(f"{source} holds no module")
    if not done:
        raise DcalcBenchError(f"{source} ends inside module {module}")
    return Netlist(design, ports, tuple(instances))


def read_netlist(path, design):
    path = Path(path)
    if not path.is_file():
        raise DcalcBenchError(f"netlist {path} of {design} is missing")
    return parse_netlist(path.read_text(), design, source=f"netlist {path}")


# ---------------------------------------------------------------------------
# Connectivity
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    instance:  str      # None for a top port
    cell:      str
    pin:       str


@dataclass(frozen=True)
class Net:
    name:    str
    driver:  Pin
    sinks:   tuple


@dataclass
class Design:
    name:      str
    nets:      list
    fanouts:   dict                     # fanout of every net with a driver, port nets too
    skipped:   dict = field(default_factory=lambda: defaultdict(list))
    missing:   set = field(default_factory=set)
    left_out:  dict = field(default_factory=dict)      # kind of each driver pin or instance left out


class CellPins:
    """Pins of each Liberty cell, read once, with the reason where they cannot be read."""

    def __init__(self, library):
        self.library = library
        self.names = set(reader.cell_names(library))
        self._cells = {}

    def lookup(self, cell):
        """Pins by name, power pin names and the problem, which is None for a readable cell."""
        if cell not in self._cells:
            if cell not in self.names:
                self._cells[cell] = (None, None, NO_LIBERTY)
            else:
                try:
                    pins = {pin["name"]: pin for pin in reader.cell_pins(self.library, cell)}
                    power = {pin["name"] for pin in reader.cell_pg_pins(self.library, cell)}
                    self._cells[cell] = (pins, power, None)
                except reader.LibertyError as error:
                    self._cells[cell] = (None, None, f"{UNREADABLE}: {error}")
        return self._cells[cell]


def link(netlist, cell_pins):
    """Nets of one design that Jiload can compute, and every other item by kind."""
    design = Design(netlist.design, [], {})
    skipped = design.skipped
    drivers, sinks = defaultdict(list), defaultdict(list)
    unread_nets, inout_nets, power_nets = set(), set(), set()

    for net, direction in netlist.ports.items():
        if direction == "input":
            drivers[net].append(Pin(None, None, net))
        elif direction == "output":
            sinks[net].append(Pin(None, None, net))
        else:
            inout_nets.add(net)

    for instance in netlist.instances:
        pins, power, problem = cell_pins.lookup(instance.cell)
        if problem is not None:
            kind = NO_LIBERTY if problem == NO_LIBERTY else UNREADABLE
            if kind == NO_LIBERTY:
                design.missing.add(instance.cell)
                skipped[kind].append(f"{instance.name} ({instance.cell})")
            else:
                skipped[kind].append(f"{instance.name} ({problem})")
            design.left_out[instance.name] = kind
            unread_nets.update(net for _, net in instance.pins
                               if net is not None and net is not CONSTANT_NET)
            continue
        for pin_name, net in instance.pins:
            where = f"{netlist.design} instance {instance.name} pin {pin_name}"
            if pin_name in power:
                skipped[POWER_PIN].append(f"{instance.name}/{pin_name}")
                if net is not None and net is not CONSTANT_NET:
                    power_nets.add(net)
                continue
            if pin_name not in pins:
                raise DcalcBenchError(f"{where}: cell {instance.cell} has no pin {pin_name}")
            direction = pins[pin_name]["direction"]
            if net is CONSTANT_NET:
                skipped[CONSTANT].append(f"{instance.name}/{pin_name}")
                continue
            pin = Pin(instance.name, instance.cell, pin_name)
            if direction == "output":
                if net is None:
                    skipped[OPEN_OUTPUT].append(f"{instance.name}/{pin_name}")
                    design.left_out[(instance.name, pin_name)] = OPEN_OUTPUT
                else:
                    drivers[net].append(pin)
            elif direction == "input":
                if net is not None:
                    sinks[net].append(pin)
            elif direction == "inout":
                if net is not None:
                    inout_nets.add(net)
            else:
                raise DcalcBenchError(f"{where}: pin direction {direction} is not read")

    # classify each net
    for net in sorted(set(drivers) | set(sinks) | inout_nets):
        net_drivers, net_sinks = drivers[net], sinks[net]
        if len(net_drivers) == 1:
            design.fanouts[net] = len(net_sinks)
        if net in power_nets:
            continue
        if net in unread_nets:
            kind = FOREIGN
        elif net in inout_nets:
            kind = INOUT
        elif not net_drivers:
            kind = NO_DRIVER
        elif len(net_drivers) > 1:
            kind = MULTI_DRIVER
        elif not net_sinks:
            kind = NO_LOAD
        elif net_drivers[0].instance is None:
            kind = PORT_DRIVEN
        else:
            design.nets.append(Net(net, net_drivers[0], tuple(net_sinks)))
            continue
        skipped[kind].append(net)
        for driver in net_drivers:
            if driver.instance is not None:
                design.left_out[(driver.instance, driver.pin)] = kind
    return design


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class TimingGroup:
    related_pin:  str
    timing_type:  str
    sense:        str
    models:       tuple     # (edge, gate model, from edges) for each output edge with a table


def from_edges(timing_type, sense, edge):
    """Input edges of the timing arcs that end in the given output edge."""
    if timing_type == "rising_edge":
        return ("rise",)
    if timing_type == "falling_edge":
        return ("fall",)
    if sense == "positive_unate":
        return (edge,)
    if sense == "negative_unate":
        return (OTHER_EDGE[edge],)
    if sense == "non_unate":
        return EDGES
    raise DcalcBenchError(f"timing_sense {sense!r} is not read")


@dataclass
class Tally:
    nets:           int = 0
    driver_pins:    int = 0
    timing_groups:  int = 0
    arcs:           int = 0
    stages:         int = 0
    methods:        Counter = field(default_factory=Counter)
    fallbacks:      int = 0
    keys:           Counter = field(default_factory=Counter)
    skipped:        dict = field(default_factory=lambda: defaultdict(list))


class BenchCalculator:
    """Stages of whole nets, with sinks of any cell and pin.

    The calculator's own stage() takes a list of sink capacitances, so a
    net of mixed receivers is one call. The gate models of each cell and
    output pin are built once, on first use.
    """

    def __init__(self, library, group, group_settings):
        self.library = library
        self.settings = reader.library_settings(library)
        check_settings(self.settings)
        self.group = group
        self.group_settings = group_settings
        self.tree_type = self.settings["operating_conditions"]["tree_type"]
        self.unit = self.settings["capacitance_unit"]
        self.thresholds = {edge: thresholds(self.settings, edge) for edge in EDGES}
        self.cell_pins = CellPins(library)
        self._groups = {}
        self._wires = {}

    def wire(self, fanout):
        if fanout not in self._wires:
            self._wires[fanout] = wire_of(self.group, fanout, self.group_settings)
        return self._wires[fanout]

    def timing_groups(self, cell, pin):
        """Timing groups into one output pin, with the reason for each left out."""
        key = (cell, pin)
        if key in self._groups:
            return self._groups[key]
        groups, problems = [], []
        where = f"cell {cell} pin {pin}"
        try:
            arcs = reader.timing_tables(self.library, cell, pin)
        except (reader.LibertyError, TableError) as error:
            arcs = []
            problems.append(("timing groups cannot be read", str(error)))
        for arc in arcs:
            name = f"{where} from {arc['related_pin']} {arc['timing_type']}"
            if arc["timing_type"] not in STAGE_TYPES:
                problems.append((f"timing type {arc['timing_type']} is not a stage", name))
                continue
            models = []
            try:
                for edge in EDGES:
                    if f"cell_{edge}" in arc["tables"]:
                        models.append((edge, gate_model(arc, edge, self.settings, name),
                                       from_edges(arc["timing_type"], arc["timing_sense"], edge)))
            except (GateModelError, DcalcBenchError) as error:
                problems.append(("timing group cannot be modelled", f"{name}: {error}"))
                continue
            if not models:
                problems.append(("timing group has no cell_rise or cell_fall table", name))
                continue
            groups.append(TimingGroup(arc["related_pin"], arc["timing_type"],
                                      arc["timing_sense"], tuple(models)))
        self._groups[key] = (tuple(groups), tuple(problems))
        return self._groups[key]

    def sink_capacitances(self, sinks, edge):
        capacitances = []
        for sink in sinks:
            if sink.instance is None:
                # an output port carries no pin capacitance unless set_load gives one
                capacitances.append(0.0)
                continue
            pins, _, _ = self.cell_pins.lookup(sink.cell)
            capacitances.append(pin_capacitance(pins[sink.pin], edge,
                                                f"cell {sink.cell} pin {sink.pin}") * self.unit)
        return capacitances

    def compute(self, designs, in_slew):
        """Every stage of every net of the designs, at one input slew in seconds."""
        tally = Tally()
        for design in designs:
            for net in design.nets:
                driver = net.driver
                where = f"{design.name} {driver.instance}/{driver.pin}"
                groups, problems = self.timing_groups(driver.cell, driver.pin)
                for kind, item in problems:
                    tally.skipped[kind].append(f"{where}: {item}")
                if not groups:
                    continue
                pins, _, _ = self.cell_pins.lookup(driver.cell)
                wire = self.wire(len(net.sinks))
                try:
                    loads = {edge: (pin_capacitance(pins[driver.pin], edge, where,
                                                    required=False) * self.unit,
                                    self.sink_capacitances(net.sinks, edge))
                             for edge in EDGES}
                except StageError as error:
                    tally.skipped["sink pin has no capacitance"].append(f"{where}: {error}")
                    continue

                computed = 0
                for group in groups:
                    group_stages = 0
                    for edge, model, inputs in group.models:
                        driver_capacitance, sink_capacitances = loads[edge]
                        try:
                            result = stage(model, self.thresholds[edge], self.tree_type, wire,
                                           driver_capacitance, sink_capacitances, in_slew, edge)
                        except (StageError, ArithmeticError, ValueError) as error:
                            tally.skipped[f"stage failed ({type(error).__name__})"].append(
                                f"{where} from {group.related_pin} {edge}: {error}")
                            continue
                        group_stages += 1
                        tally.stages += 1
                        tally.methods[result.method] += 1
                        tally.fallbacks += bool(result.fallbacks)
                        for input_edge in inputs:
                            tally.arcs += 1
                            tally.keys[(design.name, driver.instance, driver.pin,
                                        group.related_pin, input_edge, edge)] += 1
                    if group_stages:
                        tally.timing_groups += 1
                    computed += group_stages
                if computed:
                    tally.nets += 1
                    tally.driver_pins += 1
        return tally


def middle_slew(library, cells):
    """Middle index value of the input slew axis that most delay tables of the cells share."""
    axes = Counter()
    for cell in sorted(cells):
        try:
            pins = reader.cell_pins(library, cell)
        except reader.LibertyError:
            continue
        for pin in pins:
            if pin["direction"] != "output":
                continue
            try:
                arcs = reader.timing_tables(library, cell, pin["name"])
            except (reader.LibertyError, TableError):
                continue
            for arc in arcs:
                for edge in EDGES:
                    table = arc["tables"].get(f"cell_{edge}")
                    if table is not None and SLEW in table.variables:
                        axes[tuple(table.axes[table.variables.index(SLEW)])] += 1
    axis, count = most_common_axis(axes)
    return axis[(len(axis) - 1) // 2], count, sum(axes.values())


def most_common_axis(axes):
    """The axis that most tables share, and their count; a tie is an error."""
    if not axes:
        raise DcalcBenchError(f"no delay table of the designs' cells is indexed by {SLEW}")
    ranked = axes.most_common(2)
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise DcalcBenchError(f"two {SLEW} axes are shared by {ranked[0][1]} delay tables each; "
                              "give the input slew with --slew")
    return ranked[0]


# ---------------------------------------------------------------------------
# Jiload runs
# ---------------------------------------------------------------------------

@dataclass
class JiloadRun:
    read:     float
    netlist:  float
    compute:  float
    tally:    Tally
    designs:  list

    @property
    def total(self):
        return self.read + self.netlist + self.compute


def jiload_run(kit_liberty, groups_liberty, cache_dir, netlists, group_name, in_slew):
    """One timed pass: warm read, netlists and every stage."""
    started = time.perf_counter()
    library = reader.library_view(kit_liberty, cache_dir)
    groups_library = reader.library_view(groups_liberty, cache_dir)
    read_done = time.perf_counter()

    calculator = BenchCalculator(library, reader.wire_load_group(groups_library, group_name),
                                 reader.library_settings(groups_library))
    designs = [link(read_netlist(path, design), calculator.cell_pins)
               for design, path in netlists.items()]
    netlist_done = time.perf_counter()

    tally = calculator.compute(designs, in_slew)
    compute_done = time.perf_counter()
    return JiloadRun(read_done - started, netlist_done - read_done, compute_done - netlist_done,
                     tally, designs)


def fastest(runs):
    return min(runs, key=lambda run: run.total)


def cold_read(kit_liberty, cache_dir):
    """Parse and view with an empty cache folder, which the read then fills."""
    if Path(cache_dir).exists():
        shutil.rmtree(cache_dir)
    started = time.perf_counter()
    library = reader.library_view(kit_liberty, cache_dir)
    return time.perf_counter() - started, library


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

def tcl_path(path):
    text = str(path)
    if not text or re.search(r"\s|\\", text):
        raise DcalcBenchError(f"path {text!r} is empty or holds a space or backslash")
    return text


def sta_script(kit_liberty, groups_liberty, netlists, group, library, slew, debug):
    for label, value in (("group", group), ("library", library), *(("design", name)
                                                                     for name in netlists)):
        if not NAME.match(value):
            raise DcalcBenchError(f"{label} {value!r} is not a plain name")
    if not (isinstance(slew, float) and math.isfinite(slew) and slew > 0):
        raise DcalcBenchError(f"input slew {slew!r} is not a positive number")
    values = {
        "KIT":     tcl_path(kit_liberty),
        "GROUPS":  tcl_path(groups_liberty),
        "DESIGNS": " ".join(f"{name} {tcl_path(path)}" for name, path in netlists.items()),
        "GROUP":   group,
        "LIBRARY": library,
        "SLEW":    repr(slew),
        "DEBUG":   "1" if debug else "0",
    }
    try:
        return fill_template(STA_SCRIPT.read_text(), values, name=STA_SCRIPT.name)
    except MapcheckError as error:
        raise DcalcBenchError(str(error)) from None


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise DcalcBenchError(f"{name} is not on PATH")
    return path


def timed_tool(command, folder, log):
    """Wall time and output of one tool process, from start to exit."""
    started = time.perf_counter()
    result = subprocess.run(command, cwd=folder, env=tool_environment(), stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    seconds = time.perf_counter() - started
    log.write_text(result.stdout)
    if result.returncode != 0:
        errors = [line.strip() for line in result.stdout.splitlines() if "Error" in line]
        quoted = errors[0] if errors else "no Error line"
        raise DcalcBenchError(f"{Path(command[0]).name} exited with code {result.returncode}: "
                              f"{quoted} (log {log})")
    return seconds, result.stdout


THREADS_LINE = re.compile(r"^==== dcalcbench threads (\d+)$")
BLACK_BOX = re.compile(r"^Warning \d+: .* module (\S+) not found\. Creating black box for \S+\.$")


def check_sta_log(text, designs, missing_cells, where):
    """Markers of every design and the end, and no warning but the known black boxes."""
    for line in text.splitlines():
        if "Error" in line:
            raise DcalcBenchError(f"{where}: OpenSTA printed {line.strip()!r}")
        if "Warning" in line:
            match = BLACK_BOX.match(line.strip())
            if not match or match.group(1) not in missing_cells:
                raise DcalcBenchError(f"{where}: OpenSTA printed {line.strip()!r}")
    markers = [line for line in text.splitlines() if line.startswith("==== dcalcbench")]
    threads = THREADS_LINE.match(markers[0]) if markers else None
    expected = [f"==== dcalcbench design {name}" for name in designs] + ["==== dcalcbench done"]
    if threads is None or markers[1:] != expected:
        raise DcalcBenchError(f"{where}: OpenSTA markers {markers!r}, expected the thread count "
                              f"and {expected!r}")
    return int(threads.group(1))


# ---------------------------------------------------------------------------
# OpenSTA arc count
# ---------------------------------------------------------------------------

STA_EDGES = TRANSITIONS

MARKER_LINE   = re.compile(r"^==== dcalcbench (?:design (\S+)|(done))$")
VERTEX_LINE   = re.compile(r"^delay_calc: find delays (\S+) \((\S+)\)$")
CHECK_LINE    = re.compile(r"^delay_calc: find check (.+)$")
SEED_LINE     = re.compile(r"^delay_calc: seed (driver|load) slew (\S+)$")
ARC_LINE      = re.compile(r"^delay_calc:   (\S+) (\S+) -> (\S+) (\S+) \((.+)\) "
                           r"scene:(\S+)/(min|max)$")
DETAIL_LINE   = re.compile(r"^delay_calc:     \S")
PLAIN_LINES   = (
    re.compile(r"^delay_calc: delays invalid$"),
    re.compile(r"^delay_calc: find delays to level \d+$"),
    re.compile(r"^delay_calc: found \d+ delays$"),
)
CHECK_ROLES = {"setup", "hold", "recovery", "removal", "width", "period", "skew",
               "nochange", "min_pulse_width"}


@dataclass
class StaCount:
    keys:          Counter = field(default_factory=Counter)     # max scene
    computations:  int = 0                                      # min and max
    check_arcs:    int = 0
    port_seeds:    int = 0
    driver_pins:   set = field(default_factory=set)


def parse_count_log(text, designs, missing_cells):
    """Gate arcs that OpenSTA computed in the count run, from its delay_calc trace."""
    count = StaCount()
    design, context, done = None, None, False
    remaining = list(designs)
    for number, line in enumerate(text.splitlines(), 1):
        where = f"OpenSTA count log line {number}"
        if not line.strip():
            continue
        if THREADS_LINE.match(line):
            if design is not None or done:
                raise DcalcBenchError(f"{where}: thread count out of place")
            continue
        if match := MARKER_LINE.match(line):
            if done:
                raise DcalcBenchError(f"{where}: marker after the end")
            if match.group(2):
                if remaining:
                    raise DcalcBenchError(f"{where}: no section for {', '.join(remaining)}")
                done = True
            else:
                if not remaining or match.group(1) != remaining[0]:
                    raise DcalcBenchError(f"{where}: design {match.group(1)} is out of order")
                design = remaining.pop(0)
            context = None
            continue
        if line.startswith("Warning"):
            match = BLACK_BOX.match(line.strip())
            if match and match.group(1) in missing_cells:
                continue
            raise DcalcBenchError(f"{where}: OpenSTA printed {line.strip()!r}")
        if design is None or done:
            raise DcalcBenchError(f"{where}: {line.strip()!r} outside a design section")

        if match := VERTEX_LINE.match(line):
            vertex = match.group(1)
            if "/" in vertex:
                instance, pin = vertex.rsplit("/", 1)
                context = ("vertex", instance, pin)
            else:
                context = ("port",)
        elif CHECK_LINE.match(line):
            context = ("check",)
        elif match := SEED_LINE.match(line):
            context = ("seed",)
            if match.group(1) == "driver" and "/" not in match.group(2):
                count.port_seeds += 1
        elif match := ARC_LINE.match(line):
            from_pin, from_edge, to_pin, to_edge, role, _, extreme = match.groups()
            if from_edge not in STA_EDGES or to_edge not in STA_EDGES:
                raise DcalcBenchError(f"{where}: cannot read the edges of {line.strip()!r}")
            if context is None or context[0] in ("seed", "port"):
                raise DcalcBenchError(f"{where}: arc {line.strip()!r} out of place")
            if context[0] == "check":
                if role not in CHECK_ROLES:
                    raise DcalcBenchError(f"{where}: check arc with role {role!r}")
                count.check_arcs += extreme == "max"
                continue
            _, instance, pin = context
            if to_pin != pin or role in CHECK_ROLES:
                raise DcalcBenchError(f"{where}: arc {line.strip()!r} under pin {instance}/{pin}")
            count.computations += 1
            if extreme == "max":
                count.keys[(design, instance, pin, from_pin, STA_EDGES[from_edge],
                            STA_EDGES[to_edge])] += 1
                count.driver_pins.add((design, instance, pin))
        elif DETAIL_LINE.match(line) or any(pattern.match(line) for pattern in PLAIN_LINES):
            continue
        else:
            raise DcalcBenchError(f"{where}: cannot read {line.strip()!r}")
    if not done:
        raise DcalcBenchError("OpenSTA count log ends before the end of the script")
    return count


@dataclass
class Comparison:
    both:          int
    jiload_only:   list
    sta_only:      dict       # kind of the driver pin on Jiload's side, arc keys
    sta_pins:      int
    sta_nets:      int


def compare_arcs(tally, count, designs):
    """Arcs of both sides; OpenSTA's extra arcs must lie on pins that Jiload lists."""
    left_out = {design.name: design.left_out for design in designs}
    computed_pins = {key[:3] for key in tally.keys}

    jiload_only = sorted((tally.keys - count.keys).elements())
    sta_only = defaultdict(list)
    for key in sorted((count.keys - tally.keys).elements()):
        design, instance, pin = key[:3]
        pins = left_out.get(design, {})
        kind = pins.get((instance, pin), pins.get(instance))
        if kind is None:
            kind = "pin that Jiload computed" if key[:3] in computed_pins else \
                "pin that Jiload neither computed nor listed"
        sta_only[kind].append(key)
    both = sum((tally.keys & count.keys).values())
    sta_nets = len(computed_pins & count.driver_pins)
    return Comparison(both, jiload_only, dict(sta_only), len(count.driver_pins), sta_nets)


def check_comparison(comparison):
    if comparison.jiload_only:
        key = comparison.jiload_only[0]
        raise DcalcBenchError(f"OpenSTA computed no arc {key[3]} {key[4]} to {key[2]} {key[5]} "
                              f"of {key[0]} {key[1]}, which Jiload computed "
                              f"({len(comparison.jiload_only)} such arcs)")
    for kind in ("pin that Jiload computed", "pin that Jiload neither computed nor listed"):
        if kind in comparison.sta_only:
            key = comparison.sta_only[kind][0]
            raise DcalcBenchError(f"OpenSTA computed arc {key[3]} {key[4]} to {key[2]} {key[5]} "
                                  f"of {key[0]} {key[1]} on a {kind} "
                                  f"({len(comparison.sta_only[kind])} such arcs)")


# ---------------------------------------------------------------------------
# Placed netlists
# ---------------------------------------------------------------------------

def placed_database(design_dir):
    design_dir = Path(design_dir)
    if not design_dir.is_dir():
        raise DcalcBenchError(f"design folder {design_dir} is missing (run jiload placement)")
    name = design_dir.name
    database = design_dir / "results" / PLATFORM / name / "base" / PLACED_ODB
    if not database.is_file():
        raise DcalcBenchError(f"placed database {database} is missing (run jiload placement)")
    return name, database


def write_netlist(openroad, database, netlist, folder):
    script = folder / f"{netlist.stem}_netlist.tcl"
    log = folder / f"{netlist.stem}_netlist.log"
    netlist.unlink(missing_ok=True)
    script.write_text(fill_template(NETLIST_SCRIPT.read_text(), {
        "DATABASE": tcl_path(database), "NETLIST": tcl_path(netlist),
    }, name=NETLIST_SCRIPT.name))
    _, output = timed_tool([openroad, "-no_init", "-no_splash", "-exit", str(script)], folder, log)
    if "==== netlist done" not in output or not netlist.is_file() or not netlist.stat().st_size:
        raise DcalcBenchError(f"OpenROAD wrote no netlist {netlist} (log {log})")
    return netlist


# ---------------------------------------------------------------------------
# nets.csv
# ---------------------------------------------------------------------------

def check_fanouts(path, designs):
    """Every placed net of nets.csv, with the same fanout in the netlist."""
    path = Path(path)
    if not path.is_file():
        raise DcalcBenchError(f"{path} is missing (run jiload placement)")
    by_name = {design.name: design for design in designs}
    checked = Counter()
    with path.open(newline="") as stream:
        for number, row in enumerate(csv.DictReader(stream), 2):
            try:
                design, net, fanout = row["design"], row["net"], int(row["fanout"])
            except (KeyError, TypeError, ValueError):
                raise DcalcBenchError(f"{path} line {number}: cannot read {row!r}") from None
            if design not in by_name:
                continue
            # OpenDB escapes the brackets of an escaped Verilog name.
            name = net.replace("\\[", "[").replace("\\]", "]")
            found = by_name[design].fanouts.get(name)
            if found != fanout:
                raise DcalcBenchError(f"{path} line {number}: {design} net {net} has fanout "
                                      f"{fanout}, the netlist gives {found}")
            checked[design] += 1
    for design in by_name:
        if not checked[design]:
            raise DcalcBenchError(f"{path} lists no net of {design}")
    return checked


# ---------------------------------------------------------------------------
# Profile
# ---------------------------------------------------------------------------

# module              part of the work
PROFILE_PARTS = (
    ("liberty/table.py",    "table lookup"),
    ("dcalc/gate_model.py", "table lookup"),
    ("dcalc/ceff.py",       "effective capacitance and waveforms"),
    ("dcalc/solve.py",      "Newton and root finding"),
    ("numpy",               "Newton and root finding"),
    ("dcalc/pi_model.py",   "network, moments and pi model"),
    ("dcalc/network.py",    "network, moments and pi model"),
    ("dcalc/stage.py",      "stage assembly"),
    ("dcalc/wireload.py",   "stage assembly"),
    ("liberty/reader.py",   "Liberty read and timing groups"),
    ("liberty/",            "Liberty read and timing groups"),
    ("lark",                "Liberty read and timing groups"),
    ("sta/mapcheck.py",     "netlist tokens"),
    ("dcalc_bench.py",      "netlist link and the loop over nets"),
)


def profile_part(filename):
    text = filename.replace(os.sep, "/")
    for fragment, part in PROFILE_PARTS:
        if fragment in text:
            return part
    return None


def profile_parts(stats):
    """Own time of each part.

    Built-in and generated functions (pickle, the dataclass constructors)
    belong to no part, so their own time goes to the parts of their callers
    in the shares that the profile records for each caller.
    """
    parts = Counter()
    for (filename, _, name), (_, _, own, _, callers) in stats.stats.items():
        part = profile_part(filename)
        if part is None and "pickle" in name:
            part = "Liberty read and timing groups"
        if part is not None:
            parts[part] += own
            continue
        shares = Counter()
        for caller, (_, _, caller_own, _) in callers.items():
            shares[profile_part(caller[0]) or "other"] += caller_own
        if not shares:
            parts["other"] += own
            continue
        recorded = sum(shares.values())
        for caller_part, seconds in shares.items():
            parts[caller_part] += own * seconds / recorded if recorded else own / len(shares)
    return parts


def profile(function):
    """Own time of each part and the functions of most own time, in one profiled call."""
    profiler = cProfile.Profile()
    profiler.enable()
    function()
    profiler.disable()
    stats = pstats.Stats(profiler)
    total = sum(row[2] for row in stats.stats.values())
    functions = sorted(((row[2], row[1], f"{Path(filename).name}:{line} {name}")
                        for (filename, line, name), row in stats.stats.items()), reverse=True)
    return total, profile_parts(stats), functions[:PROFILE_ROWS]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def examples(items):
    shown = ", ".join(str(item) for item in items[:EXAMPLES])
    return shown + (f" and {len(items) - EXAMPLES} more" if len(items) > EXAMPLES else "")


def skipped_kinds(designs, tally):
    kinds = defaultdict(list)
    for design in designs:
        for kind, items in design.skipped.items():
            kinds[kind] += [f"{design.name} {item}" for item in items]
    for kind, items in tally.skipped.items():
        kinds[kind] += items
    return dict(sorted(kinds.items()))


def report(facts):
    jiload, sta, comparison = facts["jiload"], facts["sta"], facts["comparison"]
    rows = [
        ("nets",                                   jiload["nets"],        comparison.sta_nets),
        ("driver pins",                            jiload["driver_pins"], comparison.sta_pins),
        ("arcs",                                   jiload["arcs"],        sta["arcs"]),
        ("stages",                                 jiload["stages"],      sta["computations"]),
        ("Liberty read, warm cache (s)",           f"{jiload['read']:.3f}",   ""),
        ("Liberty read, cold parse (s)",           f"{jiload['cold']:.3f}",   ""),
        ("netlist read and link (s)",              f"{jiload['netlist']:.3f}", ""),
        ("compute (s)",                            f"{jiload['compute']:.3f}", ""),
        ("total with the warm read (s)",           f"{jiload['total']:.3f}",  f"{sta['seconds']:.3f}"),
        ("ratio Jiload / OpenSTA",                 f"{facts['ratio']:.2f}",   ""),
        ("ratio with the cold parse",              f"{facts['cold_ratio']:.2f}", ""),
    ]
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{'':<{width}}  {'Jiload':>10}  {'OpenSTA':>10}"]
    lines += [f"{name:<{width}}  {str(left):>10}  {str(right):>10}" for name, left, right in rows]
    table = "\n".join(lines)

    notes = [
        f"designs {', '.join(facts['designs'])}, wire_load group {facts['group']}, "
        f"input slew {facts['slew_ns']:.6g} ns ({facts['slew_source']})",
        f"best of {facts['repeats']} runs on each side; the ratio uses the warm read",
        f"OpenSTA runs with a thread count of {facts['sta_threads']} and computes every arc for "
        "min and max, so its stages are two per arc",
        f"OpenSTA also seeds {sta['port_seeds']} input ports and computes "
        f"{sta['check_arcs']} timing check arcs, which are not stages",
        f"Jiload computes {jiload['timing_groups']} timing groups, its stages by method "
        + ", ".join(f"{method} {number}" for method, number in jiload["methods"].items())
        + f", {jiload['fallbacks']} of them with a fallback",
        f"arcs in both: {comparison.both}",
    ]
    for kind, keys in comparison.sta_only.items():
        notes.append(f"arcs OpenSTA computed on a {kind}: {len(keys)}")
    return table, notes


def markdown(facts, table, notes):
    lines = [
        "# Delay calculation bench",
        "",
        "Jiload computes every net of the placed designs from the kit's Liberty and the "
        f"project's wire_load group, and one OpenSTA {facts['sta_version']} process times the "
        "same nets, read time included. The figures below come from one run of "
        "`jiload dcalcbench`.",
        "",
        "## 1 Result",
        "",
        "The table gives the work done and the wall time of each side.",
        "",
        "```",
        table,
        "```",
        "",
    ]
    lines += [f"- {note}" for note in notes]
    lines += ["", "## 2 Items left out", "",
              "The items below are not computed by Jiload and are counted by kind.", "",
              "| kind | count | examples |", "|---|---|---|"]
    for kind, items in facts["skipped"].items():
        lines.append(f"| {kind} | {len(items)} | {examples(items)} |")
    if not facts["skipped"]:
        lines.append("| none | 0 | |")
    if facts.get("profile"):
        total, parts, functions = facts["profile"]
        lines += ["", "## 3 Profile", "",
                  f"One more Jiload pass ran under cProfile, which slows it, and took "
                  f"{total:.2f} s of own time, shared out by part as follows.", "",
                  "| part | own time (s) | share |", "|---|---|---|"]
        for part, seconds in parts.most_common():
            lines.append(f"| {part} | {seconds:.2f} | {100 * seconds / total:.1f}% |")
        lines += ["", "The functions of most own time are listed in the next table.", "",
                  "| function | calls | own time (s) |", "|---|---|---|"]
        for seconds, calls, name in functions:
            lines.append(f"| `{name}` | {calls} | {seconds:.2f} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def sta_version(sta):
    result = subprocess.run([sta, "-version"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, text=True, timeout=60)
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if result.returncode != 0 or not lines:
        raise DcalcBenchError(f"sta -version failed with status {result.returncode}")
    return lines[-1]


def bench(kit_liberty, project_liberty, netlists, out, group=GROUP, repeats=REPEATS,
          slew_ns=None, nets_csv=None, with_profile=False):
    """Timed runs of both sides on the given netlists ({design: path}), and the report."""
    if not isinstance(repeats, int) or repeats < 1:
        raise DcalcBenchError(f"repeats {repeats!r} is not a positive count")
    if not netlists:
        raise DcalcBenchError("no design given")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    kit_liberty, project_liberty = Path(kit_liberty).resolve(), Path(project_liberty).resolve()
    for path in (kit_liberty, project_liberty):
        if not path.is_file():
            raise DcalcBenchError(f"Liberty file {path} is missing")
    netlists = {design: Path(path).resolve() for design, path in netlists.items()}
    for design, path in netlists.items():
        if not path.is_file():
            raise DcalcBenchError(f"netlist {path} of {design} is missing")
    sta = require_tool("sta")
    cache_dir = out / "liberty_cache"

    # groups without cells
    groups_liberty = out / "jiload_groups.lib"
    try:
        liberty_groups.groups_only(project_liberty, groups_liberty)
    except (liberty_groups.GroupsError, reader.LibertyError) as error:
        raise DcalcBenchError(str(error)) from None

    # cold parse, which leaves the cache for the warm reads
    cold, library = min((cold_read(kit_liberty, cache_dir) for _ in range(repeats)),
                        key=lambda pair: pair[0])
    settings = reader.library_settings(library)
    groups_settings = reader.library_settings(reader.library_view(groups_liberty, cache_dir))
    cells = {instance.cell for path_design, path in netlists.items()
             for instance in read_netlist(path, path_design).instances}
    if slew_ns is None:
        slew_value, shared, tables = middle_slew(library, cells)
        slew_ns = slew_value * settings["time_unit"] / 1e-9
        slew_source = (f"the middle {SLEW} index value, shared by {shared} of "
                       f"{tables} delay tables of the designs' cells")
    else:
        slew_source = "given"
    if not (isinstance(slew_ns, float) and math.isfinite(slew_ns) and slew_ns > 0):
        raise DcalcBenchError(f"input slew {slew_ns!r} ns is not a positive number")
    in_slew = slew_ns * 1e-9
    del library

    # Jiload
    runs = [jiload_run(kit_liberty, groups_liberty, cache_dir, netlists, group, in_slew)
            for _ in range(repeats)]
    best = fastest(runs)
    tally, designs = best.tally, best.designs
    if not tally.stages:
        raise DcalcBenchError("Jiload computed no stage")
    missing_cells = set().union(*(design.missing for design in designs))
    checked = check_fanouts(nets_csv, designs) if nets_csv else None

    # OpenSTA, timed
    library_name = groups_settings["name"]
    sta_slew = in_slew / settings["time_unit"]
    timed_script = out / "dcalc_bench.tcl"
    timed_script.write_text(sta_script(kit_liberty, groups_liberty, netlists, group,
                                       library_name, sta_slew, debug=False))
    sta_seconds, sta_threads = [], set()
    for repeat in range(repeats):
        log = out / f"sta_timed_{repeat + 1}.log"
        seconds, output = timed_tool([sta, "-no_init", "-no_splash", "-exit", str(timed_script)],
                                     out, log)
        sta_threads.add(check_sta_log(output, list(netlists), missing_cells,
                                      f"timed run {repeat + 1}"))
        sta_seconds.append(seconds)

    # OpenSTA, counted
    count_script = out / "dcalc_bench_count.tcl"
    count_script.write_text(sta_script(kit_liberty, groups_liberty, netlists, group,
                                       library_name, sta_slew, debug=True))
    count_log = out / "sta_count.log"
    _, output = timed_tool([sta, "-no_init", "-no_splash", "-exit", str(count_script)],
                           out, count_log)
    count = parse_count_log(output, list(netlists), missing_cells)
    comparison = compare_arcs(tally, count, designs)
    check_comparison(comparison)

    # profile of one more Jiload pass
    profiled = None
    if with_profile:
        profiled = profile(lambda: jiload_run(kit_liberty, groups_liberty, cache_dir, netlists,
                                              group, in_slew))

    sta_best = min(sta_seconds)
    facts = {
        "designs":      list(netlists),
        "group":        group,
        "slew_ns":      slew_ns,
        "slew_source":  slew_source,
        "repeats":      repeats,
        "sta_version":  sta_version(sta),
        "sta_threads":  ", ".join(str(number) for number in sorted(sta_threads)),
        "jiload": {
            "nets": tally.nets, "driver_pins": tally.driver_pins,
            "timing_groups": tally.timing_groups, "arcs": tally.arcs, "stages": tally.stages,
            "methods": dict(sorted(tally.methods.items())), "fallbacks": tally.fallbacks,
            "read": best.read, "cold": cold, "netlist": best.netlist,
            "compute": best.compute, "total": best.total,
            "totals": [run.total for run in runs],
        },
        "sta": {
            "arcs": sum(count.keys.values()), "computations": count.computations,
            "port_seeds": count.port_seeds, "check_arcs": count.check_arcs,
            "seconds": sta_best, "runs": sta_seconds,
        },
        "comparison":   comparison,
        "ratio":        best.total / sta_best,
        "cold_ratio":   (cold + best.netlist + best.compute) / sta_best,
        "skipped":      skipped_kinds(designs, tally),
        "nets_csv":     dict(checked) if checked else None,
        "profile":      profiled,
    }
    table, notes = report(facts)
    if checked:
        notes.append("fanout of every net in nets.csv matches the netlist ("
                     + ", ".join(f"{design} {number}" for design, number in checked.items())
                     + ")")
    (out / "dcalc_bench.md").write_text(markdown(facts, table, notes))
    (out / "dcalc_bench.json").write_text(json.dumps(
        {key: value for key, value in facts.items() if key not in ("comparison", "profile")}
        | {"sta_only": {kind: len(keys) for kind, keys in comparison.sta_only.items()},
           "arcs_in_both": comparison.both},
        indent=1) + "\n")
    return facts, table, notes


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--designs", nargs="+",
                        default=[f"{PLACEMENT}/{name}" for name in DESIGNS],
                        help="placement folders, each holding the flow's results")
    parser.add_argument("--corner", default="tt_025C_1v80", choices=sorted(CORNERS))
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--liberty", default=None,
                        help="project Liberty with the wire_load groups "
                             "(default build/lib/jiload__CORNER.lib)")
    parser.add_argument("--group", default=GROUP)
    parser.add_argument("--slew", type=float, default=None,
                        help="input slew of every arc in ns (default: the middle index value)")
    parser.add_argument("--repeats", type=int, default=REPEATS)
    parser.add_argument("--nets", default=NETS_CSV, help="nets.csv whose fanouts are checked")
    parser.add_argument("--profile", action="store_true",
                        help="profile one more Jiload pass with cProfile")
    parser.add_argument("--out", default=OUT)


def run(args):
    try:
        corner = find_corner(args.corner)
    except KeyError as error:
        print(f"jiload dcalcbench: {error.args[0]}", file=sys.stderr)
        return 1
    try:
        kit_liberty = kit.kit_liberty(corner, args.kit)
        project_liberty = args.liberty or f"build/lib/jiload__{corner.name}.lib"
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)

        # placed netlists, outside the timed part
        openroad = require_tool("openroad")
        netlists = {}
        for design_dir in args.designs:
            name, database = placed_database(design_dir)
            if name in netlists:
                raise DcalcBenchError(f"design {name} is given twice")
            netlists[name] = write_netlist(openroad, database.resolve(), out / f"{name}.v", out)

        _, table, notes = bench(kit_liberty, project_liberty, netlists, out, args.group,
                                args.repeats, args.slew, args.nets, args.profile)
    except (DcalcBenchError, kit.KitError) as error:
        print(f"jiload dcalcbench: {error}", file=sys.stderr)
        return 1

    print(table)
    for note in notes:
        print(note)
    print(f"wrote {out / 'dcalc_bench.md'}")
    return 0
