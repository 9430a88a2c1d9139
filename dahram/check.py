# ----------------------------------------------------------------------------
# check.py  errors and access time from bench waveforms
# ----------------------------------------------------------------------------

import os
import sys

from dahram import patterns
from dahram.waves import WaveError, logic, read_table, waves

DOUT = [f"dout{bit}" for bit in range(patterns.BITS)]


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def word_at(douts, t, supply):
    """DOUT as a list of bits (None where the level is undecided), bit 0 first."""
    return [logic(douts[name].at(t), supply) for name in DOUT]


def bit_errors(value, expected):
    return sum(1 for bit, level in enumerate(value) if level != (expected >> bit) & 1)


def read_errors(sequence, douts, period, supply, phase=None, reads=None):
    """Wrong DOUT bits over the reads of a phase, or of the cycles in reads."""
    start, stop = sequence.phases[phase] if phase else (0, len(sequence))
    errors = 0
    for index, cycle in enumerate(sequence.cycles):
        if cycle.is_read and start <= index < stop and (reads is None or index in reads):
            value = word_at(douts, patterns.sample_time(index, period), supply)
            errors += bit_errors(value, cycle.expect)
    return errors


def masked_reads(sequence):
    """Cycles that read a word a masked write has changed."""
    masked, reads = set(), set()
    for index, cycle in enumerate(sequence.cycles):
        if cycle.is_masked:
            masked.add(cycle.addr)
        elif cycle.is_read and cycle.addr in masked:
            reads.add(index)
    return reads


def mask_errors(sequence, douts, period, supply):
    """Wrong DOUT bits in reads of words that a masked write has changed."""
    return read_errors(sequence, douts, period, supply, reads=masked_reads(sequence))


def masked_writes(sequence):
    return any(cycle.is_masked for cycle in sequence.cycles)


def hold_errors(sequence, douts, period, supply):
    """DOUT bits that move between the rising edges around each write."""
    errors = 0
    for index, cycle in enumerate(sequence.cycles):
        if not cycle.is_write:
            continue
        start = patterns.sample_time(index - 1, period)
        stop = patterns.sample_time(index, period)
        for name in DOUT:
            wave = douts[name]
            before, after = logic(wave.at(start), supply), logic(wave.at(stop), supply)
            moved = wave.crossing(supply / 2, start, stop) is not None
            if before is None or after is None or moved:
                errors += 1
    return errors


def access_times(sequence, clock, douts, period, supply, phase=None):
    """Clock edge to the last changing DOUT bit, for every read whose data changes."""
    begin, end = sequence.phases[phase] if phase else (0, len(sequence))
    times = []
    for index, cycle in enumerate(sequence.cycles):
        if not cycle.is_read or not begin <= index < end:
            continue
        edge = patterns.rise_time(index, period)
        start = clock.crossing(supply / 2, edge - period / 4, edge + period / 4, rising=True)
        if start is None:
            raise CheckError(f"no rising clock edge near {edge:g} s")
        stop = patterns.sample_time(index, period)
        before = word_at(douts, patterns.sample_time(index - 1, period), supply)
        after = word_at(douts, stop, supply)
        last = None
        for bit, name in enumerate(DOUT):
            if before[bit] is None or after[bit] is None or before[bit] == after[bit]:
                continue
            crossing = last_crossing(douts[name], supply / 2, start, stop)
            if crossing is None:
                raise CheckError(f"DOUT{bit} changed but never crossed in cycle {index}")
            last = crossing if last is None else max(last, crossing)
        if last is not None:
            times.append(last - start)
    return times


def last_crossing(wave, level, start, stop):
    found = None
    while True:
        crossing = wave.crossing(level, start, stop)
        if crossing is None:
            return found
        found = crossing
        start = crossing + 1e-15


def ready_delay(sequence, ready, period, supply, phase=None):
    """READY at VDDL/2 after the last release, less the second rising edge after it."""
    start, stop = sequence.phases[phase] if phase else (0, len(sequence))
    releases = [index for index in sequence.releases() if start <= index < stop]
    if not releases:
        raise CheckError("the sequence never releases PD")
    release = releases[-1]
    crossing = ready.crossing(supply / 2, release * period, len(sequence) * period, rising=True)
    if crossing is None:
        raise CheckError("READY never rose after release")
    return crossing - patterns.rise_time(release + 1, period)


def cell_errors(sequence, cells, vdd):
    """Cells of the array whose storage nodes at the end differ from what was written."""
    return state_errors(patterns.cell_values(sequence.contents()), cells, vdd)


def preload_errors(sequence, cells, vdd):
    """Cells whose storage nodes at the preload check differ from the preload."""
    return state_errors(patterns.cell_values(sequence.preload), cells, vdd)


def state_errors(expected, cells, vdd):
    if len(cells.get("q", [])) != patterns.ROWS * patterns.COLUMNS or \
            len(cells.get("qb", [])) != patterns.ROWS * patterns.COLUMNS:
        raise CheckError("the cell table does not hold every cell of the array")
    errors = 0
    for index, (q, qb) in enumerate(zip(cells["q"], cells["qb"])):
        row, column = divmod(index, patterns.COLUMNS)
        value = 1 if q > 0.75 * vdd and qb < 0.25 * vdd else 0 if q < 0.25 * vdd and qb > 0.75 * vdd else None
        if value != expected[(row, column)]:
            errors += 1
    return errors


def cycle_averages(wave, period, first, stop):
    """Mean of a wave over each whole cycle from first to stop, by the trapezoidal rule."""
    if stop - first < 2:
        raise CheckError("the spread of the cycles needs two or more cycles")
    averages = []
    for index in range(first, stop):
        start, end = index * period, (index + 1) * period
        points = [start] + [t for t in wave.time if start < t < end] + [end]
        values = [wave.at(t) for t in points]
        area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(points, points[1:], values, values[1:]))
        averages.append(area / period)
    return averages


def startup_errors(sequence, found, period, supply, vdd):
    """Sequencer held off without VDDL, READY low in power-down and in time after release."""
    ramp = patterns.STARTUP_RAMP
    # the flops start in RUN, and the first sample is a cycle later
    unpowered = list(range(patterns.STARTUP_VDDH_OFF))
    unpowered += range(patterns.STARTUP_VDDH_ON + ramp, patterns.STARTUP_VDDL_ON)
    errors = 0
    for index in unpowered:
        t = patterns.sample_time(index, period)
        if found["hdr_on"].at(t) > vdd / 2 or found["iso"].at(t) < vdd / 2:
            errors += 1
    powered = list(range(patterns.STARTUP_VDDL_ON + ramp, patterns.STARTUP_FIRST_RELEASE))
    powered += range(patterns.STARTUP_VDDH_AGAIN + ramp, patterns.STARTUP_SECOND_RELEASE)
    for index in powered:
        if found["ready"].at(patterns.sample_time(index, period)) > supply / 2:
            errors += 1
    for release in (patterns.STARTUP_FIRST_RELEASE, patterns.STARTUP_SECOND_RELEASE):
        edge = patterns.rise_time(release + 1, period)
        if found["ready"].crossing(supply / 2, release * period, edge, rising=True) is None:
            errors += 1
    return errors


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def figures(bench, sequence, columns, period, supply, pattern=None, vdd=None, cells=None):
    inner = ["hdr_on", "iso"] if bench == "startup" else []
    found = waves(columns, ["clk", "ready"] + DOUT + inner)
    douts = {name: found[name] for name in DOUT}
    end = found["clk"].time[-1]
    if end < patterns.sample_time(len(sequence) - 1, period):
        raise CheckError(f"the run stops at {end:g} s, before the last sample")

    errors = read_errors(sequence, douts, period, supply)
    result = {}
    if bench == "march":
        result["address_errors" if pattern == 0 else "bit_errors"] = errors
        result["hold_errors"] = hold_errors(sequence, douts, period, supply)
        times = access_times(sequence, found["clk"], douts, period, supply)
        if not times:
            raise CheckError("no read changed DOUT, so access time is unmeasured")
        result["access_ns"] = max(times) * 1e9
    elif bench in ("retention", "retention_vret"):
        result["wake_errors"] = read_errors(sequence, douts, period, supply, "wake")
        result["errors"] = read_errors(sequence, douts, period, supply, "power_down")
        result["ready_ns"] = ready_delay(sequence, found["ready"], period, supply, "power_down") * 1e9
        if "vret" in sequence.phases:
            result["ret_errors"] = (read_errors(sequence, douts, period, supply, "vret")
                                    + cell_errors(sequence, cells, vdd))
            result["ret_ready_ns"] = ready_delay(sequence, found["ready"], period, supply, "vret") * 1e9
        else:
            result["errors"] += cell_errors(sequence, cells, vdd)
    elif bench == "wake":
        result["errors"] = errors
        result["ready_ns"] = ready_delay(sequence, found["ready"], period, supply) * 1e9
    elif bench == "demo":
        result["errors"] = errors
    elif bench == "lowv":
        result["bit_errors"] = errors
    elif bench == "power":
        result["errors"] = errors
        first = sequence.first_access()
        if first is None:
            raise CheckError("the power sequence has no access")
        averages = cycle_averages(waves(columns, ["supply_uw"])["supply_uw"], period, first, len(sequence))
        mean = sum(averages) / len(averages)
        sigma = (sum((value - mean) ** 2 for value in averages) / (len(averages) - 1)) ** 0.5
        error = sigma / len(averages) ** 0.5
        result["cycle_sigma_uw"] = sigma
        result["power_sem_pct"] = 100 * error / mean
        result["power_bound_uw"] = mean + 3 * error
    elif bench == "startup":
        result["errors"] = errors + startup_errors(sequence, found, period, supply, vdd)
    else:
        raise CheckError(f"no checks for bench {bench}")
    if masked_writes(sequence):
        result["mask_errors"] = mask_errors(sequence, douts, period, supply)
    return result


# Benches whose decks start the array from a preload (benches/preload.ctl)
PRELOADED = {"march", "retention", "retention_vret", "power", "lowv", "startup", "pdcurrent", "wake"}


def check_preload(sequence, cells, vdd):
    """A cell off its preload voids the run, since every read after it would test a wrong start."""
    wrong = preload_errors(sequence, cells, vdd)
    if wrong:
        raise CheckError(f"{wrong} cells off their preload before the first access")


def sequence_of(bench, pattern):
    if bench == "march":
        return patterns.march(pattern)
    return patterns.SEQUENCES[bench]()


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise CheckError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dahram.check BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        period = environment("tclk")
        supply = min(environment("vddl"), environment("vdd"))
        pattern = int(environment("pattern")) if bench == "march" else None
        folder = os.environ.get("SIGNOFF_DIR", ".")
        sequence = sequence_of(bench, pattern)
        vdd = environment("vdd")
        if bench in PRELOADED:
            check_preload(sequence, read_table(os.path.join(folder, "preload.dat")), vdd)
        if bench == "pdcurrent":
            return 0
        columns = read_table(os.path.join(folder, f"{bench}.dat"))
        ending = bench in ("retention", "retention_vret")
        cells = read_table(os.path.join(folder, "cells.dat")) if ending else None
        result = figures(bench, sequence, columns, period, supply, pattern, vdd, cells)
    except (CheckError, WaveError, ValueError, KeyError) as error:
        print(f"check failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
