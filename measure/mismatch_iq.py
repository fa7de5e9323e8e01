import argparse

import numpy as np

from .common import MeasureError, count
from .mismatch import report, sampled

# row, statistic of its samples
ROWS = (
    ("skew_signed", "mean"),
    ("skew_signed", "std"),
    ("skew", "highest"),
    ("gain_match", "mean"),
    ("gain_match", "std"),
    ("gain_match", "highest"),
    ("image_rejection", "lowest"),
)


def values_of(path, row, corner, samples):
    values, netlists = sampled(path, row, corner)
    if sorted(values) != list(range(1, samples + 1)):
        raise MeasureError(f"{row}: samples {sorted(values)} found, 1 to {samples} are needed")
    figures = np.array([values[k] for k in sorted(values)])
    if not np.all(np.isfinite(figures)):
        raise MeasureError(f"{row}: a sample is not finite")
    return figures, netlists


def pair_summary(path, corner, samples):
    figures, netlists = {}, set()
    for row, statistic in ROWS:
        values, found = values_of(path, row, corner, samples)
        netlists |= found
        if statistic == "mean":
            figures[f"{row}_mean"] = np.mean(values)
        elif statistic == "std":
            figures[f"{row}_std"] = np.std(values, ddof=1)
        elif statistic == "highest":
            figures[f"{row}_highest"] = np.max(values)
            figures[f"{row}_highest_sample"] = 1 + int(np.argmax(values))
        else:
            figures[f"{row}_lowest"] = np.min(values)
            figures[f"{row}_lowest_sample"] = 1 + int(np.argmin(values))
    return figures, netlists


def parser():
    parser = argparse.ArgumentParser(prog="measure.mismatch_iq",
                                     description="spread and worst of the quadrature pair's sampled rows")
    parser.add_argument("values", help="values.csv left by signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=count, required=True, help="samples the run must hold")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    report("measure.mismatch_iq", lambda: pair_summary(args.values, args.corner, args.samples),
           f"quadrature pair at {args.corner}, {args.samples} samples")


if __name__ == "__main__":
    main()
