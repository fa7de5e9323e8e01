import numpy as np

from .common import MeasureError, command_parser, edges, load_samples, run, threshold

EARLY = 4
LATE = 12
MIN_VIN = 10e-3


def wakeup(wave, sample):
    level = threshold(wave)
    pd_rise, pd_fall = edges(wave["time"], wave["pd"], level)
    track_start = edges(wave["time"], wave["gate_track"], level)[0]
    if pd_fall.size == 0:
        raise MeasureError("pd is never released")

    errors = []
    for release in pd_fall:
        # samples taken once pd is asserted again belong to no release
        later = pd_rise[pd_rise > release]
        end = later[0] if later.size else np.inf

        # a hold phase can start before any track phase has run since the
        # release, and its sample holds nothing, so counting starts at the
        # first track phase
        tracks = track_start[(track_start > release) & (track_start < end)]
        if tracks.size == 0:
            raise MeasureError(f"no track phase after the pd release at {release:g} s")
        chosen = np.flatnonzero((sample["rise"] > tracks[0]) & (sample["rise"] < end))
        if chosen.size < LATE:
            raise MeasureError(f"{chosen.size} samples after the pd release at {release:g} s, {LATE} are needed")

        early, late = chosen[EARLY - 1], chosen[LATE - 1]
        vin_late = sample["vin"][late]
        if abs(vin_late) < MIN_VIN:
            raise MeasureError(f"vin is {vin_late:.3g} V at sample {LATE} after a release, too small for the gain")
        gain = sample["vout"][late] / vin_late
        errors.append(abs(sample["vout"][early] - sample["vout"][late]) / abs(gain))
    return {"wake_error_mv": 1e3 * max(errors)}


def compute(args):
    wave, sample = load_samples(args, ("pd", "gate_track"))
    return wakeup(wave, sample)


def parser():
    return command_parser("wakeup", "held output error shortly after power-down is released")


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
