#!/usr/bin/env python3
"""Synthesise fib3x_ctrl to the kit's standard cells and write its SPICE netlist and running-state .ic."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = CELLS / "spice" / "sg13g2_stdcell.spice"

TOP = "fib3x_ctrl"
SOURCE = Path("rtl") / "fib3x_ctrl.sv"
NETLIST = Path("spice") / "fib3x_ctrl.spice"
RUNNING_IC = Path("benches") / "ctrl_running.ic"
WORK = Path("build") / "ctrl"

INCLUDE = ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# fib3x is placed as xdut in the top-level benches and holds the logic as xctrl,
# and its own ports (clk, en) keep their names there
PARENT = "xdut"
INSTANCE = "xctrl"
PORT_NODES = {"clk": "clk", "en": "en", "rail": "xdut.rail", "run": "xdut.run"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
MAX_FLOPS = 4

# each flop is traced from d through its master and slave latches to q, where an
# inverter stage flips the stored value and a transmission gate passes it
FLOP_PATH = [
    ("inv", "D", "Db"),
    ("pass", "Db", "net6"),
    ("inv", "net6", "net4"),
    ("pass", "net4", "net5"),
    ("inv", "net5", "net2"),
    ("inv", "net5", "net1"),
    ("inv", "net1", "Q"),
]
FLOP_STORAGE = ["net6", "net4", "net5", "net2"]
FLOP_CELLS = {"sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2"}

# the running benches start with uic, where a node left out starts at 0 V, so
# every node of the logic that holds one level whatever clk does is set
CLOCK_LEVELS = [False, True]

# bounds of the zero-delay logic run
SETTLE_PASSES = 64
RUN_CYCLES = 4
HOLD_CYCLES = 8


def fail(message):
    sys.exit(f"gen_ctrl: {message}")


def synthesis(source=SOURCE):
    """yosys commands that map the logic to the kit's cells, up to the writer"""
    return [
        f"read_liberty -lib {LIBERTY}",
        f"read_slang {source}",
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
    ]


def synthesise():
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    netlist_json = WORK / f"{TOP}.json"
    script = "; ".join(synthesis() + [f"write_json {netlist_json}"])
    result = subprocess.run(["yosys", "-q", "-l", str(WORK / "yosys.log"), "-p", script], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"yosys failed, see {WORK / 'yosys.log'}\n{result.stderr.strip()}")
    return json.loads((ROOT / netlist_json).read_text())


def spice_cells():
    text = CELL_SPICE.read_text().replace("\n+", " ")
    cells = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.S):
        devices = []
        for line in match.group(3).splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xXmM" and len(fields) >= 6:
                devices.append((fields[5].lower(), fields[1], fields[2], fields[3]))
        cells[match.group(1)] = {"name": match.group(1), "pins": match.group(2).split(), "devices": devices}
    if not cells:
        fail(f"no subcircuits in {CELL_SPICE}")
    return cells


def liberty_block(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    fail(f"unbalanced braces in {LIBERTY}")


def liberty_cells(names):
    text = re.sub(r"/\*.*?\*/", "", LIBERTY.read_text(), flags=re.S)
    cells = {}
    for match in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)', text):
        if match.group(1) not in names:
            continue
        block = liberty_block(text, match.start())
        cell = {"functions": {}, "ff": None}
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', block):
            body = liberty_block(block, pin.start())
            function = re.search(r'\bfunction\s*:\s*"([^"]*)"', body)
            if re.search(r'\bdirection\s*:\s*"?output', body) and function:
                cell["functions"][pin.group(1)] = function.group(1)
        if re.search(r"\blatch\s*\(", block):
            cell["latch"] = True
        ff = re.search(r"\bff\s*\(\s*\"?(\w+)\"?\s*,\s*\"?(\w+)\"?\s*\)", block)
        if ff:
            body = liberty_block(block, ff.start())
            fields = {key: re.search(rf'\b{key}\s*:\s*"([^"]*)"', body) for key in ("clocked_on", "next_state", "clear", "preset")}
            cell["ff"] = {"state": ff.group(1), "inverse": ff.group(2),
                          **{key: value.group(1) if value else None for key, value in fields.items()}}
        cells[match.group(1)] = cell
    missing = set(names) - set(cells)
    if missing:
        fail(f"cells missing from {LIBERTY.name}: {', '.join(sorted(missing))}")
    return cells


def compile_function(expression):
    tokens = re.findall(r"\w+|[!'*&+|^()]", expression)
    if not tokens or "".join(tokens) != re.sub(r"\s+", "", expression):
        fail(f"cannot read liberty function '{expression}'")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            fail(f"liberty function '{expression}' ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            return f"(not {primary()})"
        if token == "(":
            inner = disjunction()
            if take() != ")":
                fail(f"unbalanced liberty function '{expression}'")
            value = f"({inner})"
        elif token in ("0", "1"):
            value = "True" if token == "1" else "False"
        elif re.fullmatch(r"\w+", token):
            value = f"v[{token!r}]"
        else:
            fail(f"cannot read liberty function '{expression}'")
        while peek() == "'":
            take()
            value = f"(not {value})"
        return value

    def exclusive():
        terms = [primary()]
        while peek() == "^":
            take()
            terms.append(primary())
        return " ^ ".join(f"bool({term})" for term in terms) if len(terms) > 1 else terms[0]

    def conjunction():
        terms = [exclusive()]
        while peek() in ("*", "&", "!", "(") or (peek() is not None and re.fullmatch(r"\w+", peek())):
            if peek() in ("*", "&"):
                take()
            terms.append(exclusive())
        return " and ".join(terms)

    def disjunction():
        terms = [conjunction()]
        while peek() in ("+", "|"):
            take()
            terms.append(conjunction())
        return " or ".join(f"({term})" for term in terms)

    code = disjunction()
    if position != len(tokens):
        fail(f"cannot read liberty function '{expression}'")
    return eval(f"lambda v: bool({code})")


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def name_nets(module):
    used = {bit for cell in module["cells"].values() for bits in cell["connections"].values() for bit in bits}
    for name, port in module["ports"].items():
        used.update(port["bits"])
    constants = sorted(str(bit) for bit in used if isinstance(bit, str))
    if constants:
        fail(f"constant nets {constants} left after tie mapping")

    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            fail(f"port {name} is not a single bit")
        names[port["bits"][0]] = name
    public = [(name, net["bits"]) for name, net in module["netnames"].items() if not net["hide_name"]]
    public.sort(key=lambda item: (-sum(bit in used for bit in item[1]), item[0]))
    for name, bits in public:
        for index, bit in enumerate(bits):
            if bit in used and bit not in names:
                base = re.sub(r"\W", "_", name).lower()
                names[bit] = base if len(bits) == 1 else f"{base}_{index}"
    count = 0
    for cell_name in module["cells"]:
        for bits in module["cells"][cell_name]["connections"].values():
            for bit in bits:
                if bit not in names:
                    count += 1
                    names[bit] = f"n{count}"
    if len(set(names.values())) != len(names):
        fail("net names collide")
    return names


def check_flop(cell_type, cell):
    devices = cell["devices"]

    def inverts(source, target):
        pulls = {kind[-4:] for kind, drain, gate, other in devices if gate == source and target in (drain, other)}
        return pulls == {"nmos", "pmos"}

    def passes(source, target):
        pulls = {kind[-4:] for kind, drain, gate, other in devices if {drain, other} == {source, target}}
        return pulls == {"nmos", "pmos"}

    polarity = {"D": True}
    for kind, source, target in FLOP_PATH:
        if not (inverts if kind == "inv" else passes)(source, target):
            fail(f"{cell_type} in {CELL_SPICE.name} does not have {kind} {source} to {target}")
        polarity[target] = polarity[source] != (kind == "inv")
    if not polarity["Q"]:
        fail(f"{cell_type} traces to an inverted Q")
    return {node: polarity[node] for node in FLOP_STORAGE}


def solve_cell(cell, inputs, seeds):
    # switch-level view of one instance, with nodes joined through conducting
    # channels and driven from the rails or an input pin
    nodes = {node for _, drain, gate, source in cell["devices"] for node in (drain, gate, source)}
    fixed = dict(inputs)
    for pin in nodes:
        if pin.upper() in SUPPLIES:
            fixed[pin] = pin.upper() == "VDD"
    values = {node: fixed.get(node, seeds.get(node)) for node in nodes}
    for _ in range(SETTLE_PASSES):
        parent = {node: node for node in nodes}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for kind, drain, gate, source in cell["devices"]:
            if values[gate] is not None and values[gate] == kind.endswith("nmos"):
                parent[root(drain)] = root(source)
        drives = {}
        for node, value in fixed.items():
            if node in nodes:
                drives.setdefault(root(node), set()).add(value)
        update = {}
        for node in nodes:
            if node in fixed:
                update[node] = fixed[node]
                continue
            driven = drives.get(root(node), set())
            if len(driven) > 1:
                fail(f"{node} of a {cell['name']} is driven both ways")
            update[node] = next(iter(driven)) if driven else seeds.get(node)
        if update == values:
            return values
        values = update
    fail(f"switch levels of a {cell['name']} did not settle within {SETTLE_PASSES} passes")


def simulate(module, names, library):
    cells = []
    for instance, cell in module["cells"].items():
        lib = library[cell["type"]]
        pins = {pin: names[bits[0]] for pin, bits in cell["connections"].items()}
        combinational = {} if lib["ff"] else {pin: compile_function(text) for pin, text in lib["functions"].items() if pin in pins}
        cells.append({"type": cell["type"], "pins": pins, "functions": combinational,
                      "ff": lib["ff"] and {key: compile_function(text) if text else None
                                           for key, text in lib["ff"].items() if key not in ("state", "inverse")}})
    flops = [cell for cell in cells if cell["ff"]]
    state = {id(cell): False for cell in flops}
    values = {net: False for net in names.values()}

    def view(cell):
        return {pin: values[net] for pin, net in cell["pins"].items()}

    def settle():
        for _ in range(SETTLE_PASSES):
            changed = False
            for cell in flops:
                pins = view(cell)
                if cell["ff"]["clear"] and cell["ff"]["clear"](pins):
                    state[id(cell)] = False
                elif cell["ff"]["preset"] and cell["ff"]["preset"](pins):
                    state[id(cell)] = True
                for pin, net in cell["pins"].items():
                    if pin == "Q" or pin == "Q_N":
                        value = state[id(cell)] == (pin == "Q")
                        changed |= values[net] != value
                        values[net] = value
            for cell in cells:
                pins = view(cell)
                for pin, function in cell["functions"].items():
                    value = function(pins)
                    changed |= values[cell["pins"][pin]] != value
                    values[cell["pins"][pin]] = value
            if not changed:
                return
        fail(f"logic did not settle within {SETTLE_PASSES} passes")

    def drive(net, value):
        before = {id(cell): (cell["ff"]["clocked_on"](view(cell)), cell["ff"]["next_state"](view(cell))) for cell in flops}
        values[net] = value
        settle()
        for cell in flops:
            clocked, captured = before[id(cell)]
            pins = view(cell)
            blocked = (cell["ff"]["clear"] and cell["ff"]["clear"](pins)) or (cell["ff"]["preset"] and cell["ff"]["preset"](pins))
            if not clocked and cell["ff"]["clocked_on"](pins) and not blocked:
                state[id(cell)] = captured
        settle()

    def cycle():
        drive("clk", True)
        drive("clk", False)

    def check(phase, expected):
        wrong = [f"{net}={int(values[net])}" for net, value in expected.items() if values[net] != value]
        if wrong:
            fail(f"{phase} state is wrong: {', '.join(wrong)}")

    settle()
    drive("rail", True)
    for _ in range(2):
        cycle()
    check("reset", {"run": False})

    drive("en", True)
    cycle()
    check("first edge after enable", {"run": False})
    for _ in range(RUN_CYCLES):
        cycle()
    check("running", {"run": True})
    running = dict(state)
    for _ in range(HOLD_CYCLES):
        cycle()
        if state != running:
            fail("running state is not held over further cycles")

    stored = {}
    for cell in flops:
        pins = view(cell)
        if any(cell["ff"][key] and cell["ff"][key](pins) for key in ("clear", "preset")):
            fail(f"flop driving {cell['pins']['Q']} is held in reset in the running state")
        if cell["ff"]["next_state"](pins) != state[id(cell)]:
            fail(f"flop driving {cell['pins']['Q']} has D unequal to Q, so its master cannot be set")
        stored[cell["pins"]["Q"]] = state[id(cell)]

    # net levels for either level of each clock, which the captured state must survive
    levels = []
    for clk in CLOCK_LEVELS:
        drive("clk", clk)
        if state != running:
            fail(f"running state is lost with clk={int(clk)}")
        levels.append(dict(values))
    drive("clk", False)
    return stored, levels


def main():
    design = synthesise()
    module = design["modules"].get(TOP)
    if module is None:
        fail(f"no module {TOP} in the synthesised netlist")
    expected_ports = ["clk", "en", "rail", "run"]
    port_directions = {name: port["direction"] for name, port in module["ports"].items()}
    if port_directions != dict.fromkeys(expected_ports[:3], "input") | dict.fromkeys(expected_ports[3:], "output"):
        fail(f"ports are {port_directions}, not {expected_ports}")

    spice = spice_cells()
    types = sorted({cell["type"] for cell in module["cells"].values()})
    unknown = [name for name in types if name not in spice]
    if unknown:
        fail(f"cells without a subcircuit in {CELL_SPICE.name}: {', '.join(unknown)}")
    library = liberty_cells(types)
    latches = [name for name in types if library[name].get("latch")]
    if latches:
        fail(f"latch cells are not expected: {', '.join(latches)}")
    flop_types = [name for name in types if library[name]["ff"]]
    untraced = [name for name in flop_types if name not in FLOP_CELLS]
    if untraced:
        fail(f"no storage nodes known for {', '.join(untraced)}")
    storage = {name: check_flop(name, spice[name]) for name in flop_types}

    names = name_nets(module)
    instances = []
    for cell in module["cells"].values():
        directions = design["modules"][cell["type"]]["ports"]
        output_pins = [pin for pin in spice[cell["type"]]["pins"] if directions.get(pin, {}).get("direction") == "output"
                       and pin in cell["connections"]]
        driven = "Q" if "Q" in output_pins else (output_pins[0] if len(output_pins) == 1 else None)
        if driven is None:
            fail(f"cannot name a {cell['type']} instance by its output")
        instance = "x" + names[cell["connections"][driven][0]]
        nodes = []
        for pin in spice[cell["type"]]["pins"]:
            if pin.upper() in SUPPLIES:
                nodes.append(SUPPLIES[pin.upper()])
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            elif directions.get(pin, {}).get("direction") == "output":
                nodes.append(f"{instance[1:]}_{pin.lower()}")
            else:
                fail(f"input {pin} of {instance} ({cell['type']}) is unconnected")
        flop = library[cell["type"]]["ff"] is not None
        inputs = {pin: net for pin, net in zip(spice[cell["type"]]["pins"], nodes)
                  if directions.get(pin, {}).get("direction") == "input"}
        outputs = {pin: net for pin, net in zip(spice[cell["type"]]["pins"], nodes)
                   if directions.get(pin, {}).get("direction") == "output" and pin in cell["connections"]}
        instances.append((not flop, natural(instance), instance, nodes, cell["type"], inputs, outputs))
    instances.sort()
    flops = [item for item in instances if not item[0]]
    if len(flops) > MAX_FLOPS:
        fail(f"{len(flops)} flip-flops, at most {MAX_FLOPS} are allowed")

    stored, levels = simulate(module, names, library)

    generated = f"* generated by scripts/gen_ctrl.py from {SOURCE.as_posix()}, do not edit"
    lines = [generated, INCLUDE, "", f".subckt {TOP} {' '.join(expected_ports)} vdd vss"]
    lines += [f"{instance} {' '.join(nodes)} {cell_type}" for _, _, instance, nodes, cell_type, _, _ in instances]
    lines += [f".ends {TOP}", ""]

    def level(value):
        return "{vdd}" if value else "0"

    held = sorted((net for net in levels[0] if len({values[net] for values in levels}) == 1), key=natural)
    ports = [f"v({PORT_NODES[net]})={level(levels[0][net])}" for net in held if net in PORT_NODES]
    inner = [f"v({PARENT}.{INSTANCE}.{net})={level(levels[0][net])}" for net in held if net not in PORT_NODES]
    ic = [generated,
          "* running state: en synchronised and the rail present",
          ".ic " + " ".join(ports), ".ic " + " ".join(inner)]
    for combinational, _, instance, _, cell_type, inputs, outputs in instances:
        cell = spice[cell_type]
        if not inputs:
            # a tie cell biases its output stage from a diode-connected device, which has no switch level
            continue
        seeds = {}
        if not combinational:
            seeds = {node: polarity == stored[instance[1:]] for node, polarity in storage[cell_type].items()}
        solved = []
        for values in levels:
            nodes = solve_cell(cell, {pin: values[net] for pin, net in inputs.items()}, seeds)
            for pin, net in outputs.items():
                if nodes[pin] != values[net]:
                    fail(f"{instance} drives {net} to {nodes[pin]} at switch level, not {values[net]}")
            for node, value in seeds.items():
                if nodes[node] != value:
                    fail(f"{instance} does not hold {node} at {int(value)}")
            solved.append(nodes)
        internal = sorted((node for node in solved[0] if node not in cell["pins"]), key=lambda node: natural(node.lower()))
        settled = [f"v({PARENT}.{INSTANCE}.{instance}.{node.lower()})={level(solved[0][node])}" for node in internal
                   if solved[0][node] is not None and len({nodes[node] for nodes in solved}) == 1]
        if settled:
            ic.append(".ic " + " ".join(settled))

    (ROOT / NETLIST).write_text("\n".join(lines))
    (ROOT / RUNNING_IC).write_text("\n".join(ic) + "\n")

    counts = {}
    for item in instances:
        counts[item[4]] = counts.get(item[4], 0) + 1
    print(f"{TOP}: {len(instances)} cells, {len(flops)} flip-flops")
    for cell_type in sorted(counts):
        print(f"  {counts[cell_type]:3d} {cell_type}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
