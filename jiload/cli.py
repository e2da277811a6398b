# ---------------------------------------------------------------------------
# cli.py  The jiload command and its subcommands
# ---------------------------------------------------------------------------

import argparse
import importlib
import sys

from jiload.spice.pool import JobsError

# subcommand     module that serves it           help
COMMANDS = {
    "cells":     ("jiload.extract.cells",        "extract the cells from their layouts with Magic"),
    "models":    ("jiload.spice.models",         "write the short device-model include of a corner"),
    "wires":     ("jiload.wires.run",            "extract straight wires and fit per-unit R and C"),
    "placement": ("jiload.wires.placement",      "place the designs and measure the fanout and length of every net"),
    "wireload":  ("jiload.wires.wireload",       "build the fanout-length table and the per-layer wire loads"),
    "lib":       ("jiload.characterize.run",     "characterise the cells and write the Liberty"),
    "mapcheck":  ("jiload.sta.mapcheck",         "map a small design on the written Liberty and time it"),
    "roundtrip": ("jiload.sta.roundtrip",        "read the wire_load groups back through OpenSTA"),
    "bench":     ("jiload.characterize.bench",         "measure the simulation throughput of the worker pool"),
    "dcalc":     ("jiload.dcalc.run",            "compute one arc of a cell under a wire_load group"),
    "parity":    ("jiload.sta.parity",           "compare the delay calculator with OpenSTA on every arc"),
    "dcalcbench": ("jiload.sta.dcalc_bench",     "time the delay calculator against OpenSTA on the placed designs"),
    "reference": ("jiload.reference.run",        "measure a net in ngspice as one stage of a chain, beside the estimates"),
}

# steps of the data flow that later issues build
UNBUILT = ("study", "paths", "sizing")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="jiload")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        commands.add_parser(name, help=text, add_help=False)
    for name in UNBUILT:
        commands.add_parser(name, help="not built yet (listed in signoff/pending)")
    args, _ = parser.parse_known_args(argv)

    if args.command in UNBUILT:
        print(f"jiload {args.command}: this step is not built yet; it is listed in signoff/pending",
              file=sys.stderr)
        return 1

    module_name, text = COMMANDS[args.command]
    module = importlib.import_module(module_name)
    sub = argparse.ArgumentParser(prog=f"jiload {args.command}", description=text)
    module.add_arguments(sub)
    try:
        return module.run(sub.parse_args(argv[argv.index(args.command) + 1:])) or 0
    except JobsError as error:
        print(f"jiload {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
