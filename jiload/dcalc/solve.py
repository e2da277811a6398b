# ---------------------------------------------------------------------------
# solve.py  Newton-Raphson and bracketed root finding
# ---------------------------------------------------------------------------

import numpy as np


class SolveError(ArithmeticError):
    pass


def newton_raphson(x, evaluate, tolerance, limit):
    """Root of a small system, started at x.

    evaluate(x) returns the function vector and its Jacobian. The iteration
    has converged when every step is within tolerance of its own variable.
    """
    x = np.array(x, dtype=float)
    for _ in range(limit):
        values, jacobian = evaluate(x)
        try:
            step = np.linalg.solve(np.asarray(jacobian, dtype=float), -np.asarray(values, dtype=float))
        except np.linalg.LinAlgError:
            raise SolveError("singular Jacobian") from None
        if not np.all(np.isfinite(step)):
            raise SolveError("Newton step is not finite")
        converged = bool(np.all(np.abs(step) <= np.abs(x) * tolerance))
        x = x + step
        if converged:
            return x
    raise SolveError(f"Newton-Raphson did not converge in {limit} steps")


def find_root(function, low, high, tolerance, limit):
    """Root of function(x) = (y, dy/dx) between low and high.

    Newton steps are taken while they stay inside the bracket and shrink it
    fast enough, and the bracket is halved otherwise. The bracket must hold
    a sign change.
    """
    y_low, _ = function(low)
    y_high, _ = function(high)
    if (y_low > 0.0 and y_high > 0.0) or (y_low < 0.0 and y_high < 0.0):
        raise SolveError(f"the bracket {low:g} to {high:g} holds no root")
    if y_low == 0.0:
        return low
    if y_high == 0.0:
        return high

    # keep the negative end in low
    if y_low > 0.0:
        low, high = high, low
    root = 0.5 * (low + high)
    step_before = abs(high - low)
    step = step_before
    y, slope = function(root)
    for _ in range(limit):
        outside = ((root - high) * slope - y) * ((root - low) * slope - y) > 0.0
        if outside or abs(2.0 * y) > abs(step_before * slope):
            step_before, step = step, 0.5 * (high - low)
            root = low + step
        else:
            step_before, step = step, y / slope
            root -= step
        if abs(step) <= tolerance * abs(root):
            return root
        y, slope = function(root)
        if y < 0.0:
            low = root
        else:
            high = root
    raise SolveError(f"no root found in {limit} steps")
