import numpy as np

from .common import (MeasureError, command_parser, count, edges, fit_line, load_samples, run, threshold,
                     value_at)

SETTLED = 8
FLAT = 1e-3
COLUMNS = ("clk", "vcm", "output_common")


def step(sample, min_step):
    vin = sample["vin"]
    vout = sample["vout"]
    gain = fit_line(vin, vout)[0]

    errors = []
    directions = set()
    for k in np.flatnonzero(np.abs(np.diff(vin)) > min_step) + 1:
        later = k + SETTLED
        if later >= vin.size:
            continue
        if abs(vin[later] - vin[k]) >= FLAT:
            raise MeasureError(f"vin moves by {abs(vin[later] - vin[k]):.3g} V after the step at sample {k}")
        errors.append(abs(vout[k] - vout[later]) / abs(gain))
        directions.add(np.sign(vin[k] - vin[k - 1]))

    if directions != {1, -1}:
        raise MeasureError("at least one rising and one falling step are needed")
    return {"settle_error_mv": 1e3 * max(errors)}


def settling_time(time, values, start, stop, final, tolerance):
    inside = (time > start) & (time < stop)
    t = np.r_[start, time[inside], stop]
    error = np.abs(np.r_[np.interp(start, time, values), values[inside], final] - final) - tolerance

    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    return t[k] + error[k] * (t[k + 1] - t[k]) / (error[k] - error[k + 1]) - start


def hold(wave, sample, tolerance, skip):
    time = wave["time"]
    clock_fall = edges(time, wave["clk"], threshold(wave))[1]

    # the first hold phase after release follows no track phase and holds no
    # sample, so it is skipped by default
    phases = list(zip(sample["rise"], sample["fall"], sample["time"], sample["vout"]))
    if len(phases) <= skip:
        raise MeasureError(f"{len(phases)} hold phases, more than {skip} are needed")

    # each hold phase runs from the falling clk edge before p2 rises to the
    # instant at which the sample is read
    settle = []
    previous = sample["fall"][skip - 1] if skip else -np.inf
    for rise, fall, end, final in phases[skip:]:
        start = clock_fall[(clock_fall > previous) & (clock_fall < rise)]
        if start.size == 0:
            raise MeasureError(f"no falling clk edge before the hold phase at {rise:g} s")
        settle.append(settling_time(time, wave["vout"], start[-1], end, final, tolerance))
        previous = fall

    # the common mode is printed with its sign, the value of largest magnitude
    read = sample["time"][skip:]
    common = value_at(wave, "output_common", read) - value_at(wave, "vcm", read)
    worst = common[np.argmax(np.abs(common))]
    return {"hold_settle_ns": 1e9 * max(settle), "output_cm_mv": 1e3 * worst}


def compute(args):
    wave, sample = load_samples(args, COLUMNS)
    return {**step(sample, args.min_step), **hold(wave, sample, args.hold_tolerance, args.hold_skip)}


def parser():
    parser = command_parser("step", "settling of the held output after a large input step, and in hold")
    parser.add_argument("--min-step", type=float, default=0.4, help="smallest vin change taken as a step (V)")
    parser.add_argument("--hold-tolerance", type=float, default=1e-4,
                        help="band around the held value that ends the hold settling (V)")
    parser.add_argument("--hold-skip", type=count, default=1,
                        help="leading hold phases left out of the hold settling and common mode")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
