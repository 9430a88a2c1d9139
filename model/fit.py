# ----------------------------------------------------------------------------
# fit.py  parameter fits of the model
# ----------------------------------------------------------------------------

import math
import statistics

from model.stages import Shifter


class FitError(ValueError):
    pass


def alpha_power(points):
    """Shifter fitted to (VDDL, delay) points, least squares in relative error.

    vt and alpha are searched on a grid and k is solved for each pair; a grid
    of 1 mV and 0.01 in alpha gives delays within 0.1% of a finer one.
    """
    if len(points) < 3:
        raise FitError("an alpha-power fit needs three points or more")
    if any(not math.isfinite(delay) or delay <= 0 for _, delay in points):
        raise FitError(f"a shifter delay is not a positive number: {points}")
    lowest = min(vddl for vddl, _ in points)
    best = None
    for vt_mv in range(0, int(lowest * 1000) - 20):
        vt = vt_mv / 1000
        for alpha_step in range(50, 251):
            alpha = alpha_step / 100
            shapes = [vddl / (vddl - vt) ** alpha for vddl, _ in points]
            # k minimising the sum of (k s / t - 1)^2
            k = sum(s / t for s, (_, t) in zip(shapes, points)) / sum((s / t) ** 2 for s, (_, t) in zip(shapes, points))
            error = sum((k * s / t - 1) ** 2 for s, (_, t) in zip(shapes, points))
            if best is None or error < best[0]:
                best = (error, Shifter(k, vt, alpha))
    return best[1]


def mean_and_sigma(values, what):
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise FitError(f"{what} needs two finite samples or more, got {values}")
    return statistics.fmean(values), statistics.stdev(values)
