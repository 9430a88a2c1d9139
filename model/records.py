# ----------------------------------------------------------------------------
# records.py  model records too long for CI, as tables and plots
# ----------------------------------------------------------------------------

import argparse
import json
import math
import subprocess
import sys
import textwrap
from pathlib import Path

from model import stages
from model.bench import READ_VDDL
from model.stages import Parameters

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SWEEP_VDDL = [round(0.6 + 0.1 * step, 1) for step in range(13)]
SWEEP_TEMP = list(range(0, 71, 10))
COMMAND = "make records"


class RecordError(ValueError):
    pass


def load(path):
    record = json.loads(Path(path).read_text())
    record["model"] = Parameters.from_dict(record["parameters"])
    return record


def runs(folder):
    found = [load(path) for path in sorted(Path(folder).glob("spec/model/*/model.json"))]
    if not found:
        raise RecordError(f"no model bench run under {folder}")
    return found


def by_corner(records):
    found = {record["corner"]: record for record in records}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RecordError(f"no model bench run at {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def access_cell(record, vddl):
    """Model access time, or why there is none: below the shifters' threshold at this corner."""
    p = record["model"]
    if vddl < stages.min_vddl_v(p, record["temp"]):
        return "no conversion"
    access = stages.access_ns(p, vddl)
    if not math.isfinite(access):
        return "beyond the fit"
    return f"{access:.2f}"


def table(heading, rows):
    widths = [max(len(str(row[column])) for row in [heading] + rows) for column in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(heading, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def access_table(corners):
    rows = [[f"{vddl:.1f}"] + [access_cell(corners[name], vddl) for name in CORNERS] for vddl in SWEEP_VDDL]
    return table(["VDDL (V)"] + CORNERS, rows)


def comparison_table(corners):
    rows = []
    for name in CORNERS:
        record = corners[name]
        for vddl in READ_VDDL:
            pair = record["reads"].get(str(vddl))
            if not pair:
                raise RecordError(f"the run at {name} has no whole-macro read at {vddl} V")
            errors, macro = pair
            model = stages.access_ns(record["model"], vddl)
            if errors:
                rows.append([name, f"{vddl:.1f}", f"{model:.2f}", f"{errors} bits wrong", "none"])
            else:
                rows.append([name, f"{vddl:.1f}", f"{model:.2f}", f"{macro:.2f}", f"{100 * (model - macro) / macro:+.1f}"])
    return table(["corner", "VDDL (V)", "model (ns)", "transistors (ns)", "error (%)"], rows)


def failure_table(supply):
    points = sorted({(record["vdd"], record["temp"]) for record in supply})
    vdds = sorted({vdd for vdd, _ in points})
    temps = sorted({temp for _, temp in points})
    found = {(record["vdd"], record["temp"]): record["model"] for record in supply}
    rows = []
    for vdd in vdds:
        row = [f"{vdd:.2f}"]
        for temp in temps:
            p = found.get((vdd, temp))
            if p is None:
                raise RecordError(f"no block run at VDDH {vdd} V and {temp} C")
            row.append(f"{stages.array_fail_log10(p):.0f} ({stages.read_margin_sigma(p):.1f})")
        rows.append(row)
    return table(["VDDH (V)"] + [f"{temp:g} C" for temp in temps], rows)


def min_vddl_table(corners):
    rows = [[f"{temp}"] + [f"{stages.min_vddl_v(corners[name]['model'], temp):.3f}" for name in CORNERS]
            for temp in SWEEP_TEMP]
    return table(["temperature (C)"] + CORNERS, rows)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_access(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for name in [name for name in CORNERS if name in corners]:
        record = corners[name]
        p = record["model"]
        threshold = stages.min_vddl_v(p, record["temp"])
        fitted = [0.9 + 0.01 * step for step in range(81)]
        line, = axes.plot(fitted, [stages.access_ns(p, vddl) for vddl in fitted], label=name)
        # outside 0.9 to 1.7 V the shifter fits are extrapolated, so dashed
        for outside in ([0.6 + 0.01 * step for step in range(31)], [1.7 + 0.01 * step for step in range(11)]):
            outside = [vddl for vddl in outside if vddl >= threshold and math.isfinite(stages.access_ns(p, vddl))]
            axes.plot(outside, [stages.access_ns(p, vddl) for vddl in outside], "--", color=line.get_color())
        points = [(float(vddl), pair[1]) for vddl, pair in record["reads"].items() if not pair[0]]
        axes.plot([vddl for vddl, _ in points], [ns for _, ns in points], "o", color=line.get_color(), markersize=4)
    axes.axhline(40, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("VDDL (V)")
    axes.set_ylabel("access time (ns)")
    axes.set_ylim(0, 42)
    axes.grid(alpha=0.3)
    axes.legend(title="lines: model, dots: transistors", fontsize=7, title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "model/records.py"})


def plot_min_vddl(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.2), dpi=110)
    for name in CORNERS:
        axes.plot(SWEEP_TEMP, [stages.min_vddl_v(corners[name]["model"], temp) for temp in SWEEP_TEMP], label=name)
    axes.axhline(0.8, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("minimum VDDL (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "model/records.py"})


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=False)
    if done.returncode:
        raise RecordError("git describe failed, so the records would name no commit")
    return done.stdout.strip()


def document(corners, supply, made):
    title = "Model records"
    parts = [
        "..  Generated by model/records.py; do not edit.",
        "",
        "=" * len(title), title, "=" * len(title), "",
        f"These records come from the model, fitted by the model bench at each corner in the runs of "
        f"``{COMMAND}``, and were written at commit {made}. Every parameter of a corner comes from block "
        "simulations at that corner, on schematics with the extracted shifter bank.",
        "",
        "1 Access time against VDDL", "==========================", "",
        "The table below gives the model's access time in ns. The shifter fits come from 0.9, 1.1, 1.5 and "
        "1.7 V, so the times below 0.9 V and above 1.7 V extrapolate them. Below a corner's conversion threshold the up-shifters "
        "do not switch (no conversion), and where VDDL is under the threshold voltage of a fit the fit "
        "gives no delay (beyond the fit).",
        "", access_table(corners), "",
        "The model is checked against whole-macro reads on transistors at three VDDL values, "
        "as the table below shows.",
        "", comparison_table(corners), "",
        "2 Read failure against VDDH and temperature", "===========================================", "",
        "The table below gives log10 of the probability that a read of any of the 256 cells fails, at the "
        "typical process, with the read margin in sigma in parentheses.",
        "", failure_table(supply), "",
        "3 Minimum VDDL against temperature", "==================================", "",
        "The table below gives the lowest VDDL in volts at which the up-shifters convert, linear between "
        "the model bench's threshold runs at 0 and 70 C.",
        "", min_vddl_table(corners), "",
    ]
    return "\n".join(textwrap.fill(part, 76) if len(part) > 76 and "  " not in part else part for part in parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model records from model bench runs")
    parser.add_argument("corners", help="signoff sim output of the model bench at the five corners")
    parser.add_argument("supply", nargs="*",
                        help="signoff sim output of the model bench's blocks over VDDH and temperature")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--access-plot", metavar="PATH",
                        help="only plot the access time of the corners in the folders given, to PATH")
    arguments = parser.parse_args(argv)
    if arguments.access_plot:
        try:
            found = {}
            for folder in [arguments.corners] + arguments.supply:
                found.update({record["corner"]: record for record in runs(folder)})
            plot_access(found, arguments.access_plot)
        except (RecordError, KeyError, OSError, json.JSONDecodeError) as error:
            print(f"records failed: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments.supply) != 1:
        parser.error("give the folder of the five corners and the folder of the supply sweep")
    arguments.supply = arguments.supply[0]
    try:
        corners = by_corner(runs(arguments.corners))
        supply = runs(arguments.supply)
        text = document(corners, supply, commit())
    except (RecordError, KeyError, OSError, json.JSONDecodeError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1
    doc = Path(arguments.doc)
    (doc / "records.rst").write_text(text)
    plot_access(corners, doc / "access_vddl.png")
    plot_min_vddl(corners, doc / "min_vddl.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
