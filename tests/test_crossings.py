import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402


@pytest.mark.parametrize("text, vdd, expected", [
    ("vh=vdd", 0.9, "vh=0.9"),
    ("vh=vdd", 1.1, "vh=1.1"),
    ("vh=vdd*2.9", 1.1, "vh=3.19"),
    ("vh=vdd*2.9", 0.9, "vh=2.61"),
    ("iout=50u", 1.1, "iout=50u"),
])
def test_parameter(text, vdd, expected):
    assert crossings.parameter(text, vdd) == expected


@pytest.mark.parametrize("text", ["vh", "=0.9", "vh=vdd*"])
def test_parameter_garbled(text):
    with pytest.raises(ValueError):
        crossings.parameter(text, 0.9)


def test_table_marks_a_failed_run():
    rows = [{"block": "b", "deck": "d.sp", "params": "", "corner": "c1", "passed": True, "figures": ["x = 1"], "errors": []},
            {"block": "b", "deck": "d.sp", "params": "", "corner": "c2", "passed": False, "figures": [],
             "errors": ["blocksim: ngspice failed"]}]
    lines = crossings.table(rows).splitlines()
    assert lines[2].endswith("| c1 | ran | x = 1 |")
    assert "| c2 | failed: blocksim: ngspice failed |" in lines[3]


def test_crossings_are_not_signoff_corners():
    signoff = {c["name"] for c in tomllib.loads((ROOT / "signoff" / "fibtripler.limits.toml").read_text())["corner"]}
    spec = tomllib.loads(crossings.CROSSINGS.read_text())
    assert {c["name"] for c in spec["corner"]}.isdisjoint(signoff)
    for case in spec["run"]:
        assert (ROOT / case["deck"]).is_file()
