import numpy as np
import pytest

from conftest import columns

US = 1e-6
WINDOWS = [(1 * US, 3 * US), (5 * US, 7 * US)]
END = 8 * US


def marker():
    points = [(0, 0)]
    for k, (start, stop) in enumerate(WINDOWS, 1):
        points += [(start, 0), (start + 1e-9, k), (stop, k), (stop + 1e-9, 0)]
    return points + [(END, 0)]


def supply(averages):
    # a ramp of +-10 nA inside each window on a grid that is dense in its first
    # half, so only a time-weighted mean gives the average back; 1 mA outside
    points = [(0, 1e-3)]
    for (start, stop), average in zip(WINDOWS, averages):
        points += [(start, 1e-3), (start + 1e-9, average - 10e-9), (stop, average + 10e-9), (stop + 1e-9, 1e-3)]
    return points + [(END, 1e-3)]


def gate(peaks, outside):
    points = [(0, 0), (0.5 * US, 0), (0.6 * US, outside), (0.7 * US, 0)]
    for (start, stop), peak in zip(WINDOWS, peaks):
        middle = 0.5 * (start + stop)
        points += [(middle - 0.1 * US, 0), (middle, peak), (middle + 0.1 * US, 0)]
    return points + [(END, 0)]


def power_down(averages, gt_peaks, ge_peaks):
    dense = np.concatenate([np.linspace(start + 2e-9, 0.5 * (start + stop), 200) for start, stop in WINDOWS])
    return columns({
        "case": marker(),
        "idd": supply(averages),
        "gate_track": gate(gt_peaks, 3.6),
        "gate_early": gate(ge_peaks, 3.5),
        "p2": [(0, 0), (END, 0)],
    }, extra_times=dense)


@pytest.mark.parametrize("averages, gt_peaks", [
    ((30e-9, 80e-9), (2.2, 3.1)),
    ((80e-9, 30e-9), (3.1, 2.2)),
])
def test_worst_window(write_wave, measure, averages, gt_peaks):
    data = power_down(averages, gt_peaks, ge_peaks=(2.9, 2.0))
    figures = measure("pd", write_wave(data))
    assert figures["supply_na"] == pytest.approx(80, abs=0.01)
    assert figures["gate_max_v"] == pytest.approx(3.1, abs=1e-6)


def test_no_window(write_wave, refuse):
    data = power_down((30e-9, 80e-9), (2.2, 3.1), (2.9, 2.0))
    data["case"][:] = 0
    refuse("pd", write_wave(data))


def test_missing_gate(write_wave, refuse):
    data = power_down((30e-9, 80e-9), (2.2, 3.1), (2.9, 2.0))
    del data["gate_early"]
    assert "gate_early" in refuse("pd", write_wave(data))
