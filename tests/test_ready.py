import pytest

from conftest import VDD, at, columns, step_points

PERIODS = 8
RELEASE = 1


def pulse_train(start_ns, stop_ns, periods, top=VDD):
    points = [(0, 0)]
    for n in periods:
        points += [(at(n, start_ns - 0.5), 0), (at(n, start_ns + 0.5), top),
                   (at(n, stop_ns - 0.5), top), (at(n, stop_ns + 0.5), 0)]
    return points + [(at(PERIODS, 0), 0)]


def release_wave(sample=4, delay_ns=20, releases=(RELEASE,), asserts=()):
    # clk high from 400 ns to 470 ns of each period, gt boosted from 420 ns to
    # 480 ns once pd is low, p2 high from 100 ns to 400 ns
    changes = sorted([(0, VDD)] + [(at(n, 20), 0) for n in releases] + [(at(n, 20), VDD) for n in asserts])
    tracking = [n for n in range(releases[0], PERIODS) if not any(a <= n for a in asserts)]
    ready = [(0, 0), (at(PERIODS, 0), 0)]
    if sample:
        rise = at(releases[0] + sample - 1, 470 + delay_ns)
        ready = [(0, 0), (rise - 0.5e-9, 0), (rise + 0.5e-9, VDD), (at(PERIODS, 0), VDD)]
    return columns({
        "vdd": [(0, VDD), (at(PERIODS, 0), VDD)],
        "pd": step_points(changes, at(PERIODS, 0)),
        "clk": pulse_train(400, 470, range(PERIODS)),
        "gate_track": pulse_train(420, 480, tracking, 2 * VDD),
        "p2": pulse_train(100, 400, range(PERIODS)),
        "ready": ready,
    })


def test_ready_at_fourth_sample(write_wave, measure):
    figures = measure("ready", write_wave(release_wave()))
    assert figures["ready_sample"] == 4
    # ready rises 490 ns into the fourth period after release, p2 at 100 ns of the next
    assert figures["ready_lead_ns"] == pytest.approx(110, abs=0.05)


@pytest.mark.parametrize("sample", [3, 5])
def test_ready_early_or_late(write_wave, measure, sample):
    assert measure("ready", write_wave(release_wave(sample)))["ready_sample"] == sample


def test_ready_behind_hold_start(write_wave, measure):
    figures = measure("ready", write_wave(release_wave(delay_ns=140)))
    assert figures["ready_lead_ns"] == pytest.approx(-10, abs=0.05)


def test_two_releases_fail(write_wave, refuse):
    data = release_wave(releases=(1, 6), asserts=(5,))
    assert "released 2 times" in refuse("ready", write_wave(data))


def test_ready_never_rises(write_wave, refuse):
    assert "ready never rises" in refuse("ready", write_wave(release_wave(sample=0)))


def test_missing_column(write_wave, refuse):
    data = release_wave()
    del data["p2"]
    assert "p2" in refuse("ready", write_wave(data))


def test_garbled_wave(write_wave, refuse):
    folder = write_wave(release_wave())
    lines = (folder / "wave.txt").read_text().splitlines()
    lines[5] = "abc " + lines[5]
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")
    refuse("ready", folder)


def test_missing_wave(tmp_path, refuse):
    assert "no such file" in refuse("ready", tmp_path)
