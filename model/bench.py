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
from model import netlist, stages
from model.fit import FitError, alpha_power, mean_and_sigma

ROOT = Path(__file__).resolve().parent.parent

# fitted away from the compared VDDL values, so the comparison tests the fit
SHIFTER_VDDL = (0.9, 1.1, 1.5, 1.7)
READ_VDDL = patterns.MODEL_VDDL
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
        self.cpu_s = {}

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
        # the drawn bank and core come from the sign-off netlist
        body = re.sub(r"(?im)^\.include\s+spice/(ls_bank|core)\.spice\s*$", "", body)
        return self.run_text(name, body, **conditions)

    def run_text(self, name, body, **conditions):
        path = self.folder / f"{name}.sp"
        path.write_text(f"* {name}\n{self.deck_header(**conditions)}"
                        f".include {kit_cells()}\n.include {self.netlist}\n{body}")
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            # wait4 gives this run's own processor time, while the reads run beside it
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = code = os.waitstatus_to_exitcode(status)
        self.cpu_s[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        if code or FAILED.search(text):
            found = FAILED.search(text)
            raise BenchError(f"ngspice failed in {name} ({found[0].strip() if found else code}); see {log}")
        return values(text)

    def cells(self):
        """The cells' netlist as one text, its includes read in place."""
        return expand(self.netlist)


def expand(path, depth=0):
    if depth > 10:
        raise BenchError(f"includes nest too deep at {path}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        found = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if found:
            included = Path(found[1]) if Path(found[1]).is_absolute() else path.parent / found[1]
            if included.name.startswith("sky130_fd_sc_hd") or "libs.tech" in str(included):
                continue
            lines.append(expand(included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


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

# Decks whose printed values become parameters. None of them simulates the
# control, the decoder driving a wordline, or a read through a column.
PARAMETER_DECKS = ("benches/shifter.sp", "benches/model_blocks.sp", "benches/model_bitline.sp",
                   "benches/saoffset.sp", "benches/model_threshold.sp")

VT_SAMPLES = 30
VT_SEED = 1
# drain current per square at which a device's threshold is read
VT_CURRENT_NA = 100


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


def curve(table, volts, microamps, start, stop):
    """A current curve from the rows of a table between two times, in rising voltage."""
    points = {}
    for time, volt, current in zip(table["time"], table[volts], table[microamps]):
        if start <= time <= stop:
            points.setdefault(round(volt, 6), current)
    if len(points) < 10:
        raise BenchError(f"the curve {microamps} has {len(points)} points")
    ordered = sorted(points)
    return stages.Curve(ordered, [points[volt] for volt in ordered])


def read_columns(path, names):
    try:
        table = read_table(path)
    except WaveError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    return table


def latches(found):
    """A latch for each value read, from its SAE-to-QB times at 100 and 800 mV of split."""
    made = []
    for value in (0, 1):
        where = f"the sense block reading {value}"
        small = one(found, f"sense{value}_100_ns", where)
        large = one(found, f"sense{value}_800_ns", where)
        made.append(stages.Latch(reference_mv=800.0, reference_ns=large, tau_ns=(small - large) / math.log(8),
                                 output_ns=one(found, f"output{value}_ns", where)))
    return made


def blocks(sim):
    found = sim.run("blocks", "benches/model_blocks.sp")
    table = read_columns(sim.folder / "model_driver.dat", ["time", "driver_v", "driver_ua"])
    return {"clock_ns": one(found, "clock_ns", "the block run"),
            "decode_ns": one(found, "decode_ns", "the block run"),
            "wordline_ff": one(found, "wordline_ff", "the block run"),
            "driver": curve(table, "driver_v", "driver_ua", 10e-9, 110e-9),
            "latches": latches(found)}


def bitline(sim):
    found = sim.run("bitline", "benches/model_bitline.sp")
    names = ["time", "bitline_v", "cell_ua", "access_v", "access_ua", "pulldown_v", "pulldown_ua", "mux_v", "mux_ua"]
    table = read_columns(sim.folder / "model_curves.dat", names)
    return {"bitline_ff": one(found, "bitline_ff", "the bitline run"),
            "leak_ua": one(found, "leak_ua", "the bitline run"),
            "cell": curve(table, "bitline_v", "cell_ua", 10e-9, 110e-9),
            "access_shift": curve(table, "access_v", "access_ua", 10e-9, 110e-9),
            "pulldown_shift": curve(table, "pulldown_v", "pulldown_ua", 10e-9, 110e-9),
            "mux": curve(table, "mux_v", "mux_ua", 10e-9, 110e-9)}


def chain_deck(devices):
    """The delay chain alone from an ideal WLEN edge into the SAE gate and its load."""
    outputs = netlist.chain_stages(devices)
    lines = ["vvddp vddp 0 {vdd}", "vedge edge_src 0 pwl(0 0 2n 0 2.3n {vdd})",
             "xdwlen edge_src 0 0 vddp vddp wlen sky130_fd_sc_hd__buf_4",
             "xdly wlen sae_d vddp 0 delay_chain",
             "xsae 0 sae_d 0 0 vddp vddp sae sky130_fd_sc_hd__and2b_2",
             "xsa vddp vddp sae 0 q qb vddp 0 sense_amp",
             "cw_sae sae 0 6f", "cl_sae sae 0 42f", "cw_wlen wlen 0 4f",
             ".csparam half = {vdd / 2}", ".control",
             "save " + " ".join(f"xdly.{node}" for node in outputs) + " sae",
             "tran 10p 30n", "rusage time"]
    for index, node in enumerate(outputs):
        lines.append(f"meas tran at{index} when v(xdly.{node})=$&half cross=1")
    lines.append("meas tran sae_at when v(sae)=$&half rise=1")
    for index in range(1, len(outputs)):
        lines += [f"let stage = 1e9 * (at{index} - at{index - 1})", "echo \"stage_ns = $&stage\""]
    lines += [f"let tail = 1e9 * (sae_at - at{len(outputs) - 1})", "echo \"tail_ns = $&tail\"", ".endc", ".end"]
    return len(outputs), "\n".join(lines) + "\n"


def chain(sim, cells):
    count, deck = chain_deck(netlist.subcircuit(cells, "delay_chain"))
    found = sim.run_text("chain", deck)
    if len(found.get("stage_ns", [])) != count - 1:
        raise BenchError(f"the chain run printed {len(found.get('stage_ns', []))} stage delays, not {count - 1}")
    stage = mean_and_sigma(found["stage_ns"], "the chain's stage delay")[0] if count > 2 else found["stage_ns"][0]
    return {"chain_stages": count, "stage_ns": stage, "tail_ns": one(found, "tail_ns", "the chain run")}


# devices whose constant-current threshold the model takes: the cell's
# access and pull-down for their sigma, and the VDDL input of each shifter
# (ls_up's mirror input, driven from VDDL, and ls_down's first n-device)
VT_DEVICES = (("access", "bitcell", "XMAQ"), ("pulldown", "bitcell", "XMNQ"),
              ("up", "ls_up", "XMN1"), ("down", "ls_down", "XMN1"))


def vt_deck(cells):
    """Copies of each device, diode-connected at a fixed current per square, so their gates read the threshold."""
    lines = []
    for role, cell, name in VT_DEVICES:
        item = netlist.find(netlist.subcircuit(cells, cell), name)
        if "nfet" not in item.model:
            raise BenchError(f"{cell} {name} is not an n-device")
        parameters = item.text.split(item.model, 1)[1]
        current = VT_CURRENT_NA * item.size("W") / item.size("L")
        for index in range(VT_SAMPLES):
            node = f"g_{role}{index}"
            lines += [f"x{role}{index} {node} {node} 0 0 {item.model}{parameters}", f"i{role}{index} 0 {node} {current}n"]
    lines += [".control", "op", "rusage time"]
    for role, _, _ in VT_DEVICES:
        for index in range(VT_SAMPLES):
            lines += [f"let vgs = 1000 * v(g_{role}{index})", f"echo \"{role}_vt_mv = $&vgs\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_thresholds(sim, cells):
    """Threshold mean and sigma of each device in VT_DEVICES, from one fixed-seed mismatch run."""
    try:
        deck = vt_deck(cells)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    found = sim.run_text("vt", deck, seed=VT_SEED)
    made = {}
    for role, _, _ in VT_DEVICES:
        values = found.get(f"{role}_vt_mv", [])
        if len(values) != VT_SAMPLES:
            raise BenchError(f"the threshold run printed {len(values)} {role} devices, not {VT_SAMPLES}")
        made[role] = mean_and_sigma(values, f"the {role} threshold")
    return made


def thresholds(sim):
    """Conversion threshold at 0 and 70 C, nan where the shifters fail at the search's top of 1.2 V."""
    found = {}
    for temp in (stages.COLD, stages.HOT):
        printed = sim.run(f"threshold_{int(temp)}c", "benches/model_threshold.sp", temp=temp)
        if "threshold_v" not in printed:
            raise BenchError(f"the threshold run at {temp:g} C printed no threshold_v")
        found[temp] = printed["threshold_v"][-1]
    return found


def offsets(sim):
    found = []
    for seed in range(1, SAMPLES + 1):
        printed = sim.run(f"offset_seed{seed}", "benches/saoffset.sp", seed=seed)
        found.append(one(printed, "offset_mv", f"offset sample {seed}"))
    return found


def characterise(sim):
    cells = sim.cells()
    up, down = shifter_points(sim)
    threshold = thresholds(sim)
    offset = offsets(sim)
    offset_mean, offset_sigma = mean_and_sigma(offset, "the sense amplifier offset")
    devices = device_thresholds(sim, cells)
    try:
        parameters = stages.Parameters(
            vddh=float(setting("vdd")),
            up=alpha_power(up, devices["up"][0] / 1000), down=alpha_power(down, devices["down"][0] / 1000),
            access_sigma_mv=devices["access"][1], pulldown_sigma_mv=devices["pulldown"][1],
            **blocks(sim), **chain(sim, cells), **bitline(sim),
            offset_mean_mv=offset_mean, offset_sigma_mv=offset_sigma,
            threshold_cold_v=threshold[stages.COLD], threshold_hot_v=threshold[stages.HOT])
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    runs = {"up": up, "down": down, "offset_mv": offset}
    return parameters, runs


def column_split(sim):
    """Split at SAE of the column bench's nominal read, against which the model's split is checked."""
    found = sim.run("column", "benches/column.sp")
    return one(found, "split_mv", "the column run")


# ----------------------------------------------------------------------------
# Whole macro
# ----------------------------------------------------------------------------

def macro_read(sim):
    """Waves of the model read on transistors: a wake, then two reads at each VDDL in turn."""
    sim.run("read", "benches/model_read.sp")
    check.check_preload(patterns.model_read(), read_table(sim.folder / "preload.dat"), float(setting("vdd")))
    return check.waves(read_table(sim.folder / "model_read.dat"), ["clk", "ready"] + check.DOUT)


def read_figures(sequence, found, vddl):
    """Bits read wrong and the worst access at one VDDL, as the march measures them, at that VDDL's levels."""
    period = float(setting("tclk"))
    supply = min(vddl, float(setting("vdd")))
    douts = {name: found[name] for name in check.DOUT}
    errors = check.read_errors(sequence, douts, period, supply, vddl)
    if errors:
        return errors, math.nan
    times = check.access_times(sequence, found["clk"], douts, period, supply, vddl)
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
    sequence = patterns.model_read()
    found = macro_read(sim)
    return {vddl: read_figures(sequence, found, vddl) for vddl in READ_VDDL}


def main():
    try:
        sim = Simulator(setting("header"), setting("netlist"), setting("dir"))
    except (BenchError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # The whole-macro reads need nothing from the block runs, so they run
    # beside them as one more single-threaded ngspice. The records leave
    # them out, to sweep VDDH and temperature on the blocks alone.
    try:
        wanted = float(os.environ.get("SIGNOFF_READS", "1")) != 0
    except ValueError:
        print(f"model bench failed: SIGNOFF_READS is {os.environ['SIGNOFF_READS']!r}, not a number", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=1) as pool:
        reading = pool.submit(macro_reads, sim) if wanted else None
        try:
            parameters, runs = characterise(sim)
            column = column_split(sim)
            reads = reading.result() if reading else {}
        except (BenchError, FitError, WaveError, check.CheckError, OSError) as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1

    # a threshold the search could not find leaves the minimum VDDL unprinted
    ends = [stages.min_vddl_v(parameters, temp) for temp in (stages.COLD, stages.HOT)]
    figures = {
        "min_vddl_v": max(ends) if all(map(math.isfinite, ends)) else math.nan,
        "wordline_ns": stages.wordline_ns(parameters),
        "sae_ns": stages.sae_ns(parameters),
        "develop_ns": stages.develop_ns(parameters),
        "split_mv": stages.split_mv(parameters),
        "column_split_mv": column,
        "split_error_pct": 100 * (stages.split_mv(parameters) - column) / column,
        "access_sigma_mv": parameters.access_sigma_mv,
        "pulldown_sigma_mv": parameters.pulldown_sigma_mv,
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
              "temp": float(setting("temp")), "parameters": parameters.as_dict(), "runs": runs,
              "reads": {str(vddl): list(pair) for vddl, pair in reads.items()}, "figures": figures,
              "cpu_s": sim.cpu_s}
    (sim.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
