import numpy as np
import pytest

from conftest import VDD, at, sampler
from measure.common import VOUT_DELAY

COUNT = 64
AMPLITUDE = 0.4


def tone(fundamental, count=COUNT + 2):
    # two start-up samples ahead of the coherent record
    n = np.arange(count) - 2
    vout = AMPLITUDE * (np.sin(2 * np.pi * fundamental * n / COUNT + 0.2)
                        + 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * fundamental * n / COUNT + 0.7)
                        + 10 ** (-80 / 20) * np.sin(2 * np.pi * 2 * fundamental * n / COUNT + 0.4))
    vout[:2] = 0.9
    return list(vout / 0.667), list(vout)


def supply_current(count):
    # 100 uA over the record, a 20 ns spike of 400 uA inside it and more
    # current outside it
    read = 400 - 1e9 * VOUT_DELAY
    first, last = at(2, read), at(count - 1, read)
    return [(0, 300e-6), (first - 5e-9, 300e-6), (first, 100e-6),
            (at(30, 200), 100e-6), (at(30, 210), 500e-6), (at(30, 220), 100e-6),
            (last, 100e-6), (last + 5e-9, 300e-6), (at(count, 0), 300e-6)]


def test_third_harmonic(write_wave, measure):
    vin, vout = tone(31)
    data = sampler(vin, vout, idd=supply_current(len(vout)))
    figures = measure("sfdr", write_wave(data))
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(70, abs=0.1)
    assert figures["hd2_db"] == pytest.approx(80, abs=0.1)

    spike = 0.5 * 20e-9 * 400e-6 / (63 * 500e-9)
    assert figures["power_uw"] == pytest.approx(1e6 * VDD * (100e-6 + spike), abs=1e-3)


def test_wrong_bin(write_wave, refuse):
    vin, vout = tone(30)
    data = sampler(vin, vout, idd=supply_current(len(vout)))
    assert "bin 30" in refuse("sfdr", write_wave(data))


def test_too_few_samples(write_wave, refuse):
    vin, vout = tone(31, count=60)
    data = sampler(vin, vout, idd=supply_current(len(vout)))
    refuse("sfdr", write_wave(data))


def test_missing_supply_current(write_wave, refuse):
    vin, vout = tone(31)
    assert "idd" in refuse("sfdr", write_wave(sampler(vin, vout)))
