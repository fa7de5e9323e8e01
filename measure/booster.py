import re

import numpy as np

from .common import (MeasureError, command_parser, load, low_pulses, marker_windows,
                     pulses, run, threshold, value_at)

RAILS = ("vb_track", "vb_early")


def case_names(text):
    names = text.split(",")
    for name in names:
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise MeasureError(f"case name {name!r} is not a plain word")
    if len(set(names)) != len(names):
        raise MeasureError("case names repeat")
    return names


def booster(wave, names, hold_lead):
    windows = marker_windows(wave["case"])
    if list(windows) != list(range(1, len(names) + 1)):
        raise MeasureError(f"{len(names)} case names for marker windows {list(windows)}")

    time = wave["time"]
    vdd = wave["vdd"]
    lowest = np.minimum(wave["vb_track"], wave["vb_early"])
    drops = {}
    for name, (start, stop) in zip(names, windows.values()):
        drops[f"vb_drop_{name}_v"] = np.max(vdd[start:stop] - lowest[start:stop])

    # clocked operation, first window only
    start, stop = windows[1]
    first, last = time[start], time[stop - 1]
    level = threshold(wave)

    rise, fall = pulses(time, wave["clk"], level)
    tracking = (rise >= first) & (fall <= last)
    if not tracking.any():
        raise MeasureError("no complete clk high pulse in the first window")
    track_end = fall[tracking]

    hold_start, hold_end = low_pulses(time, wave["clk"], level)
    holding = (hold_start >= first) & (hold_end <= last)
    if not holding.any():
        raise MeasureError("no complete clk low pulse in the first window")
    before_boost = hold_end[holding] - hold_lead

    ratio = min(np.min(value_at(wave, rail, track_end) / value_at(wave, "vdd", track_end)) for rail in RAILS)
    error = max(np.max(np.abs(value_at(wave, rail, before_boost) - value_at(wave, "vdd", before_boost)))
                for rail in RAILS)
    return {"boost_ratio": ratio, "hold_error_mv": 1e3 * error, "vb_min_v": np.min(lowest), **drops}


def compute(args):
    names = case_names(args.cases)
    wave = load(args, ("vdd", "clk", "case") + RAILS)
    return booster(wave, names, args.hold_lead)


def parser():
    parser = command_parser("booster", "boosted rail levels per bench case", sampling=False)
    parser.add_argument("--cases", required=True, help="comma-separated names of the marker windows, in order")
    parser.add_argument("--hold-lead", type=float, default=1e-9,
                        help="hold error is read this long before the clk rising edge (s)")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
