# ---------------------------------------------------------------------------
# wireload.py  Wire length, resistance and capacitance of a net
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from jiload.wires.wireload import fanout_length


@dataclass(frozen=True)
class Wire:
    length:      float    # in the library's length unit (um here)
    resistance:  float    # ohm
    capacitance: float    # F


def wire(group, fanout, settings):
    """The wire of a net of the given fanout under a wire_load group.

    group is a wire_load group as the Liberty reader returns it and settings
    are the units of the library that holds the group. Lengths follow the
    table linearly between entries, by the slope past either end, and never
    fall below zero.
    """
    if not fanout >= 0:
        raise ValueError(f"fanout {fanout} is negative or not a number")
    length = fanout_length(group["fanout_length"], group["slope"], fanout)
    return Wire(length,
                length * group["resistance"] * settings["resistance_unit"],
                length * group["capacitance"] * settings["capacitance_unit"])
