import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import common, noise, sfdr, track
from measure import model as extract
from measure.common import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"
SOURCES = (MODEL / "sampler.sv", ROOT / "rtl" / "wake_control.sv", MODEL / "testbench.sv")
RON_LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5)
LONG_POINTS = 4096
# samples ahead of the long record, so that it starts well after the release
LONG_LEAD = 8
SPICE_TROUBLE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                           r"unable to open|undefined parameter|measure.*failed|no such vector")


class BenchError(Exception):
    pass


# transistor decks

def deck_text(deck, run, changes=()):
    title, *body = common.deck_lines(deck, run.cells)
    text = "\n".join([title, f'.include "{run.header}"', f'.include "{run.netlist}"', *body]) + "\n"
    for old, new in changes:
        found = text.count(old)
        if found != 1:
            raise BenchError(f"{deck.name}: '{old}' found {found} times, once is needed")
        text = text.replace(old, new)
    return text


def simulate(run, name, deck, changes=()):
    folder = run.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("wave.txt", "noise.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck_text(deck, run, changes))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    trouble = SPICE_TROUBLE.search(text)
    if done.returncode or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise BenchError(f"ngspice on {name}: {reason}; see {folder / 'run.log'}")
    return folder, text


def netlist_cells(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}
    if not cells:
        raise BenchError(f"{path} defines no cell")
    return cells


# icarus

def compile_model(folder, noise_on, seed):
    image = folder / f"model_noise{int(noise_on)}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "testbench",
               f"-Ptestbench.NOISE={int(noise_on)}", f"-Ptestbench.SEED={seed}", *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or done.stderr.strip():
        raise BenchError(f"iverilog: {' '.join((done.stderr or done.stdout).split())[:300]}")
    return image


def simulate_model(image, folder, name, settings):
    record = folder / f"{name}_samples.txt"
    record.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["vvp", "-n", str(image), f"+record={record}",
                               *(f"+{key}={value}" for key, value in settings.items())],
                              cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^(error|fatal|warning)\b", text) or not record.is_file():
        raise BenchError(f"vvp on {name}: exit code {done.returncode}; see {log}")
    return record


# the bench

class Run:
    def __init__(self):
        missing = [name for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP", "VCM")
                   if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set; the bench runs under signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.cells = netlist_cells(self.netlist)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcm = float(os.environ["SIGNOFF_VCM"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)


def block_parameters(run, pool):
    transistor = pool.submit(simulate, run, "sfdr", BENCHES / "sfdr.sp")
    boost = pool.submit(simulate, run, "boost", BENCHES / "boost.sp")
    staircase = pool.submit(simulate, run, "track", BENCHES / "track.sp")
    sampled = pool.submit(simulate, run, "noise", BENCHES / "noise.sp")
    hold = pool.submit(simulate, run, "hold", MODEL / "hold.sp")

    boost_factor = extract.spice_value(boost.result()[1], "boost_ratio")
    gate = boost_factor * run.vdd
    switches = [pool.submit(simulate, run, f"ron_{level:g}", BENCHES / "ron.sp",
                            (("{1.8*vdd}", f"{{{gate:.9g}}}"), ("vsource=0.5", f"vsource={level:g}")))
                for level in RON_LEVELS]

    wave = common.read_wave(staircase.result()[0] / "wave.txt", common.SAMPLE_COLUMNS + extract.TIMING_COLUMNS)
    fit = track.track(common.samples(wave), 2)

    folder = sampled.result()[0]
    noise_values = noise.read_noise(folder / "noise.txt")
    noise_sample = common.samples(common.read_wave(folder / "wave.txt", common.SAMPLE_COLUMNS))
    noise_figures = noise.noise(noise_values, noise.sample_gain(noise_sample, 2), run.temp)

    held = common.read_wave(hold.result()[0] / "wave.txt", extract.HOLD_COLUMNS)
    capacitance = extract.output_capacitance(held)
    divider = noise_values["ch"] / capacitance

    ron_p = [extract.spice_value(job.result()[1], "ron_p_ohm") for job in switches]
    ron_n = [extract.spice_value(job.result()[1], "ron_n_ohm") for job in switches]
    parameters = {
        "boost_factor": boost_factor,
        "gate_v": gate,
        **{f"conductance_p{k}": value for k, value in enumerate(extract.fit_conductance(RON_LEVELS, ron_p))},
        **{f"conductance_n{k}": value for k, value in enumerate(extract.fit_conductance(RON_LEVELS, ron_n))},
        "source_resistance": extract.fixture_resistance(BENCHES / "fixture.spice"),
        "hold_capacitance": noise_values["ch"],
        "output_capacitance": capacitance,
        **extract.injection(fit["gain"], 1e-3 * fit["offset_mv"], divider),
        **extract.droop(held),
        "noise_rms": 1e-6 * noise_figures["noise_uv"],
        **extract.phase_delays(wave),
    }
    delays, sides = extract.sampling_instants(held, common.samples(held), fit["gain"], 1e-3 * fit["offset_mv"])
    parameters["sampling_delay"] = extract.sampling_delay(parameters, delays, sides)
    return parameters, ron_p, transistor


# the sfdr deck's tone and clock, with the tone moved to another bin for a longer record
def settings(run, points, bin_number, stop):
    deck = extract.stimulus(BENCHES / "sfdr.sp")
    return {
        "vdd": run.vdd, "vcm": run.vcm, "common": deck["common"], "amplitude": deck["amplitude"],
        "frequency": bin_number / (points * deck["period"]), "clock_rise": 1e9 * deck["clock_rise"],
        "clock_fall": 1e9 * deck["clock_fall"], "period": 1e9 * deck["period"], "release": 1e9 * deck["release"],
        "stop": 1e9 * stop, "vout_delay": 1e9 * common.VOUT_DELAY, "vin_delay": 1e9 * common.VIN_DELAY,
    }


# length and bin of the sfdr bench's record, checked against the deck's tone
def record_shape():
    defaults = sfdr.parser()
    points, bin_number = defaults.get_default("samples"), defaults.get_default("bin")
    deck = extract.stimulus(BENCHES / "sfdr.sp")
    if abs(deck["frequency"] * deck["period"] * points - bin_number) > 1e-9:
        raise BenchError(f"the tone of benches/sfdr.sp is not on bin {bin_number} of {points}")
    return points, bin_number, deck


def model_records(run, parameters):
    extract.write_parameters(run.folder / "model.params", parameters)
    points, bin_number, deck = record_shape()
    given = {"params": run.folder / "model.params"}

    # noiseless like the transistor deck, over the same time
    quiet = compile_model(run.folder, False, run.seed)
    short = simulate_model(quiet, run.folder, f"model_{points}",
                           {**given, **settings(run, points, bin_number, deck["stop"])})

    tone = extract.long_record_bin(LONG_POINTS)
    stop = deck["release"] + (LONG_POINTS + LONG_LEAD) * deck["period"]
    noisy = compile_model(run.folder, True, run.seed)
    long = simulate_model(noisy, run.folder, f"model_{LONG_POINTS}",
                          {**given, **settings(run, LONG_POINTS, tone, stop)})
    return short, long, tone


def figures(run, parameters, ron_p, transistor_wave, short, long, tone):
    points, bin_number, _ = record_shape()
    transistor_sample = common.samples(transistor_wave)
    extract.write_record(run.folder / f"transistor_{points}.txt", transistor_sample, points)
    transistor = sfdr.sfdr(transistor_wave, transistor_sample, points, bin_number)
    model_sample = extract.read_record(short)
    extract.write_record(run.folder / f"model_{points}.txt", model_sample, points)
    model = extract.spectrum(model_sample, points, bin_number)
    long_sample = extract.read_record(long)
    extract.write_record(run.folder / f"model_{LONG_POINTS}.txt", long_sample, LONG_POINTS)

    printed = {
        "sfdr_delta_db": abs(transistor["sfdr_db"] - model["sfdr_db"]),
        "sfdr_transistor_db": transistor["sfdr_db"],
        "sfdr_model_db": model["sfdr_db"],
        "hd3_transistor_db": transistor["hd3_db"],
        "hd3_model_db": model["hd3_db"],
        "hd2_transistor_db": transistor["hd2_db"],
        "hd2_model_db": model["hd2_db"],
        "sndr_db": extract.sndr(long_sample["vout"][-LONG_POINTS:], tone),
        "sndr_bin": tone,
    }
    return printed | extract.printed_parameters(parameters, RON_LEVELS, ron_p)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench", description="fits the real-number model to the transistors and compares the two")
    parser.add_argument("--jobs", type=common.count, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise BenchError("--jobs must be at least 1")
        missing = [tool for tool in ("ngspice", "iverilog", "vvp") if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"{', '.join(missing)} not on PATH")
        run = Run()
        with ThreadPoolExecutor(args.jobs) as pool:
            try:
                parameters, ron_p, transistor = block_parameters(run, pool)
                # the model runs while the sfdr deck is still going
                short, long, tone = model_records(run, parameters)
                transistor_wave = common.read_wave(transistor.result()[0] / "wave.txt", common.SAMPLE_COLUMNS + ("idd",))
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
        printed = figures(run, parameters, ron_p, transistor_wave, short, long, tone)
        bad = [name for name, value in printed.items() if not np.isfinite(value)]
        if bad:
            raise BenchError(f"{', '.join(bad)} not finite")
    except (BenchError, MeasureError) as error:
        sys.exit(f"model.bench: {' '.join(str(error).split())}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
