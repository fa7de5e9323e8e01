import numpy as np

from .common import MeasureError, command_parser, count, edges, fit_line, load_samples, pulses, run, value_at

GATES = ("vcm", "gate_track", "gate_early")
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


def bottom_plate_lead(wave):
    time = wave["time"]
    gate_track = wave["gate_track"]
    early_over_vcm = wave["gate_early"] - wave["vcm"]

    # gt pauses near vdd on its way down, so a boosted track phase is marked
    # well above vdd
    rise, fall = pulses(time, gate_track, BOOSTED * np.mean(wave["vdd"]))
    if rise.size == 0:
        raise MeasureError("gt is never boosted above vdd")

    early_off = edges(time, early_over_vcm, EARLY_MARGIN)[1]
    leads = []
    for start, stop in zip(rise, fall):
        middle = 0.5 * (start + stop)
        if value_at(wave, "gate_early", middle) - value_at(wave, "vcm", middle) <= EARLY_MARGIN:
            raise MeasureError(f"ge is not on at the middle of the track phase at {middle:g} s")
        level = TRACK_SHARE * value_at(wave, "gate_track", middle)
        track_off = edges(time, gate_track, level)[1]
        track_off = track_off[track_off > middle]
        bottom_off = early_off[early_off > middle]
        if track_off.size == 0 or bottom_off.size == 0:
            raise MeasureError(f"the switch gates do not fall after the track phase at {middle:g} s")
        leads.append(track_off[0] - bottom_off[0])
    return {"bottom_plate_lead_ns": 1e9 * min(leads)}


def compute(args):
    wave, sample = load_samples(args, GATES)
    return {**track(sample, args.skip), **bottom_plate_lead(wave)}


def parser():
    parser = command_parser("track", "gain, offset and linearity of the held output, and the bottom-plate lead")
    parser.add_argument("--skip", type=count, default=2, help="leading samples left out of the fit")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
