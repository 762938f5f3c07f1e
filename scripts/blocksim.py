#!/usr/bin/env python3
"""Run a block testbench at one corner of the specification, outside signoff."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fibtripler.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def corner(name):
    # the sign-off corners, then the crossings that are run once outside the sign-off
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if CROSSINGS.exists():
        corners |= {c["name"]: c for c in tomllib.loads(CROSSINGS.read_text()).get("corner", [])}
    if name not in corners:
        sys.exit(f"blocksim: no corner {name} in {LIMITS.name} or {CROSSINGS.name}")
    return corners[name]


def header(spec, mismatch, seed, vdd, params):
    models = MODELS / "models"
    process = spec["process"]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{spec.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{spec.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{spec.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib {DIODE[process]}",
        f".option seed={seed}",
        f".temp {spec['temp']}",
        f".param vdd={vdd}",
    ] + [f".param {item}" for item in params]
    return "\n".join(lines) + "\n"


def expand(text, base=ROOT, seen=None):
    # inline every include once, as signoff does, so the kit's cells are read a single time
    seen = set() if seen is None else seen
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
            continue
        path = Path(os.path.expandvars(match.group(1)))
        if not path.is_absolute():
            path = (base / path) if (base / path).exists() else ROOT / path
        path = path.resolve()
        if path in seen:
            continue
        seen.add(path)
        if not path.exists():
            sys.exit(f"blocksim: no include file {path}")
        if path.suffix in (".lib",) or str(path).startswith(str(MODELS)):
            lines.append(f".include {path}")
        else:
            lines.append(expand(path.read_text(), path.parent, seen))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after vdd")
    parser.add_argument("--out")
    args = parser.parse_args()

    spec = corner(args.corner)
    vdd = args.vdd if args.vdd is not None else spec["vdd"]
    deck = Path(args.deck).resolve()
    tag = f"{args.corner}_v{vdd}" + "".join(f"_{item}" for item in args.param) + (f"_mc{args.seed}" if args.mismatch else "")
    out = Path(args.out) if args.out else ROOT / "build" / "blocks" / deck.stem / tag
    out.mkdir(parents=True, exist_ok=True)

    title, _, body = deck.read_text().partition("\n")
    (out / "run.sp").write_text(title + "\n" + header(spec, args.mismatch, args.seed, vdd, args.param) + expand(body, deck.parent))
    shutil.copy(MODELS / ".spiceinit", out / ".spiceinit")
    with open(out / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parents[2]), OMP_NUM_THREADS="1")
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line):
            print(line.strip())
    errors = [l for l in text.splitlines() if re.search(r"error|timestep too small|singular|no such file", l, re.I)]
    if result.returncode != 0 or errors:
        print(f"blocksim: ngspice failed in {out}", *errors[:5], sep="\n", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
