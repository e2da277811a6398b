# ---------------------------------------------------------------------------
# function.py  Liberty functions, arcs and sensitising states
# ---------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])|(?P<op>[!&|^*+()'])|(?P<bad>\S))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        if match.group("bad"):
            raise FunctionError(f"unexpected {match.group('bad')!r} in function {text!r}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
    return tokens


class _Parser:
    # Liberty precedence, loosest first: | and +, ^, & and * and juxtaposition,
    # prefix ! and postfix '
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self.parse_or()
        if self.position != len(self.tokens):
            raise FunctionError(f"trailing {self.peek()[1]!r} in function {self.text!r}")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek()[1] in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek()[1] == "^":
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_unary()
        while True:
            kind, value = self.peek()
            if value in ("&", "*"):
                self.take()
                tree = ("and", tree, self.parse_unary())
            elif kind in ("name", "const") or value in ("(", "!"):
                tree = ("and", tree, self.parse_unary())
            else:
                return tree

    def parse_unary(self):
        kind, value = self.take()
        if value == "!":
            tree = ("not", self.parse_unary())
        elif value == "(":
            tree = self.parse_or()
            if self.take()[1] != ")":
                raise FunctionError(f"unbalanced parenthesis in function {self.text!r}")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "const":
            tree = ("const", int(value))
        else:
            raise FunctionError(f"unexpected {value!r} in function {self.text!r}")
        while self.peek()[1] == "'":
            self.take()
            tree = ("not", tree)
        return tree


def _evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"pin {tree[1]} has no value")
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], values)
    left, right = _evaluate(tree[1], values), _evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def _pins(tree, found):
    if tree[0] == "pin":
        found.add(tree[1])
    elif tree[0] != "const":
        for branch in tree[1:]:
            _pins(branch, found)
    return found


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.pins = sorted(_pins(self.tree, set()))

    def __call__(self, **values):
        return _evaluate(self.tree, values)


EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Arc:
    related_pin: str
    output: str
    sense: str
    states: tuple      # each a tuple of (pin, level) pairs for the other inputs
    senses: tuple      # the sense of each state, in the same order
    timing_type: str = "combinational"
    input_edges: tuple = EDGES    # input edges that the arc times


def _known_pins(output, function, inputs, what="function"):
    unknown = set(function.pins) - set(inputs)
    if unknown:
        raise FunctionError(f"{what} of {output} names {', '.join(sorted(unknown))}, "
                            f"which are not input pins")


def arcs(output, function_text, inputs, three_state=None):
    """Every input-to-output arc with each side state that sensitises it.

    With a three_state function only the states that enable the output are kept.
    """
    function = Function(function_text)
    _known_pins(output, function, inputs)
    disabled = None
    if three_state is not None:
        disabled = Function(three_state)
        _known_pins(output, disabled, inputs, "three_state")
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        states, senses = [], []
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            if disabled is not None and (disabled(**_levels(disabled, state, pin, 0))
                                         or disabled(**_levels(disabled, state, pin, 1))):
                continue
            low = function(**_levels(function, state, pin, 0))
            high = function(**_levels(function, state, pin, 1))
            if low != high:
                states.append(tuple(sorted(state.items())))
                senses.append("positive_unate" if high else "negative_unate")
        if not states:
            continue
        sense = senses[0] if len(set(senses)) == 1 else "non_unate"
        found.append(Arc(pin, output, sense, tuple(states), tuple(senses)))
    return found


def _levels(function, state, pin, level):
    values = dict(state, **{pin: level})
    return {name: values[name] for name in function.pins}


def three_state_arcs(output, function_text, three_state, inputs):
    """Enable and disable arcs of a three-state output, one pair for each enabling pin.

    Each state of the other inputs gives the level that the output takes when enabled,
    and so the output edge of the enable arc and the edge from which it is disabled.
    """
    function, disabled = Function(function_text), Function(three_state)
    _known_pins(output, function, inputs)
    _known_pins(output, disabled, inputs, "three_state")
    found = []
    for pin in disabled.pins:
        others = [other for other in inputs if other != pin]
        by_edge = {}
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            off_low = disabled(**_levels(disabled, state, pin, 0))
            off_high = disabled(**_levels(disabled, state, pin, 1))
            if off_low == off_high:
                continue
            # the edge of pin that enables the output, and the level it then drives
            enable_edge = "fall" if off_low == 0 else "rise"
            level = function(**_levels(function, state, pin, 0 if enable_edge == "fall" else 1))
            by_edge.setdefault(enable_edge, []).append((tuple(sorted(state.items())), level))
        if len(by_edge) != 1:
            raise FunctionError(f"three_state {three_state!r} of {output} is not unate in {pin}")
        (enable_edge, entries), = by_edge.items()
        disable_edge = "rise" if enable_edge == "fall" else "fall"
        states = tuple(state for state, _ in entries)
        # a state's sense maps the input edge onto the edge that the output makes
        on = tuple(_sense(enable_edge, "rise" if level else "fall") for _, level in entries)
        off = tuple(_sense(disable_edge, "fall" if level else "rise") for _, level in entries)
        found.append(Arc(pin, output, "negative_unate" if enable_edge == "fall" else "positive_unate",
                         states, on, "three_state_enable", (enable_edge,)))
        found.append(Arc(pin, output, "positive_unate" if disable_edge == "rise" else "negative_unate",
                         states, off, "three_state_disable", (disable_edge,)))
    return found


def edge_arcs(output, next_state, clocked_on, inputs):
    """The clock-to-output arc of a flip-flop whose output follows its state.

    Each state of the data inputs gives the level captured, so the edge of the output.
    """
    clock = Function(clocked_on)
    if len(clock.pins) != 1 or clock(**{clock.pins[0]: 1}) != 1:
        raise FunctionError(f"clocked_on {clocked_on!r} of {output} is not a single rising clock")
    pin = clock.pins[0]
    if pin not in inputs:
        raise FunctionError(f"clocked_on {clocked_on!r} of {output} names {pin}, which is not an "
                            "input pin")
    data = Function(next_state)
    _known_pins(output, data, inputs, "next_state")
    if pin in data.pins:
        raise FunctionError(f"next_state {next_state!r} of {output} names its clock {pin}")
    states, senses = [], []
    for levels in itertools.product((0, 1), repeat=len(data.pins)):
        state = dict(zip(data.pins, levels))
        states.append(tuple(sorted(state.items())))
        senses.append(_sense("rise", "rise" if data(**state) else "fall"))
    return [Arc(pin, output, "non_unate", tuple(states), tuple(senses), "rising_edge", ("rise",))]


def _sense(input_edge, output_edge):
    return "positive_unate" if input_edge == output_edge else "negative_unate"


def by_sense(arc):
    """A non-unate arc as one unate arc per sense, each with the states of that sense."""
    if arc.sense != "non_unate" or arc.timing_type != "combinational":
        return [arc]
    parts = []
    for sense in ("positive_unate", "negative_unate"):
        states = tuple(state for state, own in zip(arc.states, arc.senses) if own == sense)
        parts.append(Arc(arc.related_pin, arc.output, sense, states, (sense,) * len(states)))
    return parts


def output_direction(input_direction, state_sense):
    if state_sense == "positive_unate":
        return input_direction
    return "fall" if input_direction == "rise" else "rise"
