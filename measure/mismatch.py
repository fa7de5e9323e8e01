import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from .common import MeasureError, count


def sampled(path, row, corner):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        records = list(csv.DictReader(stream))
    if not records or not {"row", "where", "value", "netlist"} <= set(records[0]):
        raise MeasureError(f"{path}: no row, where, value and netlist columns")

    values, netlists = {}, set()
    for record in records:
        if record["row"] != row:
            continue
        match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", record["where"])
        if not match:
            continue
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasureError(f"{path}: {row} sample {match.group(1)} reads {record['value']!r}") from None
        values[int(match.group(1))] = value
        netlists.add(record["netlist"])
    return values, netlists


def summary(values, samples):
    if sorted(values) != list(range(1, samples + 1)):
        raise MeasureError(f"samples {sorted(values)} found, 1 to {samples} are needed")
    figures = np.array([values[k] for k in sorted(values)])
    if not np.all(np.isfinite(figures)):
        raise MeasureError("a sample is not finite")
    lowest = int(np.argmin(figures))
    return {"lowest": figures[lowest], "lowest_sample": lowest + 1,
            "mean": np.mean(figures), "std": np.std(figures, ddof=1)}


def parser():
    parser = argparse.ArgumentParser(prog="measure.mismatch", description="lowest, mean and spread of a sampled row")
    parser.add_argument("values", help="values.csv left by signoff sim")
    parser.add_argument("--row", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=count, required=True, help="samples the run must hold")
    return parser


def report(prog, summarize, subject):
    try:
        figures, netlists = summarize()
    except MeasureError as error:
        sys.exit(f"{prog}: {' '.join(str(error).split())}")
    print(f"{subject}, netlist {', '.join(sorted(netlists))}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    args = parser().parse_args(argv)

    def summarize():
        values, netlists = sampled(args.values, args.row, args.corner)
        return summary(values, args.samples), netlists

    report("measure.mismatch", summarize, f"{args.row} at {args.corner}, {args.samples} samples")


if __name__ == "__main__":
    main()
