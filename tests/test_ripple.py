import numpy as np
import pytest

from conftest import PERIOD_NS, VDD, at, sampler

COUNT = 64
STARTUP = 2
TONE_BIN = 31
RIPPLE_BIN = 7
AMPLITUDE = 0.4
RIPPLE = 0.01
OMEGA = 2 * np.pi * TONE_BIN / (COUNT * PERIOD_NS * 1e-9)
RIPPLE_OMEGA = 2 * np.pi * RIPPLE_BIN / (COUNT * PERIOD_NS * 1e-9)
# vdd is read where vin is, 30 ns before p2 rises at 100 ns
READ_NS = 70


def record(shift=lambda r: 0.0, gain=lambda r: 1.0, ripple=RIPPLE, ripple_bin=RIPPLE_BIN,
           spurs=(), count=COUNT + STARTUP, lag=0.0):
    n = np.arange(count) - STARTUP
    rail = ripple * np.sin(2 * np.pi * ripple_bin * n / COUNT + 0.5)
    seen = ripple * np.sin(2 * np.pi * ripple_bin * n / COUNT + 0.5 - RIPPLE_OMEGA * lag)
    phase = 2 * np.pi * TONE_BIN * n / COUNT + 0.2
    vout = AMPLITUDE * np.sin(phase + OMEGA * shift(seen)) * gain(seen)
    for spur_bin, level_db in spurs:
        vout += AMPLITUDE * 10 ** (level_db / 20) * np.sin(2 * np.pi * spur_bin * n / COUNT + 1.1)

    end = at(count, 0)
    vdd = [(0, VDD + rail[0])] + [(at(index, READ_NS), VDD + value) for index, value in enumerate(rail)]
    return sampler(list(vout / 0.667), list(vout), vdd=vdd + [(end, VDD + rail[-1])],
                   idd=[(0, 100e-6), (end, 100e-6)])


def sideband_dbc(coefficient):
    return 20 * np.log10(OMEGA * abs(coefficient) * RIPPLE / 2)


@pytest.mark.parametrize("coefficient", [20e-9, -20e-9])
def test_phase_modulation(write_wave, measure, coefficient):
    figures = measure("ripple", write_wave(record(shift=lambda r: coefficient * r)))
    assert figures["instant_coefficient_ns_v"] == pytest.approx(1e9 * coefficient, rel=0.02)
    assert figures["sideband_dbc"] == pytest.approx(sideband_dbc(coefficient), abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(-sideband_dbc(coefficient), abs=0.1)
    assert abs(figures["ripple_am_per_v"]) < 1e-3
    assert abs(figures["ripple_lag_ns"]) < 2


def test_amplitude_modulation(write_wave, measure):
    figures = measure("ripple", write_wave(record(gain=lambda r: 1 + 0.05 * r)))
    assert abs(figures["instant_coefficient_ns_v"]) < 0.05
    assert figures["ripple_am_per_v"] == pytest.approx(0.05, rel=0.01)
    assert figures["sideband_dbc"] == pytest.approx(20 * np.log10(0.05 * RIPPLE / 2), abs=0.1)


@pytest.mark.parametrize("lag", [200e-9, -150e-9])
def test_lagging_supply(write_wave, measure, lag):
    # the sampler sees vdd as it was some time before or after the read instant
    data = record(shift=lambda r: 20e-9 * r, gain=lambda r: 1 + 0.1 * r, lag=lag)
    figures = measure("ripple", write_wave(data))
    assert figures["instant_coefficient_ns_v"] == pytest.approx(20, rel=0.005)
    assert figures["ripple_am_per_v"] == pytest.approx(0.1, rel=0.005)
    assert figures["ripple_lag_ns"] == pytest.approx(1e9 * lag, abs=2)


@pytest.mark.parametrize("spurs", [((24, -60), (26, -66)), ((24, -66), (26, -60))])
def test_larger_sideband(write_wave, measure, spurs):
    figures = measure("ripple", write_wave(record(spurs=spurs)))
    assert figures["sideband_dbc"] == pytest.approx(-60, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.01)


def test_no_ripple(write_wave, refuse):
    assert "no ripple" in refuse("ripple", write_wave(record(ripple=0)))


def test_small_ripple(write_wave, refuse):
    assert "no ripple" in refuse("ripple", write_wave(record(ripple=0.8e-3)))


def test_ripple_in_wrong_bin(write_wave, refuse):
    assert "bin 5" in refuse("ripple", write_wave(record(ripple_bin=5)))


def test_tone_in_wrong_bin(write_wave, refuse):
    assert "bin 31" in refuse("ripple", write_wave(record()), "--bin", "30")


@pytest.mark.parametrize("ripple_bin, clash", [("31", "the tone"), ("2", "harmonic 2"), ("4", "harmonic 3"),
                                               ("0", "inside"), ("32", "inside")])
def test_colliding_bins(write_wave, refuse, ripple_bin, clash):
    assert clash in refuse("ripple", write_wave(record()), "--ripple-bin", ripple_bin)


def test_missing_vdd(write_wave, refuse):
    data = record()
    del data["vdd"]
    assert "vdd" in refuse("ripple", write_wave(data))


def test_short_record(write_wave, refuse):
    refuse("ripple", write_wave(record(count=60)))
