import re
from dataclasses import dataclass, field, replace
from pathlib import Path

GLOBAL_NETS = {"0", "gnd"}
NODE_COUNTS = {"mos": 4, "cap_cmim": 2, "rppd": 3}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
WIDTH_TOLERANCE = 1e-3  # relative, between the two halves of the input pair
GATE = 1  # terminal order of a MOS: drain, gate, source, bulk


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str  # subcircuit of an X line, value of a C or R line
    params: list = field(default_factory=list)
    line: int = 0

    @property
    def kind(self):
        return self.name[0].lower()

    @property
    def is_mos(self):
        return self.kind == "x" and re.search(r"(^|_)[np]mos($|_)", self.model.lower()) is not None

    @property
    def is_pmos(self):
        return self.is_mos and "pmos" in self.model.lower()

    @property
    def is_capacitor(self):
        return self.kind == "x" and self.model.lower().startswith("cap")

    @property
    def gate(self):
        return self.nodes[GATE]

    @property
    def channel(self):
        return {self.nodes[0], self.nodes[2]}

    @property
    def bulk(self):
        return self.nodes[3]

    def param(self, name, default):
        for word in self.params:
            key, _, value = word.partition("=")
            if key.lower() == name:
                return spice_number(value, f"line {self.line}: {name} of {self.name}")
        return default

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    line: int = 0
    cards: list = field(default_factory=list)  # parsed only when flattened, so other cells may hold any element

    def nets(self):
        return {node for device in self.devices for node in device.nodes}


@dataclass
class LoopCut:
    pair_p: list  # PMOS gated by the non-inverting summing node
    pair_n: list
    tail: str
    first_p: str
    first_n: str
    out_p: str
    out_n: str
    bias_n: str  # gate of the first-stage loads, the CMFB's reference level
    control: str  # CMFB control node
    control_devices: list


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# READING

def logical_lines(text):
    """Yield (line number, text) with continuations joined and comments removed."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: continuation with no line before it")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def parse_device(words, number):
    name = words[0]
    kind = name[0].lower()
    if kind == "x":
        nodes = []
        for position, word in enumerate(words[1:], 1):
            if "=" in word:
                break
            nodes.append(word)
        else:
            position = len(words)
        if len(nodes) < 2:
            raise NetlistError(f"line {number}: '{' '.join(words)}' has no nodes or no subcircuit")
        device = Device(name, [node.lower() for node in nodes[:-1]], nodes[-1], words[position:], number)
        if any(not word.count("=") == 1 or word.startswith("=") for word in device.params):
            raise NetlistError(f"line {number}: '{' '.join(words)}' has a garbled parameter")
        return device
    if kind in "cr":
        if len(words) < 4 or "=" in "".join(words[1:4]):
            raise NetlistError(f"line {number}: '{' '.join(words)}' needs two nodes and a value")
        spice_number(words[3], f"line {number}")
        return Device(name, [words[1].lower(), words[2].lower()], words[3], words[4:], number)
    raise NetlistError(f"line {number}: '{' '.join(words)}' is no subcircuit, capacitor or resistor")


def parse(text):
    """Every subcircuit of a netlist, by lower-case name."""
    subcircuits, current = {}, None
    for number, line in logical_lines(text):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt with no name")
            if any("=" in word for word in words[2:]):
                raise NetlistError(f"line {number}: parameters of subcircuit {words[1]} are not handled")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:]], [], number)
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            if len(words) > 1 and words[1].lower() != current.name:
                raise NetlistError(f"line {number}: .ends {words[1]} closes {current.name}")
            subcircuits[current.name] = current
            current = None
        elif card.startswith("."):
            if current is not None:
                raise NetlistError(f"line {number}: {words[0]} inside {current.name} is not handled")
        elif current is None:
            raise NetlistError(f"line {number}: '{line}' stands outside any subcircuit")
        else:
            current.cards.append((number, words))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} (line {current.line}) has no .ends")
    return subcircuits


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: unreadable ({error})") from None
    try:
        return parse(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


# FLATTENING

def flatten(subcircuits, top):
    """The cell as one subcircuit: inner nets and devices named by their instance path.

    Inner nets take the path joined with underscores (xota_xcore_tail), as the extraction names
    them, so a flat extracted cell comes back unchanged.
    """
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    cell = subcircuits[top]
    if len(set(cell.ports)) != len(cell.ports):
        raise NetlistError(f"subcircuit {top} names a port twice")
    origins = {port: ((), port) for port in cell.ports}
    devices = []

    def expand(subcircuit, path, nets, stack):
        for device in (parse_device(words, number) for number, words in subcircuit.cards):
            nodes = []
            for node in device.nodes:
                if node in nets:
                    nodes.append(nets[node])
                    continue
                flat = node if node in GLOBAL_NETS else "_".join([*path, node])
                if origins.setdefault(flat, (path, node)) != (path, node):
                    raise NetlistError(f"net {flat} arises twice in {top}: rename one of them")
                nets[node] = flat
                nodes.append(flat)
            child = subcircuits.get(device.model.lower()) if device.kind == "x" else None
            if child is None:
                check_leaf(device)
                name = device.name if not path else device.name[0] + "_".join([*path, device.name.lower()])
                devices.append(replace(device, name=name, nodes=nodes))
                continue
            if child.name in stack:
                raise NetlistError(f"subcircuit {child.name} contains itself")
            if device.params:
                raise NetlistError(f"line {device.line}: parameters on instance {device.name} are not handled")
            if len(nodes) != len(child.ports):
                raise NetlistError(f"line {device.line}: {device.name} gives {len(nodes)} nodes to "
                                   f"{child.name}, which has {len(child.ports)} ports")
            expand(child, [*path, device.name.lower()], dict(zip(child.ports, nodes)), [*stack, child.name])

    expand(cell, [], {port: port for port in cell.ports}, [top])
    flat_names = [device.name.lower() for device in devices]
    if len(set(flat_names)) != len(flat_names):
        raise NetlistError(f"device names repeat in the flat {top}")
    return Subcircuit(top, list(cell.ports), devices, cell.line)


def check_leaf(device):
    if device.kind != "x":
        return
    model = device.model.lower()
    wanted = NODE_COUNTS["mos"] if device.is_mos else NODE_COUNTS.get(model)
    if wanted is None:
        raise NetlistError(f"line {device.line}: {device.name} is a {device.model}, which is neither a subcircuit "
                           "of the netlist nor a known device of the kit")
    if len(device.nodes) != wanted:
        raise NetlistError(f"line {device.line}: {device.name} gives {len(device.nodes)} nodes to {device.model}, "
                           f"which has {wanted}")


# FINDING THE LOOPS

def width(device):
    return device.param("w", 0.0) * device.param("m", 1.0)


def names(devices):
    return ", ".join(device.name for device in devices)


def single(nets, what):
    if len(nets) != 1:
        raise NetlistError(f"{what}: expected one net, found {len(nets)} ({', '.join(sorted(nets)) or 'none'})")
    return next(iter(nets))


def gated(cell, net):
    return [device for device in cell.devices if device.is_mos and device.gate == net]


def input_side(cell, net):
    devices = gated(cell, net)
    others = [device for device in devices if not device.is_pmos]
    if others:
        raise NetlistError(f"{names(others)} on {net} are not PMOS; only the input pair may have its gate there")
    if not devices:
        raise NetlistError(f"no PMOS gate on {net}: the input pair is missing")
    channels = {frozenset(device.channel) for device in devices}
    if len(channels) != 1 or len(next(iter(channels))) != 2:
        raise NetlistError(f"the PMOS on {net} ({names(devices)}) do not all join the same two nets: "
                           "the input pair is doubled or split")
    return devices, next(iter(channels))


def find_loops(cell, summing_p, summing_n):
    """The input pair on the two summing nodes and the devices driven by the CMFB control node.

    Everything is found from connections: the pair by its gates, its tail and first-stage nets
    from the pair, the outputs as the drains of the NMOS that the first-stage nets drive, the
    first-stage loads' gate as the CMFB's bias level, and the control node as the one inner net
    with capacitors to both outputs.
    """
    summing_p, summing_n = summing_p.lower(), summing_n.lower()
    for net in (summing_p, summing_n):
        if net not in cell.ports:
            raise NetlistError(f"{net} is not a port of {cell.name}")

    # input pair
    pair_p, channel_p = input_side(cell, summing_p)
    pair_n, channel_n = input_side(cell, summing_n)
    tail = single(channel_p & channel_n, "tail shared by the input pair")
    first_p, first_n = single(channel_p - {tail}, "first stage"), single(channel_n - {tail}, "first stage")
    if first_p == first_n:
        raise NetlistError(f"both halves of the input pair drive {first_p}")
    width_p, width_n = sum(map(width, pair_p)), sum(map(width, pair_n))
    if width_p <= 0 or abs(width_p - width_n) > WIDTH_TOLERANCE * max(width_p, width_n):
        raise NetlistError(f"the input pair is unequal: {width_p * 1e6:.4g} um on {summing_p} against "
                           f"{width_n * 1e6:.4g} um on {summing_n}")

    # loads and outputs
    loads = [device for device in cell.devices if device.is_mos and not device.is_pmos
             and device.channel & {first_p, first_n}]
    if not {first_p, first_n} <= {net for device in loads for net in device.channel}:
        raise NetlistError("the first stage has no NMOS load on one side")
    bias_n = single({device.gate for device in loads}, "gate of the first-stage loads")
    outputs = []
    for first in (first_p, first_n):
        drivers = [device for device in gated(cell, first) if not device.is_pmos]
        outputs.append(single({net for device in drivers for net in device.channel - {device.bulk}},
                              f"output driven from {first}"))
    out_p, out_n = outputs
    if out_p == out_n:
        raise NetlistError(f"both sides of the second stage drive {out_p}")

    # CMFB control node
    sensed = {}
    for device in cell.devices:
        if device.is_capacitor:
            for net in device.nodes:
                sensed.setdefault(net, set()).update(set(device.nodes) & {out_p, out_n})
    control = single({net for net, outs in sensed.items() if outs == {out_p, out_n}
                      and net not in cell.ports and net not in GLOBAL_NETS | {out_p, out_n}},
                     "control node with capacitors to both outputs")
    control_devices = gated(cell, control)
    if not control_devices:
        raise NetlistError(f"no device has its gate on the control node {control}")
    wrong = [device for device in control_devices if device.is_pmos]
    if wrong:
        raise NetlistError(f"{names(wrong)} on the control node {control} are not NMOS")
    clamps = [{out for out in (out_p, out_n) if out in device.channel} for device in control_devices]
    if not all(any(out in found for found in clamps) for out in (out_p, out_n)) or all(clamps):
        raise NetlistError(f"the control node {control} drives {names(control_devices)}, expected the "
                           "tail-steering NMOS and an output clamp on each output")

    for net in (out_p, out_n, bias_n, control):
        if net in cell.ports:
            raise NetlistError(f"{net} is a port of {cell.name}, expected an inner net")
    return LoopCut(pair_p, pair_n, tail, first_p, first_n, out_p, out_n, bias_n, control, control_devices)


# CUTTING

CUT_PORTS = ("loop_gate_p", "loop_gate_n", "loop_gate_cm")


def cut(cell, loops, name):
    """A copy of the cell with the pair's and the control node's gates on new nets.

    The new subcircuit adds eight ports after the cell's own: the two outputs, the CMFB bias
    level and the control node, then the new gate nets of the pair (non-inverting side first) and
    of the control node's devices.
    """
    taken = cell.nets() | set(cell.ports)
    clash = [net for net in CUT_PORTS if net in taken]
    if clash:
        raise NetlistError(f"{cell.name} already has a net {clash[0]}")
    moved = {}
    for devices, net in zip((loops.pair_p, loops.pair_n, loops.control_devices), CUT_PORTS):
        for device in devices:
            moved[id(device)] = net
    lines = [f".subckt {name} " + " ".join([*cell.ports, loops.out_p, loops.out_n, loops.bias_n, loops.control,
                                              *CUT_PORTS])]
    for device in cell.devices:
        if id(device) in moved:
            nodes = list(device.nodes)
            nodes[GATE] = moved[id(device)]
            device = replace(device, nodes=nodes)
        lines.append(device.text())
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def describe(cell, loops):
    """What the cut found, in words for the run's log."""
    return [
        f"cell {cell.name}: {len(cell.devices)} elements, {sum(device.kind == 'c' for device in cell.devices)} "
        "of them wiring capacitors",
        f"input pair: {len(loops.pair_p)} PMOS on {loops.pair_p[0].gate} and {len(loops.pair_n)} on "
        f"{loops.pair_n[0].gate}, tail {loops.tail}, first stage {loops.first_p} and {loops.first_n}",
        f"outputs {loops.out_p} and {loops.out_n}, CMFB bias level {loops.bias_n}",
        f"control node {loops.control} drives {names(loops.control_devices)}",
    ]
