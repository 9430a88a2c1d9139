# ----------------------------------------------------------------------------
# fit.py  parameter fits of the model
# ----------------------------------------------------------------------------

import math
import statistics

from model.stages import Shifter


class FitError(ValueError):
    pass


def alpha_power(points, vt):
    """Shifter fitted to (VDDL, delay) points for a given vt, least squares in relative error.

    alpha is searched on a grid of 0.01 from 0.5 to 4, and k and t0 are
    solved for each alpha; t0 is held at zero where it would go negative.
    """
    if len(points) < 3:
        raise FitError("a shifter fit needs three points or more")
    if any(not math.isfinite(delay) or delay <= 0 for _, delay in points):
        raise FitError(f"a shifter delay is not a positive number: {points}")
    if not math.isfinite(vt) or vt >= min(vddl for vddl, _ in points):
        raise FitError(f"the threshold {vt} V is not below every fitted VDDL")
    best = None
    for alpha_step in range(50, 401):
        alpha = alpha_step / 100
        # relative residuals (k s + t0) / t - 1, linear in k and t0
        shapes = [vddl / (vddl - vt) ** alpha / delay for vddl, delay in points]
        inverse = [1 / delay for _, delay in points]
        k, fixed = two_term(shapes, inverse)
        if fixed < 0:
            k, fixed = sum(shapes) / sum(value * value for value in shapes), 0.0
        error = sum((k * shape + fixed * one - 1) ** 2 for shape, one in zip(shapes, inverse))
        if k > 0 and (best is None or error < best[0]):
            best = (error, Shifter(k, vt, alpha, fixed))
    if best is None:
        raise FitError(f"no shifter fit to {points}")
    return best[1]


def two_term(first, second):
    """Least-squares a, b of a x + b y = 1."""
    xx = sum(x * x for x in first)
    yy = sum(y * y for y in second)
    xy = sum(x * y for x, y in zip(first, second))
    determinant = xx * yy - xy * xy
    if determinant <= 0:
        raise FitError("the shifter points do not fix two terms")
    x1, y1 = sum(first), sum(second)
    return (x1 * yy - y1 * xy) / determinant, (y1 * xx - x1 * xy) / determinant


def mean_and_sigma(values, what):
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise FitError(f"{what} needs two finite samples or more, got {values}")
    return statistics.fmean(values), statistics.stdev(values)
