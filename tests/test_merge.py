import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

HEAD = ".subckt leaf a b vdd vss\n"
TAIL = "C0 a vss 1.5e-15\n.ends leaf\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(words):
    return {key: float(value) for key, value in (word.split("=") for word in words[6:])}


def test_fingers_merge_with_their_areas():
    text = HEAD + (
        "X0 a b vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0\n"
        "X1 vss b a vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.1u w=1u l=0.6u pre_layout=0\n") + TAIL
    merged = devices(merge_fingers.merge(text))
    assert len(merged) == 1
    words = merged[0]
    assert words[1:6] == ["a", "b", "vss", "vss", "sg13_hv_nmos"]
    values = params(words)
    assert values["w"] == pytest.approx(2e-6)
    assert values["ng"] == 2
    assert values["ad"] == pytest.approx(0.19e-12 + 0.1e-12)
    assert values["as"] == pytest.approx(0.34e-12 + 0.2e-12)
    assert values["pd"] == pytest.approx(1.38e-6 + 1.1e-6)
    assert values["ps"] == pytest.approx(2.68e-6 + 1.4e-6)


def test_capacitors_and_subckt_lines_kept():
    text = HEAD + "X0 a b vss vss sg13_lv_nmos w=1u l=0.13u\n" + TAIL
    result = merge_fingers.merge(text)
    assert result.splitlines()[0] == HEAD.strip()
    assert "C0 a vss 1.5e-15" in result
    assert result.splitlines()[-1] == ".ends leaf"


def test_other_gate_length_or_model_stays_apart():
    text = HEAD + ("X0 a b vss vss sg13_hv_nmos w=1u l=0.6u\n"
                   "X1 a b vss vss sg13_hv_nmos w=1u l=1u\n"
                   "X2 a vdd vss vss sg13_hv_nmos w=1u l=0.6u\n"
                   "X3 a b vss vss sg13_lv_nmos w=1u l=0.6u\n") + TAIL
    assert len(devices(merge_fingers.merge(text))) == 4


def test_dummy_dropped():
    text = HEAD + ("X0 vdd vdd vdd vdd sg13_hv_pmos as=17p ps=0.13m w=1u l=0.5u\n"
                   "X1 a b vdd vdd sg13_hv_pmos w=1u l=0.5u\n") + TAIL
    merged = devices(merge_fingers.merge(text))
    assert [words[1] for words in merged] == ["a"]


@pytest.mark.parametrize("line", [
    "X0 a b vss vss sg13_hv_nmos w=1u l=0.6u m=2",
    "X0 a b vss vss sg13_hv_nmos w=1x l=0.6u",
    "X0 a b vss vss sg13_hv_nmos l=0.6u",
    "X0 a b vss vss sg13_hv_nmos w=1u l=0.6u junk",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + line + "\n" + TAIL)


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + "X0 a b vss vss sg13_hv_nmos w=1u l=0.6u\n")


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
