import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import common, track
from measure import model as extract
from measure.common import MeasureError
from model import bench

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent
LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5)

# the answers that the files in cases/model were built with; the track case has
# ge off 8 ns, gt off 16 ns and p2 up 20 ns after each clk fall, and p2 down
# 1 ns after each clk rise
CONDUCTANCE_P = (0.02, -0.01, -0.005)
CONDUCTANCE_N = (0.018, -0.008, 0.002)
GAIN = 0.66
OFFSET = 1.5e-3
DELAYS_NS = {"gate_delay": 1.0, "stage_delay": 8.0 / 3, "long_delay": 10.0, "switch_delay": 7.0}
DROOP_OFFSET = 0.02
DROOP_RATE = -0.4
OUTPUT_PF = 6.0
SAMPLING_NS = 1.3


def ohms(side):
    return [extract.spice_value((CASES / f"ron_{level:g}.txt").read_text(), f"ron_{side}_ohm") for level in LEVELS]


def staircase():
    return common.read_wave(CASES / "track.txt", common.SAMPLE_COLUMNS + extract.TIMING_COLUMNS)


def hold():
    return common.read_wave(CASES / "hold.txt", extract.HOLD_COLUMNS)


def known_parameters():
    return extract.read_parameters(CASES / "known.params")


# on-resistance

def test_conductance_fit_per_side():
    assert extract.fit_conductance(LEVELS, ohms("p")) == pytest.approx(CONDUCTANCE_P, rel=1e-6)
    assert extract.fit_conductance(LEVELS, ohms("n")) == pytest.approx(CONDUCTANCE_N, rel=1e-6)


@pytest.mark.parametrize("levels, values", [((0.1, 0.2), (50, 60)), (LEVELS, (50, 60, -70, 80, 90)),
                                            (LEVELS, (50, 60, math.nan, 80, 90)), ((0.1, 0.1, 0.1, 0.2, 0.2), (50,) * 5)])
def test_conductance_fit_refuses(levels, values):
    with pytest.raises(MeasureError):
        extract.fit_conductance(levels, values)


def test_conductance_fit_refuses_a_poor_fit():
    with pytest.raises(MeasureError, match="misses"):
        extract.fit_conductance(LEVELS, (60, 90, 60, 90, 60))


def test_garbled_or_missing_log_value_fails():
    text = (CASES / "ron_garbled.txt").read_text()
    with pytest.raises(MeasureError, match="reads"):
        extract.spice_value(text, "ron_p_ohm")
    with pytest.raises(MeasureError, match="0 times"):
        extract.spice_value(text, "ron_n_ohm")
    with pytest.raises(MeasureError, match="2 times"):
        extract.spice_value("ron_p_ohm = 1\nron_p_ohm = 2\n", "ron_p_ohm")


# offset and gain against the divider

def test_output_capacitance():
    assert 1e12 * extract.output_capacitance(hold()) == pytest.approx(OUTPUT_PF, rel=1e-5)


def test_injection_against_divider():
    fit = track.track(common.samples(staircase()), 2)
    divider = 4e-12 / extract.output_capacitance(hold())
    found = extract.injection(fit["gain"], 1e-3 * fit["offset_mv"], divider)
    assert found["injection_gain"] == pytest.approx(GAIN / (2 / 3) - 1, abs=1e-5)
    assert found["injection_offset"] == pytest.approx(OFFSET, abs=1e-9)


def test_injection_refuses_divider_outside_unity():
    with pytest.raises(MeasureError):
        extract.injection(0.66, 0, 1.5)


def test_charge_outside_the_step_fails():
    wave = hold()
    wave["inject"][-3] = 1e-6
    with pytest.raises(MeasureError, match="outside"):
        extract.output_capacitance(wave)


# droop

def test_droop_slope():
    found = extract.droop(hold())
    assert found["droop_offset"] == pytest.approx(DROOP_OFFSET, rel=1e-4)
    assert found["droop_rate"] == pytest.approx(DROOP_RATE, rel=1e-4)


def test_droop_needs_both_signs():
    wave = hold()
    wave["vout"] = np.abs(wave["vout"])
    with pytest.raises(MeasureError, match="opposite sign"):
        extract.droop(wave)


def test_droop_needs_its_windows():
    wave = hold()
    wave["case"] = np.where(wave["case"] > 2.5, 0, wave["case"])
    with pytest.raises(MeasureError, match="window 3"):
        extract.droop(wave)


# timing

def test_phase_delays():
    found = extract.phase_delays(staircase())
    assert {name: 1e9 * value for name, value in found.items()} == pytest.approx(DELAYS_NS, abs=1e-6)


def test_phases_out_of_order_fail():
    wave = staircase()
    wave["gate_track"], wave["gate_early"] = wave["gate_early"].copy(), wave["gate_track"].copy()
    with pytest.raises(MeasureError, match="order"):
        extract.phase_delays(wave)


def test_sampling_instant_and_delay():
    wave = hold()
    delays, sides = extract.sampling_instants(wave, common.samples(wave), GAIN, OFFSET)
    assert 1e9 * delays == pytest.approx([SAMPLING_NS] * 5, abs=1e-6)
    assert sides[:, 0] + sides[:, 1] == pytest.approx([0.6] * 5, abs=1e-9)

    # 200 ohm and 150 ohm into 4 pF lag by 0.8 ns and 0.6 ns
    parameters = {"conductance_p0": 0.01, "conductance_n0": 0.02, "source_resistance": 100.0,
                  "hold_capacitance": 4e-12, "gate_delay": 1e-9}
    parameters.update({f"conductance_{side}{k}": 0.0 for side in "pn" for k in (1, 2)})
    assert 1e9 * extract.sampling_delay(parameters, delays, sides) == pytest.approx(SAMPLING_NS + 0.7, abs=1e-6)
    assert 1e9 * extract.lag(parameters, 0.3)["p"] == pytest.approx(0.8, abs=1e-9)


def test_sampling_instant_with_wrong_gain_leaves_the_source():
    wave = hold()
    with pytest.raises(MeasureError, match="outside"):
        extract.sampling_instants(wave, common.samples(wave), GAIN / 2, OFFSET)


# files

def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        common.read_wave(tmp_path / "hold.txt", extract.HOLD_COLUMNS)
    lines = (CASES / "hold.txt").read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    (tmp_path / "hold.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        common.read_wave(tmp_path / "hold.txt", extract.HOLD_COLUMNS)
    (tmp_path / "track.txt").write_text((CASES / "track.txt").read_text().replace("gate_early", "gate_other", 1))
    with pytest.raises(MeasureError, match="gate_early"):
        common.read_wave(tmp_path / "track.txt", extract.TIMING_COLUMNS)


def test_parameter_file_round_trip(tmp_path):
    parameters = known_parameters()
    extract.write_parameters(tmp_path / "model.params", parameters)
    assert extract.read_parameters(tmp_path / "model.params") == parameters


@pytest.mark.parametrize("change", [
    lambda text: text.replace("noise_rms 1e-3\n", ""),
    lambda text: text.replace("noise_rms 1e-3", "noise_rms one"),
    lambda text: text + "noise_rms 2e-3\n",
    lambda text: text + "trim 1\n",
])
def test_bad_parameter_file_fails(tmp_path, change):
    (tmp_path / "model.params").write_text(change((CASES / "known.params").read_text()))
    with pytest.raises(MeasureError):
        extract.read_parameters(tmp_path / "model.params")


def test_fixture_resistance(tmp_path):
    assert extract.fixture_resistance(ROOT / "benches" / "fixture.spice") == 100
    (tmp_path / "fixture.spice").write_text("rinp inp_source inp 100\nrinn inn_source inn 1k\n")
    with pytest.raises(MeasureError):
        extract.fixture_resistance(tmp_path / "fixture.spice")


def test_stimulus_of_the_sfdr_deck(tmp_path):
    found = extract.stimulus(ROOT / "benches" / "sfdr.sp")
    expected = {"common": 0.3, "amplitude": 0.2, "frequency": 968.75e3, "clock_rise": 0.5e-9,
                "clock_fall": 250.5e-9, "period": 500e-9, "release": 600.5e-9, "stop": 35.05e-6}
    assert found == pytest.approx(expected, rel=1e-9)
    (tmp_path / "sfdr.sp").write_text("sfdr\nvinp inp_source 0 0.3\n")
    with pytest.raises(MeasureError):
        extract.stimulus(tmp_path / "sfdr.sp")


# spectra

def test_long_record_bin():
    assert extract.long_record_bin(4096) == 1967
    assert extract.long_record_bin(64) == 31


def tone(count, fundamental, spur_bin, spur):
    n = np.arange(count)
    return np.sin(2 * np.pi * fundamental * n / count) + spur * np.sin(2 * np.pi * spur_bin * n / count) + 0.3


def test_sndr_of_a_known_spur():
    assert extract.sndr(tone(4096, 1967, 3 * 1967 % 4096, 1e-3), 1967) == pytest.approx(60.0, abs=1e-6)
    assert extract.sndr(tone(4096, 1967, 12, 1e-2), 1967) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(MeasureError):
        extract.sndr(tone(4096, 1967, 12, 1e-2), 12)


def test_model_spectrum_and_record(tmp_path):
    count = 64
    vout = tone(count, 31, 29, 1e-4)
    sample = {"time": 500e-9 * np.arange(count + 3), "vin": np.zeros(count + 3), "vout": np.r_[[0.0] * 3, vout]}
    extract.write_record(tmp_path / "record.txt", sample, count)
    record = extract.read_record(tmp_path / "record.txt")
    assert record["vout"] == pytest.approx(vout, abs=1e-12)
    found = extract.spectrum(record, count, 31)
    assert found["sfdr_db"] == pytest.approx(80.0, abs=1e-6)
    assert found["hd3_db"] == pytest.approx(80.0, abs=1e-6)
    with pytest.raises(MeasureError):
        extract.write_record(tmp_path / "short.txt", sample, 100)


# decks

class Run:
    header = "/run/header.spice"
    netlist = "/run/cells.spice"
    cells = {"clock_generator", "booster", "input_switches", "bottom_switches", "hold_switch", "hold_capacitors"}


def test_deck_takes_the_cells_from_the_netlist():
    text = bench.deck_text(ROOT / "benches" / "sfdr.sp", Run())
    lines = text.splitlines()
    assert lines[0].startswith("sfdr:")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert ".subckt sampler" in text
    assert "cells/" not in text
    assert f'.include "{ROOT / "benches" / "fixture.spice"}"' in text


def test_deck_change_must_match_once():
    text = bench.deck_text(ROOT / "benches" / "ron.sp", Run(), (("{1.8*vdd}", "{2.28}"),))
    assert "{2.28}" in text and "1.8*vdd" not in text
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.deck_text(ROOT / "benches" / "ron.sp", Run(), (("{1.9*vdd}", "{2.28}"),))


# the model in icarus

def model_run(folder, noise_on=False, release_ns=600.5, params=CASES / "known.params"):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    folder.mkdir(exist_ok=True)
    image = bench.compile_model(folder, noise_on, 1)
    settings = {"params": params, "vdd": 1.2, "vcm": 0.35, "common": 0.3, "amplitude": 0.2, "frequency": 25e3,
                "clock_rise": 0.5, "clock_fall": 250.5, "period": 500, "release": release_ns, "stop": 20000,
                "vout_delay": 3, "vin_delay": 10, "wave": folder / "wave.txt", "wave_step": 0.5}
    record = bench.simulate_model(image, folder, "record", settings)
    return common.read_wave(record, ("vin", "vout", "ready")), common.read_wave(folder / "wave.txt", ("p2", "middle"))


# released in track or in hold, the first track phase starts at the clk rise at 1000.5 ns
FIRST_TRACK = 1000.5e-9


@pytest.mark.parametrize("release_ns", [600.5, 850.5])
def test_model_holds_its_gain_sign_and_reference(tmp_path, release_ns):
    samples, wave = model_run(tmp_path, release_ns=release_ns)
    parameters = known_parameters()
    gain = parameters["hold_capacitance"] / parameters["output_capacitance"] * (1 + parameters["injection_gain"])
    later = samples["time"] > FIRST_TRACK
    assert np.count_nonzero(later) >= 35

    # read 3 ns before p2 falls, 1 ns after the clk rise; the bottom switches opened 1 ns after the clk
    # fall, and the switch with 10 ohm into 4 pF lags by 40 ps
    read = samples["time"][later]
    opened = np.floor(read / 500e-9) * 500e-9 + 251.5e-9
    vin = 0.4 * np.sin(2 * np.pi * 25e3 * (opened - 40e-12))
    held = gain * vin + parameters["injection_offset"]
    expected = held + (parameters["droop_offset"] + parameters["droop_rate"] * held) * (read - opened)
    assert samples["vout"][later] == pytest.approx(expected, abs=2e-6)
    strong = later & (np.abs(samples["vin"]) > 0.05)
    assert np.all(np.sign(samples["vout"][strong]) == np.sign(samples["vin"][strong]))

    # referred to vcm in hold, and at vcm in track
    holding = wave["p2"] > 0.6
    assert wave["middle"][holding] == pytest.approx(0.35, abs=1e-12)
    phase = wave["time"] % 500e-9
    tracking = (wave["time"] > FIRST_TRACK) & (phase > 20e-9) & (phase < 250e-9)
    assert wave["vout"][tracking] == pytest.approx(0.0, abs=1e-12)
    assert wave["middle"][tracking] == pytest.approx(0.35, abs=1e-12)


@pytest.mark.parametrize("release_ns", [600.5, 850.5])
def test_ready_at_the_fourth_sample(tmp_path, release_ns):
    samples, _ = model_run(tmp_path, release_ns=release_ns)
    # the hold phase ahead of the first track phase holds no sample
    after = samples["ready"][samples["time"] > FIRST_TRACK]
    assert list(after[:6]) == [0, 0, 0, 1, 1, 1]
    assert not np.any(samples["ready"][samples["time"] < FIRST_TRACK])


def test_model_noise_is_switched_by_its_parameter(tmp_path):
    quiet, _ = model_run(tmp_path / "quiet")
    noisy, _ = model_run(tmp_path / "noisy", noise_on=True)
    difference = (noisy["vout"] - quiet["vout"])[quiet["time"] > FIRST_TRACK]
    # 1 mV input-referred through a gain of 2/3
    assert np.std(difference) == pytest.approx(1e-3 * 2 / 3, rel=0.3)


@pytest.mark.parametrize("change", [lambda text: text.replace("sampling_delay 1e-9\n", ""),
                                    lambda text: text + "divider_gain 0.67\n",
                                    lambda text: text.replace("gate_delay 1e-9", "gate_delay soon")])
def test_model_stops_on_a_bad_parameter_file(tmp_path, change):
    (tmp_path / "bad.params").write_text(change((CASES / "known.params").read_text()))
    with pytest.raises(bench.BenchError, match="vvp"):
        model_run(tmp_path, params=tmp_path / "bad.params")
