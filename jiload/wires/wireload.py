# ---------------------------------------------------------------------------
# wireload.py  Fanout-length table, slope and per-layer wire loads
# ---------------------------------------------------------------------------

import csv
import json
import math
import sys
from pathlib import Path

import numpy

MINIMUM_NETS = 5
NET_COLUMNS  = ("design", "net", "fanout", "steiner_um", "hpwl_um")
LAYERS       = ("li1", "met1", "met2")
GROUP_PREFIX = "jiload_"


class WireloadError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Placed nets
# ---------------------------------------------------------------------------

def _length(text, where, column):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WireloadError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise WireloadError(f"{where}: {column} is {text}, not a finite length of zero or more")
    return value


def read_nets(path):
    """Rows of nets.csv, each checked; a missing column or a bad value is an error."""
    path = Path(path)
    if not path.is_file():
        raise WireloadError(f"{path} is missing (run jiload placement)")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        columns = reader.fieldnames or []
        missing = [column for column in NET_COLUMNS if column not in columns]
        if missing:
            raise WireloadError(f"{path}: column {missing[0]} is missing")
        rows, seen = [], set()
        for number, row in enumerate(reader, 2):
            where = f"{path} line {number}"
            if None in row or any(row[column] in (None, "") for column in NET_COLUMNS):
                raise WireloadError(f"{where}: the row does not fill the {len(columns)} columns")
            try:
                fanout = int(row["fanout"])
            except ValueError:
                raise WireloadError(f"{where}: fanout {row['fanout']!r} is not a whole number") from None
            if fanout < 1:
                raise WireloadError(f"{where}: fanout is {fanout}, below 1")
            if (row["design"], row["net"]) in seen:
                raise WireloadError(f"{where}: net {row['net']} of {row['design']} is given twice")
            seen.add((row["design"], row["net"]))
            rows.append({"design": row["design"], "net": row["net"], "fanout": fanout,
                         "steiner_um": _length(row["steiner_um"], where, "steiner_um"),
                         "hpwl_um": _length(row["hpwl_um"], where, "hpwl_um")})
    if not rows:
        raise WireloadError(f"{path} holds no nets")
    return rows


# ---------------------------------------------------------------------------
# Table and slope
# ---------------------------------------------------------------------------

def fanout_table(rows, minimum=MINIMUM_NETS):
    """Mean Steiner length of each fanout with enough nets, and the fanouts left out."""
    by_fanout = {}
    for row in rows:
        by_fanout.setdefault(row["fanout"], []).append(row["steiner_um"])
    table, too_few = [], []
    for fanout in sorted(by_fanout):
        lengths = numpy.array(by_fanout[fanout])
        if len(lengths) < minimum:
            too_few.append({"fanout": fanout, "nets": len(lengths),
                            "lengths_um": sorted(float(length) for length in lengths)})
            continue
        table.append({"fanout": fanout, "nets": len(lengths),
                      "mean_um": float(lengths.mean()),
                      "p10_um": float(numpy.percentile(lengths, 10)),
                      "p90_um": float(numpy.percentile(lengths, 90))})
    if len(table) < 2:
        raise WireloadError(f"only {len(table)} fanout(s) have {minimum} nets or more, "
                            "so no slope can be fitted")
    return table, too_few


def upper_half(table):
    """Entries of the upper half of the table; the middle entry of an odd table is included."""
    return table[len(table) // 2:]


def slope(table):
    """Least-squares slope of length over fanout across the upper half of the table."""
    entries = upper_half(table)
    if len(entries) < 2:
        raise WireloadError("the upper half of the table holds fewer than two entries")
    fanouts = numpy.array([entry["fanout"] for entry in entries], dtype=float)
    lengths = numpy.array([entry["mean_um"] for entry in entries])
    centred = fanouts - fanouts.mean()
    return float((centred * (lengths - lengths.mean())).sum() / (centred * centred).sum())


def length_um(wireload, fanout):
    """Wire length of a net, as OpenSTA's wire_load lookup gives it."""
    entries = [(entry["fanout"], entry["mean_um"]) for entry in wireload["table"]]
    return fanout_length(entries, wireload["slope_um"], fanout)


def fanout_length(entries, rate, fanout):
    """Length at a fanout from sorted (fanout, length) pairs and the slope beyond them."""
    first_fanout, first_length = entries[0]
    last_fanout, last_length = entries[-1]
    if fanout < first_fanout:
        return max(first_length - (first_fanout - fanout) * rate, 0.0)
    if fanout >= last_fanout:
        return last_length + (fanout - last_fanout) * rate
    for (low_fanout, low_length), (high_fanout, high_length) in zip(entries, entries[1:]):
        if low_fanout <= fanout <= high_fanout:
            share = (fanout - low_fanout) / (high_fanout - low_fanout)
            return low_length + share * (high_length - low_length)
    raise WireloadError(f"fanout {fanout} falls in no interval of the table")


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

def layer_loads(fits_path):
    path = Path(fits_path)
    if not path.is_file():
        raise WireloadError(f"{path} is missing (run jiload wires)")
    try:
        fits = json.loads(path.read_text())
        layers = {}
        for layer in LAYERS:
            figures = fits["layers"][layer]
            layers[layer] = {"r_ohm_per_um": float(figures["r_ohm_per_um"]),
                             "c_af_per_um": float(figures["c_af_per_um"])}
    except (ValueError, KeyError, TypeError) as error:
        raise WireloadError(f"{path}: cannot read the per-unit R and C ({error!r})") from None
    for layer, figures in layers.items():
        for key, value in figures.items():
            if not math.isfinite(value) or value <= 0:
                raise WireloadError(f"{path}: {layer} {key} is {value}, not a positive number")
    return layers


def liberty_groups(wireload):
    """One wire_load group per layer, in kohm and pF per micrometre."""
    fanout_length = [(entry["fanout"], entry["mean_um"]) for entry in wireload["table"]]
    return [{"name":          GROUP_PREFIX + layer,
             "resistance":    figures["r_ohm_per_um"] * 1e-3,
             "capacitance":   figures["c_af_per_um"] * 1e-6,
             "slope":         wireload["slope_um"],
             "fanout_length": fanout_length}
            for layer, figures in wireload["layers"].items()]


# ---------------------------------------------------------------------------
# wireload.json
# ---------------------------------------------------------------------------

def build(nets_path, fits_path, minimum=MINIMUM_NETS):
    rows = read_nets(nets_path)
    table, too_few = fanout_table(rows, minimum)
    return {"generator":      "jiload wireload",
            "nets_file":      str(nets_path),
            "fits_file":      str(fits_path),
            "minimum_nets":   minimum,
            "length_unit":    "um",
            "nets":           len(rows),
            "table":          table,
            "too_few":        too_few,
            "slope_um":       slope(table),
            "slope_fanouts":  [entry["fanout"] for entry in upper_half(table)],
            "layers":         layer_loads(fits_path)}


def load(path):
    """wireload.json, checked as far as the lookup and the groups need it."""
    path = Path(path)
    if not path.is_file():
        raise WireloadError(f"{path} is missing (run jiload wireload)")
    try:
        wireload = json.loads(path.read_text())
        table = wireload["table"]
        fanouts = [int(entry["fanout"]) for entry in table]
        lengths = [float(entry["mean_um"]) for entry in table]
        rate = float(wireload["slope_um"])
        layers = {layer: {key: float(wireload["layers"][layer][key])
                          for key in ("r_ohm_per_um", "c_af_per_um")} for layer in LAYERS}
    except (ValueError, KeyError, TypeError) as error:
        raise WireloadError(f"{path}: cannot be read as a wire-load table ({error!r})") from None
    if len(fanouts) < 2 or any(low >= high for low, high in zip(fanouts, fanouts[1:])):
        raise WireloadError(f"{path}: fanouts {fanouts} are not two or more in rising order")
    if any(not math.isfinite(length) or length < 0 for length in lengths) or not math.isfinite(rate):
        raise WireloadError(f"{path}: a length or the slope is not a finite number")
    if any(not math.isfinite(value) or value <= 0
           for figures in layers.values() for value in figures.values()):
        raise WireloadError(f"{path}: a per-unit R or C is not a positive number")
    wireload["layers"] = layers
    return wireload


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def markdown(wireload, placement):
    lines = ["# Wire-load table", "",
             f"Generated by `jiload wireload` from `{wireload['nets_file']}` and "
             f"`{wireload['fits_file']}`. The placements were made by `jiload placement` "
             f"with OpenROAD-flow-scripts on sky130hd at {placement['num_cores']} cores "
             f"(OpenROAD {placement['tools']['openroad']}, {placement['tools']['yosys']}).", "",
             "Each design was synthesised by Yosys and placed by OpenROAD up to detailed "
             "placement. Every signal net with a driver and at least one sink was measured "
             "with OpenROAD's Steiner tree builder (alpha "
             f"{placement['alpha']:g}) from the placed pin locations. The nets left out are "
             "counted below.", "",
             "| design | instances | nets kept | power | ground | clock | no sink | other | place (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, design in placement["designs"].items():
        excluded = design["excluded"]
        other = sum(count for reason, count in excluded.items()
                    if reason not in ("power", "ground", "clock", "no sink"))
        lines.append(f"| {name} | {design['instances']} | {design['nets']} | "
                     f"{excluded['power']} | {excluded['ground']} | {excluded['clock']} | "
                     f"{excluded['no sink']} | {other} | {design['place_seconds']:.0f} |")

    lines += ["", f"The table holds every fanout with at least {wireload['minimum_nets']} nets. "
              "The length is the mean Steiner length of the fanout's nets, with the 10th and "
              "90th percentiles beside it.", "",
              "| fanout | nets | mean (um) | 10th percentile (um) | 90th percentile (um) |",
              "|---|---|---|---|---|"]
    for entry in wireload["table"]:
        lines.append(f"| {entry['fanout']} | {entry['nets']} | {entry['mean_um']:.3f} | "
                     f"{entry['p10_um']:.3f} | {entry['p90_um']:.3f} |")
    if wireload["too_few"]:
        lines += ["", "Fanouts with too few nets are listed and not averaged. Each net's own "
                  "Steiner length stands beside the table's length for that fanout, which the "
                  "slope gives beyond the last entry.", "",
                  "| fanout | nets | placed lengths (um) | table (um) |", "|---|---|---|---|"]
        for entry in wireload["too_few"]:
            placed = ", ".join(f"{length:.1f}" for length in entry["lengths_um"])
            lines.append(f"| {entry['fanout']} | {entry['nets']} | {placed} | "
                         f"{length_um(wireload, entry['fanout']):.1f} |")

    fanouts = wireload["slope_fanouts"]
    lines += ["", f"The slope is {wireload['slope_um']:.4f} um per unit of fanout, the "
              f"least-squares slope over fanouts {fanouts[0]} to {fanouts[-1]}. Both tools use "
              "it beyond the last entry.", "",
              "The groups carry each layer's per-unit R and C from `jiload wires`.", "",
              "| group | r (ohm/um) | c (aF/um) | resistance (kohm/um) | capacitance (pF/um) |",
              "|---|---|---|---|---|"]
    for group, (layer, figures) in zip(liberty_groups(wireload), wireload["layers"].items()):
        lines.append(f"| {group['name']} | {figures['r_ohm_per_um']:.5f} | "
                     f"{figures['c_af_per_um']:.3f} | {group['resistance']:.6e} | "
                     f"{group['capacitance']:.6e} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--nets", default="build/placement/nets.csv")
    parser.add_argument("--placement", default="build/placement/placement.json")
    parser.add_argument("--fits", default="build/wires/fits.json")
    parser.add_argument("--out", default="build/wireload")


def run(args):
    try:
        wireload = build(args.nets, args.fits)
        placement_path = Path(args.placement)
        if not placement_path.is_file():
            raise WireloadError(f"{placement_path} is missing (run jiload placement)")
        placement = json.loads(placement_path.read_text())
        report = markdown(wireload, placement)
    except (WireloadError, ValueError, KeyError) as error:
        print(f"jiload wireload: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "wireload.json").write_text(json.dumps(wireload, indent=1) + "\n")
    (out / "wireload.md").write_text(report)
    print(report)
    return 0
