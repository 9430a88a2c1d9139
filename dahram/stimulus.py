# ----------------------------------------------------------------------------
# stimulus.py  PWL sources and array preloads for bench decks
# ----------------------------------------------------------------------------

from dahram import patterns

PINS = ["PD", "WE", "A4", "A3", "A2", "A1", "A0",
        "DIN7", "DIN6", "DIN5", "DIN4", "DIN3", "DIN2", "DIN1", "DIN0",
        "WM7", "WM6", "WM5", "WM4", "WM3", "WM2", "WM1", "WM0"]

EDGE = 1e-9


def pin_value(cycle, pin):
    if pin == "PD":
        return cycle.pd
    if pin == "WE":
        return cycle.we
    if pin.startswith("A"):
        return (cycle.addr >> int(pin[1:])) & 1
    if pin.startswith("WM"):
        return (cycle.mask >> int(pin[2:])) & 1
    return (cycle.din >> int(pin[3:])) & 1


def select(values, selector):
    """Expression picking one of several 0/1 values by the selector params."""
    if len(values) == 1:
        return str(values[0])
    terms = [f"{selector}{index}" for index, value in enumerate(values) if value]
    if not terms:
        return "0"
    if len(terms) == len(values):
        return "1"
    return "(" + "+".join(terms) + ")"


def value_at(sequence, index, pin):
    cycles = sequence.cycles
    cycle = cycles[index] if index < len(cycles) else cycles[-1]
    return pin_value(cycle, pin)


def pwl_source(sequences, pin, supply, selector):
    """One PWL of a pin over all sequences; a value is chosen by the selector params."""
    length = max(len(sequence) for sequence in sequences)
    points = []
    previous = select([value_at(s, 0, pin) for s in sequences], selector)
    points.append(f"0 {{{supply}*{previous}}}")
    for index in range(1, length):
        value = select([value_at(s, index, pin) for s in sequences], selector)
        if value == previous:
            continue
        start = f"{{{index}*tclk+{patterns.INPUT_DELAY:g}}}"
        end = f"{{{index}*tclk+{patterns.INPUT_DELAY + EDGE:g}}}"
        points.append(f"{start} {{{supply}*{previous}}}")
        points.append(f"{end} {{{supply}*{value}}}")
        previous = value
    lines = [f"vs_{pin.lower()} s_{pin.lower()} 0 pwl("]
    for chunk in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[chunk:chunk + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def storage_node(row, column, side, path="xdut.xcore"):
    """A bitcell's storage node (q or qb) in the extracted core, whose flat net
    names join the schematic's instance path with underscores."""
    return f"{path}.xarray_xr{row}c{column}_{side}"


def preload(sequences, path, supply, selector):
    """Switches that hold each bitcell's two storage nodes at its preloaded value.

    Each switch ties a storage node to a source at the node's preloaded level
    through 10 ohm in the operating point and opens 30 ps into the transient,
    so the cells start in their stored states and are free from then on. It
    takes the place of .ic on the 512 nodes, which cost 200 s of the operating
    point of every whole-macro run, against 6 s with the switches (design
    review, section 2.8). Off, a switch is 1e15 ohm, under 2 fA per node.
    """
    cells = [patterns.cell_values(s.preload) for s in sequences]
    levels = {}
    switches = []
    for row in range(patterns.ROWS):
        for column in range(patterns.COLUMNS):
            value = select([c[(row, column)] for c in cells], selector)
            inverse = select([1 - c[(row, column)] for c in cells], selector)
            for side, label, level in (("q", "q", value), ("qb", "b", inverse)):
                storage = storage_node(row, column, side, path)
                target = "0" if level == "0" else levels.setdefault(level, f"preload_{len(levels)}")
                switches.append(f"s_r{row}c{column}{label} {storage} {target} preload_on 0 preload_switch")
    lines = ["vpreload_on preload_on 0 pwl(0 1 20p 1 40p 0)",
             ".model preload_switch sw vt=0.5 vh=0 ron=10 roff=1e15"]
    lines += [f"v{name} {name} 0 {{{supply}*{level}}}" for level, name in levels.items()]
    return "\n".join(lines + switches)


def in_cycles(values, selector):
    """Expression of a time given in cycles, one value for each sequence."""
    if len(values) == 1:
        return f"{{{values[0]:g}*tclk}}"
    terms = [f"{selector}{index}*{value:g}" for index, value in enumerate(values)]
    return "{tclk*(" + "+".join(terms) + ")}"


def stop(sequences, selector):
    return in_cycles([len(s) + 0.5 for s in sequences], selector)


def preload_probe(sequences, path, selector):
    """Check time of the preload and the storage nodes saved for it (benches/preload.ctl)."""
    period = 1.0
    lines = [f".csparam tpreload={in_cycles([s.preload_time(period) for s in sequences], selector)}"]
    for row in range(patterns.ROWS):
        nodes = [f"v({storage_node(row, column, side, path)})"
                 for column in range(patterns.COLUMNS) for side in ("q", "qb")]
        for chunk in range(0, len(nodes), 8):
            lines.append(".save " + " ".join(nodes[chunk:chunk + 8]))
    return "\n".join(lines)


def deck_text(sequences, generator, selector="p", core_path="xdut.xcore", cycles=None,
              preload_cells=True):
    out = [f"* Generated by {generator}; do not edit.", ""]
    if cycles:
        out.append(".param " + " ".join(f"cycle_{name}={value}" for name, value in cycles.items()))
    if len(sequences) > 1:
        params = " ".join(f"{selector}{index}={{pattern=={index}}}" for index in range(len(sequences)))
        out.append(f".param {params}")
    out.append(f".param tstop={stop(sequences, selector)}")
    out.append(".csparam tstop={tstop}")
    out.append("")
    for pin in PINS:
        out.append(pwl_source(sequences, pin, "vl", selector))
    if preload_cells:
        out.append("")
        out.append(preload(sequences, core_path, "vdd", selector))
        out.append("")
        out.append(preload_probe(sequences, core_path, selector))
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Stepped VDDL
# ----------------------------------------------------------------------------

# Times below are (cycles, seconds) pairs, cycles of tclk plus an offset in
# seconds. Offsets stay under a quarter cycle, so pairs order as times do.

def moment(time):
    cycles, seconds = time
    if not cycles and not seconds:
        return "0"
    if not seconds:
        return f"{{{cycles:g}*tclk}}"
    return f"{{{cycles:g}*tclk+{seconds:g}}}"


def span(start, end):
    cycles, seconds = end[0] - start[0], end[1] - start[1]
    return f"({cycles:g}*tclk{seconds:+g})" if seconds else f"({cycles:g}*tclk)"


def vddl_corners(steps):
    """Corners of the VDDL wave as (time, level param), from steps of (start, ramp, VDDL) in cycles."""
    corners = [((0, 0.0), "vl_0")]
    for index, (start, ramp, _) in enumerate(steps, 1):
        corners += [((start, 0.0), f"vl_{index - 1}"), ((start + ramp, 0.0), f"vl_{index}")]
    return corners


def vddl_at(corners, time):
    """Expression of VDDL at a time, interpolated along a ramp."""
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if not start <= time <= end:
            continue
        if low == high or time == start:
            return low
        if time == end:
            return high
        elapsed, length = span(start, time), span(start, end)
        return f"({low}+({high}-{low})*{elapsed}/{length})"
    return corners[-1][1]


def unit_at(points, time):
    """Value of a 0 or 1 wave, given by its points, at a time off its edges."""
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            if time == end:
                return high
            if time != start and low != high:
                raise ValueError(f"a VDDL corner at {moment(time)} falls on an edge")
            return low
    return points[-1][1]


def pin_points(sequence, pin):
    points = [((0, 0.0), value_at(sequence, 0, pin))]
    for index in range(1, len(sequence)):
        value, previous = value_at(sequence, index, pin), points[-1][1]
        if value != previous:
            points += [((index, patterns.INPUT_DELAY), previous),
                       ((index, patterns.INPUT_DELAY + EDGE), value)]
    return points


def clock_points(length):
    """Rising at each half cycle and falling at each cycle, with the edges of benches/clock.spice."""
    points = [((0, 0.0), 0)]
    for index in range(length):
        points += [((index + 0.5, 0.0), 0), ((index + 0.5, EDGE), 1),
                   ((index + 1, 0.0), 1), ((index + 1, EDGE), 0)]
    return points


def stepped_source(pin, points, corners):
    """A PWL of a pin between 0 and the VDDL in force, with a point at every corner it sits high through."""
    times = {time for time, _ in points}
    times |= {time for time, _ in corners if unit_at(points, time)}
    values = []
    for time in sorted(times):
        value = unit_at(points, time)
        values.append(f"{moment(time)} {{{vddl_at(corners, time)}*{value:g}}}")
    lines = [f"vs_{pin} s_{pin} 0 pwl("]
    for chunk in range(0, len(values), 4):
        lines.append("+ " + " ".join(values[chunk:chunk + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def step_vddl(text, sequence, first, steps):
    """A deck text of one sequence with its pins, and a clock of its own, following VDDL through steps.

    VDDL starts at first and each step of (start, ramp, VDDL), in cycles,
    ramps it linearly to the next level. Every level is clipped to VDDH, as
    the decks clip vl. The deck's supplies take the steps from the cycle_
    and vl_ params written here.
    """
    corners = vddl_corners(steps)
    for pin in PINS:
        old = pwl_source([sequence], pin, "vl", "p")
        if text.count(old) != 1:
            raise ValueError(f"the deck text holds no single source of {pin}")
        text = text.replace(old, stepped_source(pin.lower(), pin_points(sequence, pin), corners))

    schedule = []
    for index, (start, ramp, _) in enumerate(steps, 1):
        schedule += [f"cycle_step{index}={start:g}", f"cycle_ramp{index}={ramp:g}"]
    levels = [first] + [vddl for _, _, vddl in steps]
    added = [".param " + " ".join(schedule),
             ".param " + " ".join(f"vl_{index}={{min({vddl:g}, vdd)}}" for index, vddl in enumerate(levels)),
             "", stepped_source("clk", clock_points(len(sequence)), corners)]
    head, tail = text.split("\nvs_pd ", 1)
    return head + "\n" + "\n".join(added) + "\nvs_pd " + tail
