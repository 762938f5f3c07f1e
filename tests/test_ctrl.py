import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "ctrl" / "measure.toml").read_text())["case"]
WRAPPED = ["gclk", "run", "bypass", "ready"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# edge time of the test signals, as on the benches
EDGE_NS = 1.0


def control_block(deck):
    text = (ROOT / deck).read_text()
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert match, f"no control block in {deck}"
    return match.group(0)


def source(name, node, levels):
    points = [(0.0, float(levels[0]))]
    for time_ns, level in levels[1:]:
        points.append((time_ns - EDGE_NS / 2, points[-1][1]))
        points.append((time_ns + EDGE_NS / 2, float(level)))
    return f"v{name} {node} vss pwl(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def case_deck(case):
    signals = case["signals"]
    lines = [f"ctrl measurement case {case['name']}", ".subckt fib3x_wrap vin vss clk en ready"]
    lines += [source(name, name, signals[name]) for name in WRAPPED if name in signals]
    lines += [".ends fib3x_wrap", "vvss vss 0 0", "vin vin vss 1"]
    lines += [source(name, name, signals.get(name, [0.0])) for name in ("en", "clk")]
    lines += ["xdut vin vss clk en ready fib3x_wrap", f".tran 0.1n {case['stop_ns']}n"]
    return "\n".join(lines) + "\n" + control_block(case["deck"]) + ".end\n"


def run_case(case, folder):
    (folder / "case.sp").write_text(case_deck(case))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    figures = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, output.splitlines()) if match}
    errors = [line for line in output.splitlines() if re.search(r"error", line, re.I)]
    return result.returncode, figures, errors


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_measurement(case, tmp_path):
    returncode, figures, errors = run_case(case, tmp_path)
    if case.get("fails"):
        assert returncode != 0 and errors, f"case passed with {figures}"
        return
    assert returncode == 0 and not errors, errors
    assert set(figures) == set(case["expect"]), f"printed {sorted(figures)}"
    for name, (value, tolerance) in case["expect"].items():
        assert name in figures, f"{name} not printed"
        assert abs(figures[name] - value) <= tolerance, f"{name} = {figures[name]}, expected {value}"


def generator():
    import sys
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_ctrl
    return gen_ctrl


@pytest.mark.parametrize("expression, inputs, value", [
    ("!((A1*A2)+B1)", {"A1": 1, "A2": 1, "B1": 0}, False),
    ("!((A1*A2)+B1)", {"A1": 1, "A2": 0, "B1": 0}, True),
    ("(!S*A0)+(S*A1)", {"S": 1, "A0": 0, "A1": 1}, True),
    ("(!S*A0)+(S*A1)", {"S": 0, "A0": 0, "A1": 1}, False),
    ("A^B*C", {"A": 1, "B": 0, "C": 0}, False),
    ("A B'", {"A": 1, "B": 0}, True),
    ("A B'", {"A": 1, "B": 1}, False),
    ("!(A+!B_N)", {"A": 0, "B_N": 1}, True),
    ("1", {}, True),
])
def test_liberty_function(expression, inputs, value):
    assert generator().compile_function(expression)(inputs) is value


@pytest.mark.parametrize("expression", ["A+*B", "(A*B", "A % B", ""])
def test_liberty_function_garbled(expression):
    with pytest.raises(SystemExit):
        generator().compile_function(expression)


def test_flop_storage_polarity():
    gen_ctrl = generator()
    cells = gen_ctrl.spice_cells()
    assert gen_ctrl.check_flop("sg13g2_dfrbpq_1", cells["sg13g2_dfrbpq_1"]) == {
        "net6": False, "net4": True, "net5": True, "net2": False}
    with pytest.raises(SystemExit):
        gen_ctrl.check_flop("sg13g2_dlhq_1", cells["sg13g2_dlhq_1"])


def decode_case(gates):
    library = {"flop": {"functions": {}, "ff": {"clocked_on": "CLK"}}}
    cells, names = {}, {}
    for index, (function, pins) in enumerate(gates):
        library[f"gate{index}"] = {"functions": {"Y": function}, "ff": None}
        connections, directions = {}, {}
        for pin, net in pins.items():
            bit = names.setdefault(net, len(names) + 2)
            connections[pin] = [bit]
            directions[pin] = "output" if pin == "Y" else "input"
        cells[f"cell{index}"] = {"type": f"gate{index}", "connections": connections, "port_directions": directions}
    module = {"cells": cells}
    return module, {bit: net for net, bit in names.items()}, library


@pytest.mark.parametrize("gates, glitches", [
    ([("!(A+B+C)", {"A": "g6", "B": "g5", "C": "n1", "Y": "bypass"}), ("(A+B)", {"A": "g4", "B": "g3", "Y": "n1"}),
      ("(A*!B)", {"A": "g6", "B": "g5", "Y": "ready"})], False),
    ([("!(A+B)", {"A": "g4", "B": "n1", "Y": "bypass"}), ("(A^B)", {"A": "g4", "B": "g3", "Y": "n1"}),
      ("A", {"A": "g6", "Y": "ready"})], True),
    ([("!(A+B)", {"A": "g4", "B": "n1", "Y": "bypass"}), ("(A^B)", {"A": "g5", "B": "g3", "Y": "n1"}),
      ("A", {"A": "g6", "Y": "ready"})], False),
    ([("(!S*A0)+(S*A1)", {"S": "g3", "A0": "g4", "A1": "g5", "Y": "bypass"}),
      ("A", {"A": "g6", "Y": "ready"})], True),
])
def test_decode_glitch_check(gates, glitches):
    gen_ctrl = generator()
    module, names, library = decode_case(gates)
    if glitches:
        with pytest.raises(SystemExit):
            gen_ctrl.check_decodes(module, names, library)
    else:
        gen_ctrl.check_decodes(module, names, library)


def test_switch_level_cells():
    gen_ctrl = generator()
    cells = gen_ctrl.spice_cells()
    inverter = gen_ctrl.solve_cell(cells["sg13g2_inv_1"], {"A": True}, {})
    assert inverter["Y"] is False
    nand = gen_ctrl.solve_cell(cells["sg13g2_nand2_1"], {"A": False, "B": True}, {})
    assert nand["Y"] is True
    held = gen_ctrl.solve_cell(cells["sg13g2_dfrbpq_1"], {"CLK": True, "D": True, "RESET_B": True},
                               {"net6": False, "net4": True, "net5": True, "net2": False})
    assert held["Q"] is True and held["net1"] is False
    open_master = gen_ctrl.solve_cell(cells["sg13g2_dfrbpq_1"], {"CLK": False, "D": False, "RESET_B": True},
                                      {"net6": False, "net4": True, "net5": True, "net2": False})
    assert open_master["net6"] is True and open_master["net5"] is True
