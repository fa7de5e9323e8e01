import numpy as np

from .common import MeasureError, command_parser, fit_line, load_samples, run

SETTLED = 8
FLAT = 1e-3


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


def compute(args):
    sample = load_samples(args)[1]
    return step(sample, args.min_step)


def parser():
    parser = command_parser("step", "settling of the held output after a large input step")
    parser.add_argument("--min-step", type=float, default=0.4, help="smallest vin change taken as a step (V)")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
