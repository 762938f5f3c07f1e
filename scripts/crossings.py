#!/usr/bin/env python3
"""Run each block's shortest testbench once at every crossing of benches/crossings.toml."""
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ROOT / "benches" / "crossings.toml"
OUT = ROOT / "build" / "crossings"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def parameter(text, vdd):
    # NAME=VALUE, where VALUE is a number, vdd, or vdd*FACTOR
    name, separator, value = text.partition("=")
    if not separator or not name:
        raise ValueError(f"parameter '{text}' is not NAME=VALUE")
    if value == "vdd":
        return f"{name}={vdd:g}"
    if value.startswith("vdd*"):
        return f"{name}={vdd * float(value[4:]):g}"
    return text


def run(corner, case):
    vdd = float(corner["vdd"])
    params = [parameter(item, vdd) for item in case.get("params", [])]
    tag = "_".join([Path(case["deck"]).stem, corner["name"], *params]).replace("=", "")
    command = [sys.executable, str(ROOT / "scripts" / "blocksim.py"), case["deck"], "--corner", corner["name"],
               "--out", str(OUT / tag)] + [flag for item in params for flag in ("--param", item)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = [f"{m.group(1)} = {float(m.group(2)):.4g}" for m in map(FIGURE.match, result.stdout.splitlines()) if m]
    return {"block": case["block"], "deck": case["deck"], "params": " ".join(params), "corner": corner["name"],
            "passed": result.returncode == 0, "figures": figures, "errors": result.stderr.strip().splitlines()[:2]}


def table(rows):
    lines = ["| Block | Testbench | Parameters | Crossing | Result | Figures |", "|---|---|---|---|---|---|"]
    for row in rows:
        result = "ran" if row["passed"] else "failed: " + "; ".join(row["errors"])
        lines.append(f"| {row['block']} | {row['deck']} | {row['params']} | {row['corner']} | {result} | "
                     f"{', '.join(row['figures'])} |")
    return "\n".join(lines) + "\n"


def main():
    spec = tomllib.loads(CROSSINGS.read_text())
    jobs = [(corner, case) for case in spec["run"] for corner in spec["corner"]]
    OUT.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        rows = list(pool.map(lambda job: run(*job), jobs))
    text = table(rows)
    (OUT / "table.md").write_text(text)
    print(text)
    failed = [row for row in rows if not row["passed"]]
    if failed:
        print(f"crossings: {len(failed)} of {len(rows)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
