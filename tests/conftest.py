import importlib

import numpy as np
import pytest

VDD = 1.8
PERIOD_NS = 500
VCM = 0.3
LEAD_NS = 4.0


def at(period, offset_ns):
    return (period * PERIOD_NS + offset_ns) * 1e-9


def columns(points, extra_times=()):
    # breakpoints are rounded to 1 fs, so that times built in different ways
    # merge instead of printing as equal neighbours
    times = [np.array([t for t, _ in series]) for series in points.values()]
    time = np.unique(np.round(np.concatenate(times + [np.asarray(extra_times, dtype=float)]), 15))
    result = {"time": time}
    for name, series in points.items():
        t, v = np.array(series).T
        result[name] = np.interp(time, np.round(t, 15), v)
    return result


def sampler_points(vin_levels, vout_levels):
    # vin is valid only around 90 ns and vout only around 397 ns of each period,
    # elsewhere both carry the opposite sign so that a read at the wrong edge is
    # caught
    p2, vin, vout = [], [], []
    for n, (level_in, level_out) in enumerate(zip(vin_levels, vout_levels)):
        p2 += [(at(n, 0), 0), (at(n, 99.5), 0), (at(n, 100.5), VDD), (at(n, 399.5), VDD), (at(n, 400.5), 0)]
        vin += [(at(n, 0), -level_in), (at(n, 30), -level_in), (at(n, 40), level_in),
                (at(n, 95), level_in), (at(n, 99.5), -level_in)]
        vout += [(at(n, 0), -level_out), (at(n, 340), -level_out), (at(n, 350), level_out),
                 (at(n, 398), level_out), (at(n, 399.5), -level_out)]
    end = at(len(vin_levels), 0)
    p2.append((end, 0))
    vin.append((end, vin[-1][1]))
    vout.append((end, vout[-1][1]))
    return {"vdd": [(0, VDD), (end, VDD)], "p2": p2, "vin": vin, "vout": vout}


def sampler(vin_levels, vout_levels, leads=(), **extra):
    points = sampler_points(vin_levels, vout_levels)
    points.update(gates(len(vin_levels), leads))
    points.update(extra)
    return columns(points)


def gate(n, start_ns, top, fall_ns, step_ns, pause_ns):
    # boosted from start_ns, then down to vdd in step_ns, a pause, and down
    # to 0 in step_ns
    return [(at(n, start_ns - 5), 0), (at(n, start_ns), top), (at(n, fall_ns), top),
            (at(n, fall_ns + step_ns), VDD), (at(n, fall_ns + step_ns + pause_ns), VDD),
            (at(n, fall_ns + 2 * step_ns + pause_ns), 0)]


def gates(periods, leads):
    # ge passes vcm + 0.3 V 2/3 of the way down its second step, 3.6667 ns
    # after it starts to fall, and gt passes 90% of 1.9 vdd 0.2111 ns into its
    # first step, so a read at vdd/2 or at 0.3 V moves the lead
    early, track = [(0, 0)], [(0, 0)]
    for n in range(periods):
        lead = leads[n] if n < len(leads) else LEAD_NS
        early += gate(n, 405, 1.95 * VDD, 480, 1, 2)
        track += gate(n, 410, 1.9 * VDD, 480 + 3.6667 - 0.2111 + lead, 1, 3)
    end = at(periods, 0)
    return {"vcm": [(0, VCM), (end, VCM)], "gate_early": early + [(end, 0)], "gate_track": track + [(end, 0)]}


def step_points(changes, end):
    # (time, value) pairs of a signal that switches with 20 ns ramps
    points = [(0, changes[0][1])]
    for time, value in changes[1:]:
        points += [(time - 10e-9, points[-1][1]), (time + 10e-9, value)]
    return points + [(end, points[-1][1])]


@pytest.fixture
def write_wave(tmp_path):
    def write(data, name="wave.txt"):
        names = list(data)
        with open(tmp_path / name, "w") as stream:
            stream.write(" ".join(names) + "\n")
            np.savetxt(stream, np.column_stack([data[key] for key in names]), fmt="%.15e")
        return tmp_path
    return write


@pytest.fixture
def measure(capsys):
    def run(command, directory, *options):
        importlib.import_module(f"measure.{command}").main(["--dir", str(directory), *options])
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures
    return run


@pytest.fixture
def refuse(capsys):
    def run(command, directory, *options):
        main = importlib.import_module(f"measure.{command}").main
        with pytest.raises(SystemExit) as exit_info:
            main(["--dir", str(directory), *options])
        assert exit_info.value.code not in (0, None)
        captured = capsys.readouterr()
        assert captured.out == ""
        message = str(exit_info.value.code)
        assert "\n" not in message
        return message
    return run


# a command that must refuse its input, printing nothing
def refused(main, argv, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main(argv)
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""
    return str(exit_info.value.code)
