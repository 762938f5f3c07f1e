import tomllib
from pathlib import Path

import pytest

from deckrun import check_case, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "leaf" / "measure.toml").read_text())["case"]


def case_deck(case):
    # the stand-in follows the title line, in place of the leaf that signoff supplies
    title, _, body = (ROOT / "benches" / "leaf" / f"{case['bench']}.sp").read_text().partition("\n")
    return title + "\n" + case["cell"].strip() + "\n" + body


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_leaf_measurement(case, tmp_path):
    returncode, figures, errors = run_deck(case_deck(case), tmp_path)
    check_case(case, returncode, figures, errors)
