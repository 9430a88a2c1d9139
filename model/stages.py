# ----------------------------------------------------------------------------
# stages.py  access time, read failure and minimum VDDL of the macro
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

WORDS = 32
BITS = 8
CELLS = WORDS * BITS


@dataclass
class Shifter:
    """Alpha-power delay of a shifter in its VDDL: t = k VDDL / (VDDL - vt)^alpha."""
    k: float
    vt: float
    alpha: float

    def delay_ns(self, vddl):
        if vddl <= self.vt:
            return math.inf
        return self.k * vddl / (vddl - self.vt) ** self.alpha


@dataclass
class Parameters:
    vddh: float
    up: Shifter
    down: Shifter
    clock_ns: float
    wordline_ns: float
    chain_ns: float
    develop_ns: float
    sense_ns: float
    output_ns: float
    cell_ua: float
    cell_sigma_ua: float
    bitline_ff: float
    passed_mv: float
    offset_mean_mv: float
    offset_sigma_mv: float
    threshold_cold_v: float
    threshold_hot_v: float


# ----------------------------------------------------------------------------
# Read path
# ----------------------------------------------------------------------------

def up_shifter_ns(p, vddl):
    return p.up.delay_ns(vddl)


def registers_ns(p):
    """CLK_H to WLEN: clock buffer, the delay gates that hold the address ahead, WLEN gate."""
    return p.clock_ns


def wordline_ns(p):
    """WLEN to the selected wordline at 90% of VDDH, through predecoder, row NAND2 and driver."""
    return p.wordline_ns


def bitline_ns(p):
    """Wordline at 90% to SAE, since the delay chain times SAE from WLEN."""
    return p.chain_ns - p.wordline_ns


def split_mv(p, time_ns, cell_ua=None):
    """Split at the sense amplifier: cell current over bitline capacitance, up to what the mux passes."""
    current = p.cell_ua if cell_ua is None else cell_ua
    return min(current * time_ns / p.bitline_ff * 1e3, p.passed_mv)


def sense_ns(p):
    return p.sense_ns


def output_ns(p):
    """Output latch and isolation gate, QB to DOUT_H."""
    return p.output_ns


def down_shifter_ns(p, vddl):
    return p.down.delay_ns(vddl)


def access_ns(p, vddl):
    return (up_shifter_ns(p, vddl) + registers_ns(p) + wordline_ns(p) + bitline_ns(p)
            + sense_ns(p) + output_ns(p) + down_shifter_ns(p, vddl))


# ----------------------------------------------------------------------------
# Read failure
# ----------------------------------------------------------------------------

def log10_tail(z):
    """log10 of the Gaussian upper tail Q(z), also far beyond double precision."""
    if z < 30:
        return math.log10(0.5 * math.erfc(z / math.sqrt(2)))
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi))) / math.log(10)


def read_margin_sigma(p):
    """Mean split at SAE less the offset's mean, in sigma of split and offset together.

    A read fails where a weak cell's split stays below the offset. The mux
    limit only caps strong cells, so the tail is that of the linear split:
    the cell current's mean and sigma times the develop time over the
    bitline capacitance.
    """
    slope = p.develop_ns / p.bitline_ff * 1e3
    sigma = math.hypot(p.cell_sigma_ua * slope, p.offset_sigma_mv)
    return (p.cell_ua * slope - abs(p.offset_mean_mv)) / sigma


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
