# ---------------------------------------------------------------------------
# deck.py  Cell testbench decks from the extracted netlists
# ---------------------------------------------------------------------------

import re
from importlib import resources
from pathlib import Path
from string import Template

# Liberty thresholds of the written library, as fractions of vdd
THRESHOLDS = {"delay_in": 0.5, "delay_out": 0.5, "slew_low": 0.2, "slew_high": 0.8,
              "slew_derate": 1.0}

# input ramps start after the operating point has settled
START = 50e-12

# An output can be held at a level through a switch. A three-state output is held at a
# rail until just before the input ramp, because a disabled output keeps whatever level
# the operating point gives it, and a flip-flop's output until its preset has settled.
RELEASE = 20e-12
HOLD_OPENING = 1e-12

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class DeckError(RuntimeError):
    pass


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DeckError(f"{netlist} holds no .subckt {cell}")


def node(pin):
    return "n_" + pin.lower()


def source(pin):
    return "v_" + pin.lower()


def level_parameters(pin):
    return f"{pin.lower()}_from", f"{pin.lower()}_to"


def load_parameter(pin):
    return "cload_" + pin.lower()


def number(value):
    return f"{float(value):.15g}"


def source_alter(pin, start_level, end_level, ramp, start=START):
    """alter command that gives an input its ramp from start_level to end_level."""
    points = [0.0, start_level, start, start_level, start + ramp, end_level]
    return f"alter @{source(pin)}[pwl] = [ {' '.join(number(value) for value in points)} ]"


def load_alter(pin, value):
    return f"alter c_{pin.lower()} = {number(value)}"


def pwl_alter(pin, points):
    """alter command that gives an input a waveform of (time, level) corners."""
    values = " ".join(number(value) for point in points for value in point)
    return f"alter @{source(pin)}[pwl] = [ {values} ]"


def vector_pwl_alters(pin, points):
    """alter commands that give an input a waveform of any number of corners.

    ngspice takes a command of at most 1023 bytes whole, which holds some 25 corners, so
    the corners are written into a vector one element at a time and the source takes
    the vector.
    """
    values = [value for point in points for value in point]
    if len(values) < 4:
        raise DeckError(f"a PWL of {pin} needs two corners at least")
    times = values[0::2]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DeckError(f"the PWL corners of {pin} are not in rising time order")
    name = f"pwl_{pin.lower()}"
    commands = [f"let {name} = vector({len(values)})"]
    commands += [f"let {name}[{index}] = {number(value)}" for index, value in enumerate(values)]
    commands.append(f"alter @{source(pin)}[pwl] = {name}")
    return commands


def hold_alters(pin, level, release, close=0.0):
    """Holds an output at level from close until release, or leaves it free (level None).

    With close at zero the hold is on in the operating point already.
    """
    if level is None:
        control = [(0.0, 0.0), (1.0, 0.0)]
        level = 0.0
    elif close > 0.0:
        control = [(0.0, 0.0), (close, 0.0), (close + HOLD_OPENING, 1.0), (release, 1.0),
                   (release + HOLD_OPENING, 0.0)]
    else:
        control = [(0.0, 1.0), (release, 1.0), (release + HOLD_OPENING, 0.0)]
    corners = " ".join(f"{number(moment)} {number(value)}" for moment, value in control)
    return [f"alter @v_pre_{pin.lower()}[pwl] = [ 0 {number(level)} 1 {number(level)} ]",
            f"alter @v_hold_{pin.lower()}[pwl] = [ {corners} ]"]


def ramp_time(slew):
    """Full 0 to 100% time of a straight ramp whose threshold-to-threshold time is slew."""
    return slew / (THRESHOLDS["slew_high"] - THRESHOLDS["slew_low"]) / THRESHOLDS["slew_derate"]


def render(cell, netlist, models, corner, inputs, outputs, held=()):
    ports = subckt_ports(netlist, cell)
    known = set(inputs) | set(outputs) | set(SUPPLY_NODES)
    stray = [port for port in ports if port not in known]
    if stray:
        raise DeckError(f"{cell} has ports {', '.join(stray)} that are neither pins nor supplies")
    missing = [pin for pin in list(inputs) + list(outputs) if pin not in ports]
    if missing:
        raise DeckError(f"{cell} netlist lacks pins {', '.join(missing)}")

    parameters, sources, loads = [], [], []
    for pin in inputs:
        low, high = level_parameters(pin)
        parameters.append(f".param {low}=0 {high}=0")
        sources.append(f"{source(pin)} {node(pin)} 0 "
                       f"pwl(0 {{{low}}} {{t0}} {{{low}}} {{t0+ramp}} {{{high}}})")
    for pin in outputs:
        parameters.append(f".param {load_parameter(pin)}=1e-15")
        loads.append(f"c_{pin.lower()} {node(pin)} 0 {{{load_parameter(pin)}}}")
    holds = []
    for pin in held:
        if pin not in outputs:
            raise DeckError(f"{cell} held pin {pin} is not an output of the deck")
        name = pin.lower()
        holds += [f"v_pre_{name} n_pre_{name} 0 pwl(0 0 1 0)",
                  f"v_hold_{name} n_hold_{name} 0 pwl(0 0 1 0)",
                  f"s_hold_{name} {node(pin)} n_pre_{name} n_hold_{name} 0 jiload_hold"]
    if holds:
        holds.append(".model jiload_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12")
    nodes = [SUPPLY_NODES.get(port) or node(port) for port in ports]

    template = Template(resources.files("jiload.spice").joinpath("decks/cell.sp").read_text())
    return template.substitute(
        cell=cell, models=Path(models).resolve(), netlist=Path(netlist).resolve(),
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", t0=f"{START:g}", ramp="100e-12",
        parameters="\n".join(parameters), sources="\n".join(sources),
        nodes=" ".join(nodes), loads="\n".join(loads),
        holds="\n".join(holds) or "* none")
