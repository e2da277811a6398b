# ---------------------------------------------------------------------------
# reader.py  Liberty reader with a parse cache
# ---------------------------------------------------------------------------

import hashlib
import math
import os
import pickle
import re
import tempfile
from importlib.metadata import version
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from jiload.liberty.table import Table, TableError

CACHE_DIR = Path("build/cache/liberty")

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")

# unit prefixes
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}


class LibertyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Reading and cache
# ---------------------------------------------------------------------------

def _cache_entry(path, cache_dir, suffix):
    """The file's bytes, their SHA-256, the parser release and the cache entry's path."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"cannot read Liberty file {path}: {error.strerror}") from None
    digest = hashlib.sha256(data).hexdigest()
    return data, digest, version("liberty-parser"), Path(cache_dir) / f"{digest}{suffix}"


def read_liberty(path, cache_dir=CACHE_DIR):
    path = Path(path)
    data, digest, parser_version, entry = _cache_entry(path, cache_dir, ".pickle")
    library = _load_entry(entry, digest, parser_version)
    if library is not None:
        return library

    library = _parse(path, data)
    _store_entry(entry, {"sha256": digest, "parser": parser_version, "library": library})
    return library


def _parse(path, data):
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise LibertyError(f"Liberty file {path} is not UTF-8 text ({error})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"Liberty file {path} does not parse: {error}") from None
    if not isinstance(library, Group) or library.group_name != "library":
        raise LibertyError(f"Liberty file {path} does not hold a library group")
    return library


def _load_entry(entry, digest, parser_version):
    """Cached library, or None after deleting an entry that cannot be used.

    An entry written by another liberty-parser release is dropped too,
    because its pickled classes need not match the installed ones.
    """
    if not entry.is_file():
        return None
    try:
        with entry.open("rb") as stream:
            payload = pickle.load(stream)
        if (payload["sha256"] == digest and payload["parser"] == parser_version
                and isinstance(payload["library"], Group)):
            return payload["library"]
    except Exception:
        pass
    entry.unlink(missing_ok=True)
    return None


def _store_entry(entry, payload):
    # Write under a temporary name and rename, so a reader running at the
    # same time never sees half an entry.
    entry.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=entry.parent, prefix=entry.stem + ".", suffix=".tmp")
    try:
        with os.fdopen(handle, "wb") as stream:
            pickle.dump(payload, stream, protocol=pickle.HIGHEST_PROTOCOL)
        os.replace(temporary, entry)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# ---------------------------------------------------------------------------
# Library view
# ---------------------------------------------------------------------------

VIEW_VERSION = 4


class LibraryView:
    """The settings, wire loads, pins and timing groups of a library, read once.

    The calculator reads a library through the functions below, which take a
    view or a parsed library alike. A view unpickles about a hundred times
    faster than the parsed kit Liberty. A part that could not be read keeps
    its error, which is raised when the part is asked for.
    """

    def __init__(self, library):
        self.where = _where(library)
        self.parts = {"settings": _attempt(library_settings, library),
                      "wire_loads": _attempt(wire_load_groups, library),
                      "cell_names": _attempt(cell_names, library)}
        self.cells = {}
        for cell in self.parts["cell_names"][0] or ():
            pins = _attempt(cell_pins, library, cell)
            timing = {}
            for pin in pins[0] or ():
                timing[pin["name"]] = _attempt(timing_tables, library, cell, pin["name"])
            self.cells[cell] = {"pins": pins, "pg_pins": _attempt(cell_pg_pins, library, cell),
                                "ff": _attempt(cell_ff, library, cell), "timing": timing}

    def part(self, key):
        return _result(self.parts[key])

    def cell(self, cell, key, pin=None):
        if cell not in self.cells:
            raise LibertyError(f"cell {cell} is missing from {self.where}")
        if key != "timing":
            return _result(self.cells[cell][key])
        timing = self.cells[cell]["timing"]
        if pin not in timing:
            _result(self.cells[cell]["pins"])
            raise LibertyError(f"pin {pin} is missing from cell {cell}")
        return _result(timing[pin])


def _attempt(function, *arguments):
    try:
        return function(*arguments), None
    except LibertyError as error:
        return None, str(error)


def _result(outcome):
    value, error = outcome
    if error is not None:
        raise LibertyError(error)
    return value


def library_view(path, cache_dir=CACHE_DIR):
    """The view of a Liberty file, cached under the file's SHA-256 like the parse."""
    path = Path(path)
    _, digest, parser_version, entry = _cache_entry(path, cache_dir, ".view.pickle")

    if entry.is_file():
        try:
            with entry.open("rb") as stream:
                payload = pickle.load(stream)
            if (payload["sha256"] == digest and payload["parser"] == parser_version
                    and payload["version"] == VIEW_VERSION and isinstance(payload["view"], LibraryView)):
                return payload["view"]
        except Exception:
            pass
        entry.unlink(missing_ok=True)

    view = LibraryView(read_liberty(path, cache_dir))
    _store_entry(entry, {"sha256": digest, "parser": parser_version, "version": VIEW_VERSION,
                         "view": view})
    return view


# ---------------------------------------------------------------------------
# Attribute access
# ---------------------------------------------------------------------------

def _where(group):
    return f"{group.group_name} {', '.join(str(_text(arg)) for arg in group.args)}".strip()


def _text(value):
    return value.value if isinstance(value, EscapedString) else value


def _attribute(group, key, where=None):
    values = group.get_attributes(key)
    if not values:
        raise LibertyError(f"{where or _where(group)}: missing attribute {key}")
    if len(values) > 1:
        raise LibertyError(f"{where or _where(group)}: attribute {key} is given {len(values)} times")
    return _text(values[0])


def _optional(group, key, where=None):
    return str(_attribute(group, key, where)) if key in group else None


def _number(group, key, where=None):
    value = _attribute(group, key, where)
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where or _where(group)}: attribute {key} is not a number ({value})") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where or _where(group)}: attribute {key} is not finite ({value})")
    return number


def _unit(group, key, base):
    """Scale in SI units of a unit string such as 1ns, 1kohm or 1V."""
    text = str(_attribute(group, key))
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnumkM]?){base}\s*", text)
    if not match:
        raise LibertyError(f"{_where(group)}: attribute {key} is not a unit of {base} ({text})")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def _capacitance_unit(library):
    values = library.get_attributes("capacitive_load_unit")
    if not values:
        raise LibertyError(f"{_where(library)}: missing attribute capacitive_load_unit")
    arguments = values[0]
    if len(values) > 1 or not isinstance(arguments, list) or len(arguments) != 2:
        raise LibertyError(f"{_where(library)}: attribute capacitive_load_unit is not (value, unit)")
    scale, unit = arguments[0], str(_text(arguments[1]))
    match = re.fullmatch(r"([fpnum]?)f", unit.strip().lower())
    try:
        scale = float(scale)
    except (TypeError, ValueError):
        match = None
    if not match:
        raise LibertyError(f"{_where(library)}: attribute capacitive_load_unit is not a "
                           f"capacitance ({arguments[0]}, {unit})")
    return scale * PREFIXES[match.group(1)]


# ---------------------------------------------------------------------------
# Library settings
# ---------------------------------------------------------------------------

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


def library_settings(library):
    if isinstance(library, LibraryView):
        return dict(library.part("settings"))
    settings = {
        "name": str(_text(library.args[0])) if library.args else None,
        "delay_model": str(_attribute(library, "delay_model")),
        "time_unit": _unit(library, "time_unit", "s"),
        "capacitance_unit": _capacitance_unit(library),
        "voltage_unit": _unit(library, "voltage_unit", "V"),
        "resistance_unit": _unit(library, "pulling_resistance_unit", "ohm"),
    }
    for key in THRESHOLDS:
        settings[key] = _number(library, key)
    settings["slew_derate_from_library"] = _number(library, "slew_derate_from_library")
    for key in ("nom_process", "nom_voltage", "nom_temperature"):
        settings[key] = _number(library, key)

    # default operating conditions
    conditions_name = str(_attribute(library, "default_operating_conditions"))
    matches = [group for group in library.get_groups("operating_conditions")
               if group.args and _text(group.args[0]) == conditions_name]
    if len(matches) != 1:
        raise LibertyError(f"{_where(library)}: default_operating_conditions names "
                           f"{conditions_name}, which is defined {len(matches)} times")
    conditions = matches[0]
    settings["operating_conditions"] = {
        "name": conditions_name,
        "process": _number(conditions, "process"),
        "voltage": _number(conditions, "voltage"),
        "temperature": _number(conditions, "temperature"),
        "tree_type": str(_attribute(conditions, "tree_type")),
    }

    # wire-load choice, optional in a library
    settings["default_wire_load"] = _optional(library, "default_wire_load")
    settings["default_wire_load_mode"] = _optional(library, "default_wire_load_mode")

    # k factors scale delays and wires with the operating conditions
    settings["scale_factors"] = {
        key: _number(library, key) for key in sorted({attribute.name for attribute in library.attributes})
        if key.startswith("k_")}
    return settings


# ---------------------------------------------------------------------------
# Wire-load groups
# ---------------------------------------------------------------------------

WIRE_LOAD_FIGURES = ("resistance", "capacitance", "slope")


def wire_load_groups(library):
    """Every wire_load group, in the library's own units.

    Resistance and capacitance are per unit length, and the lengths of
    fanout_length are in the library's length unit (the micrometre for the
    libraries this project reads).
    """
    if isinstance(library, LibraryView):
        return {name: dict(group) for name, group in library.part("wire_loads").items()}
    groups = {}
    for group in library.get_groups("wire_load"):
        if len(group.args) != 1:
            raise LibertyError(f"{_where(library)}: a wire_load group has {len(group.args)} names")
        name = str(_text(group.args[0]))
        where = f"wire_load {name}"
        if name in groups:
            raise LibertyError(f"{where} is defined twice")
        entry = {key: _number(group, key, where) for key in WIRE_LOAD_FIGURES}
        entry["area"] = _number(group, "area", where) if "area" in group else None

        pairs = []
        for arguments in group.get_attributes("fanout_length"):
            if not isinstance(arguments, list) or len(arguments) != 2:
                raise LibertyError(f"{where}: fanout_length is not (fanout, length)")
            try:
                fanout, length = float(arguments[0]), float(arguments[1])
            except (TypeError, ValueError):
                fanout = length = math.nan
            if not (math.isfinite(fanout) and math.isfinite(length)):
                raise LibertyError(f"{where}: fanout_length ({arguments[0]}, {arguments[1]}) "
                                   "is not two numbers")
            pairs.append((fanout, length))
        if not pairs:
            raise LibertyError(f"{where}: missing attribute fanout_length")
        fanouts = [fanout for fanout, _ in pairs]
        if len(set(fanouts)) != len(fanouts):
            raise LibertyError(f"{where}: fanout_length gives a fanout twice")
        entry["fanout_length"] = sorted(pairs)
        groups[name] = entry
    return groups


def wire_load_group(library, name=None):
    """The named group, or the library's default_wire_load when no name is given."""
    where = library.where if isinstance(library, LibraryView) else _where(library)
    if name is None:
        if isinstance(library, LibraryView):
            name = library_settings(library)["default_wire_load"]
        else:
            name = _optional(library, "default_wire_load")
        if name is None:
            raise LibertyError(f"{where}: no wire_load group was named and the library "
                               "has no attribute default_wire_load")
    groups = wire_load_groups(library)
    if name not in groups:
        known = ", ".join(sorted(groups)) or "none"
        raise LibertyError(f"wire_load group {name} is missing from {where} "
                           f"(groups: {known})")
    return dict(groups[name], name=name)


# ---------------------------------------------------------------------------
# Cells and pins
# ---------------------------------------------------------------------------

def cell_names(library):
    if isinstance(library, LibraryView):
        return list(library.part("cell_names"))
    return [str(_text(group.args[0])) for group in library.get_groups("cell") if group.args]


def find_cell(library, cell):
    matches = [group for group in library.get_groups("cell")
               if group.args and _text(group.args[0]) == cell]
    if len(matches) != 1:
        state = "missing from" if not matches else f"defined {len(matches)} times in"
        raise LibertyError(f"cell {cell} is {state} {_where(library)}")
    return matches[0]


def _pins(cell_group):
    return [group for group in cell_group.groups if group.group_name == "pin"]


def find_pin(library, cell, pin):
    cell_group = find_cell(library, cell)
    matches = [group for group in _pins(cell_group) if group.args and _text(group.args[0]) == pin]
    if len(matches) != 1:
        state = "missing from" if not matches else f"defined {len(matches)} times in"
        raise LibertyError(f"pin {pin} is {state} cell {cell}")
    return matches[0]


def cell_area(library, cell):
    return _number(find_cell(library, cell), "area", f"cell {cell}")


PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance",
               "max_transition", "max_capacitance")


def cell_pins(library, cell):
    if isinstance(library, LibraryView):
        return [dict(pin) for pin in library.cell(cell, "pins")]
    pins = []
    for group in _pins(find_cell(library, cell)):
        name = str(_text(group.args[0]))
        where = f"cell {cell} pin {name}"
        pin = {"name": name, "direction": str(_attribute(group, "direction", where))}
        if pin["direction"] in ("output", "inout"):
            pin["function"] = str(_attribute(group, "function", where))
            if "three_state" in group:
                pin["three_state"] = str(_attribute(group, "three_state", where))
        for key in PIN_FIGURES:
            if key in group:
                pin[key] = _number(group, key, where)
        for key in ("rise_capacitance_range", "fall_capacitance_range"):
            if key in group:
                pin[key] = _range(group, key, where)
        pins.append(pin)
    return pins


def _range(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1 or not isinstance(values[0], list) or len(values[0]) != 2:
        raise LibertyError(f"{where}: attribute {key} is not (low, high)")
    try:
        low, high = (float(value) for value in values[0])
    except (TypeError, ValueError):
        low = high = math.nan
    if not (math.isfinite(low) and math.isfinite(high) and low <= high):
        raise LibertyError(f"{where}: attribute {key} ({values[0][0]}, {values[0][1]}) "
                           "is not two numbers, low then high")
    return low, high


def cell_ff(library, cell):
    """The ff group of a cell as a mapping, or None for a cell that holds no state."""
    if isinstance(library, LibraryView):
        flop = library.cell(cell, "ff")
        return dict(flop) if flop else None
    groups = find_cell(library, cell).get_groups("ff")
    if not groups:
        return None
    where = f"cell {cell} ff"
    if len(groups) > 1:
        raise LibertyError(f"{where}: the cell has {len(groups)} ff groups")
    group = groups[0]
    if len(group.args) != 2:
        raise LibertyError(f"{where}: the group names {len(group.args)} variables, not two")
    flop = {"state": str(_text(group.args[0])), "state_inverted": str(_text(group.args[1]))}
    for key in ("clocked_on", "next_state"):
        flop[key] = str(_attribute(group, key, where))
    for key in ("clear", "preset"):
        if key in group:
            raise LibertyError(f"{where}: {key} is not supported")
    return flop


def cell_pg_pins(library, cell):
    if isinstance(library, LibraryView):
        return [dict(pin) for pin in library.cell(cell, "pg_pins")]
    pg_pins = []
    for group in find_cell(library, cell).get_groups("pg_pin"):
        name = str(_text(group.args[0]))
        where = f"cell {cell} pg_pin {name}"
        pg_pins.append({"name": name,
                        "pg_type": str(_attribute(group, "pg_type", where)),
                        "voltage_name": str(_attribute(group, "voltage_name", where))})
    return pg_pins


# ---------------------------------------------------------------------------
# Timing groups and tables
# ---------------------------------------------------------------------------

def timing_tables(library, cell, pin):
    if isinstance(library, LibraryView):
        return [dict(arc) for arc in library.cell(cell, "timing", pin)]
    templates = _templates(library)
    arcs = []
    for number, group in enumerate(find_pin(library, cell, pin).get_groups("timing"), 1):
        where = f"cell {cell} pin {pin} timing group {number}"
        related = str(_attribute(group, "related_pin", where))
        where = f"{where} (from {related})"
        arc = {
            "related_pin": related,
            "timing_sense": _optional(group, "timing_sense", where),
            "timing_type": str(_attribute(group, "timing_type", where)),
            "when": _optional(group, "when", where),
            "tables": {},
        }
        for table_group in group.groups:
            kind = table_group.group_name
            if kind not in TABLE_KINDS:
                continue
            if kind in arc["tables"]:
                raise LibertyError(f"{where}: table {kind} is given twice")
            arc["tables"][kind] = _table(table_group, templates, f"{where} {kind}")
        arcs.append(arc)
    return arcs


def _templates(library):
    return {str(_text(group.args[0])): group for group in library.get_groups("lu_table_template")
            if group.args}


def _index(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1 or not isinstance(values[0], list) or len(values[0]) != 1:
        raise LibertyError(f"{where}: attribute {key} is not one quoted list")
    return _numbers(_text(values[0][0]), key, where)


def _numbers(text, key, where):
    items = str(text).replace("\\\n", "").split(",")
    try:
        return [float(item) for item in items]
    except ValueError:
        bad = next(item for item in items if not _is_number(item))
        raise LibertyError(f"{where}: attribute {key} holds {bad.strip()!r}, which is not a number") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _table(group, templates, name):
    if not group.args:
        raise LibertyError(f"{name}: the table names no template")
    template_name = str(_text(group.args[0]))

    # index from the table, else from its template
    if template_name == "scalar":
        variables, indexes = (), []
    else:
        if template_name not in templates:
            raise LibertyError(f"{name}: template {template_name} is not defined")
        template = templates[template_name]
        if "variable_3" in template:
            raise LibertyError(f"{name}: template {template_name} has three variables")
        variables = tuple(str(_attribute(template, key))
                          for key in ("variable_1", "variable_2") if key in template)
        indexes = []
        for number in range(1, len(variables) + 1):
            key = f"index_{number}"
            source = group if key in group else template
            indexes.append(_index(source, key, name))

    # values
    rows = group.get_attributes("values")
    if len(rows) != 1 or not isinstance(rows[0], list) or not rows[0]:
        raise LibertyError(f"{name}: missing attribute values")
    values = [_numbers(_text(row), "values", name) for row in rows[0]]
    if len(indexes) < 2:
        if len(values) != 1:
            raise LibertyError(f"{name}: a table of order {len(indexes)} has {len(values)} rows of values")
        values = values[0][0] if not indexes and len(values[0]) == 1 else values[0]

    try:
        return Table(values, *indexes, variables=variables, name=name)
    except TableError as error:
        raise LibertyError(str(error)) from None
