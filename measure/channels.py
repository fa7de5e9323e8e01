import argparse
import copy
import importlib

from .common import MeasureError, run, signoff_dir

MEASUREMENTS = ("step", "noise", "wakeup")
CHANNELS = ("i", "q")


def measure_channels(name, options):
    module = importlib.import_module(f".{name}", __package__)
    args = module.parser().parse_args(options)
    base = signoff_dir(args)

    figures = {}
    for channel in CHANNELS:
        folder = base / channel
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
        channel_args = copy.copy(args)
        channel_args.dir = str(folder)
        try:
            figures[channel] = module.compute(channel_args)
        except MeasureError as error:
            raise MeasureError(f"channel {channel}: {error}") from None

    names = figures[CHANNELS[0]]
    return {f"{name}_{channel}": figures[channel][name] for name in names for channel in CHANNELS}


def compute(args):
    options = ["--dir", args.dir] if args.dir else []
    return measure_channels(args.measurement, options + args.options)


def parser():
    parser = argparse.ArgumentParser(
        prog="measure.channels",
        description="one single-channel measurement on the i and q folders of a pair's run")
    parser.add_argument("--dir", help="run folder holding i/ and q/ (default $SIGNOFF_DIR)")
    parser.add_argument("measurement", choices=MEASUREMENTS)
    parser.add_argument("options", nargs=argparse.REMAINDER,
                        help="options of the measurement, given to it for each channel")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
