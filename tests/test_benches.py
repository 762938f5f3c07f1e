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
UNSETTLED = re.compile(r"window not settled, period mean moved (\S+) V")
BURST = re.compile(r"burst (\d+) final (\S+) V drift (\S+) V t90 (\S+) us")

# generated waveforms run past the longest bench, 25.5 us
UNTIL_NS = 26000.0


def measurement(path, seen=None):
    # keep the control code and parameters of the bench and its own include files, drop the circuit
    seen = set() if seen is None else seen
    text = (ROOT / path).read_text()
    assert text.count(".control") == text.count(".endc"), f"unbalanced control block in {path}"
    parts = []
    inside = False
    for line in text.splitlines(keepends=True):
        include = re.match(r"(?i)^\s*\.include\s+(benches/\S+\.inc)\s*$", line)
        if inside or line.startswith(".control"):
            parts.append(line)
            inside = not line.startswith(".endc")
        elif include and include.group(1) not in seen:
            seen.add(include.group(1))
            parts.append(measurement(include.group(1), seen))
        elif re.match(r"(?i)^\.(cs)?param\s", line):
            parts.append(line)
    return "".join(parts)


def waveform(signal, scale=1.0):
    if not isinstance(signal, dict):
        return f"{signal * scale:g}"
    points = signal["points"]
    if "period" in signal:
        start = signal.get("start", 0.0)
        repeated = [(0.0, points[0][1])] if start > 0 else []
        offset = start
        while offset < UNTIL_NS:
            repeated += [(offset + time, level) for time, level in points]
            offset += signal["period"]
        points = repeated
    return "pwl(" + " ".join(f"{time:g}n {level * scale:g}" for time, level in points) + ")"


def final_level(signal):
    return signal["points"][-1][1] if isinstance(signal, dict) else signal


def case_deck(case):
    defaults = MEASURE["startup_signals"] if case["bench"].startswith("startup") else {}
    signals = {name: signal for name, signal in (defaults | case["signals"]).items() if name not in case.get("drop", [])}
    lines = [f"{case['bench']} measurement case {case['name']}"]

    # dut hierarchy down to s7, held on and fed a known current
    s7 = []
    if "is7_ua" in signals:
        s7 = ["xs7 t2 g7 vout vout sg13_hv_pmos w=40u l=0.5u ng=10 as=5.44p ad=4.56p ps=55.0u pd=50.7u",
              "vg7 g7 vss 0", f"is7 vss t2 {waveform(signals['is7_ua'], 1e-6)}"]
    inside_core = case.get("s7", "core") == "core"
    lines += [".subckt fakecore vout vss"] + (s7 if inside_core else []) + [".ends fakecore"]
    lines += [".subckt fakedut vin vout vss clk en ready", "xcore vout vss fakecore"] + ([] if inside_core else s7)
    lines += [".ends fakedut", "xdut vin vout 0 clk en ready fakedut"]

    # supply and its current
    if "vin" in signals:
        lines.append(f"vin vin 0 {waveform(signals['vin'])}")
        lines.append(f"iin vin 0 {waveform(signals.get('iin_ua', 0.0), 1e-6)}")
    level = final_level(signals.get("vin", 1.0))

    # output, with one-off bumps in series
    if "vout" in signals and "vout_bumps" in signals:
        lines.append(f"vvout vout vout_bumps {waveform(signals['vout'])}")
        lines.append(f"vvout_bumps vout_bumps 0 {waveform({'points': signals['vout_bumps']})}")
    elif "vout" in signals:
        lines.append(f"vvout vout 0 {waveform(signals['vout'])}")

    # clock and enable through the bench source impedance
    lines.append(f"vclk clk_source 0 pulse(0 {level:g} 20n 1n 1n 39n 80n)")
    lines.append("rclk clk_source clk 1k")
    if "en" in signals or not case["bench"].startswith("startup"):
        lines.append(f"ven en_source 0 {waveform(signals.get('en', level))}")
        lines.append("ren en_source en 1k")

    # a run cut short, as one that ends on "timestep too small" is
    if "stop_ns" in case:
        lines += [".control", f"stop when time > {case['stop_ns']}n", ".endc"]
    return "\n".join(lines) + "\n" + measurement(BENCHES[case["bench"]]) + ".end\n"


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
    return {"bench": base["bench"], "s7": base.get("s7", "core")} | case | \
        {"signals": base["signals"] | case.get("signals", {})}


def marks(case):
    if "miss" in case:
        return [pytest.mark.xfail(strict=True, reason=case["miss"])]
    return []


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
