# ---------------------------------------------------------------------------
# run.py  Wire extraction, fits, hand check and playback
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

from jiload import kit
from jiload.extract import wires as extraction
from jiload.extract.cells import ExtractError
from jiload.pending import pending_rows
from jiload.spice.ngspice import NgspiceError, Session
from jiload.wires import fit, playback, techfile

PLAYBACK_LENGTH = 700.0


class WireError(RuntimeError):
    pass


def pending_key(check, layer):
    return f"flow:wires:{check}:{layer}"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def layer_figures(layer, results, tech_path):
    own = [result for result in results if result.wire.layer == layer]
    fitted = [result for result in own if result.wire.role == "fit"]
    unseen = [result for result in own if result.wire.role == "unseen"]
    lengths = [result.wire.length for result in fitted]
    resistance = fit.fit_line(lengths, [result.resistance_ohm for result in fitted])
    capacitance = fit.fit_line(lengths, [result.capacitance_ff for result in fitted])

    hand = techfile.hand_values(layer, extraction.LAYERS[layer][1], tech_path)
    c_af_per_um = capacitance.slope * 1e3
    figures = {
        "width_um":        hand.width_um,
        "r_ohm_per_um":    resistance.slope,
        "c_af_per_um":     c_af_per_um,
        "r0_ohm":          resistance.intercept,
        "c0_ff":           capacitance.intercept,
        "residuals": [{"length_um": length, "r_ohm": r_residual, "c_ff": c_residual}
                      for length, r_residual, c_residual
                      in zip(lengths, resistance.residuals, capacitance.residuals)],
        "residual_r":      dict(zip(("length_um", "ohm", "share"), resistance.largest_residual())),
        "residual_c":      dict(zip(("length_um", "ff", "share"), capacitance.largest_residual())),
        "unseen": [
            {"length_um":      result.wire.length,
             "resistance_ohm": result.resistance_ohm,
             "capacitance_ff": result.capacitance_ff,
             "r_error":        fit.unseen_error(resistance, result.wire.length, result.resistance_ohm),
             "c_error":        fit.unseen_error(capacitance, result.wire.length, result.capacitance_ff)}
            for result in unseen],
        "hand": {
            "sheet_mohm":      hand.sheet_mohm,
            "area_af_um2":     hand.area_af_um2,
            "perimeter_af_um": hand.perimeter_af_um,
            "r_ohm_per_um":    hand.r_ohm_per_um,
            "c_af_per_um":     hand.c_af_per_um,
            "r_difference":    techfile.hand_difference(resistance.slope, hand.r_ohm_per_um),
            "c_difference":    techfile.hand_difference(c_af_per_um, hand.c_af_per_um),
        },
    }
    figures["hand"]["passed"] = (techfile.within_hand_bound(resistance.slope, hand.r_ohm_per_um)
                                 and techfile.within_hand_bound(c_af_per_um, hand.c_af_per_um))
    return figures, resistance, capacitance


def playback_figures(layer, results, resistance, capacitance, session):
    matches = [result for result in results
               if result.wire.layer == layer and result.wire.length == PLAYBACK_LENGTH]
    if len(matches) != 1:
        raise WireError(f"{layer}: the wire list has no {PLAYBACK_LENGTH:g} um wire to play back")
    wire = matches[0]
    length = wire.wire.length

    network = playback.extracted(wire.network, wire.capacitance_ff, length, wire.wire.width,
                                 extraction.NEAR, extraction.FAR)
    fitted = playback.ladder(resistance(length), capacitance(length), length)
    reference = playback.simulate(network, f"{wire.wire.name} extracted", session)
    played = playback.simulate(fitted, f"{wire.wire.name} fitted ladder", session)

    figures = {"length_um": length, "extracted_segments": len(network.resistors),
               "ladder_segments": len(fitted.resistors)}
    passed = True
    for name in ("delay", "slew"):
        figures[name] = {"extracted_s": reference[name], "ladder_s": played[name],
                         "difference": (played[name] - reference[name]) / reference[name],
                         "bound_s": playback.bound(reference[name])}
        passed = passed and playback.agrees(reference[name], played[name])
    figures["passed"] = passed
    return figures


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def percent(share):
    text = f"{share * 100:+.3f}"
    return ("0.000" if float(text) == 0.0 else text) + "%"


def residual_text(residual, unit):
    value = residual["ohm" if unit == "ohm" else "ff"]
    if value == 0.0:
        return "round-off only"
    return f"{value:.3g} {unit} ({percent(residual['share'])}) at {residual['length_um']:g} um"


def markdown(record):
    layers = record["layers"]
    lines = [
        "# Per-unit wire resistance and capacitance",
        "",
        f"Generated by `jiload wires` (`make wires`) from Magic {record['magic']} extractions of "
        f"straight minimum-width wires over field in {record['kit']}, with the playback run in "
        f"{record['ngspice']}. Edit the generator, not this file.",
        "",
        "## 1 Fits",
        "",
        "R(L) = R0 + r L and C(L) = C0 + c L were fitted by least squares over the drawn lengths "
        f"{', '.join(f'{length:g}' for length in record['fit_lengths_um'])} um. Resistance is "
        "taken between the centres of the end labels, half a width inside each end, which "
        "gives R0 near minus r times the width.",
        "",
        "| layer | width (um) | r (ohm/um) | c (aF/um) | R0 (ohm) | C0 (fF) | largest R residual | largest C residual |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for layer, figures in layers.items():
        lines.append(
            f"| {layer} | {figures['width_um']:g} | {figures['r_ohm_per_um']:.5g} "
            f"| {figures['c_af_per_um']:.5g} | {figures['r0_ohm']:.4g} | {figures['c0_ff']:.4g} "
            f"| {residual_text(figures['residual_r'], 'ohm')} "
            f"| {residual_text(figures['residual_c'], 'fF')} |")

    lines += [
        "",
        "## 2 Unseen lengths",
        "",
        "These wires were extracted like the others and kept out of the fit. The error is the "
        "fit's value less the extracted one, over the extracted one. The specification sets no "
        "bound on it. Magic's model of a lone wire over field is linear in length, so this "
        "table and the next check how its output is read and scaled, not the model itself.",
        "",
        "| layer | length (um) | R extracted (ohm) | R error | C extracted (fF) | C error |",
        "|---|---|---|---|---|---|",
    ]
    for layer, figures in layers.items():
        for row in figures["unseen"]:
            lines.append(f"| {layer} | {row['length_um']:g} | {row['resistance_ohm']:.6g} "
                         f"| {percent(row['r_error'])} | {row['capacitance_ff']:.6g} "
                         f"| {percent(row['c_error'])} |")

    lines += [
        "",
        "## 3 Hand calculation",
        "",
        f"The hand values come from the extract section of `{record['tech']}`, read for the "
        "default variant of its first style. r is the sheet resistance over "
        "the width, and c is the area capacitance times the width plus two perimeter "
        f"capacitances. Each fitted value must lie within {techfile.HAND_BOUND * 100:g}% of its "
        "hand value.",
        "",
        "| layer | sheet (mohm/sq) | area (aF/um2) | perimeter (aF/um) | r hand (ohm/um) | r difference | c hand (aF/um) | c difference | result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for layer, figures in layers.items():
        hand = figures["hand"]
        lines.append(
            f"| {layer} | {hand['sheet_mohm']:g} | {hand['area_af_um2']:g} "
            f"| {hand['perimeter_af_um']:g} | {hand['r_ohm_per_um']:.5g} "
            f"| {percent(hand['r_difference'])} | {hand['c_af_per_um']:.5g} "
            f"| {percent(hand['c_difference'])} | {'pass' if hand['passed'] else 'MISS'} |")

    lines += [
        "",
        "## 4 Playback",
        "",
        f"The {PLAYBACK_LENGTH:g} um wire of each layer was simulated twice in ngspice, driven by "
        f"a {playback.RAMP * 1e12:g} ps ramp through {playback.SOURCE_OHM / 1e3:g} kohm: once as "
        f"Magic's resistor network between labels every {extraction.TAP_PITCH:g} um, and once as "
        f"the fitted ladder in segments of at most {playback.SEGMENT:g} um. Magic gives the "
        "wire's capacitance as one lump, so the project places it on the label nodes by their "
        "locations, each taking the wire halfway to its neighbours. Delay is from the "
        "source's 50% to the far end's 50%, slew is the far end's 20 to 80% time, and the ladder "
        f"must lie within {playback.BOUND_SHARE * 100:g}% or {playback.BOUND_FLOOR * 1e12:g} ps "
        "of the extracted network.",
        "",
        "| layer | delay extracted (ps) | delay ladder (ps) | difference | slew extracted (ps) | slew ladder (ps) | difference | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for layer, figures in layers.items():
        play = figures["playback"]
        delay, slew = play["delay"], play["slew"]
        lines.append(
            f"| {layer} | {delay['extracted_s'] * 1e12:.2f} | {delay['ladder_s'] * 1e12:.2f} "
            f"| {percent(delay['difference'])} | {slew['extracted_s'] * 1e12:.2f} "
            f"| {slew['ladder_s'] * 1e12:.2f} | {percent(slew['difference'])} "
            f"| {'pass' if play['passed'] else 'MISS'} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--out", default="build/wires", help="folder for fits.json and wires.md")
    parser.add_argument("--run", default="build/run/wires", help="folder for the Magic runs")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--kit", default="sky130A")


def misses(record):
    found = {}
    for layer, figures in record["layers"].items():
        if not figures["hand"]["passed"]:
            hand = figures["hand"]
            found[pending_key("hand", layer)] = (f"r {percent(hand['r_difference'])}, "
                                                 f"c {percent(hand['c_difference'])} from the hand value")
        if not figures["playback"]["passed"]:
            play = figures["playback"]
            found[pending_key("playback", layer)] = (
                f"delay {percent(play['delay']['difference'])}, "
                f"slew {percent(play['slew']['difference'])} from the extracted network")
    return found


def run(args):
    # ngspice's cd moves this whole process, so every path is fixed first
    out = Path(args.out).resolve()
    run_dir = Path(args.run).resolve()
    pending = Path(args.pending).resolve()
    try:
        wires = extraction.wire_list()
        tech_path = techfile.technology_file(args.kit)
        results, magic = extraction.extract_wires(wires, run_dir, args.kit)
        session = Session(str(run_dir / "ngspice"))

        layers = {}
        for layer in extraction.LAYERS:
            figures, resistance, capacitance = layer_figures(layer, results, tech_path)
            figures["playback"] = playback_figures(layer, results, resistance, capacitance, session)
            layers[layer] = figures
    except (ExtractError, kit.KitError, techfile.TechError, fit.FitError,
            playback.PlaybackError, NgspiceError, WireError) as error:
        print(f"jiload wires: {error}", file=sys.stderr)
        return 1

    record = {
        "kit":            args.kit,
        "magic":          magic,
        "ngspice":        session.version,
        "tech":           tech_path.name,
        "fit_lengths_um": [float(length) for length in extraction.FIT_LENGTHS],
        "layers":         layers,
        "wires":          [result.record() for result in results],
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / "fits.json").write_text(json.dumps(record, indent=1) + "\n")
    report = markdown(record)
    (out / "wires.md").write_text(report)
    print(report)

    # every miss must stand on the pending list, and every listed row must still miss
    listed = pending_rows(pending)
    found = misses(record)
    status = 0
    for key, reason in found.items():
        state = "listed" if key in listed else "NOT listed"
        print(f"miss {key}: {reason} ({state} in {pending})", file=sys.stderr)
        status |= key not in listed
    for key in sorted(row for row in listed if row.startswith("flow:wires:") and row not in found):
        print(f"jiload wires: {key} stands in {pending} but its check passes", file=sys.stderr)
        status = 1
    return status
