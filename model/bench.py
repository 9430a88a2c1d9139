# ----------------------------------------------------------------------------
# bench.py  model bench: block runs, fit, whole-macro reads
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dahram import check, patterns
from dahram.waves import WaveError, read_table
from model import stages
from model.fit import FitError, alpha_power, mean_and_sigma

ROOT = Path(__file__).resolve().parent.parent

SHIFTER_VDDL = (0.8, 1.0, 1.3, 1.8)
READ_VDDL = (0.8, 1.2, 1.8)
SAMPLES = 30

# lines of an ngspice log that void its results
FAILED = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|unknown subckt|unable to open|no such command", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if not value:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set; the model bench runs under signoff")
    return value


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def substitute(text, pattern, replacement, what):
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    if count != 1:
        raise BenchError(f"the sign-off header has no {what} line")
    return changed


class Simulator:
    def __init__(self, header, netlist, folder):
        self.header = Path(header).read_text()
        self.netlist = Path(netlist)
        self.folder = Path(folder)

    def deck_header(self, vddl=None, temp=None, seed=None):
        """The sign-off header at another VDDL, temperature or mismatch seed."""
        text = self.header
        if vddl is not None:
            text = substitute(text, r"^\.param vddl=.*$", f".param vddl={vddl}", "VDDL")
        if temp is not None:
            text = substitute(text, r"^\.temp .*$", f".temp {temp}", "temperature")
        if seed is not None:
            text = substitute(text, r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", "mismatch switch")
            text = substitute(text, r"^\.option seed=\d+", f".option seed={seed}", "seed")
        return text

    def run(self, name, deck, **conditions):
        """Run a bench deck's body after the header, kit cells and netlist; return its printed values."""
        body = (ROOT / deck).read_text().split("\n", 1)[1]
        # the drawn bank comes from the sign-off netlist
        body = re.sub(r"(?im)^\.include\s+spice/ls_bank\.spice\s*$", "", body)
        path = self.folder / f"{name}.sp"
        path.write_text(f"* {name}\n{self.deck_header(**conditions)}"
                        f".include {kit_cells()}\n.include {self.netlist}\n{body}")
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace")
        if done.returncode or FAILED.search(text):
            found = FAILED.search(text)
            raise BenchError(f"ngspice failed in {name} ({found[0].strip() if found else done.returncode}); see {log}")
        return values(text)


def values(text):
    found = {}
    for name, value in VALUE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        found.setdefault(name.lower(), []).append(number)
    return found


def one(found, name, where, index=-1):
    try:
        number = found[name][index]
    except (KeyError, IndexError):
        raise BenchError(f"{where} printed no {name}") from None
    if not math.isfinite(number):
        raise BenchError(f"{where} printed {name} = {number}")
    return number


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def shifter_points(sim):
    """CLK's up-shifter, rising, and the down-shifter's slower edge, at each VDDL."""
    up, down = [], []
    for vddl in SHIFTER_VDDL:
        found = sim.run(f"shifter_{tag(vddl)}", "benches/shifter.sp", vddl=vddl)
        where = f"the shifter run at VDDL {vddl} V"
        # the first pin printed is CLK
        up.append((vddl, one(found, "rise_ns", where, 0)))
        down.append((vddl, max(one(found, "dout_rise_ns", where), one(found, "dout_fall_ns", where))))
    return up, down


def core_stages(sim):
    """Stage times of the slower of the two reads of the VDDH read path."""
    found = sim.run("core", "benches/model_core.sp")
    names = ["clock_ns", "wordline_ns", "chain_ns", "develop_ns", "sense_ns", "output_ns", "core_ns", "split_mv"]
    reads = []
    for index in range(2):
        reads.append({name: one(found, name, f"read {index + 1} of the read path", index) for name in names})
    slower = max(reads, key=lambda read: read["core_ns"])
    slower["register_ns"] = one(found, "register_ns", "read 2 of the read path", 1)
    return slower


def thresholds(sim):
    """Conversion threshold at 0 and 70 C, nan where the shifters fail at the search's top of 1.2 V."""
    found = {}
    for temp in (stages.COLD, stages.HOT):
        printed = sim.run(f"threshold_{int(temp)}c", "benches/model_threshold.sp", temp=temp)
        if "threshold_v" not in printed:
            raise BenchError(f"the threshold run at {temp:g} C printed no threshold_v")
        found[temp] = printed["threshold_v"][-1]
    return found


def bitline(sim):
    nominal = sim.run("bitline", "benches/model_bitline.sp")
    currents = []
    for seed in range(1, SAMPLES + 1):
        printed = sim.run(f"bitline_seed{seed}", "benches/model_bitline.sp", seed=seed)
        currents.append(one(printed, "cell_ua", f"bitline sample {seed}"))
    sigma = mean_and_sigma(currents, "the cell current")[1]
    return one(nominal, "cell_ua", "the bitline run"), one(nominal, "bitline_ff", "the bitline run"), sigma


def offsets(sim):
    found = []
    for seed in range(1, SAMPLES + 1):
        printed = sim.run(f"offset_seed{seed}", "benches/saoffset.sp", seed=seed)
        found.append(one(printed, "offset_mv", f"offset sample {seed}"))
    return found


def characterise(sim):
    up, down = shifter_points(sim)
    core = core_stages(sim)
    threshold = thresholds(sim)
    cell_ua, bitline_ff, cell_sigma_ua = bitline(sim)
    offset = offsets(sim)
    offset_mean, offset_sigma = mean_and_sigma(offset, "the sense amplifier offset")
    parameters = stages.Parameters(
        vddh=float(setting("vdd")), up=alpha_power(up), down=alpha_power(down),
        clock_ns=core["clock_ns"], wordline_ns=core["wordline_ns"], chain_ns=core["chain_ns"],
        develop_ns=core["develop_ns"], sense_ns=core["sense_ns"], output_ns=core["output_ns"],
        cell_ua=cell_ua, cell_sigma_ua=cell_sigma_ua, bitline_ff=bitline_ff, passed_mv=core["split_mv"],
        offset_mean_mv=offset_mean, offset_sigma_mv=offset_sigma,
        threshold_cold_v=threshold[stages.COLD], threshold_hot_v=threshold[stages.HOT])
    runs = {"up": up, "down": down, "core": core, "offset_mv": offset}
    return parameters, runs


# ----------------------------------------------------------------------------
# Whole macro
# ----------------------------------------------------------------------------

def macro_read(sim, vddl):
    """Bits read wrong and the worst access of the model read on transistors, as the march measures it."""
    name = f"read_{tag(vddl)}"
    sim.run(name, "benches/model_read.sp", vddl=vddl)
    table = sim.folder / "model_read.dat"
    kept = sim.folder / f"{name}.dat"
    table.replace(kept)
    period = float(setting("tclk"))
    supply = min(vddl, float(setting("vdd")))
    sequence = patterns.model_read()
    found = check.waves(read_table(kept), ["clk", "ready"] + check.DOUT)
    douts = {name: found[name] for name in check.DOUT}
    errors = check.read_errors(sequence, douts, period, supply)
    if errors:
        return errors, math.nan
    times = check.access_times(sequence, found["clk"], douts, period, supply)
    if not times:
        raise BenchError(f"no read changed DOUT at VDDL {vddl} V")
    return 0, max(times) * 1e9


def tag(vddl):
    return f"{vddl:.1f}".replace(".", "v")


def access_error_pct(model_ns, macro_ns):
    return 100 * abs(model_ns - macro_ns) / macro_ns


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def macro_reads(sim):
    return {vddl: macro_read(sim, vddl) for vddl in READ_VDDL}


def main():
    try:
        sim = Simulator(setting("header"), setting("netlist"), setting("dir"))
    except (BenchError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # The whole-macro reads need nothing from the block runs, so they run
    # beside them, each as one more single-threaded ngspice. The records
    # leave them out, to sweep VDDH and temperature on the blocks alone.
    try:
        wanted = float(os.environ.get("SIGNOFF_READS", "1")) != 0
    except ValueError:
        print(f"model bench failed: SIGNOFF_READS is {os.environ['SIGNOFF_READS']!r}, not a number", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=1) as pool:
        reading = pool.submit(macro_reads, sim) if wanted else None
        try:
            parameters, runs = characterise(sim)
            reads = reading.result() if reading else {}
        except (BenchError, FitError, WaveError, check.CheckError, OSError) as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1

    # a threshold the search could not find leaves the minimum VDDL unprinted
    ends = [stages.min_vddl_v(parameters, temp) for temp in (stages.COLD, stages.HOT)]
    figures = {
        "min_vddl_v": max(ends) if all(map(math.isfinite, ends)) else math.nan,
        "split_mv": stages.split_mv(parameters, parameters.develop_ns),
        "offset_mean_mv": parameters.offset_mean_mv,
        "offset_sigma_mv": parameters.offset_sigma_mv,
        "read_margin_sigma": stages.read_margin_sigma(parameters),
        "read_fail_log10": stages.read_fail_log10(parameters),
        "array_fail_log10": stages.array_fail_log10(parameters),
    }
    for vddl in READ_VDDL:
        figures[f"model_access_ns_{tag(vddl)}"] = stages.access_ns(parameters, vddl)
    if reads:
        figures["read_errors"] = sum(errors for errors, _ in reads.values())
        for vddl, (_, access) in reads.items():
            figures[f"macro_access_ns_{tag(vddl)}"] = access
        # a read with wrong data times nothing, so the comparison is left unprinted
        if not figures["read_errors"]:
            figures["access_error_pct"] = max(access_error_pct(figures[f"model_access_ns_{tag(vddl)}"], access)
                                              for vddl, (_, access) in reads.items())

    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": float(setting("vdd")),
              "temp": float(setting("temp")), "parameters": parameters_dict(parameters), "runs": runs,
              "reads": {str(vddl): list(pair) for vddl, pair in reads.items()}, "figures": figures}
    (sim.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


def parameters_dict(parameters):
    fields = dict(vars(parameters))
    fields["up"], fields["down"] = vars(parameters.up), vars(parameters.down)
    return fields


if __name__ == "__main__":
    sys.exit(main())
