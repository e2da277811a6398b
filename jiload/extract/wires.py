# ---------------------------------------------------------------------------
# wires.py  Magic extraction of straight test wires
# ---------------------------------------------------------------------------

import math
import re
import shlex
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import linalg

from jiload import kit
from jiload.extract.cells import ExtractError, check_log, job_count, run_script

SCRIPT = Path(__file__).with_name("extract_wire.tcl")

# layer   Magic type  width (um)
LAYERS = {
    "li1":  ("locali", 0.17),
    "met1": ("metal1", 0.14),
    "met2": ("metal2", 0.14),
}

# lengths in um
FIT_LENGTHS    = (10, 20, 50, 100, 200, 500, 1000)
UNSEEN_LENGTHS = (30, 300, 700)

# Taps split Magic's resistance network finely, so that the extracted wire
# is a reference for the 10 um ladder of the playback and not its twin.
TAP_PITCH      = 1.0

# end labels of every wire
NEAR = "A"
FAR  = "B"


@dataclass(frozen=True)
class Wire:
    layer: str
    length: float
    role: str

    @property
    def name(self):
        return f"wire_{self.layer}_{self.length:g}um".replace(".", "p")

    @property
    def width(self):
        return LAYERS[self.layer][1]


@dataclass
class Network:
    """Resistors between the named points of one wire, in ohms, and where each point lies."""
    nodes: list
    resistors: list = field(default_factory=list)
    locations: dict = field(default_factory=dict)

    def resistance(self, first, second):
        return resistance_between(self, first, second)


@dataclass
class Extraction:
    wire: Wire
    resistance_ohm: float
    capacitance_ff: float
    network: Network

    def record(self):
        return {
            "layer":          self.wire.layer,
            "length_um":      self.wire.length,
            "width_um":       self.wire.width,
            "role":           self.wire.role,
            "resistance_ohm": self.resistance_ohm,
            "capacitance_ff": self.capacitance_ff,
            "segments":       len(self.network.resistors),
        }


# ---------------------------------------------------------------------------
# Wire list
# ---------------------------------------------------------------------------

def wire_list(layers=tuple(LAYERS), fit=FIT_LENGTHS, unseen=UNSEEN_LENGTHS):
    wires = [Wire(layer, float(length), "fit") for layer in layers for length in fit]
    wires += [Wire(layer, float(length), "unseen") for layer in layers for length in unseen]
    check_wire_list(wires)
    return wires


def check_wire_list(wires):
    """Every layer with at least two fit lengths, and no unseen length outside the fit."""
    if not wires:
        raise ExtractError("the wire list is empty")
    for wire in wires:
        if wire.layer not in LAYERS:
            raise ExtractError(f"{wire.name}: unknown layer {wire.layer!r}")
        if wire.role not in ("fit", "unseen"):
            raise ExtractError(f"{wire.name}: unknown role {wire.role!r}")
        if not wire.length > wire.width * 2:
            raise ExtractError(f"{wire.name}: {wire.length:g} um is too short for two end labels")

    names = [wire.name for wire in wires]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ExtractError(f"wires listed twice: {' '.join(repeated)}")

    missing = [layer for layer in LAYERS if not any(wire.layer == layer for wire in wires)]
    if missing:
        raise ExtractError(f"the wire list has no wire on {', '.join(missing)}")

    # An unseen length outside the fitted range would test extrapolation,
    # which no step of the flow uses.
    for layer in LAYERS:
        fit = sorted(wire.length for wire in wires if wire.layer == layer and wire.role == "fit")
        if len(fit) < 2:
            raise ExtractError(f"{layer}: a line fit needs at least two fit lengths, not {len(fit)}")
        for wire in wires:
            if wire.layer == layer and wire.role == "unseen" and not fit[0] < wire.length < fit[-1]:
                raise ExtractError(f"{wire.name}: unseen length {wire.length:g} um lies outside the "
                                   f"generated fit lengths {fit[0]:g} to {fit[-1]:g} um")


# ---------------------------------------------------------------------------
# Magic output
# ---------------------------------------------------------------------------

def _statements(path, what):
    """Line number and words of every line of a Magic output file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{what} {path} is missing")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        try:
            words = shlex.split(line)
        except ValueError:
            raise ExtractError(f"{path} line {number}: unparsed line {line!r}") from None
        if words:
            yield number, words


def _scale(words, path, number):
    if len(words) != 4:
        raise ExtractError(f"{path} line {number}: unparsed scale line")
    try:
        return [float(word) for word in words[1:]]
    except ValueError:
        raise ExtractError(f"{path} line {number}: unparsed scale line") from None


def read_capacitance(path, node=NEAR):
    """Capacitance to substrate of the net holding node, in fF, from a Magic .ext file."""
    cscale = None
    nodes = {}
    equivalent = []
    coupling = []
    for number, words in _statements(path, "extraction"):
        keyword = words[0]
        if keyword == "scale":
            cscale = _scale(words, path, number)[1]
        elif keyword == "node":
            try:
                nodes[words[1]] = float(words[3])
            except (IndexError, ValueError):
                raise ExtractError(f"{path} line {number}: unparsed node line") from None
        elif keyword == "equiv":
            if len(words) != 3:
                raise ExtractError(f"{path} line {number}: unparsed equiv line")
            equivalent.append((words[1], words[2]))
        elif keyword == "cap":
            coupling.append(number)
    if cscale is None:
        raise ExtractError(f"{path} has no scale line")

    # A straight wire has one node and no coupling capacitor. Anything else
    # means the drawing went wrong, and a sum would hide it.
    if len(nodes) != 1:
        raise ExtractError(f"{path} holds {len(nodes)} nodes, a wire must be exactly one")
    if coupling:
        raise ExtractError(f"{path} line {coupling[0]}: a lone wire has no coupling capacitor")
    (name, value), = nodes.items()
    names = {name} | {word for pair in equivalent for word in pair}
    if node not in names:
        raise ExtractError(f"{path}: node {node} is not on the wire")
    capacitance = value * cscale * 1e-3
    if not capacitance > 0.0:
        raise ExtractError(f"{path}: the wire has no capacitance to substrate")
    return capacitance


def read_network(path):
    """Resistor network of a Magic .res.ext file, in ohms."""
    rscale = None
    nodes = []
    locations = {}
    resistors = []
    for number, words in _statements(path, "resistance extraction"):
        keyword = words[0]
        if keyword == "scale":
            rscale = _scale(words, path, number)[0]
        elif keyword == "rnode":
            # rnode NAME R C X Y TYPE, the location in Magic's internal units
            try:
                location = (int(words[4]), int(words[5]))
            except (IndexError, ValueError):
                raise ExtractError(f"{path} line {number}: unparsed rnode line") from None
            if len(words) != 7 or words[1] in nodes:
                raise ExtractError(f"{path} line {number}: unparsed rnode line")
            nodes.append(words[1])
            locations[words[1]] = location
        elif keyword == "resist":
            if len(words) != 4 or rscale is None:
                raise ExtractError(f"{path} line {number}: unparsed resist line")
            try:
                value = float(words[3])
            except ValueError:
                raise ExtractError(f"{path} line {number}: unparsed resistance {words[3]!r}") from None
            # the scale gives milliohms
            ohms = value * rscale * 1e-3
            if not (math.isfinite(ohms) and ohms > 0.0):
                raise ExtractError(f"{path} line {number}: resistance {words[3]} is not positive")
            resistors.append((words[1], words[2], ohms))
        elif keyword in ("killnode", "fet", "device"):
            raise ExtractError(f"{path} line {number}: a lone wire has no {keyword} line")
        else:
            raise ExtractError(f"{path} line {number}: unparsed line {' '.join(words)!r}")

    for first, second, _ in resistors:
        for name in (first, second):
            if name not in nodes:
                raise ExtractError(f"{path}: resistor end {name} has no rnode line")
    return Network(nodes, resistors, locations)


def resistance_between(network, first, second):
    """Resistance between two nodes of a resistor network, by nodal analysis."""
    for name in (first, second):
        if name not in network.nodes:
            raise ExtractError(f"node {name} is not in the resistance network")
    if first == second:
        raise ExtractError("resistance between a node and itself")

    # a path must join the two nodes before the equations are solved
    reached = {first}
    frontier = [first]
    neighbours = {}
    for one, other, _ in network.resistors:
        neighbours.setdefault(one, []).append(other)
        neighbours.setdefault(other, []).append(one)
    while frontier:
        for name in neighbours.get(frontier.pop(), []):
            if name not in reached:
                reached.add(name)
                frontier.append(name)
    if second not in reached:
        raise ExtractError(f"no resistive path from {first} to {second}")

    # nodes not joined to the first carry no current
    names = [name for name in network.nodes if name in reached]
    index = {name: position for position, name in enumerate(names)}
    size = len(index)
    rows, columns, values = [], [], []
    for one, other, ohms in network.resistors:
        if one not in index or one == other:
            continue
        i, j = index[one], index[other]
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [1.0 / ohms, 1.0 / ohms, -1.0 / ohms, -1.0 / ohms]
    conductance = sparse.csr_matrix((values, (rows, columns)), shape=(size, size))

    # ground the first node, drive one ampere into the second
    keep = np.array([position for position in range(size) if position != index[first]])
    reduced = conductance[keep][:, keep].tocsc()
    current = np.zeros(len(keep))
    target = int(np.searchsorted(keep, index[second]))
    current[target] = 1.0
    ohms = float(np.atleast_1d(linalg.spsolve(reduced, current))[target])
    if not (math.isfinite(ohms) and ohms > 0.0):
        raise ExtractError(f"no resistive path from {first} to {second}")
    return ohms


def magic_version(log):
    match = re.search(r"Magic (\d+\.\d+) revision (\d+)", Path(log).read_text(errors="replace"))
    return f"{match.group(1)}.{match.group(2)}" if match else None


# ---------------------------------------------------------------------------
# Magic runs
# ---------------------------------------------------------------------------

def run_magic(wire, work, kit_name="sky130A"):
    work, log = run_script(wire.name, SCRIPT, work, {
        "JILOAD_WIRE":      wire.name,
        "JILOAD_LAYER":     LAYERS[wire.layer][0],
        "JILOAD_WIDTH":     f"{wire.width:g}",
        "JILOAD_LENGTH":    f"{wire.length:g}",
        "JILOAD_TAP_PITCH": f"{TAP_PITCH:g}",
    }, kit_name)
    check_log(log, wire.name)
    return work, log


def extract_wire(wire, run_dir, kit_name="sky130A"):
    work, log = run_magic(wire, Path(run_dir) / wire.name, kit_name)
    try:
        capacitance = read_capacitance(work / f"{wire.name}.ext")
        network = read_network(work / f"{wire.name}.res.ext")
        resistance = network.resistance(NEAR, FAR)
    except ExtractError as error:
        raise ExtractError(f"{wire.name}: {error}") from None
    return Extraction(wire, resistance, capacitance, network), magic_version(log)


def extract_wires(wires, run_dir, kit_name="sky130A"):
    check_wire_list(wires)
    kit.kit_dir(kit_name)
    jobs = min(job_count(), len(wires))

    results = {}
    failures = {}
    versions = set()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {wire: pool.submit(extract_wire, wire, run_dir, kit_name) for wire in wires}
        for wire, future in futures.items():
            try:
                results[wire], version = future.result()
                versions.add(version)
            except ExtractError as error:
                failures[wire] = str(error)
    if failures:
        raise ExtractError("\n".join(failures.values()))
    if len(versions) != 1 or None in versions:
        raise ExtractError(f"could not read one Magic version from the logs ({sorted(map(str, versions))})")
    return [results[wire] for wire in wires], versions.pop()
