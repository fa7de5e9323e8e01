import numpy as np

from .common import MeasureError, load_samples, record_parser, run, value_at
from .sfdr import alias, sfdr

MIN_RIPPLE = 1e-3


def check_bins(count, fundamental, ripple):
    if not 1 <= ripple < count // 2:
        raise MeasureError(f"ripple bin {ripple} is not inside 1..{count // 2 - 1}")
    taken = {0: "DC", count // 2: "the Nyquist bin", fundamental: "the tone",
             alias(2 * fundamental, count): "harmonic 2", alias(3 * fundamental, count): "harmonic 3"}
    for frequency, label in ((ripple, "ripple"), (fundamental - ripple, "lower sideband"),
                             (fundamental + ripple, "upper sideband")):
        place = alias(frequency, count)
        if place in taken:
            raise MeasureError(f"{label} in bin {place} collides with {taken[place]}")
        taken[place] = label


def amplitude(spectrum, frequency):
    # the bin of a negative or folded frequency holds the conjugate, and the
    # full transform gives it directly
    return 2 * spectrum[frequency % spectrum.size] / spectrum.size


def ripple(wave, sample, count, fundamental, ripple_bin, vin_delay):
    figures = sfdr(wave, sample, count, fundamental)
    check_bins(count, fundamental, ripple_bin)

    # vdd at the instants where vin is read
    instants = sample["rise"][-count:] - vin_delay
    rail = value_at(wave, "vdd", instants)
    rail_spectrum = np.fft.fft(rail - rail.mean())
    levels = np.abs(rail_spectrum[1:count // 2 + 1]) * 2 / count
    largest = 1 + np.argmax(levels)
    if levels[largest - 1] < MIN_RIPPLE:
        raise MeasureError(f"no ripple on vdd, largest bin {largest} is "
                           f"{1e3 * levels[largest - 1]:.3g} mV peak, at least {1e3 * MIN_RIPPLE:g} mV needed")
    if largest != ripple_bin:
        raise MeasureError(f"largest ripple on vdd is in bin {largest}, expected bin {ripple_bin}")

    output = np.fft.fft(sample["vout"][-count:])
    tone = amplitude(output, fundamental)
    supply = amplitude(rail_spectrum, ripple_bin)
    lower = amplitude(output, fundamental - ripple_bin)
    upper = amplitude(output, fundamental + ripple_bin)

    # first order, y(t) = x(t + k r(t - lag)) (1 + a r(t - lag)), so each
    # sideband gives a + j w k turned by the lag, the two by opposite angles;
    # their product takes the turn out, and their mean picks the root
    period = np.mean(np.diff(sample["time"][-count:]))
    omega = 2 * np.pi * fundamental / (count * period)
    ripple_omega = 2 * np.pi * ripple_bin / (count * period)
    from_upper = 2 * upper / (tone * supply)
    from_lower = 2 * lower / (tone * np.conj(supply))
    estimate = np.sqrt(from_upper * from_lower)
    if (np.conj(estimate) * (from_upper + from_lower)).real < 0:
        estimate = -estimate
    lag = np.angle(from_lower / from_upper) / (2 * ripple_omega)

    sideband = max(abs(lower), abs(upper))
    return {
        "sfdr_db": figures["sfdr_db"],
        "sideband_dbc": 20 * np.log10(sideband / abs(tone)),
        "instant_coefficient_ns_v": 1e9 * estimate.imag / omega,
        "ripple_am_per_v": estimate.real,
        "ripple_lag_ns": 1e9 * lag,
    }


def compute(args):
    wave, sample = load_samples(args, ("idd",))
    return ripple(wave, sample, args.samples, args.bin, args.ripple_bin, args.vin_delay)


def parser():
    parser = record_parser("ripple", "sfdr and sampling-instant shift of the held output with a ripple on vdd", 64, 31)
    parser.add_argument("--ripple-bin", type=int, default=7, help="FFT bin of the ripple on vdd")
    return parser


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
