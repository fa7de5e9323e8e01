import numpy as np
import pytest

from conftest import VDD, at, sampler

GAIN = 0.667
VCM = 0.3
SETTLE_NS = 30.0
# clk falls 20 ns before p2 rises, and rises 6 ns before p2 falls
CLOCK_FALL_NS = 80
CLOCK_RISE_NS = 394
OVERSHOOT = 10e-3


def held_output(levels, settle):
    # zero in track, then a jump past the held level by OVERSHOOT at 102 ns
    # that decays linearly, so the error passes 0.1 mV exactly settle ns after
    # the falling clk edge
    points = [(0, 0)]
    for n, level in enumerate(levels):
        crossing = CLOCK_FALL_NS + settle[n]
        decay = (crossing - 102) / (1 - 1e-4 / OVERSHOOT)
        points += [(at(n, 100), 0), (at(n, 102), level + OVERSHOOT), (at(n, 102 + decay), level),
                   (at(n, 399.5), level), (at(n, 400.5), 0)]
    return points + [(at(len(levels), 0), 0)]


def clock(periods):
    points = [(0, 0)]
    for n in range(periods):
        points += [(at(n, CLOCK_FALL_NS - 2), VDD), (at(n, CLOCK_FALL_NS + 2), 0),
                   (at(n, CLOCK_RISE_NS - 2), 0), (at(n, CLOCK_RISE_NS + 2), VDD)]
    return points + [(at(periods, 0), VDD)]


def output_common(periods, common):
    # the reference moves by 1 mV a period; the common mode is off by the given
    # value only around the read instant and by the opposite value elsewhere
    reference, output = [(0, VCM)], [(0, VCM)]
    for n in range(periods):
        shift = common[n] if n < len(common) else 0.0
        ramp = VCM + 1e-3 * n
        reference += [(at(n, 1), ramp), (at(n, 499), ramp)]
        output += [(at(n, 1), ramp - shift), (at(n, 340), ramp - shift), (at(n, 350), ramp + shift),
                   (at(n, 398), ramp + shift), (at(n, 399.5), ramp - shift), (at(n, 499), ramp - shift)]
    end = at(periods, 0)
    return reference + [(end, reference[-1][1])], output + [(end, output[-1][1])]


def record(vin, vout, settle=(), common=()):
    periods = len(vin)
    settle = list(settle) + [SETTLE_NS] * (periods - len(settle))
    reference, output = output_common(periods, common)
    return sampler(vin, vout, vout=held_output(vout, settle), clk=clock(periods), vcm=reference,
                   output_common=output)


def settling(vin, steps):
    # the full error on the step sample, half of it for the next seven
    vout = GAIN * np.array(vin)
    for k, error in steps.items():
        vout[k] += error
        vout[k + 1:k + 8] += 0.5 * error
    return list(vout)


STEPS = [0.0] * 10 + [0.5] * 10 + [-0.5] * 10


@pytest.mark.parametrize("rising, falling", [(0.2e-3, 0.6e-3), (0.6e-3, 0.2e-3)])
def test_worst_step(write_wave, measure, rising, falling):
    vin = STEPS
    vout = settling(vin, {10: rising, 20: -falling})
    figures = measure("step", write_wave(record(vin, vout)))
    assert figures["settle_error_mv"] == pytest.approx(0.6 / GAIN, abs=2e-3)


def test_min_step_option(write_wave, measure, refuse):
    vin = [0.0] * 10 + [0.3] * 10 + [-0.3] * 10
    directory = write_wave(record(vin, settling(vin, {10: 0.3e-3, 20: -0.3e-3})))
    refuse("step", directory)
    figures = measure("step", directory, "--min-step", "0.2")
    assert figures["settle_error_mv"] == pytest.approx(0.3 / GAIN, abs=2e-3)


def test_rising_step_only(write_wave, refuse):
    vin = [0.0] * 10 + [0.5] * 10
    refuse("step", write_wave(record(vin, settling(vin, {10: 0.3e-3}))))


def test_input_not_flat(write_wave, refuse):
    vin = [0.0] * 10 + [0.5] * 5 + [0.52] * 5 + [-0.5] * 10
    refuse("step", write_wave(record(vin, settling(vin, {10: 0.3e-3, 20: -0.3e-3}))))


# hold phase

def test_hold_known_answer(write_wave, measure):
    figures = measure("step", write_wave(record(STEPS, settling(STEPS, {}))))
    assert figures["hold_settle_ns"] == pytest.approx(SETTLE_NS, abs=0.01)
    assert figures["output_cm_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("position", [3, 12, 27])
def test_hold_settle_is_the_longest(write_wave, measure, position):
    settle = [SETTLE_NS] * len(STEPS)
    settle[position] = 47.0
    settle[(position + 9) % len(STEPS)] = 41.0
    figures = measure("step", write_wave(record(STEPS, settling(STEPS, {}), settle)))
    assert figures["hold_settle_ns"] == pytest.approx(47.0, abs=0.01)


def test_hold_tolerance_option(write_wave, measure):
    # a band 50 times wider is reached 49/99 of the decay earlier
    directory = write_wave(record(STEPS, settling(STEPS, {})))
    figures = measure("step", directory, "--hold-tolerance", "5e-3")
    decay = (CLOCK_FALL_NS + SETTLE_NS - 102) / (1 - 1e-2)
    assert figures["hold_settle_ns"] == pytest.approx(SETTLE_NS - 0.49 * decay, abs=0.01)


@pytest.mark.parametrize("common, worst", [
    ([0, 2e-3, -5e-3, 3e-3], -5.0),
    ([0, -2e-3, 5e-3, -3e-3], 5.0),
    ([0, 3e-3, 1e-3, -2e-3], 3.0),
    ([0, -3e-3, -1e-3, 2e-3], -3.0),
])
def test_output_cm_keeps_its_sign(write_wave, measure, common, worst):
    figures = measure("step", write_wave(record(STEPS, settling(STEPS, {}), common=common)))
    assert figures["output_cm_mv"] == pytest.approx(worst, abs=1e-6)


def test_first_hold_phase_is_skipped(write_wave, measure):
    settle = [200.0] + [SETTLE_NS] * (len(STEPS) - 1)
    directory = write_wave(record(STEPS, settling(STEPS, {}), settle, common=[-0.18, 2e-3]))
    figures = measure("step", directory)
    assert figures["hold_settle_ns"] == pytest.approx(SETTLE_NS, abs=0.01)
    assert figures["output_cm_mv"] == pytest.approx(2.0, abs=1e-6)
    figures = measure("step", directory, "--hold-skip", "0")
    assert figures["hold_settle_ns"] == pytest.approx(200.0, abs=0.01)
    assert figures["output_cm_mv"] == pytest.approx(-180.0, abs=1e-6)


def test_stopped_clock_fails(write_wave, refuse):
    data = record(STEPS, settling(STEPS, {}))
    data["clk"][:] = VDD
    assert "clk" in refuse("step", write_wave(data))


@pytest.mark.parametrize("column", ["clk", "vcm", "output_common"])
def test_missing_column_fails(write_wave, refuse, column):
    data = record(STEPS, settling(STEPS, {}))
    del data[column]
    assert column in refuse("step", write_wave(data))


def test_garbled_row_fails(write_wave, refuse):
    directory = write_wave(record(STEPS, settling(STEPS, {})))
    lines = (directory / "wave.txt").read_text().splitlines()
    lines[12] = lines[12] + " 0.3"
    (directory / "wave.txt").write_text("\n".join(lines) + "\n")
    refuse("step", directory)
