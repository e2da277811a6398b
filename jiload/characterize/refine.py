# ---------------------------------------------------------------------------
# refine.py  Grid refinement at grid-cell centres
# ---------------------------------------------------------------------------

import bisect

# half of the arc bound: 5% or 2 ps, whichever is larger
HALF_PERCENT = 2.5
HALF_FLOOR = 1e-12
PASSES = 4


def half_bound(value):
    return max(HALF_PERCENT / 100.0 * abs(value), HALF_FLOOR)


def bilinear(x, y, x0, x1, y0, y1, q00, q01, q10, q11):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return (q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v)


def centre(values):
    return 0.5 * (values[0] + values[1])


def cells(index_slew, index_load):
    for i in range(len(index_slew) - 1):
        for j in range(len(index_load) - 1):
            yield i, j


def centre_error(index_slew, index_load, i, j, table, simulated):
    """Error of the bilinear value at the centre of grid cell (i, j), over half the bound.

    table(slew, load) gives the tabulated value at a grid point, simulated the value
    simulated at the centre; a result above 1 means the centre misses half the bound.
    """
    s0, s1 = index_slew[i], index_slew[i + 1]
    l0, l1 = index_load[j], index_load[j + 1]
    estimate = bilinear(centre((s0, s1)), centre((l0, l1)), s0, s1, l0, l1,
                        table(s0, l0), table(s0, l1), table(s1, l0), table(s1, l1))
    return abs(simulated - estimate) / half_bound(simulated)


def midpoints(index_slew, index_load, i, j):
    s0, s1 = index_slew[i], index_slew[i + 1]
    l0, l1 = index_load[j], index_load[j + 1]
    slew_mid, load_mid = centre((s0, s1)), centre((l0, l1))
    return {"slew": [(slew_mid, l0), (slew_mid, l1)], "load": [(s0, load_mid), (s1, load_mid)]}


def axis_errors(index_slew, index_load, i, j, table, simulated):
    """Largest single-axis midpoint error on each axis, over half the bound.

    simulated(slew, load) gives the simulated value at a midpoint.
    """
    s0, s1 = index_slew[i], index_slew[i + 1]
    l0, l1 = index_load[j], index_load[j + 1]
    errors = {}
    for axis, points in midpoints(index_slew, index_load, i, j).items():
        worst = 0.0
        for slew, load in points:
            if axis == "slew":
                estimate = 0.5 * (table(s0, load) + table(s1, load))
            else:
                estimate = 0.5 * (table(slew, l0) + table(slew, l1))
            value = simulated(slew, load)
            worst = max(worst, abs(value - estimate) / half_bound(value))
        errors[axis] = worst
    return errors


def choose_axis(errors):
    return "slew" if errors["slew"] >= errors["load"] else "load"


def insert(index, value):
    position = bisect.bisect_left(index, value)
    if position < len(index) and index[position] == value:
        return False
    index.insert(position, value)
    return True
