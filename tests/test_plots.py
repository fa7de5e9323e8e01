import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parents[1] / "doc" / "plots.py"


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_spectrum(path, points, tone, spurs=None, floor=-120.0):
    magnitude = np.full(points // 2 + 1, floor)
    magnitude[tone] = -0.9
    for bin, level in (spurs or {}).items():
        magnitude[bin] = level
    with open(path, "w") as stream:
        stream.write("bin dbfs\n")
        for bin, level in enumerate(magnitude):
            stream.write(f"{bin} {level:.3f}\n")
    return path


def test_missing_run_folder_fails(tmp_path):
    command = [sys.executable, str(SCRIPT), "--step", str(tmp_path / "nothing"), "--out", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nothing" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_spectrum_plots(tmp_path):
    plots = load_plots()
    transistors = write_spectrum(tmp_path / "transistors.txt", 64, 31, {29: -82.0})
    model = write_spectrum(tmp_path / "model.txt", 64, 31, {29: -80.5})
    long = write_spectrum(tmp_path / "long.txt", 4096, 1981, {1849: -85.0})
    written = plots.spectrum_pair(transistors, model, tmp_path) + plots.model_spectrum(long, tmp_path)
    assert [path.name for path in written] == ["spectrum_64.png", "spectrum_4096.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 150_000


def test_spectrum_file_read_back(tmp_path):
    plots = load_plots()
    bins, magnitude = plots.read_spectrum(write_spectrum(tmp_path / "a.txt", 64, 31, {29: -82.0}), 64)
    assert list(bins) == list(range(33))
    assert magnitude[31] == pytest.approx(-0.9)
    assert magnitude[29] == pytest.approx(-82.0)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: ["frequency dbfs"] + lines[1:],
    lambda lines: lines[:5] + ["5 abc"] + lines[6:],
    lambda lines: lines[:5] + ["5 -80 1"] + lines[6:],
    lambda lines: lines[:5] + ["6 -80"] + lines[6:],
])
def test_bad_spectrum_file_fails(tmp_path, change):
    plots = load_plots()
    path = write_spectrum(tmp_path / "a.txt", 64, 31)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(path, 64)


def test_spectrum_of_wrong_length_fails(tmp_path):
    plots = load_plots()
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(write_spectrum(tmp_path / "a.txt", 64, 31), 4096)
