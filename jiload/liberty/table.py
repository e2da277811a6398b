# ---------------------------------------------------------------------------
# table.py  Liberty lookup tables and their interpolation
# ---------------------------------------------------------------------------

import math
from bisect import bisect_right

import numpy as np


class TableError(ValueError):
    pass


class Table:
    """A Liberty table of order 0, 1 or 2.

    Lookup is bilinear inside the grid. Outside it the nearest edge interval
    is extended linearly, as OpenSTA's table model does, and a one-point axis
    is constant along that axis.
    """

    def __init__(self, values, index_1=None, index_2=None, variables=(), name="table"):
        self.name = name
        self.variables = tuple(variables)

        if index_1 is None and index_2 is not None:
            raise TableError(f"{name}: index_2 is given without index_1")
        axes = [axis for axis in (index_1, index_2) if axis is not None]
        self.axes = tuple(_axis(axis, number, name) for number, axis in enumerate(axes, 1))
        self.order = len(self.axes)

        if self.variables and len(self.variables) != self.order:
            raise TableError(f"{name}: {len(self.variables)} variables for {self.order} index axes")

        if isinstance(values, (list, tuple)) and all(isinstance(row, (list, tuple)) for row in values):
            lengths = [len(row) for row in values]
            if len(set(lengths)) > 1:
                raise TableError(f"{name}: values have rows of unequal length "
                                 f"({', '.join(str(length) for length in lengths)})")
        try:
            array = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise TableError(f"{name}: values are not a rectangular array of numbers") from None
        shape = tuple(len(axis) for axis in self.axes)
        if array.shape != shape:
            raise TableError(f"{name}: values have shape {array.shape}, the index needs {shape}")
        if not np.all(np.isfinite(array)):
            raise TableError(f"{name}: values hold a NaN or an infinity")
        self._rows = array.tolist()

    @property
    def values(self):
        return np.array(self._rows, dtype=float)

    def __getstate__(self):
        # plain lists pickle and load far faster than an array per table
        return {"name": self.name, "variables": self.variables, "axes": self.axes,
                "order": self.order, "_rows": self._rows}

    @property
    def index_1(self):
        return np.array(self.axes[0]) if self.order >= 1 else None

    @property
    def index_2(self):
        return np.array(self.axes[1]) if self.order >= 2 else None

    def lookup(self, x1=None, x2=None):
        given = (x1 is not None) + (x2 is not None)
        if given != self.order or (x1 is None and x2 is not None):
            raise TableError(f"{self.name}: a table of order {self.order} was given {given} coordinates")

        # scalar
        if self.order == 0:
            return float(self._rows)

        # one axis
        if self.order == 1:
            i, f = _interval(self.axes[0], x1, self.name)
            if f is None:
                return self._rows[0]
            return (1 - f) * self._rows[i] + f * self._rows[i + 1]

        # two axes
        i, f1 = _interval(self.axes[0], x1, self.name)
        j, f2 = _interval(self.axes[1], x2, self.name)
        rows = self._rows
        if f1 is None and f2 is None:
            return rows[0][0]
        if f1 is None:
            return (1 - f2) * rows[0][j] + f2 * rows[0][j + 1]
        if f2 is None:
            return (1 - f1) * rows[i][0] + f1 * rows[i + 1][0]
        return ((1 - f1) * (1 - f2) * rows[i][j]
                + f1 * (1 - f2) * rows[i + 1][j]
                + f1 * f2 * rows[i + 1][j + 1]
                + (1 - f1) * f2 * rows[i][j + 1])

    def __repr__(self):
        sizes = "x".join(str(len(axis)) for axis in self.axes) or "scalar"
        return f"Table({self.name!r}, {sizes})"


# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------

def _axis(values, number, name):
    try:
        axis = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise TableError(f"{name}: index_{number} is not a list of numbers ({error})") from None
    if not axis:
        raise TableError(f"{name}: index_{number} is empty")
    if not all(np.isfinite(axis)):
        raise TableError(f"{name}: index_{number} holds a NaN or an infinity")
    for low, high in zip(axis, axis[1:]):
        if not high > low:
            raise TableError(f"{name}: index_{number} is not strictly increasing ({low:g} then {high:g})")
    return tuple(axis)


def _interval(axis, x, name):
    """Lower index of the interval used for x, and the fraction along it.

    Points past either end use the end interval, so the fraction falls
    outside 0..1 and the value is extrapolated. The fraction is None on a
    one-point axis.
    """
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise TableError(f"{name}: lookup coordinate {x!r} is not a number") from None
    if not math.isfinite(x):
        raise TableError(f"{name}: lookup coordinate {x} is not finite")
    last = len(axis) - 2
    if last < 0:
        return 0, None
    i = bisect_right(axis, x) - 1
    if i < 0:
        i = 0
    elif i > last:
        i = last
    low = axis[i]
    return i, (x - low) / (axis[i + 1] - low)
