#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_ctrl  # noqa: E402

TOP = gen_ctrl.TOP
SOURCE = ROOT / "rtl" / "fib3x_ctrl.sv"
BENCH = ROOT / "benches" / "ctrl" / "fib3x_ctrl_tb.sv"
BENCH_TOP = "fib3x_ctrl_tb"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = gen_ctrl.LIBERTY
CELL_MODELS = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
TOOLS = ["yosys", "iverilog", "vvp"]

SUMMARY_START = "ctrl_tb:"
SUMMARY = re.compile(r"ctrl_tb: samples = (\d+) failures = (\d+) unknown_outputs = (\d+)")


class BenchError(Exception):
    pass


def summary(text):
    lines = [line.strip() for line in text.splitlines() if line.startswith(SUMMARY_START)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} summary lines, not one")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled summary line '{lines[0]}'")
    samples, failures, unknown_outputs = (int(value) for value in match.groups())
    if samples == 0:
        raise BenchError("the bench took no samples")
    return failures, unknown_outputs


def report(results):
    failures = sum(failures for failures, _ in results.values())
    unknown_outputs = sum(unknown for _, unknown in results.values())
    return f"failures = {failures}\nunknown_outputs = {unknown_outputs}"


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def synthesise(folder):
    netlist = folder / f"{TOP}_gates.v"
    script = "; ".join(gen_ctrl.synthesis(SOURCE) + [f"write_verilog -noattr {netlist}"])
    run(["yosys", "-q", "-p", script], folder, "yosys.log")
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no {netlist}")
    return netlist


def simulate(name, sources, folder):
    program = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-s", BENCH_TOP, "-o", str(program), str(BENCH)] + [str(path) for path in sources],
        folder, f"{name}_compile.log")
    return summary(run(["vvp", "-n", str(program)], folder, f"{name}.log"))


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")
    absent = [str(path) for path in [SOURCE, BENCH, LIBERTY] + CELL_MODELS if not path.is_file()]
    if absent:
        raise BenchError(f"not found: {', '.join(absent)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {"rtl": simulate("rtl", [SOURCE], folder)}
    results["gates"] = simulate("gates", [synthesise(folder)] + CELL_MODELS, folder)

    for name, (failures, unknown_outputs) in results.items():
        print(f"{name}: failures {failures}, unknown outputs {unknown_outputs}", file=sys.stderr)
    print(report(results))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"ctrl_bench: {error}")
