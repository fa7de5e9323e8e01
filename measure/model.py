import math
import re
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from . import sfdr, track
from .common import MeasureError, edges, marker_windows, read_wave, threshold

HOLD_COLUMNS = ("vdd", "clk", "case", "p2", "vin", "vout", "source_p", "source_n", "inject")
TIMING_COLUMNS = ("vdd", "clk", "p2", "vcm", "gate_track", "gate_early")
RECORD_COLUMNS = ("vin", "vout")
SETTLED_CYCLES = 4
PARAMETERS = (
    "boost_factor", "gate_v",
    "conductance_p0", "conductance_p1", "conductance_p2",
    "conductance_n0", "conductance_n1", "conductance_n2",
    "source_resistance", "hold_capacitance", "output_capacitance",
    "injection_gain", "injection_offset", "droop_offset", "droop_rate", "noise_rms",
    "gate_delay", "stage_delay", "long_delay", "switch_delay", "sampling_delay",
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1}


# ngspice output

def spice_value(text, name):
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, once is needed")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} reads {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg]?)\w*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIX[match[2]]


# parameters from the block benches

def fit_conductance(levels, ohms, order=2):
    levels = np.asarray(levels, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if levels.shape != ohms.shape or levels.ndim != 1:
        raise MeasureError("one on-resistance is needed for each input level")
    if np.unique(levels).size <= order:
        raise MeasureError(f"{np.unique(levels).size} distinct input levels, {order + 1} are needed")
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise MeasureError("an on-resistance is not a positive number")
    coefficients = np.polynomial.polynomial.polyfit(levels, 1 / ohms, order)
    residual = np.max(np.abs(1 / np.polynomial.polynomial.polyval(levels, coefficients) - ohms) / ohms)
    # a poor fit means the switch is not in its triode region over the range
    if residual > 0.02:
        raise MeasureError(f"the conductance fit misses an on-resistance by {100 * residual:.2g}%")
    return tuple(float(value) for value in coefficients)


def injection(gain, offset, divider):
    if not 0 < divider < 1:
        raise MeasureError(f"divider gain {divider:.4g} is not between 0 and 1")
    return {"injection_gain": gain / divider - 1, "injection_offset": offset}


def _line(wave, window):
    start, stop = window
    time, vout = wave["time"][start:stop], wave["vout"][start:stop]
    slope, intercept = np.polyfit(time, vout, 1)
    return slope, intercept, np.mean(vout)


def _windows(wave, needed):
    windows = marker_windows(wave["case"])
    missing = [k for k in needed if k not in windows]
    if missing:
        raise MeasureError(f"marker window {', '.join(map(str, missing))} not found")
    return windows


def droop(wave):
    windows = _windows(wave, (1, 3))
    first, _, first_level = _line(wave, windows[1])
    second, _, second_level = _line(wave, windows[3])
    if first_level * second_level >= 0:
        raise MeasureError("the two long holds do not hold samples of opposite sign")
    rate = (first - second) / (first_level - second_level)
    return {"droop_offset": first - rate * first_level, "droop_rate": rate}


def output_capacitance(wave):
    windows = _windows(wave, (1, 2))
    time = wave["time"]
    before, after = windows[1], windows[2]
    between = slice(before[1] - 1, after[0] + 1)
    charge = trapezoid(wave["inject"][between], time[between])
    if trapezoid(np.abs(wave["inject"]), time) > 1.01 * abs(charge):
        raise MeasureError("charge is injected outside the step between windows 1 and 2")

    # both lines meet the middle of the step, so the droop drops out
    middle = 0.5 * (time[before[1] - 1] + time[after[0]])
    slope_before, intercept_before, _ = _line(wave, before)
    slope_after, intercept_after, _ = _line(wave, after)
    step = (slope_after - slope_before) * middle + intercept_after - intercept_before
    if charge <= 0 or step <= 0:
        raise MeasureError(f"charge {charge:.3g} C moved the held output by {step:.3g} V")
    return 2 * charge / step


def _after(edge, later):
    index = np.searchsorted(later, edge)
    found = index < later.size
    return later[index[found]] - edge[found]


def _delay(edge, later, name):
    gaps = _after(edge, later)[-SETTLED_CYCLES:]
    if gaps.size < SETTLED_CYCLES:
        raise MeasureError(f"{gaps.size} cycles with {name}, {SETTLED_CYCLES} are needed")
    return float(np.median(gaps))


def phase_delays(wave):
    time = wave["time"]
    level = threshold(wave)
    clk_rise, clk_fall = edges(time, wave["clk"], level)
    p2_rise, p2_fall = edges(time, wave["p2"], level)
    early_off = edges(time, wave["gate_early"] - wave["vcm"], track.EARLY_MARGIN)[1]
    track_off = edges(time, wave["gate_track"] - wave["vcm"], track.EARLY_MARGIN)[1]

    gate = _delay(clk_rise, p2_fall, "p2 falling after clk")
    early = _delay(clk_fall, early_off, "ge falling after clk")
    late = _delay(clk_fall, track_off, "gt falling after clk")
    hold = _delay(clk_fall, p2_rise, "p2 rising after clk")

    # the early phase falls with the gated request, the track phase three delay stages later
    stage = (late - early) / 3
    delays = {
        "gate_delay": gate,
        "stage_delay": stage,
        "long_delay": hold - 2 * gate - 3 * stage,
        "switch_delay": early - gate,
    }
    negative = [name for name, value in delays.items() if value <= 0]
    if negative:
        raise MeasureError(f"{', '.join(negative)} not positive: the phases are not in the clock generator's order")
    return delays


# for each sample on the ramp, the time after its clk fall at which the source held the sampled value, and
# both sides of the source then
def sampling_instants(wave, sample, gain, offset):
    start, stop = _windows(wave, (4,))[4]
    time = wave["time"]
    chosen = np.flatnonzero((sample["rise"] > time[start]) & (sample["fall"] < time[stop - 1]))
    if chosen.size < 3:
        raise MeasureError(f"{chosen.size} samples in the ramp window, at least 3 are needed")
    clock_fall = edges(time, wave["clk"], threshold(wave))[1]
    source = wave["source_p"] - wave["source_n"]
    delays, sides = [], []
    for k in chosen:
        fall = clock_fall[clock_fall < sample["rise"][k]]
        if fall.size == 0:
            raise MeasureError(f"no clk fall ahead of the sample at {sample['time'][k]:g} s")
        near = (time > fall[-1] - 50e-9) & (time < fall[-1] + 50e-9)
        if np.any(np.diff(source[near]) <= 0):
            raise MeasureError(f"the source does not rise through the clk fall at {fall[-1]:g} s")
        target = (sample["vout"][k] - offset) / gain
        if not source[near][0] < target < source[near][-1]:
            raise MeasureError(f"the sample at {sample['time'][k]:g} s lies outside the source around its clk fall")
        instant = np.interp(target, source[near], time[near])
        delays.append(instant - fall[-1])
        sides.append((np.interp(instant, time, wave["source_p"]), np.interp(instant, time, wave["source_n"])))
    return np.array(delays), np.array(sides)


# time constant of the model's tracking at an input level
def lag(parameters, level):
    siemens = {side: sum(parameters[f"conductance_{side}{k}"] * level ** k for k in range(3)) for side in "pn"}
    return {side: (parameters["source_resistance"] + 1 / value) * parameters["hold_capacitance"]
            for side, value in siemens.items()}


# delay from the clk fall to the model's sampling instant, chosen so that the model, lagging by its own
# time constant, samples the ramp where the transistors did. The model's lag leaves out the bottom
# switches' share, so the delay can be negative
def sampling_delay(parameters, delays, sides):
    lags = [(lag(parameters, p)["p"] + lag(parameters, n)["n"]) / 2 for p, n in sides]
    return float(np.mean(np.asarray(delays) + lags))


def fixture_resistance(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    values = {spice_number(value) for value in re.findall(r"(?im)^r\w*\s+in[pn]_source\s+in[pn]\s+(\S+)", text)}
    if len(values) != 1:
        raise MeasureError(f"{path}: the input drive resistors are not found once with one value")
    return values.pop()


# tone, clock and release of a committed deck, so that the model sees the same record
def stimulus(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    tone = re.search(r"(?im)^vinp\s+\S+\s+\S+\s+sin\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)", text)
    clock = re.search(r"(?im)^vclk\s+\S+\s+\S+\s+pulse\(\s*0\s+\{vdd\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)", text)
    release = re.search(r"(?im)^vpd\s+\S+\s+\S+\s+pwl\(\s*0\s+\{vdd\}\s+(\S+)\s+\{vdd\}\s+(\S+)\s+0\s*\)", text)
    stop = re.search(r"(?im)^tran\s+\S+\s+(\S+)", text)
    if not (tone and clock and release and stop):
        raise MeasureError(f"{path}: tone, clock, pd release or tran line not found")
    delay, rise, fall, width, period = (spice_number(value) for value in clock.groups())
    return {
        "common": spice_number(tone[1]), "amplitude": spice_number(tone[2]), "frequency": spice_number(tone[3]),
        "clock_rise": delay + rise / 2, "clock_fall": delay + rise + width + fall / 2, "period": period,
        "release": sum(spice_number(value) for value in release.groups()) / 2, "stop": spice_number(stop[1]),
    }


# parameter file

def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"parameter {', '.join(missing)} missing")
    with open(path, "w") as stream:
        for name in PARAMETERS:
            stream.write(f"{name} {parameters[name]:.12g}\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PARAMETERS or fields[0] in values:
            raise MeasureError(f"{path}: line {number} is not one known parameter and its value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds no number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path}: parameter {', '.join(missing)} missing")
    return values


# records and spectra

def write_record(path, sample, count):
    if sample["vout"].size < count:
        raise MeasureError(f"{sample['vout'].size} samples, {count} are needed")
    rows = np.column_stack([sample[name][-count:] for name in ("time",) + RECORD_COLUMNS])
    np.savetxt(path, rows, fmt="%.12e", header="time vin vout", comments="")


def read_record(path):
    return read_wave(path, RECORD_COLUMNS)


def long_record_bin(count, share=0.48):
    candidates = [k for k in range(1, count // 2, 2) if math.gcd(k, count) == 1]
    if not candidates:
        raise MeasureError(f"no odd bin prime to {count}")
    return min(candidates, key=lambda k: abs(k - share * count))


def spectrum(sample, count, fundamental):
    # the model draws no supply current, so a flat zero stands in for the supply columns
    times = sample["time"][-count:]
    idle = {"time": np.array([times[0], times[-1]]), "vdd": np.zeros(2), "idd": np.zeros(2)}
    figures = sfdr.sfdr(idle, sample, count, fundamental)
    del figures["power_uw"]
    return figures


def sndr(vout, fundamental):
    vout = np.asarray(vout, dtype=float)
    if vout.size < 8 or not 1 <= fundamental < vout.size // 2:
        raise MeasureError(f"bin {fundamental} does not fit a record of {vout.size}")
    power = np.abs(np.fft.rfft(vout)) ** 2
    if np.argmax(power[1:]) + 1 != fundamental:
        raise MeasureError(f"largest tone is not in bin {fundamental}")
    rest = np.sum(power[1:]) - power[fundamental]
    if rest <= 0:
        raise MeasureError("no noise or distortion in the record")
    return 10 * np.log10(power[fundamental] / rest)


def printed_parameters(parameters, levels, ohms):
    printed = {"boost_factor": parameters["boost_factor"], "gate_v": parameters["gate_v"]}
    printed.update({f"ron_{1000 * level:.0f}mv_ohm": value for level, value in zip(levels, ohms)})
    printed.update({
        "source_resistance_ohm": parameters["source_resistance"],
        "hold_capacitance_pf": 1e12 * parameters["hold_capacitance"],
        "output_capacitance_pf": 1e12 * parameters["output_capacitance"],
        "divider_gain": parameters["hold_capacitance"] / parameters["output_capacitance"],
        "injection_gain_ppm": 1e6 * parameters["injection_gain"],
        "injection_offset_mv": 1e3 * parameters["injection_offset"],
        "droop_offset_v_per_s": parameters["droop_offset"],
        "droop_rate_per_s": parameters["droop_rate"],
        "noise_uv": 1e6 * parameters["noise_rms"],
    })
    printed.update({f"{name}_ns": 1e9 * parameters[name]
                    for name in ("gate_delay", "stage_delay", "long_delay", "switch_delay", "sampling_delay")})
    return printed
