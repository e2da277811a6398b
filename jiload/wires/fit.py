# ---------------------------------------------------------------------------
# fit.py  Least-squares line fits of wire R and C over length
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np


class FitError(RuntimeError):
    pass


@dataclass
class Line:
    intercept: float
    slope: float
    lengths: list
    values: list

    def __call__(self, length):
        return self.intercept + self.slope * length

    @property
    def residuals(self):
        # Residuals below a millionth of a millionth of the largest value are
        # round-off of the solver, and are set to zero so that the report does
        # not change with the numerical library.
        floor = 1e-12 * max(abs(value) for value in self.values)
        found = [value - self(length) for length, value in zip(self.lengths, self.values)]
        return [residual if abs(residual) > floor else 0.0 for residual in found]

    def largest_residual(self):
        """Length, residual and relative residual of the point furthest from the line."""
        worst = max(range(len(self.lengths)), key=lambda position: abs(self.residuals[position]))
        residual = self.residuals[worst]
        return self.lengths[worst], residual, residual / self.values[worst]


def fit_line(lengths, values):
    lengths = [float(length) for length in lengths]
    values = [float(value) for value in values]
    if len(lengths) != len(values):
        raise FitError(f"{len(lengths)} lengths and {len(values)} values")
    if len(set(lengths)) < 2:
        raise FitError("a line fit needs at least two distinct lengths")
    for length, value in zip(lengths, values):
        if not (math.isfinite(length) and math.isfinite(value)) or length <= 0.0 or value <= 0.0:
            raise FitError(f"point ({length!r}, {value!r}) is not a positive length and value")

    matrix = np.column_stack([np.ones(len(lengths)), lengths])
    (intercept, slope), *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    if not slope > 0.0:
        raise FitError(f"fitted slope {slope:g} is not positive")
    return Line(float(intercept), float(slope), lengths, values)


def unseen_error(line, length, value):
    """Share by which the line misses an extracted value it was not fitted on."""
    if not value > 0.0:
        raise FitError(f"extracted value {value!r} at {length:g} um is not positive")
    return (line(length) - value) / value
