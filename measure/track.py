import numpy as np

from .common import command_parser, count, fit_line, load_samples, run


def track(sample, skip):
    vin = sample["vin"][skip:]
    vout = sample["vout"][skip:]
    gain, offset, residual = fit_line(vin, vout)
    return {
        "gain": gain,
        "offset_mv": 1e3 * offset,
        "fit_residual_mv": 1e3 * np.max(np.abs(residual)),
    }


def compute(args):
    sample = load_samples(args)[1]
    return track(sample, args.skip)


def parser():
    parser = command_parser("track", "gain, offset and linearity of the held output")
    parser.add_argument("--skip", type=count, default=2, help="leading samples left out of the fit")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
