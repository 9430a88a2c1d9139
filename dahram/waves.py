# ----------------------------------------------------------------------------
# waves.py  read ngspice wrdata tables and sample them
# ----------------------------------------------------------------------------

import math
from bisect import bisect_left


class WaveError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path} line {number}: {error}") from error
        if any(math.isnan(value) for value in values):
            raise WaveError(f"{path} line {number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time goes backwards")
    return columns


class Wave:
    def __init__(self, time, value):
        if len(time) != len(value) or len(time) < 2:
            raise WaveError("a wave needs two or more points")
        self.time = time
        self.value = value

    def at(self, t):
        if t < self.time[0] or t > self.time[-1]:
            raise WaveError(f"{t:g} s lies outside the run")
        index = bisect_left(self.time, t)
        if self.time[index] == t:
            return self.value[index]
        t0, t1 = self.time[index - 1], self.time[index]
        v0, v1 = self.value[index - 1], self.value[index]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def crossing(self, level, start, stop, rising=None):
        """First time in [start, stop] the wave crosses level, or None."""
        index = max(bisect_left(self.time, start), 1)
        while index < len(self.time) and self.time[index - 1] <= stop:
            v0, v1 = self.value[index - 1], self.value[index]
            up = v0 < level <= v1
            down = v0 > level >= v1
            if (up and rising is not False) or (down and rising is not True):
                t0, t1 = self.time[index - 1], self.time[index]
                t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if start <= t <= stop:
                    return t
            index += 1
        return None


def waves(columns, names):
    time = next(iter(columns.values()))
    found = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise WaveError(f"no column {name}")
        found[name] = Wave(time, columns[key])
    return found


def logic(value, supply):
    """1 above 70% of the supply, 0 below 30%, else None."""
    if value > 0.7 * supply:
        return 1
    if value < 0.3 * supply:
        return 0
    return None
