# ---------------------------------------------------------------------------
# writer.py  Liberty writer for characterised cells
# ---------------------------------------------------------------------------

import math
import numbers
import os
import re
import tempfile
from pathlib import Path

from jiload import __version__
from jiload.liberty.table import Table, TableError

INDENT = "    "
DIGITS = 7

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TRANSITIONS = ("rise_transition", "fall_transition")

# timing type              tables it must carry
REQUIRED_TABLES = {
    "combinational":       DELAY_TABLES,
    "rising_edge":         DELAY_TABLES,
    "falling_edge":        DELAY_TABLES,
    "three_state_enable":  DELAY_TABLES,
    "three_state_disable": DELAY_TABLES,
    "preset":              ("cell_rise", "rise_transition"),
    "clear":               ("cell_fall", "fall_transition"),
    "setup_rising":        CONSTRAINT_TABLES,
    "setup_falling":       CONSTRAINT_TABLES,
    "hold_rising":         CONSTRAINT_TABLES,
    "hold_falling":        CONSTRAINT_TABLES,
    "recovery_rising":     CONSTRAINT_TABLES,
    "recovery_falling":    CONSTRAINT_TABLES,
    "removal_rising":      CONSTRAINT_TABLES,
    "removal_falling":     CONSTRAINT_TABLES,
    "min_pulse_width":     CONSTRAINT_TABLES,
}

# template kind   variables by table order
VARIABLES = {
    "delay":      {2: ("input_net_transition", "total_output_net_capacitance")},
    "constraint": {1: ("related_pin_transition",),
                   2: ("related_pin_transition", "constrained_pin_transition")},
}

# supply       voltage as a fraction of vdd
SUPPLIES = {"VPWR": 1.0, "VGND": 0.0, "VPB": 1.0, "VNB": 0.0}

IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class WriterError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

def _decimals(numbers):
    """Decimal places that keep DIGITS significant digits of the smallest number."""
    magnitudes = [abs(number) for number in numbers if number != 0]
    if not magnitudes:
        return 1
    exponent = math.floor(math.log10(min(magnitudes)))
    return min(max(DIGITS - 1 - exponent, 1), 24)


def format_numbers(numbers):
    """Numbers as fixed-point text of one width, with DIGITS significant digits or more."""
    decimals = _decimals(numbers)
    texts = [f"{number:.{decimals}f}" for number in numbers]
    width = max(len(text) for text in texts)
    return [text.rjust(width) for text in texts]


def _number(value, where, key, minimum=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise WriterError(f"{where}: {key} is not a number ({value!r})")
    if not math.isfinite(value):
        raise WriterError(f"{where}: {key} is {value}, not a finite number")
    if minimum is not None and value < minimum:
        raise WriterError(f"{where}: {key} is {value}, below {minimum}")
    return float(value)


def _quote(text):
    return f'"{text}"'


# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------

class _Lines:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def add(self, text=""):
        self.lines.append(INDENT * self.depth + text if text else "")

    def attributes(self, pairs):
        """Simple attributes with their colons in one column."""
        if not pairs:
            return
        width = max(len(key) for key, _ in pairs)
        for key, value in pairs:
            self.add(f"{key.ljust(width)} : {value};")

    def open(self, text):
        self.add(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def write_library(path, corner, cells, name=None, command="jiload lib", wire_loads=None):
    name = name or f"jiload__{corner.name}"
    cells = [_check_cell(cell) for cell in cells]
    if not cells:
        raise WriterError(f"library {name}: no cells to write")
    _once_each([cell["name"] for cell in cells], "cell", name)
    wire_loads = [_check_wire_load(group) for group in wire_loads or ()]
    _once_each([group["name"] for group in wire_loads], "wire_load", name)

    transitions = [pin["max_transition"] for cell in cells for pin in cell["pins"]
                   if pin["direction"] == "input" and "max_transition" in pin]
    if not transitions:
        raise WriterError(f"library {name}: no input pin carries max_transition, "
                          "so default_max_transition cannot be set")

    templates = {}
    for cell in cells:
        for pin in cell["pins"]:
            for arc in pin.get("timing", ()):
                for table in arc["tables"].values():
                    if table["template"] == "scalar":
                        continue
                    templates.setdefault(table["template"], table["variables"] + (table["sizes"],))

    out = _Lines()
    out.add(f"/* Generated by the Liberty writer of jiload {__version__} (jiload.liberty.writer), "
            f"run from: {command} */")
    out.add("/* Do not edit. The file is written again by that command. */")
    out.open(f"library ({_quote(name)})")
    _header(out, corner, max(transitions))
    _wire_loads(out, wire_loads)
    _templates(out, templates)
    for cell in cells:
        out.add()
        _cell(out, cell)
    out.close()

    # Write under a temporary name and rename, so a failed run never
    # leaves half a library behind.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(out.text())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def _once_each(names, kind, library):
    for item in names:
        if names.count(item) > 1:
            raise WriterError(f"library {library}: {kind} {item} is given {names.count(item)} times")


def _header(out, corner, default_max_transition):
    vdd, temperature = float(corner.vdd), float(corner.temp)
    out.attributes([
        ("delay_model",             _quote("table_lookup")),
        ("time_unit",               _quote("1ns")),
        ("voltage_unit",            _quote("1V")),
        ("current_unit",            _quote("1mA")),
        ("pulling_resistance_unit", _quote("1kohm")),
        ("leakage_power_unit",      _quote("1nW")),
    ])
    out.add('capacitive_load_unit (1, "pf");')
    out.add()

    out.attributes([
        ("input_threshold_pct_rise",      "50"),
        ("input_threshold_pct_fall",      "50"),
        ("output_threshold_pct_rise",     "50"),
        ("output_threshold_pct_fall",     "50"),
        ("slew_lower_threshold_pct_rise", "20"),
        ("slew_lower_threshold_pct_fall", "20"),
        ("slew_upper_threshold_pct_rise", "80"),
        ("slew_upper_threshold_pct_fall", "80"),
        ("slew_derate_from_library",      "1.0"),
        ("default_max_transition",        format_numbers([default_max_transition])[0]),
    ])
    out.add()

    # nominal and default operating conditions
    nominal = format_numbers([1.0, vdd, temperature])
    out.attributes([
        ("nom_process",     nominal[0].strip()),
        ("nom_voltage",     nominal[1].strip()),
        ("nom_temperature", nominal[2].strip()),
    ])
    out.open(f"operating_conditions ({_quote(corner.name)})")
    out.attributes([
        ("process",     nominal[0].strip()),
        ("voltage",     nominal[1].strip()),
        ("temperature", nominal[2].strip()),
        ("tree_type",   _quote("balanced_tree")),
    ])
    out.close()
    out.attributes([("default_operating_conditions", _quote(corner.name))])
    out.add()

    # supplies
    for supply, fraction in SUPPLIES.items():
        out.add(f"voltage_map ({_quote(supply)}, {format_numbers([fraction * vdd])[0].strip()});")


def _wire_loads(out, groups):
    # default_wire_load is left out on purpose. The sign-off tool must time
    # the cells without a wire load unless its script names one.
    for group in groups:
        out.add()
        out.open(f"wire_load ({_quote(group['name'])})")
        out.attributes([
            ("capacitance", format_numbers([group["capacitance"]])[0]),
            ("resistance",  format_numbers([group["resistance"]])[0]),
            ("area",        "0"),
            ("slope",       format_numbers([group["slope"]])[0]),
        ])
        fanouts, lengths = zip(*group["fanout_length"])
        width = len(str(max(fanouts)))
        for fanout, length in zip(fanouts, format_numbers(lengths)):
            out.add(_fanout_length_line(str(fanout).rjust(width), length))
        out.close()


def _fanout_length_line(fanout, length):
    return f"fanout_length ({fanout}, {length});"


def _templates(out, templates):
    for template in sorted(templates):
        *variables, sizes = templates[template]
        out.add()
        out.open(f"lu_table_template ({_quote(template)})")
        out.attributes([(f"variable_{number}", _quote(variable))
                        for number, variable in enumerate(variables, 1)])
        for number, size in enumerate(sizes, 1):
            placeholder = ", ".join(str(point) for point in range(1, size + 1))
            out.add(f"index_{number} ({_quote(placeholder)});")
        out.close()


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def _cell(out, cell):
    out.open(f"cell ({_quote(cell['name'])})")
    pairs = [("area", format_numbers([cell["area"]])[0].strip())]
    if "footprint" in cell:
        pairs.append(("cell_footprint", _quote(cell["footprint"])))
    out.attributes(pairs)

    if "ff" in cell:
        flop = cell["ff"]
        out.open(f"ff ({_quote(flop['state'])}, {_quote(flop['state_inverted'])})")
        out.attributes([("clocked_on", _quote(flop["clocked_on"])),
                        ("next_state", _quote(flop["next_state"]))])
        out.close()

    for pg_pin in cell["pg_pins"]:
        out.open(f"pg_pin ({_quote(pg_pin['name'])})")
        out.attributes([("pg_type", _quote(pg_pin["pg_type"])),
                        ("voltage_name", _quote(pg_pin["voltage_name"]))])
        out.close()

    supplies = {pg_pin["pg_type"]: pg_pin["name"] for pg_pin in cell["pg_pins"]}
    for pin in cell["pins"]:
        _pin(out, pin, supplies)
    out.close()


PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance",
               "max_capacitance", "max_transition")


def _pin(out, pin, supplies):
    out.open(f"pin ({_quote(pin['name'])})")
    pairs = [("direction", pin["direction"])]
    if "clock" in pin:
        pairs.append(("clock", _quote("true" if pin["clock"] else "false")))
    if "function" in pin:
        pairs.append(("function", _quote(pin["function"])))
    if "three_state" in pin:
        pairs.append(("three_state", _quote(pin["three_state"])))
    pairs += [(key, format_numbers([pin[key]])[0].strip()) for key in PIN_FIGURES if key in pin]
    if "primary_power" in supplies:
        pairs.append(("related_power_pin", _quote(supplies["primary_power"])))
    if "primary_ground" in supplies:
        pairs.append(("related_ground_pin", _quote(supplies["primary_ground"])))
    out.attributes(pairs)

    for arc in pin.get("timing", ()):
        out.open("timing ()")
        pairs = [("related_pin", _quote(arc["related_pin"]))]
        if "timing_sense" in arc:
            pairs.append(("timing_sense", arc["timing_sense"]))
        pairs.append(("timing_type", arc["timing_type"]))
        if "when" in arc:
            pairs.append(("when", _quote(arc["when"])))
        out.attributes(pairs)
        for kind, table in arc["tables"].items():
            _table(out, kind, table)
        out.close()
    out.close()


def _table(out, kind, table):
    out.open(f"{kind} ({_quote(table['template'])})")
    for number, axis in enumerate(table.get("axes", ()), 1):
        out.add(f"index_{number} ({_quote(', '.join(format_numbers(axis)))});")

    rows = table["rows"]
    texts = format_numbers([value for row in rows for value in row])
    width = len(rows[0])
    lines = [", ".join(texts[start:start + width]) for start in range(0, len(texts), width)]
    lead = "values ("
    for number, line in enumerate(lines):
        prefix = lead if number == 0 else " " * len(lead)
        suffix = ");" if number == len(lines) - 1 else ", \\"
        out.add(f"{prefix}{_quote(line)}{suffix}")
    out.close()


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

CELL_KEYS = {"name", "area", "footprint", "ff", "pg_pins", "pins"}
PG_PIN_KEYS = {"name", "pg_type", "voltage_name"}
PIN_KEYS = {"name", "direction", "function", "three_state", "clock", "timing"} | set(PIN_FIGURES)
ARC_KEYS = {"related_pin", "timing_sense", "timing_type", "when", "index_1", "index_2"}
TABLE_KEYS = {"index_1", "index_2", "values"}
SENSES = ("positive_unate", "negative_unate", "non_unate")


def _require(mapping, key, where):
    if not isinstance(mapping, dict):
        raise WriterError(f"{where}: expected a mapping, got {type(mapping).__name__}")
    if key not in mapping:
        raise WriterError(f"{where}: missing {key}")
    value = mapping[key]
    if isinstance(value, str) and (not value.strip() or any(mark in value for mark in '"\\\n')):
        raise WriterError(f"{where}: {key} {value!r} is empty or holds a quote, backslash or newline")
    return value


def _known(mapping, keys, where):
    unknown = sorted(set(mapping) - set(keys))
    if unknown:
        raise WriterError(f"{where}: unknown key {unknown[0]}")


def _check_cell(cell):
    name = _require(cell, "name", "cell")
    where = f"cell {name}"
    _known(cell, CELL_KEYS, where)
    checked = {"name": name, "area": _number(_require(cell, "area", where), where, "area", 0.0)}
    if "footprint" in cell:
        checked["footprint"] = _require(cell, "footprint", where)
    if "ff" in cell:
        flop_keys = ("state", "state_inverted", "clocked_on", "next_state")
        _known(_require(cell, "ff", where), flop_keys, f"{where} ff")
        checked["ff"] = {key: _require(cell["ff"], key, f"{where} ff") for key in flop_keys}

    checked["pg_pins"] = []
    for pg_pin in _require(cell, "pg_pins", where):
        pg_name = _require(pg_pin, "name", f"{where} pg_pin")
        _known(pg_pin, PG_PIN_KEYS, f"{where} pg_pin {pg_name}")
        checked["pg_pins"].append({key: _require(pg_pin, key, f"{where} pg_pin {pg_name}")
                                   for key in ("name", "pg_type", "voltage_name")})

    checked["pins"] = [_check_pin(pin, name) for pin in _require(cell, "pins", where)]
    pin_names = {pin["name"] for pin in checked["pins"]}
    for pin in checked["pins"]:
        for arc in pin.get("timing", ()):
            if arc["related_pin"] not in pin_names:
                raise WriterError(f"{where} pin {pin['name']}: related_pin {arc['related_pin']} "
                                  "is not a pin of the cell")
    return checked


def _check_pin(pin, cell):
    name = _require(pin, "name", f"cell {cell} pin")
    where = f"cell {cell} pin {name}"
    _known(pin, PIN_KEYS, where)
    direction = _require(pin, "direction", where)
    if direction not in ("input", "output", "inout"):
        raise WriterError(f"{where}: direction {direction!r} is not input, output or inout")
    checked = {"name": name, "direction": direction}

    if direction == "input":
        _require(pin, "capacitance", where)
    else:
        checked["function"] = _require(pin, "function", where)
    if "three_state" in pin:
        checked["three_state"] = _require(pin, "three_state", where)
    if "clock" in pin:
        if not isinstance(pin["clock"], bool):
            raise WriterError(f"{where}: clock is not true or false ({pin['clock']!r})")
        checked["clock"] = pin["clock"]
    for key in PIN_FIGURES:
        if key in pin:
            minimum = 0.0 if "capacitance" in key else None
            checked[key] = _number(pin[key], where, key, minimum)
            if key == "max_transition" and checked[key] <= 0:
                raise WriterError(f"{where}: max_transition is {checked[key]}, not positive")

    if "timing" in pin:
        checked["timing"] = [_check_arc(arc, f"{where} timing {number}")
                             for number, arc in enumerate(pin["timing"], 1)]
    return checked


def _check_arc(arc, where):
    related = _require(arc, "related_pin", where)
    where = f"{where} (from {related})"
    _known(arc, ARC_KEYS | set(DELAY_TABLES) | set(CONSTRAINT_TABLES), where)
    timing_type = _require(arc, "timing_type", where)
    if timing_type not in REQUIRED_TABLES:
        raise WriterError(f"{where}: timing_type {timing_type} is not one the writer knows")
    kind = "constraint" if REQUIRED_TABLES[timing_type] == CONSTRAINT_TABLES else "delay"

    checked = {"related_pin": related, "timing_type": timing_type, "tables": {}}
    if kind == "delay" or "timing_sense" in arc:
        checked["timing_sense"] = _require(arc, "timing_sense", where)
        if checked["timing_sense"] not in SENSES:
            raise WriterError(f"{where}: timing_sense {checked['timing_sense']} is not one of {', '.join(SENSES)}")
    if "when" in arc:
        checked["when"] = _require(arc, "when", where)

    known = DELAY_TABLES if kind == "delay" else CONSTRAINT_TABLES
    for table in REQUIRED_TABLES[timing_type]:
        if table not in arc:
            raise WriterError(f"{where}: missing table {table}")
    stray = [key for key in arc if key in DELAY_TABLES + CONSTRAINT_TABLES and key not in known]
    if stray:
        raise WriterError(f"{where}: table {stray[0]} does not belong to a {timing_type} arc")

    for table in known:
        if table in arc:
            checked["tables"][table] = _check_table(arc, table, kind, f"{where} table {table}")
    return checked


WIRE_LOAD_KEYS = {"name", "resistance", "capacitance", "slope", "fanout_length"}


def _check_wire_load(group):
    name = _require(group, "name", "wire_load")
    if not isinstance(name, str) or not IDENTIFIER.match(name):
        raise WriterError(f"wire_load {name!r}: name is not a plain identifier")
    where = f"wire_load {name}"
    _known(group, WIRE_LOAD_KEYS, where)

    checked = {"name": name}
    for key in ("resistance", "capacitance"):
        checked[key] = _number(_require(group, key, where), where, key)
        if checked[key] <= 0:
            raise WriterError(f"{where}: {key} is {checked[key]}, not positive")
    checked["slope"] = _number(_require(group, "slope", where), where, "slope")

    entries = _require(group, "fanout_length", where)
    if isinstance(entries, (str, bytes)) or not hasattr(entries, "__iter__"):
        raise WriterError(f"{where}: fanout_length is not a list of (fanout, length) pairs")
    checked["fanout_length"] = []
    for number, entry in enumerate(entries, 1):
        if isinstance(entry, (str, bytes)) or not hasattr(entry, "__len__") or len(entry) != 2:
            raise WriterError(f"{where}: fanout_length entry {number} is not a (fanout, length) pair")
        fanout, length = entry
        if isinstance(fanout, bool) or not isinstance(fanout, numbers.Integral) or fanout < 1:
            raise WriterError(f"{where}: fanout_length entry {number} has fanout {fanout!r}, "
                              "not a positive integer")
        length = _number(length, f"{where} fanout_length entry {number}", "length", 0.0)
        if checked["fanout_length"] and fanout <= checked["fanout_length"][-1][0]:
            raise WriterError(f"{where}: fanout_length entry {number} has fanout {fanout} after "
                              f"{checked['fanout_length'][-1][0]}, so fanouts do not strictly ascend")
        checked["fanout_length"].append((int(fanout), length))
    if not checked["fanout_length"]:
        raise WriterError(f"{where}: fanout_length is empty")
    return checked


def _check_table(arc, table, kind, where):
    source = arc[table]
    if arc["timing_type"] == "three_state_disable" and table in TRANSITIONS:
        # a disabled output makes no edge, so its transition is the scalar zero
        if isinstance(source, bool) or source != 0:
            raise WriterError(f"{where}: a disable arc's transition is the scalar 0, "
                              f"not {source!r}")
        return {"template": "scalar", "rows": [[0.0]]}
    if isinstance(source, dict):
        _known(source, TABLE_KEYS, where)
        values = _require(source, "values", where)
        index_1 = source.get("index_1", arc.get("index_1"))
        index_2 = source.get("index_2", arc.get("index_2"))
    else:
        values, index_1, index_2 = source, arc.get("index_1"), arc.get("index_2")
    if index_1 is None:
        raise WriterError(f"{where}: missing index_1")

    order = 1 if index_2 is None else 2
    if order not in VARIABLES[kind]:
        raise WriterError(f"{where}: a {kind} table needs index_2")

    axes = [index_1] if order == 1 else [index_1, index_2]
    try:
        checked = Table(values, *axes, variables=VARIABLES[kind][order], name=where)
    except TableError as error:
        raise WriterError(str(error)) from None

    # transitions and capacitances
    for number, axis in enumerate(checked.axes, 1):
        if axis[0] < 0:
            raise WriterError(f"{where}: index_{number} starts at {axis[0]}, below zero")

    sizes = tuple(len(axis) for axis in checked.axes)
    return {
        "template": f"{kind}_template_{'x'.join(str(size) for size in sizes)}",
        "variables": checked.variables,
        "sizes": sizes,
        "axes": [list(axis) for axis in checked.axes],
        "rows": checked.values.reshape(1, -1).tolist() if order == 1 else checked.values.tolist(),
    }
