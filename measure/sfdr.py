import numpy as np

from .common import MeasureError, load_samples, record_parser, run, time_average


def alias(harmonic, count):
    harmonic %= count
    return min(harmonic, count - harmonic)


def decibels(signal, spur, label):
    if spur <= 0:
        raise MeasureError(f"no power in the {label} bin")
    return 10 * np.log10(signal / spur)


def sfdr(wave, sample, count, fundamental):
    if count < 8:
        raise MeasureError("--samples must be at least 8")
    if not 1 <= fundamental < count // 2:
        raise MeasureError(f"bin {fundamental} is not inside 1..{count // 2 - 1}")
    if sample["vout"].size < count:
        raise MeasureError(f"{sample['vout'].size} samples, {count} are needed")
    vout = sample["vout"][-count:]
    times = sample["time"][-count:]

    # coherent record, so no window
    power = np.abs(np.fft.rfft(vout)) ** 2
    strongest = 1 + np.argmax(power[1:])
    if strongest != fundamental:
        raise MeasureError(f"largest tone is in bin {strongest}, expected bin {fundamental}")
    spurs = power[1:].copy()
    spurs[fundamental - 1] = 0

    figures = {"sfdr_db": decibels(power[fundamental], spurs.max(), "largest spur")}
    for order, name in ((2, "hd2_db"), (3, "hd3_db")):
        harmonic = alias(order * fundamental, count)
        if harmonic in (0, fundamental):
            raise MeasureError(f"harmonic {order} aliases onto bin {harmonic}")
        figures[name] = decibels(power[fundamental], power[harmonic], f"harmonic {order}")

    supply = wave["vdd"] * wave["idd"]
    figures["power_uw"] = 1e6 * time_average(wave["time"], supply, times[0], times[-1])
    return figures


def compute(args):
    wave, sample = load_samples(args, ("idd",))
    return sfdr(wave, sample, args.samples, args.bin)


def parser():
    return record_parser("sfdr", "spurious-free dynamic range and power of the held output", 64, 31)


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
