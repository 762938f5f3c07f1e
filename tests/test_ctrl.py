import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = tomllib.loads((ROOT / "tests" / "cases" / "ctrl" / "measure.toml").read_text())
CASES = MEASURE["case"]
TOP_NODES = ["vin", "clk", "en", "rail"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# edge time of stepped test signals, as on the benches
EDGE_NS = 1.0


def control_block(deck):
    text = (ROOT / deck).read_text()
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert match, f"no control block in {deck}"
    return match.group(0)


def waveform(signal):
    if isinstance(signal, (int, float)):
        return f"{signal:g}"
    if isinstance(signal, dict) and "period" in signal:
        # a clock of the given rising and falling crossings, with 1 ns edges
        rise, fall, period = signal["rise"], signal["fall"], signal["period"]
        return (f"pulse(0 {signal.get('level', 1.0):g} {rise - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                f"{fall - rise - EDGE_NS:g}n {period:g}n)")
    if isinstance(signal, dict):
        points = [(float(time), float(level)) for time, level in signal["points"]]
    else:
        points = [(0.0, float(signal[0]))]
        for time_ns, level in signal[1:]:
            points.append((time_ns - EDGE_NS / 2, points[-1][1]))
            points.append((time_ns + EDGE_NS / 2, float(level)))
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def hierarchy(path, signals):
    # a subcircuit for each instance below xdut, holding the sources of its own nodes
    nodes = [name for name in signals if "." not in name]
    children = sorted({name.split(".", 1)[0] for name in signals if "." in name})
    name = "fake_" + "_".join(path)
    lines = []
    for child in children:
        inner = {key.split(".", 1)[1]: value for key, value in signals.items() if key.startswith(child + ".")}
        lines += hierarchy(path + [child], inner)
    lines.append(f".subckt {name} vss")
    lines += [f"v{node} {node} vss {waveform(signals[node])}" for node in nodes]
    lines += [f"{child} vss {'fake_' + '_'.join(path + [child])}" for child in children]
    lines.append(f".ends {name}")
    return lines


def case_deck(case):
    defaults = MEASURE["signals"][Path(case["deck"]).stem]
    signals = {name: signal for name, signal in (defaults | case.get("signals", {})).items()
               if name not in case.get("drop", [])}
    inner = {name.split(".", 1)[1]: value for name, value in signals.items() if name.startswith("xdut.")}
    lines = [f"ctrl measurement case {case['name']}"]
    lines += hierarchy(["xdut"], inner)
    lines += ["xdut 0 fake_xdut"]
    lines += [f"v{node}_source {node} 0 {waveform(signals[node])}" for node in TOP_NODES if node in signals]
    lines += [f".tran 0.1n {case['stop_ns']}n 0 0.5n"]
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


def marks(case):
    if "miss" in case:
        return [pytest.mark.xfail(strict=True, reason=case["miss"])]
    return []


@pytest.mark.parametrize("case", [pytest.param(case, id=case["name"], marks=marks(case)) for case in CASES])
def test_measurement(case, tmp_path):
    returncode, figures, errors = run_case(case, tmp_path)
    if case.get("fails"):
        assert returncode != 0 and errors, f"case passed with {figures}"
        return
    assert returncode == 0 and not errors, errors
    assert set(figures) == set(case["expect"]), f"printed {sorted(figures)}"
    for name, (value, tolerance) in case["expect"].items():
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
