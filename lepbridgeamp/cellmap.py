import argparse
import os
import pathlib
import re

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Supply pins of the standard cells and the subcircuit port that each goes to
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}

IDENTIFIER = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
NET = re.compile(rf"({IDENTIFIER})(?:\s*\[\s*(\d+)\s*\])?")
DECLARATION = re.compile(rf"(input|output|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s+)?({IDENTIFIER})")
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(([^()]*)\)")
ASSIGN = re.compile(r"assign\s+(\S.*?)\s*=\s*(\S.*)", re.S)
MODULE = re.compile(rf"module\s+({IDENTIFIER})\s*\(([^()]*)\)", re.S)


class CellmapError(Exception):
    pass


# KIT SUBCIRCUITS
def read_kit(path):
    """Each subcircuit of the kit's SPICE: its pin order and its lines up to .ends."""
    cells = {}
    lines = pathlib.Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        if not lines[index].lower().startswith(".subckt"):
            index += 1
            continue
        start = index
        header = lines[index].split()
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            index += 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines):
            raise CellmapError(f"{path}: subcircuit {header[1]} has no .ends")
        cells[header[1]] = {"pins": header[2:], "lines": lines[start:index + 1]}
        index += 1
    if not cells:
        raise CellmapError(f"{path}: no subcircuits found")
    return cells


def subcircuits_used(cells, names):
    """The named cells and every kit cell that they instantiate, in a fixed order."""
    needed = []
    pending = sorted(names)
    while pending:
        name = pending.pop(0)
        if name in needed:
            continue
        needed.append(name)
        for line in joined_lines(cells[name]["lines"][1:-1]):
            words = line.split()
            if words and words[0][0] in "xX":
                model = words[-1]
                if model in cells and model not in needed:
                    pending.append(model)
    return needed


def joined_lines(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


# GATE-LEVEL NETLIST
def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_netlist(path):
    """Ports, nets, aliases and instances of a flat gate-level Verilog netlist."""
    text = strip_comments(pathlib.Path(path).read_text())
    modules = re.findall(r"\bmodule\b", text)
    if len(modules) != 1:
        raise CellmapError(f"{path}: expected one module, found {len(modules)}")
    body_start = text.index("module")
    end = text.find("endmodule", body_start)
    if end < 0:
        raise CellmapError(f"{path}: no endmodule")
    statements = [statement.strip() for statement in text[body_start:end].split(";")]

    header = MODULE.fullmatch(statements[0])
    if header is None:
        raise CellmapError(f"{path}: garbled module header: {statements[0]!r}")
    netlist = {"name": header.group(1), "directions": {}, "widths": {}, "assigns": [],
               "instances": []}
    header_ports = [port.strip() for port in header.group(2).split(",") if port.strip()]

    for statement in statements[1:]:
        if not statement:
            continue
        declaration = DECLARATION.fullmatch(statement)
        assign = ASSIGN.fullmatch(statement)
        instance = INSTANCE.fullmatch(statement)
        if declaration:
            kind, high, low, name = declaration.groups()
            width = None
            if high is not None:
                width = range(min(int(low), int(high)), max(int(low), int(high)) + 1)
            if kind in ("input", "output"):
                if width is not None:
                    raise CellmapError(f"{path}: port {name} is a bus; only one-bit ports map")
                netlist["directions"][name] = kind
            elif name in netlist["widths"] and netlist["widths"][name] != width:
                raise CellmapError(f"{path}: wire {name} declared twice with two widths")
            netlist["widths"].setdefault(name, width)
        elif assign:
            netlist["assigns"].append((assign.group(1), assign.group(2), statement))
        elif instance:
            cell, name, body = instance.groups()
            netlist["instances"].append({"cell": cell, "name": name,
                                         "connections": read_connections(body, name, path)})
        else:
            raise CellmapError(f"{path}: garbled line: {statement!r}")

    if sorted(header_ports) != sorted(netlist["directions"]):
        raise CellmapError(f"{path}: the header's ports {header_ports} are not those declared")
    netlist["ports"] = header_ports
    for port in header_ports:
        netlist["widths"].setdefault(port, None)
    return netlist


def read_connections(body, instance, path):
    """Named connections of one instance; anything else in its parentheses is garbled."""
    connections = {}
    for match in CONNECTION.finditer(body):
        pin, net = match.group(1), match.group(2).strip()
        if pin in connections:
            raise CellmapError(f"{path}: pin {pin} of {instance} connected twice")
        if not net:
            raise CellmapError(f"{path}: pin {pin} of {instance} is unconnected")
        connections[pin] = net
    if CONNECTION.sub("", body).replace(",", "").strip():
        raise CellmapError(f"{path}: garbled connections of {instance}: {body.strip()!r}")
    return connections


# NET NAMES
def net_key(text, netlist, path):
    """A declared bit of the netlist as (name, bit), or a constant's supply."""
    text = text.strip()
    if text in CONSTANTS:
        return CONSTANTS[text]
    match = NET.fullmatch(text)
    if match is None:
        raise CellmapError(f"{path}: unsupported net expression {text!r}")
    name, bit = match.group(1), match.group(2)
    if name not in netlist["widths"]:
        raise CellmapError(f"{path}: net {name} is not declared")
    width = netlist["widths"][name]
    if width is None and bit is not None:
        raise CellmapError(f"{path}: net {name} has no bit {bit}")
    if width is not None:
        if bit is None:
            raise CellmapError(f"{path}: bus {name} is used whole, only bits map")
        if int(bit) not in width:
            raise CellmapError(f"{path}: net {name} has no bit {bit}")
        return (name, int(bit))
    return (name, None)


def spice_name(key):
    name, bit = key
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return name if bit is None else f"{name}_{bit}"


class Nets:
    """Nets joined by assigns, each named after a port where it reaches one."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            key = self.parent[key]
        return key

    def join(self, first, second, statement):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        fixed = [key for key in (first, second) if self.fixed(key)]
        if len(fixed) == 2:
            raise CellmapError(f"assign joins {first} and {second}: {statement!r}")
        keep, drop = (second, first) if self.fixed(second) else (first, second)
        self.parent[drop] = keep

    def fixed(self, key):
        return key in ("VDD", "VSS") or (key[1] is None and key[0] in self.ports)

    def name(self, key):
        root = self.find(key)
        return root if isinstance(root, str) else spice_name(root)


# MAPPING
def map_netlist(netlist, cells, ports, path="netlist"):
    """SPICE lines of the subcircuit, with every pin mapped by name onto the kit's order."""
    if sorted(ports) != sorted(netlist["ports"]):
        raise CellmapError(f"{path}: ports {ports} differ from the netlist's {netlist['ports']}")
    nets = Nets(netlist["ports"])
    for left, right, statement in netlist["assigns"]:
        nets.join(net_key(left, netlist, path), net_key(right, netlist, path), statement)

    # Two Verilog names must not become one SPICE name
    owners = {}
    for name, width in netlist["widths"].items():
        for bit in (width if width is not None else [None]):
            key = nets.find((name, bit))
            if isinstance(key, str):
                continue
            spice = spice_name(key)
            if spice in ("VDD", "VSS") and key[0] not in ("VDD", "VSS"):
                raise CellmapError(f"{path}: net {key[0]} would be named as a supply")
            if owners.setdefault(spice, key) != key:
                raise CellmapError(f"{path}: nets {owners[spice]} and {key} both become {spice}")

    lines = [f".subckt {netlist['name']} VDD VSS {' '.join(ports)}"]
    used_nets = set()
    instance_names = set()
    for instance in netlist["instances"]:
        cell = instance["cell"]
        if cell not in cells:
            raise CellmapError(f"{path}: unknown cell {cell} in {instance['name']}")
        pins = cells[cell]["pins"]
        connections = instance["connections"]
        for pin in connections:
            if pin in SUPPLY_PINS:
                raise CellmapError(f"{path}: {instance['name']} connects supply pin {pin}, "
                                   "which the mapping sets")
            if pin not in pins:
                raise CellmapError(f"{path}: {cell} has no pin {pin} ({instance['name']})")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                node = nets.name(net_key(connections[pin], netlist, path))
                used_nets.add(node)
                nodes.append(node)
            else:
                raise CellmapError(f"{path}: pin {pin} of {instance['name']} ({cell}) "
                                   "is unconnected")
        name = "x" + spice_name((instance["name"], None))
        if name in instance_names:
            raise CellmapError(f"{path}: two instances become {name}")
        instance_names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    unused = [port for port in ports if port not in used_nets]
    if unused:
        raise CellmapError(f"{path}: ports {unused} reach no cell")
    lines.append(f".ends {netlist['name']}")
    return lines


def write_spice(netlist_path, kit_path, ports, out_path):
    cells = read_kit(kit_path)
    netlist = read_netlist(netlist_path)
    lines = map_netlist(netlist, cells, ports, str(netlist_path))
    used = subcircuits_used(cells, {instance["cell"] for instance in netlist["instances"]})

    # The kit's cells are copied in, so the file needs only the device models
    text = [f"* Generated by lepbridgeamp/cellmap.py from {netlist_path} "
            "and the kit's sky130_fd_sc_hd.spice, do not edit", ""]
    text += lines
    text += ["", "* KIT CELLS"]
    for cell in used:
        text += [""] + cells[cell]["lines"]
    pathlib.Path(out_path).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lepbridgeamp.cellmap")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--ports", required=True,
                        help="signal ports in subcircuit order, after VDD and VSS")
    parser.add_argument("--kit", help="the kit's standard-cell SPICE")
    arguments = parser.parse_args()
    kit = arguments.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            raise SystemExit("cellmap: PDK_ROOT is not set")
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        write_spice(arguments.netlist, kit, arguments.ports.split(), arguments.out)
    except (CellmapError, OSError) as error:
        raise SystemExit(f"cellmap: {error}")


if __name__ == "__main__":
    main()
