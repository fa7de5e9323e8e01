import numpy as np
import pytest

from conftest import PERIOD_NS, VDD, at, columns, gates, sampler_points
from measure.iq_match import IMAGE_FLOOR

COUNT = 32
BIN = 15
AMPLITUDE = 0.4
GAIN = 0.665
FREQUENCY = BIN / (COUNT * PERIOD_NS * 1e-9)
START = 3


def levels(count, phase, amplitude=AMPLITUDE, third=0.0):
    # START wake-up samples ahead of the coherent record
    n = np.arange(count + START) - START
    angle = 2 * np.pi * BIN * n / COUNT + phase
    values = amplitude * (np.sin(angle) + third * np.sin(3 * angle + 0.7))
    values[:START] = 0.9
    return values


def pair(delay_i=0.0, delay_q=0.0, gain_i=GAIN, gain_q=GAIN, count=COUNT, source_q=1.0,
         source_q_phase=0.0):
    # each channel holds its source's tone as sampled delay seconds late and
    # scaled by its gain; the sources themselves may differ
    data = {}
    for name, delay, gain, scale, shift in (("i", delay_i, gain_i, 1.0, 0.0),
                                            ("q", delay_q, gain_q, source_q, source_q_phase)):
        source = levels(count, 0.3 + shift, AMPLITUDE * scale)
        vout = gain * levels(count, 0.3 + shift + 2 * np.pi * FREQUENCY * delay, AMPLITUDE * scale)
        points = sampler_points(source, vout)
        data["vdd"], data["p2"] = points["vdd"], points["p2"]
        data[f"source_{name}"], data[f"vout_{name}"] = points["vin"], points["vout"]
    return columns(data)


def image_rejection(eps, skew):
    return 10 * np.log10(4 / (eps ** 2 + (2 * np.pi * FREQUENCY * skew) ** 2))


def test_skew_and_gain_match(write_wave, measure):
    figures = measure("iq_match", write_wave(pair(delay_q=30e-12, gain_i=GAIN * 1.0005)))
    assert figures["skew_ps"] == pytest.approx(30, abs=1)
    assert figures["skew_abs_ps"] == pytest.approx(30, abs=1)
    assert figures["gain_match_pct"] == pytest.approx(0.05, abs=0.001)
    assert figures["gain_i"] == pytest.approx(GAIN * 1.0005, rel=1e-6)
    assert figures["gain_q"] == pytest.approx(GAIN, rel=1e-6)
    assert figures["tone_mhz"] == pytest.approx(0.9375, rel=1e-9)
    assert figures["image_rejection_db"] == pytest.approx(image_rejection(5e-4, 30e-12), abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(71.53, abs=0.01)


def test_exchanged_channels_change_the_sign(write_wave, measure):
    figures = measure("iq_match", write_wave(pair(delay_i=30e-12, gain_q=GAIN * 1.0005)))
    assert figures["skew_ps"] == pytest.approx(-30, abs=1)
    assert figures["skew_abs_ps"] == pytest.approx(30, abs=1)
    assert figures["gain_match_pct"] == pytest.approx(0.05, abs=0.001)
    assert figures["gain_i"] < figures["gain_q"]


def test_gain_term_alone(write_wave, measure):
    # a 1% gain error alone gives 10 log10(4 / 1e-4), 46.02 dB
    figures = measure("iq_match", write_wave(pair(gain_q=GAIN / 1.01)))
    assert figures["gain_match_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["skew_abs_ps"] == pytest.approx(0, abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(46.02, abs=0.01)


def test_sources_are_divided_out(write_wave, measure):
    # channel q driven 1% larger and 0.01 rad ahead, the pair itself matched
    figures = measure("iq_match", write_wave(pair(source_q=1.01, source_q_phase=0.01)))
    assert figures["gain_match_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["skew_abs_ps"] == pytest.approx(0, abs=0.01)


def test_perfect_match_prints_the_floor(write_wave, measure):
    figures = measure("iq_match", write_wave(pair()))
    assert figures["image_rejection_db"] == pytest.approx(10 * np.log10(4 / IMAGE_FLOOR), abs=0.01)


def test_short_record_fails(write_wave, refuse):
    assert "32 are needed" in refuse("iq_match", write_wave(pair(count=COUNT - START - 2)))


def test_missing_channel_fails(write_wave, refuse):
    data = pair()
    del data["vout_q"]
    assert "vout_q" in refuse("iq_match", write_wave(data))


def test_garbled_value_fails(write_wave, refuse):
    data = pair()
    data["vout_i"][40] = np.nan
    refuse("iq_match", write_wave(data))


def test_wrong_bin_fails(write_wave, refuse):
    assert "bin 14" in refuse("iq_match", write_wave(pair()), "--bin", "14")


# the pair's sfdr record

SFDR_COUNT = 64
SFDR_BIN = 31


def sfdr_levels(count, third_db, phase):
    n = np.arange(count + 2) - 2
    angle = 2 * np.pi * SFDR_BIN * n / SFDR_COUNT + phase
    values = AMPLITUDE * (np.sin(angle) + 10 ** (third_db / 20) * np.sin(3 * angle + 0.7))
    values[:2] = 0.9
    return values


def clock_and_rails(periods, early, track, dip_period=None):
    # clk high from 400 to 480 ns, so it falls where the gates of conftest fall;
    # each rail flat at its ratio of vdd, with a dip of the early rail to 1.5 vdd
    # across the clk fall of one period
    clk, vb_early = [(0, 0)], [(0, early * VDD)]
    for n in range(periods):
        clk += [(at(n, 399), 0), (at(n, 400), VDD), (at(n, 479.5), VDD), (at(n, 480.5), 0)]
        if n == dip_period:
            vb_early += [(at(n, 470), early * VDD), (at(n, 475), 1.5 * VDD),
                         (at(n, 485), 1.5 * VDD), (at(n, 490), early * VDD)]
    end = at(periods, 0)
    return {"clk": clk + [(end, 0)], "vb_early": vb_early + [(end, early * VDD)],
            "vb_track": [(0, track * VDD), (end, track * VDD)], "idd": [(0, 100e-6), (end, 100e-6)]}


def pair_sfdr(third_i, third_q, early=1.85, track=1.95, dip_period=None, leads=()):
    data = {}
    for name, third, phase in (("i", third_i, 0.2), ("q", third_q, 0.2 + np.pi / 2)):
        vout = sfdr_levels(SFDR_COUNT, third, phase)
        points = sampler_points(vout / GAIN, vout)
        data["vdd"], data["p2"] = points["vdd"], points["p2"]
        data[f"vin_{name}"], data[f"vout_{name}"] = points["vin"], points["vout"]
    periods = SFDR_COUNT + 2
    data.update(gates(periods, leads))
    data.update(clock_and_rails(periods, early, track, dip_period))
    return columns(data)


def test_sfdr_of_each_channel(write_wave, measure):
    figures = measure("iq_sfdr", write_wave(pair_sfdr(-70, -65)))
    assert figures["sfdr_i_db"] == pytest.approx(70, abs=0.1)
    assert figures["sfdr_q_db"] == pytest.approx(65, abs=0.1)
    figures = measure("iq_sfdr", write_wave(pair_sfdr(-65, -70)))
    assert figures["sfdr_i_db"] == pytest.approx(65, abs=0.1)
    assert figures["sfdr_q_db"] == pytest.approx(70, abs=0.1)
    assert figures["power_uw"] == pytest.approx(1e6 * VDD * 100e-6, rel=1e-6)


def test_boost_ratio_is_the_lower_rail(write_wave, measure):
    assert measure("iq_sfdr", write_wave(pair_sfdr(-70, -70, 1.85, 1.95)))["boost_ratio"] == \
        pytest.approx(1.85, abs=1e-6)
    assert measure("iq_sfdr", write_wave(pair_sfdr(-70, -70, 1.95, 1.85)))["boost_ratio"] == \
        pytest.approx(1.85, abs=1e-6)


def test_boost_ratio_reads_the_record_only(write_wave, measure):
    # a dip at the end of track inside the record counts, one in the wake-up
    # samples ahead of it does not
    assert measure("iq_sfdr", write_wave(pair_sfdr(-70, -70, dip_period=40)))["boost_ratio"] == \
        pytest.approx(1.5, abs=1e-6)
    assert measure("iq_sfdr", write_wave(pair_sfdr(-70, -70, dip_period=0)))["boost_ratio"] == \
        pytest.approx(1.85, abs=1e-6)


def test_bottom_plate_lead_of_the_pair(write_wave, measure):
    figures = measure("iq_sfdr", write_wave(pair_sfdr(-70, -70, leads=[4.0] * 10 + [2.5])))
    assert figures["bottom_plate_lead_ns"] == pytest.approx(2.5, abs=0.01)


def test_sfdr_record_missing_rail_fails(write_wave, refuse):
    data = pair_sfdr(-70, -70)
    del data["vb_track"]
    assert "vb_track" in refuse("iq_sfdr", write_wave(data))
