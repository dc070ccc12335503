#!/usr/bin/env python3
"""Convert the Yosys cell netlist of one flat module on sky130_fd_sc_hd into a SPICE subcircuit.

Each kit cell is instantiated in the port order of its .subckt line in the kit SPICE; any cell, pin or
port that can't be mapped stops the run with a non-zero exit.
"""

import argparse
import re
import sys

POWER_PINS = {"VPWR", "VPB"}
GROUND_PINS = {"VGND", "VNB"}


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_kit_subckts(path):
    """Cell name -> pin list, from the .subckt lines of the kit SPICE (continuation lines joined)."""
    subckts = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            pins = [w for w in words[2:] if "=" not in w]
            subckts[words[1]] = pins
        i += 1
    if not subckts:
        raise NetlistError(f"no .subckt lines in {path}")
    return subckts


def read_liberty_directions(path):
    """Cell name -> {pin: direction}, for the signal pins of a Liberty file."""
    with open(path) as f:
        text = f.read()
    directions = {}
    cell_starts = [(m.start(), m.group(1)) for m in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', text)]
    for k, (start, name) in enumerate(cell_starts):
        end = cell_starts[k + 1][0] if k + 1 < len(cell_starts) else len(text)
        body = text[start:end]
        pins = {}
        for m in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            d = re.search(r'direction\s*:\s*"?(\w+)"?', body[m.end():m.end() + 4000])
            if d:
                pins[m.group(1)] = d.group(1)
        directions[name] = pins
    return directions


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def split_top_level(text, sep=","):
    parts, depth, current = [], 0, []
    for ch in text:
        if ch in "({":
            depth += 1
        elif ch in ")}":
            depth -= 1
        if ch == sep and depth == 0:
            parts.append("".join(current))
            current = []
        else:
            current.append(ch)
    parts.append("".join(current))
    return [p.strip() for p in parts]


CONSTANT = re.compile(r"^1'[bh]([01])$")
SIGNAL = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*)\s*(\[\s*(\d+)\s*\])?$")


def parse_signal(expr, buses, where):
    """A connection expression -> ('const', '0'|'1') or ('net', name)."""
    expr = expr.strip()
    m = CONSTANT.match(expr)
    if m:
        return ("const", m.group(1))
    m = SIGNAL.match(expr)
    if not m:
        raise NetlistError(f"{where}: can't map connection '{expr}'")
    base, index = m.group(1).rstrip(), m.group(3)
    if index is None and base in buses:
        raise NetlistError(f"{where}: whole bus '{base}' on a one-bit pin")
    return ("net", base if index is None else f"{base}[{index}]")


def parse_module(text, top):
    text = strip_comments(text)
    m = re.search(r"\bmodule\s+([\w$]+|\\\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+([\w$]+|\\\S+)", text)
    if modules != [top]:
        raise NetlistError(f"expected one module '{top}', found {modules or 'none'}")
    body = m.group(3)
    ports, buses, instances, assigns = {}, set(), [], []
    for statement in body.split(";"):
        s = " ".join(statement.split())
        if not s:
            continue
        decl = re.match(r"^(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$", s)
        if decl:
            kind, rng, names = decl.group(1), decl.group(2), [n.strip() for n in decl.group(5).split(",")]
            for name in names:
                if rng:
                    buses.add(name)
                if kind in ("input", "output", "inout"):
                    if rng:
                        raise NetlistError(f"bus port '{name}' is not supported")
                    ports[name] = kind
            continue
        a = re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", s)
        if a:
            assigns.append((a.group(1), a.group(2)))
            continue
        inst = re.match(r"^(\S+)\s+(\\\S+|[\w$]+)\s*\((.*)\)$", s)
        if inst:
            cell, name, conn_text = inst.group(1), inst.group(2), inst.group(3)
            conns = {}
            for part in split_top_level(conn_text):
                pm = re.match(r"^\.(\w+)\s*\((.*)\)$", part, flags=re.S)
                if not pm:
                    raise NetlistError(f"instance {name}: only named connections are mapped, got '{part}'")
                conns[pm.group(1)] = pm.group(2).strip()
            instances.append((cell, name, conns))
            continue
        raise NetlistError(f"can't map statement '{s[:80]}'")
    return ports, buses, instances, assigns


class Nets:
    """Union-find over net names, for assign aliases and constants."""

    def __init__(self):
        self.parent = {}

    def find(self, n):
        self.parent.setdefault(n, n)
        while self.parent[n] != n:
            self.parent[n] = self.parent[self.parent[n]]
            n = self.parent[n]
        return n

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def convert(verilog_text, top, port_order, power, ground, subckts, directions):
    ports, buses, instances, assigns = parse_module(verilog_text, top)
    signal_ports = [p for p in port_order if p not in (power, ground)]
    if set(signal_ports) != set(ports):
        raise NetlistError(f"ports differ: netlist {sorted(ports)}, requested {sorted(signal_ports)}")

    rails = {"1": f"<{power}>", "0": f"<{ground}>"}
    nets = Nets()
    for lhs, rhs in assigns:
        _, left = parse_signal(lhs, buses, "assign")
        kind, right = parse_signal(rhs, buses, "assign")
        nets.union(left, rails[right] if kind == "const" else right)

    # Each class of aliased nets must hold at most one port or rail: SPICE has no wire between nodes.
    classes = {}
    for n in list(nets.parent):
        classes.setdefault(nets.find(n), set()).add(n)
    fixed = {}
    for root, members in classes.items():
        named = [m for m in members if m in ports or m in rails.values()]
        if len(named) > 1:
            raise NetlistError(f"nets {sorted(named)} are tied together by assign statements")
        if named:
            fixed[root] = named[0]

    used_names = {}

    def node(net):
        root = nets.find(net)
        net = fixed.get(root, root)
        if net == rails["1"]:
            return power
        if net == rails["0"]:
            return ground
        name = net if net in ports else spice_name(net)
        if name in (power, ground) and net not in ports:
            name = "n_" + name
        if used_names.setdefault(name, net) != net:
            raise NetlistError(f"nets '{used_names[name]}' and '{net}' both map to SPICE node '{name}'")
        return name

    lines, cells_used, dangling = [], set(), 0
    for cell, inst, conns in instances:
        where = f"instance {inst} ({cell})"
        if cell not in subckts:
            raise NetlistError(f"{where}: no such cell in the kit SPICE")
        pin_dirs = directions.get(cell)
        if pin_dirs is None:
            raise NetlistError(f"{where}: no such cell in the Liberty file")
        for pin in conns:
            if pin not in subckts[cell]:
                raise NetlistError(f"{where}: pin {pin} is not on the kit subcircuit")
        args = []
        for pin in subckts[cell]:
            if pin in POWER_PINS:
                args.append(power)
                continue
            if pin in GROUND_PINS:
                args.append(ground)
                continue
            if pin not in pin_dirs:
                raise NetlistError(f"{where}: pin {pin} is neither a supply pin nor a Liberty signal pin")
            expr = conns.get(pin, "")
            if expr == "":
                if pin_dirs[pin] == "input":
                    raise NetlistError(f"{where}: input pin {pin} is unconnected")
                dangling += 1
                args.append(f"unconnected_{dangling}")
                continue
            kind, value = parse_signal(expr, buses, where)
            if kind == "const":
                if pin_dirs[pin] != "input":
                    raise NetlistError(f"{where}: output pin {pin} tied to a constant")
                args.append(power if value == "1" else ground)  # direct tie to the rail
            else:
                args.append(node(value))
        lines.append(f"X{spice_name(inst)} {' '.join(args)} {cell}")
        cells_used.add(cell)

    port_nodes = set()
    for line in lines:
        port_nodes.update(line.split()[1:-1])
    for p in signal_ports:
        if p not in port_nodes:
            raise NetlistError(f"port {p} connects to no cell")
    return lines, sorted(cells_used)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit port order, space separated")
    parser.add_argument("--power", default="VDD_LOGIC")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("--spice-out", required=True)
    parser.add_argument("--cells-out", required=True)
    args = parser.parse_args()

    port_order = args.ports.split()
    if args.power not in port_order or args.ground not in port_order:
        sys.exit("verilog_to_spice: the port order must name the power and ground ports")
    try:
        with open(args.netlist) as f:
            text = f.read()
        lines, cells = convert(text, args.top, port_order, args.power, args.ground,
                               read_kit_subckts(args.kit_spice), read_liberty_directions(args.liberty))
    except (NetlistError, OSError) as e:
        sys.exit(f"verilog_to_spice: {e}")

    with open(args.spice_out, "w") as f:
        f.write(f"* {args.top}: sky130_fd_sc_hd cell netlist {args.title}\n".rstrip() + "\n")
        f.write(f"* VPWR, VPB -> {args.power}; VGND, VNB -> {args.ground}\n")
        f.write(f".subckt {args.top} {' '.join(port_order)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {args.top}\n")
    with open(args.cells_out, "w") as f:
        f.write("\n".join(cells) + "\n")


if __name__ == "__main__":
    main()
