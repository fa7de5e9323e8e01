import numpy as np

from .common import (MeasureError, command_parser, count, edges, fit_line, load_samples, pulses, run,
                     threshold, value_at)

COLUMNS = ("clk", "vcm", "gate_track", "gate_early")
EARLY_MARGIN = 0.3
TRACK_SHARE = 0.9
BOOSTED = 1.5


def track(sample, skip):
    vin = sample["vin"][skip:]
    vout = sample["vout"][skip:]
    gain, offset, residual = fit_line(vin, vout)
    return {
        "gain": gain,
        "offset_mv": 1e3 * offset,
        "fit_residual_mv": 1e3 * np.max(np.abs(residual)),
    }


def track_middles(wave):
    # gt pauses near vdd on its way down, so a boosted track phase is marked
    # well above vdd
    rise, fall = pulses(wave["time"], wave["gate_track"], BOOSTED * np.mean(wave["vdd"]))
    if rise.size == 0:
        raise MeasureError("gt is never boosted above vdd")
    middles = 0.5 * (rise + fall)
    for middle in middles:
        if value_at(wave, "gate_early", middle) - value_at(wave, "vcm", middle) <= EARLY_MARGIN:
            raise MeasureError(f"ge is not on at the middle of the track phase at {middle:g} s")
    return middles


def bottom_off_edges(wave):
    return edges(wave["time"], wave["gate_early"] - wave["vcm"], EARLY_MARGIN)[1]


def bottom_plate_lead(wave):
    time = wave["time"]
    gate_track = wave["gate_track"]
    early_off = bottom_off_edges(wave)

    leads = []
    for middle in track_middles(wave):
        level = TRACK_SHARE * value_at(wave, "gate_track", middle)
        track_off = edges(time, gate_track, level)[1]
        track_off = track_off[track_off > middle]
        bottom_off = early_off[early_off > middle]
        if track_off.size == 0 or bottom_off.size == 0:
            raise MeasureError(f"the switch gates do not fall after the track phase at {middle:g} s")
        leads.append(track_off[0] - bottom_off[0])
    return {"bottom_plate_lead_ns": 1e9 * min(leads)}


def aperture_delay(wave):
    clock_fall = edges(wave["time"], wave["clk"], threshold(wave))[1]
    early_off = bottom_off_edges(wave)

    delays = []
    for middle in track_middles(wave):
        start = clock_fall[clock_fall > middle]
        stop = early_off[early_off > middle]
        if start.size == 0 or stop.size == 0:
            raise MeasureError(f"clk or ge does not fall after the track phase at {middle:g} s")
        delays.append(stop[0] - start[0])
    return {"aperture_delay_ns": 1e9 * max(delays)}


def compute(args):
    wave, sample = load_samples(args, COLUMNS)
    return {**track(sample, args.skip), **bottom_plate_lead(wave), **aperture_delay(wave)}


def parser():
    parser = command_parser("track", "gain, offset and linearity of the held output, bottom-plate lead "
                                     "and aperture delay")
    parser.add_argument("--skip", type=count, default=2, help="leading samples left out of the fit")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
