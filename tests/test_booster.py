import pytest

from conftest import VDD, at, columns

PERIODS = 16
RUN = range(1, 9)
POWER_DOWN = range(11, 15)


def marker():
    return [(0, 0), (at(0, 490), 0), (at(1, 0), 1), (at(9, 0), 1), (at(9, 10), 0),
            (at(10, 490), 0), (at(11, 0), 2), (at(14, 0), 2), (at(14, 10), 0), (at(PERIODS, 0), 0)]


def clock():
    points = []
    for n in range(PERIODS):
        points += [(at(n, 0), 0), (at(n, 99.5), 0), (at(n, 100.5), VDD), (at(n, 399.5), VDD), (at(n, 400.5), 0)]
    return points + [(at(PERIODS, 0), 0)]


def rail(boosted, held):
    # held[n] is the level in the hold phase ending at the clk rise of period
    # n; the boost starts 0.8 ns before that rise, so a read at the edge itself
    # is off
    points = [(0, held[0])]
    for n in range(PERIODS):
        points += [(at(n, 98), held[n]), (at(n, 99.2), held[n]), (at(n, 101), 1.6 * VDD),
                   (at(n, 399), boosted[n]), (at(n, 401), boosted[n]), (at(n, 420), held[(n + 1) % PERIODS])]
    return points + [(at(PERIODS, 0), held[0])]


def levels(low_boost, low_period, hold_error, error_period, drop):
    boosted = [0.5 * VDD] * PERIODS
    held = [VDD - 0.5] * PERIODS
    for n in RUN:
        boosted[n] = 1.9 * VDD
        held[n] = VDD + 1e-3
    held[1] = VDD
    held[9] = VDD + 10e-3
    for n in POWER_DOWN:
        boosted[n] = VDD
        held[n] = VDD - drop
    boosted[low_period] = low_boost * VDD
    held[error_period] = VDD + hold_error
    return boosted, held


def bench(swap):
    track = levels(1.70, 4, -3e-3, 5, 0.2)
    early = levels(1.75, 6, 2e-3, 3, 0.05)
    if swap:
        track, early = early, track
    return columns({"vdd": [(0, VDD), (at(PERIODS, 0), VDD)], "clk": clock(), "case": marker(),
                    "vb_track": rail(*track), "vb_early": rail(*early)})


@pytest.mark.parametrize("swap", [False, True])
def test_rails(write_wave, measure, swap):
    figures = measure("booster", write_wave(bench(swap)), "--cases", "run,pd")
    assert figures["boost_ratio"] == pytest.approx(1.70, abs=1e-6)
    assert figures["hold_error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["vb_drop_run_v"] == pytest.approx(3e-3, abs=1e-9)
    assert figures["vb_drop_pd_v"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("cases", ["run", "run,pd,hot"])
def test_name_count(write_wave, refuse, cases):
    refuse("booster", write_wave(bench(False)), "--cases", cases)


def test_missing_clock(write_wave, refuse):
    data = bench(False)
    del data["clk"]
    assert "clk" in refuse("booster", write_wave(data), "--cases", "run,pd")
