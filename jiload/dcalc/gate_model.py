# ---------------------------------------------------------------------------
# gate_model.py  Delay and slew tables of one arc edge
# ---------------------------------------------------------------------------

from jiload.liberty.table import TableError

SLEW     = "input_net_transition"
LOAD     = "total_output_net_capacitance"
EDGES    = ("rise", "fall")


class GateModelError(ValueError):
    pass


class GateModel:
    """cell_EDGE and EDGE_transition of a timing group, looked up in SI units."""

    def __init__(self, delay_table, slew_table, time_unit, capacitance_unit, name="arc"):
        self.name = name
        self.time_unit = time_unit
        self.capacitance_unit = capacitance_unit
        self.delay_table = delay_table
        self.slew_table = slew_table
        self._delay_axes = _axes(delay_table, name)
        self._slew_axes = _axes(slew_table, name)

    def __call__(self, in_slew, load):
        # a slew extrapolated below zero is clipped, as OpenSTA's table model does
        return (self._lookup(self.delay_table, self._delay_axes, in_slew, load),
                max(self._lookup(self.slew_table, self._slew_axes, in_slew, load), 0.0))

    def delay(self, in_slew, load):
        return self._lookup(self.delay_table, self._delay_axes, in_slew, load)

    def _lookup(self, table, axes, in_slew, load):
        slew, cap = in_slew / self.time_unit, load / self.capacitance_unit
        try:
            if axes == (SLEW, LOAD):
                value = table.lookup(slew, cap)
            elif axes == (LOAD, SLEW):
                value = table.lookup(cap, slew)
            elif axes == (SLEW,):
                value = table.lookup(slew)
            elif axes == (LOAD,):
                value = table.lookup(cap)
            else:
                value = table.lookup()
        except TableError as error:
            raise GateModelError(f"{self.name}: {error}") from None
        return value * self.time_unit


def _axes(table, name):
    for variable in table.variables:
        if variable not in (SLEW, LOAD):
            raise GateModelError(f"{name}: table {table.name} is indexed by {variable}, "
                                 f"expected {SLEW} or {LOAD}")
    if len(set(table.variables)) != len(table.variables):
        raise GateModelError(f"{name}: table {table.name} names one variable twice")
    if len(table.variables) != table.order:
        raise GateModelError(f"{name}: table {table.name} has {table.order} axes "
                             f"and {len(table.variables)} variables")
    return table.variables


def gate_model(arc, edge, settings, name):
    """The model of one output edge of a timing group read by the Liberty reader."""
    if edge not in EDGES:
        raise GateModelError(f"{name}: edge {edge!r} is not rise or fall")
    tables = arc["tables"]
    for kind in (f"cell_{edge}", f"{edge}_transition"):
        if kind not in tables:
            raise GateModelError(f"{name}: timing group has no {kind} table")
    return GateModel(tables[f"cell_{edge}"], tables[f"{edge}_transition"],
                     settings["time_unit"], settings["capacitance_unit"], f"{name} {edge}")
