import numpy as np

from .common import MeasureError, command_parser, edges, load_samples, pulses, run, threshold

EARLY = 4
LATE = 12
MIN_VIN = 10e-3


def releases(pd_rise, pd_fall):
    # each release with the time pd is asserted again, after which its
    # samples belong to no release
    if pd_fall.size == 0:
        raise MeasureError("pd is never released")
    for release in pd_fall:
        later = pd_rise[pd_rise > release]
        yield release, later[0] if later.size else np.inf


def wakeup(wave, sample):
    level = threshold(wave)
    pd_rise, pd_fall = edges(wave["time"], wave["pd"], level)
    track_start = edges(wave["time"], wave["gate_track"], level)[0]

    errors = []
    for release, end in releases(pd_rise, pd_fall):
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


def ready_timing(wave):
    # the sample at which ready rose is the number of track phases that had
    # started since the release, because at the fast corners ready can rise
    # before the gate of the last one has fallen; its delay is taken from the
    # clk fall that ends that track phase, and its lead up to the rise of p2
    # that starts the sample's hold phase
    time = wave["time"]
    level = threshold(wave)
    pd_rise, pd_fall = edges(time, wave["pd"], level)
    ready_rise = edges(time, wave["ready"], level)[0]
    track_start = edges(time, wave["gate_track"], level)[0]
    clk_fall = edges(time, wave["clk"], level)[1]
    hold_start = edges(time, wave["p2"], level)[0]

    counts, delays, leads = [], [], []
    for release, end in releases(pd_rise, pd_fall):
        rises = ready_rise[(ready_rise > release) & (ready_rise < end)]
        if rises.size == 0:
            raise MeasureError(f"ready never rises after the pd release at {release:g} s")
        if rises.size > 1:
            raise MeasureError(f"ready rises {rises.size} times after the pd release at {release:g} s")
        started = track_start[(track_start > release) & (track_start < rises[0])]
        if started.size == 0:
            raise MeasureError(f"ready rises at {rises[0]:g} s before any track phase has started")
        counts.append(started.size)

        fall = clk_fall[clk_fall > started[-1]]
        hold = hold_start[hold_start > started[-1]]
        if fall.size == 0 or hold.size == 0:
            raise MeasureError(f"the track phase starting at {started[-1]:g} s has no end in the record")
        delays.append(rises[0] - fall[0])
        leads.append(hold[0] - rises[0])
    return {"ready_sample_min": min(counts), "ready_sample_max": max(counts),
            "ready_delay_ns": 1e9 * max(delays), "ready_lead_ns": 1e9 * min(leads)}


def compute(args):
    wave, sample = load_samples(args, ("pd", "gate_track", "clk", "ready"))
    return {**wakeup(wave, sample), **ready_timing(wave)}


def parser():
    return command_parser("wakeup", "held output error shortly after power-down is released")


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
