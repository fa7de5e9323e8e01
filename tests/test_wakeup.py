import pytest

from conftest import VDD, at, sampler, step_points

GAIN = 0.667
VIN = 0.3
PERIODS = 32


def pd_signal(releases, asserts):
    changes = [(0, VDD)]
    changes += sorted([(at(n, 20), 0) for n in releases] + [(at(n, 20), VDD) for n in asserts])
    return step_points(changes, at(PERIODS, 0))


def track_gate(releases, asserts):
    # a track phase late in every period while pd is low, ahead of the next sample
    points = [(0, 0)]
    for release in releases:
        following = [n for n in asserts if n > release]
        for n in range(release, min(following + [PERIODS])):
            points += [(at(n, 419.5), 0), (at(n, 420.5), 2 * VDD), (at(n, 479.5), 2 * VDD), (at(n, 480.5), 0)]
    return sorted(points) + [(at(PERIODS, 0), 0)]


def wake(errors_at, releases, asserts):
    vout = [GAIN * VIN] * PERIODS
    for release in releases:
        # neighbours of the 4th and 12th samples are off to catch a miscount
        for number, error in ((3, 5e-3), (5, 5e-3), (11, 7e-3), (13, 7e-3)):
            if release + number < PERIODS:
                vout[release + number] += error
    for n, error in errors_at.items():
        vout[n] += error
    for n in asserts:
        vout[n] = vout[n + 1] = 0.0
    return sampler([VIN] * PERIODS, vout, pd=pd_signal(releases, asserts),
                   gate_track=track_gate(releases, asserts))


@pytest.mark.parametrize("first, second", [(1e-3, 2.5e-3), (2.5e-3, 1e-3)])
def test_worst_release(write_wave, measure, first, second):
    data = wake({6: first, 22: second}, releases=[2, 18], asserts=[16])
    figures = measure("wakeup", write_wave(data))
    assert figures["wake_error_mv"] == pytest.approx(2.5 / GAIN, abs=1e-3)


def test_release_too_short(write_wave, refuse):
    data = wake({}, releases=[2, 12], asserts=[10])
    refuse("wakeup", write_wave(data))


def test_no_release(write_wave, refuse):
    data = sampler([VIN] * PERIODS, [GAIN * VIN] * PERIODS, pd=[(0, 0), (at(PERIODS, 0), 0)],
                   gate_track=track_gate([], []))
    refuse("wakeup", write_wave(data))


def test_hold_before_first_track_is_not_counted(write_wave, measure):
    # the sample in the release period holds nothing; were it counted, the
    # 4th and 12th samples would be the 5 mV and 7 mV neighbours
    data = wake({}, releases=[2], asserts=[])
    figures = measure("wakeup", write_wave(data))
    assert figures["wake_error_mv"] == pytest.approx(0, abs=1e-6)


def test_missing_track_gate(write_wave, refuse):
    data = wake({}, releases=[2], asserts=[])
    del data["gate_track"]
    assert "gate_track" in refuse("wakeup", write_wave(data))
