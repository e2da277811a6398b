# ---------------------------------------------------------------------------
# test_dcalc.py  Wire-load delay calculator
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import pytest

from jiload.dcalc import ceff, network, pi_model, solve, stage
from jiload.dcalc.gate_model import LOAD, SLEW, GateModel, GateModelError
from jiload.dcalc.network import NetworkError
from jiload.dcalc.solve import SolveError
from jiload.dcalc.wireload import Wire, wire
from jiload.liberty import reader
from jiload.liberty.reader import LibertyError
from jiload.liberty.table import Table

CASES = Path(__file__).parent / "cases" / "dcalc"
PS_FF = CASES / "ps_ff.lib"
DERATE_HALF = CASES / "derate_half.lib"

FF = 1e-15
PF = 1e-12
PS = 1e-12
NS = 1e-9

# slew 0.1 and 0.5 ns by load 0.001, 0.01 and 0.05 pF, every value different
SLEWS_NS       = [0.1, 0.5]
LOADS_PF       = [0.001, 0.01, 0.05]
DELAYS_NS      = [[0.020, 0.050, 0.170],
                  [0.060, 0.095, 0.230]]
TRANSITIONS_NS = [[0.030, 0.080, 0.300],
                  [0.070, 0.110, 0.340]]

EDGE = ceff.Thresholds(vth=0.5, vl=0.2, vh=0.8, derate=1.0)


def table(values, name, slew_axis=SLEWS_NS, load_axis=LOADS_PF, scale=1.0, load_first=False):
    values = [[value * scale for value in row] for row in values]
    if load_first:
        values = [list(column) for column in zip(*values)]
        return Table(values, load_axis, slew_axis, variables=(LOAD, SLEW), name=name)
    return Table(values, slew_axis, load_axis, variables=(SLEW, LOAD), name=name)


@pytest.fixture
def model():
    return GateModel(table(DELAYS_NS, "cell_rise"), table(TRANSITIONS_NS, "rise_transition"), NS, PF)


# ---------------------------------------------------------------------------
# Wire length
# ---------------------------------------------------------------------------

# fanout 1, 2 and 4 at 10, 18 and 30 um, 7 um a fanout beyond either end
GROUP = {"fanout_length": [(1.0, 10.0), (2.0, 18.0), (4.0, 30.0)], "slope": 7.0,
         "resistance": 0.05, "capacitance": 0.0001}
NS_PF = {"resistance_unit": 1e3, "capacitance_unit": 1e-12}


@pytest.mark.parametrize("fanout, length", [
    (1.5, 14.0),
    (3, 24.0),
    (1, 10.0),
    (2, 18.0),
    (0.5, 6.5),
    (0, 3.0),
    (4, 30.0),
    (4.5, 33.5),
    (6, 44.0),
])
def test_wire_length(fanout, length):
    assert wire(GROUP, fanout, NS_PF).length == pytest.approx(length, rel=1e-12)


def test_wire_length_below_the_table_stops_at_zero():
    steep = dict(GROUP, slope=12.0)
    assert wire(steep, 0, NS_PF).length == 0.0
    assert wire(steep, 0.25, NS_PF).length == pytest.approx(1.0, rel=1e-12)
    assert wire(steep, 6, NS_PF).length == pytest.approx(54.0, rel=1e-12)


def test_wire_units():
    # 24 um at 0.05 kohm/um and 0.0001 pF/um
    net = wire(GROUP, 3, NS_PF)
    assert net.resistance == pytest.approx(1200.0, rel=1e-12)
    assert net.capacitance == pytest.approx(2.4 * FF, rel=1e-12)

    # the same wire in ohm and fF
    same = dict(GROUP, resistance=50.0, capacitance=0.1)
    other = wire(same, 3, {"resistance_unit": 1.0, "capacitance_unit": FF})
    assert other.resistance == pytest.approx(1200.0, rel=1e-12)
    assert other.capacitance == pytest.approx(2.4 * FF, rel=1e-12)


@pytest.mark.parametrize("fanout", [-1, float("nan")])
def test_bad_fanout_fails(fanout):
    with pytest.raises(ValueError, match="fanout"):
        wire(GROUP, fanout, NS_PF)


# ---------------------------------------------------------------------------
# Network and pi model
# ---------------------------------------------------------------------------

def test_single_branch():
    # 1500 ohm into 6 fF of wire and a 4 fF pin
    net = network.build("balanced_tree", 1500.0, 6 * FF, 0.0, [4 * FF])
    y1, y2, y3 = pi_model.moments(net)
    assert y1 == pytest.approx(1e-14, rel=1e-12)
    assert y2 == pytest.approx(-1.5e-25, rel=1e-12)
    assert y3 == pytest.approx(2.25e-36, rel=1e-12)

    pi = pi_model.pi_model(net)
    assert pi.c1 == pytest.approx(10 * FF, rel=1e-12)
    assert pi.rpi == pytest.approx(1500.0, rel=1e-12)
    assert abs(pi.c2) <= 1e-12 * (pi.c1 + pi.c2)

    [sink] = pi_model.elmore(net)
    assert sink.resistance == pytest.approx(1500.0, rel=1e-12)
    assert sink.capacitance == pytest.approx(10 * FF, rel=1e-12)
    assert sink.delay == pytest.approx(15 * PS, rel=1e-12)


# 400 ohm and 8 fF over four sinks of 1, 2, 3 and 4 fF, 1 fF on the driver pin.
# Each branch is 100 ohm into 3, 4, 5 and 6 fF.
#   y1 = 1 + 3 + 4 + 5 + 6                 = 19 fF
#   y2 = -100 (9 + 16 + 25 + 36)           = -8600 ohm fF^2  = -8.6e-27
#   y3 = 100^2 (27 + 64 + 125 + 216)       = 4.32e6 ohm^2 fF^3 = 4.32e-39
#   C1 = y2^2 / y3 = 1849 / 108 fF         = 17.1203704 fF
#   C2 = y1 - C1 = 203 / 108 fF            = 1.8796296 fF
#   Rpi = -y3^2 / y2^3                     = 29.3408128 ohm
FOUR_SINKS = [1 * FF, 2 * FF, 3 * FF, 4 * FF]


def test_balanced_tree_at_fanout_four():
    net = network.build("balanced_tree", 400.0, 8 * FF, 1 * FF, FOUR_SINKS)
    y1, y2, y3 = pi_model.moments(net)
    assert y1 == pytest.approx(19 * FF, rel=1e-12)
    assert y2 == pytest.approx(-8.6e-27, rel=1e-12)
    assert y3 == pytest.approx(4.32e-39, rel=1e-12)

    pi = pi_model.pi_model(net)
    assert pi.c1 == pytest.approx(1849 / 108 * FF, rel=1e-12)
    assert pi.c2 == pytest.approx(203 / 108 * FF, rel=1e-9)
    assert pi.rpi == pytest.approx(29.3408128, rel=1e-8)


def test_balanced_tree_elmore_by_sink():
    # 100 ohm times 3, 4, 5 and 6 fF
    net = network.build("balanced_tree", 400.0, 8 * FF, 1 * FF, FOUR_SINKS)
    sinks = pi_model.elmore(net)
    assert [sink.delay for sink in sinks] == pytest.approx([0.3 * PS, 0.4 * PS, 0.5 * PS, 0.6 * PS], rel=1e-12)
    assert [sink.resistance for sink in sinks] == pytest.approx([100.0] * 4, rel=1e-12)
    assert [sink.capacitance for sink in sinks] == pytest.approx([3 * FF, 4 * FF, 5 * FF, 6 * FF], rel=1e-12)


def test_worst_case_tree():
    # 400 ohm into 8 + 10 fF, the driver pin's 1 fF in front of it
    net = network.build("worst_case_tree", 400.0, 8 * FF, 1 * FF, FOUR_SINKS)
    y1, y2, y3 = pi_model.moments(net)
    assert (y1, y2, y3) == pytest.approx((19 * FF, -1.296e-25, 9.3312e-37), rel=1e-12)

    pi = pi_model.pi_model(net)
    assert pi.c2 == pytest.approx(1 * FF, rel=1e-9)
    assert pi.rpi == pytest.approx(400.0, rel=1e-12)
    assert pi.c1 == pytest.approx(18 * FF, rel=1e-12)

    sinks = pi_model.elmore(net)
    assert [sink.delay for sink in sinks] == pytest.approx([7.2 * PS] * 4, rel=1e-12)
    assert [sink.resistance for sink in sinks] == pytest.approx([400.0] * 4, rel=1e-12)


def test_best_case_tree():
    net = network.build("best_case_tree", 400.0, 8 * FF, 1 * FF, FOUR_SINKS)
    pi = pi_model.pi_model(net)
    assert pi.c2 == pytest.approx(19 * FF, rel=1e-12)
    assert (pi.rpi, pi.c1) == (0.0, 0.0)
    assert [(sink.resistance, sink.delay) for sink in pi_model.elmore(net)] == [(0.0, 0.0)] * 4


def test_unknown_tree_type_fails():
    with pytest.raises(NetworkError, match="tree_type 'nokit_tree' is not one of"):
        network.build("nokit_tree", 400.0, 8 * FF, 0.0, FOUR_SINKS)


@pytest.mark.parametrize("resistance, capacitance, driver, sinks, message", [
    (-1.0, 8 * FF, 0.0, FOUR_SINKS, "wire resistance -1.0 is negative"),
    (400.0, float("nan"), 0.0, FOUR_SINKS, "wire capacitance nan"),
    (400.0, 8 * FF, -1 * FF, FOUR_SINKS, "driver pin capacitance"),
    (400.0, 8 * FF, 0.0, [1 * FF, -1 * FF], "a sink pin capacitance is negative"),
    (400.0, 8 * FF, 0.0, [], "at least one sink"),
])
def test_bad_network_fails(resistance, capacitance, driver, sinks, message):
    with pytest.raises(NetworkError, match=message):
        network.build("balanced_tree", resistance, capacitance, driver, sinks)


@pytest.mark.parametrize("fanout", [1, 2, 3, 4, 6])
def test_identical_sinks_without_driver_capacitance_give_no_c2(fanout):
    # C1 = 12 fF + 2.5 fF a sink, Rpi = 600 ohm / fanout^2
    net = network.build("balanced_tree", 600.0, 12 * FF, 0.0, [2.5 * FF] * fanout)
    pi = pi_model.pi_model(net)
    assert abs(pi.c2) <= 1e-12 * (pi.c1 + pi.c2)
    assert pi.c1 == pytest.approx((12 + 2.5 * fanout) * FF, rel=1e-12)
    assert pi.rpi == pytest.approx(600.0 / fanout ** 2, rel=1e-12)


@pytest.mark.parametrize("fanout", [1, 3])
def test_driver_capacitance_is_c2(fanout):
    # ebufn_2's 2.754 fF on Z
    net = network.build("balanced_tree", 600.0, 12 * FF, 2.754 * FF, [2.5 * FF] * fanout)
    pi = pi_model.pi_model(net)
    assert pi.c2 == pytest.approx(2.754 * FF, rel=1e-9)
    assert pi.c1 == pytest.approx((12 + 2.5 * fanout) * FF, rel=1e-12)


# ---------------------------------------------------------------------------
# Method choice
# ---------------------------------------------------------------------------

# rd, c2, rpi, c1 one step either side of each limit
@pytest.mark.parametrize("rd, c2, rpi, c1, method", [
    (0.00999, 1 * FF, 100.0, 10 * FF, "lumped"),
    (0.01001, 1 * FF, 100.0, 10 * FF, "pi"),
    (1000.0, 1 * FF, 0.999, 10 * FF, "lumped"),
    (1000.0, 1 * FF, 1.0, 10 * FF, "pi"),
    (1000.0, 1 * FF, 1.001, 10 * FF, "pi"),
    (1000.0, 10 * FF, 100.0, 0.999e-17, "lumped"),
    (1000.0, 10 * FF, 100.0, 1.001e-17, "pi"),
    (1000.0, 0.999e-17, 100.0, 10 * FF, "zero_c2"),
    (1000.0, 1.001e-17, 100.0, 10 * FF, "pi"),
    (1000.0, 0.0, 100.0, 10 * FF, "zero_c2"),
    (1000.0, 1 * FF, 100.0, 0.0, "lumped"),
    (1000.0, 1 * FF, 0.0, 10 * FF, "lumped"),
])
def test_choose_method(rd, c2, rpi, c1, method):
    assert ceff.choose_method(rd, c2, rpi, c1) == method


# At 0.2 ns the load slope between 0.01 and 0.05 pF is 0.75 x 3 + 0.25 x 3.375 ns/pF,
# so Rd = ln 2 x 3093.75 ohm for every total load in that interval.
RD = math.log(2) * 3093.75
IN_SLEW = 0.2 * NS


def test_drive_resistance(model):
    assert ceff.drive_resistance(model, IN_SLEW, 5 * FF, 15 * FF, 0.5) == pytest.approx(RD, rel=1e-9)
    assert ceff.drive_resistance(model, IN_SLEW, 5 * FF, 15 * FF, 0.25) == pytest.approx(2 * RD, rel=1e-9)


@pytest.mark.parametrize("c2, rpi, c1, method", [
    (5 * FF, 0.999e-3 * RD, 15 * FF, "lumped"),
    (5 * FF, 1.001e-3 * RD, 15 * FF, "pi"),
    (20 * FF, 1000.0, 0.999 * 20e-18, "lumped"),
    (20 * FF, 1000.0, 1.001 * 20e-18, "pi"),
    (0.999 * 20e-18, 1000.0, 20 * FF, "zero_c2"),
    (1.001 * 20e-18, 1000.0, 20 * FF, "pi"),
])
def test_solve_driver_method(model, c2, rpi, c1, method):
    result = ceff.solve_driver(model, EDGE, IN_SLEW, c2, rpi, c1).result
    assert result.method == method
    assert result.rd == pytest.approx(RD, rel=1e-9)
    if method == "lumped":
        assert result.ceff == c1 + c2
    elif method == "zero_c2":
        assert result.ceff == c1
    else:
        assert c2 < result.ceff < c1 + c2


@pytest.mark.parametrize("share, method", [(0.999, "lumped"), (1.001, "pi")])
def test_solve_driver_flat_table(share, method):
    # The last load interval rises by Rd / ln 2 times 0.04 pF, with Rd a share of 0.01 ohm.
    rise = share * 0.01 / math.log(2) * 4e-5
    flat = [[0.020, 0.030, 0.030 + rise],
            [0.060, 0.070, 0.070 + rise]]
    model = GateModel(table(flat, "cell_rise"), table(TRANSITIONS_NS, "rise_transition"), NS, PF)
    result = ceff.solve_driver(model, EDGE, IN_SLEW, 5 * FF, 1000.0, 15 * FF).result
    assert result.rd == pytest.approx(share * 0.01, rel=1e-6)
    assert result.method == method


# ---------------------------------------------------------------------------
# Root finding
# ---------------------------------------------------------------------------

def square_less_two(x):
    return x * x - 2.0, 2.0 * x


def test_find_root():
    assert solve.find_root(square_less_two, 0.0, 2.0, 1e-12, 50) == pytest.approx(math.sqrt(2), rel=1e-10)


def test_find_root_falling_function():
    def falling(x):
        return 2.0 - x * x, -2.0 * x
    assert solve.find_root(falling, 0.0, 2.0, 1e-12, 50) == pytest.approx(math.sqrt(2), rel=1e-10)


def steep_step(x):
    value = math.tanh(40.0 * (x - 0.37))
    return value, 40.0 * (1.0 - value * value)


def test_find_root_steep_step():
    # Newton steps leave the bracket here, so halving must take over
    assert solve.find_root(steep_step, -10.0, 10.0, 1e-10, 100) == pytest.approx(0.37, rel=1e-8)


def test_find_root_without_sign_change_fails():
    with pytest.raises(SolveError, match="holds no root"):
        solve.find_root(square_less_two, 2.0, 3.0, 1e-12, 50)
    with pytest.raises(SolveError, match="holds no root"):
        solve.find_root(square_less_two, -1.0, 1.0, 1e-12, 50)


@pytest.mark.parametrize("low, high", [(1.0, 3.0), (-1.0, 1.0), (3.0, 1.0)])
def test_find_root_at_an_end(low, high):
    def line(x):
        return x - 1.0, 1.0
    assert solve.find_root(line, low, high, 1e-12, 50) == 1.0


@pytest.mark.parametrize("function, low, high", [(square_less_two, 0.0, 2.0), (steep_step, -10.0, 10.0)])
def test_find_root_iteration_limit(function, low, high):
    with pytest.raises(SolveError, match="no root found in 1 steps"):
        solve.find_root(function, low, high, 1e-12, 1)


# x^2 + y^2 = 25 and x - y = 1, root at (4, 3) from (5, 1)
def circle_and_line(x):
    values = [x[0] ** 2 + x[1] ** 2 - 25.0, x[0] - x[1] - 1.0]
    jacobian = [[2.0 * x[0], 2.0 * x[1]], [1.0, -1.0]]
    return values, jacobian


def test_newton_raphson():
    x = solve.newton_raphson([5.0, 1.0], circle_and_line, 1e-10, 50)
    assert x == pytest.approx([4.0, 3.0], rel=1e-9)


def test_newton_raphson_singular_jacobian_fails():
    def singular(x):
        return [x[0] + 2.0 * x[1] - 1.0, 2.0 * x[0] + 4.0 * x[1] - 3.0], [[1.0, 2.0], [2.0, 4.0]]
    with pytest.raises(SolveError, match="singular Jacobian"):
        solve.newton_raphson([1.0, 1.0], singular, 1e-10, 50)


def test_newton_raphson_iteration_limit():
    with pytest.raises(SolveError, match="did not converge in 2 steps"):
        solve.newton_raphson([5.0, 1.0], circle_and_line, 1e-10, 2)


# ---------------------------------------------------------------------------
# Gate model
# ---------------------------------------------------------------------------

# slew 0.2 ns is 1/4 of the slew interval, 0.00325 pF is 1/4 of the first load interval
#   delay = 0.75 0.75 0.020 + 0.25 0.75 0.060 + 0.25 0.25 0.095 + 0.75 0.25 0.050 = 0.0378125 ns
# slew 0.4 ns and 0.04 pF are 3/4 of the way, the load in the last interval
#   delay = 0.25 0.25 0.050 + 0.75 0.25 0.095 + 0.75 0.75 0.230 + 0.25 0.75 0.170 = 0.1821875 ns
#   slew  = 0.25 0.25 0.080 + 0.75 0.25 0.110 + 0.75 0.75 0.340 + 0.25 0.75 0.300 = 0.273125 ns
# slew 0.7 ns and 0.07 pF are 1.5 of the last intervals
#   delay = 0.25 0.050 - 0.75 0.095 + 2.25 0.230 - 0.75 0.170 = 0.33125 ns
LOOKUPS = [
    (0.2 * NS, 3.25 * FF, 0.0378125 * NS, None),
    (0.4 * NS, 40 * FF, 0.1821875 * NS, 0.273125 * NS),
    (0.7 * NS, 70 * FF, 0.33125 * NS, None),
]


@pytest.mark.parametrize("load_first", [False, True])
@pytest.mark.parametrize("in_slew, load, delay, slew", LOOKUPS)
def test_gate_model_lookup(load_first, in_slew, load, delay, slew):
    model = GateModel(table(DELAYS_NS, "cell_rise", load_first=load_first),
                      table(TRANSITIONS_NS, "rise_transition", load_first=not load_first), NS, PF)
    found_delay, found_slew = model(in_slew, load)
    assert found_delay == pytest.approx(delay, rel=1e-12)
    if slew is not None:
        assert found_slew == pytest.approx(slew, rel=1e-12)


@pytest.mark.parametrize("in_slew, load, delay, slew", LOOKUPS)
def test_gate_model_units(in_slew, load, delay, slew):
    picoseconds = [value * 1000 for value in SLEWS_NS]
    femtofarads = [value * 1000 for value in LOADS_PF]
    model = GateModel(table(DELAYS_NS, "cell_rise", picoseconds, femtofarads, scale=1000),
                      table(TRANSITIONS_NS, "rise_transition", picoseconds, femtofarads, scale=1000), PS, FF)
    found_delay, found_slew = model(in_slew, load)
    assert found_delay == pytest.approx(delay, rel=1e-12)
    if slew is not None:
        assert found_slew == pytest.approx(slew, rel=1e-12)


def test_gate_model_scalar_table():
    model = GateModel(Table(0.045, name="cell_rise"), Table(0.03, name="rise_transition"), NS, PF)
    assert model(0.3 * NS, 20 * FF) == pytest.approx((0.045 * NS, 0.03 * NS), rel=1e-12)


def test_gate_model_clips_negative_slew():
    # 0.002 - 0.001 / 0.009 x 0.078 ns at no load is below zero
    steep = [[0.002, 0.080, 0.300],
             [0.070, 0.110, 0.340]]
    model = GateModel(table(DELAYS_NS, "cell_rise"), table(steep, "rise_transition"), NS, PF)
    delay, slew = model(0.1 * NS, 0.0)
    assert delay == pytest.approx((0.020 - 0.030 / 9) * NS, rel=1e-12)
    assert slew == 0.0


def test_gate_model_other_variable_fails():
    other = Table([[0.1, 0.2], [0.3, 0.4]], [0.1, 0.5], [0.1, 0.5],
                  variables=(SLEW, "related_pin_transition"), name="cell_rise")
    with pytest.raises(GateModelError, match="indexed by related_pin_transition"):
        GateModel(other, table(TRANSITIONS_NS, "rise_transition"), NS, PF)


def test_gate_model_variable_named_twice_fails():
    twice = Table([[0.1, 0.2], [0.3, 0.4]], [0.1, 0.5], [0.1, 0.5], variables=(SLEW, SLEW), name="cell_rise")
    with pytest.raises(GateModelError, match="names one variable twice"):
        GateModel(twice, table(TRANSITIONS_NS, "rise_transition"), NS, PF)


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

def ramp_response(t, t0, dt, tau):
    """A 0 to 1 ramp of width dt from t0 behind a resistor into a capacitor."""
    def rise(u):
        return u - tau * (1.0 - math.exp(-u / tau)) if u > 0.0 else 0.0
    return (rise(t - t0) - rise(t - t0 - dt)) / dt


def test_lumped_stage(model):
    # 2 ohm over two 5 fF sinks, so Rpi = 0.5 ohm against Rd = ln 2 x 3000 ohm.
    # The table at 0.1 ns and 0.02 pF gives 0.050 + 0.25 x 0.120 ns and 0.080 + 0.25 x 0.220 ns.
    result = stage.stage(model, EDGE, "balanced_tree", Wire(10.0, 2.0, 10 * FF), 0.0,
                         [5 * FF, 5 * FF], 0.1 * NS, "rise")
    assert result.method == "lumped"
    assert result.rpi == pytest.approx(0.5, rel=1e-12)
    assert result.rd == pytest.approx(math.log(2) * 3000.0, rel=1e-9)
    assert result.c1 + result.c2 == pytest.approx(20 * FF, rel=1e-12)
    assert result.ceff == pytest.approx(20 * FF, rel=1e-12)
    assert result.gate_delay == pytest.approx(0.080 * NS, rel=1e-12)
    assert result.driver_slew == pytest.approx(0.135 * NS, rel=1e-12)
    for sink in result.sinks:
        assert sink.elmore == pytest.approx(0.01 * PS, rel=1e-12)
        assert sink.wire_delay == sink.elmore
        assert sink.slew == result.driver_slew


# thresholds, and the share of the table slew from the low threshold to the delay
@pytest.mark.parametrize("edge, early_share", [
    (EDGE, 0.5),
    (ceff.Thresholds(vth=0.5, vl=0.1, vh=0.9, derate=0.5), 0.25),
])
def test_pi_stage(model, edge, early_share):
    # 1000 ohm into 10 fF of wire and a 10 fF pin, 10 fF on the driver pin
    result = stage.stage(model, edge, "balanced_tree", Wire(10.0, 1000.0, 10 * FF), 10 * FF,
                         [10 * FF], 0.1 * NS, "rise")
    assert (result.c2, result.rpi, result.c1) == pytest.approx((10 * FF, 1000.0, 20 * FF), rel=1e-9)
    assert result.method == "pi"
    assert result.fallbacks == ()
    assert 10 * FF < result.ceff < 30 * FF

    # row 0.1 ns of the table, load between 0.01 and 0.05 pF
    share = (result.ceff / PF - 0.01) / 0.04
    assert result.gate_delay == pytest.approx((0.050 + share * 0.120) * NS, rel=1e-12)
    assert result.table_slew == pytest.approx((0.080 + share * 0.220) * NS, rel=1e-12)

    # the ramp behind Rd into Ceff crosses vth at the delay and vl a share of the slew earlier
    tau = result.rd * result.ceff
    assert ramp_response(result.gate_delay, result.t0, result.dt, tau) == pytest.approx(edge.vth, abs=0.01)
    early = result.gate_delay - early_share * result.table_slew
    assert ramp_response(early, result.t0, result.dt, tau) == pytest.approx(edge.vl, abs=0.01)

    [sink] = result.sinks
    assert sink.elmore == pytest.approx(20 * PS, rel=1e-12)
    assert sink.slew >= result.driver_slew


def test_zero_c2_stage(model):
    # identical sinks and no driver pin capacitance
    result = stage.stage(model, EDGE, "balanced_tree", Wire(10.0, 1000.0, 12 * FF), 0.0,
                         [4 * FF] * 3, 0.1 * NS, "fall")
    assert result.method == "zero_c2"
    assert result.ceff == result.c1
    assert result.c1 == pytest.approx(24 * FF, rel=1e-12)
    assert result.fallbacks == ()
    for sink in result.sinks:
        assert sink.slew >= result.driver_slew


def test_short_sink_wire_takes_the_elmore_delay(model):
    # 2000 ohm and 0.1 aF over a bare sink and a 20 fF sink, so the bare sink's Elmore
    # delay is 1000 ohm x 0.05 aF = 5e-17 s, far below 1e-3 of the driver slew.
    result = stage.stage(model, EDGE, "balanced_tree", Wire(10.0, 2000.0, 1e-19), 10 * FF,
                         [0.0, 20 * FF], 0.1 * NS, "rise")
    assert result.method == "pi"
    assert result.fallbacks == ()
    bare, loaded = result.sinks
    assert bare.elmore == pytest.approx(5e-17, rel=1e-9)
    assert bare.wire_delay == bare.elmore
    assert bare.slew == result.driver_slew
    assert loaded.elmore == pytest.approx(1000.0 * (20 * FF + 5e-20), rel=1e-9)
    assert loaded.slew >= result.driver_slew


@pytest.fixture
def pi_driver(model):
    driver = ceff.solve_driver(model, EDGE, 0.1 * NS, 10 * FF, 1000.0, 20 * FF)
    assert driver.result.method == "pi" and driver.result.valid
    return driver


@pytest.mark.parametrize("share, crossings", [(0.999, 0), (1.001, 3)])
def test_elmore_limit_against_driver_slew(pi_driver, monkeypatch, share, crossings):
    calls = []
    crossing = pi_driver.crossing

    def counted(*args):
        calls.append(args)
        return crossing(*args)

    monkeypatch.setattr(pi_driver, "crossing", counted)
    elmore = share * 1e-3 * pi_driver.result.driver_slew
    delay, slew = pi_driver.load_delay_slew(elmore)
    assert len(calls) == crossings
    if not crossings:
        assert (delay, slew) == (elmore, pi_driver.result.driver_slew)


def ramp_at_sink(middle, width):
    """A 0 to 1 ramp of the given width centred on middle, in place of the sink waveform."""
    def waveform(t, p3):
        v = 0.5 + (t - middle) / width
        if v <= 0.0:
            return 0.0, 0.0
        if v >= 1.0:
            return 1.0, 0.0
        return v, 1.0 / width
    return waveform


@pytest.mark.parametrize("width_share, slew_share", [(0.25, None), (2.0, 1.2)])
def test_sink_slew_never_below_driver_slew(pi_driver, monkeypatch, width_share, slew_share):
    # 20% to 80% of a ramp is 0.6 of its width
    result = pi_driver.result
    elmore = 20 * PS
    width = width_share * result.driver_slew
    monkeypatch.setattr(pi_driver, "vl", ramp_at_sink(result.vo_delay + elmore, width))
    delay, slew = pi_driver.load_delay_slew(elmore)
    assert result.fallbacks == []
    assert delay == pytest.approx(elmore, abs=0.02 * result.vo_delay)
    if slew_share is None:
        assert slew == result.driver_slew
    else:
        assert slew == pytest.approx(slew_share * result.driver_slew, rel=0.02)


def test_negative_wire_delay_takes_the_elmore_delay(pi_driver, monkeypatch):
    result = pi_driver.result
    width = result.driver_slew
    monkeypatch.setattr(pi_driver, "vl", ramp_at_sink(result.vo_delay - 10 * PS, width))
    delay, _ = pi_driver.load_delay_slew(20 * PS)
    assert result.fallbacks == []
    assert delay == 20 * PS


def test_zero_elmore(pi_driver):
    assert pi_driver.load_delay_slew(0.0) == (0.0, pi_driver.result.driver_slew)


# ---------------------------------------------------------------------------
# Calculator on the Liberty cases
# ---------------------------------------------------------------------------

def calculator(path, tmp_path):
    library = reader.read_liberty(path, cache_dir=tmp_path / "cache")
    return stage.Calculator(library, reader.wire_load_group(library))


def restated(tmp_path, path, changes, name="variant.lib"):
    text = path.read_text()
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text)
        assert count >= 1, pattern
    variant = tmp_path / name
    variant.write_text(text)
    return variant


# derate_half.lib with the source library's thresholds and derate again
NS_PF_THRESHOLDS = [
    (r"(slew_lower_threshold_pct_\w+\s*:) 10;", r"\1 20;"),
    (r"(slew_upper_threshold_pct_\w+\s*:) 90;", r"\1 80;"),
    (r"(slew_derate_from_library\s*:) 0.5;", r"\1 1;"),
]


def assert_same_stage(first, second):
    total = first.c1 + first.c2
    for field in dataclasses.fields(first):
        a, b = getattr(first, field.name), getattr(second, field.name)
        if field.name in ("c1", "c2"):
            # C2 is rounding noise of order 1e-30 F in both
            assert abs(a - b) <= 1e-9 * total, field.name
        elif field.name == "sinks":
            for sink_a, sink_b in zip(a, b, strict=True):
                assert dataclasses.astuple(sink_a) == pytest.approx(dataclasses.astuple(sink_b), rel=1e-9)
        elif isinstance(a, float):
            assert a == pytest.approx(b, rel=1e-9, abs=1e-40), field.name
        else:
            assert a == b, field.name


@pytest.mark.parametrize("cell, pin, related, fanout", [
    ("sky130_fd_sc_hd__inv_1", "Y", "A", 3),
    ("sky130_fd_sc_hd__a21oi_1", "Y", "B1", 5),
])
def test_picoseconds_and_femtofarads_give_the_same_stage(tmp_path, cell, pin, related, fanout):
    nanoseconds = restated(tmp_path, DERATE_HALF, NS_PF_THRESHOLDS)
    first = calculator(PS_FF, tmp_path).arc(cell, pin, related, 80 * PS, fanout)
    second = calculator(nanoseconds, tmp_path).arc(cell, pin, related, 80 * PS, fanout)
    assert sorted(first) == sorted(second) == ["fall", "rise"]
    for edge in first:
        assert_same_stage(first[edge], second[edge])


def case_stages(path, tmp_path):
    calc = calculator(path, tmp_path)
    for fanout in (1, 4, 7, 12):
        for cell, related in (("sky130_fd_sc_hd__inv_1", "A"), ("sky130_fd_sc_hd__a21oi_1", "A2")):
            yield from calc.arc(cell, "Y", related, 80 * PS, fanout).values()


def test_ps_ff_stages_solve_without_fallback(tmp_path):
    for result in case_stages(PS_FF, tmp_path):
        assert result.fallbacks == ()
        assert min(sink.slew for sink in result.sinks) >= result.driver_slew


def test_derate_half_stages_fall_back_to_the_table_at_c1(tmp_path):
    # A 10% to 90% slew of half the table's leaves the driver ramp so short that its
    # response often misses 90% by the upper bound of the search, so the table at C1 is used.
    fallbacks = 0
    for result in case_stages(DERATE_HALF, tmp_path):
        assert result.method == "zero_c2"
        if result.fallbacks:
            fallbacks += 1
            [reason] = result.fallbacks
            assert reason.startswith("driver waveform failed (crossing of 0.9")
            assert (result.gate_delay, result.driver_slew) == (result.table_delay, result.table_slew)
        assert min(sink.slew for sink in result.sinks) >= result.driver_slew
    assert fallbacks > 0


def test_cell_without_driver_pin_capacitance_gives_no_c2(tmp_path):
    stages = calculator(PS_FF, tmp_path).arc("sky130_fd_sc_hd__inv_1", "Y", "A", 80 * PS, 3)
    for result in stages.values():
        assert result.driver_capacitance == 0.0
        assert abs(result.c2) <= 1e-12 * (result.c1 + result.c2)


def test_sink_pin_capacitance_follows_the_edge(tmp_path):
    # inv_1 A is 2.423048 fF rising and 2.423018 fF falling
    stages = calculator(PS_FF, tmp_path).arc("sky130_fd_sc_hd__inv_1", "Y", "A", 80 * PS, 2)
    assert stages["rise"].sinks[0].pin_capacitance == pytest.approx(2.423048 * FF, rel=1e-12)
    assert stages["fall"].sinks[0].pin_capacitance == pytest.approx(2.423018 * FF, rel=1e-12)


def test_scale_factors_are_refused(tmp_path):
    path = restated(tmp_path, DERATE_HALF, [(r"(\n    nom_process)", r"\n    k_volt_cell_rise : 0.5;\1")])
    library = reader.read_liberty(path, cache_dir=tmp_path / "cache")
    with pytest.raises(stage.StageError, match=r"operating conditions \(k_volt_cell_rise\)"):
        stage.Calculator(library, reader.wire_load_group(library))


def test_missing_slew_threshold_fails(tmp_path):
    path = restated(tmp_path, DERATE_HALF, [(r"\n    slew_lower_threshold_pct_rise\s*: 10;", "")])
    library = reader.read_liberty(path, cache_dir=tmp_path / "cache")
    with pytest.raises(LibertyError, match="missing attribute slew_lower_threshold_pct_rise$"):
        stage.Calculator(library, reader.wire_load_group(library))


def test_unknown_arc_and_edge_fail(tmp_path):
    calc = calculator(PS_FF, tmp_path)
    with pytest.raises(stage.StageError, match="0 timing groups match"):
        calc.arc("sky130_fd_sc_hd__inv_1", "Y", "B", 80 * PS, 1)
    with pytest.raises(stage.StageError, match="edge 'up' is not rise or fall"):
        stage.thresholds(calc.settings, "up")


def test_linear_solve_three_by_three_with_a_pivot():
    # zero in the first pivot place forces a row swap; x = (1, -2, 3)
    matrix = [[0.0, 2.0, 1.0], [1.0, 1.0, 1.0], [2.0, -1.0, 3.0]]
    assert solve.linear_solve(matrix, [-1.0, 2.0, 13.0]) == pytest.approx([1.0, -2.0, 3.0], rel=1e-12)
