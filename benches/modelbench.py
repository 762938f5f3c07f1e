#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fib3x  # noqa: E402
from commandbench import ENVIRONMENT, BenchError, settings, spiceinit  # noqa: E402

DECKS = ROOT / "benches" / "model"
LOAD_DECK = ROOT / "benches" / "load.sp"
TOP = ROOT / "spice" / "fib3x.spice"
CORE = ROOT / "spice" / "fib3x_core.spice"

# the blocks start where the load testbench starts, 0.33 V below 3 VIN
VOUT_DROP = 0.33
IOUT = 50e-6

# supply pins metered in the gate-drive run, by level and instance
METERED = {
    "fib3x": {"xctrl": ["vin"], "xnolap": ["vin"]},
    "fib3x_core": {"xlsa": ["vout"], "xlsb": ["vout"], "xdrv": ["vout", "t2", "vin"], "xrb": ["vout", "vin"]},
}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FAILURES = re.compile(r"^\s*error|timestep too small|aborted|singular matrix|fatal", re.I)


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not re.match(r"\s*\.inc(lude)?\s", line, re.I)) + "\n"


def metered(text, instances):
    """each listed supply node of an instance moved behind a zero-volt source named vm_INSTANCE_NODE"""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in instances:
            instance = fields[0].lower()
            nodes = fields[1:-1]
            for node in instances[instance]:
                if node not in nodes:
                    raise BenchError(f"instance {instance} has no node {node}")
                nodes = [f"{node}_{instance}" if item == node else item for item in nodes]
                lines.append(f"vm_{instance}_{node} {node} {node}_{instance} 0")
            line = " ".join([fields[0], *nodes, fields[-1]])
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_text(path, header, netlist, levels, params=()):
    """a deck of benches/ with the sign-off models and cells, the levels above them, and absolute includes"""
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if match and match.group(1).startswith("spice/"):
            continue
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *levels,
                      *[f".param {name}={value}" for name, value in params], *body, ""])


def figures(log, names):
    """the named 'name = number' lines of a log; every one must be there once, as a finite number"""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is '{match.group(2)}', not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    return found


def simulate(directory, name, text, names):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(spiceinit("benches/modelbench.py"))
    (directory / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, env=env,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    complaints = [line for line in log.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or complaints:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): " + "; ".join(complaints[:3]))
    try:
        return figures(log, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def parameters(switches, caps, plates, drive, vin):
    """the model's parameters from the block runs"""
    frequency = 1 / drive["period_s"]

    def latency(share):
        return (0.5 - share) / frequency

    return fib3x.Parameters(
        vin=vin, frequency=frequency,
        c1=caps["c1_f"], c2=caps["c2_f"], cout=caps["cout_f"], cb1=caps["cb1_f"], cb2=caps["cb2_f"],
        ct1=plates["ct1_f"], ct2=plates["ct2_f"],
        ron={name: switches[f"ron_{name}_ohm"] for name in ("s1", "s2", "s3", "s4", "s5", "s6", "s7")},
        latency_s2=latency(drive["duty_s2"]), latency_s7=latency(drive["duty_s7"]), latency_s4=latency(drive["duty_s4"]),
        charge_vout=drive["charge_vout_c"], charge_t2=drive["charge_t2_c"],
        charge_vin={"bottom-plate drivers": drive["charge_drivers_c"], "read-back": drive["charge_readback_c"],
                    "phase generator": drive["charge_phase_c"], "logic": drive["charge_logic_c"]},
        charge_clock=drive["charge_clock_c"])


SWITCH_NAMES = [f"ron_s{k}_ohm" for k in range(1, 8)]
CAP_NAMES = ["c1_f", "c2_f", "cout_f", "cb1_f", "cb2_f"]
PLATE_NAMES = ["ct1_f", "ct2_f"]
DRIVE_NAMES = ["period_s", "held_vout_v", "held_iout_a", "duty_s2", "duty_s4", "duty_s7", "charge_vout_c", "charge_t2_c", "charge_drivers_c",
               "charge_readback_c", "charge_phase_c", "charge_logic_c", "charge_clock_c"]
LOAD_NAMES = ["vout_v", "efficiency_pct", "ripple_mv"]


def block_parameters(header, netlist, directory, vdd):
    top, core = strip_includes(TOP.read_text()), strip_includes(CORE.read_text())
    held = [("vo", f"{3 * vdd - VOUT_DROP:.6g}")]
    switches = simulate(directory, "switches", deck_text(DECKS / "switches.sp", header, netlist, [], held), SWITCH_NAMES)
    caps = simulate(directory, "caps", deck_text(DECKS / "caps.sp", header, netlist, []), CAP_NAMES)
    plates = simulate(directory, "plates", deck_text(DECKS / "plates.sp", header, netlist, [core], held), PLATE_NAMES)
    levels = [metered(top, METERED["fib3x"]), metered(core, METERED["fib3x_core"])]
    drive = simulate(directory, "drive", deck_text(DECKS / "drive.sp", header, netlist, levels,
                                                   [("vout_drop", VOUT_DROP)]), DRIVE_NAMES)
    return parameters(switches, caps, plates, drive, vdd)


def report(p, iout):
    r = fib3x.output_resistance(p)
    lines = {
        "model_vout_v": fib3x.vout(p, iout),
        "model_efficiency_pct": 100 * fib3x.efficiency(p, iout),
        "model_ripple_mv": 1e3 * fib3x.ripple(p, iout),
        "model_rout_ohm": r,
        "model_rssl_ohm": fib3x.slow_switching(p),
        "model_rfsl_ohm": fib3x.fast_switching(p),
        "model_top_plate_ratio_pct": 100 * fib3x.top_plate_ratio(p),
        "model_iaux_ua": 1e6 * fib3x.aux_current(p),
        "model_iin_ua": 1e6 * fib3x.input_current(p, iout),
    }
    for name, power in fib3x.losses(p, iout).items():
        lines["model_loss_" + re.sub(r"\W+", "_", name) + "_uw"] = 1e6 * power
    return lines


def error_pct(model, transistors):
    """the model's output voltage against the transistors', in percent of the latter"""
    if transistors <= 0:
        raise BenchError(f"the transistors' vout is {transistors} V")
    return 100 * abs(model - transistors) / transistors


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks-only", action="store_true", help="the model alone, without the whole circuit")
    args = parser.parse_args(argv)
    try:
        header, netlist, directory, vdd = settings()
        p = block_parameters(header, netlist, directory, vdd)
        lines = report(p, IOUT)
        if not args.blocks_only:
            levels = [strip_includes(TOP.read_text()), strip_includes(CORE.read_text())]
            whole = simulate(directory, "load", deck_text(LOAD_DECK, header, netlist, levels), LOAD_NAMES)
            lines["vout_v"] = whole["vout_v"]
            lines["vout_error_pct"] = error_pct(lines["model_vout_v"], whole["vout_v"])
            lines["ripple_mv"] = whole["ripple_mv"]
            lines["efficiency_pct"] = whole["efficiency_pct"]
    except (BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
