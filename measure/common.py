import argparse
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

# vout is read ahead of the rising clk at every corner, because p2 falls up to
# 4 ns after it at ss_cold, while the next input may already be on the pins
VOUT_DELAY = 10e-9
# vin is read ahead of the fall of gt at every corner, up to 22 ns before p2 at
# ss_cold, because the input switches' channel charge reaches the pins through
# the source resistance while they open
VIN_DELAY = 30e-9
MIN_ROWS = 4
SAMPLE_COLUMNS = ("vdd", "p2", "vin", "vout")


class MeasureError(Exception):
    pass


# deck text

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""\s*\.include\s+['"]?([^'"\s]+)""", re.I)


# a project deck with its includes resolved: the cells that signoff supplies
# are left out and the rest of cells/ is read in, as is every other project
# file outside build/ where inline_project is set; other files stay included
def deck_lines(path, cells, inline_project=False):
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = path.parent / match[1]
        if not target.is_file():
            target = ROOT / match[1]
        if not target.is_file():
            raise MeasureError(f"{path}: included file {match[1]} not found")
        target = target.resolve()
        if target.parent == ROOT / "cells":
            if target.stem.lower() not in cells:
                lines += deck_lines(target, cells, inline_project)
        elif inline_project and target.is_relative_to(ROOT) and not target.is_relative_to(ROOT / "build"):
            lines += deck_lines(target, cells, inline_project)
        else:
            lines.append(f'.include "{target}"')
    return lines


# waveform file

def read_wave(path, names=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line must name the columns, starting with time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    # loadtxt reports the offending row itself; the warning for an empty body is
    # silenced because the row count is checked below
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < MIN_ROWS:
        raise MeasureError(f"{path}: {data.shape[0]} rows, at least {MIN_ROWS} are needed")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows hold {data.shape[1]} values for {len(header)} columns")

    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasureError(f"{path}: value not finite in data row {bad[0] + 1}")
    stuck = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if stuck.size:
        raise MeasureError(f"{path}: time does not increase at data row {stuck[0] + 2}")
    return {name: data[:, index] for index, name in enumerate(header)}


def threshold(wave):
    return 0.5 * np.mean(wave["vdd"])


# edges

def _crossing_times(time, signal, level, index):
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def edges(time, signal, level):
    above = signal > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    return (_crossing_times(time, signal, level, rising),
            _crossing_times(time, signal, level, falling))


def pulses(time, signal, level):
    rising, falling = edges(time, signal, level)
    following = np.searchsorted(falling, rising)
    complete = following < falling.size
    return rising[complete], falling[following[complete]]


def low_pulses(time, signal, level):
    return pulses(time, -signal, -level)


def value_at(wave, name, instants):
    return np.interp(instants, wave["time"], wave[name])


# held samples

def samples(wave, vout_delay=VOUT_DELAY, vin_delay=VIN_DELAY):
    time = wave["time"]
    rise, fall = pulses(time, wave["p2"], threshold(wave))
    vout_time = fall - vout_delay
    vin_time = rise - vin_delay

    # a pulse whose read instants fall outside the record is dropped rather
    # than read from a clamped end value
    inside = (vin_time >= time[0]) & (vout_time >= time[0]) & (vout_time <= time[-1])
    rise, fall, vout_time, vin_time = rise[inside], fall[inside], vout_time[inside], vin_time[inside]
    return {
        "rise": rise,
        "fall": fall,
        "time": vout_time,
        "vin": value_at(wave, "vin", vin_time),
        "vout": value_at(wave, "vout", vout_time),
    }


def fit_line(x, y):
    if len(x) < 3:
        raise MeasureError(f"{len(x)} samples, at least 3 are needed for the gain fit")
    if np.ptp(x) == 0:
        raise MeasureError("vin is the same in every sample, no gain fit possible")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return slope, intercept, residual


# marker windows and averages

def marker_windows(case, tolerance=0.1, min_rows=3):
    label = np.rint(case)
    held = (np.abs(case - label) < tolerance) & (label >= 1)
    key = np.where(held, label, 0).astype(int)
    boundary = np.flatnonzero(np.diff(key)) + 1
    starts = np.r_[0, boundary]
    stops = np.r_[boundary, key.size]

    # a marker ramp from 0 to 2 passes through 1, so only the longest run of a
    # label counts and very short runs are taken as ramps
    windows = {}
    for start, stop in zip(starts, stops):
        k = key[start]
        if k == 0 or stop - start < min_rows:
            continue
        if k not in windows or stop - start > windows[k][1] - windows[k][0]:
            windows[k] = (start, stop)
    return dict(sorted(windows.items()))


def time_average(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"averaging span {start:g} s to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.r_[start, time[inside], stop]
    v = np.r_[np.interp(start, time, values), values[inside], np.interp(stop, time, values)]
    return trapezoid(v, t) / (stop - start)


# command line

def count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{value} is negative")
    return value


def command_parser(name, description, sampling=True):
    parser = argparse.ArgumentParser(prog=f"measure.{name}", description=description)
    parser.add_argument("--dir", help="folder holding wave.txt (default $SIGNOFF_DIR)")
    if sampling:
        parser.add_argument("--vout-delay", type=float, default=VOUT_DELAY,
                            help="vout is read this long before the p2 falling edge (s)")
        parser.add_argument("--vin-delay", type=float, default=VIN_DELAY,
                            help="vin is read this long before the p2 rising edge (s)")
    return parser


def record_parser(name, description, samples, fundamental):
    parser = command_parser(name, description)
    parser.add_argument("--samples", type=int, default=samples, help="record length, taken from the end")
    parser.add_argument("--bin", type=int, default=fundamental, help="FFT bin of the input tone")
    return parser


def signoff_dir(args):
    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no --dir given and SIGNOFF_DIR is not set")
    return Path(directory)


def load(args, names=()):
    return read_wave(signoff_dir(args) / "wave.txt", names)


def load_samples(args, names=()):
    wave = load(args, SAMPLE_COLUMNS + tuple(names))
    return wave, samples(wave, args.vout_delay, args.vin_delay)


def run(compute, parser, argv=None):
    args = parser.parse_args(argv)
    try:
        figures = compute(args)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        sys.exit(f"{parser.prog}: {' '.join(str(error).split())}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
