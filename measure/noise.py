import math
import os

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from .common import MeasureError, command_parser, count, load_samples, run, signoff_dir

NOISE_KEYS = ("onoise_total", "ch")
MIN_VIN = 10e-3


def read_noise(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}: line {number} is not a name and a number") from None
            if not math.isfinite(values[fields[0]]):
                raise MeasureError(f"{path}: {fields[0]} is not finite")
    missing = [key for key in NOISE_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    if values["ch"] <= 0:
        raise MeasureError(f"{path}: ch must be positive")
    return values


def sample_gain(sample, skip):
    vin = sample["vin"][skip:]
    vout = sample["vout"][skip:]
    if vin.size == 0:
        raise MeasureError(f"no samples after the first {skip}")
    if min(abs(vin)) < MIN_VIN:
        raise MeasureError(f"vin is under {1e3 * MIN_VIN:g} mV in a sample, too small for the gain")
    gain = np.mean(vout / vin)
    if gain <= 0:
        raise MeasureError(f"gain {gain:.3g} is not positive")
    return gain


def temperature(args):
    text = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise MeasureError("no --temp given and SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"temperature {text!r} is not a number") from None


def noise(values, gain, celsius):
    kelvin = celsius + zero_Celsius

    # each output freezes kT/Ctot with Ctot = ch/g, and the two sides add
    ktc = 2 * Boltzmann * kelvin / (values["ch"] * gain)
    hold = values["onoise_total"] ** 2 / gain ** 2
    return {
        "noise_uv": 1e6 * math.sqrt(ktc + hold),
        "ktc_uv": 1e6 * math.sqrt(ktc),
        "hold_uv": 1e6 * math.sqrt(hold),
    }


def compute(args):
    values = read_noise(signoff_dir(args) / "noise.txt")
    sample = load_samples(args)[1]
    return noise(values, sample_gain(sample, args.skip), temperature(args))


def parser():
    parser = command_parser("noise", "input-referred noise of the held sample")
    parser.add_argument("--skip", type=count, default=2, help="leading samples left out of the gain")
    parser.add_argument("--temp", help="temperature in C (default $SIGNOFF_TEMP)")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
