#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py  shifter, butterfly, offset and power plots
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.records import CORNERS, RecordError, by_corner, runs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = (5.5, 3.4)
DPI = 110
PLOTS = ("shifter", "offset", "butterfly", "power")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "scripts/datasheet_plots.py"})
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Shifters and offset, from the model bench
# ----------------------------------------------------------------------------

def shifter_plot(corners, path):
    figure, (up, down) = pyplot.subplots(1, 2, figsize=(7.0, 3.2), dpi=DPI, sharex=True)
    for name in CORNERS:
        record = corners[name]
        for axes, key in ((up, "up"), (down, "down")):
            points = record["runs"][key]
            fit = record["model"].up if key == "up" else record["model"].down
            sweep = [0.8 + 0.01 * step for step in range(101)]
            line, = axes.plot(sweep, [fit.delay_ns(vddl) for vddl in sweep], label=name)
            axes.plot([vddl for vddl, _ in points], [ns for _, ns in points], "o", color=line.get_color(), markersize=4)
    up.set_title("CLK up-shifter, rising", fontsize=9)
    down.set_title("DOUT0 down-shifter, slower edge", fontsize=9)
    for axes in (up, down):
        axes.set_xlabel("VDDL (V)")
        axes.grid(alpha=0.3)
    up.set_ylabel("delay (ns)")
    up.legend(fontsize=7)
    save(figure, path)


def offset_plot(corners, path):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    bins = [-30 + 2.5 * step for step in range(25)]
    samples = [corners[name]["runs"]["offset_mv"] for name in CORNERS]
    labels = [f"{name}, sigma {corners[name]['model'].offset_sigma_mv:.1f} mV" for name in CORNERS]
    axes.hist(samples, bins=bins, stacked=True, label=labels)
    axes.set_xlabel("sense amplifier offset (mV)")
    axes.set_ylabel("samples, 30 at each corner")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


# ----------------------------------------------------------------------------
# Butterfly, from the read SNM bench at tt
# ----------------------------------------------------------------------------

def butterfly(folder):
    """Run the SNM deck once, nominal, with the header and cells of the model bench's tt run."""
    folder = Path(folder).resolve()
    body = (ROOT / "benches/snm.sp").read_text().split("\n", 1)[1]
    body = body.replace("rusage time\n", "rusage time\nwrdata butterfly.dat dc1.v(xcell.qb) dc1.v(xcell.q) v(xcell.qb) v(xcell.q)\n", 1)
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work, "butterfly.sp")
        deck.write_text(f"* butterfly\n{Path(folder, 'header.spice').read_text()}"
                        f".include {Path(folder, 'cells.spice')}\n{body}")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent.parent.parent / "spice"),
                                       PDK="sky130A"))
        found = re.search(r"read_snm_mv = (\S+)", done.stdout)
        table = Path(work, "butterfly.dat")
        if done.returncode or not found or not table.exists():
            raise RecordError(f"the butterfly run failed: {done.stdout[-400:]}")
        rows = [[float(value) for value in line.split()] for line in table.read_text().split("\n")[1:] if line.strip()]
    return rows, float(found[1])


def butterfly_plot(folder, path):
    rows, snm = butterfly(folder)
    figure, axes = pyplot.subplots(figsize=(4.0, 3.8), dpi=DPI)
    # wrdata gives each vector as a (sweep, value) pair of columns
    axes.plot([row[1] for row in rows], [row[3] for row in rows], label="inverter driving qb")
    axes.plot([row[5] for row in rows], [row[7] for row in rows], label="inverter driving q")
    axes.set_xlabel("qb (V)")
    axes.set_ylabel("q (V)")
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.set_title(f"read butterfly, tt, VDDH 1.8 V: SNM {snm:.0f} mV", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, path)


# ----------------------------------------------------------------------------
# Power, from the power and power-down benches
# ----------------------------------------------------------------------------

def figures_of(folder, name):
    """{VDDL: value} of one printed figure over the run folders of a bench."""
    found = {}
    for log in Path(folder).glob("spec/*/*/*.log"):
        match = re.search(r"vddl_([0-9.]+)", log.parent.name)
        value = re.search(rf"^{name} = (\S+)", log.read_text(errors="replace"), re.M)
        if match and value:
            found[float(match[1])] = float(value[1])
    if len(found) < 2:
        raise RecordError(f"fewer than two runs under {folder} print {name}")
    return dict(sorted(found.items()))


def power_plot(records, path):
    power = figures_of(Path(records, "power"), "total_uw")
    down = figures_of(Path(records, "pdcurrent"), "total_ua")
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.0, 3.0), dpi=DPI)
    left.plot(list(power), list(power.values()), "o-")
    left.axhline(100, color="black", linestyle="--", linewidth=0.8)
    left.set_title("power, tt, 10 MHz random accesses", fontsize=9)
    left.set_ylabel("VDDH + VDDL power (uW)")
    right.plot(list(down), list(down.values()), "o-")
    right.axhline(3, color="black", linestyle="--", linewidth=0.8)
    right.set_title("power-down current, ff_hot", fontsize=9)
    right.set_ylabel("VDDH + VDDL current (uA)")
    for axes in (left, right):
        axes.set_xlabel("VDDL (V)")
        axes.set_ylim(bottom=0)
        axes.grid(alpha=0.3)
    save(figure, path)
    return power, down


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the records' runs")
    parser.add_argument("records", help="folder of make records and the power runs")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--only", choices=PLOTS, help="draw one plot, from the runs it needs alone")
    arguments = parser.parse_args()
    doc = Path(arguments.doc)
    wanted = {arguments.only} if arguments.only else set(PLOTS)
    power, down = {}, {}
    try:
        if wanted & {"shifter", "offset"}:
            corners = by_corner(runs(Path(arguments.records, "corners")))
        if "shifter" in wanted:
            shifter_plot(corners, doc / "shifter_delay.png")
        if "offset" in wanted:
            offset_plot(corners, doc / "sa_offset.png")
        if "butterfly" in wanted:
            butterfly_plot(Path(arguments.records, "corners/spec/model/tt"), doc / "snm_butterfly.png")
        if "power" in wanted:
            power, down = power_plot(arguments.records, doc / "power_vddl.png")
    except (RecordError, KeyError, OSError, ValueError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1
    for vddl, value in power.items():
        print(f"power at VDDL {vddl} V: {value:.1f} uW")
    for vddl, value in down.items():
        print(f"power-down current at VDDL {vddl} V: {value:.3f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
