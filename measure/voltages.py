import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from model.bench import SPICE_TROUBLE

from .common import MeasureError, count, deck_lines, read_wave
from .coupling import logical_lines

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CORE = "sampler_core"
GROUND = "vss"
TERMINALS = ("drain", "gate", "source", "body")
THIN = re.compile(r"sky130_fd_pr__\w*01v8\w*")
THICK = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5")
PASSIVE = re.compile(r"sky130_fd_pr__(?:cap_mim_m3_[12]|res_\w+)")
MAX_DEPTH = 20

# the stimulus lines of the sfdr deck that the pd and clk cases replace
SFDR_PD = "vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)"
SFDR_CLK = "vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)"

# pd is raised 100 ns into the track phase from 2.0 us and released in the
# hold phase from 2.75 us; clk stays high from the track phase at 2.0 us to 5.0 us
CASES = {
    "sfdr": ("sfdr.sp", (), 3.5e-6),
    "pd_track": ("sfdr.sp", ((SFDR_PD, "vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0 2.1u 0 2.101u {vdd}"
                                       " 2.85u {vdd} 2.851u 0)"),), 4.0e-6),
    "clk_high": ("sfdr.sp", ((SFDR_CLK, "vclk clk_source clk_stop pulse(0 {vdd} 0 1n 1n 249n 500n 4)\n"
                                        "vstop clk_stop 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)"),), 5.5e-6),
    "power_on": ("power_on.sp", (), 5.0e-6),
}


def polarity(model):
    found = re.search(r"([np])fet", model)
    return found[1] if found else ""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    oxide: str = ""
    size: str = ""

    @property
    def polarity(self):
        return polarity(self.model)

    def describe(self):
        model = self.model.removeprefix("sky130_fd_pr__")
        if not self.oxide:
            return f"{self.name} {model} ({', '.join(self.nets)})"
        terminals = ", ".join(f"{terminal} {net}" for terminal, net in zip(TERMINALS, self.nets))
        return f"{self.name} {model} {self.size} ({terminals})"


@dataclass
class Extreme:
    lowest: bool = False
    value: float = None
    where: str = ""

    def offer(self, value, where):
        if self.value is None or (value < self.value if self.lowest else value > self.value):
            self.value, self.where = float(value), where


# netlist

def split_device(number, line):
    words = line.lower().split()
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    nodes, parameters = words[1:first], words[first:]
    if any("=" not in word or word.startswith("=") or word.endswith("=") for word in parameters):
        raise MeasureError(f"line {number}: device not read, nodes and model must come before the parameters: {line}")
    if len(nodes) < 2:
        raise MeasureError(f"line {number}: device not read, too few nodes: {line}")
    return words[0], nodes[:-1], nodes[-1], dict(word.split("=", 1) for word in parameters)


def read_device(number, line, defined):
    kind = line[0].lower()
    # wiring capacitance and resistance are read for their form only
    if kind in "cr":
        words = line.split()
        if len(words) < 4 or "=" in "".join(words[:4]):
            raise MeasureError(f"line {number}: {'capacitor' if kind == 'c' else 'resistor'} not read, "
                               f"'name node node value' is needed: {line}")
        return None
    if kind not in "xm":
        raise MeasureError(f"line {number}: device of unknown kind: {line}")

    name, nets, model, parameters = split_device(number, line)
    if model in defined:
        raise MeasureError(f"line {number}: {CORE} instantiates {model}, whose devices would be missed, "
                           f"so a flat netlist is needed")
    thin, thick = THIN.fullmatch(model), THICK.fullmatch(model)
    if thin or thick:
        if len(nets) != len(TERMINALS) or not polarity(model):
            raise MeasureError(f"line {number}: transistor not read, drain, gate, source and body are needed: {line}")
        size = f"W {parameters.get('w', '?')} L {parameters.get('l', '?')}"
        return Device(name, model, tuple(nets), "thin" if thin else "thick", size)
    if PASSIVE.fullmatch(model):
        if len(nets) not in (2, 3):
            raise MeasureError(f"line {number}: {model} not read, two or three nodes are needed: {line}")
        return Device(name, model, tuple(nets))
    raise MeasureError(f"line {number}: model {model} is neither thin-oxide, thick-oxide nor a known passive: {line}")


def read_devices(text, cell=CORE):
    circuits = hierarchy(logical_lines(text))[1]
    circuit = circuits.get(cell.lower())
    if circuit is None:
        raise MeasureError(f"no subcircuit {cell}")
    devices = [read_device(number, line, circuits) for number, line in circuit["lines"]]
    devices = [device for device in devices if device is not None]
    if not any(device.oxide for device in devices):
        raise MeasureError(f"{cell} holds no transistor")
    if GROUND not in circuit["ports"]:
        raise MeasureError(f"{cell} has no port {GROUND}")
    return devices


def device_nets(devices):
    return sorted({net for device in devices for net in device.nets} | {GROUND})


# deck hierarchy

def hierarchy(lines):
    top, circuits, current, repeated = [], {}, None, False
    for number, line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise MeasureError(f"line {number}: .subckt without a name")
            current = words[1]
            # ngspice keeps the first definition of a subcircuit
            repeated = current in circuits
            if not repeated:
                circuits[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
            continue
        if words[0] == ".ends":
            current = None
            continue
        if words[0].startswith(".") or repeated and current is not None:
            continue
        (top if current is None else circuits[current]["lines"]).append((number, line))
    return top, circuits


def instances(lines):
    for number, line in lines:
        if line[0].lower() != "x":
            continue
        nodes = [word for word in line.lower().split()[1:] if "=" not in word]
        if nodes:
            yield number, line.split()[0].lower(), nodes[-1], nodes[:-1]


def node(path, bindings, net):
    if net == "0":
        return net
    return bindings.get(net, f"{path}.{net}" if path else net)


def core_instances(top, circuits, cell=CORE):
    found = []

    def walk(path, lines, bindings, depth):
        if depth > MAX_DEPTH:
            raise MeasureError(f"subcircuits nested more than {MAX_DEPTH} deep under {path}")
        for number, name, child, nets in instances(lines):
            if child not in circuits:
                continue
            ports = circuits[child]["ports"]
            if len(ports) != len(nets):
                raise MeasureError(f"line {number}: {name} gives {len(nets)} nodes to {child}, "
                                   f"which has {len(ports)} ports")
            inner = {port: node(path, bindings, net) for port, net in zip(ports, nets)}
            here = f"{path}.{name}" if path else name
            if child == cell:
                found.append((here, inner))
            else:
                walk(here, circuits[child]["lines"], inner, depth + 1)

    walk("", top, {}, 0)
    if len(found) != 1:
        raise MeasureError(f"the deck holds {len(found)} instances of {cell}, exactly one is needed")
    return found[0]


def probes(lines, nets, cell=CORE):
    path, bindings = core_instances(*hierarchy(lines), cell)
    return {net: node(path, bindings, net) for net in nets}


# deck text

def stimulus(deck, changes, cells):
    text = "\n".join(deck_lines(deck, cells, inline_project=True)[1:])
    for old, new in changes:
        found = text.count(old)
        if found != 1:
            raise MeasureError(f"{deck.name}: '{old}' found {found} times, once is needed")
        text = text.replace(old, new)
    lines, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            lines.append(line)
    return lines


def control(names, stop):
    vectors = [f"v({name})" for name in names]
    folded = "\n".join(f"+ {' '.join(vectors[k:k + 8])}" for k in range(0, len(vectors), 8))
    return [".control", "set num_threads=1", "option reltol=1e-4", f"save\n{folded}",
            f"tran 0.5n {stop:.6g} 0 2n", "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt\n{folded}",
            ".endc", ".end"]


# simulation

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    devices: list
    cells: set


def setting(args):
    values = {}
    for key in ("dir", "header", "netlist"):
        value = getattr(args, key) or os.environ.get(f"SIGNOFF_{key.upper()}")
        if not value:
            raise MeasureError(f"no --{key} given and SIGNOFF_{key.upper()} is not set")
        values[key] = Path(value)
    netlist = values["netlist"]
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no such file")
    text = netlist.read_text(errors="replace")
    try:
        devices = read_devices(text)
    except MeasureError as error:
        raise MeasureError(f"{netlist}: {error}") from None
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    return Setting(values["dir"], values["header"], netlist, devices, cells)


def case_deck(run, case):
    deck, changes, stop = CASES[case]
    body = stimulus(BENCHES / deck, changes, run.cells)
    netlist_lines = logical_lines(run.netlist.read_text(errors="replace"))
    nets = probes(netlist_lines + logical_lines("\n".join(body)), device_nets(run.devices))
    saved = sorted({name for name in nets.values() if name != "0"})
    title = f"voltages: device terminals of the core, case {case}"
    text = "\n".join([title, f'.include "{run.header}"', f'.include "{run.netlist}"', *body,
                      *control(saved, stop)]) + "\n"
    return text, nets


def read_case(path, nets):
    columns = {net: f"v({name})" for net, name in nets.items() if name != "0"}
    wave = read_wave(path, sorted(set(columns.values())))
    record = {"time": wave["time"]}
    for net, name in nets.items():
        record[net] = wave[columns[net]] if net in columns else np.zeros_like(wave["time"])
    return record


def simulate(run, case):
    folder = run.folder / case
    folder.mkdir(parents=True, exist_ok=True)
    text, nets = case_deck(run, case)
    (folder / "run.sp").write_text(text)
    for stale in ("wave.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    trouble = SPICE_TROUBLE.search((folder / "run.log").read_text(errors="replace"))
    if done.returncode or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice on {case}: {reason}; see {folder / 'run.log'}")
    return read_case(folder / "wave.txt", nets)


def reread(run, case):
    return read_case(run.folder / case / "wave.txt", case_deck(run, case)[1])


# figures

def stress(devices, records):
    worst = {name: Extreme() for name in ("across", "terminal", "gate_source", "gate_drain", "forward")}
    worst["lowest"] = Extreme(lowest=True)
    for case, record in records.items():
        time = record["time"]
        missing = sorted(set(device_nets(devices)) - set(record))
        if missing:
            raise MeasureError(f"case {case}: no waveform of net {', '.join(missing)}")
        ground = record[GROUND]

        def when(index):
            return f"case {case} at {1e6 * time[index]:.4f} us"

        lowest = {}
        for device in devices:
            for net in device.nets:
                lowest[net] = record[net] - ground
            if not device.oxide:
                continue
            v = [record[net] for net in device.nets]
            if device.oxide == "thin":
                for a, b in combinations(range(len(TERMINALS)), 2):
                    swing = np.abs(v[a] - v[b])
                    k = int(np.argmax(swing))
                    device_text = f"{TERMINALS[a]} to {TERMINALS[b]} of {device.describe()}, {when(k)}"
                    worst["across"].offer(swing[k], device_text)
                for a in range(len(TERMINALS)):
                    level = v[a] - ground
                    k = int(np.argmax(level))
                    worst["terminal"].offer(level[k], f"{TERMINALS[a]} of {device.describe()}, {when(k)}")
            else:
                for other, name in ((2, "gate_source"), (0, "gate_drain")):
                    swing = np.abs(v[1] - v[other])
                    k = int(np.argmax(swing))
                    worst[name].offer(swing[k], f"{device.describe()}, {when(k)}")

            # source and drain junctions to the body, and a pfet's well to the substrate
            sign = 1 if device.polarity == "p" else -1
            junctions = [(TERMINALS[t], sign * (v[t] - v[3])) for t in (0, 2)]
            if device.polarity == "p":
                junctions.append(("well", ground - v[3]))
            for terminal, bias in junctions:
                k = int(np.argmax(bias))
                worst["forward"].offer(bias[k], f"{terminal} junction of {device.describe()}, {when(k)}")

        for net in sorted(lowest):
            k = int(np.argmin(lowest[net]))
            worst["lowest"].offer(lowest[net][k], f"net {net}, {when(k)}")
    return worst


FIGURES = (
    ("thin_oxide_across_v", "across", "largest voltage between two terminals of a thin-oxide device"),
    ("thin_oxide_terminal_v", "terminal", "highest terminal of a thin-oxide device above vss"),
    ("thick_oxide_gate_source_v", "gate_source", "largest gate-to-source voltage of a thick-oxide device"),
    ("thick_oxide_gate_drain_v", "gate_drain", "largest gate-to-drain voltage of a thick-oxide device"),
    ("terminal_min_v", "lowest", "lowest device terminal of the core above vss"),
    ("junction_forward_v", "forward", "largest forward voltage on a junction"),
)


def report(worst):
    lines = []
    for figure, key, words in FIGURES:
        extreme = worst[key]
        if extreme.value is None:
            raise MeasureError(f"{figure}: no device gave a value")
        lines.append(f"{figure} = {extreme.value:.6g}")
        lines.append(f"{figure}: {words}, {extreme.where}")
    return lines


# command line

def parser():
    parser = argparse.ArgumentParser(
        prog="measure.voltages",
        description="voltages across and on the transistors of the extracted core over four short cases")
    parser.add_argument("--dir", help="folder for the case runs (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="model header to include (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="netlist holding the core (default $SIGNOFF_NETLIST)")
    parser.add_argument("--jobs", type=count, default=2, help="ngspice runs at once")
    parser.add_argument("--reread", action="store_true",
                        help="measure the waves that an earlier run left in the case folders, without simulating")
    return parser


def compute(args):
    if args.jobs < 1:
        raise MeasureError("--jobs must be at least 1")
    run = setting(args)
    if args.reread:
        records = {case: reread(run, case) for case in CASES}
    else:
        if shutil.which("ngspice") is None:
            raise MeasureError("ngspice not on PATH")
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = {case: pool.submit(simulate, run, case) for case in CASES}
            try:
                records = {case: job.result() for case, job in jobs.items()}
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    return report(stress(run.devices, records))


def main(argv=None):
    command = parser()
    args = command.parse_args(argv)
    try:
        lines = compute(args)
    except MeasureError as error:
        sys.exit(f"{command.prog}: {' '.join(str(error).split())}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
