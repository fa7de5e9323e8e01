import argparse
import math
import os
import re
import sys
from pathlib import Path

from .common import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FARAD_TO_FF = 1e15


# netlist text

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(\s\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def subcircuits(lines):
    found = {}
    defined = set()
    current = None
    depth = 0
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"line {number}: .subckt without a name")
            name = words[1].lower()
            defined.add(name)
            depth += 1
            # ngspice keeps the first definition of a subcircuit, so a later one is skipped
            if depth == 1 and name not in found:
                current = name
                found[name] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
            continue
        if keyword == ".ends":
            depth = max(depth - 1, 0)
            if depth == 0:
                current = None
            continue
        if current and depth == 1 and not keyword.startswith("."):
            found[current]["lines"].append((number, line))
    return found, defined


def capacitance(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa]?)", text.lower())
    if not match:
        raise MeasureError(f"value {text!r} is not a SPICE number")
    value = float(match[1]) * SCALE[match[2]]
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"value {text!r} is not a capacitance")
    return value


# coupling between named nets

def net_of(node, nets):
    # with rc extraction the other pieces of a net are named NET__*
    if node in nets:
        return node
    base = node.split("__", 1)[0]
    return base if base in nets else None


def couplings(text, cell, sources, targets):
    sources = [name.lower() for name in sources]
    targets = [name.lower() for name in targets]
    both = sorted(set(sources) & set(targets))
    if both:
        raise MeasureError(f"net {', '.join(both)} is named on both sides")

    circuits, defined = subcircuits(logical_lines(text))
    circuit = circuits.get(cell.lower())
    if circuit is None:
        raise MeasureError(f"no subcircuit {cell}")

    nets = set(sources) | set(targets)
    seen = {net_of(port.lower(), nets) for port in circuit["ports"]} - {None}
    pairs = {(source, target): 0.0 for source in sources for target in targets}
    for number, line in circuit["lines"]:
        words = line.lower().split()
        kind = words[0][0]
        if kind == "c":
            if len(words) != 4:
                raise MeasureError(f"line {number}: capacitor not read, 'name node node value' is needed: {line}")
            try:
                value = capacitance(words[3])
            except MeasureError as error:
                raise MeasureError(f"line {number}: {error}") from None
            ends = [net_of(node, nets) for node in words[1:3]]
            seen.update(ends)
            for pair in ((ends[0], ends[1]), (ends[1], ends[0])):
                if pair in pairs:
                    pairs[pair] += value
            continue

        nodes = [word for word in words[1:] if "=" not in word]
        if kind == "x" and nodes and nodes[-1] in defined:
            raise MeasureError(f"line {number}: {cell} instantiates {nodes[-1]}, whose coupling "
                               f"would be missed, so a flat netlist is needed")
        seen.update(net_of(node, nets) for node in nodes)

    absent = [name for name in sources + targets if name not in seen]
    if absent:
        raise MeasureError(f"net {', '.join(absent)} does not occur in {cell}")
    return pairs


def worst(pairs):
    return max(pairs.items(), key=lambda item: item[1])


# command line

def net_list(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"empty net name in {text!r}")
    return names


def parser():
    parser = argparse.ArgumentParser(
        prog="measure.coupling",
        description="largest capacitance from any of one set of nets to any of another, in one subcircuit")
    parser.add_argument("--netlist", help="netlist to read (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", required=True, help="subcircuit to read")
    parser.add_argument("--from", dest="sources", type=net_list, required=True,
                        help="nets on one side, with commas between them")
    parser.add_argument("--to", dest="targets", type=net_list, required=True,
                        help="nets on the other side, with commas between them")
    return parser


def compute(args):
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("no --netlist given and SIGNOFF_NETLIST is not set")
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return worst(couplings(path.read_text(errors="replace"), args.cell, args.sources, args.targets))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def main(argv=None):
    command = parser()
    args = command.parse_args(argv)
    try:
        (source, target), value = compute(args)
    except MeasureError as error:
        sys.exit(f"{command.prog}: {' '.join(str(error).split())}")
    print(f"coupling_ff = {FARAD_TO_FF * value:.6g}")
    print(f"worst pair: {source} to {target}" if value > 0 else "worst pair: none, no capacitance between the nets")


if __name__ == "__main__":
    main()
