"""Gain match, timing skew and image rejection of the quadrature pair.

Both channels take the same tone on one coherent record. Each channel's gain
is the complex ratio of its held output's tone to its source's tone, both read
at the same instants, so that

    r = G_I / G_Q,   eps = |r| - 1,   skew = arg(G_Q / G_I) / (2 pi f),

with the skew positive where channel Q samples later than channel I, and

    image rejection = 10 log10(4 / (eps^2 + theta^2)),   theta = 2 pi f skew.
"""
import numpy as np

from .common import MeasureError, load, record_parser, run, samples

COLUMNS = ("vdd", "p2", "source_i", "vout_i", "source_q", "vout_q")
CHANNELS = ("i", "q")
# largest deviation of a sample instant from the record's uniform grid, as a
# share of the period; the shared p2 puts both channels on one grid
GRID_TOLERANCE = 0.01
# eps^2 + theta^2 below this, a perfect match in a schematic run, is printed
# as this floor (146 dB) rather than as an infinite image rejection
IMAGE_FLOOR = 1e-14


def channel_samples(wave, name, vout_delay, vin_delay):
    view = {"time": wave["time"], "vdd": wave["vdd"], "p2": wave["p2"],
            "vin": wave[f"source_{name}"], "vout": wave[f"vout_{name}"]}
    return samples(view, vout_delay, vin_delay)


def tone(values, fundamental, label):
    spectrum = np.fft.rfft(values)
    power = np.abs(spectrum) ** 2
    strongest = 1 + np.argmax(power[1:])
    if strongest != fundamental:
        raise MeasureError(f"largest tone of {label} is in bin {strongest}, expected bin {fundamental}")
    return spectrum[fundamental]


def record_grid(times, count):
    steps = np.diff(times)
    period = np.mean(steps)
    grid = times[0] + period * np.arange(count)
    if period <= 0 or np.max(np.abs(times - grid)) > GRID_TOLERANCE * period:
        raise MeasureError("the samples of the record are not on one uniform grid")
    return period


def match(wave, count, fundamental, vout_delay, vin_delay):
    if count < 8:
        raise MeasureError("--samples must be at least 8")
    if not 1 <= fundamental < count // 2:
        raise MeasureError(f"bin {fundamental} is not inside 1..{count // 2 - 1}")

    records = {name: channel_samples(wave, name, vout_delay, vin_delay) for name in CHANNELS}
    for name, record in records.items():
        if record["vout"].size < count:
            raise MeasureError(f"channel {name}: {record['vout'].size} samples, {count} are needed")
    times = records["i"]["time"][-count:]
    if records["q"]["time"].size != records["i"]["time"].size or \
            np.any(records["q"]["time"][-count:] != times):
        raise MeasureError("the channels' records are not read at the same instants")
    period = record_grid(times, count)
    frequency = fundamental / (count * period)

    gains = {}
    for name, record in records.items():
        output = tone(record["vout"][-count:], fundamental, f"vout_{name}")
        source = tone(record["vin"][-count:], fundamental, f"source_{name}")
        gains[name] = output / source

    eps = abs(gains["i"] / gains["q"]) - 1
    skew = np.angle(gains["q"] / gains["i"]) / (2 * np.pi * frequency)
    theta = 2 * np.pi * frequency * skew
    image = 10 * np.log10(4 / max(eps ** 2 + theta ** 2, IMAGE_FLOOR))
    return {
        "gain_i": abs(gains["i"]),
        "gain_q": abs(gains["q"]),
        "gain_match_pct": 100 * abs(eps),
        "skew_ps": 1e12 * skew,
        "skew_abs_ps": 1e12 * abs(skew),
        "image_rejection_db": image,
        "tone_mhz": 1e-6 * frequency,
    }


def compute(args):
    wave = load(args, COLUMNS)
    return match(wave, args.samples, args.bin, args.vout_delay, args.vin_delay)


def parser():
    return record_parser("iq_match", "gain match, skew and image rejection of the quadrature pair", 32, 15)


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
