import itertools

import numpy as np
import pytest

from conftest import VDD, columns

US = 1e-6
NS = 1e-9
WINDOWS = [(1 * US, 3 * US), (5 * US, 7 * US)]
END = 8 * US
BOOSTED = 2.3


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
        "vdd": [(0, VDD), (END, VDD)],
        "case": marker(),
        "idd": supply(averages),
        "pd": [(0, 0), (0.799 * US, 0), (0.801 * US, VDD), (END, VDD)],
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


# entry into power-down

ENTRY_START = [1 * US, 4 * US, 7 * US]
ENTRY_END = 10 * US


def falling_gate(level, start, delay, width=2 * NS):
    # linear fall over width that passes 0.1 V exactly delay after start
    begin = start + delay - width * (1 - 0.1 / level)
    return [(begin, level), (begin + width, 0)]


def entry_record(cases):
    # each case starts with the named gates high and pd low; pd then rises with
    # a 2 ns edge centred on the case start, the gates fall after it, and once
    # pd falls again every gate comes back up, so a delay taken from the
    # falling edge of pd reads differently
    points = {"pd": [(0, 0)], "case": [(0, 0)], "idd": [(0, 5e-9), (ENTRY_END, 5e-9)]}
    points.update({name: [(0, 0)] for name in ("gate_track", "gate_early", "p2")})
    for k, (start, delays) in enumerate(zip(ENTRY_START, cases), 1):
        stop = start + 2.5 * US
        points["pd"] += [(start - 1 * NS, 0), (start + 1 * NS, VDD), (stop - 1 * NS, VDD), (stop + 1 * NS, 0)]
        points["case"] += [(start + 1 * US, 0), (start + 1 * US + 1 * NS, k), (start + 2 * US, k),
                           (start + 2 * US + 1 * NS, 0)]
        for name in ("gate_track", "gate_early", "p2"):
            if name in delays:
                level = VDD if name == "p2" else BOOSTED
                points[name] += [(start - 0.5 * US, 0), (start - 0.5 * US + 2 * NS, level)]
                points[name] += falling_gate(level, start, delays[name] * NS)
            points[name] += [(stop + 50 * NS, 0), (stop + 52 * NS, 1.0), (stop + 100 * NS, 1.0),
                             (stop + 102 * NS, 0)]
    for series in points.values():
        series.append((ENTRY_END, series[-1][1]))
    points["vdd"] = [(0, VDD), (ENTRY_END, VDD)]
    return columns(points, extra_times=np.linspace(0, ENTRY_END, 1001))


TRACK_SLOWEST = [{"gate_track": 16, "gate_early": 7}, {"gate_track": 5, "gate_early": 12}, {"p2": 9}]
P2_SLOWEST = [{"gate_track": 6, "gate_early": 4}, {"gate_early": 5}, {"p2": 11}]


@pytest.mark.parametrize("cases, worst", [
    *[(list(order), 16.0) for order in itertools.permutations(TRACK_SLOWEST)],
    *[(list(order), 11.0) for order in itertools.permutations(P2_SLOWEST)],
])
def test_entry_is_the_slowest_gate(write_wave, measure, cases, worst):
    figures = measure("pd", write_wave(entry_record(cases)))
    assert figures["pd_entry_ns"] == pytest.approx(worst, abs=0.01)
    assert figures["supply_na"] == pytest.approx(5, abs=1e-3)


def test_gates_already_low(write_wave, measure):
    figures = measure("pd", write_wave(entry_record([{}, {}, {}])))
    assert figures["pd_entry_ns"] == 0


def test_gate_left_high_fails(write_wave, refuse):
    data = entry_record(TRACK_SLOWEST)
    inside = (data["time"] > ENTRY_START[1]) & (data["time"] < ENTRY_START[1] + 2.51 * US)
    data["gate_early"][inside] = BOOSTED
    assert "pd rose" in refuse("pd", write_wave(data))


def test_pd_never_rises_fails(write_wave, refuse):
    data = entry_record(TRACK_SLOWEST)
    data["pd"][:] = 0
    assert "pd never rises" in refuse("pd", write_wave(data))


def test_missing_pd_fails(write_wave, refuse):
    data = entry_record(TRACK_SLOWEST)
    del data["pd"]
    assert "pd" in refuse("pd", write_wave(data))


def test_garbled_row_fails(write_wave, refuse):
    directory = write_wave(entry_record(TRACK_SLOWEST))
    lines = (directory / "wave.txt").read_text().splitlines()
    lines[9] = lines[9].replace(lines[9].split()[4], "1.2.3")
    (directory / "wave.txt").write_text("\n".join(lines) + "\n")
    refuse("pd", directory)
