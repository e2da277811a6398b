# ---------------------------------------------------------------------------
# solve.py  Newton-Raphson and bracketed root finding
# ---------------------------------------------------------------------------

import math


class SolveError(ArithmeticError):
    pass


def linear_solve(matrix, vector):
    """x of matrix x = vector for a small dense system.

    Two and three unknowns go by Cramer's rule, larger systems by elimination
    with partial pivoting.
    """
    size = len(vector)
    if size == 2:
        (a, b), (c, d) = matrix
        determinant = a * d - b * c
        if determinant == 0.0:
            raise SolveError("singular Jacobian")
        e, f = vector
        return [(e * d - b * f) / determinant, (a * f - e * c) / determinant]
    if size == 3:
        (a, b, c), (d, e, f), (g, h, i) = matrix
        minor1, minor2, minor3 = e * i - f * h, d * i - f * g, d * h - e * g
        determinant = a * minor1 - b * minor2 + c * minor3
        if determinant == 0.0:
            raise SolveError("singular Jacobian")
        x, y, z = vector
        return [(x * minor1 - b * (y * i - f * z) + c * (y * h - e * z)) / determinant,
                (a * (y * i - f * z) - x * minor2 + c * (d * z - y * g)) / determinant,
                (a * (e * z - y * h) - b * (d * z - y * g) + x * minor3) / determinant]
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0.0:
            raise SolveError("singular Jacobian")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        head = rows[column]
        for row in rows[column + 1:]:
            share = row[column] / head[column]
            if share:
                for index in range(column, size + 1):
                    row[index] -= share * head[index]
    x = [0.0] * size
    for column in range(size - 1, -1, -1):
        row = rows[column]
        x[column] = (row[size] - sum(row[index] * x[index] for index in range(column + 1, size))) / row[column]
    return x


def newton_raphson(x, evaluate, tolerance, limit):
    """Root of a small system, started at x.

    evaluate(x) returns the function vector and its Jacobian. The iteration
    has converged when every step is within tolerance of its own variable.
    """
    x = [float(value) for value in x]
    for _ in range(limit):
        values, jacobian = evaluate(x)
        step = linear_solve(jacobian, [-value for value in values])
        if not all(math.isfinite(value) for value in step):
            raise SolveError("Newton step is not finite")
        converged = all(abs(change) <= abs(value) * tolerance for change, value in zip(step, x))
        x = [value + change for value, change in zip(x, step)]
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
