import re
import tomllib
from pathlib import Path

import pytest

from deckrun import run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "overlap.sp"
MEASURE = tomllib.loads((ROOT / "tests" / "cases" / "overlap" / "measure.toml").read_text())
CASES = MEASURE["case"]
CORE_NODES = ["g1", "g3", "g5", "g6", "g2n", "g2p", "g4", "g7"]
TOP_NODES = ["vin", "vout", "t1", "t2", "b1", "b2"]

# the deck runs 6 us, and test signals have 1 ns edges centred on their step times
STOP_NS = 6000.0
EDGE_NS = 1.0


def control_block():
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", DECK.read_text())
    assert match, "no control block in the overlap deck"
    return match.group(0)


def steps(signal):
    period = signal.get("period", 80.0)
    until = signal.get("until", STOP_NS)
    levels = signal["levels"]
    events = []
    start = 0.0
    while start < until:
        events += [(start + time, level) for time, level in levels[1:] if start + time < until]
        start += period
        if start < until and levels[-1][1] != levels[0][1]:
            events.append((start, levels[0][1]))
    return levels[0][1], events


def pwl(initial, events):
    points = [(0.0, initial)]
    for time, level in sorted(events):
        points.append((time - EDGE_NS / 2, points[-1][1]))
        points.append((time + EDGE_NS / 2, level))
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def source(node, signal):
    initial, events = steps(signal) if "levels" in signal else (signal["dc"], [])
    line = f"v{node} {node} 0 {pwl(initial, events)}"
    if "once" not in signal:
        return [line]
    # one-off kicks ride on a second source in series
    line = f"v{node} {node} {node}_once {pwl(initial, events)}"
    return [line, f"v{node}_once {node}_once 0 {pwl(0.0, [tuple(item) for item in signal['once']])}"]


def case_deck(case):
    signals = MEASURE["bottom_gates"] | case["signals"]
    lines = [f"overlap measurement case {case['name']}", ".param iout=0", ".csparam load={iout}"]
    lines.append(".subckt fakecore vin vout t2")
    for node in CORE_NODES:
        lines += source(node, signals[node])
    if case.get("s7", True):
        lines.append("xs7 t2 g7 vout vout sg13_hv_pmos w=40u l=0.5u ng=10 as=5.44p ad=4.56p ps=55.0u pd=50.7u")
    lines.append(".ends fakecore")
    lines.append("xcore vin vout t2 fakecore")
    for node in TOP_NODES:
        if node in signals:
            lines += source(node, signals[node])
    if "t2_sink_ma" in case:
        initial, events = steps(case["t2_sink_ma"])
        lines.append(f"it2 t2 0 {pwl(initial * 1e-3, [(time, level * 1e-3) for time, level in events])}")
        lines.append("ct2 t2 0 100f")
    return "\n".join(lines) + "\n" + control_block() + ".end\n"


def run_case(case, folder):
    return run_deck(case_deck(case), folder)


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_measurement(case, tmp_path):
    returncode, figures, errors = run_case(case, tmp_path)
    if case.get("fails"):
        assert returncode != 0, f"case passed with {figures}"
        return
    assert returncode == 0, errors
    for name, (value, tolerance) in case["expect"].items():
        assert name in figures, f"{name} not printed"
        assert abs(figures[name] - value) <= tolerance, f"{name} = {figures[name]}, expected {value}"
