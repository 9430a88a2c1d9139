# ----------------------------------------------------------------------------
# test_check.py  known answers of the waveform checks
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from dahram import check, demo, patterns, stimulus  # noqa: E402
from dahram.waves import Wave, WaveError, read_table  # noqa: E402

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


def test_wrong_bit_of_a_masked_word_is_a_mask_error(row_pass):
    index = reads(row_pass)[6]
    columns = synthesise(row_pass, {}, flips=[(index, 3)])
    result = check.figures("march", row_pass, columns, PERIOD, SUPPLY, pattern=0)
    assert result["mask_errors"] == 1


def test_row_pass_masks_pass_and_block_every_bit(row_pass):
    """Each mask bit is high in eight rows and low in eight, over both values of its cell."""
    writes = [cycle for cycle in row_pass.cycles if cycle.is_write]
    assert len(writes) == patterns.ROWS
    for bit in range(patterns.BITS):
        cases = [((cycle.mask >> bit) & 1, (row_pass.preload[cycle.addr] >> bit) & 1) for cycle in writes]
        assert sorted(set(cases)) == [(0, 0), (0, 1), (1, 0), (1, 1)]
        assert sum(mask for mask, _ in cases) == patterns.ROWS // 2
    assert all(cycle.din == row_pass.preload[cycle.addr] ^ 0xFF for cycle in writes)
    assert {0x00, 0xFF} <= {cycle.mask for cycle in writes}
    assert len({cycle.expect for cycle in row_pass.cycles if cycle.is_read}) == patterns.ROWS


def test_checkerboard_has_no_mask_errors():
    sequence = patterns.march(1)
    result = check.figures("march", sequence, synthesise(sequence, {}), PERIOD, SUPPLY, pattern=1)
    assert "mask_errors" not in result


def test_masked_write_keeps_the_masked_bits():
    assert patterns.masked_write(0x0F, 0xF0, 0x3C) == 0x33
    assert patterns.masked_write(0x0F, 0xF0, 0x00) == 0x0F
    assert patterns.masked_write(0x0F, 0xF0, 0xFF) == 0xF0


def test_random_accesses_apply_their_masks():
    sequence = patterns.random_accesses()
    words = list(sequence.preload)
    masks = set()
    for cycle in sequence.cycles:
        if cycle.is_write:
            masks.add(cycle.mask)
            words[cycle.addr] = (words[cycle.addr] & ~cycle.mask) | (cycle.din & cycle.mask)
        elif cycle.is_read:
            assert cycle.expect == words[cycle.addr]
    assert len(masks) > 1 and 0xFF not in masks


def test_access_time_of_one_phase():
    """Reads outside the phase are left out of its access time."""
    sequence = patterns.model_read()
    start, stop = sequence.phases[1.2]
    delays = {index: 30e-9 for index in reads(sequence) if not start <= index < stop}
    delays.update({index: 20e-9 for index in reads(sequence) if start <= index < stop})
    found = check.waves(synthesise(sequence, delays), ["clk"] + check.DOUT)
    douts = {name: found[name] for name in check.DOUT}
    times = check.access_times(sequence, found["clk"], douts, PERIOD, SUPPLY, 1.2)
    assert len(times) == 2
    assert max(times) == pytest.approx(20.5e-9, abs=0.2e-9)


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
    start, stop = sequence.phases["power_down"]
    release = next(index for index in sequence.releases() if start <= index < stop)
    before = [index for index in reads(sequence) if index < release][-1]
    after = [index for index in reads(sequence) if index > release][0]
    assert sequence.cycles[before].expect == sequence.cycles[after].expect ^ 0xFF
    assert after == release + 2


RETENTION = {"retention": patterns.retention, "retention_vret": patterns.retention_vret}


def cell_table(values, vdd=1.8):
    """Storage nodes of every cell, as preload.ctl and the end snapshot write them."""
    table = {"cell": [], "q": [], "qb": []}
    for index in range(patterns.ROWS * patterns.COLUMNS):
        value = values[divmod(index, patterns.COLUMNS)]
        table["cell"].append(index)
        table["q"].append(vdd * value)
        table["qb"].append(vdd * (1 - value))
    return table


def retention_waves(flips=(), bench="retention"):
    """Pin waveforms of a retention bench, READY low from each PD to just after its release."""
    sequence = RETENTION[bench]()
    columns = synthesise(sequence, {}, flips=flips, ready_at=0, step=1e-9)
    low = [(index * PERIOD, (index + 2.2) * PERIOD) for index, cycle in enumerate(sequence.cycles) if cycle.pd]
    columns["ready"] = [0.0 if any(begin <= t < end for begin, end in low) else SUPPLY
                        for t in columns["time"]]
    return sequence, columns, cell_table(patterns.cell_values(sequence.contents()))


@pytest.mark.parametrize("bench", sorted(RETENTION))
def test_retention_clean(bench):
    sequence, columns, cells = retention_waves(bench=bench)
    result = check.figures(bench, sequence, columns, PERIOD, SUPPLY, vdd=1.8, cells=cells)
    assert result["wake_errors"] == 0
    assert result["errors"] == 0
    assert result["ready_ns"] == pytest.approx(-30.0, abs=0.5)
    assert ("ret_errors" in result) == (bench == "retention_vret")
    assert result.get("ret_errors", 0) == 0


def first_reads(sequence):
    return {phase: next(index for index in reads(sequence) if start <= index < stop)
            for phase, (start, stop) in sequence.phases.items()}


def test_retention_errors_by_phase():
    first = first_reads(patterns.retention())
    flips = [(first["wake"], 1), (first["power_down"], 2), (first["power_down"], 3)]
    sequence, columns, cells = retention_waves(flips)
    result = check.figures("retention", sequence, columns, PERIOD, SUPPLY, vdd=1.8, cells=cells)
    assert (result["wake_errors"], result["errors"]) == (1, 2)


def test_retention_vret_errors_by_phase():
    first = first_reads(patterns.retention_vret())
    flips = [(first["wake"], 1), (first["power_down"], 2), (first["power_down"], 3), (first["vret"], 0)]
    sequence, columns, cells = retention_waves(flips, "retention_vret")
    result = check.figures("retention_vret", sequence, columns, PERIOD, SUPPLY, vdd=1.8, cells=cells)
    assert (result["wake_errors"], result["errors"], result["ret_errors"]) == (1, 2, 1)


@pytest.mark.parametrize("bench, figure", [("retention", "errors"), ("retention_vret", "ret_errors")])
def test_retention_counts_cells(bench, figure):
    sequence, columns, cells = retention_waves(bench=bench)
    cells["q"][17], cells["qb"][17] = cells["qb"][17], cells["q"][17]
    cells["q"][200] = cells["qb"][200] = 0.9
    result = check.figures(bench, sequence, columns, PERIOD, SUPPLY, vdd=1.8, cells=cells)
    assert result[figure] == 2


@pytest.mark.parametrize("bench", sorted(RETENTION))
def test_retention_needs_every_cell(bench):
    sequence, columns, cells = retention_waves(bench=bench)
    cells = {name: values[:-1] for name, values in cells.items()}
    with pytest.raises(check.CheckError):
        check.figures(bench, sequence, columns, PERIOD, SUPPLY, vdd=1.8, cells=cells)


def test_retention_vret_extends_retention():
    short, long = patterns.retention(), patterns.retention_vret()
    assert long.cycles[:len(short)] == short.cycles
    assert long.preload == short.preload
    assert long.phases["vret"][0] == len(short)


# ----------------------------------------------------------------------------
# Preload check
# ----------------------------------------------------------------------------

def test_preload_clean():
    sequence = patterns.march(1)
    cells = cell_table(patterns.cell_values(sequence.preload))
    assert check.preload_errors(sequence, cells, 1.8) == 0
    check.check_preload(sequence, cells, 1.8)


def test_preload_against_the_written_pattern():
    sequence = patterns.march(1)
    cells = cell_table(patterns.cell_values(sequence.contents()))
    assert check.preload_errors(sequence, cells, 1.8) == 256


@pytest.mark.parametrize("index", [0, 37, 255])
def test_preload_one_cell_inverted(index):
    sequence = patterns.march(2)
    cells = cell_table(patterns.cell_values(sequence.preload))
    cells["q"][index], cells["qb"][index] = cells["qb"][index], cells["q"][index]
    assert check.preload_errors(sequence, cells, 1.8) == 1
    with pytest.raises(check.CheckError, match="1 cells off their preload"):
        check.check_preload(sequence, cells, 1.8)


def test_preload_cell_at_mid_rail():
    sequence = patterns.retention()
    cells = cell_table(patterns.cell_values(sequence.preload))
    cells["q"][100] = cells["qb"][100] = 0.9
    assert check.preload_errors(sequence, cells, 1.8) == 1


@pytest.mark.parametrize("column", ["q", "qb"])
def test_preload_table_short(column):
    sequence = patterns.march(0)
    cells = cell_table(patterns.cell_values(sequence.preload))
    cells[column] = cells[column][:-1]
    with pytest.raises(check.CheckError):
        check.preload_errors(sequence, cells, 1.8)


def test_preload_time_before_first_access():
    for sequence in (patterns.march(0), patterns.march(1), patterns.retention(), patterns.random_accesses()):
        first = next(index for index, cycle in enumerate(sequence.cycles) if cycle.is_read or cycle.is_write)
        t = sequence.preload_time(PERIOD)
        assert first * PERIOD + patterns.INPUT_DELAY + EDGE < t < patterns.rise_time(first, PERIOD)


def test_startup_preload_checked_before_vddh_is_cut():
    sequence = patterns.startup()
    assert 0 < sequence.preload_time(PERIOD) < patterns.STARTUP_VDDH_OFF * PERIOD


def test_preload_time_without_access():
    sequence = patterns.toggling_power_down()
    assert sequence.preload_time(PERIOD) == pytest.approx(len(sequence) * PERIOD)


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


def startup_clocked():
    """Cycles of the start-up bench with a rising clock edge (benches/startup_clock.spice)."""
    schedule = patterns.startup_schedule()
    return {cycle for name in ("first", "second")
            for cycle in range(schedule[f"clock_{name}"],
                               schedule[f"clock_{name}"] + schedule[f"clock_{name}_edges"])}


def test_startup_clock_takes_each_release_and_access():
    """A rising clock edge in every cycle from each release to the read after it, a write before it."""
    sequence = patterns.startup()
    clocked = startup_clocked()
    reads = [index for index, cycle in enumerate(sequence.cycles) if cycle.is_read]
    assert len(sequence.releases()) == len(reads) == 2
    for release, read_cycle in zip(sequence.releases(), reads):
        assert set(range(release, read_cycle + 1)) <= clocked
        assert sequence.cycles[read_cycle - 1].is_write
    assert clocked == {cycle for release, read_cycle in zip(sequence.releases(), reads)
                       for cycle in range(release, read_cycle + 1)}


def test_startup_clock_is_held_without_a_supply():
    """No clock edge from t = 0 until VDDL is up, nor from the cut of both supplies until VDDH is back."""
    ramp = patterns.STARTUP_RAMP
    absent = set(range(patterns.STARTUP_VDDL_ON + ramp))
    absent |= set(range(patterns.STARTUP_SUPPLIES_OFF, patterns.STARTUP_VDDH_AGAIN + ramp))
    assert not startup_clocked() & absent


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


def preload_levels(text, pattern):
    """Level each storage node is switched to, for one pattern of a march deck."""
    sources = {"0": 0}
    levels = {}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("vpreload_") and fields[0] != "vpreload_on":
            expression = fields[3].strip("{}").replace("vdd*", "")
            sources[fields[1]] = eval(expression, {f"p{index}": int(index == pattern) for index in range(3)})
        elif line.startswith("s_r"):
            assert fields[3:] == ["preload_on", "0", "preload_switch"]
            levels[fields[1]] = fields[2]
    return {node: sources[target] for node, target in levels.items()}


@pytest.mark.parametrize("pattern", [0, 1, 2])
def test_preload_switches_hold_every_cell(pattern):
    sequences = [patterns.march(index) for index in range(3)]
    text = stimulus.deck_text(sequences, "test")
    assert ".ic" not in text
    levels = preload_levels(text, pattern)
    assert len(levels) == 2 * patterns.ROWS * patterns.COLUMNS
    expected = patterns.cell_values(sequences[pattern].preload)
    for (row, column), value in expected.items():
        assert levels[stimulus.storage_node(row, column, "q")] == value
        assert levels[stimulus.storage_node(row, column, "qb")] == 1 - value


# ----------------------------------------------------------------------------
# Demonstration
# ----------------------------------------------------------------------------

def write_run(folder, columns):
    run = folder / "spec" / "demo" / "tt"
    run.mkdir(parents=True)
    names = list(columns)
    with open(run / "demo.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_demonstration_reads_right(tmp_path):
    sequence = patterns.demonstration()
    write_run(tmp_path, synthesise(sequence, {}, step=0.5e-9))
    assert demo.judge(str(tmp_path), sequence, 0) == 0


def test_demonstration_fails_on_a_wrong_read(tmp_path, capsys):
    sequence = patterns.demonstration()
    last = reads(sequence)[-1]
    write_run(tmp_path, synthesise(sequence, {}, flips=[(last, 6)], step=0.5e-9))
    assert demo.judge(str(tmp_path), sequence, 0) == 1
    assert "1 bits wrong" in capsys.readouterr().out


def test_demonstration_fails_when_signoff_does(tmp_path):
    sequence = patterns.demonstration()
    write_run(tmp_path, synthesise(sequence, {}, step=0.5e-9))
    assert demo.judge(str(tmp_path), sequence, 1) == 1


def test_demonstration_fails_without_a_run(tmp_path):
    assert demo.judge(str(tmp_path), patterns.demonstration(), 0) == 1


def test_demonstration_reads_are_distinct():
    sequence = patterns.demonstration()
    reads_ = [cycle for cycle in sequence.cycles if cycle.is_read]
    assert len({cycle.addr for cycle in reads_}) == len(reads_) == 4
    assert all(cycle.expect != other.expect for cycle, other in zip(reads_, reads_[1:]))
    assert len({cycle.addr >> 3 for cycle in reads_}) == 4


def test_demonstration_progress_follows_the_log(tmp_path):
    sequence = patterns.demonstration()
    run = tmp_path / "spec" / "demo" / "tt"
    assert demo.stage(str(tmp_path), sequence)[0] == "prepare"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    assert demo.stage(str(tmp_path), sequence)[0] == "op"
    (run / "run.log").write_text("demo cycle 3 of 10\ndemo cycle 4 of 10\n")
    key, line = demo.stage(str(tmp_path), sequence)
    assert key == "cycle 4"
    assert line == "cycle 5 of 10: write 0xC3 to word 21"
    (run / "run.log").write_text("demo cycle 10 of 10\n")
    assert demo.stage(str(tmp_path), sequence)[0] == "end"


# ----------------------------------------------------------------------------
# Power bench
# ----------------------------------------------------------------------------

def power_wave(levels, step=1e-9):
    """A supply power that holds levels[index] through cycle index."""
    times = [point * step for point in range(round(len(levels) * PERIOD / step) + 1)]
    values = [levels[min(int(t / PERIOD), len(levels) - 1)] for t in times]
    return Wave(times, values)


def test_cycle_averages_known_answer():
    levels = [0.0, 0.0, 50.0, 50.0, 150.0, 50.0]
    averages = check.cycle_averages(power_wave(levels), PERIOD, 2, 6)
    # each step from one level to the next is a 1 ns ramp, half a nanosecond's worth of either level
    assert averages == pytest.approx([50.0, 50.5, 149.5, 50.0], abs=0.01)


def test_cycle_averages_need_two_cycles():
    with pytest.raises(check.CheckError):
        check.cycle_averages(power_wave([50.0, 50.0, 50.0]), PERIOD, 2, 3)


def test_power_spread():
    sequence = patterns.random_accesses()
    columns = synthesise(sequence, {})
    levels = [60.0 + 20.0 * (index % 2) for index in range(len(sequence) + 1)]
    wave = power_wave(levels, STEP)
    columns["supply_uw"] = [wave.at(t) for t in columns["time"]]
    result = check.figures("power", sequence, columns, PERIOD, SUPPLY)
    count = len(sequence) - 2
    assert result["errors"] == 0
    assert result["cycle_sigma_uw"] == pytest.approx(10.0, rel=0.05)
    assert result["power_sem_pct"] == pytest.approx(100 * 10.0 / count ** 0.5 / 70.0, rel=0.05)
    assert result["power_bound_uw"] == pytest.approx(70.0 + 3 * 10.0 / count ** 0.5, rel=0.01)
