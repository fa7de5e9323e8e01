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


def write_spectrum(path, points, tone, spurs=None):
    # a coherent record of a 0.4 V tone with spurs given in dBc
    n = np.arange(points)
    vout = 0.4 * np.sin(2 * np.pi * tone * n / points)
    for bin, level in (spurs or {}).items():
        vout += 0.4 * 10 ** (level / 20) * np.cos(2 * np.pi * bin * n / points)
    with open(path, "w") as stream:
        stream.write("time vin vout\n")
        for k, value in enumerate(vout):
            stream.write(f"{k * 5e-7:.9e} {value / 0.67:.12e} {value:.12e}\n")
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
    assert magnitude[31] == pytest.approx(0.0)
    assert magnitude[29] == pytest.approx(-82.0, abs=0.01)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: ["time vout vin"] + lines[1:],
    lambda lines: lines[:5] + ["2e-6 abc 0.1"] + lines[6:],
    lambda lines: lines[:5] + ["2e-6 0.1 0.1 1"] + lines[6:],
    lambda lines: lines[:5] + ["2e-6 0.1 nan"] + lines[6:],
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


def test_macro_layout_without_gds_fails(tmp_path):
    plots = load_plots()
    with pytest.raises(plots.PlotError, match="sampler.gds"):
        plots.macro_layout(tmp_path, tmp_path)
    assert not list(tmp_path.glob("*.png"))
