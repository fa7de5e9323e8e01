from .common import MeasureError, command_parser, load, marker_windows, run, time_average

GATES = ("gate_track", "gate_early", "p2")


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


def compute(args):
    return power_down(load(args, ("case", "idd") + GATES))


def parser():
    return command_parser("pd", "supply current and gate levels in power-down", sampling=False)


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
