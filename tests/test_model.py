# ----------------------------------------------------------------------------
# test_model.py  known answers of the model and its bench
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import bench, stages  # noqa: E402
from model.fit import FitError, alpha_power, mean_and_sigma  # noqa: E402


def parameters(**changes):
    values = dict(
        vddh=1.8, up=stages.Shifter(1.0, 0.4, 1.0), down=stages.Shifter(0.5, 0.3, 1.0),
        clock_ns=1.0, wordline_ns=0.3, chain_ns=1.3, develop_ns=1.1, sense_ns=0.6, output_ns=0.2,
        cell_ua=10.0, cell_sigma_ua=1.0, bitline_ff=20.0, passed_mv=900.0,
        offset_mean_mv=-2.0, offset_sigma_mv=10.0, threshold_cold_v=0.60, threshold_hot_v=0.55)
    values.update(changes)
    return stages.Parameters(**values)


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def test_shifter_delay_known():
    # 1 * 0.8 / (0.8 - 0.4)^1 = 2 ns
    assert stages.Shifter(1.0, 0.4, 1.0).delay_ns(0.8) == pytest.approx(2.0, rel=1e-12)
    assert stages.Shifter(1.0, 0.4, 2.0).delay_ns(0.8) == pytest.approx(5.0, rel=1e-12)
    assert stages.Shifter(1.0, 0.4, 1.0).delay_ns(0.4) == math.inf


def test_access_is_the_sum_of_stages():
    p = parameters()
    # up 2, clock 1, wordline 0.3, bitline 1.3 - 0.3, sense 0.6, output 0.2, down 0.5 * 0.8 / 0.5
    assert stages.access_ns(p, 0.8) == pytest.approx(2 + 1 + 0.3 + 1.0 + 0.6 + 0.2 + 0.8, rel=1e-12)
    assert stages.bitline_ns(p) == pytest.approx(1.0)


def test_split_grows_with_current_and_stops_at_the_mux_limit():
    p = parameters()
    # 10 uA for 1 ns on 20 fF is 500 mV
    assert stages.split_mv(p, 1.0) == pytest.approx(500.0)
    assert stages.split_mv(p, 2.0) == pytest.approx(900.0)
    assert stages.split_mv(p, 1.0, cell_ua=5.0) == pytest.approx(250.0)


def test_gaussian_tail():
    assert stages.log10_tail(0.0) == pytest.approx(math.log10(0.5))
    assert stages.log10_tail(3.0) == pytest.approx(math.log10(1.3498980316e-3), abs=1e-6)
    # the asymptotic form, used from z = 30, is within 0.001 decades of the exact one there
    exact = math.log10(0.5 * math.erfc(30.0 / math.sqrt(2)))
    assert stages.log10_tail(30.0) == pytest.approx(exact, abs=1e-3)
    assert stages.log10_tail(60.0) < stages.log10_tail(30.0) - 500


def test_read_margin_takes_the_offset_mean_of_either_sign():
    # 10 uA for 1.1 ns on 20 fF gives 550 mV, and 1 uA of cell sigma 55 mV
    p = parameters(develop_ns=1.1)
    sigma = math.hypot(55.0, 10.0)
    assert stages.read_margin_sigma(p) == pytest.approx((550.0 - 2.0) / sigma)
    assert stages.read_margin_sigma(parameters(offset_mean_mv=2.0)) == pytest.approx((550.0 - 2.0) / sigma)
    assert stages.read_margin_sigma(parameters(offset_mean_mv=-40.0)) < stages.read_margin_sigma(p)


def test_read_margin_ignores_the_mux_limit():
    # the limit caps strong cells only, so the weak-cell tail is unchanged
    assert stages.read_margin_sigma(parameters(passed_mv=100.0)) == stages.read_margin_sigma(parameters())


def test_array_failure_is_256_reads():
    p = parameters(cell_ua=0.5, offset_sigma_mv=20.0, cell_sigma_ua=0.1)
    single = stages.read_fail_log10(p)
    assert stages.array_fail_log10(p) == pytest.approx(math.log10(1 - (1 - 10 ** single) ** 256), rel=1e-9)
    assert stages.array_fail_log10(parameters()) == pytest.approx(stages.read_fail_log10(parameters()) + math.log10(256))


def test_min_vddl_is_linear_in_temperature_and_the_worse_end_wins():
    cold_worse = parameters(threshold_cold_v=0.62, threshold_hot_v=0.50)
    hot_worse = parameters(threshold_cold_v=0.50, threshold_hot_v=0.62)
    assert stages.min_vddl_v(cold_worse, 35.0) == pytest.approx(0.56)
    for p in (cold_worse, hot_worse):
        assert max(stages.min_vddl_v(p, t) for t in (stages.COLD, stages.HOT)) == pytest.approx(0.62)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_alpha_power_fit_recovers_a_known_shifter():
    known = stages.Shifter(2.0, 0.45, 1.3)
    points = [(v, known.delay_ns(v)) for v in (0.8, 1.0, 1.3, 1.8)]
    fitted = alpha_power(points)
    assert fitted.vt == pytest.approx(0.45, abs=1e-3)
    assert fitted.alpha == pytest.approx(1.3, abs=1e-2)
    for v in (0.8, 1.2, 1.8):
        assert fitted.delay_ns(v) == pytest.approx(known.delay_ns(v), rel=1e-3)


@pytest.mark.parametrize("points", [
    [(0.8, 2.0), (1.0, 1.5)],
    [(0.8, 2.0), (1.0, math.nan), (1.3, 1.0)],
    [(0.8, 2.0), (1.0, -1.0), (1.3, 1.0)],
])
def test_alpha_power_fit_refuses_bad_points(points):
    with pytest.raises(FitError):
        alpha_power(points)


def test_mean_and_sigma_refuses_too_few_or_nan():
    assert mean_and_sigma([1.0, 3.0], "x") == pytest.approx((2.0, math.sqrt(2)))
    with pytest.raises(FitError):
        mean_and_sigma([1.0], "x")
    with pytest.raises(FitError):
        mean_and_sigma([1.0, math.nan], "x")


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

class Printed:
    """Stands in for the simulator with fixed printed values."""

    def __init__(self, found):
        self.found = found

    def run(self, name, deck, **conditions):
        return self.found


def core_output(first, second):
    names = ["clock_ns", "wordline_ns", "chain_ns", "develop_ns", "sense_ns", "output_ns", "core_ns", "split_mv"]
    found = {name: [first, second] for name in names}
    found["register_ns"] = [99.0, 0.4]
    return found


@pytest.mark.parametrize("first, second", [(3.0, 3.5), (3.5, 3.0)])
def test_core_takes_the_slower_read_in_either_order(first, second):
    assert bench.core_stages(Printed(core_output(first, second)))["core_ns"] == 3.5


def test_shifter_takes_clk_and_the_slower_down_edge():
    found = {"rise_ns": [2.0, 9.0, 9.0], "dout_rise_ns": [1.5], "dout_fall_ns": [1.7]}
    up, down = bench.shifter_points(Printed(found))
    assert up[0] == (0.8, 2.0)
    assert down[0] == (0.8, 1.7)
    found = {"rise_ns": [2.0], "dout_rise_ns": [1.9], "dout_fall_ns": [1.7]}
    assert bench.shifter_points(Printed(found))[1][0] == (0.8, 1.9)


def test_values_of_a_log():
    text = "offset_mv = -1.25\nthreshold_v = nan\nNo. of Data Rows : 12\nsplit_mv = 1e+03\n"
    found = bench.values(text)
    assert found["offset_mv"] == [-1.25]
    assert found["split_mv"] == [1000.0]
    with pytest.raises(bench.BenchError):
        bench.one(found, "threshold_v", "log")
    with pytest.raises(bench.BenchError):
        bench.one(found, "missing", "log")


def test_garbled_value_is_missing():
    found = bench.values("cell_ua = 1.2.3\n")
    with pytest.raises(bench.BenchError):
        bench.one(found, "cell_ua", "log")


def test_access_error():
    assert bench.access_error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert bench.access_error_pct(9.0, 10.0) == pytest.approx(10.0)


def test_failed_ngspice_log_fails_the_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 klu\n.temp 27\n.param vdd=1.8\n.param vddl=0.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    sim = bench.Simulator(header, netlist, tmp_path)
    assert ".param vddl=1.2" in sim.deck_header(vddl=1.2)
    assert ".temp 70" in sim.deck_header(temp=70)
    seeded = sim.deck_header(seed=7)
    assert ".param MC_MM_SWITCH=1" in seeded and ".option seed=7 klu" in seeded
    sim.header = ".param vdd=1.8\n"
    with pytest.raises(bench.BenchError):
        sim.deck_header(vddl=1.2)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "TCLK"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert bench.main() == 1
    assert "model bench failed" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def record(corner="tt", temp=27.0, vdd=1.8, **changes):
    return {"corner": corner, "temp": temp, "vdd": vdd, "model": parameters(**changes),
            "reads": {"0.8": [0, 10.0], "1.2": [0, 6.0], "1.8": [0, 5.0]}}


def test_records_mark_cells_without_an_access():
    from model import records
    # threshold 0.6 V at 0 C, 0.55 V at 70 C, so 0.573 V at 27 C
    assert records.access_cell(record(), 0.5) == "no conversion"
    assert records.access_cell(record(up=stages.Shifter(1.0, 0.65, 1.0)), 0.6) == "beyond the fit"
    assert records.access_cell(record(), 0.8) == f"{stages.access_ns(parameters(), 0.8):.2f}"


def test_records_need_every_corner_and_every_supply_point():
    from model import records
    with pytest.raises(records.RecordError):
        records.by_corner([record(corner) for corner in records.CORNERS[:-1]])
    with pytest.raises(records.RecordError):
        records.failure_table([record(vdd=1.62, temp=0.0), record(vdd=1.98, temp=70.0)])


def test_records_show_a_wrong_read_instead_of_its_error():
    from model import records
    corners = {corner: record(corner) for corner in records.CORNERS}
    corners["ss_cold"]["reads"]["1.2"] = [3, math.nan]
    table = records.comparison_table(corners)
    assert "3 bits wrong" in table


def under_signoff(folder, monkeypatch):
    """The settings that signoff gives a command bench, with an empty netlist."""
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n")
    for name, value in (("HEADER", header), ("NETLIST", header), ("DIR", folder), ("VDD", "1.8"),
                        ("TEMP", "27"), ("TCLK", "1e-7"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


@pytest.mark.parametrize("given, reads", [("0", False), ("0.0", False), ("1", True), (None, True)])
def test_bench_leaves_out_the_reads_only_when_told(tmp_path, monkeypatch, capsys, given, reads):
    under_signoff(tmp_path, monkeypatch)
    if given is None:
        monkeypatch.delenv("SIGNOFF_READS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_READS", given)
    runs = {"up": [], "down": [], "core": {}, "offset_mv": []}
    monkeypatch.setattr(bench, "characterise", lambda sim: (parameters(), runs))
    monkeypatch.setattr(bench, "macro_reads", lambda sim: {v: (0, 10.0) for v in bench.READ_VDDL})
    assert bench.main() == 0
    printed = capsys.readouterr().out
    assert ("access_error_pct" in printed) == reads
    assert "min_vddl_v = 0.6" in printed


@pytest.mark.parametrize("cold, hot", [(math.nan, 0.6), (0.6, math.nan)])
def test_bench_prints_no_minimum_vddl_without_a_threshold(tmp_path, monkeypatch, capsys, cold, hot):
    under_signoff(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_READS", "0")
    runs = {"up": [], "down": [], "core": {}, "offset_mv": []}
    chosen = parameters(threshold_cold_v=cold, threshold_hot_v=hot)
    monkeypatch.setattr(bench, "characterise", lambda sim: (chosen, runs))
    assert bench.main() == 0
    assert "min_vddl_v" not in capsys.readouterr().out
