# ---------------------------------------------------------------------------
# opensta.py  OpenSTA's figures of reference nets
# ---------------------------------------------------------------------------

from jiload import kit
from jiload.sta import dcalc as sta_dcalc


class OpenstaError(RuntimeError):
    pass


def drivers_for(nets, slews, time_unit):
    """One OpenSTA driver per net, fed at the net's fixed-point slews.

    slews maps each net's name to its input slews by input edge, in seconds. An
    edge-triggered arc has one fixed point, the rising one, which both edges carry.
    """
    drivers = {}
    for number, net in enumerate(nets):
        given = slews[net.name]
        rise = given["rise"]
        fall = rise if net.edge_triggered else given["fall"]
        drivers[net.name] = sta_dcalc.Driver(
            instance=f"d{number}", cell=kit.full_name(net.cell), related_pin=net.related_pin,
            pin=net.pin, sense=net.sense, timing_type=net.timing_type, slew=rise / time_unit,
            fanout=net.fanout, port=f"p{number}", net=f"n{number}",
            sinks=tuple(f"d{number}_s{sink}" for sink in range(net.fanout)),
            fall_slew=fall / time_unit)
    return drivers


def figures_of(parsed, driver):
    """Delay to the driver pin and to the first sink, and the first sink's slew, by
    output edge, in seconds."""
    first = driver.sinks[0]
    found = {}
    for edge in ("rise", "fall"):
        try:
            gate = parsed["gate"][edge]
            wire = parsed["sinks"][first]["wire"][edge]
            slew = parsed["sinks"][first]["slew"][edge]
        except (KeyError, TypeError):
            raise OpenstaError(f"OpenSTA gives no {edge} figures for {driver.instance}") from None
        found[edge] = {"driver_delay": gate, "sink_delay": gate + wire, "sink_slew": slew}
    return found


def run(liberties, group_library, nets, slews, out, settings):
    """OpenSTA's figures of every net, one process per wire_load group.

    liberties lists the cells' Liberty first; group_library names the library that
    holds the groups. The run fails unless OpenSTA holds each driver's input slews and
    report_dcalc looks its tables up at them.
    """
    units = {"time": settings["time_unit"], "capacitance": settings["capacitance_unit"],
             "resistance": settings["resistance_unit"]}
    by_group = {}
    for net in nets:
        by_group.setdefault(net.group, []).append(net)
    found = {}
    for group, members in sorted(by_group.items()):
        drivers = drivers_for(members, slews, units["time"])
        try:
            figures = sta_dcalc.run(liberties, {group: group_library}, list(drivers.values()),
                                    out, units, top="reference")
        except sta_dcalc.StaDcalcError as error:
            raise OpenstaError(str(error)) from None
        for net in members:
            driver = drivers[net.name]
            found[net.name] = figures_of(figures[group][driver.instance], driver)
    return found
