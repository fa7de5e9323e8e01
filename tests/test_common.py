import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import VDD, at, sampler
from measure.common import MeasureError, edges, pulses, read_wave, samples

GAIN = 0.667
LEVELS = [0.1, 0.2, -0.3, 0.4, -0.5, 0.6]


def clean_wave():
    clock = [(0, 0)]
    for n in range(len(LEVELS)):
        clock += [(at(n, 396), 0), (at(n, 400), VDD), (at(n, 476), VDD), (at(n, 480), 0)]
    clock.append((at(len(LEVELS), 0), 0))
    return sampler(LEVELS, [GAIN * level for level in LEVELS], clk=clock)


def rewrite_row(directory, row, change):
    path = directory / "wave.txt"
    lines = path.read_text().splitlines()
    lines[row] = change(lines[row])
    path.write_text("\n".join(lines) + "\n")


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 4.0, 5.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    rising, falling = edges(time, signal, 0.9)
    assert rising == pytest.approx([0.5])
    assert falling == pytest.approx([3.0])


def test_pulses_need_both_edges():
    time = np.arange(8.0)
    signal = np.array([1.8, 0.0, 1.8, 1.8, 0.0, 0.0, 0.0, 1.8])
    rise, fall = pulses(time, signal, 0.9)
    assert rise == pytest.approx([1.5])
    assert fall == pytest.approx([3.5])


def test_sample_instants():
    # slow p2 edges on a 1.2 V supply put the crossings at 150 ns and 550 ns
    time = np.array([0, 100, 200, 500, 600, 700]) * 1e-9
    wave = {
        "time": time,
        "vdd": np.full(6, 1.2),
        "p2": np.array([0, 0, 1.2, 1.2, 0, 0]),
        "vin": time * 1e6,
        "vout": -time * 1e6,
    }
    sample = samples(wave)
    assert sample["rise"] == pytest.approx([150e-9], abs=1e-15)
    assert sample["time"] == pytest.approx([540e-9], abs=1e-15)
    assert sample["vin"] == pytest.approx([0.12])
    assert sample["vout"] == pytest.approx([-0.540])


def test_columns_by_name(write_wave):
    data = clean_wave()
    shuffled = {"time": data["time"], "vout": data["vout"], "vdd": data["vdd"], "vin": data["vin"], "p2": data["p2"]}
    wave = read_wave(write_wave(shuffled) / "wave.txt", ("vin", "vout"))
    assert wave["vdd"] == pytest.approx(data["vdd"])
    assert wave["vout"] == pytest.approx(data["vout"])


def test_missing_file(tmp_path, refuse):
    assert "wave.txt" in refuse("track", tmp_path)


def test_missing_column(write_wave, refuse):
    data = clean_wave()
    del data["vout"]
    assert "vout" in refuse("track", write_wave(data))


@pytest.mark.parametrize("change", [
    lambda line: line.replace(line.split()[2], "abc"),
    lambda line: " ".join(line.split()[:-1]),
    lambda line: line.replace(line.split()[3], "nan"),
])
def test_garbled_row(write_wave, refuse, change):
    directory = write_wave(clean_wave())
    rewrite_row(directory, 5, change)
    refuse("track", directory)


def test_time_not_increasing(write_wave, refuse):
    directory = write_wave(clean_wave())
    lines = (directory / "wave.txt").read_text().splitlines()
    lines[6], lines[7] = lines[7], lines[6]
    (directory / "wave.txt").write_text("\n".join(lines) + "\n")
    assert "time" in refuse("track", directory)


def test_too_few_rows(write_wave, refuse):
    data = {name: values[:2] for name, values in clean_wave().items()}
    refuse("track", write_wave(data))


def test_reader_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wave(tmp_path / "wave.txt")


def test_folder_from_environment(write_wave, monkeypatch, capsys):
    from measure.track import main

    monkeypatch.setenv("SIGNOFF_DIR", str(write_wave(clean_wave())))
    main(["--skip", "0"])
    assert "gain = 0.667" in capsys.readouterr().out

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit) as exit_info:
        main([])
    assert "SIGNOFF_DIR" in str(exit_info.value.code)


def test_command_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.track", "--dir", str(tmp_path)],
                            capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
