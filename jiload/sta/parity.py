# ---------------------------------------------------------------------------
# parity.py  Jiload against OpenSTA's report_dcalc on every arc
# ---------------------------------------------------------------------------

import json
import statistics
import subprocess
from dataclasses import asdict, dataclass
from datetime import date
from pathlib import Path

from jiload import kit
from jiload.cells import ALL as STUDIED_CELLS
from jiload.corners import corner as find_corner
from jiload.dcalc.gate_model import SLEW
from jiload.dcalc.stage import Calculator, StageError
from jiload.liberty import reader
from jiload.liberty.groups import GroupsError, groups_only
from jiload.sta import dcalc as sta_dcalc

BOUND = 0.03

DEFAULT_LIBERTY = "build/lib/jiload__tt_025C_1v80.lib"
DEFAULT_OUT     = "build/dcalc"
DEFAULT_REPORT  = "build/dcalc/dcalc.md"

# timing types that carry a delay, and the checks, which have no stage
DELAY_TYPES = ("combinational", "three_state_enable", "three_state_disable",
               "rising_edge", "falling_edge")
CHECK_PREFIXES = ("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_",
                  "min_pulse_width", "minimum_period", "max_clock_tree_path", "min_clock_tree_path")

# figure          judged against
FIGURES = (
    ("C2",           "c1 + c2"),
    ("Rpi",          "value"),
    ("C1",           "c1 + c2"),
    ("Ceff",         "value"),
    ("gate delay",   "value"),
    ("graph delay",  "value"),
    ("driver slew",  "value"),
    ("wire delay",   "value"),
    ("sink slew",    "value"),
)


class ParityError(RuntimeError):
    pass


@dataclass(frozen=True)
class Item:
    liberty:    str
    group:      str
    driver:     str
    net:        str
    cell:       str
    arc:        str
    slew:       float
    fanout:     int
    edge:       str
    sink:       str
    figure:     str
    jiload:     float
    opensta:    float
    difference: float
    longest:    bool

    @property
    def passed(self):
        return self.difference <= BOUND

    @property
    def layer(self):
        return self.group.removeprefix("jiload_")

    def where(self):
        longest = f" (longest {self.layer} net)" if self.longest else ""
        sink = f" sink {self.sink}" if self.sink else ""
        return (f"{self.liberty} {self.group} {self.net}{longest} {self.cell} {self.arc} "
                f"{self.edge} slew {self.slew:g} fanout {self.fanout}{sink}")


# ---------------------------------------------------------------------------
# Differences
# ---------------------------------------------------------------------------

def difference(jiload, opensta, total=None):
    """Share by which two figures differ, of the figure or of a given total.

    Two zeros agree. C2 and C1 are judged against the pi model's C1 + C2,
    because C2 is exactly zero in OpenSTA where the moments leave a
    remainder of order 1e-30 F.
    """
    scale = total if total is not None else max(abs(jiload), abs(opensta))
    if scale == 0.0:
        if jiload == opensta:
            return 0.0
        raise ParityError(f"figures {jiload:g} and {opensta:g} differ on a zero scale")
    return abs(jiload - opensta) / scale


def worst(items):
    """The item with the largest difference, the first of equals."""
    if not items:
        raise ParityError("no compared figure to pick a worst from")
    best = items[0]
    for item in items[1:]:
        if item.difference > best.difference:
            best = item
    return best


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def table_fanouts(group):
    fanouts = [int(fanout) for fanout, _ in group["fanout_length"]]
    if not fanouts or any(fanout < 1 for fanout in fanouts):
        raise ParityError(f"wire_load {group['name']}: the fanout_length table needs fanouts of 1 or more")
    return sorted(set(fanouts)) + [2 * max(fanouts)]


def index_slews(arc, where):
    """Smallest, middle and largest input slew of the arc's own delay table."""
    for kind in ("cell_rise", "cell_fall"):
        table = arc["tables"].get(kind)
        if table is not None and SLEW in table.variables:
            axis = list(table.axes[table.variables.index(SLEW)])
            return sorted({axis[0], axis[len(axis) // 2], axis[-1]})
    raise ParityError(f"{where}: no delay table is indexed by {SLEW}")


def delay_groups(library, cell):
    """Every delay timing group of a cell, as (output pin, group)."""
    groups = []
    for pin in reader.cell_pins(library, cell):
        if pin["direction"] not in ("output", "inout"):
            continue
        for arc in reader.timing_tables(library, cell, pin["name"]):
            if arc["timing_type"] in DELAY_TYPES:
                groups.append((pin["name"], arc))
            elif not arc["timing_type"].startswith(CHECK_PREFIXES):
                raise ParityError(f"cell {cell} {arc['related_pin']} to {pin['name']}: timing_type "
                                  f"{arc['timing_type']} is not covered by the parity run")
    return groups


def plan(library, cells, fanouts):
    drivers, ports = [], {}
    for cell in cells:
        for pin, arc in delay_groups(library, cell):
            where = f"cell {cell} {arc['related_pin']} to {pin}"
            sense = arc["timing_sense"] or ("non_unate" if arc["timing_type"].endswith("edge") else None)
            if sense is None:
                raise ParityError(f"{where}: the timing group has no timing_sense")
            for slew in index_slews(arc, where):
                port = ports.setdefault(slew, f"slew_{len(ports)}")
                for fanout in fanouts:
                    number = len(drivers)
                    drivers.append(sta_dcalc.Driver(
                        instance=f"d{number}", cell=cell, related_pin=arc["related_pin"], pin=pin,
                        sense=sense, timing_type=arc["timing_type"], slew=slew, fanout=fanout,
                        port=port, net=f"n{number}",
                        sinks=tuple(f"d{number}_s{sink}" for sink in range(fanout))))
    if not drivers:
        raise ParityError("no cell of the list has a delay arc")
    return drivers


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(label, group, driver, stages, figures, longest):
    """Every figure of one driver, Jiload against OpenSTA."""
    items = []
    arc_name = f"{driver.related_pin}->{driver.pin} {driver.sense} {driver.timing_type}"

    def add(edge, sink, figure, jiload, opensta, total=None):
        items.append(Item(label, group, driver.instance, driver.net, driver.cell, arc_name,
                          driver.slew, driver.fanout, edge, sink, figure, jiload, opensta,
                          difference(jiload, opensta, total), longest))

    edges = {arc["output"] for arc in figures["arcs"]}
    if edges != set(stages):
        raise ParityError(f"{label} {group} {driver.instance}: OpenSTA gives edges "
                          f"{sorted(edges)}, Jiload {sorted(stages)}")
    for arc in figures["arcs"]:
        stage = stages[arc["output"]]
        edge = f"{arc['from']}->{arc['to']}"
        total = arc["c1"] + arc["c2"]
        add(edge, "", "C2", stage.c2, arc["c2"], total)
        add(edge, "", "Rpi", stage.rpi, arc["rpi"])
        add(edge, "", "C1", stage.c1, arc["c1"], total)
        add(edge, "", "Ceff", stage.ceff, arc["ceff"])
        add(edge, "", "gate delay", stage.table_delay, arc["delay"])
        add(edge, "", "driver slew", stage.driver_slew, arc["driver_slew"])

    for edge, stage in stages.items():
        add(edge, "", "graph delay", stage.gate_delay, figures["gate"][edge])
        for sink, result in zip(driver.sinks, stage.sinks):
            add(edge, sink, "wire delay", result.wire_delay, figures["sinks"][sink]["wire"][edge])
            add(edge, sink, "sink slew", result.slew, figures["sinks"][sink]["slew"][edge])
    return items


def jiload_stages(calculator, driver, time_unit):
    sink_cell, sink_pin = driver.receiver
    try:
        return calculator.arc(driver.cell, driver.pin, driver.related_pin, driver.slew * time_unit,
                              driver.fanout, sense=driver.sense if driver.sense != "non_unate" else None,
                              timing_type=driver.timing_type, sink_cell=sink_cell, sink_pin=sink_pin)
    except (StageError, ValueError, ArithmeticError) as error:
        raise ParityError(f"Jiload cannot compute driver {driver.instance} "
                          f"({driver.cell} {driver.related_pin} to {driver.pin}): {error}") from None


def parity(label, liberty, groups_liberty, cells, out, names=None, drivers=None):
    """Items of every driver under each group, for one Liberty of cells.

    names defaults to the project's jiload_ groups and drivers to the plan
    over their shared fanout_length table.
    """
    library = reader.read_liberty(liberty)
    settings = reader.library_settings(library)
    groups_library = reader.read_liberty(groups_liberty)
    groups_settings = reader.library_settings(groups_library)
    groups = reader.wire_load_groups(groups_library)
    if names is None:
        names = sorted(name for name in groups if name.startswith("jiload_"))
    if not names:
        raise ParityError(f"{groups_liberty} holds no jiload_ wire_load group")
    unknown = [name for name in names if name not in groups]
    if unknown:
        raise ParityError(f"{groups_liberty} holds no wire_load group {unknown[0]}")

    present = set(reader.cell_names(library))
    missing = [cell for cell in cells if cell not in present]
    if missing:
        raise ParityError(f"{liberty} holds no cell {missing[0]}")

    fanout_lists = {tuple(table_fanouts(dict(groups[name], name=name))) for name in names}
    if len(fanout_lists) != 1:
        raise ParityError("the groups do not share one fanout_length table")
    fanouts = list(fanout_lists.pop())
    if drivers is None:
        drivers = plan(library, cells, fanouts)
    units = {"time": settings["time_unit"], "capacitance": settings["capacitance_unit"],
             "resistance": settings["resistance_unit"]}
    liberties = [liberty] if Path(groups_liberty) == Path(liberty) else [liberty, groups_liberty]
    figures = sta_dcalc.run(liberties, {name: groups_settings["name"] for name in names}, drivers,
                            Path(out) / label, units)

    longest = max(fanouts)
    items = []
    for name in names:
        calculator = Calculator(library, dict(groups[name], name=name), groups_settings,
                                sink_libraries=[groups_library])
        for driver in drivers:
            stages = jiload_stages(calculator, driver, settings["time_unit"])
            items += compare(label, name, driver, stages, figures[name][driver.instance],
                             driver.fanout == longest)
    return drivers, items


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

SCALES = {"C2": (1e15, "fF"), "C1": (1e15, "fF"), "Ceff": (1e15, "fF"), "Rpi": (1.0, "ohm")}


def shown(figure, value):
    scale, unit = SCALES.get(figure, (1e12, "ps"))
    return f"{value * scale:.6g} {unit}"


def summary(items):
    rows = []
    for label in sorted({item.liberty for item in items}):
        for figure, _ in FIGURES:
            chosen = [item for item in items if item.liberty == label and item.figure == figure]
            if not chosen:
                raise ParityError(f"{label}: no {figure} was compared")
            top = worst(chosen)
            rows.append({"liberty": label, "figure": figure, "compared": len(chosen),
                         "worst": top.difference,
                         "median": statistics.median(item.difference for item in chosen),
                         "where": top.where(), "jiload": top.jiload, "opensta": top.opensta,
                         "misses": sum(not item.passed for item in chosen)})
    return rows


def run_name():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git description"
    return f"`jiload parity` (make dcalc) on {date.today().isoformat()}, tree {commit}"


def markdown(rows, sources, drivers_count):
    lines = ["# Delay calculator parity with OpenSTA", "",
             f"Run: {run_name()}, OpenSTA {sources['opensta']}.", "",
             "Jiload and OpenSTA computed the same nets. Each driver is one timing group of a cell "
             "driving a net of the wire-load table's fanouts (and twice its last) on each project "
             "group, with receivers of the same cell on the same pin, at the smallest, middle and "
             "largest input slew of the arc's own index. C2 and C1 are judged by their difference "
             "as a share of C1 + C2, every other figure as a share of itself. The bound is 3%.", ""]
    for label, path in sources["liberties"].items():
        lines.append(f"- {label}: {path} ({drivers_count[label]} drivers a group)")
    lines += ["", "| Liberty | figure | compared | worst | median | misses | worst at | Jiload | OpenSTA |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['liberty']} | {row['figure']} | {row['compared']} | "
                     f"{100 * row['worst']:.4f}% | {100 * row['median']:.4f}% | {row['misses']} | "
                     f"{row['where']} | {shown(row['figure'], row['jiload'])} | "
                     f"{shown(row['figure'], row['opensta'])} |")
    return "\n".join(lines) + "\n"


def miss_line(item, on_longest=False):
    place = f" on the longest {item.layer} net" if on_longest else ""
    return (f"MISS {item.figure}{place}: {item.where()}: Jiload {shown(item.figure, item.jiload)}, "
            f"OpenSTA {shown(item.figure, item.opensta)}, {100 * item.difference:.2f}% "
            f"past the {100 * BOUND:g}% bound")


def opensta_version():
    try:
        result = subprocess.run(["sta", "-version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ParityError(f"cannot read the OpenSTA version: {error}") from None
    return result.stdout.strip().splitlines()[0]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY, help="the project's Liberty")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--out", default=DEFAULT_OUT)


def run(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        corner = find_corner(args.corner)
        kit_liberty = kit.kit_liberty(corner, args.kit)
        groups = groups_only(args.liberty, out / "groups.lib")
        own = reader.read_liberty(args.liberty)
        own_cells = sorted(reader.cell_names(own))

        # the kit's cells with the project's groups, then the project's own Liberty
        sources = {"kit": (kit_liberty, groups, [f"sky130_fd_sc_hd__{cell}" for cell in STUDIED_CELLS]),
                   "jiload": (Path(args.liberty), Path(args.liberty), own_cells)}
        items, counts = [], {}
        for label, (liberty, groups_liberty, cells) in sources.items():
            drivers, found = parity(label, liberty, groups_liberty, cells, out)
            items += found
            counts[label] = len(drivers)
        rows = summary(items)
        version = opensta_version()
    except (ParityError, sta_dcalc.StaDcalcError, reader.LibertyError, GroupsError,
            kit.KitError) as error:
        print(f"jiload parity: {error}")
        return 1

    text = markdown(rows, {"opensta": version,
                           "liberties": {label: str(liberty) for label, (liberty, _, _) in sources.items()}},
                    counts)
    (out / "dcalc.md").write_text(text)
    (out / "parity.json").write_text(json.dumps({"bound": BOUND, "rows": rows,
                                                 "misses": [asdict(item) for item in items
                                                            if not item.passed]}, indent=1) + "\n")
    print(text)

    # misses: the worst of each figure, and of each figure on each longest net
    misses = [item for item in items if not item.passed]
    chosen = {}
    for item in misses:
        for key in ((item.liberty, item.figure, ""), (item.liberty, item.figure, item.group)):
            if key[2] and not item.longest:
                continue
            if key not in chosen or item.difference > chosen[key].difference:
                chosen[key] = item
    for key in sorted(chosen):
        print(miss_line(chosen[key], on_longest=bool(key[2])))
    if misses:
        print(f"jiload parity: {len(misses)} of {len(items)} figures miss the {100 * BOUND:g}% bound")
        return 1
    print(f"jiload parity: all {len(items)} figures within {100 * BOUND:g}%")
    return 0
