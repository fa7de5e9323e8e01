import argparse
import os
import re
from pathlib import Path

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# nets of a netlist written with its power pins
SUPPLY_NETS = {"vdd": {"vdd", "vpwr"}, "vss": {"vss", "vgnd"}}
# further supply pins of the kit's lpflow cells, which the macro has no rail for
OTHER_SUPPLIES = {"KAPWR", "VPWRIN", "LOWLVPWR"}
RESERVED = {"vdd", "vss", "0", "gnd"}

TOKEN = re.compile(r"\s+|\\(?P<escaped>\S+)|(?P<name>[A-Za-z_][\w$]*)|(?P<number>\d+)|(?P<mark>[().,;:\[\]])")


class NetlistError(Exception):
    pass


# kit netlist

def read_kit(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    cells, name, header = {}, None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if name or len(words) < 2:
                raise NetlistError(f"{path}:{number}: unexpected .subckt")
            name, header = words[1], True
            cells[name] = {"ports": words[2:], "lines": [line], "file": str(path)}
        elif name:
            header = header and bool(words) and words[0] == "+"
            if header:
                cells[name]["ports"] += words[1:]
            cells[name]["lines"].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    if name:
        raise NetlistError(f"{path}: {name} has no .ends")
    return cells


def read_kits(paths):
    cells = {}
    for path in paths:
        for name, cell in read_kit(path).items():
            if name in cells:
                raise NetlistError(f"{name} is in both {cells[name]['file']} and {path}")
            cells[name] = cell
    return cells


# verilog

def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: cannot read {text[position:].split()[0]!r}")
        kind = match.lastgroup
        if kind:
            found.append((match[kind], "name" if kind == "escaped" else kind, line))
        line += match[0].count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, text, path):
        self.path = path
        self.items = tokens(text, path)
        self.index = 0

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def line(self):
        return self.items[min(self.index, len(self.items) - 1)][2] if self.items else 0

    def take(self, expected=None, kind=None):
        if self.index >= len(self.items):
            raise NetlistError(f"{self.path}: ends early")
        word, found, line = self.items[self.index]
        if expected is not None and (word != expected or found == "name" and expected in "().,;:[]"):
            raise NetlistError(f"{self.path}:{line}: expected {expected!r}, found {word!r}")
        if kind is not None and found != kind:
            raise NetlistError(f"{self.path}:{line}: expected a {kind}, found {word!r}")
        self.index += 1
        return word

    def name(self):
        return self.take(kind="name")


def net(reader):
    word = reader.name()
    if reader.peek() == "[":
        reader.take("[")
        index = reader.take(kind="number")
        reader.take("]")
        word = f"{word}[{index}]"
    return word


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    reader = Reader(path.read_text(), path)

    reader.take("module")
    module = {"name": reader.name(), "ports": [], "directions": {}, "nets": set(), "instances": []}
    reader.take("(")
    while reader.peek() != ")":
        module["ports"].append(reader.name())
        if reader.peek() != ")":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    while reader.peek() != "endmodule":
        if reader.peek() is None:
            raise NetlistError(f"{path}: no endmodule")
        line = reader.line()
        word = reader.name()
        if word in ("input", "output", "inout", "wire"):
            declare(reader, module, word)
        elif word in ("assign", "parameter", "reg", "supply0", "supply1", "module"):
            raise NetlistError(f"{path}:{line}: {word} is not handled in a cell netlist")
        else:
            module["instances"].append(instance(reader, word, line))
    reader.take("endmodule")
    if reader.peek() is not None:
        raise NetlistError(f"{path}:{reader.line()}: text after endmodule")

    undeclared = [port for port in module["ports"] if port not in module["directions"]]
    if undeclared:
        raise NetlistError(f"{path}: port {undeclared[0]} has no direction")
    for cell in module["instances"]:
        for pin, connected in cell["pins"].items():
            if connected is not None and connected not in module["nets"]:
                raise NetlistError(f"{path}:{cell['line']}: net {connected} of {cell['name']}.{pin} is not declared")
    return module


def declare(reader, module, kind):
    width = None
    if reader.peek() == "[":
        reader.take("[")
        high = reader.take(kind="number")
        reader.take(":")
        low = reader.take(kind="number")
        reader.take("]")
        width = range(min(int(high), int(low)), max(int(high), int(low)) + 1)
    while True:
        name = reader.name()
        names = [f"{name}[{bit}]" for bit in width] if width else [name]
        module["nets"].update(names)
        if kind != "wire":
            module["directions"][name] = kind
        if reader.peek() == ";":
            reader.take(";")
            return
        reader.take(",")


def instance(reader, cell, line):
    name = reader.name()
    pins = {}
    reader.take("(")
    while reader.peek() != ")":
        reader.take(".")
        pin = reader.name()
        reader.take("(")
        connected = None if reader.peek() == ")" else net(reader)
        reader.take(")")
        if pin in pins:
            raise NetlistError(f"{reader.path}:{line}: pin {pin} of {name} given twice")
        pins[pin] = connected
        if reader.peek() != ")":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    return {"cell": cell, "name": name, "pins": pins, "line": line}


# spice

def spice_name(name):
    return re.sub(r"\W", "_", name)


def unique(names, what):
    seen = {}
    for name, original in names:
        key = name.lower()
        if key in seen and seen[key] != original:
            raise NetlistError(f"{what} {seen[key]} and {original} both become {name}")
        seen[key] = original


def convert(module, kit, ports, source):
    supply_names = set().union(*SUPPLY_NETS.values())
    signal_ports = [port for port in module["ports"] if port.lower() not in supply_names]
    if sorted(signal_ports) != sorted(ports):
        raise NetlistError(f"{module['name']} has the ports {' '.join(signal_ports)}, expected {' '.join(ports)}")
    signals = sorted(name for name in module["nets"] if name.lower() not in supply_names)
    for name in signals:
        if spice_name(name).lower() in RESERVED:
            raise NetlistError(f"net {name} would be shorted to a supply")
    unique([(spice_name(name), name) for name in signals], "nets")
    unique([(spice_name(cell["name"]), cell["name"]) for cell in module["instances"]], "instances")
    taken = {spice_name(name).lower() for name in signals}

    lines, used, empty = [], {}, {}
    for cell in module["instances"]:
        where = f"{source}:{cell['line']}: {cell['name']}"
        if cell["cell"] not in kit:
            raise NetlistError(f"{where}: the kit has no cell {cell['cell']}")
        kit_ports = kit[cell["cell"]]["ports"]
        extra = [pin for pin in cell["pins"] if pin not in kit_ports]
        if extra:
            raise NetlistError(f"{where}: {cell['cell']} has no pin {extra[0]}")
        nodes = []
        for port in kit_ports:
            connected = cell["pins"].get(port)
            if port in SUPPLIES:
                rail = SUPPLIES[port]
                if connected is not None and connected.lower() not in SUPPLY_NETS[rail]:
                    raise NetlistError(f"{where}: supply pin {port} is on {connected}, not on {rail}")
                nodes.append(rail)
            elif port in OTHER_SUPPLIES:
                raise NetlistError(f"{where}: no rail for the supply pin {port} of {cell['cell']}")
            elif connected is not None and connected.lower() in supply_names:
                raise NetlistError(f"{where}: signal pin {port} is on the supply {connected}")
            elif connected is None:
                # an unused output, such as the carry of a half adder, gets a node of its own
                node = f"open_{spice_name(cell['name'])}_{port}"
                if node.lower() in taken:
                    raise NetlistError(f"{where}: the open pin {port} would join the net {node}")
                nodes.append(node)
            else:
                nodes.append(spice_name(connected))
        # fill and tap cells hold no device in the kit's netlist, and the well
        # ties of a tap are already made by every other cell's VPB and VNB
        if not devices(kit[cell["cell"]]):
            empty[cell["cell"]] = empty.get(cell["cell"], 0) + 1
            continue
        used[cell["cell"]] = kit[cell["cell"]]
        lines.append(" ".join([f"X{spice_name(cell['name'])}", *nodes, cell["cell"]]))
    return lines, used, empty


def devices(cell):
    return [line for line in cell["lines"][1:] if line.strip() and line.lstrip()[0] not in "*+."]


def write(path, name, ports, lines, used, empty, source):
    text = [f"* generated by flow/spice.py from {source}, do not edit"]
    if empty:
        text.append("* left out, with no device in the kit: " + ", ".join(f"{empty[cell]} {cell}" for cell in sorted(empty)))
    text += ["",
            f".subckt {name} vdd vss {' '.join(ports)}",
            *lines,
            f".ends {name}"]
    origin = None
    for cell in sorted(used, key=lambda cell: (used[cell]["file"], cell)):
        if used[cell]["file"] != origin:
            origin = used[cell]["file"]
            text += ["", f"* cells copied from {origin}"]
        text += ["", *used[cell]["lines"]]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE netlist of a routed cell netlist with the kit's cells")
    parser.add_argument("netlist", help="Verilog netlist of the flow")
    parser.add_argument("--out", required=True)
    parser.add_argument("--ports", nargs="+", default=["track_drive", "pd", "ready"], help="signal ports in order")
    parser.add_argument("--kit", nargs="+", help="the kit's cell netlists (default: every file of the hd library)")
    options = parser.parse_args(argv)
    try:
        kit = options.kit
        if not kit:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set")
            kit = sorted((Path(os.environ["PDK_ROOT"]) / KIT).glob("*.spice"))
            if not kit:
                raise NetlistError(f"no cell netlists in $PDK_ROOT/{KIT}")
        module = read_verilog(options.netlist)
        lines, used, empty = convert(module, read_kits(kit), options.ports, options.netlist)
        write(options.out, module["name"], options.ports, lines, used, empty, options.netlist)
    except NetlistError as error:
        raise SystemExit(f"flow.spice: {error}") from None


if __name__ == "__main__":
    main()
