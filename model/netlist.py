# ----------------------------------------------------------------------------
# netlist.py  devices of a subcircuit in the cells' netlist
# ----------------------------------------------------------------------------

import re


class NetlistError(ValueError):
    pass


class Device:
    def __init__(self, name, nodes, model, parameters, text):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters
        self.text = text

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    def size(self, key):
        try:
            return float(self.parameters[key.lower()])
        except (KeyError, ValueError):
            raise NetlistError(f"device {self.name} has no numeric {key}") from None


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Devices of subcircuit NAME, by instance name, with pins in upper case as written."""
    body = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            body = []
        elif body is not None and fields[0].lower().startswith(".ends"):
            return body
        elif body is not None and fields[0][0].lower() == "x":
            body.append(device(line))
    raise NetlistError(f"the netlist has no complete subcircuit {name}")


def device(line):
    # parameters may hold quoted expressions with spaces
    parameters = {key.lower(): value for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line)}
    head = re.split(r"\s\w+=", line, maxsplit=1)[0].split()
    if len(head) < 6:
        raise NetlistError(f"not a four-terminal device: {line}")
    return Device(head[0], head[1:-1], head[-1], parameters, line)


def find(devices, name):
    for item in devices:
        if item.name.lower() == name.lower():
            return item
    raise NetlistError(f"no device {name}")


def chain_stages(devices, start="IN"):
    """Outputs of the chain's leading stages of equal length, followed from START.

    Each stage is the p-device whose gate is the last output; the run ends at
    the first stage of another length, the chain's output buffer.
    """
    pulls = {item.gate.lower(): item for item in devices if "pfet" in item.model}
    node = start.lower()
    outputs, length = [], None
    while node in pulls:
        stage = pulls[node]
        if length is None:
            length = stage.size("L")
        elif stage.size("L") != length:
            break
        outputs.append(stage.drain)
        node = stage.drain.lower()
        if len(outputs) > 100:
            raise NetlistError("the chain loops")
    if len(outputs) < 2:
        raise NetlistError(f"the chain from {start} has fewer than two stages of equal length")
    return outputs
