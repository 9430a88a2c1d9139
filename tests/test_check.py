# ----------------------------------------------------------------------------
# test_check.py  known answers of the waveform checks
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from dahram import check, patterns  # noqa: E402
from dahram.waves import WaveError, read_table  # noqa: E402

PERIOD = 100e-9
SUPPLY = 0.8
STEP = 0.1e-9
EDGE = 1e-9


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def ramp(t, start, before, after):
    if t <= start:
        return before
    if t >= start + EDGE:
        return after
    return before + (after - before) * (t - start) / EDGE


def clock(t):
    """Low in the first half of each cycle, with 1 ns edges."""
    offset = t % PERIOD
    if offset >= 0.5 * PERIOD:
        return ramp(offset, 0.5 * PERIOD, 0.0, SUPPLY)
    return ramp(offset, 0.0, SUPPLY, 0.0) if t >= PERIOD else 0.0


def synthesise(sequence, delays, flips=(), glitch=None, ready_at=1.7e-7, step=STEP):
    """Ideal pin waveforms: DOUT takes each read's data delays[index] after the clock edge."""
    events = []
    word = 0
    for index, cycle in enumerate(sequence.cycles):
        if cycle.is_read:
            value = cycle.expect
            for flipped_index, bit in flips:
                if flipped_index == index:
                    value ^= 1 << bit
            events.append((patterns.rise_time(index, PERIOD) + 0.5 * EDGE + delays.get(index, 10e-9), word, value))
            word = value
    stop = patterns.stop_time(sequence, PERIOD)
    columns = {name: [] for name in ["time", "clk", "ready"] + check.DOUT}
    count = int(stop / step) + 1
    for point in range(count):
        t = point * step
        columns["time"].append(t)
        columns["clk"].append(clock(t))
        columns["ready"].append(ramp(t, ready_at, 0, SUPPLY))
        for bit, name in enumerate(check.DOUT):
            level = 0.0
            for start, before, after in events:
                if t >= start:
                    level = ramp(t, start, ((before >> bit) & 1) * SUPPLY, ((after >> bit) & 1) * SUPPLY)
            if glitch and glitch[1] == bit and glitch[0] <= t < glitch[0] + 2e-9:
                level = SUPPLY - level
            columns[name].append(level)
    return columns


def reads(sequence):
    return [index for index, cycle in enumerate(sequence.cycles) if cycle.is_read]


@pytest.fixture(scope="module")
def row_pass():
    return patterns.march(0)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_run(row_pass):
    columns = synthesise(row_pass, {})
    result = check.figures("march", row_pass, columns, PERIOD, SUPPLY, pattern=0)
    assert result["address_errors"] == 0
    assert result["hold_errors"] == 0
    assert result["access_ns"] == pytest.approx(10.5, abs=0.2)


def test_access_time_scales(row_pass):
    delays = {index: 24e-9 for index in reads(row_pass)}
    result = check.figures("march", row_pass, synthesise(row_pass, delays), PERIOD, SUPPLY, pattern=0)
    assert result["access_ns"] == pytest.approx(24.5, abs=0.2)


@pytest.mark.parametrize("order", [(5e-9, 30e-9), (30e-9, 5e-9)])
def test_worst_read_in_either_order(row_pass, order):
    first, second = reads(row_pass)[3:5]
    delays = {first: order[0], second: order[1]}
    result = check.figures("march", row_pass, synthesise(row_pass, delays), PERIOD, SUPPLY, pattern=0)
    assert result["access_ns"] == pytest.approx(30.5, abs=0.2)


def test_wrong_bit_counts_once(row_pass):
    index = reads(row_pass)[6]
    columns = synthesise(row_pass, {}, flips=[(index, 3)])
    result = check.figures("march", row_pass, columns, PERIOD, SUPPLY, pattern=0)
    assert result["address_errors"] == 1


def test_checkerboard_errors_are_bit_errors():
    sequence = patterns.march(2)
    index = reads(sequence)[0]
    columns = synthesise(sequence, {}, flips=[(index, 0), (index, 7)])
    result = check.figures("march", sequence, columns, PERIOD, SUPPLY, pattern=2)
    assert result["bit_errors"] == 2
    assert "address_errors" not in result


def test_glitch_in_write_is_a_hold_error(row_pass):
    index = next(i for i, cycle in enumerate(row_pass.cycles) if cycle.is_write)
    glitch = (patterns.rise_time(index, PERIOD) + 20e-9, 5)
    result = check.figures("march", row_pass, synthesise(row_pass, {}, glitch=glitch), PERIOD, SUPPLY, pattern=0)
    assert result["hold_errors"] == 1
    assert result["address_errors"] == 0


def test_ready_against_second_edge():
    sequence = patterns.wake()
    second_edge = patterns.rise_time(2, PERIOD)
    columns = synthesise(sequence, {}, ready_at=second_edge - 35.5e-9)
    result = check.figures("wake", sequence, columns, PERIOD, SUPPLY)
    assert result["ready_ns"] == pytest.approx(-35.0, abs=0.2)
    assert result["errors"] == 0


def test_retention_complement():
    sequence = patterns.retention()
    release = sequence.releases()[-1]
    before = [index for index in reads(sequence) if index < release][-1]
    after = [index for index in reads(sequence) if index > release][0]
    assert sequence.cycles[before].expect == sequence.cycles[after].expect ^ 0xFF
    assert after == release + 2


def startup_waves(hdr_on_high_at=None, ready_times=None):
    sequence = patterns.startup()
    releases = [patterns.STARTUP_FIRST_RELEASE, patterns.STARTUP_SECOND_RELEASE]
    ready_times = ready_times or [(release + 1.2) * PERIOD for release in releases]
    columns = synthesise(sequence, {}, ready_at=ready_times[0], step=1e-9)
    vdd = 1.8
    columns["hdr_on"] = [vdd if hdr_on_high_at and abs(t - hdr_on_high_at) < 60e-9 else 0.0
                         for t in columns["time"]]
    columns["iso"] = [vdd] * len(columns["time"])
    second = patterns.STARTUP_SECOND_RELEASE * PERIOD
    columns["ready"] = [value if t < patterns.STARTUP_SUPPLIES_OFF * PERIOD else ramp(t, ready_times[1], 0, SUPPLY)
                        for t, value in zip(columns["time"], columns["ready"])]
    assert ready_times[1] > second - PERIOD
    return sequence, columns


def test_startup_clean():
    sequence, columns = startup_waves()
    result = check.figures("startup", sequence, columns, PERIOD, SUPPLY, vdd=1.8)
    assert result["errors"] == 0


@pytest.mark.parametrize("cycle", [patterns.STARTUP_VDDH_OFF - 2, patterns.STARTUP_VDDL_ON - 2])
def test_startup_header_on_without_vddl(cycle):
    sequence, columns = startup_waves(hdr_on_high_at=patterns.sample_time(cycle, PERIOD))
    result = check.figures("startup", sequence, columns, PERIOD, SUPPLY, vdd=1.8)
    assert result["errors"] == 1


@pytest.mark.parametrize("late", [0, 1])
def test_startup_late_ready(late):
    releases = [patterns.STARTUP_FIRST_RELEASE, patterns.STARTUP_SECOND_RELEASE]
    times = [(release + 1.2) * PERIOD for release in releases]
    times[late] = (releases[late] + 1.7) * PERIOD
    sequence, columns = startup_waves(ready_times=times)
    result = check.figures("startup", sequence, columns, PERIOD, SUPPLY, vdd=1.8)
    assert result["errors"] == 1


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_column(row_pass):
    columns = synthesise(row_pass, {})
    del columns["dout4"]
    with pytest.raises(WaveError):
        check.figures("march", row_pass, columns, PERIOD, SUPPLY, pattern=0)


def test_short_run(row_pass):
    columns = synthesise(row_pass, {})
    keep = len(columns["time"]) // 2
    columns = {name: values[:keep] for name, values in columns.items()}
    with pytest.raises((check.CheckError, WaveError)):
        check.figures("march", row_pass, columns, PERIOD, SUPPLY, pattern=0)


def test_no_changing_read():
    sequence = patterns.Sequence(patterns.wake_cycles() + [patterns.read(0, 0)], patterns.checkerboard())
    with pytest.raises(check.CheckError):
        check.figures("march", sequence, synthesise(sequence, {}), PERIOD, SUPPLY, pattern=1)


def test_garbled_table(tmp_path):
    path = tmp_path / "march.dat"
    path.write_text("time clk\n0 0\n1e-9 0.4\n2e-9 zero\n")
    with pytest.raises(WaveError):
        read_table(str(path))


def test_main_fails_without_waveform(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TCLK="1e-7",
                       SIGNOFF_VDDL="0.8", SIGNOFF_VDD="1.8", SIGNOFF_PATTERN="0")
    result = subprocess.run([sys.executable, "-m", "dahram.check", "march"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_main_fails_without_pattern(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_PATTERN"}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_TCLK="1e-7", SIGNOFF_VDDL="0.8", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "dahram.check", "march"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_stimulus_files_are_current():
    result = subprocess.run([sys.executable, "scripts/stimulus.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
