import numpy as np
import pytest

from conftest import sampler

GAIN = 0.667


def settling(vin, steps):
    # the full error on the step sample, half of it for the next seven
    vout = GAIN * np.array(vin)
    for k, error in steps.items():
        vout[k] += error
        vout[k + 1:k + 8] += 0.5 * error
    return list(vout)


@pytest.mark.parametrize("rising, falling", [(0.2e-3, 0.6e-3), (0.6e-3, 0.2e-3)])
def test_worst_step(write_wave, measure, rising, falling):
    vin = [0.0] * 10 + [0.5] * 10 + [-0.5] * 10
    vout = settling(vin, {10: rising, 20: -falling})
    figures = measure("step", write_wave(sampler(vin, vout)))
    assert figures["settle_error_mv"] == pytest.approx(0.6 / GAIN, abs=2e-3)


def test_min_step_option(write_wave, measure, refuse):
    vin = [0.0] * 10 + [0.3] * 10 + [-0.3] * 10
    directory = write_wave(sampler(vin, settling(vin, {10: 0.3e-3, 20: -0.3e-3})))
    refuse("step", directory)
    figures = measure("step", directory, "--min-step", "0.2")
    assert figures["settle_error_mv"] == pytest.approx(0.3 / GAIN, abs=2e-3)


def test_rising_step_only(write_wave, refuse):
    vin = [0.0] * 10 + [0.5] * 10
    refuse("step", write_wave(sampler(vin, settling(vin, {10: 0.3e-3}))))


def test_input_not_flat(write_wave, refuse):
    vin = [0.0] * 10 + [0.5] * 5 + [0.52] * 5 + [-0.5] * 10
    refuse("step", write_wave(sampler(vin, settling(vin, {10: 0.3e-3, 20: -0.3e-3}))))
