# ---------------------------------------------------------------------------
# placed_nets.py  Fanout and Steiner length of every placed net
# ---------------------------------------------------------------------------
#
# Runs inside OpenROAD's own Python (openroad -python), which cannot import
# the jiload package, so it stands alone and writes JSON for jiload to read:
#
#   openroad -python -exit placed_nets.py OUT.json DESIGN (ODB | LEF... DEF)

import json
import sys

import openroad


def pin_location(term, bterm=False):
    """Pin location as OpenROAD's network gives it to the Steiner builder."""
    if bterm:
        found, x, y = term.getFirstPinLocation()
        if not found:
            raise RuntimeError(f"port {term.getName()} has no placed pin")
        return x, y
    found, x, y = term.getAvgXY()
    if found:
        return x, y
    return term.getInst().getOrigin()


def net_figures(net, builder, alpha, micron):
    driver, sinks = None, []
    for iterm in net.getITerms():
        if iterm.getMTerm().getSigType() in ("POWER", "GROUND"):
            continue
        if iterm.isOutputSignal() or iterm.getIoType() == "INOUT":
            if driver is not None:
                return None, "more than one driver"
            driver = pin_location(iterm)
        elif iterm.isInputSignal():
            sinks.append(pin_location(iterm))
    for bterm in net.getBTerms():
        io_type = bterm.getIoType()
        if io_type == "INPUT":
            if driver is not None:
                return None, "more than one driver"
            driver = pin_location(bterm, bterm=True)
        elif io_type == "OUTPUT":
            sinks.append(pin_location(bterm, bterm=True))
        else:
            return None, "inout port"
    if driver is None:
        return None, "no driver"
    if not sinks:
        return None, "no sink"

    points = [driver] + sinks
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    hpwl = (max(xs) - min(xs)) + (max(ys) - min(ys))
    tree = builder.makeSteinerTree(xs, ys, 0, alpha)
    return {"fanout": len(sinks),
            "steiner_um": tree.length / micron,
            "hpwl_um": hpwl / micron}, None


def main(argv):
    out, design_name, *inputs = argv
    tech = openroad.Tech()
    design = openroad.Design(tech)
    if len(inputs) == 1 and inputs[0].endswith(".odb"):
        design.readDb(inputs[0])
    else:
        *lefs, def_file = inputs
        for lef in lefs:
            tech.readLef(lef)
        design.readDef(def_file)

    block = design.getBlock()
    micron = block.getDbUnitsPerMicron()
    builder = design.getSteinerTreeBuilder()
    alpha = builder.getAlpha()

    nets, excluded = [], {"power": 0, "ground": 0, "clock": 0, "no driver": 0, "no sink": 0,
                          "more than one driver": 0, "inout port": 0}
    for net in block.getNets():
        kind = net.getSigType()
        if kind in ("POWER", "GROUND"):
            excluded[kind.lower()] += 1
            continue
        if kind == "CLOCK" or any(iterm.getMTerm().getSigType() == "CLOCK"
                                  for iterm in net.getITerms()):
            excluded["clock"] += 1
            continue
        figures, reason = net_figures(net, builder, alpha, micron)
        if reason:
            excluded[reason] += 1
            continue
        nets.append({"design": design_name, "net": net.getName(), **figures})

    nets.sort(key=lambda row: row["net"])
    with open(out, "w") as stream:
        json.dump({"design": design_name, "alpha": alpha, "dbu_per_micron": micron,
                   "instances": len(block.getInsts()), "nets": nets, "excluded": excluded},
                  stream, indent=1)
        stream.write("\n")


main(sys.argv[1:])
