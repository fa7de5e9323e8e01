import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

STAGES = "logs/sky130hd/sampler_top/base"
GRT_LOG = "5_1_grt.log"
ROUTE_LOG = "5_2_route.log"
REPORT = "integration.rpt"

SUPPLIES = ("vdd", "vss")
SIGNALS = ("inp", "inn", "vcm", "outp", "outn", "clk", "pd", "ready")
ANALOG = ("inp", "inn", "vcm", "outp", "outn")
PAIRS = (("in", "inp", "inn"), ("out", "outp", "outn"))

# the kit's nominal technology LEF gives RPERSQ for each metal and the
# resistance of one cut for each via layer
TECHLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

NUMBER = r"-?\d+(?:\.\d+)?"
FINISHED = re.compile(r"^Elapsed time: ")
CONGESTION = re.compile(r"\[INFO GRT-0096\] Final congestion report")
TOTAL = re.compile(rf"^Total\s+\d+\s+\d+\s+{NUMBER}%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$")
STOPPED = re.compile(r"^\[ERROR GRT-0116\] ")
ROUTED = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


class FigureError(Exception):
    pass


# flow logs

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not any(FINISHED.match(line) for line in lines):
        raise FigureError(f"{path}: the stage did not finish")
    return lines


def stopped(path):
    # the global route raises GRT-0116 when it ends with overflow
    return any(STOPPED.match(line) for line in read_log(path))


def overflow(path):
    lines = read_log(path)
    starts = [index for index, line in enumerate(lines) if CONGESTION.search(line)]
    if not starts:
        raise FigureError(f"{path}: no final congestion report")
    for line in lines[starts[-1] + 1:]:
        if line.startswith("Total"):
            match = TOTAL.match(line)
            if not match:
                raise FigureError(f"{path}: unparsed line {line!r}")
            return int(match.group(3))
    raise FigureError(f"{path}: the final congestion report has no Total line")


def route_violations(path):
    lines = read_log(path)
    counts = []
    for line in lines:
        if "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise FigureError(f"{path}: unparsed line {line!r}")
            counts.append(int(match.group(1)))
        if ROUTED.search(line):
            if not counts:
                raise FigureError(f"{path}: no count of violations before the end of routing")
            return counts[-1]
    raise FigureError(f"{path}: detailed routing did not complete")


# sheet resistance

def sheet_resistance(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    wires, cuts = {}, {}
    layer = kind = None
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer, kind = words[1], None
        elif words[:1] == ["TYPE"] and layer:
            kind = words[1]
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == layer:
            layer = None
        elif words[:1] == ["RESISTANCE"] and layer:
            try:
                if kind == "ROUTING" and words[1] == "RPERSQ":
                    wires[layer] = float(words[2])
                elif kind == "CUT":
                    cuts[layer] = float(words[1])
            except (IndexError, ValueError):
                raise FigureError(f"{path}: unparsed line {line.strip()!r}") from None
    if not wires or not cuts:
        raise FigureError(f"{path}: no resistance of a metal or a via layer")
    return wires, cuts


# report of the routed database

@dataclass
class Net:
    terminals: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    segments: list = field(default_factory=list)
    vias: list = field(default_factory=list)


@dataclass
class Report:
    macro: tuple = None
    supplies: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    grid_vias: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)


def numbers(values):
    return tuple(float(value) for value in values)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    report = Report()
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        kind = words[0] if words else ""
        try:
            if ended:
                raise ValueError
            if kind == "end" and len(words) == 1:
                ended = True
            elif kind == "macro" and len(words) == 7 and report.macro is None:
                report.macro = (words[1], words[2], *numbers(words[3:5]), words[5])
            elif kind in ("supply", "pin") and len(words) == 8:
                target = report.supplies if kind == "supply" else report.pins
                target.append((words[1], words[2], words[3], numbers(words[4:8])))
            elif kind == "grid_via" and len(words) == 8:
                report.grid_vias.append((words[1], {words[2], words[3]}, numbers(words[4:8])))
            elif kind == "net" and len(words) == 3 and words[1] not in report.nets:
                report.nets[words[1]] = Net()
            elif kind == "terminal" and len(words) == 5:
                report.nets[words[1]].terminals.append((words[2], words[3], words[4]))
            elif kind == "port" and len(words) == 8:
                report.nets[words[1]].ports.append((words[2], words[3], numbers(words[4:8])))
            elif kind == "segment" and len(words) == 8:
                report.nets[words[1]].segments.append((words[2], numbers(words[3:8])))
            elif kind == "via" and len(words) == 9:
                cuts = int(words[6])
                if cuts < 1:
                    raise ValueError
                report.nets[words[1]].vias.append((words[2], {words[3], words[4]}, words[5], cuts, numbers(words[7:9])))
            else:
                raise ValueError
        except (ValueError, KeyError):
            raise FigureError(f"{path}: unparsed line {number}: {line!r}") from None
    if not ended:
        raise FigureError(f"{path}: cut short, no end line")
    if report.macro is None:
        raise FigureError(f"{path}: no macro line")
    return report


def overlap(first, second):
    # shapes that touch are joined
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def segment_box(segment):
    x1, y1, x2, y2, width = segment
    half = width / 2
    return (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def supply_vias(report, name):
    # grid vias of the pin's own net on any of its shapes, or None for a pin
    # that the abstract lacks
    shapes = [(net, layer, box) for pin, net, layer, box in report.supplies if pin == name]
    if not shapes:
        return None
    found = set()
    for index, (net, layers, box) in enumerate(report.grid_vias):
        if any(net == pin_net and layer in layers and overlap(box, pin_box) for pin_net, layer, pin_box in shapes):
            found.add(index)
    return len(found)


def routed(report, name):
    shapes = [(net, layer, box) for pin, net, layer, box in report.pins if pin == name]
    if not shapes or any(net == "-" for net, _, _ in shapes):
        return False
    instance = report.macro[0]
    net = report.nets.get(shapes[0][0])
    if net is None:
        raise FigureError(f"pin {name} is on net {shapes[0][0]}, which the report does not list")
    others = [terminal for terminal in net.terminals if terminal[0] != instance] + net.ports
    if not others:
        return False
    for _, layer, box in shapes:
        if any(wire_layer == layer and overlap(segment_box(segment), box) for wire_layer, segment in net.segments):
            return True
        if any(layer in layers and overlap((x, y, x, y), box) for _, layers, _, _, (x, y) in net.vias):
            return True
    return False


def analog_nets(report, name):
    names = {net for pin, net, _, _ in report.pins if pin == name and net != "-"}
    names |= {net_name for net_name, net in report.nets.items() if any(port[0] == name for port in net.ports)}
    missing = names - set(report.nets)
    if missing:
        raise FigureError(f"net {sorted(missing)[0]} of {name} is not listed in the report")
    return [report.nets[net] for net in sorted(names)]


def resistance(nets, wires, cuts):
    total = 0.0
    for net in nets:
        for layer, (x1, y1, x2, y2, width) in net.segments:
            if layer not in wires:
                raise FigureError(f"no sheet resistance for {layer}")
            if width <= 0:
                raise FigureError(f"a {layer} segment of width {width}")
            total += wires[layer] * (abs(x2 - x1) + abs(y2 - y1)) / width
        for _, _, cut, count, _ in net.vias:
            if cut not in cuts:
                raise FigureError(f"no resistance for a cut on {cut}")
            total += cuts[cut] / count
    return total


def placement_figures(folder, wires, cuts):
    # a flow stopped by overflow gives that figure alone, and the rows of the
    # others fail as unmeasured
    folder = Path(folder)
    grt_log = folder / STAGES / GRT_LOG
    if stopped(grt_log):
        found = overflow(grt_log)
        if found == 0:
            raise FigureError(f"{grt_log}: global routing stopped with no overflow")
        return {"overflow": found}
    report = read_report(folder / REPORT)
    instance = report.macro[0]
    figures = {
        "supply_pins_unconnected": sum(not supply_vias(report, name) for name in SUPPLIES),
        "overflow": overflow(grt_log),
        "route_violations": route_violations(folder / STAGES / ROUTE_LOG),
        "pins_unrouted": sum(not routed(report, name) for name in SIGNALS),
    }
    others = set()
    ohms = {}
    for name in ANALOG:
        nets = analog_nets(report, name)
        others |= {terminal[0] for net in nets for terminal in net.terminals if terminal[0] != instance}
        ohms[name] = resistance(nets, wires, cuts)
    figures["analog_instances"] = len(others)
    for name in ANALOG:
        figures[f"{name}_ohm"] = ohms[name]
    for pair, positive, negative in PAIRS:
        figures[f"{pair}_difference_ohm"] = ohms[positive] - ohms[negative]
    for name in SUPPLIES:
        figures[f"{name}_vias"] = supply_vias(report, name) or 0
    figures["macro_x_um"], figures["macro_y_um"] = report.macro[2:4]
    return figures


def default_techlef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FigureError("PDK_ROOT is not set and no --techlef was given")
    return Path(root) / TECHLEF


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the integration flows at each placement")
    parser.add_argument("--work", default="build/integration", help="folder holding one flow folder a placement")
    parser.add_argument("--placements", nargs="+", default=["lower", "upper"])
    parser.add_argument("--techlef", help="technology LEF with the sheet resistances")
    options = parser.parse_args(argv)
    try:
        techlef = Path(options.techlef) if options.techlef else default_techlef()
        wires, cuts = sheet_resistance(techlef)
        found = {placement: placement_figures(Path(options.work) / placement, wires, cuts)
                 for placement in options.placements}
    except FigureError as error:
        raise SystemExit(f"integration.figures: {error}") from None
    used = sorted(layer for layer in wires if layer.startswith("met"))
    print(f"integration.figures: ohm per square from {techlef}: "
          + ", ".join(f"{layer} {wires[layer]}" for layer in used)
          + "; ohm per cut: " + ", ".join(f"{layer} {cuts[layer]}" for layer in sorted(cuts)), file=sys.stderr)
    for placement, figures in found.items():
        for name, value in figures.items():
            print(f"{placement}_{name} = {round(value, 4) if isinstance(value, float) else value}")


if __name__ == "__main__":
    main()
