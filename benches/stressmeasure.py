import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT_MOS = {
    "sg13_lv_nmos": ("lv", "n"),
    "sg13_lv_pmos": ("lv", "p"),
    "sg13_hv_nmos": ("hv", "n"),
    "sg13_hv_pmos": ("hv", "p"),
}
TERMINALS = ("d", "g", "s", "b")
PAIRS = [(i, j) for i in range(4) for j in range(i + 1, 4)]
KINDS = ("hv", "lv")
WELLS = {"p": "n-well", "n": "p-well"}

# kit subcircuits that hold no mos device, with their pin counts
KIT_PRIMITIVES = {"cap_cmim": 2, "cparasitic": 2, "rsil": 3, "rppd": 3, "rhigh": 3}

TWO_NODE_ELEMENTS = set("rclvi")
IGNORED_COMMANDS = {".param", ".model", ".option", ".options", ".func", ".csparam", ".end"}
GROUND = "0"


class NetlistError(Exception):
    pass


class RawError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    where: str
    instances: list = field(default_factory=list)
    signature: tuple = ()


@dataclass
class Device:
    path: str
    model: str
    nodes: tuple

    @property
    def kind(self):
        return KIT_MOS[self.model][0]

    @property
    def polarity(self):
        return KIT_MOS[self.model][1]


@dataclass
class Worst:
    value: float
    device: Device
    terminals: str
    time: float


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)


# netlist text

def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"(^|\s)[$;].*$", "", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing before it")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([f"{source}:{number}", line])
    return [(where, line.lower()) for where, line in lines]


def tokens(line, where):
    # brace expressions may contain blanks, and "w = 1u" is legal, so glue both before splitting
    line = re.sub(r"\s*=\s*", "=", line)
    parts = []
    depth = 0
    word = ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced bracket")
        if char.isspace() and depth == 0:
            if word:
                parts.append(word)
            word = ""
        else:
            word += char
    if depth != 0:
        raise NetlistError(f"{where}: unbalanced bracket")
    if word:
        parts.append(word)
    return parts


def split_nodes(words, where):
    nodes = []
    rest = list(words)
    while rest and "=" not in rest[0] and rest[0] != "params:":
        nodes.append(rest.pop(0))
    if rest and rest[0] == "params:":
        rest.pop(0)
    for word in rest:
        if "=" not in word or word.startswith("="):
            raise NetlistError(f"{where}: '{word}' is neither a node nor a parameter")
    for node in nodes:
        if not re.fullmatch(r"[a-z0-9_#.\[\]<>:!\-+/]+", node):
            raise NetlistError(f"{where}: bad node name '{node}'")
    return nodes


def parse_netlist(text, source, drop_includes=False, into=None):
    netlist = into if into is not None else Netlist()
    current = None
    for where, line in logical_lines(text, source):
        words = tokens(line, where)
        head = words[0]

        if head.startswith("."):
            if head in (".include", ".inc", ".lib"):
                if drop_includes and head != ".lib":
                    continue
                raise NetlistError(f"{where}: {head} is not followed, so the netlist must arrive inlined")
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: nested .subckt inside {current.name}")
                if len(words) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = split_nodes(words[2:], where)
                current = Subckt(words[1], ports, where)
                continue
            if head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                if len(words) > 1 and words[1] != current.name:
                    raise NetlistError(f"{where}: .ends {words[1]} closes {current.name}")
                define(netlist, current)
                current = None
                continue
            if head == ".global":
                netlist.globals.update(words[1:])
                continue
            if head in IGNORED_COMMANDS:
                continue
            raise NetlistError(f"{where}: unhandled command {head}")

        letter = head[0]
        if letter == "x":
            if current is None:
                raise NetlistError(f"{where}: instance {head} outside a .subckt")
            nodes = split_nodes(words[1:], where)
            if len(nodes) < 2:
                raise NetlistError(f"{where}: instance {head} needs nodes and a subcircuit")
            current.instances.append(Instance(head, nodes[:-1], nodes[-1], where))
            continue
        if letter in TWO_NODE_ELEMENTS:
            if len(words) < 4 or any("=" in word for word in words[:3]):
                raise NetlistError(f"{where}: element {head} needs two nodes and a value")
            continue
        raise NetlistError(f"{where}: unhandled element '{head}'")

    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return netlist


def define(netlist, subckt):
    subckt.signature = (tuple(subckt.ports), tuple((i.name, tuple(i.nodes), i.cell) for i in subckt.instances))
    if subckt.name in KIT_MOS:
        raise NetlistError(f"{subckt.where}: {subckt.name} is a kit device and must come from the models")
    known = netlist.subckts.get(subckt.name)
    if known is not None and known.signature != subckt.signature:
        raise NetlistError(f"{subckt.where}: {subckt.name} is defined again, differently from {known.where}")
    netlist.subckts.setdefault(subckt.name, subckt)


def read_netlist(path, drop_includes=False, into=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    return parse_netlist(path.read_text(), path.name, drop_includes, into)


# hierarchy

def flatten(netlist, cell, instance, nodes):
    devices = []
    top = netlist.subckts.get(cell)
    if top is None:
        raise NetlistError(f"top subcircuit {cell} is not defined")
    if len(nodes) != len(top.ports):
        raise NetlistError(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(top.ports)}")
    expand(netlist, top, instance, dict(zip(top.ports, nodes)), devices, [cell])
    return devices


def expand(netlist, subckt, path, ports, devices, stack):
    def net(name):
        if name in ports:
            return ports[name]
        if name == GROUND or name in netlist.globals:
            return name
        return f"{path}.{name}"

    for instance in subckt.instances:
        where = f"{instance.where} ({path}.{instance.name})"
        nodes = [net(node) for node in instance.nodes]

        if instance.cell in KIT_MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{where}: {instance.cell} takes d g s b, not {len(nodes)} nodes")
            devices.append(Device(f"{path}.{instance.name}", instance.cell, tuple(nodes)))
            continue

        child = netlist.subckts.get(instance.cell)
        if child is None:
            pins = KIT_PRIMITIVES.get(instance.cell)
            if pins is None:
                raise NetlistError(f"{where}: subcircuit {instance.cell} is not defined")
            if pins != len(nodes):
                raise NetlistError(f"{where}: {instance.cell} takes {pins} nodes, not {len(nodes)}")
            continue
        if instance.cell in stack:
            raise NetlistError(f"{where}: {instance.cell} instantiates itself")
        if len(nodes) != len(child.ports):
            raise NetlistError(f"{where}: {len(nodes)} nodes for {instance.cell}, which has {len(child.ports)}")
        expand(netlist, child, f"{path}.{instance.name}", dict(zip(child.ports, nodes)), devices,
               stack + [instance.cell])


def device_nets(devices):
    nets = []
    seen = {GROUND}
    for device in devices:
        for node in device.nodes:
            if node not in seen:
                seen.add(node)
                nets.append(node)
    return nets


# raw files

def read_raw(path, plot="transient"):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} not found")
    blob = path.read_bytes()
    position = 0
    while position < len(blob):
        header, position = raw_header(blob, position, path)
        count = len(header["names"])
        points = header["points"]
        if header["format"] == "binary":
            size = count * points * 8
            if position + size > len(blob):
                raise RawError(f"{path}: binary data ends after {len(blob) - position} of {size} bytes")
            data = np.frombuffer(blob, "<f8", count * points, position).reshape(points, count)
            position += size
        else:
            data, position = raw_values(blob, position, count, points, path)
        if header["plotname"].startswith(plot):
            return header["names"], np.ascontiguousarray(data.T)
        position = skip_blank(blob, position)
    raise RawError(f"{path}: no {plot} plot")


def skip_blank(blob, position):
    while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def raw_header(blob, position, path):
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = blob[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            layout = key
            break
        if key == "variables":
            if "no. variables" not in fields:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(fields["no. variables"]):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                words = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3 or words[0] != str(len(names)):
                    raise RawError(f"{path}: bad variable line '{' '.join(words)}'")
                names.append(vector_name(words[1]))
            continue
        if key in ("no. variables", "no. points"):
            try:
                fields[key] = int(value)
            except ValueError:
                raise RawError(f"{path}: bad '{line}'") from None
            continue
        fields[key] = value.strip()

    for name in ("plotname", "flags", "no. variables", "no. points"):
        if name not in fields:
            raise RawError(f"{path}: header has no '{name}'")
    if "complex" in fields["flags"].lower():
        raise RawError(f"{path}: complex data is not a transient run")
    if len(names) != fields["no. variables"] or not names or names[0] != "time":
        raise RawError(f"{path}: variables do not start with time")
    if fields["no. points"] < 1:
        raise RawError(f"{path}: no data points")
    return {
        "plotname": fields["plotname"].lower(),
        "names": names,
        "points": fields["no. points"],
        "format": layout,
    }, position


def raw_values(blob, position, count, points, path):
    # another plot may follow, and it starts on a Title line
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    words = blob[position:end].decode("ascii", "replace").split()
    needed = points * (count + 1)
    if len(words) != needed:
        raise RawError(f"{path}: ascii data holds {len(words)} words, not {needed}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(k) for k in range(points)]:
        raise RawError(f"{path}: ascii points are not numbered in order")
    try:
        data = table[:, 1:].astype(np.float64)
    except ValueError as error:
        raise RawError(f"{path}: unreadable ascii value ({error})") from None
    return data, end


def vector_name(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def waveforms(names, data, nets):
    index = {name: row for row, name in enumerate(names)}
    time = data[0]
    if time.size < 2:
        raise RawError("fewer than two time points")
    if not np.all(np.isfinite(data)):
        bad = [names[row] for row in range(len(names)) if not np.all(np.isfinite(data[row]))]
        raise RawError(f"non-finite values in {', '.join(bad[:5])}")
    if np.any(np.diff(time) < 0):
        raise RawError("time runs backwards")
    missing = [net for net in nets if net != GROUND and net not in index]
    if missing:
        raise RawError(f"{len(missing)} device nets missing from the raw file, first {missing[0]}")
    table = {net: data[index[net]] for net in nets if net != GROUND}
    table[GROUND] = np.zeros_like(time)
    return time, table


# measurement

def terminal_stress(devices, time, table):
    if not devices:
        raise ValueError("no devices to measure")
    extremes = {}

    def extreme(first, second):
        key = (first, second)
        if key not in extremes:
            difference = table[first] - table[second]
            high = int(np.argmax(difference))
            low = int(np.argmin(difference))
            extremes[key] = (difference[high], high, difference[low], low)
        return extremes[key]

    def rise(first, second):
        # largest value of v(first) - v(second), and its sample
        if (second, first) in extremes:
            _, _, low, sample = extremes[(second, first)]
            return -low, sample
        high, sample, _, _ = extreme(first, second)
        return high, sample

    worst = {}
    forward = {}
    wells = {}
    for device in devices:
        for i, j in PAIRS:
            a, b = device.nodes[i], device.nodes[j]
            up, up_at = rise(a, b)
            down, down_at = rise(b, a)
            value, sample = (up, up_at) if up >= down else (down, down_at)
            label = f"{TERMINALS[i]}-{TERMINALS[j]}"
            keep(worst, device.kind, Worst(float(value), device, label, float(time[sample])))

        bulk = device.nodes[3]
        for k in (0, 2):
            other = device.nodes[k]
            if device.polarity == "n":
                value, sample = rise(bulk, other)
                label = f"b-{TERMINALS[k]}"
            else:
                value, sample = rise(other, bulk)
                label = f"{TERMINALS[k]}-b"
            junction = Worst(float(value), device, label, float(time[sample]))
            keep(forward, device.kind, junction)
            keep(wells, (device.kind, device.polarity, bulk), junction)

    return worst, forward, wells


def block_stress(devices, time, table, depth=2):
    """largest terminal voltage of each kind within each block, a block being the first depth levels of
    a device's instance path"""
    blocks = {}
    for device in devices:
        blocks.setdefault(".".join(device.path.split(".")[:depth]), []).append(device)
    return {block: terminal_stress(members, time, table)[0] for block, members in sorted(blocks.items())}


def keep(best, kind, candidate):
    if kind not in best or candidate.value > best[kind].value:
        best[kind] = candidate


def well_kinds(wells):
    kinds = {}
    for (kind, polarity, _), junction in wells.items():
        keep(kinds, (kind, polarity), junction)
    return kinds


def describe(best):
    return (f"{best.device.path} ({best.device.model}) {best.terminals} "
            f"{best.value:.4f} V at {best.time * 1e6:.4f} us")


def report(worst, forward, wells, blocks=None):
    lines = []
    for kind in KINDS:
        if kind not in worst:
            raise ValueError(f"no sg13_{kind} device in the netlist")
    for kind in KINDS:
        lines.append(f"{kind}_max_v = {worst[kind].value:.4f}")
    for kind in KINDS:
        lines.append(f"{kind}_fwd_max_v = {forward[kind].value:.4f}")

    for kind in KINDS:
        lines.append(f"{kind} largest terminal voltage: {describe(worst[kind])}")
        lines.append(f"{kind} largest forward bias: {describe(forward[kind])}")

    kinds = well_kinds(wells)
    for kind in KINDS:
        for polarity in ("p", "n"):
            if (kind, polarity) in kinds:
                lines.append(f"{kind} {WELLS[polarity]} largest forward bias: {describe(kinds[(kind, polarity)])}")
    for kind, polarity, bulk in sorted(wells, key=lambda well: (KINDS.index(well[0]), "pn".index(well[1]), well[2])):
        lines.append(f"{kind} {WELLS[polarity]} on {bulk} largest forward bias: "
                     f"{describe(wells[(kind, polarity, bulk)])}")
    for kind in KINDS:
        for block, largest in (blocks or {}).items():
            if kind in largest:
                lines.append(f"{kind} largest terminal voltage in {block}: {describe(largest[kind])}")
    return lines
