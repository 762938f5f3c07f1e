#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "ctrl"
DESIGN = "fib3x_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ["make", "yosys", "openroad", "klayout"]
CORES = 2

WORST_SLACK = re.compile(r"^worst slack (\S+) (\S+)\s*$", re.M)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
UNANNOTATED = re.compile(r"^Found (\S+) (unannotated|partially unannotated) drivers\.\s*$", re.M)
SETUP_SECTION = re.compile(r"^check_setup begin\n(.*?)^check_setup end$", re.M | re.S)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
DRC_FIELD = re.compile(r"^\s+(srcs:|comment:|bbox = )")
SLACK_TOLERANCE_NS = 1e-4


class FlowError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} not found")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is not finite (no path was timed)")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


# timing report of one corner
def path_slacks(text, name):
    slacks = {"max": [], "min": []}
    kind = None
    for line in text.splitlines():
        match = PATH_TYPE.match(line)
        if match:
            kind = match.group(1)
            continue
        match = PATH_SLACK.match(line)
        if not match:
            continue
        if kind is None:
            raise FlowError(f"{name}: slack line without a path type: {line.strip()}")
        value = number(match.group(1), f"{name} path slack")
        if (match.group(2) == "MET") != (value >= 0):
            raise FlowError(f"{name}: slack {value} is marked {match.group(2)}")
        slacks[kind].append(value)
        kind = None
    return slacks


def corner_slacks(text, name):
    annotation = UNANNOTATED.findall(text)
    if sorted(kind for _, kind in annotation) != ["partially unannotated", "unannotated"]:
        raise FlowError(f"{name}: no parasitic annotation report")
    for value, kind in annotation:
        if count(value, f"{name} {kind} drivers") != 0:
            raise FlowError(f"{name}: {value} {kind} drivers")

    sections = SETUP_SECTION.findall(text)
    if len(sections) != 1:
        raise FlowError(f"{name}: no check_setup section")
    if sections[0].strip():
        raise FlowError(f"{name}: check_setup reports {sections[0].strip().splitlines()[0]}")

    worst = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind not in ("max", "min") or kind in worst:
            raise FlowError(f"{name}: unexpected worst slack line for '{kind}'")
        worst[kind] = number(value, f"{name} worst {kind} slack")
    if set(worst) != {"max", "min"}:
        raise FlowError(f"{name}: worst setup or hold slack missing")

    paths = path_slacks(text, name)
    for kind in ("max", "min"):
        if not paths[kind]:
            raise FlowError(f"{name}: no {kind} path reported")
        if abs(min(paths[kind]) - worst[kind]) > SLACK_TOLERANCE_NS:
            raise FlowError(f"{name}: worst {kind} slack {worst[kind]} is not the worst path's {min(paths[kind])}")
    return worst["max"], worst["min"]


def antenna_nets(text, name):
    found = ANTENNA_NETS.findall(text)
    if not found:
        raise FlowError(f"{name}: no antenna check")
    return count(found[-1], f"{name} antenna nets")


# detailed router
def drc_violations(report, log, name="drc"):
    violations = 0
    bounded = True
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not bounded:
                raise FlowError(f"{name}: violation without a bbox")
            violations += 1
            bounded = False
        elif violations and DRC_FIELD.match(line):
            bounded = bounded or line.strip().startswith("bbox = ")
        else:
            raise FlowError(f"{name}: unreadable line: {line.strip()}")
    if not bounded:
        raise FlowError(f"{name}: violation without a bbox")

    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError(f"{name}: the route log has no violation count")
    final = count(counts[-1], f"{name} router count")
    if final != violations:
        raise FlowError(f"{name}: report holds {violations} violations, router's last count is {final}")
    return violations


def measure(sta_logs, drc_report, route_log):
    setups, holds, antennas = [], [], []
    for corner, path in sta_logs.items():
        text = read_text(path, f"timing log of {corner}")
        setup, hold = corner_slacks(text, corner)
        setups.append(setup)
        holds.append(hold)
        antennas.append(antenna_nets(text, corner))
    if not setups:
        raise FlowError("no corner timed")
    drc = drc_violations(read_text(drc_report, "DRC report"), read_text(route_log, "route log"))
    return {
        "setup_slack_ns": min(setups),
        "hold_slack_ns": min(holds),
        "violations": drc + max(antennas),
        "drc": drc,
        "antenna_nets": max(antennas),
    }


def figure_lines(figures):
    return [
        f"setup_slack_ns = {figures['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {figures['hold_slack_ns']:.4f}",
        f"violations = {figures['violations']:d}",
    ]


# flow and timing runs
def environment():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} not found")
    library = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    liberty = {corner: library / name for corner, name in LIBERTY.items()}
    for path in liberty.values():
        if not path.is_file():
            raise FlowError(f"{path} not found")
    return makefile, liberty


def run(command, cwd, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}")


def main():
    makefile, liberty = environment()
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "ctrl_flow"
    work = base.resolve() / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc hangs on a long TMPDIR where TERM is unset or dumb
    env = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", str(makefile), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], work, work / "flow.log", env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    sta_logs = {}
    for corner, path in liberty.items():
        sta_logs[corner] = work / f"sta_{corner}.log"
        corner_env = dict(env, CTRL_LIBERTY=str(path), CTRL_ODB=str(results / "6_final.odb"),
                          CTRL_SPEF=str(results / "6_final.spef"), CTRL_SDC=str(FLOW / "constraint.sdc"))
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "sta.tcl")], work, sta_logs[corner],
            corner_env)

    figures = measure(sta_logs, reports / "5_route_drc.rpt", logs / "5_2_route.log")
    print(f"ctrl_flow: {figures['drc']} routing violations, {figures['antenna_nets']} antenna nets, "
          f"work in {work}", file=sys.stderr)
    print("\n".join(figure_lines(figures)))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
