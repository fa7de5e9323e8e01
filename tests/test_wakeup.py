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


def clock():
    # high from 400 ns to 470 ns of every period, so clk falls 10 ns before gt
    points = [(0, 0)]
    for n in range(PERIODS):
        points += [(at(n, 399.5), 0), (at(n, 400.5), VDD), (at(n, 469.5), VDD), (at(n, 470.5), 0)]
    return points + [(at(PERIODS, 0), 0)]


def ready_signal(releases, asserts, samples=None, delays=None):
    # rises after the given number of track phases, the given time after the
    # clk fall that ends the last of them, and falls when pd is asserted
    samples = samples or [4] * len(releases)
    delays = delays or [20] * len(releases)
    changes = [(0, 0)]
    for release, sample, delay in zip(releases, samples, delays):
        changes.append((at(release + sample - 1, 470 + delay), VDD))
        following = [n for n in asserts if n > release]
        if following:
            changes.append((at(following[0], 20), 0))
    points = [(0, 0)]
    for time, value in changes[1:]:
        points += [(time - 0.5e-9, points[-1][1]), (time + 0.5e-9, value)]
    return points + [(at(PERIODS, 0), points[-1][1])]


def wake(errors_at, releases, asserts, **ready):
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
                   gate_track=track_gate(releases, asserts), clk=clock(),
                   ready=ready_signal(releases, asserts, **ready))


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
                   gate_track=track_gate([], []), clk=clock(), ready=[(0, 0), (at(PERIODS, 0), 0)])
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


# ready

def test_ready_at_fourth_sample(write_wave, measure):
    figures = measure("wakeup", write_wave(wake({}, releases=[2, 18], asserts=[16])))
    assert figures["ready_sample_min"] == 4
    assert figures["ready_sample_max"] == 4
    assert figures["ready_delay_ns"] == pytest.approx(20, abs=0.05)
    # p2 of the sampler data rises at 100 ns of the next period
    assert figures["ready_lead_ns"] == pytest.approx(500 + 100 - 490, abs=0.05)


@pytest.mark.parametrize("samples", [[3, 5], [5, 3]])
def test_ready_early_and_late(write_wave, measure, samples):
    figures = measure("wakeup", write_wave(wake({}, releases=[2, 18], asserts=[16], samples=samples)))
    assert figures["ready_sample_min"] == 3
    assert figures["ready_sample_max"] == 5


@pytest.mark.parametrize("delays", [[20, 35], [35, 20]])
def test_ready_worst_delay(write_wave, measure, delays):
    figures = measure("wakeup", write_wave(wake({}, releases=[2, 18], asserts=[16], delays=delays)))
    assert figures["ready_delay_ns"] == pytest.approx(35, abs=0.05)
    assert figures["ready_lead_ns"] == pytest.approx(500 + 100 - 505, abs=0.05)


def test_ready_ahead_of_the_falling_gate(write_wave, measure):
    # at the fast corners ready rises while gt is still falling; it still
    # marks the fourth sample
    figures = measure("wakeup", write_wave(wake({}, releases=[2], asserts=[], delays=[5])))
    assert figures["ready_sample_min"] == 4
    assert figures["ready_sample_max"] == 4
    assert figures["ready_delay_ns"] == pytest.approx(5, abs=0.05)


def test_ready_never_rises(write_wave, refuse):
    data = wake({}, releases=[2], asserts=[])
    data["ready"] = 0 * data["ready"]
    assert "ready never rises" in refuse("wakeup", write_wave(data))


def test_missing_ready(write_wave, refuse):
    data = wake({}, releases=[2], asserts=[])
    del data["ready"]
    assert "ready" in refuse("wakeup", write_wave(data))


# short pd pulse in track

PULSE = 18


def short_pulse(samples, errors_at=()):
    # released in period 2, then pd high from 440 ns to 443 ns of period
    # PULSE, in its track phase, whose gate falls early at 450 ns; ready rises
    # 20 ns after the clk fall that ends the given track phase after the pulse
    def ramp(time, before, after):
        return [(time - 0.5e-9, before), (time + 0.5e-9, after)]

    pd = [(0, VDD)] + ramp(at(2, 20), VDD, 0) + ramp(at(PULSE, 440), 0, VDD) + ramp(at(PULSE, 443), VDD, 0)
    gate_track = [(0, 0)]
    for n in range(2, PERIODS):
        fall = 450 if n == PULSE else 480
        gate_track += [(at(n, 419.5), 0), (at(n, 420.5), 2 * VDD), (at(n, fall - 0.5), 2 * VDD), (at(n, fall + 0.5), 0)]
    ready = [(0, 0)] + ramp(at(5, 490), 0, VDD) + ramp(at(PULSE, 440), VDD, 0) + ramp(at(PULSE + samples, 490), 0, VDD)

    vout = [GAIN * VIN] * PERIODS
    for first in (2, PULSE + 1):
        for number, error in ((3, 5e-3), (5, 5e-3), (11, 7e-3), (13, 7e-3)):
            if first + number < PERIODS:
                vout[first + number] += error
    for n, error in errors_at:
        vout[n] += error
    end = at(PERIODS, 0)
    return sampler([VIN] * PERIODS, vout, pd=pd + [(end, 0)], gate_track=gate_track + [(end, 0)],
                   clk=clock(), ready=ready + [(end, VDD)])


@pytest.mark.parametrize("samples", [3, 4])
def test_short_pulse_counts_from_its_end(write_wave, measure, samples):
    # the track phase that the pulse cuts short started before it, so it is
    # not counted
    figures = measure("wakeup", write_wave(short_pulse(samples)))
    assert figures["ready_sample_min"] == samples
    assert figures["ready_sample_max"] == 4
    assert figures["ready_delay_ns"] == pytest.approx(20, abs=0.05)


def test_short_pulse_fourth_sample(write_wave, measure):
    # the fourth sample after the pulse is in period PULSE + 5
    figures = measure("wakeup", write_wave(short_pulse(4, [(PULSE + 5, 2.5e-3)])))
    assert figures["wake_error_mv"] == pytest.approx(2.5 / GAIN, abs=1e-3)
