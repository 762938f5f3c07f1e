import re
import tomllib
from pathlib import Path

import pytest

from deckrun import check_case, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "bypass.sp"
MEASURE = tomllib.loads((ROOT / "tests" / "cases" / "bypass" / "measure.toml").read_text())
CASES = MEASURE["case"]
CORE_NODES = ["gb", "rst"]
TOP_NODES = ["vin", "vout", "drive_source"]

# steps have 1 ns edges centred on their times
EDGE_US = 1e-3


def control_block():
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", DECK.read_text())
    assert match, "no control block in the bypass deck"
    return match.group(0)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6f}u {level:g}" for time, level in points) + ")"


def waveform(signal):
    if "dc" in signal:
        return f"{signal['dc']:g}"
    if "steps" in signal:
        points = [(0.0, 0.0)]
        for time, level in signal["steps"]:
            points += [(time - EDGE_US / 2, points[-1][1]), (time + EDGE_US / 2, level)]
        return pwl(points)
    return pwl(signal["points"])


def triangle(start, stop, amplitude_mv, period_ns):
    quarter = period_ns / 4 * 1e-3
    shape = [0.0, amplitude_mv * 1e-3, 0.0, -amplitude_mv * 1e-3]
    points = [(0.0, 0.0)]
    count = round((stop - start) / quarter)
    points += [(start + index * quarter, shape[index % 4]) for index in range(count + 1)]
    return pwl(points)


def source(node, signal):
    if "ripple" not in signal:
        return [f"v{node} {node} 0 {waveform(signal)}"]
    # the ripple rides on a second source in series
    return [f"v{node} {node} {node}_ripple {waveform(signal)}",
            f"v{node}_ripple {node}_ripple 0 {triangle(*signal['ripple'])}"]


def case_deck(case):
    signals = {name: signal for name, signal in (MEASURE["defaults"] | case.get("signals", {})).items()
               if name not in case.get("drop", [])}
    lines = [f"bypass measurement case {case['name']}", ".subckt fakecore vout"]
    for node in CORE_NODES:
        if node in signals:
            lines += source(node, signals[node])
    lines += [".ends fakecore", "xcore vout fakecore"]
    for node in TOP_NODES:
        if node in signals:
            lines += source(node, signals[node])

    # a run cut short, as one that ends on "timestep too small" is
    if "stop_us" in case:
        lines += [".control", f"stop when time > {case['stop_us']}u", ".endc"]
    return "\n".join(lines) + "\n" + control_block() + ".end\n"


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_measurement(case, tmp_path):
    check_case(case, *run_deck(case_deck(case), tmp_path))
