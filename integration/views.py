import argparse
import re
from pathlib import Path

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


class ViewError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    return path.read_text()


def verilog_ports(path, module, defines=("USE_POWER_PINS",)):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", read(path), flags=re.S)
    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;", text, re.S)
    if not match:
        raise ViewError(f"{path}: no module {module} with a port list")
    ports = []
    active = [True]
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line:
            continue
        words = line.split()
        if words[0] in ("`ifdef", "`ifndef") and len(words) == 2:
            defined = words[1] in defines
            active.append(active[-1] and defined == (words[0] == "`ifdef"))
        elif words[0] == "`else" and len(active) > 1:
            active[-1] = active[-2] and not active[-1]
        elif words[0] == "`endif" and len(active) > 1:
            active.pop()
        else:
            port = re.fullmatch(r"(input|output|inout)\s+(?:wire\s+|logic\s+)?(\w+)\s*,?", line)
            if not port:
                raise ViewError(f"{path}: unparsed port line {line!r}")
            if active[-1]:
                ports.append((port.group(2), port.group(1)))
    if len(active) != 1:
        raise ViewError(f"{path}: unbalanced `ifdef in the port list of {module}")
    return ports


def netlist_ports(path, cell):
    lines = read(path).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ViewError(f"{path}: no .subckt {cell}")


def lef_pins(path, macro):
    text = read(path)
    match = re.search(rf"^\s*MACRO\s+{macro}\s*$(.*?)^\s*END\s+{macro}\s*$", text, re.S | re.M)
    if not match:
        raise ViewError(f"{path}: no macro {macro}")
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", match.group(1), re.S | re.M):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", pin.group(2))
        if not direction or direction.group(1) not in DIRECTIONS:
            raise ViewError(f"{path}: pin {pin.group(1)} has no known direction")
        pins[pin.group(1)] = DIRECTIONS[direction.group(1)]
    if not pins:
        raise ViewError(f"{path}: macro {macro} has no pins")
    return pins


def mismatches(verilog, netlist, lef):
    # ports out of place against the netlist, and pins missing from either side
    # of the abstract or of another direction
    count = sum(1 for index, (name, _) in enumerate(verilog) if index >= len(netlist) or netlist[index] != name)
    count += max(0, len(netlist) - len(verilog))
    directions = dict(verilog)
    count += sum(1 for name, direction in lef.items() if directions.get(name) != direction)
    count += sum(1 for name in directions if name not in lef)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="ports of the Verilog view against the netlist and the abstract")
    parser.add_argument("--verilog", default="cells/sampler.v")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--cell", default="sampler")
    options = parser.parse_args(argv)
    try:
        count = mismatches(verilog_ports(options.verilog, options.cell),
                           netlist_ports(options.netlist, options.cell),
                           lef_pins(options.lef, options.cell))
    except ViewError as error:
        raise SystemExit(f"integration.views: {error}") from None
    print(f"view_port_mismatches = {count}")


if __name__ == "__main__":
    main()
