# ---------------------------------------------------------------------------
# net.py  One reference net: driver, distributed wire, receivers
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from jiload import kit
from jiload.characterize import deck as deck_module
from jiload.wires import wireload as wireload_module
from jiload.wires.playback import SEGMENT, PlaybackError, ladder

EDGES = ("rise", "fall")

# cell       related pin  output
PRINCIPAL = {
    "a21oi_1": ("A1",  "Y"),
    "mux2_1":  ("S",   "X"),
    "fa_1":    ("A",   "SUM"),
    "ebufn_2": ("A",   "Z"),
    "buf_8":   ("A",   "X"),
    "dfxtp_1": ("CLK", "Q"),
}

# the groups of a non-unate arc, which states.json and the Liberty split by sense
SPLIT_SENSES = ("positive_unate", "negative_unate")

GROUP_PREFIX = "jiload_"


class NetError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One output edge of the principal arc, with the side state that its table holds."""
    input_edge:  str
    output_edge: str
    state:       tuple        # (pin, level) pairs, sorted by pin


@dataclass(frozen=True)
class Net:
    cell:           str
    related_pin:    str
    pin:            str
    sense:          str        # positive_unate, negative_unate, or rising_edge's non_unate
    timing_type:    str
    group:          str
    fanout:         int
    length:         float      # um, of the wire simulated
    table_length:   float      # um, that wireload.json gives for the fanout
    resistance:     float      # ohm per um
    capacitance:    float      # F per um
    receiver_load:  float      # F on each receiver output
    inputs:         tuple      # every input pin of the cell
    outputs:        tuple      # every output pin of the cell
    edges:          tuple      # Edge, one per output edge
    vdd:            float = 1.8
    split:          bool = False   # one sense of a non-unate arc

    @property
    def layer(self):
        return self.group.removeprefix(GROUP_PREFIX)

    @property
    def name(self):
        text = f"{self.cell}_{self.layer}_fo{self.fanout}"
        if self.split:
            text += "_" + self.sense.removesuffix("_unate")
        if self.length != self.table_length:
            text += f"_{self.length:g}um"
        return text

    @property
    def stem(self):
        """The name shared by the two groups of a non-unate arc."""
        text = f"{self.cell}_{self.layer}_fo{self.fanout}"
        if self.length != self.table_length:
            text += f"_{self.length:g}um"
        return text

    @property
    def side_pins(self):
        return tuple(pin for pin in self.inputs if pin != self.related_pin)

    @property
    def edge_triggered(self):
        return self.timing_type in ("rising_edge", "falling_edge")

    def edge(self, output_edge):
        for edge in self.edges:
            if edge.output_edge == output_edge:
                return edge
        raise NetError(f"{self.name}: no {output_edge} edge")

    def chains(self):
        """The output edges that each chain measures, in one run each.

        Edges of one state share a chain. An inverting arc alternates its edges from
        stage to stage, so it cannot split them.
        """
        rise, fall = self.edge("rise"), self.edge("fall")
        if rise.state == fall.state or self.edge_triggered:
            return [("rise", "fall")]
        if self.sense == "negative_unate":
            raise NetError(f"{self.name}: the inverting arc {self.related_pin} to {self.pin} has "
                           f"its edges in different side states ({state_text(rise.state)} and "
                           f"{state_text(fall.state)}), which one chain cannot hold")
        return [("rise",), ("fall",)]

    @property
    def branch_length(self):
        return self.length / self.fanout

    def branch(self):
        """Resistance and capacitance of the wire from the driver to one sink."""
        return self.resistance * self.branch_length, self.capacitance * self.branch_length

    @property
    def net_capacitance(self):
        return self.capacitance * self.length + self.fanout * self.receiver_load


def state_text(state):
    return ", ".join(f"{pin}={level}" for pin, level in state) or "none"


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_states(path):
    path = Path(path)
    if not path.is_file():
        raise NetError(f"{path} is missing (run jiload lib)")
    try:
        states = json.loads(path.read_text())
    except ValueError as error:
        raise NetError(f"{path}: not JSON ({error})") from None
    if not isinstance(states, dict):
        raise NetError(f"{path}: not a table of cells")
    return states


def principal_senses(states, cell, where="states.json"):
    """The senses a cell's principal arc is run in: None for a unate or edge-triggered
    arc, and both groups of a non-unate one."""
    entries = states.get(cell)
    if not isinstance(entries, dict):
        raise NetError(f"{where}: no arcs of {cell}")
    related_pin, pin = PRINCIPAL[cell]
    name = f"{related_pin}->{pin}"
    if name in entries:
        return [None]
    found = [sense for sense in SPLIT_SENSES if f"{name} {sense}" in entries]
    if not found:
        raise NetError(f"{where}: {cell} has no arc {name}")
    return found


def arc_edges(states, cell, related_pin, pin, side_pins, where="states.json", sense=None):
    """Sense, timing type and the two edges of an arc as states.json records them.

    A non-unate arc is recorded as two groups, and sense picks one.
    """
    entries = states.get(cell)
    if not isinstance(entries, dict):
        raise NetError(f"{where}: no arcs of {cell}")
    name = f"{related_pin}->{pin}"
    if sense is None:
        record = entries.get(name)
        if record is None and any(f"{name} {other}" in entries for other in SPLIT_SENSES):
            raise NetError(f"{where}: {cell} {name} is split by sense, so a sense must be given")
    else:
        if sense not in SPLIT_SENSES:
            raise NetError(f"sense {sense!r} is none of {', '.join(SPLIT_SENSES)}")
        record = entries.get(f"{name} {sense}")
        name = f"{name} {sense}"
    if not isinstance(record, dict):
        raise NetError(f"{where}: {cell} has no arc {name}")

    edges, types = {}, set()
    for key, entry in record.items():
        try:
            input_edge, output_edge = entry["input_edge"], entry["output_edge"]
            state = entry["state"]
            types.add(entry["timing_type"])
        except (TypeError, KeyError) as error:
            raise NetError(f"{where}: {cell} {name} {key} lacks {error}") from None
        if input_edge not in EDGES or output_edge not in EDGES or key != f"{input_edge}->{output_edge}":
            raise NetError(f"{where}: {cell} {name} entry {key!r} names edges "
                           f"{input_edge!r} and {output_edge!r}")
        if not isinstance(state, dict) or sorted(state) != sorted(side_pins) \
                or any(level not in (0, 1) or isinstance(level, bool) for level in state.values()):
            raise NetError(f"{where}: {cell} {name} {key} has side state {state!r}, not a level "
                           f"0 or 1 for each of {', '.join(side_pins) or 'no pin'}")
        if output_edge in edges:
            raise NetError(f"{where}: {cell} {name} gives the {output_edge} edge twice")
        edges[output_edge] = Edge(input_edge, output_edge, tuple(sorted(state.items())))
    for output_edge in EDGES:
        if output_edge not in edges:
            raise NetError(f"{where}: {cell} {name} records no state for the {output_edge} edge")
    if len(types) != 1:
        raise NetError(f"{where}: {cell} {name} mixes timing types {sorted(types)}")
    timing_type = types.pop()

    if sense is not None:
        wrong = [edge for edge in edges.values()
                 if (edge.input_edge == edge.output_edge) != (sense == "positive_unate")]
        if wrong:
            raise NetError(f"{where}: {cell} {name} has a {wrong[0].input_edge} input make a "
                           f"{wrong[0].output_edge} output")
    else:
        if timing_type in ("rising_edge", "falling_edge"):
            sense = "non_unate"
        elif all(edge.input_edge == edge.output_edge for edge in edges.values()):
            sense = "positive_unate"
        elif all(edge.input_edge != edge.output_edge for edge in edges.values()):
            sense = "negative_unate"
        else:
            raise NetError(f"{where}: {cell} {name} is neither positive nor negative unate")
    return sense, timing_type, (edges["rise"], edges["fall"])


def pin_lists(library, cell):
    from jiload.liberty import reader
    pins = reader.cell_pins(library, kit.full_name(cell))
    inputs = tuple(pin["name"] for pin in pins if pin["direction"] == "input")
    outputs = tuple(pin["name"] for pin in pins if pin["direction"] in ("output", "inout"))
    return pins, inputs, outputs


def build(cell, group, fanout, library, states, wireload, length=None, vdd=1.8,
          where="states.json", sense=None):
    """The net of a cell's principal arc under a wire_load group at a fanout.

    library is the Liberty view whose receiving pin capacitance loads each receiver's
    output. length, in um, replaces the length that wireload.json gives for the fanout.
    sense picks one group of a non-unate arc.
    """
    from jiload.liberty import reader
    if cell not in PRINCIPAL:
        raise NetError(f"{cell} is none of the studied cells ({', '.join(PRINCIPAL)})")
    if isinstance(fanout, bool) or not isinstance(fanout, int) or fanout < 1:
        raise NetError(f"fanout {fanout!r} is not a whole number of at least 1")
    if not group.startswith(GROUP_PREFIX):
        raise NetError(f"wire_load group {group!r} is not one of the project's ({GROUP_PREFIX}LAYER)")
    layer = group.removeprefix(GROUP_PREFIX)
    if layer not in wireload["layers"]:
        raise NetError(f"wireload.json has no layer {layer} (it has "
                       f"{', '.join(sorted(wireload['layers']))})")
    table_length = wireload_module.length_um(wireload, fanout)
    if length is None:
        length = table_length
    if not (isinstance(length, (int, float)) and math.isfinite(length) and length > 0.0):
        raise NetError(f"length {length!r} um is not a positive number")

    related_pin, pin = PRINCIPAL[cell]
    try:
        pins, inputs, outputs = pin_lists(library, cell)
    except reader.LibertyError as error:
        raise NetError(str(error)) from None
    if related_pin not in inputs or pin not in outputs:
        raise NetError(f"{cell}: the Liberty has no input {related_pin} or no output {pin}")
    receiving = next(entry for entry in pins if entry["name"] == related_pin)
    if "capacitance" not in receiving:
        raise NetError(f"{cell} pin {related_pin}: missing attribute capacitance")
    settings = reader.library_settings(library)
    side_pins = tuple(name for name in inputs if name != related_pin)
    found_sense, timing_type, edges = arc_edges(states, cell, related_pin, pin, side_pins, where,
                                                sense)
    figures = wireload["layers"][layer]
    return Net(cell, related_pin, pin, found_sense, timing_type, group, fanout, float(length),
               float(table_length), figures["r_ohm_per_um"], figures["c_af_per_um"] * 1e-18,
               receiving["capacitance"] * settings["capacitance_unit"], inputs, outputs,
               edges, vdd, split=sense is not None)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def input_node(net, stage):
    """Node at the driver input of a stage; past the first, the first sink before it."""
    return deck_module.node(net.related_pin) if stage == 1 else sink_node(stage - 1, 1)


def driver_node(stage):
    return f"n_drv{stage}"


def sink_node(stage, branch):
    return f"n_snk{stage}_{branch}"


def side_node(pin):
    return deck_module.node(pin)


def stage_lines(net, ports, stage, stages):
    """Driver, branches and receivers of one stage of a chain of stages."""
    cell = kit.full_name(net.cell)
    resistance, capacitance = net.branch()
    lines = [f"* stage {stage}"]

    def instance(name, connections):
        nodes = []
        for port in ports:
            if port in deck_module.SUPPLY_NODES:
                nodes.append(deck_module.SUPPLY_NODES[port])
            else:
                nodes.append(connections[port])
        return f"{name} {' '.join(nodes)} {cell}"

    # every output but the arc's own carries one receiving pin, as each receiver's does
    connections = {pin: side_node(pin) for pin in net.side_pins}
    connections[net.related_pin] = input_node(net, stage)
    for output in net.outputs:
        connections[output] = driver_node(stage) if output == net.pin else f"n_drv{stage}_{output.lower()}"
    lines.append(instance(f"xdrv{stage}", connections))
    for output in net.outputs:
        if output != net.pin:
            lines.append(f"cdrv{stage}_{output.lower()} n_drv{stage}_{output.lower()} 0 "
                         f"{net.receiver_load:.15g}")

    for branch in range(1, net.fanout + 1):
        try:
            rc = ladder(resistance, capacitance, net.branch_length, SEGMENT)
        except PlaybackError as error:
            raise NetError(f"{net.name}: {error}") from None

        def node(name, rc=rc, branch=branch):
            if name == rc.near:
                return driver_node(stage)
            if name == rc.far:
                return sink_node(stage, branch)
            return f"n_w{stage}_{branch}_{name}"

        for number, (first, second, ohms) in enumerate(rc.resistors, 1):
            lines.append(f"rw{stage}_{branch}_{number} {node(first)} {node(second)} {ohms:.15g}")
        for name, farads in sorted(rc.capacitors.items()):
            lines.append(f"cw{stage}_{branch}_{name} {node(name)} 0 {farads:.15g}")

        # the first sink of every stage but the last drives the next stage
        if branch == 1 and stage < stages:
            continue
        receiver = {pin: side_node(pin) for pin in net.side_pins}
        receiver[net.related_pin] = sink_node(stage, branch)
        for output in net.outputs:
            receiver[output] = f"n_rcv{stage}_{branch}_{output.lower()}"
        lines.append(instance(f"xrcv{stage}_{branch}", receiver))
        for output in net.outputs:
            lines.append(f"crcv{stage}_{branch}_{output.lower()} n_rcv{stage}_{branch}_"
                         f"{output.lower()} 0 {net.receiver_load:.15g}")
    return lines


def render(net, netlist, models, corner, stages=1):
    """Deck of the net, or of a chain of identical stages, each stage's first sink
    driving the next.

    The driver input and every side input are PWL sources that each run sets by alter.
    """
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise NetError(f"stages {stages!r} is not a whole number of at least 1")
    ports = deck_module.subckt_ports(netlist, kit.full_name(net.cell))
    known = set(net.inputs) | set(net.outputs) | set(deck_module.SUPPLY_NODES)
    stray = [port for port in ports if port not in known]
    missing = [pin for pin in net.inputs + net.outputs if pin not in ports]
    if stray or missing:
        raise NetError(f"{netlist}: ports {', '.join(stray + missing)} do not match the Liberty's pins")

    sources = [f"{deck_module.source(pin)} {deck_module.node(pin)} 0 pwl(0 0 1 0)"
               for pin in net.inputs]
    lines = []
    for stage in range(1, stages + 1):
        lines += stage_lines(net, ports, stage, stages)
        lines.append("")
    name = net.name if stages == 1 else f"{net.name} chain of {stages}"
    template = Template(resources.files("jiload.spice").joinpath("decks/net.sp").read_text())
    return template.substitute(name=name, models=Path(models).resolve(),
                               netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}",
                               vdd=f"{corner.vdd:g}", sources="\n".join(sources),
                               stages="\n".join(lines).rstrip())
