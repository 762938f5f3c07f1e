import re
import tomllib
from pathlib import Path

import pytest

from deckrun import check_case, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "overlap.sp"
MEASURE = tomllib.loads((ROOT / "tests" / "cases" / "overlap" / "measure.toml").read_text())
CASES = MEASURE["case"]
CORE_NODES = ["g2", "g4", "g7"]
TOP_NODES = ["vin", "vout", "t1", "t2", "b1", "b2", "g1", "g3", "g5", "g6", "ta", "tb", "za", "zb", "run", "rail"]
S7 = "xs7 t2 g7 vout vout sg13_hv_pmos w=20u l=0.5u ng=4 as=5.30p ad=3.80p ps=32.1u pd=21.5u"

# test signals have 1 ns edges centred on their step times
EDGE_NS = 1.0


def control_block():
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", DECK.read_text())
    assert match, "no control block in the overlap deck"
    return match.group(0)


def stop_ns():
    match = re.search(r"(?m)^tran\s+\S+\s+([0-9.]+)u\b", control_block())
    assert match, "no tran line in the overlap deck"
    return float(match.group(1)) * 1e3


def steps(signal):
    period = signal.get("period", 80.0)
    until = signal.get("until", stop_ns())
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
    if "points" in signal:
        return [f"v{node} {node} 0 pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in signal["points"]) + ")"]
    initial, events = steps(signal) if "levels" in signal else (signal["dc"], [])
    if "once" not in signal:
        return [f"v{node} {node} 0 {pwl(initial, events)}"]
    # one-off kicks ride on a second source in series
    once = pwl(0.0, [tuple(item) for item in signal["once"]])
    return [f"v{node} {node} {node}_once {pwl(initial, events)}", f"v{node}_once {node}_once 0 {once}"]


def case_deck(case):
    signals = {name: signal for name, signal in (MEASURE["defaults"] | case["signals"]).items()
               if name not in case.get("drop", [])}
    lines = [f"overlap measurement case {case['name']}", ".param iout=0", ".csparam load={iout}"]
    # s7 sits in the switch leaf of the core, as in the design
    lines += [".subckt fakesw vout t2 g7", S7, ".ends fakesw"]
    lines.append(".subckt fakecore vin vout t2")
    for node in CORE_NODES:
        if node in signals:
            lines += source(node, signals[node])
    if case.get("s7", True):
        lines.append("xsw vout t2 g7 fakesw")
    lines += [".ends fakecore", "xcore vin vout t2 fakecore"]
    for node in TOP_NODES:
        if node in signals:
            lines += source(node, signals[node])
    if "t2_sink_ma" in case:
        initial, events = steps(case["t2_sink_ma"])
        lines.append(f"it2 t2 0 {pwl(initial * 1e-3, [(time, level * 1e-3) for time, level in events])}")
        lines.append("ct2 t2 0 100f")

    # a run cut short, as one that ends on "timestep too small" is
    if "stop_ns" in case:
        lines += [".control", f"stop when time > {case['stop_ns']}n", ".endc"]
    return "\n".join(lines) + "\n" + control_block() + ".end\n"


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_measurement(case, tmp_path):
    check_case(case, *run_deck(case_deck(case), tmp_path))
