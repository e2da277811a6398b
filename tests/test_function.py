# ---------------------------------------------------------------------------
# test_function.py  Liberty functions, arcs and side states
# ---------------------------------------------------------------------------

import itertools

import pytest

from jiload.characterize.function import (Function, FunctionError, arcs, by_sense, edge_arcs,
                                          output_direction, three_state_arcs)


def truth_table(function, pins):
    return [function(**dict(zip(pins, levels)))
            for levels in itertools.product((0, 1), repeat=len(pins))]


def expected_table(rule, pins):
    return [int(bool(rule(*levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


# ---------------------------------------------------------------------------
# Parsing and evaluation
# ---------------------------------------------------------------------------

# function text          pins             rule
CASES = [
    ("!A",                ["A"],           lambda a: not a),
    ("A'",                ["A"],           lambda a: not a),
    ("A''",               ["A"],           lambda a: a),
    ("!!A",               ["A"],           lambda a: a),
    ("A&B",               ["A", "B"],      lambda a, b: a and b),
    ("A*B",               ["A", "B"],      lambda a, b: a and b),
    ("A B",               ["A", "B"],      lambda a, b: a and b),
    ("(A)(B)",            ["A", "B"],      lambda a, b: a and b),
    ("A|B",               ["A", "B"],      lambda a, b: a or b),
    ("A+B",               ["A", "B"],      lambda a, b: a or b),
    ("A^B",               ["A", "B"],      lambda a, b: a != b),
    ("!A B",              ["A", "B"],      lambda a, b: (not a) and b),
    ("!(A B)",            ["A", "B"],      lambda a, b: not (a and b)),
    ("(A+B)'",            ["A", "B"],      lambda a, b: not (a or b)),
    ("A|B&C",             ["A", "B", "C"], lambda a, b, c: a or (b and c)),
    ("A B+C",             ["A", "B", "C"], lambda a, b, c: (a and b) or c),
    ("A^B&C",             ["A", "B", "C"], lambda a, b, c: a != (b and c)),
    ("A|B^C",             ["A", "B", "C"], lambda a, b, c: a or (b != c)),
    ("(A|B)&C",           ["A", "B", "C"], lambda a, b, c: (a or b) and c),
    ("A & 1",             ["A"],           lambda a: a),
    ("A | 0",             ["A"],           lambda a: a),
    ("A | 1",             ["A"],           lambda a: True),
    ("(A1&A2) + B1'",     ["A1", "A2", "B1"], lambda a1, a2, b1: (a1 and a2) or not b1),
]


@pytest.mark.parametrize("text, pins, rule", CASES, ids=[case[0] for case in CASES])
def test_function_evaluates(text, pins, rule):
    function = Function(text)
    assert function.pins == sorted(pins)
    assert truth_table(function, pins) == expected_table(rule, pins)


def test_constant_function():
    assert Function("1")() == 1
    assert Function("!1")() == 0
    assert Function("1").pins == []


def test_pins_are_listed_once():
    assert Function("(A&!S) | (B&S)").pins == ["A", "B", "S"]


def test_missing_pin_value_fails():
    with pytest.raises(FunctionError, match="pin B has no value"):
        Function("A&B")(A=1)


@pytest.mark.parametrize("text, message", [
    ("(A&B",  "unbalanced parenthesis"),
    ("A&B)",  "trailing"),
    ("((A)",  "unbalanced parenthesis"),
    ("A $ B", "unexpected '\\$'"),
    ("A-B",   "unexpected '-'"),
    ("",      "empty function"),
    ("   ",   "empty function"),
    ("A &",   "unexpected"),
    ("&A",    "unexpected"),
])
def test_malformed_function_fails(text, message):
    with pytest.raises(FunctionError, match=message):
        Function(text)


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------

def by_pin(found):
    return {arc.related_pin: arc for arc in found}


def test_a21oi_arcs():
    found = by_pin(arcs("Y", "(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"]))
    assert sorted(found) == ["A1", "A2", "B1"]
    assert found["A1"].states == ((("A2", 1), ("B1", 0)),)
    assert found["A2"].states == ((("A1", 1), ("B1", 0)),)
    assert found["B1"].states == ((("A1", 0), ("A2", 0)),
                                  (("A1", 0), ("A2", 1)),
                                  (("A1", 1), ("A2", 0)))
    for arc in found.values():
        assert arc.output == "Y"
        assert arc.sense == "negative_unate"
        assert set(arc.senses) == {"negative_unate"}
        assert len(arc.senses) == len(arc.states)


def test_mux_select_is_non_unate():
    found = by_pin(arcs("X", "(A0&!S) | (A1&S)", ["A0", "A1", "S"]))
    select = found["S"]
    assert select.sense == "non_unate"
    assert dict(zip(select.states, select.senses)) == {
        (("A0", 0), ("A1", 1)): "positive_unate",
        (("A0", 1), ("A1", 0)): "negative_unate",
    }
    assert found["A0"].sense == "positive_unate"
    assert [dict(state)["S"] for state in found["A0"].states] == [0, 0]
    assert [dict(state)["S"] for state in found["A1"].states] == [1, 1]


def test_input_without_effect_has_no_arc():
    assert [arc.related_pin for arc in arcs("Y", "!A", ["A", "B"])] == ["A"]


def test_function_naming_a_non_input_fails():
    with pytest.raises(FunctionError, match="names C, which are not input pins"):
        arcs("Y", "(A&B) | C", ["A", "B"])


def test_output_cannot_be_an_input_of_its_own_function():
    with pytest.raises(FunctionError, match="names Y"):
        arcs("Y", "!A | Y", ["A"])


@pytest.mark.parametrize("input_edge, sense, output_edge", [
    ("rise", "positive_unate", "rise"),
    ("fall", "positive_unate", "fall"),
    ("rise", "negative_unate", "fall"),
    ("fall", "negative_unate", "rise"),
])
def test_output_direction(input_edge, sense, output_edge):
    assert output_direction(input_edge, sense) == output_edge


# ---------------------------------------------------------------------------
# Three-state arcs
# ---------------------------------------------------------------------------

def edges_by_state(arc, input_edge):
    return {state: output_direction(input_edge, sense) for state, sense in zip(arc.states, arc.senses)}


def test_ebufn_enable_and_disable_arcs():
    enable, disable = three_state_arcs("Z", "(A)", "(TE_B)", ["A", "TE_B"])

    assert (enable.related_pin, enable.output) == ("TE_B", "Z")
    assert enable.timing_type == "three_state_enable"
    assert enable.sense == "negative_unate"
    assert enable.input_edges == ("fall",)
    assert edges_by_state(enable, "fall") == {(("A", 0),): "fall", (("A", 1),): "rise"}

    assert (disable.related_pin, disable.output) == ("TE_B", "Z")
    assert disable.timing_type == "three_state_disable"
    assert disable.sense == "positive_unate"
    assert disable.input_edges == ("rise",)
    # a disable arc's edge is the level the output leaves: 0 to Z times as a rise
    assert edges_by_state(disable, "rise") == {(("A", 0),): "rise", (("A", 1),): "fall"}


def test_three_state_keeps_only_enabled_states():
    found = by_pin(arcs("Z", "(A)", ["A", "TE_B"], three_state="(TE_B)"))
    assert sorted(found) == ["A"]
    assert found["A"].states == ((("TE_B", 0),),)
    assert found["A"].sense == "positive_unate"
    assert found["A"].timing_type == "combinational"


def test_active_high_enable_enables_on_the_rising_edge():
    enable, disable = three_state_arcs("Z", "A", "!EN", ["A", "EN"])
    assert (enable.timing_type, enable.sense, enable.input_edges) == (
        "three_state_enable", "positive_unate", ("rise",))
    assert edges_by_state(enable, "rise") == {(("A", 0),): "fall", (("A", 1),): "rise"}
    assert (disable.timing_type, disable.sense, disable.input_edges) == (
        "three_state_disable", "negative_unate", ("fall",))
    assert edges_by_state(disable, "fall") == {(("A", 0),): "rise", (("A", 1),): "fall"}

    found = by_pin(arcs("Z", "A", ["A", "EN"], three_state="!EN"))
    assert sorted(found) == ["A"]
    assert found["A"].states == ((("EN", 1),),)


def test_three_state_not_unate_in_its_pin_fails():
    with pytest.raises(FunctionError, match=r"three_state 'TE_B \^ A' of Z is not unate in A"):
        three_state_arcs("Z", "A", "TE_B ^ A", ["A", "TE_B"])


def test_three_state_naming_a_non_input_fails():
    with pytest.raises(FunctionError, match="three_state of Z names EN, which are not input pins"):
        three_state_arcs("Z", "A", "EN", ["A", "TE_B"])
    with pytest.raises(FunctionError, match="three_state of Z names EN, which are not input pins"):
        arcs("Z", "A", ["A", "TE_B"], three_state="EN")


# ---------------------------------------------------------------------------
# Clocked arcs
# ---------------------------------------------------------------------------

def test_flip_flop_has_one_rising_edge_arc():
    [arc] = edge_arcs("Q", "D", "CLK", ["CLK", "D"])
    assert (arc.related_pin, arc.output) == ("CLK", "Q")
    assert (arc.timing_type, arc.sense, arc.input_edges) == ("rising_edge", "non_unate", ("rise",))
    assert edges_by_state(arc, "rise") == {(("D", 0),): "fall", (("D", 1),): "rise"}


def test_inverted_next_state_swaps_the_output_edges():
    [arc] = edge_arcs("Q", "!D", "CLK", ["CLK", "D"])
    assert edges_by_state(arc, "rise") == {(("D", 0),): "rise", (("D", 1),): "fall"}


@pytest.mark.parametrize("clocked_on, inputs", [
    ("CLK & GATE", ["CLK", "D", "GATE"]),
    ("!CLK",       ["CLK", "D"]),
    ("CLK'",       ["CLK", "D"]),
    ("1",          ["CLK", "D"]),
])
def test_clock_that_is_not_a_single_rising_pin_fails(clocked_on, inputs):
    with pytest.raises(FunctionError, match="is not a single rising clock"):
        edge_arcs("Q", "D", clocked_on, inputs)


def test_next_state_naming_its_clock_fails():
    with pytest.raises(FunctionError, match="next_state 'D & CLK' of Q names its clock CLK"):
        edge_arcs("Q", "D & CLK", "CLK", ["CLK", "D"])


def test_next_state_naming_a_non_input_fails():
    with pytest.raises(FunctionError, match="next_state of Q names E, which are not input pins"):
        edge_arcs("Q", "E", "CLK", ["CLK", "D"])


def test_clock_naming_a_non_input_fails():
    with pytest.raises(FunctionError, match="CK"):
        edge_arcs("Q", "D", "CK", ["CLK", "D"])


def test_by_sense_leaves_a_rising_edge_arc_whole():
    [arc] = edge_arcs("Q", "D", "CLK", ["CLK", "D"])
    assert by_sense(arc) == [arc]


def test_by_sense_splits_a_combinational_non_unate_arc():
    select = by_pin(arcs("X", "(A0&!S) | (A1&S)", ["A0", "A1", "S"]))["S"]
    positive, negative = by_sense(select)
    assert (positive.sense, positive.states) == ("positive_unate", ((("A0", 0), ("A1", 1)),))
    assert (negative.sense, negative.states) == ("negative_unate", ((("A0", 1), ("A1", 0)),))
