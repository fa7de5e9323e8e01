import numpy as np

from .common import MeasureError, command_parser, edges, load, marker_windows, run, threshold, time_average

GATES = ("gate_track", "gate_early", "p2")
GATE_OFF = 0.1


def power_down(wave):
    windows = marker_windows(wave["case"])
    if not windows:
        raise MeasureError("no marker window in the case column")

    time = wave["time"]
    supply = []
    gate = []
    for start, stop in windows.values():
        supply.append(time_average(time, wave["idd"], time[start], time[stop - 1]))
        gate.extend(wave[name][start:stop].max() for name in GATES)
    return {"supply_na": 1e9 * max(supply), "gate_max_v": max(gate)}


def pd_entry(wave):
    time = wave["time"]
    rising, falling = edges(time, wave["pd"], threshold(wave))
    if rising.size == 0:
        raise MeasureError("pd never rises")
    highest = np.max([wave[name] for name in GATES], axis=0)

    delays = []
    for start in rising:
        later = falling[falling > start]
        stop = later[0] if later.size else time[-1]
        inside = (time > start) & (time < stop)
        t = np.r_[start, time[inside], stop]
        v = np.r_[np.interp(start, time, highest), highest[inside], np.interp(stop, time, highest)]

        above = np.flatnonzero(v >= GATE_OFF)
        if above.size == 0:
            delays.append(0.0)
            continue
        k = above[-1]
        if k == v.size - 1:
            raise MeasureError(f"a switch gate is still at {v[-1]:.3g} V at {stop:g} s, "
                               f"after pd rose at {start:g} s")
        crossing = t[k] + (v[k] - GATE_OFF) * (t[k + 1] - t[k]) / (v[k] - v[k + 1])
        delays.append(crossing - start)
    return {"pd_entry_ns": 1e9 * max(delays)}


def compute(args):
    wave = load(args, ("vdd", "case", "idd", "pd") + GATES)
    return {**power_down(wave), **pd_entry(wave)}


def parser():
    return command_parser("pd", "supply current, gate levels and entry time in power-down", sampling=False)


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
