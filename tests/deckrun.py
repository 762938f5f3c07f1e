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
