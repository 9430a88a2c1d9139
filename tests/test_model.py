# ----------------------------------------------------------------------------
# test_model.py  known answers of the model and its bench
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import statistics
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from dahram import check, patterns, stimulus  # noqa: E402
from model import bench, netlist, stages  # noqa: E402
from model.fit import FitError, alpha_power, mean_and_sigma  # noqa: E402


def flat(microamps, low=0.0, high=2.0):
    return stages.Curve([low, high], [microamps, microamps])


def falling(decade_v=0.1, start_ua=100.0, top=1.5, points=151):
    """A current that falls a decade for every DECADE_V of threshold shift."""
    volts = [top * index / (points - 1) for index in range(points)]
    return stages.Curve(volts, [start_ua * 10 ** (-volt / decade_v) for volt in volts])


def parameters(**changes):
    values = dict(
        vddh=1.8, up=stages.Shifter(1.0, 0.4, 1.0), down=stages.Shifter(0.5, 0.3, 1.0),
        clock_ns=1.0, chain_stages=5, stage_ns=0.2, tail_ns=0.3, decode_ns=0.1, wordline_ff=20.0,
        driver=flat(100.0), bitline_ff=20.0, cell=flat(10.0),
        mux=stages.Curve([0.0, 0.7, 0.9, 1.8], [0.0, 0.0, 2.0, 100.0]), leak_ua=0.0,
        latches=[stages.Latch(800.0, 0.6, 0.02, 0.1), stages.Latch(800.0, 0.8, 0.02, 0.2)],
        access_shift=falling(), pulldown_shift=falling(), access_sigma_mv=30.0, pulldown_sigma_mv=40.0,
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


def test_curve_interpolates_and_refuses_bad_points():
    curve = stages.Curve([0.0, 1.0], [0.0, 10.0])
    assert curve.at(0.25) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        curve.at(1.5)
    with pytest.raises(ValueError):
        stages.Curve([1.0, 0.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        stages.Curve([0.0], [1.0])


def test_charge_is_capacitance_over_current():
    # 20 fF to 0.9 V on 10 uA is 1.8 ns
    assert stages.charge_ns(20.0, flat(10.0), 0.0, 0.9) == pytest.approx(1.8)
    # current halving across the swing: 20 fF * (0.45 / 10 + 0.45 / 5) = 2.7 ns
    halved = stages.Curve([0.0, 0.45, 0.4501, 2.0], [10.0, 10.0, 5.0, 5.0])
    assert stages.charge_ns(20.0, halved, 0.0, 0.9) == pytest.approx(2.7, rel=1e-3)
    assert stages.charge_ns(20.0, flat(0.0), 0.0, 0.9) == math.inf


def test_wordline_is_decode_then_the_driver_charging_the_wordline():
    # 0.1 ns, then 20 fF to 0.9 V on 100 uA
    assert stages.wordline_ns(parameters()) == pytest.approx(0.1 + 0.18)


def test_sae_is_stage_count_times_stage_delay_plus_tail():
    assert stages.sae_ns(parameters()) == pytest.approx(5 * 0.2 + 0.3)
    assert stages.sae_ns(parameters(chain_stages=3)) == pytest.approx(3 * 0.2 + 0.3)
    assert stages.develop_ns(parameters()) == pytest.approx(1.3 - 0.28)


def test_bitline_drop_is_cell_current_over_capacitance():
    # 10 uA for 1 ns on 20 fF is 500 mV, and nothing before the wordline
    assert stages.bitline_drop_mv(parameters(), 1.0) == pytest.approx(500.0, rel=1e-3)
    assert stages.bitline_drop_mv(parameters(cell=flat(5.0)), 1.0) == pytest.approx(250.0, rel=1e-3)
    assert stages.bitline_drop_mv(parameters(), -1.0) == 0.0
    # a bitline that discharges fully stops at 0 V
    assert stages.bitline_drop_mv(parameters(), 100.0) == pytest.approx(1800.0, rel=1e-3)


def test_split_stops_where_the_mux_passes_one_microamp():
    p = parameters()
    # 1 uA halfway between 0.7 V (0 uA) and 0.9 V (2 uA)
    assert stages.mux_stop_v(p) == pytest.approx(0.8)
    assert stages.split_mv(p, 1.0) == pytest.approx(500.0, rel=1e-3)
    assert stages.split_mv(p, 10.0) == pytest.approx(1000.0)
    with pytest.raises(ValueError):
        stages.mux_stop_v(parameters(mux=flat(0.5)))


def test_latch_resolves_in_its_time_constant():
    latch = stages.Latch(800.0, 0.6, 0.02, 0.1)
    assert latch.sense_ns(800.0) == pytest.approx(0.6)
    assert latch.sense_ns(80.0) == pytest.approx(0.6 + 0.02 * math.log(10))
    assert latch.sense_ns(1600.0) < 0.6


@pytest.mark.parametrize("order", [1, -1])
def test_sense_takes_the_slower_value_in_either_order(order):
    p = parameters()
    p.latches = p.latches[::order]
    split = stages.split_mv(p)
    assert stages.sense_output_ns(p) == pytest.approx(0.8 + 0.02 * math.log(800.0 / split) + 0.2)


def test_access_is_the_sum_of_stages():
    p = parameters()
    # up 2, clock 1, SAE 1.3, sense and output at 510 mV of split (10 uA for 1.02 ns on 20 fF),
    # down 0.5 * 0.8 / 0.5
    assert stages.split_mv(p) == pytest.approx(510.0, rel=1e-3)
    sense = 0.8 + 0.02 * math.log(800.0 / 510.0) + 0.2
    assert stages.access_ns(p, 0.8) == pytest.approx(2 + 1 + 1.3 + sense + 0.8, rel=1e-5)


def test_gaussian_tail():
    assert stages.log10_tail(0.0) == pytest.approx(math.log10(0.5))
    assert stages.log10_tail(3.0) == pytest.approx(math.log10(1.3498980316e-3), abs=1e-6)
    # the asymptotic form, used from z = 30, is within 0.001 decades of the exact one there
    exact = math.log10(0.5 * math.erfc(30.0 / math.sqrt(2)))
    assert stages.log10_tail(30.0) == pytest.approx(exact, abs=1e-3)
    assert stages.log10_tail(60.0) < stages.log10_tail(30.0) - 500


def test_shift_follows_the_current_down():
    curve = falling()
    # 100 uA falling a decade every 0.1 V reaches 1 uA at 0.2 V
    assert stages.shift_v(curve, 1.0) == pytest.approx(0.2, abs=1e-6)
    assert stages.shift_v(curve, 200.0) == 0.0
    assert stages.shift_v(curve, 1e-30) == math.inf


def test_needed_current_adds_the_other_rows_leak():
    p = parameters()
    # 100 mV on 20 fF in 1.02 ns of develop time, then 15 leaking rows
    assert stages.needed_ua(p, 100.0) == pytest.approx(100.0 * 20.0 / 1.02 / 1000)
    assert stages.needed_ua(parameters(leak_ua=0.1), 100.0) == pytest.approx(100.0 * 20.0 / 1.02 / 1000 + 1.5)


def test_cell_margin_is_the_distance_to_the_failing_line():
    p = parameters()
    shift = stages.shift_v(p.access_shift, stages.needed_ua(p, 50.0))
    expected = 1 / math.hypot(0.030 / shift, 0.040 / shift)
    assert stages.cell_margin_sigma(p, 50.0) == pytest.approx(expected)
    # a device that never stops the read leaves the other alone
    alone = parameters(pulldown_shift=flat(100.0, 0.0, 1.5))
    assert stages.cell_margin_sigma(alone, 50.0) == pytest.approx(shift / 0.030)


def test_read_margin_takes_the_offset_mean_of_either_sign():
    p = parameters(offset_sigma_mv=0.0)
    assert stages.read_margin_sigma(p) == pytest.approx(stages.cell_margin_sigma(p, 2.0), abs=1e-9)
    assert stages.read_margin_sigma(parameters(offset_mean_mv=2.0)) == stages.read_margin_sigma(parameters())
    assert stages.read_margin_sigma(parameters(offset_mean_mv=-40.0)) < stages.read_margin_sigma(parameters())


def test_read_margin_falls_with_an_early_sae_and_a_wider_offset():
    nominal = stages.read_margin_sigma(parameters())
    assert stages.read_margin_sigma(parameters(chain_stages=3)) < nominal - 0.3
    assert stages.read_margin_sigma(parameters(offset_sigma_mv=20.0)) < nominal
    # the offset takes the failure point off the cell's own margin at k = 0
    assert nominal < stages.cell_margin_sigma(parameters(), 2.0)


def test_array_failure_is_256_reads():
    weak = parameters(access_sigma_mv=150.0, pulldown_sigma_mv=150.0)
    single = stages.read_fail_log10(weak)
    assert single > -6
    assert stages.array_fail_log10(weak) == pytest.approx(math.log10(1 - (1 - 10 ** single) ** 256), rel=1e-9)
    assert stages.array_fail_log10(parameters()) == pytest.approx(stages.read_fail_log10(parameters()) + math.log10(256))


def test_min_vddl_is_linear_in_temperature_and_the_worse_end_wins():
    cold_worse = parameters(threshold_cold_v=0.62, threshold_hot_v=0.50)
    hot_worse = parameters(threshold_cold_v=0.50, threshold_hot_v=0.62)
    assert stages.min_vddl_v(cold_worse, 35.0) == pytest.approx(0.56)
    for p in (cold_worse, hot_worse):
        assert max(stages.min_vddl_v(p, t) for t in (stages.COLD, stages.HOT)) == pytest.approx(0.62)


def test_parameters_survive_their_record():
    p = parameters()
    assert stages.Parameters.from_dict(json.loads(json.dumps(p.as_dict()))) == p


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fixed", [0.0, 0.9])
def test_shifter_fit_recovers_a_known_shifter(fixed):
    known = stages.Shifter(0.2, 0.45, 2.5, fixed)
    points = [(v, known.delay_ns(v)) for v in bench.SHIFTER_VDDL]
    fitted = alpha_power(points, 0.45)
    assert fitted.alpha == pytest.approx(2.5, abs=1e-2)
    assert fitted.fixed_ns == pytest.approx(fixed, abs=1e-3)
    for v in (0.8, 1.2, 1.8):
        assert fitted.delay_ns(v) == pytest.approx(known.delay_ns(v), rel=1e-3)


def test_shifter_delay_adds_the_fixed_part():
    # 0.9 + 1 * 0.8 / (0.8 - 0.4)^1
    assert stages.Shifter(1.0, 0.4, 1.0, 0.9).delay_ns(0.8) == pytest.approx(2.9)


@pytest.mark.parametrize("points, vt", [
    ([(0.9, 2.0), (1.1, 1.5)], 0.45),
    ([(0.9, 2.0), (1.1, math.nan), (1.5, 1.0)], 0.45),
    ([(0.9, 2.0), (1.1, -1.0), (1.5, 1.0)], 0.45),
    ([(0.9, 2.0), (1.1, 1.5), (1.5, 1.0)], 0.95),
    ([(0.9, 2.0), (1.1, 1.5), (1.5, 1.0)], math.nan),
])
def test_shifter_fit_refuses_bad_points(points, vt):
    with pytest.raises(FitError):
        alpha_power(points, vt)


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


def test_shifter_takes_clk_and_the_slower_down_edge():
    found = {"rise_ns": [2.0, 9.0, 9.0], "dout_rise_ns": [1.5], "dout_fall_ns": [1.7]}
    up, down = bench.shifter_points(Printed(found))
    assert up[0] == (0.9, 2.0)
    assert down[0] == (0.9, 1.7)
    found = {"rise_ns": [2.0], "dout_rise_ns": [1.9], "dout_fall_ns": [1.7]}
    assert bench.shifter_points(Printed(found))[1][0] == (0.9, 1.9)


def test_shifters_are_fitted_away_from_the_compared_vddl():
    assert not set(bench.SHIFTER_VDDL) & set(bench.READ_VDDL)
    assert len(bench.SHIFTER_VDDL) >= 3


CELLS = """\
.subckt bitcell BL BLB WL VDDH VSS
XMNQ q qb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad='W * 0.29'
+ as='W * 0.29' m=1
XMAQ BL WL q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad='W * 0.29' as='W * 0.29' m=1
.ends
.subckt delay_chain IN OUT VDDP VSS
XMP1 n1 IN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.6 w=0.84
XMN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=0.42
XMP2 n2 n1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.6 w=0.84
XMP3 n3 n2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.6 w=0.84
XMP4 OUT n3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2
.ends
.subckt ls_up IN PD OUT VDDL VDDH VSS
XMN1 y d2 x VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1
.ends
.subckt ls_down IN OUT VDDL VSS
XMN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.5 nf=1
.ends
"""


def test_netlist_reads_sizes_in_either_case_and_across_continuations():
    devices = netlist.subcircuit(CELLS, "bitcell")
    access = netlist.find(devices, "xmaq")
    assert access.nodes == ["BL", "WL", "q", "VSS"]
    assert access.size("W") == 0.42 and access.size("l") == 0.15
    assert netlist.find(devices, "XMNQ").parameters["as"] == "'W * 0.29'"
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit(CELLS, "sense_amp")
    with pytest.raises(netlist.NetlistError):
        netlist.find(devices, "XMPQ")


def test_chain_counts_its_equal_stages_only():
    assert netlist.chain_stages(netlist.subcircuit(CELLS, "delay_chain")) == ["n1", "n2", "n3"]
    short = CELLS.replace("XMP2 n2 n1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.6", "XMP2 n2 n1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15")
    with pytest.raises(netlist.NetlistError):
        netlist.chain_stages(netlist.subcircuit(short, "delay_chain"))


def test_chain_deck_measures_every_stage_and_the_tail():
    count, deck = bench.chain_deck(netlist.subcircuit(CELLS, "delay_chain"))
    assert count == 3
    assert deck.count('echo "stage_ns') == 2
    assert "meas tran at2 when v(xdly.n3)" in deck
    assert "let tail = 1e9 * (sae_at - at2)" in deck


class Canned:
    """Stands in for the simulator with a printed log for each deck or generated text."""

    def __init__(self, folder, stage_lines=4, vt_lines=30):
        self.folder = folder
        self.decks, self.texts = [], []
        self.stage_lines, self.vt_lines = stage_lines, vt_lines

    def cells(self):
        return CELLS.replace("XMP4 OUT n3", "XMP3b n4 n3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.6 w=0.84\n"
                             "XMP3c n5 n4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.6 w=0.84\nXMP4 OUT n5")

    def run(self, name, deck, **conditions):
        self.decks.append(deck)
        if deck.endswith("model_blocks.sp"):
            table(self.folder / "model_driver.dat", ["driver_v", "driver_ua"], lambda v: 500.0 * (1.8 - v))
            return {"clock_ns": [1.1], "decode_ns": [0.14], "wordline_ff": [19.0],
                    "sense0_100_ns": [0.68], "sense0_800_ns": [0.64], "sense1_100_ns": [0.88],
                    "sense1_800_ns": [0.84], "output0_ns": [0.1], "output1_ns": [0.2]}
        if deck.endswith("model_bitline.sp"):
            names = ["bitline_v", "cell_ua", "access_v", "access_ua", "pulldown_v", "pulldown_ua", "mux_v", "mux_ua"]
            table(self.folder / "model_curves.dat", names, lambda v: 100.0 * 10 ** (-v / 0.1))
            return {"bitline_ff": [25.0], "leak_ua": [1e-6]}
        if deck.endswith("saoffset.sp"):
            return {"offset_mv": [-2.0 + conditions["seed"] % 3]}
        if deck.endswith("model_threshold.sp"):
            return {"threshold_v": [0.6]}
        vddl = conditions["vddl"]
        return {"rise_ns": [0.9 + 0.2 * vddl / (vddl - 0.45) ** 2.5], "dout_rise_ns": [1.0], "dout_fall_ns": [1.1]}

    def run_text(self, name, body, **conditions):
        self.texts.append(body)
        if name == "chain":
            return {"stage_ns": [0.2, 0.24][:1] * self.stage_lines, "tail_ns": [0.33]}
        return {"access_vt_mv": [600.0 + index for index in range(self.vt_lines)],
                "pulldown_vt_mv": [600.0 + 2 * index for index in range(self.vt_lines)],
                "up_vt_mv": [450.0 + index % 2 for index in range(self.vt_lines)],
                "down_vt_mv": [480.0 - index % 2 for index in range(self.vt_lines)]}


def table(path, names, current):
    lines = ["time " + " ".join(names)]
    for index in range(101):
        time, volts = index * 1.2e-9, 1.8 * index / 100
        row = []
        for name in names:
            row.append(volts if name.endswith("_v") else current(volts))
        lines.append(" ".join(f"{value:.9g}" for value in [time] + row))
    path.write_text("\n".join(lines) + "\n")


# a deck runs a read path if a column mux reaches a bitline whose cell has a live wordline,
# or if it holds the control, the decoder or the whole macro
WHOLE = re.compile(r"(?im)^\.include\s+\S*(control|decoder|array|dahram|model_read|model_core)\b|"
                   r"^x\S*\s.*\s(control|decoder|dahram)\s*$")


def read_paths(text):
    found = []
    lines = netlist.logical_lines(text)
    live_bitlines = set()
    for line in lines:
        fields = line.split()
        if fields[0][0].lower() == "x" and fields[-1] == "bitcell" and fields[3] != "0":
            live_bitlines |= {fields[1], fields[2]}
    for line in lines:
        fields = line.split()
        if fields[0][0].lower() == "x" and fields[-1] == "colmux" and live_bitlines & set(fields[1:5]):
            found.append(line)
    if WHOLE.search(text):
        found.append(WHOLE.search(text)[0])
    return found


def test_no_parameter_comes_from_a_read_path_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    sim = Canned(tmp_path)
    p, _ = bench.characterise(sim)
    assert p.chain_stages == 5 and p.stage_ns == pytest.approx(0.2)
    assert p.up.vt == pytest.approx(0.4505) and p.down.vt == pytest.approx(0.4795)
    assert p.access_sigma_mv == pytest.approx(statistics.stdev(range(30)))
    assert set(sim.decks) <= set(bench.PARAMETER_DECKS)
    for deck in bench.PARAMETER_DECKS:
        assert read_paths((bench.ROOT / deck).read_text()) == [], deck
    for text in sim.texts:
        assert read_paths(text) == []
    # the rule catches the decks that do run a read path
    for deck in ("benches/column.sp", "benches/model_read.sp", "benches/march.sp"):
        assert read_paths((bench.ROOT / deck).read_text()), deck


def test_characterise_fails_on_a_missing_print(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(bench.BenchError):
        bench.characterise(Canned(tmp_path, stage_lines=3))
    with pytest.raises(bench.BenchError):
        bench.characterise(Canned(tmp_path, vt_lines=29))


def test_latches_take_tau_from_the_two_splits():
    found = {"sense0_100_ns": [0.7], "sense0_800_ns": [0.6], "sense1_100_ns": [0.9],
             "sense1_800_ns": [0.85], "output0_ns": [0.1], "output1_ns": [0.2]}
    zero, one = bench.latches(found)
    assert zero.tau_ns == pytest.approx(0.1 / math.log(8))
    assert zero.sense_ns(100.0) == pytest.approx(0.7)
    assert one.output_ns == 0.2 and one.reference_ns == 0.85
    del found["output1_ns"]
    with pytest.raises(bench.BenchError):
        bench.latches(found)


def test_curve_of_a_table_rises_in_voltage_and_needs_points():
    columns = {"time": [0.0, 1.0, 2.0, 3.0] * 3, "v": [1.8, 1.2, 0.6, 0.0] * 3, "i": [9.0, 6.0, 3.0, 0.0] * 3}
    columns = {name: values[:4] for name, values in columns.items()}
    with pytest.raises(bench.BenchError):
        bench.curve(columns, "v", "i", 0.0, 3.0)
    columns = {"time": [0.1 * n for n in range(20)], "v": [1.8 - 0.09 * n for n in range(20)],
               "i": [10.0 - 0.5 * n for n in range(20)]}
    made = bench.curve(columns, "v", "i", 0.0, 2.0)
    assert made.volts[0] < made.volts[-1]
    assert made.at(1.8) == pytest.approx(10.0)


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
# Whole-macro reads
# ----------------------------------------------------------------------------

PERIOD = 1e-7


def vddl_at(t, vdd):
    """VDDL of the model read, each level clipped to VDDH, linear along a ramp."""
    corners = [(0.0, min(patterns.MODEL_VDDL[0], vdd))]
    for start, ramp, vddl in patterns.model_steps():
        corners += [(start * PERIOD, corners[-1][1]), ((start + ramp) * PERIOD, min(vddl, vdd))]
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return corners[-1][1]


def test_model_read_changes_every_bit_at_each_vddl_after_a_settled_step():
    sequence = patterns.model_read()
    assert tuple(sequence.phases) == bench.READ_VDDL
    contents = sequence.contents()
    for vddl, (start, stop) in sequence.phases.items():
        reads = [index for index in range(start, stop) if sequence.cycles[index].is_read]
        assert len(reads) == 2
        # the first read after the wake follows a cleared DOUT
        for index in reads[1:] if vddl == patterns.MODEL_VDDL[0] else reads:
            before = contents[sequence.cycles[index - 1].addr]
            assert before ^ sequence.cycles[index].expect == 0xFF, index
    assert not any(cycle.pd for cycle in sequence.cycles[2:])

    steps = patterns.model_steps()
    assert [vddl for _, _, vddl in steps] == list(patterns.MODEL_VDDL[1:])
    for (start, ramp, vddl), before in zip(steps, patterns.MODEL_VDDL):
        last = sequence.phases[before][1] - 1
        first = sequence.phases[vddl][0]
        # in cycles: the ramp starts after the last read's sample and settles before the next read
        assert patterns.sample_time(last, 1.0) < start
        assert start + ramp + patterns.MODEL_SETTLE <= patterns.rise_time(first, 1.0)
        # no pin moves on the ramp
        for index in range(math.floor(start) + 1, math.ceil(start + ramp)):
            assert sequence.cycles[index] == sequence.cycles[index - 1]


def spice_params(text, names):
    for line in text.splitlines():
        if line.startswith(".param "):
            for name, expression in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[7:]):
                names[name] = spice_value(expression, names)
    return names


def spice_value(token, names):
    return eval(token.strip("{}"), {"__builtins__": {}, "min": min}, names)


def pwl_sources(text, names):
    """Points of the pin, clock and VDDL sources of a deck text, in seconds and volts."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for name, inner in re.findall(r"(?m)^(vs_\w+|vvddl|vbench)\s+\w+\s+0\s+pwl\((.*?)\)\s*$", joined):
        tokens = [spice_value(token, names) for token in inner.split()]
        found[name] = list(zip(tokens[::2], tokens[1::2]))
    return found


def wave_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_model_stimulus_drives_every_pin_rail_to_rail_of_the_vddl_in_force(vdd):
    stimulus_text = (bench.ROOT / "tests/cases/model_stim.spice").read_text()
    supplies_text = (bench.ROOT / "benches/model_supplies.spice").read_text()
    names = spice_params(supplies_text, spice_params(stimulus_text, {"tclk": PERIOD, "vdd": vdd}))
    sources = pwl_sources(stimulus_text, names) | pwl_sources(supplies_text, names)
    assert sources["vbench"] == sources["vvddl"]
    stop = names["tstop"]
    times = [index * 0.1e-9 for index in range(round(stop / 0.1e-9) + 1)]
    for t in times:
        assert wave_at(sources["vvddl"], t) == pytest.approx(vddl_at(t, vdd), abs=1e-9)

    pins = [f"vs_{pin.lower()}" for pin in stimulus.PINS] + ["vs_clk"]
    for name in pins:
        points = sources[name]
        assert all(level == pytest.approx(0, abs=1e-12) or level == pytest.approx(vddl_at(t, vdd), abs=1e-9)
                   for t, level in points), name
        # high from one point to the next, a pin follows VDDL all the way
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 > 0.1 and v1 > 0.1:
                for t in (t0 + (t1 - t0) * share for share in (0.25, 0.5, 0.75)):
                    assert wave_at(points, t) == pytest.approx(vddl_at(t, vdd), abs=1e-9), (name, t)

    sequence = patterns.model_read()
    for index, cycle in enumerate(sequence.cycles):
        t = (index + 0.25) * PERIOD
        for pin in stimulus.PINS:
            expected = stimulus.pin_value(cycle, pin) * vddl_at(t, vdd)
            assert wave_at(sources[f"vs_{pin.lower()}"], t) == pytest.approx(expected, abs=1e-9)
        assert wave_at(sources["vs_clk"], t) == 0
        assert wave_at(sources["vs_clk"], t + PERIOD / 2) == pytest.approx(vddl_at(t + PERIOD / 2, vdd))


class Reads:
    """Stands in for the simulator with the model read's table, DOUT settling a set time after each edge."""

    def __init__(self, folder, vdd, delay_ns, high=lambda vddl: vddl, inverted=()):
        self.folder, self.vdd, self.delay_ns, self.high = folder, vdd, delay_ns, high
        self.inverted = inverted
        self.names = []

    def run(self, name, deck, **conditions):
        self.names.append((name, deck))
        sequence = patterns.model_read()
        cells = patterns.cell_values(sequence.preload)
        rows = ["cell q qb"]
        for index in range(patterns.ROWS * patterns.COLUMNS):
            value = cells[divmod(index, patterns.COLUMNS)] ^ (index in self.inverted)
            rows.append(f"{index} {self.vdd * value} {self.vdd * (1 - value)}")
        (self.folder / "preload.dat").write_text("\n".join(rows) + "\n")
        contents = sequence.contents()
        changes = [(0.0, 0)]
        for index, cycle in enumerate(sequence.cycles[2:], start=2):
            edge = patterns.rise_time(index, PERIOD)
            changes.append((edge + self.delay_ns(vddl_at(edge, self.vdd)) * 1e-9, contents[cycle.addr]))
        lines = ["time clk ready " + " ".join(check.DOUT)]
        step = 0.25e-9
        for row in range(round((len(sequence) + 0.5) * PERIOD / step) + 1):
            t = row * step
            vddl = vddl_at(t, self.vdd)
            cycle = t / PERIOD % 1
            clock = min(1.0, (cycle - 0.5) / 0.01) if cycle >= 0.5 else max(0.0, 1 - cycle / 0.01)
            word = [value for start, value in changes if start <= t][-1]
            douts = [self.high(vddl) * ((word >> int(name[4:])) & 1) for name in check.DOUT]
            lines.append(" ".join(f"{value:.9g}" for value in [t, clock * vddl, vddl] + douts))
        (self.folder / "model_read.dat").write_text("\n".join(lines) + "\n")
        return {}


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_macro_reads_time_each_vddl_from_one_run(tmp_path, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_TCLK", str(PERIOD))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    sim = Reads(tmp_path, vdd, lambda vddl: 2 + 8 / vddl)
    reads = bench.macro_reads(sim)
    assert sim.names == [("read", "benches/model_read.sp")]
    assert tuple(reads) == bench.READ_VDDL
    for vddl, (errors, access) in reads.items():
        assert errors == 0
        # the clock crosses VDDL/2 half way up its 1 ns edge
        assert access == pytest.approx(2 + 8 / min(vddl, vdd) - 0.5, abs=0.2)


def test_macro_reads_count_errors_at_the_levels_of_each_vddl(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TCLK", str(PERIOD))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # DOUT that tops out at 1 V is a 1 up to VDDL 1.2 V but undecided at 1.8 V
    reads = bench.macro_reads(Reads(tmp_path, 1.8, lambda vddl: 5.0, high=lambda vddl: min(vddl, 1.0)))
    assert reads[0.8] == (0, pytest.approx(4.5, abs=0.2))
    assert reads[1.2] == (0, pytest.approx(4.5, abs=0.2))
    errors, access = reads[1.8]
    assert errors == 8 and math.isnan(access)


def test_macro_reads_fail_on_a_cell_off_its_preload(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TCLK", str(PERIOD))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(check.CheckError, match="1 cells off their preload"):
        bench.macro_reads(Reads(tmp_path, 1.8, lambda vddl: 5.0, inverted=(130,)))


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
    runs = {"up": [], "down": [], "offset_mv": []}
    monkeypatch.setattr(bench, "characterise", lambda sim: (parameters(), runs))
    monkeypatch.setattr(bench, "column_split", lambda sim: 500.0)
    monkeypatch.setattr(bench, "macro_reads", lambda sim: {v: (0, 10.0) for v in bench.READ_VDDL})
    assert bench.main() == 0
    printed = capsys.readouterr().out
    assert ("access_error_pct" in printed) == reads
    assert "min_vddl_v = 0.6" in printed


@pytest.mark.parametrize("cold, hot", [(math.nan, 0.6), (0.6, math.nan)])
def test_bench_prints_no_minimum_vddl_without_a_threshold(tmp_path, monkeypatch, capsys, cold, hot):
    under_signoff(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_READS", "0")
    runs = {"up": [], "down": [], "offset_mv": []}
    chosen = parameters(threshold_cold_v=cold, threshold_hot_v=hot)
    monkeypatch.setattr(bench, "characterise", lambda sim: (chosen, runs))
    monkeypatch.setattr(bench, "column_split", lambda sim: 500.0)
    assert bench.main() == 0
    assert "min_vddl_v" not in capsys.readouterr().out


@pytest.mark.parametrize("slow_first", [True, False])
def test_bench_prints_the_worst_access_error_in_either_order(tmp_path, monkeypatch, capsys, slow_first):
    under_signoff(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_READS", raising=False)
    p = parameters()
    model = {vddl: stages.access_ns(p, vddl) for vddl in bench.READ_VDDL}
    # the transistors read 10 % and 2 % faster than the model at the two ends
    errors = [10.0, 0.0, 2.0] if slow_first else [2.0, 0.0, 10.0]
    reads = {vddl: (0, model[vddl] / (1 + error / 100)) for vddl, error in zip(bench.READ_VDDL, errors)}
    monkeypatch.setattr(bench, "characterise", lambda sim: (p, {"up": [], "down": [], "offset_mv": []}))
    monkeypatch.setattr(bench, "column_split", lambda sim: 500.0)
    monkeypatch.setattr(bench, "macro_reads", lambda sim: reads)
    assert bench.main() == 0
    printed = bench.values(capsys.readouterr().out)
    assert printed["access_error_pct"] == [pytest.approx(10.0, rel=1e-4)]
    assert printed["split_error_pct"] == [pytest.approx(2.0, rel=1e-3)]


def test_threshold_deck_drives_each_copy_at_its_current_per_square():
    deck = bench.vt_deck(CELLS)
    # 100 nA per square: 0.42 / 0.15 is 280 nA, 0.84 / 0.15 is 560 nA, into the gate-drain node
    assert "iaccess0 0 g_access0 280.0n" in deck
    assert "ipulldown29 0 g_pulldown29 560.0n" in deck
    assert "xup0 g_up0 g_up0 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3" in deck
    assert deck.count("echo \"down_vt_mv") == bench.VT_SAMPLES
    with pytest.raises(netlist.NetlistError):
        bench.vt_deck(CELLS.replace("XMAQ", "XMAX"))
