# ---------------------------------------------------------------------------
# run.py  The jiload dcalc command, one arc at one point
# ---------------------------------------------------------------------------

from jiload.dcalc.stage import Calculator, StageError
from jiload.liberty import reader

# figure          attribute       scale   unit
DRIVER_ROWS = (
    ("wire length",        "length",             1.0,   "um"),
    ("wire resistance",    "wire_resistance",    1.0,   "ohm"),
    ("wire capacitance",   "wire_capacitance",   1e15,  "fF"),
    ("driver pin cap",     "driver_capacitance", 1e15,  "fF"),
    ("C2",                 "c2",                 1e15,  "fF"),
    ("Rpi",                "rpi",                1.0,   "ohm"),
    ("C1",                 "c1",                 1e15,  "fF"),
    ("Rd",                 "rd",                 1.0,   "ohm"),
    ("Ceff",               "ceff",               1e15,  "fF"),
    ("gate delay",         "gate_delay",         1e12,  "ps"),
    ("table delay at Ceff", "table_delay",       1e12,  "ps"),
    ("table slew at Ceff", "table_slew",         1e12,  "ps"),
    ("driver slew",        "driver_slew",        1e12,  "ps"),
    ("ramp start t0",      "t0",                 1e12,  "ps"),
    ("ramp width dt",      "dt",                 1e12,  "ps"),
)

SINK_ROWS = (
    ("pin cap",            "pin_capacitance",    1e15,  "fF"),
    ("Elmore R",           "elmore_resistance",  1.0,   "ohm"),
    ("Elmore C",           "elmore_capacitance", 1e15,  "fF"),
    ("Elmore delay",       "elmore",             1e12,  "ps"),
    ("wire delay",         "wire_delay",         1e12,  "ps"),
    ("sink slew",          "slew",               1e12,  "ps"),
)


def add_arguments(parser):
    parser.add_argument("--liberty", required=True, help="Liberty of the cells")
    parser.add_argument("--group", help="wire_load group (default: the library's default_wire_load)")
    parser.add_argument("--group-liberty", help="Liberty holding the group, if not the cells' own")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--from", dest="related_pin", required=True, help="related (input) pin")
    parser.add_argument("--to", dest="pin", required=True, help="output pin")
    parser.add_argument("--sense", help="timing_sense of the group, where the pins have several")
    parser.add_argument("--timing-type", help="timing_type of the group, where the pins have several")
    parser.add_argument("--slew", type=float, required=True, help="input slew in the library's time unit")
    parser.add_argument("--fanout", type=int, required=True)


def shown(stage, key):
    # the moments leave C2 at about 1e-30 F where it is zero, as OpenSTA prints it
    value = getattr(stage, key)
    if key == "c2" and abs(value) <= 1e-12 * (stage.c1 + abs(stage.c2)):
        return 0.0
    return value


def table(stages, time_unit):
    edges = list(stages)
    lines = [f"{'':26} " + " ".join(f"{edge:>12}" for edge in edges),
             f"{'method':26} " + " ".join(f"{stages[edge].method:>12}" for edge in edges)]
    for name, key, scale, unit in DRIVER_ROWS:
        values = " ".join(f"{shown(stages[edge], key) * scale:12.6g}" for edge in edges)
        lines.append(f"{name + ' (' + unit + ')':26} {values}")
    for number in range(len(stages[edges[0]].sinks)):
        lines.append(f"sink {number + 1}")
        for name, key, scale, unit in SINK_ROWS:
            values = " ".join(f"{getattr(stages[edge].sinks[number], key) * scale:12.6g}" for edge in edges)
            lines.append(f"  {name + ' (' + unit + ')':24} {values}")
    for edge in edges:
        for text in stages[edge].fallbacks:
            lines.append(f"{edge}: {text}")
    return "\n".join(lines)


def run(args):
    if args.fanout < 1:
        raise SystemExit(f"jiload dcalc: fanout {args.fanout} is below 1")
    if not args.slew >= 0:
        raise SystemExit(f"jiload dcalc: slew {args.slew} is negative")
    try:
        library = reader.library_view(args.liberty)
        settings = reader.library_settings(library)
        group_library = reader.library_view(args.group_liberty) if args.group_liberty else library
        group = reader.wire_load_group(group_library, args.group)
        calculator = Calculator(library, group, reader.library_settings(group_library))
        stages = calculator.arc(args.cell, args.pin, args.related_pin, args.slew * settings["time_unit"],
                                args.fanout, sense=args.sense, timing_type=args.timing_type)
    except (reader.LibertyError, StageError, ValueError) as error:
        raise SystemExit(f"jiload dcalc: {error}") from None

    print(f"{args.cell} {args.related_pin} to {args.pin}, wire_load {group['name']}, "
          f"fanout {args.fanout}, input slew {args.slew:g} x {settings['time_unit']:g} s")
    print(table(stages, settings["time_unit"]))
    return 0
