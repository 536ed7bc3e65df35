# ============================================================================
# test_logic.py   sequencer bench summary and a real Icarus run
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ulvr import logic
from ulvr.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Summary lines
# ----------------------------------------------------------------------------

def test_bench_summary_known_answer():
    figures = logic.bench_figures((CASES / "logic_bench.log").read_text())
    assert figures == {"bench_failures": 2, "bench_checks": 57}


def test_reset_summary_known_answer():
    text = (CASES / "logic_reset.log").read_text()
    assert logic.parse_figures(text, ["reset_unknown_outputs"]) == {"reset_unknown_outputs": 3}


@pytest.mark.parametrize("name", ["logic_garbled.log", "logic_missing.log"])
def test_bad_summary_fails(name):
    with pytest.raises(LogicError):
        logic.bench_figures((CASES / name).read_text())


def test_reset_summary_missing_fails():
    with pytest.raises(LogicError):
        logic.parse_figures((CASES / "logic_bench.log").read_text(), ["reset_unknown_outputs"])


def test_repeated_summary_fails():
    text = "bench_failures = 0\nbench_checks = 5\nbench_failures = 0\n"
    with pytest.raises(LogicError):
        logic.bench_figures(text)


@pytest.mark.parametrize("failures, listed", [(0, 1), (1, 0), (3, 2), (2, 3)])
def test_failure_count_must_match_fail_lines(failures, listed):
    text = "FAIL at 1.00 ns: x\n" * listed + f"bench_failures = {failures}\nbench_checks = 9\n"
    with pytest.raises(LogicError):
        logic.bench_figures(text)


def test_zero_checks_fail():
    with pytest.raises(LogicError):
        logic.bench_figures("bench_failures = 0\nbench_checks = 0\n")


def test_missing_sources_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(LogicError):
        logic.simulate(tmp_path, "ulvr_sequencer_tb", logic.BENCH)


# ----------------------------------------------------------------------------
# Real run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    result = subprocess.run([sys.executable, "-m", "ulvr.logic"], cwd=ROOT, capture_output=True,
                            text=True, timeout=300, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == logic.ORDER
    return logic.parse_figures(result.stdout, logic.ORDER)


def test_real_run_checks_and_reset(real_run):
    assert real_run["bench_checks"] > 400
    assert real_run["reset_unknown_outputs"] == 0


def test_real_run_no_failures(real_run):
    assert real_run["bench_failures"] == 0
