# ---------------------------------------------------------------------------
# stage.py  One driver, its wire and its sinks
# ---------------------------------------------------------------------------

from dataclasses import dataclass, replace

from jiload.dcalc import ceff, network, pi_model
from jiload.dcalc.gate_model import EDGES, gate_model
from jiload.dcalc.wireload import wire as wire_of
from jiload.liberty import reader


class StageError(ValueError):
    pass


@dataclass(frozen=True)
class Sink:
    pin_capacitance:     float
    elmore_resistance:   float
    elmore_capacitance:  float
    elmore:              float
    wire_delay:          float
    slew:                float


@dataclass(frozen=True)
class Stage:
    edge:               str
    in_slew:            float
    length:             float
    wire_resistance:    float
    wire_capacitance:   float
    driver_capacitance: float
    c2:                 float
    rpi:                float
    c1:                 float
    method:             str
    rd:                 float
    ceff:               float
    gate_delay:         float
    table_delay:        float
    table_slew:         float
    driver_slew:        float
    t0:                 float
    dt:                 float
    fallbacks:          tuple
    sinks:              tuple


# ---------------------------------------------------------------------------
# Library settings
# ---------------------------------------------------------------------------

def thresholds(settings, edge):
    if edge not in EDGES:
        raise StageError(f"edge {edge!r} is not rise or fall")
    return ceff.Thresholds(settings[f"output_threshold_pct_{edge}"] / 100.0,
                           settings[f"slew_lower_threshold_pct_{edge}"] / 100.0,
                           settings[f"slew_upper_threshold_pct_{edge}"] / 100.0,
                           settings["slew_derate_from_library"])


def check_settings(settings):
    if settings["delay_model"] != "table_lookup":
        raise StageError(f"delay_model {settings['delay_model']} is not table_lookup")
    if settings["scale_factors"]:
        names = ", ".join(settings["scale_factors"])
        raise StageError(f"the library scales delays or wires with the operating conditions ({names}), "
                         "which the calculator does not model")


def pin_capacitance(pin, edge, where, required=True):
    """The edge's own pin capacitance, else the pin's capacitance.

    A capacitance range gives its upper end, the value of a max analysis.
    """
    if f"{edge}_capacitance_range" in pin:
        return pin[f"{edge}_capacitance_range"][1]
    for key in (f"{edge}_capacitance", "capacitance"):
        if key in pin:
            return pin[key]
    if required:
        raise StageError(f"{where}: missing attribute capacitance")
    return 0.0


def threshold_adjust(wire_delay, slew, edge, driver_settings, load_settings):
    """A sink's wire delay and slew moved from the driver's thresholds to the load's.

    The waveform is taken as a ramp through the driver's slew thresholds.
    """
    driver_vth = driver_settings[f"output_threshold_pct_{edge}"] / 100.0
    load_vth = load_settings[f"input_threshold_pct_{edge}"] / 100.0
    driver_span = (driver_settings[f"slew_upper_threshold_pct_{edge}"]
                   - driver_settings[f"slew_lower_threshold_pct_{edge}"]) / 100.0
    load_span = (load_settings[f"slew_upper_threshold_pct_{edge}"]
                 - load_settings[f"slew_lower_threshold_pct_{edge}"]) / 100.0
    shift = slew * (load_vth - driver_vth) / driver_span
    wire_delay += shift if edge == "rise" else -shift
    slew *= ((load_span / load_settings["slew_derate_from_library"])
             / (driver_span / driver_settings["slew_derate_from_library"]))
    return wire_delay, slew


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

def stage(model, edge_thresholds, tree_type, wire, driver_capacitance, sink_capacitances, in_slew, edge):
    net = network.build(tree_type, wire.resistance, wire.capacitance, driver_capacitance, sink_capacitances)
    pi = pi_model.pi_model(net)
    driver = ceff.solve_driver(model, edge_thresholds, in_slew, pi.c2, pi.rpi, pi.c1)
    result = driver.result

    # identical sinks share one crossing search
    responses = {}
    sinks = []
    for capacitance, elmore in zip(sink_capacitances, pi_model.elmore(net)):
        if elmore.delay not in responses:
            responses[elmore.delay] = driver.load_delay_slew(elmore.delay)
        delay, slew = responses[elmore.delay]
        sinks.append(Sink(capacitance, elmore.resistance, elmore.capacitance, elmore.delay, delay, slew))

    return Stage(edge, in_slew, wire.length, wire.resistance, wire.capacitance, driver_capacitance,
                 pi.c2, pi.rpi, pi.c1, result.method, result.rd, result.ceff, result.gate_delay,
                 result.table_delay, result.table_slew, result.driver_slew, result.t0, result.dt,
                 tuple(result.fallbacks), tuple(sinks))


class Calculator:
    """Stages of the cells of one Liberty under one wire_load group."""

    def __init__(self, library, group, group_settings=None, sink_libraries=()):
        self.library = library
        self.settings = reader.library_settings(library)
        check_settings(self.settings)
        self.group = group
        self.group_settings = group_settings or self.settings
        self.tree_type = self.settings["operating_conditions"]["tree_type"]
        self.sink_libraries = list(sink_libraries)
        self._pins = {}

    def pins(self, cell):
        """Pins of a cell and the settings of the library that holds it, None for the cells' own."""
        if cell not in self._pins:
            for library in [self.library] + self.sink_libraries:
                if cell in reader.cell_names(library):
                    settings = None if library is self.library else reader.library_settings(library)
                    pins = {pin["name"]: pin for pin in reader.cell_pins(library, cell)}
                    self._pins[cell] = (pins, settings)
                    break
            else:
                raise StageError(f"cell {cell} is in none of the libraries read")
        return self._pins[cell]

    def timing_group(self, cell, pin, related_pin, sense=None, timing_type=None):
        matches = [arc for arc in reader.timing_tables(self.library, cell, pin)
                   if arc["related_pin"] == related_pin
                   and (sense is None or arc["timing_sense"] == sense)
                   and (timing_type is None or arc["timing_type"] == timing_type)]
        where = f"cell {cell} {related_pin} to {pin}"
        if sense:
            where += f" {sense}"
        if timing_type:
            where += f" {timing_type}"
        if len(matches) != 1:
            raise StageError(f"{where}: {len(matches)} timing groups match, expected one")
        return matches[0]

    def arc(self, cell, pin, related_pin, in_slew, fanout, sense=None, timing_type=None,
            edges=EDGES, sink_cell=None, sink_pin=None):
        """Stage of every output edge of one timing group.

        The sinks are fanout instances of sink_cell on sink_pin, by default
        the driving cell on the arc's own related pin.
        """
        arc = self.timing_group(cell, pin, related_pin, sense, timing_type)
        sink_cell = sink_cell or cell
        sink_pin = sink_pin or related_pin
        pins, _ = self.pins(cell)
        if pin not in pins:
            raise StageError(f"cell {cell} has no pin {pin}")
        sink_pins, sink_settings = self.pins(sink_cell)
        unit = self.settings["capacitance_unit"]
        sink_unit = (sink_settings or self.settings)["capacitance_unit"]
        sink = sink_pins.get(sink_pin)
        if sink is None:
            raise StageError(f"cell {sink_cell} has no pin {sink_pin}")

        net_wire = wire_of(self.group, fanout, self.group_settings)
        where = f"cell {cell} {related_pin} to {pin}"
        stages = {}
        for edge in edges:
            if f"cell_{edge}" not in arc["tables"]:
                continue
            model = gate_model(arc, edge, self.settings, where)
            driver_capacitance = pin_capacitance(pins[pin], edge, where, required=False) * unit
            sink_capacitance = (pin_capacitance(sink, edge, f"cell {sink_cell} pin {sink_pin}")
                                * sink_unit)
            result = stage(model, thresholds(self.settings, edge), self.tree_type, net_wire,
                           driver_capacitance, [sink_capacitance] * int(fanout), in_slew, edge)

            # a sink of another library is measured at its own thresholds
            if sink_settings is not None:
                sinks = []
                for sink_result in result.sinks:
                    delay, slew = threshold_adjust(sink_result.wire_delay, sink_result.slew, edge,
                                                   self.settings, sink_settings)
                    sinks.append(replace(sink_result, wire_delay=delay, slew=slew))
                result = replace(result, sinks=tuple(sinks))
            stages[edge] = result
        if not stages:
            raise StageError(f"{where}: the timing group has no cell_rise or cell_fall table")
        return stages
