import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(text, folder):
    """Run a deck through scripts/blocksim.py at tt and return its exit code, figures and stderr."""
    deck = folder / "case.sp"
    deck.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(deck), "--corner", "tt",
                             "--out", str(folder / "run")], capture_output=True, text=True)
    figures = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    return result.returncode, figures, result.stderr


def check_case(case, returncode, figures, errors):
    """Hold a case's run to its expected figures, or to a failure where the case says it fails."""
    if case.get("fails"):
        assert returncode != 0, f"case passed with {figures}"
        return
    assert returncode == 0, errors
    for name, (value, tolerance) in case["expect"].items():
        assert name in figures, f"{name} not printed"
        assert abs(figures[name] - value) <= tolerance, f"{name} = {figures[name]}, expected {value}"
