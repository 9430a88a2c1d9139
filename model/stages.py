# ----------------------------------------------------------------------------
# stages.py  access time, read failure and minimum VDDL of the macro
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

WORDS = 32
BITS = 8
CELLS = WORDS * BITS
ROWS = 16

# select device current at which the column mux stops passing the bitline
MUX_STOP_UA = 1.0


@dataclass
class Shifter:
    """Delay of a shifter in its VDDL: t = t0 + k VDDL / (VDDL - vt)^alpha.

    vt is the threshold of the shifter's VDDL input device, t0 the part of
    the delay on VDDH that VDDL does not move.
    """
    k: float
    vt: float
    alpha: float
    fixed_ns: float = 0.0

    def delay_ns(self, vddl):
        if vddl <= self.vt:
            return math.inf
        return self.fixed_ns + self.k * vddl / (vddl - self.vt) ** self.alpha


@dataclass
class Curve:
    """Current in uA against a voltage, sampled in rising voltage."""
    volts: list
    microamps: list

    def __post_init__(self):
        if len(self.volts) < 2 or len(self.volts) != len(self.microamps):
            raise ValueError("a curve needs two points or more, as many currents as voltages")
        if any(b <= a for a, b in zip(self.volts, self.volts[1:])):
            raise ValueError("a curve's voltages must rise")

    def at(self, volts):
        if not self.volts[0] <= volts <= self.volts[-1]:
            raise ValueError(f"{volts} V is outside the curve's {self.volts[0]} to {self.volts[-1]} V")
        for index in range(1, len(self.volts)):
            if volts <= self.volts[index]:
                low, high = self.volts[index - 1], self.volts[index]
                share = (volts - low) / (high - low)
                return self.microamps[index - 1] + share * (self.microamps[index] - self.microamps[index - 1])
        return self.microamps[-1]


@dataclass
class Latch:
    """Sense amplifier and isolation gate reading one value, from SAE to DOUT_H."""
    reference_mv: float
    reference_ns: float
    tau_ns: float
    output_ns: float

    def sense_ns(self, split_mv):
        return self.reference_ns + self.tau_ns * math.log(self.reference_mv / split_mv)


@dataclass
class Parameters:
    vddh: float
    up: Shifter
    down: Shifter
    clock_ns: float
    chain_stages: int
    stage_ns: float
    tail_ns: float
    decode_ns: float
    wordline_ff: float
    driver: Curve
    bitline_ff: float
    cell: Curve
    mux: Curve
    leak_ua: float
    latches: list
    access_shift: Curve
    pulldown_shift: Curve
    access_sigma_mv: float
    pulldown_sigma_mv: float
    offset_mean_mv: float
    offset_sigma_mv: float
    threshold_cold_v: float
    threshold_hot_v: float

    def as_dict(self):
        return {item.name: plain(getattr(self, item.name)) for item in fields(self)}

    @classmethod
    def from_dict(cls, values):
        values = dict(values)
        for name in ("up", "down"):
            values[name] = Shifter(**values[name])
        for name in ("driver", "cell", "mux", "access_shift", "pulldown_shift"):
            values[name] = Curve(**values[name])
        values["latches"] = [Latch(**latch) for latch in values["latches"]]
        return cls(**values)


def plain(value):
    if isinstance(value, list):
        return [plain(item) for item in value]
    if hasattr(value, "__dataclass_fields__"):
        return {item.name: getattr(value, item.name) for item in fields(value)}
    return value


# ----------------------------------------------------------------------------
# Wordline and sense enable
# ----------------------------------------------------------------------------

def charge_ns(capacitance_ff, curve, start_v, stop_v, steps=200):
    """Time to move a capacitance from START to STOP on a current curve: C times the integral of dV / I.

    fF times V over uA gives ns. A current at or below zero never gets there.
    """
    total = 0.0
    width = (stop_v - start_v) / steps
    for step in range(steps):
        current = curve.at(start_v + (step + 0.5) * width)
        if current <= 0:
            return math.inf
        total += abs(width) / current
    return capacitance_ff * total


def wordline_ns(p):
    """WLEN to the selected wordline at half VDDH: decoder, then the driver charging the wordline."""
    return p.decode_ns + charge_ns(p.wordline_ff, p.driver, 0.0, p.vddh / 2)


def sae_ns(p):
    """WLEN to SAE: the chain's equal stages, then its output buffer and the SAE gate."""
    return p.chain_stages * p.stage_ns + p.tail_ns


def develop_ns(p):
    return sae_ns(p) - wordline_ns(p)


# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------

def bitline_drop_mv(p, time_ns):
    """Fall of BL after TIME_NS, the cell's own current discharging the bitline capacitance."""
    if time_ns <= 0:
        return 0.0
    level, step = p.vddh, p.vddh / 400
    elapsed = 0.0
    while level - step > p.cell.volts[0]:
        current = p.cell.at(level - step / 2)
        if current <= 0:
            break
        spent = p.bitline_ff * step / current
        if elapsed + spent >= time_ns:
            return 1000 * (p.vddh - level + step * (time_ns - elapsed) / spent)
        elapsed += spent
        level -= step
    return 1000 * (p.vddh - level)


def mux_stop_v(p):
    """SBL level below which the select device passes less than MUX_STOP_UA with BL at 0 V."""
    volts, amps = p.mux.volts, p.mux.microamps
    for index in range(len(volts) - 1, 0, -1):
        if amps[index - 1] < MUX_STOP_UA <= amps[index]:
            share = (MUX_STOP_UA - amps[index - 1]) / (amps[index] - amps[index - 1])
            return volts[index - 1] + share * (volts[index] - volts[index - 1])
    raise ValueError(f"the mux current never crosses {MUX_STOP_UA} uA")


def split_mv(p, time_ns=None):
    """Split at SAE: the bitline's fall, as far as the mux passes it."""
    time_ns = develop_ns(p) if time_ns is None else time_ns
    return min(bitline_drop_mv(p, time_ns), 1000 * (p.vddh - mux_stop_v(p)))


# ----------------------------------------------------------------------------
# Access time
# ----------------------------------------------------------------------------

def sense_output_ns(p):
    """SAE to DOUT_H, the slower of a 0 and a 1."""
    split = split_mv(p)
    return max(latch.sense_ns(split) + latch.output_ns for latch in p.latches)


def access_ns(p, vddl):
    return (p.up.delay_ns(vddl) + p.clock_ns + sae_ns(p) + sense_output_ns(p) + p.down.delay_ns(vddl))


# ----------------------------------------------------------------------------
# Read failure
# ----------------------------------------------------------------------------

def log10_tail(z):
    """log10 of the Gaussian upper tail Q(z), also far beyond double precision."""
    if z < 30:
        return math.log10(0.5 * math.erfc(z / math.sqrt(2)))
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi))) / math.log(10)


def shift_v(curve, needed_ua):
    """Smallest threshold shift at which the cell's current falls to NEEDED_UA, inf if it never does."""
    volts, amps = curve.volts, curve.microamps
    if amps[0] <= needed_ua:
        return 0.0
    for index in range(1, len(volts)):
        if amps[index] <= needed_ua:
            # log-linear, since the current falls exponentially below threshold
            high, low = amps[index - 1], max(amps[index], 1e-12)
            share = math.log(high / needed_ua) / math.log(high / low)
            return volts[index - 1] + min(share, 1.0) * (volts[index] - volts[index - 1])
    return math.inf


def needed_ua(p, split):
    """Cell current whose split at SAE is SPLIT mV, after the other rows' leak onto the bitline."""
    return split * p.bitline_ff / develop_ns(p) / 1000 + (ROWS - 1) * p.leak_ua


def cell_margin_sigma(p, split):
    """Distance in Vt sigma to the line joining the access-only and pull-down-only shifts that fail."""
    current = needed_ua(p, split)
    terms = [sigma / shift_v(curve, current)
             for curve, sigma in ((p.access_shift, p.access_sigma_mv / 1000),
                                  (p.pulldown_shift, p.pulldown_sigma_mv / 1000))]
    total = math.hypot(*terms)
    return math.inf if total == 0 else 1 / total


def read_margin_sigma(p, limit=40.0, step=0.01):
    """Most likely failing read, offset and cell together, in sigma.

    The offset stands at its mean plus k sigma, against the offset's sign,
    and the cell needs a margin z(k) to reach that split; the read's margin
    is the least of sqrt(k^2 + z(k)^2).
    """
    best = math.inf
    for index in range(int(limit / step) + 1):
        k = index * step
        if k >= best:
            break
        split = abs(p.offset_mean_mv) + k * p.offset_sigma_mv
        best = min(best, math.hypot(k, cell_margin_sigma(p, split)))
    return best


def read_fail_log10(p):
    return log10_tail(read_margin_sigma(p))


def array_fail_log10(p):
    """Any of the 256 cells read wrong: 1 - (1 - P)^256, which is 256 P while P is small."""
    single = read_fail_log10(p)
    if single < -6:
        return single + math.log10(CELLS)
    return math.log10(1 - (1 - 10 ** single) ** CELLS)


# ----------------------------------------------------------------------------
# Minimum VDDL
# ----------------------------------------------------------------------------

COLD = 0.0
HOT = 70.0


def min_vddl_v(p, temp):
    """Shifter conversion threshold, linear in temperature between the two runs."""
    slope = (p.threshold_hot_v - p.threshold_cold_v) / (HOT - COLD)
    return p.threshold_cold_v + slope * (temp - COLD)
