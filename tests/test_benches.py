import re
import tomllib
from pathlib import Path

import pytest

from deckrun import run_deck

ROOT = Path(__file__).resolve().parent.parent
MEASURE = tomllib.loads((ROOT / "tests" / "cases" / "benches" / "measure.toml").read_text())
CASES = {case["name"]: case for case in MEASURE["case"]}
BENCHES = {
    "load": "benches/load.sp",
    "noload": "benches/noload.sp",
    "startup": "benches/startup.sp",
    "startup_loaded": "benches/startup_loaded.sp",
}
DUT_PORTS = ["vin", "vout", "vss", "clk", "en"]

# the cases run at tt, as tests/deckrun.py does
CORNERS = tomllib.loads((ROOT / "signoff" / "fibtripler.limits.toml").read_text())["corner"]
VDD = next(corner["vdd"] for corner in CORNERS if corner["name"] == "tt")
UNSETTLED = re.compile(r"window not settled, period mean moved (\S+) V")
BURST = re.compile(r"burst (\d+) final (\S+) V drift (\S+) V t90 (\S+) us")

SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w.])")


def bench_text(path, seen=None):
    # the bench and its own include files, without the circuit and its running state
    seen = set() if seen is None else seen
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        include = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if include and re.fullmatch(r"benches/\S+\.inc", include.group(1)):
            if include.group(1) not in seen:
                seen.add(include.group(1))
                lines += bench_text(include.group(1), seen)
        elif include or re.match(r"(?i)^\s*\.ic\s", line):
            continue
        else:
            lines.append(line)
    return lines


def spice_value(text, names):
    # a number with its SI suffix, or an expression of them and of known names
    expression = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)),
                            text.strip().strip("{}'"))
    return float(eval(expression, {"__builtins__": {}, "max": max, "min": min}, names))


def pwl_crossings(line, names, fraction):
    # times at which a pwl source crosses the given fraction of its last level, rising and falling
    values = [spice_value(item, names) for item in re.search(r"pwl\((.*)\)", line).group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    level = fraction * points[-1][1]
    rising, falling = [], []
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low - level) * (high - level) < 0 or (high == level and low != level):
            time = start + (end - start) * (level - low) / (high - low)
            (rising if high > low else falling).append(time)
    return rising, falling


def anchors(bench):
    # times of the bench in ns, read from its own parameters, sources and control code
    lines = bench_text(BENCHES[bench])
    names = {"vdd": VDD}
    for line in lines:
        if re.match(r"(?i)^\.(cs)?param\s", line):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                try:
                    names[name] = spice_value(value, names)
                except (NameError, SyntaxError):
                    pass
    control = False
    for line in lines:
        control = control or line.startswith(".control")
        if control and re.match(r"^\s*tran\s", line):
            break
        if control and (assignment := re.match(r"^\s*let\s+(\w+)\s*=\s*(.+)$", line)):
            names[assignment.group(1)] = spice_value(assignment.group(2), names)
    times = {"period": names["period"] * 1e9, "stop": names["stop"] * 1e9}
    if bench.startswith("startup"):
        sources = {line.split()[0]: line for line in lines if line.split() and line.split()[0] in ("vin", "ven")}
        en_rising, en_falling = pwl_crossings(sources["ven"], names, 0.5)
        vin_rising, _ = pwl_crossings(sources["vin"], names, 0.9)
        times |= {"en1": en_rising[0] * 1e9, "park": en_falling[0] * 1e9, "en2": en_rising[1] * 1e9,
                  "vin90": vin_rising[0] * 1e9, "end1": names["burst_end"] * 1e9}
        times["start1"] = max(times["en1"], times["vin90"])
        times["from1"] = times["end1"] - names["window"] * times["period"]
        times["from2"] = times["stop"] - names["window"] * times["period"]
    else:
        times |= {"first_edge": names["first_edge"] * 1e9, "window_to": names["window_to"] * 1e9}
        times["window_from"] = times["window_to"] - names["window"] * times["period"]
        times["before_from"] = times["window_from"] - names["window"] * times["period"]
    return times


def at(value, times):
    return spice_value(value, times) if isinstance(value, str) else float(value)


def waveform(signal, times, scale=1.0):
    if not isinstance(signal, dict):
        return f"{at(signal, times) * scale:g}"
    points = [(at(time, times), at(level, times)) for time, level in signal["points"]]
    if "period" in signal:
        start = at(signal.get("start", 0.0), times)
        period = at(signal["period"], times)
        repeated = [(0.0, points[0][1])] if start > 0 else []
        offset = start
        while offset < times["stop"] + period:
            repeated += [(offset + time, level) for time, level in points]
            offset += period
        points = repeated
    return "pwl(" + " ".join(f"{time:.10g}n {level * scale:.10g}" for time, level in points) + ")"


def stepped(name, node, signals, times):
    # a source, with one-off bumps in series where the case has them
    if f"{node}_bumps" not in signals:
        return [f"{name} {node} vss {waveform(signals[node], times)}"]
    return [f"{name} {node} {node}_bumps {waveform(signals[node], times)}",
            f"{name}_bumps {node}_bumps vss {waveform({'points': signals[node + '_bumps']}, times)}"]


def fake_dut(case, signals, times):
    # the S7 gate in place of the core
    gate = stepped("vg7", "g7", signals, times) if "g7" in signals else []
    lines = [".subckt fakecore vout vss"] + gate + [".ends fakecore"]
    lines += [f".subckt fakedut {' '.join(DUT_PORTS)}", "xcore vout vss fakecore"]
    if "iin_ua" in signals:
        lines.append(f"iin vin vss {waveform(signals['iin_ua'], times, 1e-6)}")
    if "iclk_ua" in signals:
        lines.append(f"iclk clk vss {waveform(signals['iclk_ua'], times, 1e-6)}")
    if "vout" in signals:
        lines += stepped("vvout", "vout", signals, times)
    return lines + [".ends fakedut"]


def case_deck(case):
    startup = case["bench"].startswith("startup")
    defaults = MEASURE["startup_signals"] if startup else MEASURE["running_signals"]
    signals = {name: signal for name, signal in (defaults | case["signals"]).items() if name not in case.get("drop", [])}

    times = anchors(case["bench"])

    # bench sources that the case replaces, or removes with an empty line
    elements = dict(case.get("elements", {}))
    if "vin" in signals:
        elements["vin"] = f"vin vin 0 {waveform(signals['vin'], times)}"
    if "en" in signals:
        elements["ven"] = f"ven en_source 0 {waveform(signals['en'], times)}"

    body = bench_text(BENCHES[case["bench"]])[1:]
    lines = [f"{case['bench']} measurement case {case['name']}"]

    # a run cut short, as one that ends on "timestep too small" is
    if "stop_ns" in case:
        lines += [".control", f"stop when time > {at(case['stop_ns'], times):.10g}n", ".endc"]

    lines += fake_dut(case, signals, times)
    duts = 0
    for line in body:
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name == "xdut":
            assert fields[-1] == "fib3x" and len(fields) == len(DUT_PORTS) + 2, f"unexpected dut line {line}"
            lines.append(" ".join(fields[:-1] + ["fakedut"]))
            duts += 1
        elif name in elements:
            if elements[name]:
                lines.append(elements[name])
            del elements[name]
        else:
            lines.append(line)
    assert duts == 1, f"{case['bench']} places fib3x {duts} times"
    assert not elements, f"{case['bench']} has no {sorted(elements)}"
    return "\n".join(lines) + "\n"


def run_case(case, folder):
    returncode, figures, stderr = run_deck(case_deck(case), folder)

    # bench messages that carry a number
    log = folder / "run" / "run.log"
    for line in log.read_text(errors="replace").splitlines() if log.exists() else []:
        if match := UNSETTLED.search(line):
            figures["unsettled_drift_v"] = float(match.group(1))
        if match := BURST.search(line):
            burst = match.group(1)
            for name, value in zip(("final_v", "drift_v", "t90_us"), match.groups()[1:]):
                figures[f"burst{burst}_{name}"] = float(value)
    return returncode, figures, stderr


def resolved(case):
    if "base" not in case:
        return case
    base = resolved(CASES[case["base"]])
    return {"bench": base["bench"]} | case | \
        {"signals": base["signals"] | case.get("signals", {})}


def marks(case):
    if "miss" in case:
        return [pytest.mark.xfail(strict=True, reason=case["miss"])]
    return []


def test_dut_ports():
    subckt = re.search(r"(?im)^\.subckt\s+fib3x\s+(.*)$", (ROOT / "spice" / "fib3x.spice").read_text())
    assert subckt and subckt.group(1).split() == DUT_PORTS


@pytest.mark.parametrize("case", [pytest.param(resolved(case), id=name, marks=marks(case)) for name, case in CASES.items()])
def test_measurement(case, tmp_path):
    if "base" in case:
        (tmp_path / "base").mkdir()
        returncode, figures, errors = run_case(resolved(CASES[case["base"]]), tmp_path / "base")
        assert returncode == 0, f"base case {case['base']} fails: {errors}"
    returncode, figures, errors = run_case(case, tmp_path)
    withheld = [name for name in case.get("absent", []) if name in figures]
    if case.get("outcome") == "error":
        assert returncode != 0, f"case passed with {figures}"
        return
    if case.get("outcome") == "no_figure":
        # the figure must be missing from the log whether or not the run also reported an error
        assert not withheld, f"{withheld} printed with {figures}"
        return
    assert returncode == 0, errors
    for name, (value, tolerance) in case.get("expect", {}).items():
        assert name in figures, f"{name} not printed"
        assert abs(figures[name] - value) <= tolerance, f"{name} = {figures[name]}, expected {value}"
    assert not withheld, f"{withheld} printed with {figures}"
