import shutil
from pathlib import Path

import pytest

from measure.common import MeasureError
from measure.logic import figures, simulate

CASES = Path(__file__).parent / "cases" / "logic"
NAMES = ("checks", "failures")


def test_figures_known_answer():
    text = "mismatch at 10.0 ns\nchecks = 12000\nready_early = 1\nfailures = 3\n"
    assert figures(text, NAMES) == {"checks": 12000, "failures": 3}


def test_figures_missing_fails():
    with pytest.raises(MeasureError, match="failures"):
        figures("checks = 12000\n", NAMES)


@pytest.mark.parametrize("text", [
    "checks = 12000\nfailures = x\n",
    "checks = 12000\nfailures = 2.5\n",
    "checks = 12000\nfailures = -1\n",
    "checks = 12000\nfailures = 0\nfailures = 1\n",
])
def test_figures_garbled_fails(text):
    with pytest.raises(MeasureError):
        figures(text, NAMES)


def test_simulate_runs_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    text = simulate(CASES, tmp_path, "prints.sv", "prints", ())
    assert figures(text, NAMES) == {"checks": 12000, "failures": 3}


def test_simulate_compile_error_fails(tmp_path):
    with pytest.raises(MeasureError, match="iverilog failed"):
        simulate(CASES, tmp_path, "broken.sv", "broken", ())


def test_simulate_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError):
        simulate(CASES, tmp_path, "absent.sv", "absent", ())
