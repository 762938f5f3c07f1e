import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ctrl_bench"
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_bench  # noqa: E402

ECHO_AND_EXIT = "import sys; sys.stdout.write(open(sys.argv[1]).read()); sys.exit(int(sys.argv[2]))"


def case(name):
    return (CASES / name).read_text()


def test_clean_run():
    assert ctrl_bench.summary(case("clean.log")) == (0, 0)


def test_failures_and_unknown_outputs_apart():
    assert ctrl_bench.summary(case("failing.log")) == (19, 2)


@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "doubled.log", "no_samples.log"])
def test_bad_summary_fails(name):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.summary(case(name))


def test_runs_add_up_in_either_order():
    first = {"rtl": (19, 0), "gates": (0, 2)}
    second = {"gates": (0, 2), "rtl": (19, 0)}
    assert ctrl_bench.report(first) == ctrl_bench.report(second) == "failures = 19\nunknown_outputs = 2"


def test_simulation_output_is_kept(tmp_path):
    text = ctrl_bench.run([sys.executable, "-c", ECHO_AND_EXIT, str(CASES / "failing.log"), "0"], tmp_path, "sim.log")
    assert ctrl_bench.summary(text) == (19, 2)
    assert (tmp_path / "sim.log").read_text() == case("failing.log")


def test_failed_simulation_fails_despite_a_summary(tmp_path):
    with pytest.raises(ctrl_bench.BenchError, match="exited with 1"):
        ctrl_bench.run([sys.executable, "-c", ECHO_AND_EXIT, str(CASES / "clean.log"), "1"], tmp_path, "sim.log")


def test_missing_tool_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_bench.py")], capture_output=True, text=True,
                            env=dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "not installed" in result.stderr
    assert "failures" not in result.stdout
