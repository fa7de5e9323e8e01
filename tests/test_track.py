import numpy as np
import pytest

from conftest import VDD, at, sampler

GAIN = 0.667
OFFSET = 2e-3
LEVELS = list(np.linspace(-0.6, 0.6, 9))
APERTURE_NS = 6.0
# the synthetic ge passes vcm + 0.3 V at this time of each period
BOTTOM_OFF_NS = 483 + 2 / 3


def clock(periods, delays):
    # 4 ns edges, so a crossing read at 10% or 90% moves by 1.6 ns
    points = [(0, 0)]
    for n in range(periods):
        delay = delays[n] if n < len(delays) else APERTURE_NS
        fall = BOTTOM_OFF_NS - delay
        points += [(at(n, 396), 0), (at(n, 400), VDD), (at(n, fall - 2), VDD), (at(n, fall + 2), 0)]
    return points + [(at(periods, 0), 0)]


def record(vin, vout, leads=(), delays=()):
    return sampler(vin, vout, leads, clk=clock(len(vin), delays))


def held(levels):
    return [GAIN * level + OFFSET for level in levels]


def test_gain_and_offset(write_wave, measure):
    # the first two samples are start-up garbage and must be skipped
    vin = [0.5, 0.5] + LEVELS
    vout = [0.1, 0.1] + held(LEVELS)
    figures = measure("track", write_wave(record(vin, vout)))
    assert figures["gain"] == pytest.approx(GAIN, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["fit_residual_mv"] < 1e-3
    assert figures["bottom_plate_lead_ns"] == pytest.approx(4.0, abs=2e-3)
    assert figures["aperture_delay_ns"] == pytest.approx(APERTURE_NS, abs=1e-3)


def test_skip_option(write_wave, measure):
    vin = [0.5, 0.5] + LEVELS
    vout = [0.1, 0.1] + held(LEVELS)
    figures = measure("track", write_wave(record(vin, vout)), "--skip", "0")
    assert abs(figures["gain"] - GAIN) > 0.05


def test_residual_of_one_outlier(write_wave, measure):
    # an error e on the middle sample leaves the slope alone and moves the
    # intercept by e/n, so its own residual is e(1 - 1/n)
    vout = held(LEVELS)
    vout[4] += 1e-3
    figures = measure("track", write_wave(record([0, 0] + LEVELS, [0, 0] + vout)))
    assert figures["gain"] == pytest.approx(GAIN, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(2.0 + 1 / 9, abs=1e-3)
    assert figures["fit_residual_mv"] == pytest.approx(8 / 9, abs=1e-3)


@pytest.mark.parametrize("leads", [[4.0, 1.5, 6.0], [6.0, 4.0, 1.5], [1.5, 6.0, 4.0]])
def test_lead_is_the_shortest(write_wave, measure, leads):
    figures = measure("track", write_wave(record([0, 0] + LEVELS, [0, 0] + held(LEVELS), leads)))
    assert figures["bottom_plate_lead_ns"] == pytest.approx(1.5, abs=2e-3)


def test_track_switch_opening_first_is_negative(write_wave, measure):
    figures = measure("track", write_wave(record([0, 0] + LEVELS, [0, 0] + held(LEVELS), [4.0, -5.0])))
    assert figures["bottom_plate_lead_ns"] == pytest.approx(-5.0, abs=2e-3)


def test_constant_input_fails(write_wave, refuse):
    refuse("track", write_wave(record([0.2] * 6, [0.1] * 6)))


def test_missing_gate_fails(write_wave, refuse):
    data = record([0, 0] + LEVELS, [0, 0] + held(LEVELS))
    del data["gate_early"]
    assert "gate_early" in refuse("track", write_wave(data))


def test_bottom_switch_off_in_track_fails(write_wave, refuse):
    data = record([0, 0] + LEVELS, [0, 0] + held(LEVELS))
    data["gate_early"] = np.zeros_like(data["time"])
    assert "ge" in refuse("track", write_wave(data))


def test_unboosted_gate_fails(write_wave, refuse):
    data = record([0, 0] + LEVELS, [0, 0] + held(LEVELS))
    data["gate_track"] = np.minimum(data["gate_track"], VDD)
    assert "boosted" in refuse("track", write_wave(data))


@pytest.mark.parametrize("delays", [[6.0, 9.5, 7.0], [9.5, 7.0, 6.0], [7.0, 6.0, 9.5]])
def test_aperture_is_the_longest(write_wave, measure, delays):
    figures = measure("track", write_wave(record([0, 0] + LEVELS, [0, 0] + held(LEVELS), delays=delays)))
    assert figures["aperture_delay_ns"] == pytest.approx(9.5, abs=1e-3)
    assert figures["bottom_plate_lead_ns"] == pytest.approx(4.0, abs=2e-3)


def test_bottom_switch_left_on_fails(write_wave, refuse):
    data = record([0, 0] + LEVELS, [0, 0] + held(LEVELS))
    last = len(LEVELS) + 1
    data["gate_early"][data["time"] > at(last, 450)] = 1.95 * VDD
    assert "fall" in refuse("track", write_wave(data))


def test_missing_clock_fails(write_wave, refuse):
    data = record([0, 0] + LEVELS, [0, 0] + held(LEVELS))
    del data["clk"]
    assert "clk" in refuse("track", write_wave(data))


def test_stopped_clock_fails(write_wave, refuse):
    data = record([0, 0] + LEVELS, [0, 0] + held(LEVELS))
    data["clk"][:] = VDD
    assert "clk" in refuse("track", write_wave(data))
